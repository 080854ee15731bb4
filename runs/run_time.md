# Run time of the benches

"Gigrail architecture" (Verification) plans every run of a bench at one corner within 60 s. On the
extracted core, with its 591 devices, single runs of the load step, line step and ringing benches
took 67 to 85 s in run `2026-12-25-d2aa48c` (`runs/trim_carry.md`, Costs of the kept change).

## Cause

The step benches asked for `tran 5n 36u` (load step), `tran 5n 40u` (line step) and `tran 10n 25u`
(ringing, three records). ngspice caps its internal time step at the print step when no maximum
step is given, so every record took at least 7200 steps of 5 ns, even where the output lies still
for microseconds, and device evaluation of the trim array dominates each step.

## Attempts

Each attempt ran the deck of run `2026-12-25-d2aa48c`'s tt load step (extracted core) directly in
ngspice, one thread, with other simulations running beside it, and read the figures with
`tools/measure.py loadstep`. The baseline took 52.1 s and read 73.156 mV undershoot, 81.035 mV
overshoot, 1.188 and 1.786 us settling.

| # | Change | Time | Undershoot | Overshoot | Settling step / release | Kept |
|---|---|---|---|---|---|---|
| 1 | KLU in place of the Sparse solver (`.option klu`) | 50.5 s | 73.156 mV | 81.035 mV | 1.188 / 1.786 us | no, 3 % faster |
| 2 | time step capped at 50 ns (`tran 5n 36u 0 50n`) | 6.9 s | 75.483 mV | 80.518 mV | 1.182 / 1.795 us | no, undershoot 3.2 % high |
| 3 | time step capped at 20 ns | 12.3 s | 73.914 mV | 81.414 mV | 1.182 / 1.788 us | no, undershoot 1.0 % high |
| 4 | time step capped at 10 ns | 25.1 s | 73.364 mV | 81.117 mV | 1.185 / 1.786 us | yes |

The slowest corner of the line step and ringing, fs_hot, was then run the same way with the cap
at 10 ns and 20 ns. The load step read 81.426 against 81.272 mV (26.7 s), the line step 44.599
against 44.520 mV (28.0 s), and the ringing 7.6e-5 against 6.5e-5 % (31.2 s, limit 5 %).

## Kept change

`benches/loadstep.sp` and `benches/linestep.sp` cap the step at 10 ns and `benches/ringing.sp` at
20 ns. In run `2026-12-25-1b88c8c` (8 cores, every core busy) the longest single runs read from the
run folders' file times were:

| Bench | Longest run |
|---|---|
| loadstep | 39 s (ss_hot, code 11111) |
| linestep | 39 s (ss_hot, code 11111) |
| ringing | 38 s (fs_hot) |
| startup | 28 s (ff_hot) |
| op | 25 s |
| model (fit, model and transistor load steps) | 56 s (fs_hot) |
| flow | 55 s |
| trim | 31 s |

The whole models configuration took 711 s with the three new benches and two new planted faults,
against 571 s before without them.

## Three extracted leaves

With the pass device and the capacitor array drawn, "Design review" (row 26) expected
the 240 extracted pass fingers to add 41 % to the core's 591 devices and put the model bench near
79 s. Two changes came with the drawing:

- The model bench's load steps on the model and on the transistors stop 6 us after the 0 to 5 mA
  edge (`tran ... 7u` in place of the whole 36 us record), past the 5 us settling limit, since the
  undershoot is over within about a microsecond and the release adds nothing to it. The fit's
  amplifier runs leave the pass device out (its gate is held), and the pass device's I-V sweep
  runs one device of each kind in the netlist times its count.
- The simulated pass device is its extraction with the fingers merged into one 240-finger device
  (`layout/pass_netlist.py`). As 240 separate devices they slowed operating points to minutes at
  ss_hot and ss_cold; the loop bench at ss_hot and no load took 232 s and the ringing 141 s in an
  earlier whole run (`doc/failures.rst`).

In run `2026-12-26-7f79c16` (8 cores, every core busy) the longest single runs, read from the run
folders' file times, were:

| Bench | Longest run |
|---|---|
| flow | 47 s |
| loadstep | 31 s (ss_cold, code 11111) |
| ringing | 31 s (ss_cold) |
| linestep | 29 s (ss_cold) |
| trim | 27 s (ss_cold, sample 3) |
| wakeup | 26 s (ss_cold, bias source switched on with pd, 5 mA) |
| startup | 25 s (ss_cold) |
| model (fit, model and transistor load steps) | 22 s (ss_cold) |
| op | 22 s (ss_cold) |
| entry | 12 s |
| dropout | 11 s (ss_cold) |
| trim_carry | 11 s |
| loop, linereg, psrr, loadreg, noise, pdcurrent | 7 s or less |

The whole models configuration took 12 min 6 s (659 s of rows, 66 s of faults). The leaves' and
the macro's configurations took 11 s (core), 20 s (pass device), 6 s (capacitor array) and 56 s
(macro, whose phase margin runs on the flat extraction with the fingers as separate devices; its
slowest run, tt, took 52 s).

The whole of CI (`.ci/run` on a clean clone at commit a8f6eca, with an empty HOME and only
`/usr/local/bin:/usr/bin:/bin` on PATH, 8 cores) took 14 min 58 s: the models configuration's rows
651 s and faults 67 s, the four leaf and macro configurations and the unit tests the rest.

## Start-up at any supply ramp

The start-up redesign added runs: the start-up bench at ramps of 1, 2, 5 and 10 us with Ib with
vdd and late, at the code ends and over mismatch at two corners (120 runs, against 40 before), the
gate bench's operating points (60), the power-down current at the code ends with its transient
(30 runs of 40 us) and a fifth planted fault, whose build redraws and extracts the core. The
start-up records end at 40 us in place of 60 us, more than twice the slowest settling (17 us). In
run `2026-12-26-fe80811` (8 cores) the longest single runs read from the run folders' file times
were 33 s for a start-up (mean 24 s), 34 s for a trim search, 69 s for a line step and 60 s for a
load step, and the whole models configuration took 18 min (754 s of rows, about 300 s of faults).

The whole of CI (`.ci/run` on a clean clone at commit 4a4cdde, with an empty HOME and only
`/usr/local/bin:/usr/bin:/bin` on PATH, 8 cores) took 19 min 38 s and exited 0, with the models
configuration SIGNOFF OPEN on the three pending rows and the four leaf and macro configurations
SIGNOFF PASS.
