# Sign-off run 2026-12-25-0430557

Superseded by run `2026-12-25-d2aa48c`, whose commit moved the start clamp's replica leg from nbias
to ib; this record is kept for its run time and its one transient operating point.

`signoff run signoff/gigrail.toml -v` at commit 0430557, on the extracted core: signoff extracted
`gigrail_core` (C only) from `build/gds/gigrail_core.gds`, which `make gds` drew at the same
commit, and every bench simulated that extraction with the schematic pass device (`gigrail_pass`)
and capacitors (`gigrail_comp`). The status column's "on the schematic" is signoff's word for a
run in which some cells (here the pass device and the capacitors) have no layout. Wall time
748 s on 8 cores. Verdict:

    SIGNOFF OPEN gigrail (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Every failed row is on the pending list: the model, logic and flow rows (not built) and
`gate_floor` (three attempts in `runs/gate_floor.md`). The planted fault was caught:
`cc_to_vss` by spec:phase_margin, 15.0 to 37.6 deg at all fifteen points.

The spec check printed one note: "bench linestep: an operating point converged only by ngspice's
transient fallback, so a node may float or be unsettled". Its run log shows it at ss_cold with code
11111: gmin and source stepping met a singular matrix at an inner node of a four-finger trim stack,
and ngspice's transient operating point then converged. The line step at that point read 34.47 mV,
against 34.05 mV at code 10000 and 34.77 mV at code 00000 at the same corner. No other run of this
sign-off printed the fallback.

The same commit's core configuration, `signoff run signoff/gigrail_core.toml -v` (15 s):

    SIGNOFF PASS gigrail_core: 6 passed; not applicable: lef, rebuilt, goals

with DRC clean, LVS matched (420 devices, 11 ports), core_current 35.36 uA at worst (ff_hot,
limit 47 uA), and the planted layout fault `pair_drain_via` caught by LVS.

The table is the run's spec/table.md, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output before trim, typical, nominal input, lightest load, over mismatch | at least 0.58, at most 0.62 | 0.60349 | V | tt sample 16 | 0.60033 | 0.60349 | met on the schematic |
| Output before trim at every corner, nominal input, lightest load | at least 0.58, at most 0.62 | 0.60292 | V | ss_hot | 0.60152 | 0.60292 | met on the schematic |
| Output after the production trim at 27 C and 1.2 V, at 0, 0.5 and 5 mA, over mismatch | at least 0.59, at most 0.61 | 0.5965 | V | ss_cold temp=27 vdd=1.2 sample 9 | 0.5965 | 0.60349 | met on the schematic |
| Quiescent current, no load, Ib included | at most 100 | 82.307 | uA | tt | 82.307 | 82.307 | met on the schematic |
| Load regulation, magnitude of the endpoint change from lightest to full load | at most 4 | 1.5677 | V/A | ss_hot | 1.0381 | 1.5677 | met on the schematic |
| Line regulation, 1.08 to 1.32 V, at lightest and full load | at most 3 | 0.63644 | %/V | fs_hot iload=0.005 | 0.25454 | 0.63644 | met on the schematic |
| Dropout at 5 mA, output 2% below its nominal-input level | at most 300 | 284.6 | mV | ss_cold | 229.3 | 284.6 | met on the schematic |
| DC loop gain at full load | at least 45 | 62.611 | dB | fs_hot iload=0.005 | 62.611 | 67.007 | met on the schematic |
| Loop crossover at full load | at least 150 | 835.55 | kHz | ss_hot iload=0.005 | 835.55 | 1296.5 | met on the schematic |
| Loop phase margin, worst of 0, 0.5 and 5 mA | at least 55 | 63.685 | deg | tt iload=0 | 63.685 | 111.6 | met on the schematic |
| Ringing after a tenth more load, worst step of the staircase from lightest to full load | at most 5 | 0.19778 | % | ff_hot | 6.4328e-05 | 0.19778 | met on the schematic |
| Supply rejection at 1 kHz, full load | at least 30 | 45.127 | dB | fs_hot iload=0.005 | 45.127 | 51.622 | met on the schematic |
| Supply rejection at 1 kHz, lightest load | at least 20 | 50.217 | dB | ss_hot iload=0 | 50.217 | 55.183 | met on the schematic |
| Undershoot on the 0 to 5 mA load step | at most 200 | 94.656 | mV | ss_hot | 59.904 | 94.656 | met on the schematic |
| Overshoot on the 5 to 0 mA load release | at most 250 | 106.2 | mV | ss_hot | 65.761 | 106.2 | met on the schematic |
| Settling to within 1% after the load step | at most 5 | 1.3644 | us | ss_hot | 1.1713 | 1.3644 | met on the schematic |
| Settling to within 1% after the load release | at most 5 | 2.0996 | us | ss_hot | 1.4482 | 2.0996 | met on the schematic |
| Output movement for a 1.08 to 1.32 V input step and back, full load | at most 150 | 47.321 | mV | ss_hot | 34.047 | 47.321 | met on the schematic |
| Peak output at start-up, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 631.4 | mV | ss_hot ib_delay=0 | 601.57 | 631.4 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, with Ib and with Ib 10 us late | at most 50 | 14.987 | us | ss_cold ib_delay=1e-05 | 10.132 | 14.987 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, full load | at most 30 | 19.444 | uV | tt | 19.444 | 19.444 | met on the schematic |
| Model against transistors on the load-step undershoot | at most 15 |  | % |  |  |  | not measured |
| Failed checks in the self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| Output bits unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| On-chip-variation derate, early and late, that the flow's timing uses | at least 5 |  | % |  |  |  | not measured |
| Setup slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, slow corner | at least 0 |  | ns |  |  |  | not measured |
| Setup slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Hold slack, fast corner | at least 0 |  | ns |  |  |  | not measured |
| Pass gate at the dropout point, the error amplifier's budget | at most 0.33 | 0.39777 | V | ff_hot | 0.30367 | 0.39777 | missed on the schematic |
| Pass gate below vdd at no load, the room M4 needs to hold the pass device at the bleed current | at least 150 | 181.9 | mV | ff_hot | 181.9 | 380.48 | met on the schematic |
| Quiescent current at the settled end of a start-up against that of the operating point | at most 0.5 | 2.9532e-06 | uA | ff_hot | 5.9492e-07 | 2.9532e-06 | met on the schematic |
| Loop gain margin, worst of 0, 0.5 and 5 mA | at least 10 | 16.001 | dB | ss_cold iload=0.005 | 16.001 | 39.005 | met on the schematic |
| Magnitude of the 0 to 5 mA change of the trimmed output at 27 C and 1.2 V | at most 7 | 5.9034 | mV | ss_cold temp=27 vdd=1.2 sample 5 | 5.647 | 5.9034 | met on the schematic |
| Undershoot on the 0 to 5 mA load step, trim code 00000 and 11111 | at most 200 | 96.876 | mV | ss_hot code=0 | 59.003 | 96.876 | met on the schematic |
| Overshoot on the 5 to 0 mA load release, trim code 00000 and 11111 | at most 250 | 106.55 | mV | ss_hot code=31 | 65.816 | 106.55 | met on the schematic |
| Settling to within 1% after the load step, trim code 00000 and 11111 | at most 5 | 1.39 | us | ss_hot code=0 | 1.1635 | 1.39 | met on the schematic |
| Settling to within 1% after the load release, trim code 00000 and 11111 | at most 5 | 2.1449 | us | ss_hot code=0 | 1.4489 | 2.1449 | met on the schematic |
| Output movement for the 1.08 to 1.32 V input step and back, trim code 00000 and 11111 | at most 150 | 48.182 | mV | ss_hot code=0 | 34.468 | 48.182 | met on the schematic |
| Peak output at start-up, trim code 00000 and 11111, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 649.13 | mV | ss_hot code=31 ib_delay=0 | 585.53 | 649.13 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, trim code 00000 and 11111, Ib with vdd and 10 us late | at most 50 | 16.251 | us | ss_hot code=31 ib_delay=1e-05 | 10.091 | 16.251 | met on the schematic |
| Peak output at start-up over mismatch, Ib with vdd and 10 us late | at most 660 | 634.36 | mV | fs_hot ib_delay=0 sample 9 | 600.93 | 634.36 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp over mismatch, Ib with vdd and 10 us late | at most 50 | 15.147 | us | ss_cold ib_delay=1e-05 sample 2 | 10.135 | 15.147 | met on the schematic |
| Output step from trim code 01111 to 10000 at 27 C and 1.2 V, mean of 0 and 5 mA, over mismatch | at least 0, at most 1.4 | 1.3168 | mV | ss_cold temp=27 vdd=1.2 sample 8 | 1.15 | 1.3168 | met on the schematic |
