# Run time of the step benches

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
