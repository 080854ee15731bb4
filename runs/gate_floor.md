# Gate floor attempts

The project row `gate_floor` holds the pass gate at the dropout point to the error amplifier's
0.33 V budget in "Gigrail architecture" (Blocks, `gigrail_ea`). In dropout M2 carries the tail in
triode, so the floor is about V_sense - V_GS2 + V_DS2. It is highest where the NMOS threshold is
lowest (fast, hot), and the lv NMOS threshold there is only about 0.17 V. The pair's V_GS can only
rise as far as the tail headroom at ss_cold allows, where the budget in "Gigrail architecture"
(Blocks, `gigrail_bias`) asks for V_tail >= V_DSAT,T + 50 mV.

Every attempt is a copy of the core's schematic with the change shown, simulated with the
schematic pass device (2.4 mm/0.3 um) and compensation (Cc 15 pF, Rz 3 kOhm), by

    python3 tools/crossings.py --locked --benches dropout,op --core COPY

The tail margin at ss_cold (tail voltage less MT's V_DSAT, 0 mA, V_ref 0.6 V) and g_m1 come from
exploratory operating-point runs of the same netlists, whose probe deck was not kept.

| Attempt | Change | tt | ss_cold | ss_hot | fs_hot | ff_hot | Tail margin at ss_cold | g_m1 at ss_cold |
|---|---|---|---|---|---|---|---|---|
| none | pair 10/4 um, tail units 8/1 um | 0.326 V | 0.302 V | 0.333 V | 0.378 V | 0.398 V | 83 mV | 127 uS |
| 1 | pair 10/4 to 5/4 um | 0.297 V | 0.225 V | 0.301 V | 0.348 V | 0.369 V | 27 mV | 93 uS |
| 2 | pair 5/4 um, bias and tail units 8/1 to 24/1 um | 0.296 V | 0.224 V | 0.300 V | 0.346 V | 0.366 V | 39 mV | 94 uS |
| 3 | pair 3/4 um, bias and tail units 24/1 um | 0.279 V | 0.207 V | 0.283 V | 0.329 V | 0.350 V | -7 mV | 73 uS |

Dropout at 5 mA in the same runs, against 300 mV:

| Attempt | tt | ss_cold | ss_hot | fs_hot | ff_hot |
|---|---|---|---|---|---|
| none | 237.8 mV | 283.4 mV | 264.0 mV | 284.6 mV | 229.3 mV |
| 1 | 210.9 mV | 208.7 mV | 234.2 mV | 255.7 mV | 201.8 mV |
| 2 | 209.8 mV | 208.5 mV | 232.7 mV | 253.5 mV | 199.6 mV |
| 3 | 193.7 mV | 191.8 mV | 216.9 mV | 237.1 mV | 184.4 mV |

No attempt meets 0.33 V at ff_hot. Each one that lowers the floor takes the tail at ss_cold below
its 50 mV budget, and attempt 3 leaves MT out of saturation there. Wider tail units gain only
14 mV of V_DSAT,T at ss_cold. Each attempt also lowers g_m1, and the trim step (twice the unit
current over g_m1) would grow by the same ratio, from 1.24..1.36 mV to 1.7 mV or more, outside the
1.2..1.4 mV that the trim needs. The core therefore keeps its sizes, and the dropout row is
held by the wider pass device instead. The row stays open at 0.398 V (ff_hot), the best figure
that keeps the ss_cold tail budget.
