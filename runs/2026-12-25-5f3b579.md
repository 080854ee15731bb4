# Sign-off run 2026-12-25-5f3b579

`signoff run signoff/gigrail.toml` at commit 5f3b579 (the working tree held document changes only),
on the extracted core: signoff extracted `gigrail_core` (C only) from `build/gds/gigrail_core.gds`,
drawn by `make gds`, and every bench simulated that extraction with the schematic pass device
(`gigrail_pass`) and capacitors (`gigrail_comp`). "On the schematic" in the status column is
signoff's word for a run in which some cells have no layout. Wall time 13 min 20 s on 8 cores, of
which the rows took 674 s and the four planted faults 125 s. No run fell back to ngspice's
transient operating point. Verdict:

    SIGNOFF OPEN gigrail (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Two rows failed, both on the pending list: `gate_floor` (0.398 V at ff_hot, `runs/gate_floor.md`)
and `startup_peak_2us_ramp` (706.8 mV at ss_hot, `runs/ramp_hold.md`). The planted faults were
caught:

| Fault | Caught by | Figure |
|---|---|---|
| `cc_to_vss` | spec:phase_margin | 15.0 to 37.6 deg at all fifteen points |
| `cc_one_tile` | spec:model_cc | fitted Cc 4.51 to 5.51 pF at all five corners |
| `reset_zero` | spec:logic_failures | 11 failed checks |
| `pd_bias_uncut` | spec:pd_current | 38.8 uA at ff_hot with the bias source on, at every corner with it on |

After this run the rows `wakeup_time_mismatch` and `wakeup_peak_mismatch` moved from ss_cold to
ss_hot, the slowest corner of the five in this run (2.29 us at 5 mA against 2.18 us at ss_cold).
`signoff sim signoff/gigrail.toml wakeup --corner ss_hot` then read 2.35 us and 607.0 mV worst over
the ten samples (1.68 to 2.35 us, 593.5 to 607.0 mV). The table below still shows them at ss_cold.

The same commit's core configuration, `signoff run signoff/gigrail_core.toml`:

    SIGNOFF PASS gigrail_core: 6 passed; not applicable: lef, rebuilt, goals

with DRC clean, LVS matched (432 devices, 12 ports), 662.6 fF of extracted wiring, core_current
35.65 uA at worst (ff_hot, limit 47 uA), and the planted layout fault `pair_drain_via` caught by
LVS.

## Earlier whole runs of this work

These runs were made on the way and are not the design's figures:

- At 4f0b98c (the first power-down circuit, MB's diode closed by an NMOS switch alone, MS 2 um):
  every row met but `gate_floor` (pending) and the dropout at ss_cold, whose rising dc sweep had
  not finished after 30 minutes (`doc/failures.rst`, "Dropout sweep stalled at ss_cold"). The 1 us
  ramp peaked at 657.8 mV at ss_hot, met by 2 mV.
- At 02f2faa (a transmission gate in MB's diode; the fault patch was mended in 9066579 during the
  run): SIGNOFF OPEN with only `gate_floor` failing, but the dropout at ss_cold, still swept up,
  took 1366 s with five transient fallbacks and the whole run 27.5 minutes. The dropout now sweeps
  down, and MS is 4 um.
- At 1240b36 (the supply-ramp detector with its keeper): SIGNOFF FAIL in 34 min 52 s, 14 rows
  failed at ss_cold without an operating point (`runs/ramp_hold.md`, attempt 3).

## Table

The run's spec/table.md, copied unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output before trim, typical, nominal input, lightest load, over mismatch | at least 0.58, at most 0.62 | 0.60379 | V | tt sample 7 | 0.60048 | 0.60379 | met on the schematic |
| Output before trim at every corner, nominal input, lightest load | at least 0.58, at most 0.62 | 0.60292 | V | ss_hot | 0.60152 | 0.60292 | met on the schematic |
| Output after the production trim at 27 C and 1.2 V, at 0, 0.5 and 5 mA, over mismatch | at least 0.59, at most 0.61 | 0.60353 | V | ss_cold temp=27 vdd=1.2 sample 1 | 0.59649 | 0.60353 | met on the schematic |
| Quiescent current, no load, Ib included | at most 100 | 82.339 | uA | tt | 82.339 | 82.339 | met on the schematic |
| Load regulation, magnitude of the endpoint change from lightest to full load | at most 4 | 1.5677 | V/A | ss_hot | 1.0381 | 1.5677 | met on the schematic |
| Line regulation, 1.08 to 1.32 V, at lightest and full load | at most 3 | 0.63588 | %/V | fs_hot iload=0.005 | 0.25454 | 0.63588 | met on the schematic |
| Dropout at 5 mA, output 2% below its nominal-input level | at most 300 | 284.76 | mV | ss_cold | 229.21 | 284.76 | met on the schematic |
| DC loop gain at full load | at least 45 | 62.611 | dB | fs_hot iload=0.005 | 62.611 | 66.992 | met on the schematic |
| Loop crossover at full load | at least 150 | 835.55 | kHz | ss_hot iload=0.005 | 835.55 | 1296.5 | met on the schematic |
| Loop phase margin, worst of 0, 0.5 and 5 mA | at least 55 | 63.678 | deg | tt iload=0 | 63.678 | 111.59 | met on the schematic |
| Ringing after a tenth more load, worst step of the staircase from lightest to full load | at most 5 | 0.20556 | % | ff_hot | 0.00011789 | 0.20556 | met on the schematic |
| Supply rejection at 1 kHz, full load | at least 30 | 45.13 | dB | fs_hot iload=0.005 | 45.13 | 52.3 | met on the schematic |
| Supply rejection at 1 kHz, lightest load | at least 20 | 50.216 | dB | ss_hot iload=0 | 50.216 | 54.464 | met on the schematic |
| Undershoot on the 0 to 5 mA load step | at most 200 | 95.644 | mV | ss_hot | 60.791 | 95.644 | met on the schematic |
| Overshoot on the 5 to 0 mA load release | at most 250 | 106.98 | mV | ss_hot | 66.479 | 106.98 | met on the schematic |
| Settling to within 1% after the load step | at most 5 | 1.3354 | us | ss_hot | 1.1478 | 1.3354 | met on the schematic |
| Settling to within 1% after the load release | at most 5 | 2.1001 | us | ss_hot | 1.4481 | 2.1001 | met on the schematic |
| Output movement for a 1.08 to 1.32 V input step and back, full load | at most 150 | 47.917 | mV | ss_hot | 34.706 | 47.917 | met on the schematic |
| Peak output at start-up, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 630.05 | mV | ss_hot ib_delay=0 | 601.57 | 630.05 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, with Ib and with Ib 10 us late | at most 50 | 15.794 | us | ss_cold ib_delay=1e-05 | 10.132 | 15.794 | met on the schematic |
| Wake-up: pd falling to the output within 1% of its final value and staying there, 0 and 5 mA | at most 5 | 2.2889 | us | ss_hot iload=0.005 | 1.6633 | 2.2889 | met on the schematic |
| Peak output on wake-up from power-down, 0 and 5 mA | at most 660 | 605.16 | mV | ff_hot iload=0 | 595.11 | 605.16 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, full load | at most 30 | 19.444 | uV | tt | 19.444 | 19.444 | met on the schematic |
| Model against transistors on the load-step undershoot | at most 15 | 3.4033 | % | ss_cold | 1.4155 | 3.4033 | met on the schematic |
| Failed checks in the self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| On-chip-variation derate, early and late, that the flow's timing uses | at least 5 | 5 | % | tt | 5 | 5 | met |
| Setup slack, slow corner | at least 0 | 15.272 | ns | tt | 15.272 | 15.272 | met |
| Hold slack, slow corner | at least 0 | 0.4554 | ns | tt | 0.4554 | 0.4554 | met |
| Setup slack, fast corner | at least 0 | 15.691 | ns | tt | 15.691 | 15.691 | met |
| Hold slack, fast corner | at least 0 | 0.1907 | ns | tt | 0.1907 | 0.1907 | met |
| Pass gate at the dropout point, the error amplifier's budget | at most 0.33 | 0.39761 | V | ff_hot | 0.30384 | 0.39761 | missed on the schematic |
| Pass gate below vdd at no load, the room M4 needs to hold the pass device at the bleed current | at least 150 | 181.89 | mV | ff_hot | 181.89 | 380.48 | met on the schematic |
| Quiescent current at the settled end of a start-up against that of the operating point | at most 0.5 | 2.1233e-06 | uA | ff_hot | 9.0822e-07 | 2.1233e-06 | met on the schematic |
| Loop gain margin, worst of 0, 0.5 and 5 mA | at least 10 | 15.846 | dB | ss_cold iload=0.005 | 15.846 | 38.976 | met on the schematic |
| Magnitude of the 0 to 5 mA change of the trimmed output at 27 C and 1.2 V | at most 7 | 5.9042 | mV | ss_cold temp=27 vdd=1.2 sample 1 | 5.6542 | 5.9042 | met on the schematic |
| Undershoot on the 0 to 5 mA load step, trim code 00000 and 11111 | at most 200 | 97.777 | mV | ss_hot code=0 | 59.97 | 97.777 | met on the schematic |
| Overshoot on the 5 to 0 mA load release, trim code 00000 and 11111 | at most 250 | 107.34 | mV | ss_hot code=31 | 66.531 | 107.34 | met on the schematic |
| Settling to within 1% after the load step, trim code 00000 and 11111 | at most 5 | 1.3593 | us | ss_hot code=0 | 1.1405 | 1.3593 | met on the schematic |
| Settling to within 1% after the load release, trim code 00000 and 11111 | at most 5 | 2.1455 | us | ss_hot code=0 | 1.4489 | 2.1455 | met on the schematic |
| Output movement for the 1.08 to 1.32 V input step and back, trim code 00000 and 11111 | at most 150 | 48.783 | mV | ss_hot code=0 | 35.137 | 48.783 | met on the schematic |
| Peak output at start-up, trim code 00000 and 11111, vdd ramped in 10 us with Ib, and with Ib 10 us late | at most 660 | 647.37 | mV | ss_hot code=31 ib_delay=0 | 584.47 | 647.37 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp, trim code 00000 and 11111, Ib with vdd and 10 us late | at most 50 | 16.579 | us | ss_hot code=0 ib_delay=1e-05 | 10.084 | 16.579 | met on the schematic |
| Peak output at start-up over mismatch, Ib with vdd and 10 us late | at most 660 | 629.57 | mV | fs_hot ib_delay=0 sample 7 | 601.1 | 629.57 | met on the schematic |
| Settling to within 1% after the start of the vdd ramp over mismatch, Ib with vdd and 10 us late | at most 50 | 15.94 | us | ss_cold ib_delay=1e-05 sample 9 | 10.125 | 15.94 | met on the schematic |
| Peak output at start-up, vdd ramped in 1 us with Ib, and with Ib 10 us late | at most 660 | 605.04 | mV | ff_hot ib_delay=1e-05 ramp=1e-06 | 602.05 | 605.04 | met on the schematic |
| Settling to within 1% after the start of a 1 us vdd ramp, Ib with vdd and 10 us late | at most 50 | 12.29 | us | ss_cold ib_delay=1e-05 ramp=1e-06 | 1.6762 | 12.29 | met on the schematic |
| Peak output at start-up, vdd ramped in 2 us with Ib | at most 660 | 706.84 | mV | ss_hot ramp=2e-06 | 602.11 | 706.84 | missed on the schematic |
| Power-down current of the vdd and ib pins, bias source on and off, typical | at most 1 | 0.032072 | uA | tt ib_on=1 | 0.026932 | 0.032072 | met on the schematic |
| Power-down current of the vdd and ib pins, bias source on and off | at most 5 | 1.4712 | uA | ff_hot ib_on=1 | 0.00044903 | 1.4712 | met on the schematic |
| Time from pd rising to the output below 60 mV, no load | at most 20 | 7.1271 | us | ss_cold | 3.228 | 7.1271 | met on the schematic |
| Rise of the output above its regulated value after pd rises, no load | at most 10 | 0.79358 | mV | ss_cold | 0.19354 | 0.79358 | met on the schematic |
| Wake-up time at trim code 00000 and 11111, 0 and 5 mA | at most 5 | 2.6678 | us | ss_cold code=0 iload=0 | 1.6533 | 2.6678 | met on the schematic |
| Peak output on wake-up at trim code 00000 and 11111, 0 and 5 mA | at most 660 | 624.89 | mV | ss_hot code=31 iload=0 | 573.2 | 624.89 | met on the schematic |
| Wake-up time after a pd pulse of 0.2 and 1 us during regulation, 0 and 5 mA | at most 5 | 2.3551 | us | ss_hot iload=0.005 pd=0 pd_width=1e-06 | 1.2865 | 2.3551 | met on the schematic |
| Peak output after a pd pulse of 0.2 and 1 us during regulation, 0 and 5 mA | at most 660 | 605.12 | mV | ff_hot iload=0 pd=0 pd_width=1e-06 | 595.1 | 605.12 | met on the schematic |
| Wake-up time with pd held high while vdd ramps from zero in 10 us, released 2 us after, 0 and 5 mA | at most 5 | 2.2911 | us | ss_hot from_rest=1 iload=0.005 pd_edge=1.3e-05 | 1.6626 | 2.2911 | met on the schematic |
| Peak output with pd held high while vdd ramps from zero in 10 us, released 2 us after, 0 and 5 mA | at most 660 | 605.16 | mV | ff_hot from_rest=1 iload=0 pd_edge=1.3e-05 | 595.11 | 605.16 | met on the schematic |
| Wake-up time with the bias source switched on together with pd's fall, 0 and 5 mA | at most 5 | 2.307 | us | ss_hot ib_with_pd=1 iload=0.005 | 1.6715 | 2.307 | met on the schematic |
| Peak output with the bias source switched on together with pd's fall, 0 and 5 mA | at most 660 | 605.16 | mV | ff_hot ib_with_pd=1 iload=0 | 595.11 | 605.16 | met on the schematic |
| Wake-up time over mismatch, 0 and 5 mA | at most 5 | 2.2745 | us | ss_cold iload=0.005 sample 3 | 1.6994 | 2.2745 | met on the schematic |
| Peak output on wake-up over mismatch, 0 and 5 mA | at most 660 | 603.78 | mV | ss_cold iload=0 sample 7 | 594.79 | 603.78 | met on the schematic |
| Output step from trim code 01111 to 10000 at 27 C and 1.2 V, mean of 0 and 5 mA, over mismatch | at least 0, at most 1.4 | 1.2869 | mV | ss_cold temp=27 vdd=1.2 sample 8 | 1.1566 | 1.2869 | met on the schematic |
| Miller capacitor Cc fitted from the AC runs of gigrail_comp | at least 13, at most 17 | 16.536 | pF | ss_hot | 13.535 | 16.536 | met on the schematic |
