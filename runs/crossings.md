# Crossings

Made by `python3 tools/crossings.py --out runs/crossings.md` at commit 745aac4 with uncommitted changes, on the schematic, outside CI. Each block's shortest bench
runs at every corner below with the transistor, resistor and capacitor corners shown, at trim
code 10000. The trim sample is one mismatch draw (seed 1) trimmed at 27 C and 1.2 V at
the corner's process and passives. A row's limit is that of the sign-off row of the same name,
and the worst value the run printed is shown. Rows that hold at the typical corner alone are
printed without a verdict.

| Corner | Process | Supply (V) | Temperature (C) | rhigh | cmim |
|---|---|---|---|---|---|
| ss_1.08V_cold | ss | 1.08 | -40 | wcs | wcs |
| ss_1.32V_cold | ss | 1.32 | -40 | wcs | wcs |
| ff_1.08V_hot | ff | 1.08 | 85 | bcs | bcs |
| sf_1.08V_cold | sf | 1.08 | -40 | wcs | wcs |
| sf_1.08V_hot | sf | 1.08 | 85 | wcs | wcs |
| fs_1.08V_cold | fs | 1.08 | -40 | bcs | wcs |
| fs_1.08V_hot | fs | 1.08 | 85 | bcs | wcs |
| ss_bcs_1.08V_hot | ss | 1.08 | 85 | bcs | bcs |
| ff_wcs_1.32V_hot | ff | 1.32 | 85 | wcs | wcs |

| Corner | Bench | Row | Limit | Result | Unit | Status |
|---|---|---|---|---|---|---|
| ss_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60149 | V | met |
| ss_1.08V_cold | op | iq | at most 100 | 65.33 | uA | typical only |
| ss_1.08V_cold | op | gate_headroom | at least 150 | 380.48 | mV | met |
| ss_1.08V_cold | op | iq_op_agreement | at most 0.5 | 5.5367e-07 | uA | met |
| ss_1.08V_cold | dropout | dropout | at most 300 | 284.64 | mV | met |
| ss_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30366 | V | met |
| ss_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 66.638 | deg | met |
| ss_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 31.999 | dB | met |
| ss_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.919 | dB | met |
| ss_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1297.3 | kHz | met |
| ss_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 111.77 | deg | met |
| ss_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.677 | dB | met |
| ss_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 618.46 | mV | met |
| ss_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.134 | us | met |
| ss_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.55 | mV | met |
| ss_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.698 | us | met |
| ss_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60316 | V | met |
| ss_1.08V_cold | trim | trim_load_change | at most 7 | 5.9315 | mV | met |
| ss_1.32V_cold | op | vout | at least 0.58, at most 0.62 | 0.60127 | V | met |
| ss_1.32V_cold | op | iq | at most 100 | 65.54 | uA | typical only |
| ss_1.32V_cold | op | gate_headroom | at least 150 | 379.42 | mV | met |
| ss_1.32V_cold | op | iq_op_agreement | at most 0.5 | 4.756e-07 | uA | met |
| ss_1.32V_cold | dropout | dropout | at most 300 | 284.3 | mV | met |
| ss_1.32V_cold | dropout | gate_floor | at most 0.33 | 0.30407 | V | met |
| ss_1.32V_cold | loop, iload 0 | phase_margin | at least 55 | 66.668 | deg | met |
| ss_1.32V_cold | loop, iload 0 | gain_margin | at least 10 | 32.056 | dB | met |
| ss_1.32V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 68.879 | dB | met |
| ss_1.32V_cold | loop, iload 0.005 | crossover | at least 150 | 1313.1 | kHz | met |
| ss_1.32V_cold | loop, iload 0.005 | phase_margin | at least 55 | 112.13 | deg | met |
| ss_1.32V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.12 | dB | met |
| ss_1.32V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 623.82 | mV | met |
| ss_1.32V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.16 | us | met |
| ss_1.32V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.34 | mV | met |
| ss_1.32V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.782 | us | met |
| ss_1.32V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60316 | V | met |
| ss_1.32V_cold | trim | trim_load_change | at most 7 | 5.9315 | mV | met |
| ff_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60287 | V | met |
| ff_1.08V_hot | op | iq | at most 100 | 109.4 | uA | typical only |
| ff_1.08V_hot | op | gate_headroom | at least 150 | 183.07 | mV | met |
| ff_1.08V_hot | op | iq_op_agreement | at most 0.5 | 2.0511e-08 | uA | met |
| ff_1.08V_hot | dropout | dropout | at most 300 | 226.84 | mV | met |
| ff_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.39426 | V | missed |
| ff_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 64.945 | deg | met |
| ff_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 35.713 | dB | met |
| ff_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.516 | dB | met |
| ff_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 1074.6 | kHz | met |
| ff_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 93.405 | deg | met |
| ff_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 24.703 | dB | met |
| ff_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 624.21 | mV | met |
| ff_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.112 | us | met |
| ff_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.98 | mV | met |
| ff_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 13.577 | us | met |
| ff_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60308 | V | met |
| ff_1.08V_hot | trim | trim_load_change | at most 7 | 5.6922 | mV | met |
| sf_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60158 | V | met |
| sf_1.08V_cold | op | iq | at most 100 | 65.92 | uA | typical only |
| sf_1.08V_cold | op | gate_headroom | at least 150 | 307.79 | mV | met |
| sf_1.08V_cold | op | iq_op_agreement | at most 0.5 | 7.7844e-08 | uA | met |
| sf_1.08V_cold | dropout | dropout | at most 300 | 219.3 | mV | met |
| sf_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30628 | V | met |
| sf_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 65.201 | deg | met |
| sf_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 31.827 | dB | met |
| sf_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 64.382 | dB | met |
| sf_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1339.4 | kHz | met |
| sf_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 112.16 | deg | met |
| sf_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.56 | dB | met |
| sf_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 619.14 | mV | met |
| sf_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.131 | us | met |
| sf_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.65 | mV | met |
| sf_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.495 | us | met |
| sf_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60334 | V | met |
| sf_1.08V_cold | trim | trim_load_change | at most 7 | 5.9722 | mV | met |
| sf_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60324 | V | met |
| sf_1.08V_hot | op | iq | at most 100 | 78.94 | uA | typical only |
| sf_1.08V_hot | op | gate_headroom | at least 150 | 189.54 | mV | met |
| sf_1.08V_hot | op | iq_op_agreement | at most 0.5 | 6.2379e-07 | uA | met |
| sf_1.08V_hot | dropout | dropout | at most 300 | 207.88 | mV | met |
| sf_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.34915 | V | missed |
| sf_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 63.829 | deg | met |
| sf_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 38.127 | dB | met |
| sf_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.289 | dB | met |
| sf_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 855.21 | kHz | met |
| sf_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 99.916 | deg | met |
| sf_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 20.821 | dB | met |
| sf_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 632.7 | mV | met |
| sf_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.239 | us | met |
| sf_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 603.36 | mV | met |
| sf_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.123 | us | met |
| sf_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60334 | V | met |
| sf_1.08V_hot | trim | trim_load_change | at most 7 | 5.9722 | mV | met |
| fs_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60129 | V | met |
| fs_1.08V_cold | op | iq | at most 100 | 87.9 | uA | typical only |
| fs_1.08V_cold | op | gate_headroom | at least 150 | 368.66 | mV | met |
| fs_1.08V_cold | op | iq_op_agreement | at most 0.5 | 8.9886e-08 | uA | met |
| fs_1.08V_cold | dropout | dropout | at most 300 | 262.8 | mV | met |
| fs_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30383 | V | met |
| fs_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 69.74 | deg | met |
| fs_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 33.132 | dB | met |
| fs_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.443 | dB | met |
| fs_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1287 | kHz | met |
| fs_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 102.32 | deg | met |
| fs_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 18.805 | dB | met |
| fs_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 616.89 | mV | met |
| fs_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.077 | us | met |
| fs_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.35 | mV | met |
| fs_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.468 | us | met |
| fs_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60292 | V | met |
| fs_1.08V_cold | trim | trim_load_change | at most 7 | 5.6616 | mV | met |
| fs_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60252 | V | met |
| fs_1.08V_hot | op | iq | at most 100 | 108.1 | uA | typical only |
| fs_1.08V_hot | op | gate_headroom | at least 150 | 259.28 | mV | met |
| fs_1.08V_hot | op | iq_op_agreement | at most 0.5 | 2.2408e-07 | uA | met |
| fs_1.08V_hot | dropout | dropout | at most 300 | 284.56 | mV | met |
| fs_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.37819 | V | missed |
| fs_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 69.312 | deg | met |
| fs_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 38.95 | dB | met |
| fs_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.506 | dB | met |
| fs_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 873.55 | kHz | met |
| fs_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 94.641 | deg | met |
| fs_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 24.796 | dB | met |
| fs_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 629.74 | mV | met |
| fs_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.175 | us | met |
| fs_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.64 | mV | met |
| fs_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.223 | us | met |
| fs_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60292 | V | met |
| fs_1.08V_hot | trim | trim_load_change | at most 7 | 5.6616 | mV | met |
| ss_bcs_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60229 | V | met |
| ss_bcs_1.08V_hot | op | iq | at most 100 | 106.2 | uA | typical only |
| ss_bcs_1.08V_hot | op | gate_headroom | at least 150 | 284.33 | mV | met |
| ss_bcs_1.08V_hot | op | iq_op_agreement | at most 0.5 | 1.0302e-07 | uA | met |
| ss_bcs_1.08V_hot | dropout | dropout | at most 300 | 264.49 | mV | met |
| ss_bcs_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.33258 | V | missed |
| ss_bcs_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 66.901 | deg | met |
| ss_bcs_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 37.023 | dB | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.741 | dB | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 982.72 | kHz | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 93.084 | deg | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 25.596 | dB | met |
| ss_bcs_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 628.08 | mV | met |
| ss_bcs_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.131 | us | met |
| ss_bcs_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.42 | mV | met |
| ss_bcs_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.021 | us | met |
| ss_bcs_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59722 | V | met |
| ss_bcs_1.08V_hot | trim | trim_load_change | at most 7 | 5.5193 | mV | met |
| ff_wcs_1.32V_hot | op | vout | at least 0.58, at most 0.62 | 0.60334 | V | met |
| ff_wcs_1.32V_hot | op | iq | at most 100 | 82.06 | uA | typical only |
| ff_wcs_1.32V_hot | op | gate_headroom | at least 150 | 162.72 | mV | met |
| ff_wcs_1.32V_hot | op | iq_op_agreement | at most 0.5 | 7.0486e-07 | uA | met |
| ff_wcs_1.32V_hot | dropout | dropout | at most 300 | 228.83 | mV | met |
| ff_wcs_1.32V_hot | dropout | gate_floor | at most 0.33 | 0.39771 | V | missed |
| ff_wcs_1.32V_hot | loop, iload 0 | phase_margin | at least 55 | 62.84 | deg | met |
| ff_wcs_1.32V_hot | loop, iload 0 | gain_margin | at least 10 | 37.638 | dB | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 67.394 | dB | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | crossover | at least 150 | 927.92 | kHz | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | phase_margin | at least 55 | 100.83 | deg | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | gain_margin | at least 10 | 19.622 | dB | met |
| ff_wcs_1.32V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 636.18 | mV | met |
| ff_wcs_1.32V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.245 | us | met |
| ff_wcs_1.32V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 603.45 | mV | met |
| ff_wcs_1.32V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 13.883 | us | met |
| ff_wcs_1.32V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60356 | V | met |
| ff_wcs_1.32V_hot | trim | trim_load_change | at most 7 | 6.1634 | mV | met |

5 missed or failed:

- ff_1.08V_hot, dropout: gate_floor
- sf_1.08V_hot, dropout: gate_floor
- fs_1.08V_hot, dropout: gate_floor
- ss_bcs_1.08V_hot, dropout: gate_floor
- ff_wcs_1.32V_hot, dropout: gate_floor
