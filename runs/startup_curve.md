# Start-up against the supply ramp

Made by `python3 tools/startup_curve.py --corner ff_hot --core build/signoff/gigrail/netlists/gigrail_core.spice --pass-device build/extracted/gigrail_pass_merged.spice --comp build/signoff/gigrail/netlists/gigrail_comp.spice` at commit fe80811 with uncommitted changes, outside CI, on the core netlist `build/signoff/gigrail/netlists/gigrail_core.spice`,
the pass device netlist `build/extracted/gigrail_pass_merged.spice` and the capacitor netlist `build/signoff/gigrail/netlists/gigrail_comp.spice`.
Each point is one run of benches/startup.sp at trim code 10000 and no load, with vdd ramped from
zero in the time shown and Ib ramped in the same time, with vdd or 10 us later. The record runs
40 us, or 20 us past the end of Ib's ramp where that is later. The peak is the
highest output. The dip is the largest fall below the highest output so far, from 100 mV until
the output first reaches 590 mV. doc/startup_curve.png draws the peak against the rows' 660 mV
and the dip against 20 mV.

| Corner | Ib | Ramp (us) | Peak (mV) | Dip (mV) | Settle (us) |
|---|---|---|---|---|---|
| tt | Ib with vdd | 0.5 | 601.9 | 0.0 | 1.94 |
| tt | Ib with vdd | 1 | 601.9 | 0.0 | 2.23 |
| tt | Ib with vdd | 2 | 601.9 | 0.0 | 2.94 |
| tt | Ib with vdd | 3 | 605.2 | 0.0 | 3.92 |
| tt | Ib with vdd | 5 | 612.6 | 0.0 | 5.81 |
| tt | Ib with vdd | 7 | 610.4 | 0.0 | 7.72 |
| tt | Ib with vdd | 10 | 608.6 | 0.0 | 10.60 |
| tt | Ib with vdd | 15 | 607.2 | 0.0 | 15.39 |
| tt | Ib with vdd | 20 | 608.7 | 0.0 | 12.08 |
| tt | Ib 10 us late | 0.5 | 603.4 | 0.0 | 11.73 |
| tt | Ib 10 us late | 1 | 603.4 | 0.0 | 11.98 |
| tt | Ib 10 us late | 2 | 603.4 | 0.0 | 12.47 |
| tt | Ib 10 us late | 3 | 603.4 | 0.0 | 12.92 |
| tt | Ib 10 us late | 5 | 602.6 | 0.0 | 13.69 |
| tt | Ib 10 us late | 7 | 601.9 | 0.0 | 14.31 |
| tt | Ib 10 us late | 10 | 601.9 | 0.0 | 15.10 |
| tt | Ib 10 us late | 15 | 601.9 | 0.0 | 16.18 |
| tt | Ib 10 us late | 20 | 605.1 | 0.0 | 20.64 |
| ff_hot | Ib with vdd | 0.5 | 602.3 | 0.0 | 1.80 |
| ff_hot | Ib with vdd | 1 | 602.3 | 0.0 | 2.13 |
| ff_hot | Ib with vdd | 2 | 627.5 | 0.0 | 2.96 |
| ff_hot | Ib with vdd | 3 | 628.4 | 0.0 | 3.89 |
| ff_hot | Ib with vdd | 5 | 621.4 | 0.0 | 5.79 |
| ff_hot | Ib with vdd | 7 | 620.5 | 0.0 | 7.69 |
| ff_hot | Ib with vdd | 10 | 630.0 | 0.0 | 10.57 |
| ff_hot | Ib with vdd | 15 | 632.6 | 0.0 | 15.33 |
| ff_hot | Ib with vdd | 20 | 629.8 | 0.0 | 11.33 |
| ff_hot | Ib 10 us late | 0.5 | 604.5 | 0.0 | 11.54 |
| ff_hot | Ib 10 us late | 1 | 604.4 | 0.0 | 11.77 |
| ff_hot | Ib 10 us late | 2 | 604.4 | 0.0 | 12.25 |
| ff_hot | Ib 10 us late | 3 | 604.2 | 0.0 | 12.71 |
| ff_hot | Ib 10 us late | 5 | 602.8 | 0.0 | 13.49 |
| ff_hot | Ib 10 us late | 7 | 602.3 | 0.0 | 14.07 |
| ff_hot | Ib 10 us late | 10 | 602.3 | 0.0 | 14.85 |
| ff_hot | Ib 10 us late | 15 | 602.3 | 0.0 | 16.14 |
| ff_hot | Ib 10 us late | 20 | 608.1 | 0.0 | 20.60 |

Every point ran.
