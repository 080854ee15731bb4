# Sign-off run 2026-12-25-1b88c8c

`signoff run signoff/gigrail.toml` at commit 1b88c8c (the working tree held document changes
only), on the extracted core: signoff extracted `gigrail_core` (C only) from
`build/gds/gigrail_core.gds`, drawn by `make gds` from the same layout script as at d2aa48c, and
every bench simulated that extraction with the schematic pass device (`gigrail_pass`) and
capacitors (`gigrail_comp`). The status column's "on the schematic" is signoff's word for a run in
which some cells (here the pass device and the capacitors) have no layout. Wall time 711 s on 8
cores, of which the rows took 558 s and the three planted faults 152 s. Verdict:

    SIGNOFF OPEN gigrail (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The only failed row is `gate_floor` (0.398 V at ff_hot), on the pending list after three attempts
in `runs/gate_floor.md`. The planted faults were caught:

| Fault | Caught by | Figure |
|---|---|---|
| `cc_to_vss` | spec:phase_margin | 15.0 to 37.6 deg at all fifteen points |
| `cc_one_tile` | spec:model_cc | fitted Cc 4.51 to 5.51 pF at all five corners |
| `reset_zero` | spec:logic_failures | 11 failed checks |

This is the first run with the model, logic and flow benches, and with the step benches' time step
capped at 10 ns (20 ns for the ringing). The load step moved by at most 0.3 % against run
`2026-12-25-d2aa48c` (94.83 against 94.66 mV undershoot at ss_hot). The longest single runs, from
the run folders' file times: load step and line step 39 s (ss_hot, code 11111), ringing 38 s
(fs_hot), start-up 28 s, model 56 s (fs_hot, with its fit and both load steps), flow 55 s
(`runs/run_time.md`).

The model's undershoot against the transistors' (bench `model`):

| Corner | Model (mV) | Transistors (mV) | Error (%) |
|---|---|---|---|
| tt | 74.96 | 73.36 | 2.18 |
| ss_cold | 62.05 | 59.98 | 3.44 |
| ss_hot | 96.18 | 94.83 | 1.42 |
| fs_hot | 83.28 | 81.43 | 2.28 |
| ff_hot | 82.55 | 81.31 | 1.53 |

The same commit's core configuration, `signoff run signoff/gigrail_core.toml` (10 s):

    SIGNOFF PASS gigrail_core: 6 passed; not applicable: lef, rebuilt, goals

with DRC clean, LVS matched (420 devices, 11 ports), 628.8 fF of extracted wiring, core_current
35.36 uA at worst (ff_hot, limit 47 uA), and the planted layout fault `pair_drain_via` caught by
LVS.

The table is the run's spec/table.md, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output before trim, typical, nominal input, lightest load, over mismatch | at least 0.58, at most 0.62 | 0.60349 | V | tt sample 16 | 0.60033 | 0.60349 | met on the schematic |
| Output before trim at every corner, nominal input, lightest load | at least 0.58, at most 0.62 | 0.60292 | V | ss_hot | 0.60152 | 0.60292 | met on the schematic |
| Output after the production trim at 27 C and 1.2 V, at 0, 0.5 and 5 mA, over mismatch | at least 0.59, at most 0.61 | 0.5965 | V | ss_cold temp=27 vdd=1.2 sample 9 | 0.5965 | 0.60349 | met on the schematic |
| Quiescent current, no load, Ib included | at most 100 | 82.307 | uA | tt | 82.307 | 82.307 | met on the schematic |
| Load regulation, magnitude of the endpoint change from lightest to full load | at most 4 | 1.5676 | V/A | ss_hot | 1.0381 | 1.5676 | met on the schematic |
| Line regulation, 1.08 to 1.32 V, at lightest and full load | at most 3 | 0.63644 | %/V | fs_hot iload=0.005 | 0.25453 | 0.63644 | met on the schematic |
| Dropout at 5 mA, output 2% below its nominal-input level | at most 300 | 284.62 | mV | ss_cold | 229.3 | 284.62 | met on the schematic |
| DC loop gain at full load | at least 45 | 62.611 | dB | fs_hot iload=0.005 | 62.611 | 67.007 | met on the schematic |
| Loop crossover at full load | at least 150 | 835.55 | kHz | ss_hot iload=0.005 | 835.55 | 1296.5 | met on the schematic |
| Loop phase margin, worst of 0, 0.5 and 5 mA | at least 55 | 63.685 | deg | tt iload=0 | 63.685 | 111.6 | met on the schematic |
| Ringing after a tenth more load, worst step of the staircase from lightest to full load | at most 5 | 0.20541 | % | ff_hot | 5.8886e-05 | 0.20541 | met on the schematic |
| Supply rejection at 1 kHz, full load | at least 30 | 45.127 | dB | fs_hot iload=0.005 | 45.127 | 51.622 | met on the schematic |
| Supply rejection at 1 kHz, lightest load | at least 20 | 50.216 | dB | ss_hot iload=0 | 50.216 | 55.183 | met on the schematic |
| Undershoot on the 0 to 5 mA load step | at most 200 | 94.829 | mV | ss_hot | 59.982 | 94.829 | met on the schematic |
| Overshoot on the 5 to 0 mA load release | at most 250 | 106.33 | mV | ss_hot | 65.861 | 106.33 | met on the schematic |
| Settling to within 1% after the load step | at most 5 | 1.3611 | us | ss_hot | 1.1686 | 1.3611 | met on the schematic |
| Settling to within 1% after the load release | at most 5 | 2.0999 | us | ss_hot | 1.4481 | 2.0999 | met on the schematic |
| Output movement for a 1.08 to 1.32 V input step and back, full load | at most 150 | 47.392 | mV | ss_hot | 34.124 | 47.392 | met on the schematic |
| Peak output at start-up, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 631.42 | mV | ss_hot ib_delay=0 | 601.57 | 631.42 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, with Ib and with Ib 10 us late | at most 50 | 14.987 | us | ss_cold ib_delay=1e-05 | 10.132 | 14.987 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, full load | at most 30 | 19.444 | uV | tt | 19.444 | 19.444 | met on the schematic |
| Model against transistors on the load-step undershoot | at most 15 | 3.4434 | % | ss_cold | 1.4231 | 3.4434 | met on the schematic |
| Failed checks in the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| On-chip-variation derate, early and late, that the flow's timing uses | at least 5 | 5 | % | tt | 5 | 5 | met |
| Setup slack, slow corner | at least 0 | 15.272 | ns | tt | 15.272 | 15.272 | met |
| Hold slack, slow corner | at least 0 | 0.4554 | ns | tt | 0.4554 | 0.4554 | met |
| Setup slack, fast corner | at least 0 | 15.691 | ns | tt | 15.691 | 15.691 | met |
| Hold slack, fast corner | at least 0 | 0.1907 | ns | tt | 0.1907 | 0.1907 | met |
| Pass gate at the dropout point, the error amplifier's budget | at most 0.33 | 0.39777 | V | ff_hot | 0.30369 | 0.39777 | missed on the schematic |
| Pass gate below vdd at no load, the room M4 needs to hold the pass device at the bleed current | at least 150 | 181.9 | mV | ff_hot | 181.9 | 380.48 | met on the schematic |
| Quiescent current at the settled end of a start-up against that of the operating point | at most 0.5 | 2.5546e-06 | uA | ff_hot | 7.4528e-08 | 2.5546e-06 | met on the schematic |
| Loop gain margin, worst of 0, 0.5 and 5 mA | at least 10 | 15.989 | dB | ss_cold iload=0.005 | 15.989 | 38.999 | met on the schematic |
| Magnitude of the 0 to 5 mA change of the trimmed output at 27 C and 1.2 V | at most 7 | 5.9034 | mV | ss_cold temp=27 vdd=1.2 sample 5 | 5.647 | 5.9034 | met on the schematic |
| Undershoot on the 0 to 5 mA load step, trim code 00000 and 11111 | at most 200 | 96.961 | mV | ss_hot code=0 | 59.162 | 96.961 | met on the schematic |
| Overshoot on the 5 to 0 mA load release, trim code 00000 and 11111 | at most 250 | 106.69 | mV | ss_hot code=31 | 65.912 | 106.69 | met on the schematic |
| Settling to within 1% after the load step, trim code 00000 and 11111 | at most 5 | 1.3864 | us | ss_hot code=0 | 1.161 | 1.3864 | met on the schematic |
| Settling to within 1% after the load release, trim code 00000 and 11111 | at most 5 | 2.1453 | us | ss_hot code=0 | 1.4489 | 2.1453 | met on the schematic |
| Output movement for the 1.08 to 1.32 V input step and back, trim code 00000 and 11111 | at most 150 | 48.258 | mV | ss_hot code=0 | 34.543 | 48.258 | met on the schematic |
| Peak output at start-up, trim code 00000 and 11111, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 649.29 | mV | ss_hot code=31 ib_delay=0 | 585.53 | 649.29 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, trim code 00000 and 11111, Ib with vdd and 10 us late | at most 50 | 16.248 | us | ss_hot code=31 ib_delay=1e-05 | 10.091 | 16.248 | met on the schematic |
| Peak output at start-up over mismatch, Ib with vdd and 10 us late | at most 660 | 634.27 | mV | fs_hot ib_delay=0 sample 9 | 600.93 | 634.27 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp over mismatch, Ib with vdd and 10 us late | at most 50 | 15.147 | us | ss_cold ib_delay=1e-05 sample 2 | 10.134 | 15.147 | met on the schematic |
| Output step from trim code 01111 to 10000 at 27 C and 1.2 V, mean of 0 and 5 mA, over mismatch | at least 0, at most 1.4 | 1.3166 | mV | ss_cold temp=27 vdd=1.2 sample 8 | 1.15 | 1.3166 | met on the schematic |
| Miller capacitor Cc fitted from the AC runs of gigrail_comp | at least 13, at most 17 | 16.536 | pF | ss_hot | 13.535 | 16.536 | met on the schematic |
