# Sign-off run after the corner work

`signoff run -j 3 signoff/gigrail.toml` on the schematic (transistor netlists; the core without
its estimated wire loads, no extraction yet), on top of commit 745aac4 with the pass device,
compensation and start-clamp changes, the shared bench lines, the start-up rows at the trim ends
and over mismatch, the carry-step bench and the planted fault `cc_to_vss`. Verdict:

    SIGNOFF FAIL gigrail (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Every failure but one was on the pending list. The one that was not is `iq_op_agreement`: signoff
took its figure, 5.5e-07 uA at worst (ss_cold), for a value that lacks its unit's prefix and did not
judge it. The op bench has since listed `iq_difference` under `as_printed`, and
`signoff sim signoff/gigrail.toml op --corner ff_hot` then met the row (2.8e-07 uA). The other
corners read 2.1e-07 (tt), 9.5e-08 (ss_hot) and 2.2e-07 uA (fs_hot) in this run. The planted
fault was caught: `cc_to_vss` by spec:phase_margin, 15.2 to 38.0 deg at all fifteen points.

The table is the run's spec/table.md, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output before trim, typical, nominal input, lightest load, over mismatch | at least 0.58, at most 0.62 | 0.60338 | V | tt sample 13 | 0.60013 | 0.60338 | met on the schematic |
| Output before trim at every corner, nominal input, lightest load | at least 0.58, at most 0.62 | 0.60288 | V | ss_hot | 0.60149 | 0.60288 | met on the schematic |
| Output after the production trim at 27 C and 1.2 V, at 0, 0.5 and 5 mA, over mismatch | at least 0.59, at most 0.61 | 0.59644 | V | ss_cold temp=27 vdd=1.2 sample 4 | 0.59644 | 0.60336 | met on the schematic |
| Quiescent current, no load, Ib included | at most 100 | 82.33 | uA | tt | 82.33 | 82.33 | met on the schematic |
| Load regulation, magnitude of the endpoint change from lightest to full load | at most 4 | 1.5731 | V/A | ss_hot | 1.0429 | 1.5731 | met on the schematic |
| Line regulation, 1.08 to 1.32 V, at lightest and full load | at most 3 | 0.56687 | %/V | ff_hot iload=0.005 | 0.30176 | 0.56687 | met on the schematic |
| Dropout at 5 mA, output 2% below its nominal-input level | at most 300 | 284.64 | mV | ss_cold | 229.31 | 284.64 | met on the schematic |
| DC loop gain at full load | at least 45 | 62.506 | dB | fs_hot iload=0.005 | 62.506 | 66.969 | met on the schematic |
| Loop crossover at full load | at least 150 | 835.88 | kHz | ss_hot iload=0.005 | 835.88 | 1297.3 | met on the schematic |
| Loop phase margin, worst of 0, 0.5 and 5 mA | at least 55 | 63.88 | deg | tt iload=0 | 63.88 | 111.77 | met on the schematic |
| Ringing after a tenth more load, worst step of the staircase from lightest to full load | at most 5 | 0.1721 | % | ff_hot | 9.5836e-06 | 0.1721 | met on the schematic |
| Supply rejection at 1 kHz, full load | at least 30 | 45.549 | dB | fs_hot iload=0.005 | 45.549 | 53.177 | met on the schematic |
| Supply rejection at 1 kHz, lightest load | at least 20 | 48.385 | dB | ss_hot iload=0 | 48.385 | 53.053 | met on the schematic |
| Undershoot on the 0 to 5 mA load step | at most 200 | 93.992 | mV | ss_hot | 59.384 | 93.992 | met on the schematic |
| Overshoot on the 5 to 0 mA load release | at most 250 | 105.82 | mV | ss_hot | 65.511 | 105.82 | met on the schematic |
| Settling to within 1% after the load step | at most 5 | 1.3646 | us | ss_hot | 1.1713 | 1.3646 | met on the schematic |
| Settling to within 1% after the load release | at most 5 | 2.0955 | us | ss_hot | 1.4482 | 2.0955 | met on the schematic |
| Output movement for a 1.08 to 1.32 V input step and back, full load | at most 150 | 47.577 | mV | ss_hot | 34.161 | 47.577 | met on the schematic |
| Peak output at start-up, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 631.84 | mV | ss_hot ib_delay=0 | 601.55 | 631.84 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, with Ib and with Ib 10 us late | at most 50 | 14.698 | us | ss_cold ib_delay=1e-05 | 10.132 | 14.698 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, full load | at most 30 | 19.466 | uV | tt | 19.466 | 19.466 | met on the schematic |
| Model against transistors on the load-step undershoot | at most 15 |  | % |  |  |  | not measured |
| Failed checks in the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Output bits unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| On-chip-variation derate, early and late, that the flow's timing uses | at least 5 |  | % |  |  |  | not measured |
| Setup slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Setup slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Pass gate at the dropout point, the error amplifier's budget | at most 0.33 | 0.39774 | V | ff_hot | 0.30366 | 0.39774 | missed on the schematic |
| Pass gate below vdd at no load, the room M4 needs to hold the pass device at the bleed current | at least 150 | 181.89 | mV | ff_hot | 181.89 | 380.48 | met on the schematic |
| Quiescent current at the settled end of a start-up against that of the operating point | at most 0.5 |  | uA |  |  |  | not measured |
| Loop gain margin, worst of 0, 0.5 and 5 mA | at least 10 | 15.677 | dB | ss_cold iload=0.005 | 15.677 | 38.95 | met on the schematic |
| Magnitude of the 0 to 5 mA change of the trimmed output at 27 C and 1.2 V | at most 7 | 5.9263 | mV | ss_cold temp=27 vdd=1.2 sample 1 | 5.6963 | 5.9263 | met on the schematic |
| Undershoot on the 0 to 5 mA load step, trim code 00000 and 11111 | at most 200 | 96.259 | mV | ss_hot code=0 | 58.449 | 96.259 | met on the schematic |
| Overshoot on the 5 to 0 mA load release, trim code 00000 and 11111 | at most 250 | 106.18 | mV | ss_hot code=31 | 65.601 | 106.18 | met on the schematic |
| Settling to within 1% after the load step, trim code 00000 and 11111 | at most 5 | 1.3907 | us | ss_hot code=0 | 1.1624 | 1.3907 | met on the schematic |
| Settling to within 1% after the load release, trim code 00000 and 11111 | at most 5 | 2.1415 | us | ss_hot code=0 | 1.4486 | 2.1415 | met on the schematic |
| Output movement for the 1.08 to 1.32 V input step and back, trim code 00000 and 11111 | at most 150 | 48.458 | mV | ss_hot code=0 | 34.69 | 48.458 | met on the schematic |
| Peak output at start-up, trim code 00000 and 11111, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 652.01 | mV | ss_hot code=31 ib_delay=0 | 582.61 | 652.01 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, trim code 00000 and 11111, Ib with vdd and 10 us late | at most 50 | 15.056 | us | ss_cold code=0 ib_delay=1e-05 | 10.126 | 15.056 | met on the schematic |
| Peak output at start-up over mismatch, Ib with vdd and 10 us late | at most 660 | 634.16 | mV | fs_hot ib_delay=0 sample 2 | 600.74 | 634.16 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp over mismatch, Ib with vdd and 10 us late | at most 50 | 14.966 | us | ss_cold ib_delay=1e-05 sample 6 | 10.132 | 14.966 | met on the schematic |
| Output step from trim code 01111 to 10000 at 27 C and 1.2 V, mean of 0 and 5 mA, over mismatch | at least 0, at most 1.4 | 1.2621 | mV | ss_cold temp=27 vdd=1.2 sample 10 | 1.0537 | 1.2621 | met on the schematic |
