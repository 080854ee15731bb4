# Trim carry step on the extracted core

The project row `trim_carry_step` holds the output step from code 01111 to 10000 (27 C, 1.2 V,
mean of 0 and 5 mA, ss_cold, ten mismatch samples) between 0 and 1.4 mV. The bound comes from the
trim budget of "Gigrail architecture" (Trim, Blocks): a residue within 0.7 mV, an LSB of 1.2 to
1.4 mV at 27 C, a range of at least 18 mV each way, and a monotonic code. The row was met on the
schematic (1.054 to 1.262 mV) and missed on the extracted core (1.543 mV at sample 1).

Figures marked signoff come from `signoff sim` at commit 97de392 with the changes below not yet
committed, on the extracted core with the schematic pass device and capacitors. Figures marked
scratch come from copies of an extracted netlist in which only the unit sinks were edited, run
through the same corner header and bench lines by a probe script that was not kept. The mean step
is (v(31) - v(0))/31 and the range is v(0) - v(16) and v(31) - v(16), each v the mean of the 0 and
5 mA outputs, without mismatch at 27 C and 1.2 V unless samples are named. The ten carry samples
of attempts 2 and 3 and every trim bench figure of them are signoff. Their mean steps, ranges and
runs of more seeds are scratch runs of the drawn core's own extraction.

## Why the extracted samples read higher

Nothing in the extraction moves the step. Both netlists have the same devices, every unit sink is
its own instance in both, the extraction's 16 dummies have all four terminals on vss, and
`pre_layout=0` only shifts PSP's charge parameters (`dlq`, `lov`), not the DC current. Without
mismatch both read 1.193 mV at the row's 27 C and 1.2 V (signoff, `--samples 0 --at temp=27 --at
vdd=1.2`). The 1.047 mV that `--samples 0` prints by default is at ss_cold's own -40 C and 1.08 V,
because that option drops the row and its `at` with it.

The mismatch draws are taken in the order of the instances, and the extraction orders its devices
differently and adds the dummies, which take draws of their own. Sample N of the extraction is
therefore another draw than sample N of the schematic. Over 200 seeds (scratch) the two are one
population, and about half of all sets of ten miss the row on either:

| Netlist | Mean | Sigma | Highest | Over 1.4 mV | Sets of ten that miss |
|---|---|---|---|---|---|
| schematic | 1.171 mV | 0.154 mV | 1.549 mV | 13 of 200 | 11 of 20 |
| extracted | 1.185 mV | 0.163 mV | 1.645 mV | 14 of 200 | 10 of 20 |

The schematic met the row on seeds 1 to 10 by chance. The cause is the design. At the carry the 16
units of bit 4 replace the 15 of bits 0 to 3, so the step carries the mismatch of 31 units. With
mismatch on the unit sinks alone the extracted step has a sigma of 0.160 mV over 60 seeds, which
puts one 0.5/17 um unit at about 2.4 %. Everything else together gives 0.047 mV, of which the
steering switches give 0.023 mV and the bias diode with the tail 0.016 mV (20 seeds each). Against
the 0.21 mV between the nominal 1.19 mV and the limit, the row needs that sigma near 0.06 mV, so the
unit needs about eight times its area.

## Attempts

W and l scaled together do not keep the unit current here. A 1/34 um unit raised the mean step
at ss from 1.35 to 1.71 mV and lowered it at ff from 1.25 to 1.21 mV (scratch), so each attempt
keeps the 0.5 um finger and adds area by putting fingers in series and in parallel.

| | Unit | Area | Carry, ten samples | Sigma, seeds | Mean step tt / ss / ff / fs | Range at tt | Least range |
|---|---|---|---|---|---|---|---|
| before | one 0.5/17 | 1 | 1.184 to 1.543 mV | 0.163 mV, 200 | 1.281 / 1.347 / 1.250 / 1.251 mV | -20.51 / +19.19 mV | +18.72 mV (ff) |
| 1 | 2 parallel of 2 x 0.5/17 in series | 4 | 1.064 to 1.397 mV | 0.089 mV, 100 | 1.241 / 1.314 / 1.204 / 1.214 mV | -19.90 / +18.58 mV | +18.03 mV (ff) |
| 2 | 3 parallel of 3 x 0.5/16.5 in series | 8.7 | 1.204 to 1.357 mV | 0.056 mV, 200 | 1.252 / 1.326 / 1.214 / 1.226 mV | -20.08 / +18.72 mV | +18.16 mV (ff) |
| 3, kept | 3 parallel of 4 x 0.5/11 in series | 7.8 | 1.150 to 1.317 mV | 0.066 mV, 200 | 1.268 / 1.302 / 1.265 / 1.260 mV | -20.34 / +18.96 mV | +18.85 mV (fs) |

| | vout_trimmed | trim_load_change | Source |
|---|---|---|---|
| before | 0.59651 to 0.60361 V | 5.692 to 5.919 mV | signoff |
| 1 | 0.59640 to 0.60362 V | 5.676 to 5.911 mV | scratch |
| 2 | 0.59646 to 0.60324 V | 5.653 to 5.914 mV | signoff, drawn |
| 3 | 0.59650 to 0.60349 V | 5.647 to 5.903 mV | signoff, drawn |

### 1: four fingers a unit (scratch)

Two parallel legs of two 0.5/17 um fingers in series keep the finger and quadruple the area. The
ten samples read 1.0643, 1.1535, 1.2016, 1.1705, 1.3114, 1.1566, 1.3974, 1.1989, 1.1969 and
1.1994 mV, which meets the row by 3 uV. The nominal carry is 1.217 mV, and over 100 seeds one
sample reads 1.483 mV, so one of the ten sets of ten misses. The series stack also lowers the step
at ff to 1.204 mV and the upper range there to 18.03 mV. We did not draw it.

### 2: nine fingers a unit (scratch, then drawn)

Three parallel legs of three fingers in series have nine times the area. With 0.5/17 um fingers
(scratch) the sigma fell to 0.053 mV over 100 seeds, with ten samples of 1.131 to 1.339 mV, but the
mean step at ff fell to 1.184 mV and the upper range to 17.71 mV, both outside the trim budget.
Fingers of 0.5/16.5 um bring ff back to 1.214 mV and 18.16 mV, and this version was drawn (two legs
of 50.9 um to a row, 48 rows). The ten signoff samples read 1.34179, 1.26505, 1.22619, 1.20605,
1.20404, 1.33768, 1.35683, 1.31094, 1.34091 and 1.24868 mV, and 200 seeds (scratch, same
extraction) stay below 1.382 mV. The core passed `signoff run signoff/gigrail_core.toml`, and the
load step and start-up benches were met at every corner.

We did not keep it, because the longer stack widens the step's spread over process. Over ten
samples at ff the mean step falls to 1.197 mV and the upper range to 17.92 mV, where the first
design held 1.236 mV and 18.36 mV. That makes the trim budget weaker to meet this row.

### 3: twelve short fingers a unit (drawn, kept)

A scratch sweep at six to eighteen fingers a unit showed that shorter fingers keep the step flat over
process. The ratio of the mean step at ss to that at ff is 1.078 for the first unit, 1.09 for
0.5/16.5 or 0.5/17 fingers, 1.15 for 0.5/25, 1.03 for 0.5/11 and 0.99 for 0.5/8.5. Three parallel
legs of four 0.5/11 um fingers in series give 7.8 times the area of the first unit at the same
current (70 nA at tt, 68 to 74 nA over ss and ff). The step between neighbouring codes is 1.201 to
1.326 mV over tt, ss, ff and fs (before, 1.118 to 1.381 mV), and over ten samples at ff and fs the
mean step stays at 1.236 mV or more and the upper range at 18.53 mV or more.

The ten signoff samples read 1.21747, 1.28264, 1.15127, 1.21698, 1.22933, 1.15000, 1.19929,
1.31675, 1.30203 and 1.24058 mV, with a nominal carry of 1.234 mV. Over 200 seeds (scratch, same
extraction) the sigma is 0.066 mV and one sample reads 1.449 mV (seed 27), so about one set of ten
in twenty would still miss, against half before. The row is met at its own samples, not by a wide
margin.

All signoff, extracted, on this attempt:

| Bench | Worst figure | Where | Before at ss_hot (signoff in a scratch copy of commit 97de392) |
|---|---|---|---|
| trim | vout 0.59650 to 0.60349 V, load change 5.903 mV | ss_cold sample 9, sample 5 | 0.59651 to 0.60361 V, 5.919 mV (every corner of the row) |
| loadstep | undershoot 94.66 mV, trim ends 96.88 mV | ss_hot, code 00000 | 94.62 mV, 96.87 mV |
| loadstep | overshoot 106.2 mV, trim ends 106.55 mV | ss_hot, code 11111 | 106.19 mV, 106.55 mV |
| loadstep | settling 1.36 / 2.10 us, trim ends 1.39 / 2.14 us | ss_hot | unchanged to 0.01 us |
| startup | peak 631.4 mV, trim ends 649.1 mV, over mismatch 634.4 mV | ss_hot, code 11111, fs_hot sample 9 | 631.6 mV, 651.7 mV |
| startup | settling 15.0 us, trim ends 16.3 us, over mismatch 15.2 us | ss_cold, ss_hot code 11111, ss_cold sample 2 | trim ends 14.5 us at ss_hot |

The settling with Ib 10 us late is about 2 us longer, because the trim units' gates put about eight
times the capacitance on nbias behind the 60 kOhm isolation resistor.

## Costs of the kept change

The core grows from 107.4 x 47.0 um to 102.7 x 76.6 um (7865 um2). The trim array is 48 rows of two
45.8 um legs between 2 um dummies, with a substrate tie under it as well as over it, and the
script's own LU.b measure reads 17.5 um (limit 20 um).

The extraction now holds 591 devices against 159, and device evaluation dominates every transient.
One run takes about four times as long as before (signoff):

| Bench, one run | Before | Kept change |
|---|---|---|
| loadstep, ss_hot | 18 s | 75 s |
| startup, ss_hot | 12 s | 56 s |
| linestep, fs_hot | 24 s | 175 s |
| ringing, fs_hot | 19 s | 520 s |
| loop, fs_hot, three loads | 4 s | 184 s |
| loadstep, fs_hot, code 10000 | | 22 min |

At fs_hot and code 10000 ngspice's default solver (Sparse) meets a singular matrix in the first
operating point, reorders, and then takes 37 ms a factorization instead of 0.2 ms. The same netlist
with the legs merged into single devices does not. With `pivrel=1e-2` added to the simulator
options (scratch copy of the configuration) the singular matrix does not occur, the fs_hot load
step takes 115 to 124 s a run, the ringing 94 s and the loop 7 s, and the load step waveform moves
by less than 15 nV. The runs exceed the 60 s a run that "Gigrail architecture" (Verification)
plans for, with or without that option.

The option later let one trim read settle on a false operating point (ff_hot, sample 2, ib at
-4.4 V, output 10.6 mV), and the trim procedure stopped on it as a broken read. The harness now
carries `.nodeset v(ib)=0.3 v(out)=0.6`, which gives 598.3 mV for the same read with or without the
option, and the option stays in the models configuration. The step records were shortened to
15 us or more after each edge (load step 36 us, line step 40 us, ringing 25 us), the start-up
record to 60 us at 20 ns steps and the op bench's start-up to 40 us. A tt run of each changed bench
read the same figures within 10 uV and 10 ns. The whole models configuration then took 748 s (run
`2026-12-25-0430557`, 8 cores) and 571 s at the next commit (run `2026-12-25-d2aa48c`), against 20.2 minutes without the option and 16.9 minutes with it
before the start-up and op records were shortened (exploratory runs). With every core busy, one
run of the load step, line step or ringing bench still takes 67 to 83 s, and 70 to 85 s with six
runs side by side, so the 60 s a run stays open in `signoff/pending`.

## Commands

    signoff sim signoff/gigrail.toml trim_carry --corner ss_cold -j 3
    signoff sim signoff/gigrail.toml trim_carry --corner ss_cold --schematic -j 3 --out build/signoff/gigrail.sim.trim_carry_schematic
    signoff sim signoff/gigrail.toml trim_carry --corner ss_cold --samples 0 --at temp=27 --at vdd=1.2 -j 3 --out build/signoff/gigrail.sim.trim_carry_nominal
    signoff sim signoff/gigrail.toml trim --corner tt,ss_cold,ff_hot -j 3
    signoff sim signoff/gigrail.toml loadstep -j 3
    signoff sim signoff/gigrail.toml startup -j 3
    python3 tools/make_trim.py
    python3 layout/gigrail_core.py
    signoff run signoff/gigrail_core.toml -j 3
    make unit
