# Common-mode window

Made by `make headroom` (tools/headroom.py) on the schematic, trim code 10000. The reference is
swept from 0.35 to 0.85 V. The window is the range around 0.6 V over which the output error stays
within 5 mV of its value at 0.6 V. The last columns are taken at the recorded V_ref.

| Corner | Supply (V) | Load (mA) | Window (V) | V_ref (V) | Output error (mV) | Tail (V) | V_DSAT of MT (V) | V_DS of M1 (V) | V_DSAT of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.08 | 0 | 0.350 to 0.784 | 0.5 | +1.2 | 0.107 | 0.108 | 0.538 | 0.130 |
| ss_cold | 1.08 | 5 | 0.350 to 0.790 | 0.5 | -4.0 | 0.104 | 0.108 | 0.543 | 0.129 |
| ss_hot | 1.08 | 0 | 0.350 to 0.850 | 0.7 | +2.6 | 0.299 | 0.158 | 0.418 | 0.205 |
| ss_hot | 1.08 | 5 | 0.350 to 0.794 | 0.7 | -6.7 | 0.292 | 0.158 | 0.426 | 0.204 |
