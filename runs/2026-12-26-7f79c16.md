# Sign-off run 2026-12-26-7f79c16

`signoff run signoff/gigrail.toml` at commit 7f79c16, on three extracted leaves. `make gds` drew
`build/gds/gigrail_core.gds`, `gigrail_pass.gds` and `gigrail_comp.gds`, signoff extracted the core
and the capacitor array (C only), and the pass device was simulated as `make netlists` wrote it:
Magic's extraction (`signoff extract signoff/gigrail_pass.toml gigrail_pass`) with its 240 fingers
merged into one 240-finger device by `layout/pass_netlist.py`, every wiring capacitor kept. The
harness put the paths measured by `layout/gigrail.py` in series with the pins (vdd 0.181 Ohm, out
0.189 Ohm). Wall time 12 min 6 s on 8 cores, of which the rows took 659 s and the four planted
faults 66 s. Verdict:

    SIGNOFF OPEN gigrail (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Two rows failed, both on the pending list: `gate_floor` (0.398 V at ff_hot, `runs/gate_floor.md`)
and `startup_peak_2us_ramp` (706.1 mV at ss_hot, `runs/ramp_hold.md`). Every other locked and
project row was met at all five corners. The planted faults were caught:

| Fault | Caught by | Figure |
|---|---|---|
| `cc_to_vss` (schematic and drawing of the capacitor array) | spec:phase_margin | 15.4 to 39.5 deg at all fifteen points |
| `cc_one_tile` (schematic and drawing of the capacitor array) | spec:model_cc | fitted Cc 4.52 to 5.52 pF at all five corners |
| `reset_zero` | spec:logic_failures | 11 failed checks |
| `pd_bias_uncut` | spec:pd_current | 38.8 uA at ff_hot with the bias source on |

The leaves' and the macro's own configurations at the same commit:

| Configuration | Verdict | DRC | LVS | Wiring | Row |
|---|---|---|---|---|---|
| `signoff/gigrail_core.toml` | SIGNOFF PASS | no violation | 432 devices, 12 ports | 662.6 fF | core_current 35.6 uA at ff_hot (at most 47) |
| `signoff/gigrail_pass.toml` | SIGNOFF PASS | no violation | 240 fingers as 1 device, 3 ports | 515.9 fF | pass_current 6.82 mA at ss_cold (at least 6) |
| `signoff/gigrail_comp.toml` | SIGNOFF PASS | no violation | 28 devices, 3 ports | 405.4 fF | comp_cc 13.59 to 16.56 pF (13 to 17) |
| `signoff/gigrail_macro.toml` | SIGNOFF PASS | no violation | 461 devices, 12 ports | 1649 fF | phase_margin_macro 64.19 deg at tt, 0 mA (at least 55) |

The macro's LEF abstract (426.98 by 226.15 um, 12 pins) passed signoff's check. The layout faults
`pair_drain_via` (core) and `pass_drain_contact` (pass device) were caught by LVS.

## Against run 2026-12-25-5f3b579

That run simulated the extracted core with the schematic pass device and capacitors, with 200 fF
and 1 pF of estimated wiring on the gate and out and no strap resistance. Every row's worst value
moved by less than 1 % but these:

| Row | 2026-12-25-5f3b579 | This run |
|---|---|---|
| Ringing after a tenth more load | 0.20556 % (ff_hot) | 0.17139 % (ff_hot) |
| Quiescent current of a settled start-up against the operating point | 2.1e-06 uA (ff_hot) | 4.7e-06 uA (ff_hot) |
| Loop gain margin | 15.846 dB (ss_cold, 5 mA) | 16.316 dB (ss_cold, 5 mA) |
| Rise of the output after pd rises | 0.79358 mV (ss_cold) | 0.93276 mV (ss_cold) |
| Wake-up time over mismatch | 2.2745 us (ss_cold, sample 3) | 2.3679 us (ss_hot, sample 4) |

The last moved because its mismatch run moved from ss_cold to ss_hot, the slowest corner, after
that run. The dropout rose from 284.76 to 285.68 mV at ss_cold and from 284.5 to 285.4 mV at
fs_hot with the measured 0.181 Ohm vdd path and the drawn wiring.

## Earlier whole runs of this work

These runs were made on the way and are not the design's figures (`doc/failures.rst`, "Operating
points of minutes with the pass fingers extracted"):

- At 0ef6d55, with the 240 pass fingers as separate devices: stopped by hand after the loop bench
  at ss_hot and no load had taken 232 s and the ringing at ss_hot 141 s.
- At 208da2a (gmin stepping off): stopped by hand after every operating point at ss_cold had
  fallen back on a transient and the op bench there had taken 606 s.
- At 1574491 (a 1 pS shunt on every node): SIGNOFF FAIL after 27 min of rows. The dropout at
  ss_cold solved one point at the nominal supply, the model fit at ss_cold passed its 600 s limit,
  and the wake-up after a 0.2 us pd pulse at tt stopped with a time step too small.

## Table

The run's spec/table.md, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output before trim, typical, nominal input, lightest load, over mismatch | at least 0.58, at most 0.62 | 0.60377 | V | tt sample 7 | 0.60047 | 0.60377 | met |
| Output before trim at every corner, nominal input, lightest load | at least 0.58, at most 0.62 | 0.60292 | V | ss_hot | 0.60152 | 0.60292 | met |
| Output after the production trim at 27 C and 1.2 V, at 0, 0.5 and 5 mA, over mismatch | at least 0.59, at most 0.61 | 0.60353 | V | ss_cold temp=27 vdd=1.2 sample 1 | 0.59649 | 0.60353 | met |
| Quiescent current, no load, Ib included | at most 100 | 82.339 | uA | tt | 82.339 | 82.339 | met |
| Load regulation, magnitude of the endpoint change from lightest to full load | at most 4 | 1.5687 | V/A | ss_hot | 1.0388 | 1.5687 | met |
| Line regulation, 1.08 to 1.32 V, at lightest and full load | at most 3 | 0.63784 | %/V | fs_hot iload=0.005 | 0.25453 | 0.63784 | met |
| Dropout at 5 mA, output 2% below its nominal-input level | at most 300 | 285.68 | mV | ss_cold | 230.17 | 285.68 | met |
| DC loop gain at full load | at least 45 | 62.569 | dB | fs_hot iload=0.005 | 62.569 | 66.974 | met |
| Loop crossover at full load | at least 150 | 829.26 | kHz | ss_hot iload=0.005 | 829.26 | 1285.4 | met |
| Loop phase margin, worst of 0, 0.5 and 5 mA | at least 55 | 63.869 | deg | tt iload=0 | 63.869 | 111.39 | met |
| Ringing after a tenth more load, worst step of the staircase from lightest to full load | at most 5 | 0.17139 | % | ff_hot | 0.00010958 | 0.17139 | met |
| Supply rejection at 1 kHz, full load | at least 30 | 45.097 | dB | fs_hot iload=0.005 | 45.097 | 52.28 | met |
| Supply rejection at 1 kHz, lightest load | at least 20 | 50.221 | dB | ss_hot iload=0 | 50.221 | 54.473 | met |
| Undershoot on the 0 to 5 mA load step | at most 200 | 95.751 | mV | ss_hot | 60.856 | 95.751 | met |
| Overshoot on the 5 to 0 mA load release | at most 250 | 107.57 | mV | ss_hot | 66.902 | 107.57 | met |
| Settling to within 1% after the load step | at most 5 | 1.3426 | us | ss_hot | 1.1539 | 1.3426 | met |
| Settling to within 1% after the load release | at most 5 | 2.1022 | us | ss_hot | 1.4507 | 2.1022 | met |
| Output movement for a 1.08 to 1.32 V input step and back, full load | at most 150 | 47.739 | mV | ss_hot | 34.586 | 47.739 | met |
| Peak output at start-up, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 629.9 | mV | ss_hot ib_delay=0 | 601.57 | 629.9 | met |
| Settling to within 1% after the start of the vdd ramp, with Ib and with Ib 10 us late | at most 50 | 15.809 | us | ss_cold ib_delay=1e-05 | 10.133 | 15.809 | met |
| Wake-up: pd falling to the output within 1% of its final value and staying there, 0 and 5 mA | at most 5 | 2.3019 | us | ss_hot iload=0.005 | 1.6711 | 2.3019 | met |
| Peak output on wake-up from power-down, 0 and 5 mA | at most 660 | 605.05 | mV | ff_hot iload=0 | 595.1 | 605.05 | met |
| Output noise, 10 Hz to 100 kHz, full load | at most 30 | 19.444 | uV | tt | 19.444 | 19.444 | met |
| Model against transistors on the load-step undershoot | at most 15 | 3.3897 | % | ss_cold | 1.4131 | 3.3897 | met |
| Failed checks in the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| On-chip-variation derate, early and late, that the flow's timing uses | at least 5 | 5 | % | tt | 5 | 5 | met |
| Setup slack, slow corner | at least 0 | 15.272 | ns | tt | 15.272 | 15.272 | met |
| Hold slack, slow corner | at least 0 | 0.4554 | ns | tt | 0.4554 | 0.4554 | met |
| Setup slack, fast corner | at least 0 | 15.691 | ns | tt | 15.691 | 15.691 | met |
| Hold slack, fast corner | at least 0 | 0.1907 | ns | tt | 0.1907 | 0.1907 | met |
| Pass gate at the dropout point, the error amplifier's budget | at most 0.33 | 0.39761 | V | ff_hot | 0.3038 | 0.39761 | missed |
| Pass gate below vdd at no load, the room M4 needs to hold the pass device at the bleed current | at least 150 | 181.91 | mV | ff_hot | 181.91 | 380.49 | met |
| Quiescent current at the settled end of a start-up against that of the operating point | at most 0.5 | 4.6578e-06 | uA | ff_hot | 7.2954e-07 | 4.6578e-06 | met |
| Loop gain margin, worst of 0, 0.5 and 5 mA | at least 10 | 16.316 | dB | ss_cold iload=0.005 | 16.316 | 38.774 | met |
| Magnitude of the 0 to 5 mA change of the trimmed output at 27 C and 1.2 V | at most 7 | 5.9172 | mV | ss_cold temp=27 vdd=1.2 sample 6 | 5.6534 | 5.9172 | met |
| Undershoot on the 0 to 5 mA load step, trim code 00000 and 11111 | at most 200 | 97.914 | mV | ss_hot code=0 | 60.038 | 97.914 | met |
| Overshoot on the 5 to 0 mA load release, trim code 00000 and 11111 | at most 250 | 107.94 | mV | ss_hot code=31 | 66.946 | 107.94 | met |
| Settling to within 1% after the load step, trim code 00000 and 11111 | at most 5 | 1.3667 | us | ss_hot code=0 | 1.1466 | 1.3667 | met |
| Settling to within 1% after the load release, trim code 00000 and 11111 | at most 5 | 2.1479 | us | ss_hot code=0 | 1.4516 | 2.1479 | met |
| Output movement for the 1.08 to 1.32 V input step and back, trim code 00000 and 11111 | at most 150 | 48.594 | mV | ss_hot code=0 | 35.015 | 48.594 | met |
| Peak output at start-up, trim code 00000 and 11111, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 647.22 | mV | ss_hot code=31 ib_delay=0 | 584.44 | 647.22 | met |
| Settling to within 1% after the start of the vdd ramp, trim code 00000 and 11111, Ib with vdd and 10 us late | at most 50 | 16.588 | us | ss_hot code=0 ib_delay=1e-05 | 10.084 | 16.588 | met |
| Peak output at start-up over mismatch, Ib with vdd and 10 us late | at most 660 | 629.36 | mV | fs_hot ib_delay=0 sample 7 | 601.1 | 629.36 | met |
| Settling to within 1% after the start of the vdd ramp over mismatch, Ib with vdd and 10 us late | at most 50 | 15.96 | us | ss_cold ib_delay=1e-05 sample 9 | 10.127 | 15.96 | met |
| Peak output at start-up, vdd ramped in 1 us with Ib, and with Ib 10 us late | at most 660 | 604.94 | mV | ff_hot ib_delay=1e-05 ramp=1e-06 | 602.04 | 604.94 | met |
| Settling to within 1% after the start of a 1 us vdd ramp, Ib with vdd and 10 us late | at most 50 | 12.299 | us | ss_cold ib_delay=1e-05 ramp=1e-06 | 1.6735 | 12.299 | met |
| Peak output at start-up, vdd ramped in 2 us with Ib | at most 660 | 706.11 | mV | ss_hot ramp=2e-06 | 602.09 | 706.11 | missed |
| Power-down current of the vdd and ib pins, bias source on and off, typical | at most 1 | 0.032073 | uA | tt ib_on=1 | 0.026934 | 0.032073 | met |
| Power-down current of the vdd and ib pins, bias source on and off | at most 5 | 1.4711 | uA | ff_hot ib_on=1 | 0.00044912 | 1.4711 | met |
| Time from pd rising to the output below 60 mV, no load | at most 20 | 7.1177 | us | ss_cold | 3.2231 | 7.1177 | met |
| Rise of the output above its regulated value after pd rises, no load | at most 10 | 0.93276 | mV | ss_cold | 0.19555 | 0.93276 | met |
| Wake-up time at trim code 00000 and 11111, 0 and 5 mA | at most 5 | 2.6699 | us | ss_cold code=0 iload=0 | 1.6618 | 2.6699 | met |
| Peak output on wake-up at trim code 00000 and 11111, 0 and 5 mA | at most 660 | 624.89 | mV | ss_hot code=31 iload=0 | 573.17 | 624.89 | met |
| Wake-up time after a pd pulse of 0.2 and 1 us during regulation, 0 and 5 mA | at most 5 | 2.3675 | us | ss_hot iload=0.005 pd=0 pd_width=1e-06 | 1.2914 | 2.3675 | met |
| Peak output after a pd pulse of 0.2 and 1 us during regulation, 0 and 5 mA | at most 660 | 605.03 | mV | ff_hot iload=0 pd=0 pd_width=1e-06 | 595.1 | 605.03 | met |
| Wake-up time with pd held high while vdd ramps from zero in 10 us, released 2 us after, 0 and 5 mA | at most 5 | 2.3041 | us | ss_hot from_rest=1 iload=0.005 pd_edge=1.3e-05 | 1.6703 | 2.3041 | met |
| Peak output with pd held high while vdd ramps from zero in 10 us, released 2 us after, 0 and 5 mA | at most 660 | 605.05 | mV | ff_hot from_rest=1 iload=0 pd_edge=1.3e-05 | 595.1 | 605.05 | met |
| Wake-up time with the bias source switched on together with pd's fall, 0 and 5 mA | at most 5 | 2.3202 | us | ss_hot ib_with_pd=1 iload=0.005 | 1.6795 | 2.3202 | met |
| Peak output with the bias source switched on together with pd's fall, 0 and 5 mA | at most 660 | 605.05 | mV | ff_hot ib_with_pd=1 iload=0 | 595.1 | 605.05 | met |
| Wake-up time over mismatch, 0 and 5 mA | at most 5 | 2.3679 | us | ss_hot iload=0.005 sample 4 | 1.6846 | 2.3679 | met |
| Peak output on wake-up over mismatch, 0 and 5 mA | at most 660 | 606.83 | mV | ss_hot iload=0 sample 7 | 593.53 | 606.83 | met |
| Output step from trim code 01111 to 10000 at 27 C and 1.2 V, mean of 0 and 5 mA, over mismatch | at least 0, at most 1.4 | 1.2868 | mV | ss_cold temp=27 vdd=1.2 sample 8 | 1.1565 | 1.2868 | met |
| Miller capacitor Cc fitted from the AC runs of gigrail_comp | at least 13, at most 17 | 16.588 | pF | ss_hot | 13.587 | 16.588 | met |
