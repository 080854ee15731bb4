# Sign-off run 2026-12-25-66cff7e

`signoff run signoff/gigrail.toml` at commit 66cff7e, on the schematic (transistor netlists with estimated wire loads; no layout). Verdict:

    SIGNOFF OPEN gigrail (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults

The table is the run's spec/table.md, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output before trim, typical, nominal input, lightest load, over mismatch | at least 0.58, at most 0.62 | 0.60311 | V | tt sample 13 | 0.59986 | 0.60311 | met on the schematic |
| Output before trim at every corner, nominal input, lightest load | at least 0.58, at most 0.62 | 0.60252 | V | ss_hot | 0.60101 | 0.60252 | met on the schematic |
| Output after the production trim at 27 C and 1.2 V, at 0, 0.5 and 5 mA, over mismatch | at least 0.59, at most 0.61 | 0.6038 | V | ss_cold temp=27 vdd=1.2 sample 10 | 0.59628 | 0.6038 | met on the schematic |
| Quiescent current, no load, Ib included | at most 100 | 82.284 | uA | tt | 82.284 | 82.284 | met on the schematic |
| Load regulation, magnitude of the endpoint change from lightest to full load | at most 4 | 1.6854 | V/A | ss_hot | 0.8799 | 1.6854 | met on the schematic |
| Line regulation, 1.08 to 1.32 V, at lightest and full load | at most 3 | 0.70915 | %/V | ff_hot iload=0.005 | 0.28276 | 0.70915 | met on the schematic |
| Dropout at 5 mA, output 2% below its nominal-input level | at most 300 | 291.3 | mV | ss_hot | 227.02 | 291.3 | met on the schematic |
| DC loop gain at full load | at least 45 | 62.014 | dB | ss_hot iload=0.005 | 62.014 | 67.959 | met on the schematic |
| Loop crossover at full load | at least 150 | 419.03 | kHz | ss_hot iload=0.005 | 419.03 | 796.17 | met on the schematic |
| Loop phase margin, worst of 0, 0.5 and 5 mA | at least 55 | 70.935 | deg | ss_cold iload=0 | 70.935 | 96.824 | met on the schematic |
| Ringing after a tenth more load, worst step of the staircase from lightest to full load | at most 5 | 1.1765e-05 | % | tt | 4.5654e-06 | 1.1765e-05 | met on the schematic |
| Supply rejection at 1 kHz, full load | at least 30 | 44.183 | dB | ss_hot iload=0.005 | 44.183 | 53.404 | met on the schematic |
| Supply rejection at 1 kHz, lightest load | at least 20 | 47.737 | dB | ss_hot iload=0 | 47.737 | 53.906 | met on the schematic |
| Undershoot on the 0 to 5 mA load step | at most 200 | 111.19 | mV | ss_hot | 58.737 | 111.19 | met on the schematic |
| Overshoot on the 5 to 0 mA load release | at most 250 | 140.28 | mV | ss_hot | 76.063 | 140.28 | met on the schematic |
| Settling to within 1% after the load step | at most 5 | 1.9642 | us | ss_hot | 1.2717 | 1.9642 | met on the schematic |
| Settling to within 1% after the load release | at most 5 | 2.1348 | us | ss_cold | 1.4404 | 2.1348 | met on the schematic |
| Output movement for a 1.08 to 1.32 V input step and back, full load | at most 150 | 86.4 | mV | ss_hot | 49.268 | 86.4 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, full load | at most 30 | 19.426 | uV | tt | 19.426 | 19.426 | met on the schematic |
| Model against transistors on the load-step undershoot | at most 15 |  | % |  |  |  | not measured |
| Failed checks in the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Output bits unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| On-chip-variation derate, early and late, that the flow's timing uses | at least 5 |  | % |  |  |  | not measured |
| Setup slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Setup slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Pass gate at the dropout point, the error amplifier's budget | at most 0.33 | 0.39894 | V | ff_hot | 0.2787 | 0.39894 | missed on the schematic |
| Loop gain margin, worst of 0, 0.5 and 5 mA | at least 10 | 25.7 | dB | ss_cold iload=0.005 | 25.7 | 47.48 | met on the schematic |
| Peak output at start-up, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 652.2 | mV | ff_hot ib_delay=0 | 601.06 | 652.2 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, with Ib and with Ib 10 us late | at most 50 | 16.492 | us | ss_cold ib_delay=1e-05 | 10.209 | 16.492 | met on the schematic |
| Magnitude of the 0 to 5 mA change of the trimmed output at 27 C and 1.2 V | at most 7 | 6.3558 | mV | ss_cold temp=27 vdd=1.2 sample 1 | 6.0856 | 6.3558 | met on the schematic |
| Undershoot on the 0 to 5 mA load step, trim code 00000 and 11111 | at most 200 | 114.06 | mV | ss_hot code=0 | 57.797 | 114.06 | met on the schematic |
| Overshoot on the 5 to 0 mA load release, trim code 00000 and 11111 | at most 250 | 140.86 | mV | ss_hot code=31 | 76.195 | 140.86 | met on the schematic |
| Settling to within 1% after the load step, trim code 00000 and 11111 | at most 5 | 2.0264 | us | ss_hot code=0 | 1.2605 | 2.0264 | met on the schematic |
| Settling to within 1% after the load release, trim code 00000 and 11111 | at most 5 | 2.4376 | us | ss_hot code=0 | 1.4411 | 2.4376 | met on the schematic |
| Output movement for the 1.08 to 1.32 V input step and back, trim code 00000 and 11111 | at most 150 | 88.824 | mV | ss_hot code=0 | 50.071 | 88.824 | met on the schematic |
