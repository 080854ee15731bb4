# Crossings

Made by `python3 tools/crossings.py --out runs/crossings.md --core build/signoff/gigrail/netlists/gigrail_core.spice --pass-device build/extracted/gigrail_pass_merged.spice --comp build/signoff/gigrail/netlists/gigrail_comp.spice` at commit da0ef91 with uncommitted changes, on the core netlist build/signoff/gigrail/netlists/gigrail_core.spice, pass device netlist build/extracted/gigrail_pass_merged.spice, capacitor netlist build/signoff/gigrail/netlists/gigrail_comp.spice, outside CI. Each block's shortest bench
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
| ss_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60152 | V | met |
| ss_1.08V_cold | op | iq | at most 100 | 65.19 | uA | typical only |
| ss_1.08V_cold | op | gate_headroom | at least 150 | 380.49 | mV | met |
| ss_1.08V_cold | op | iq_op_agreement | at most 0.5 | 7.2954e-07 | uA | met |
| ss_1.08V_cold | dropout | dropout | at most 300 | 285.68 | mV | met |
| ss_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.3038 | V | met |
| ss_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 66.565 | deg | met |
| ss_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 31.862 | dB | met |
| ss_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.933 | dB | met |
| ss_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1285.4 | kHz | met |
| ss_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 111.39 | deg | met |
| ss_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 16.316 | dB | met |
| ss_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 617.88 | mV | met |
| ss_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.135 | us | met |
| ss_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.57 | mV | met |
| ss_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.809 | us | met |
| ss_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59641 | V | met |
| ss_1.08V_cold | trim | trim_load_change | at most 7 | 5.9009 | mV | met |
| ss_1.32V_cold | op | vout | at least 0.58, at most 0.62 | 0.6013 | V | met |
| ss_1.32V_cold | op | iq | at most 100 | 65.35 | uA | typical only |
| ss_1.32V_cold | op | gate_headroom | at least 150 | 379.44 | mV | met |
| ss_1.32V_cold | op | iq_op_agreement | at most 0.5 | 1.1546e-06 | uA | met |
| ss_1.32V_cold | dropout | dropout | at most 300 | 285.33 | mV | met |
| ss_1.32V_cold | dropout | gate_floor | at most 0.33 | 0.30421 | V | met |
| ss_1.32V_cold | loop, iload 0 | phase_margin | at least 55 | 66.591 | deg | met |
| ss_1.32V_cold | loop, iload 0 | gain_margin | at least 10 | 31.915 | dB | met |
| ss_1.32V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 68.907 | dB | met |
| ss_1.32V_cold | loop, iload 0.005 | crossover | at least 150 | 1301.1 | kHz | met |
| ss_1.32V_cold | loop, iload 0.005 | phase_margin | at least 55 | 111.74 | deg | met |
| ss_1.32V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.77 | dB | met |
| ss_1.32V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 622.79 | mV | met |
| ss_1.32V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.161 | us | met |
| ss_1.32V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.4 | mV | met |
| ss_1.32V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 16.149 | us | met |
| ss_1.32V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59641 | V | met |
| ss_1.32V_cold | trim | trim_load_change | at most 7 | 5.9009 | mV | met |
| ff_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60289 | V | met |
| ff_1.08V_hot | op | iq | at most 100 | 109.6 | uA | typical only |
| ff_1.08V_hot | op | gate_headroom | at least 150 | 183.09 | mV | met |
| ff_1.08V_hot | op | iq_op_agreement | at most 0.5 | 1.9241e-06 | uA | met |
| ff_1.08V_hot | dropout | dropout | at most 300 | 227.79 | mV | met |
| ff_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.39427 | V | missed |
| ff_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 64.999 | deg | met |
| ff_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 35.489 | dB | met |
| ff_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.507 | dB | met |
| ff_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 1064.3 | kHz | met |
| ff_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 93.21 | deg | met |
| ff_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 24.994 | dB | met |
| ff_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 624.57 | mV | met |
| ff_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.112 | us | met |
| ff_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.98 | mV | met |
| ff_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.365 | us | met |
| ff_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59654 | V | met |
| ff_1.08V_hot | trim | trim_load_change | at most 7 | 5.6789 | mV | met |
| sf_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60162 | V | met |
| sf_1.08V_cold | op | iq | at most 100 | 65.82 | uA | typical only |
| sf_1.08V_cold | op | gate_headroom | at least 150 | 307.8 | mV | met |
| sf_1.08V_cold | op | iq_op_agreement | at most 0.5 | 1.6957e-06 | uA | met |
| sf_1.08V_cold | dropout | dropout | at most 300 | 220.32 | mV | met |
| sf_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.3064 | V | met |
| sf_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 65.145 | deg | met |
| sf_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 31.686 | dB | met |
| sf_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 64.379 | dB | met |
| sf_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1327 | kHz | met |
| sf_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 111.79 | deg | met |
| sf_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 16.169 | dB | met |
| sf_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 618.39 | mV | met |
| sf_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.132 | us | met |
| sf_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.71 | mV | met |
| sf_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.796 | us | met |
| sf_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59654 | V | met |
| sf_1.08V_cold | trim | trim_load_change | at most 7 | 5.9502 | mV | met |
| sf_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60327 | V | met |
| sf_1.08V_hot | op | iq | at most 100 | 78.97 | uA | typical only |
| sf_1.08V_hot | op | gate_headroom | at least 150 | 189.55 | mV | met |
| sf_1.08V_hot | op | iq_op_agreement | at most 0.5 | 2.2775e-06 | uA | met |
| sf_1.08V_hot | dropout | dropout | at most 300 | 209.05 | mV | met |
| sf_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.34941 | V | missed |
| sf_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 63.825 | deg | met |
| sf_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 37.911 | dB | met |
| sf_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.28 | dB | met |
| sf_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 848.4 | kHz | met |
| sf_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 99.686 | deg | met |
| sf_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 21.241 | dB | met |
| sf_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 630.4 | mV | met |
| sf_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.24 | us | met |
| sf_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 603.63 | mV | met |
| sf_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.661 | us | met |
| sf_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59654 | V | met |
| sf_1.08V_hot | trim | trim_load_change | at most 7 | 5.9502 | mV | met |
| fs_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60133 | V | met |
| fs_1.08V_cold | op | iq | at most 100 | 87.9 | uA | typical only |
| fs_1.08V_cold | op | gate_headroom | at least 150 | 368.67 | mV | met |
| fs_1.08V_cold | op | iq_op_agreement | at most 0.5 | 0.00046327 | uA | met |
| fs_1.08V_cold | dropout | dropout | at most 300 | 263.68 | mV | met |
| fs_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30381 | V | met |
| fs_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 69.702 | deg | met |
| fs_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 33.053 | dB | met |
| fs_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.513 | dB | met |
| fs_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1276.3 | kHz | met |
| fs_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 102.05 | deg | met |
| fs_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 19.317 | dB | met |
| fs_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 616.38 | mV | met |
| fs_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.077 | us | met |
| fs_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.38 | mV | met |
| fs_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.629 | us | met |
| fs_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60331 | V | met |
| fs_1.08V_cold | trim | trim_load_change | at most 7 | 5.6341 | mV | met |
| fs_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60256 | V | met |
| fs_1.08V_hot | op | iq | at most 100 | 108.2 | uA | typical only |
| fs_1.08V_hot | op | gate_headroom | at least 150 | 259.3 | mV | met |
| fs_1.08V_hot | op | iq_op_agreement | at most 0.5 | 1.9676e-06 | uA | met |
| fs_1.08V_hot | dropout | dropout | at most 300 | 285.43 | mV | met |
| fs_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.37817 | V | missed |
| fs_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 69.302 | deg | met |
| fs_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 38.774 | dB | met |
| fs_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.569 | dB | met |
| fs_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 866.74 | kHz | met |
| fs_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 94.455 | deg | met |
| fs_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 25.111 | dB | met |
| fs_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 627.04 | mV | met |
| fs_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.176 | us | met |
| fs_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.66 | mV | met |
| fs_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.686 | us | met |
| fs_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60331 | V | met |
| fs_1.08V_hot | trim | trim_load_change | at most 7 | 5.6341 | mV | met |
| ss_bcs_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60233 | V | met |
| ss_bcs_1.08V_hot | op | iq | at most 100 | 106.2 | uA | typical only |
| ss_bcs_1.08V_hot | op | gate_headroom | at least 150 | 284.35 | mV | met |
| ss_bcs_1.08V_hot | op | iq_op_agreement | at most 0.5 | 1.9812e-07 | uA | met |
| ss_bcs_1.08V_hot | dropout | dropout | at most 300 | 265.52 | mV | met |
| ss_bcs_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.3327 | V | missed |
| ss_bcs_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 66.901 | deg | met |
| ss_bcs_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 36.789 | dB | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.755 | dB | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 973.56 | kHz | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 92.871 | deg | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 25.902 | dB | met |
| ss_bcs_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 624.7 | mV | met |
| ss_bcs_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.132 | us | met |
| ss_bcs_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.45 | mV | met |
| ss_bcs_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.378 | us | met |
| ss_bcs_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60319 | V | met |
| ss_bcs_1.08V_hot | trim | trim_load_change | at most 7 | 5.4905 | mV | met |
| ff_wcs_1.32V_hot | op | vout | at least 0.58, at most 0.62 | 0.60333 | V | met |
| ff_wcs_1.32V_hot | op | iq | at most 100 | 82.39 | uA | typical only |
| ff_wcs_1.32V_hot | op | gate_headroom | at least 150 | 162.73 | mV | met |
| ff_wcs_1.32V_hot | op | iq_op_agreement | at most 0.5 | 1.3717e-07 | uA | met |
| ff_wcs_1.32V_hot | dropout | dropout | at most 300 | 229.69 | mV | met |
| ff_wcs_1.32V_hot | dropout | gate_floor | at most 0.33 | 0.39759 | V | missed |
| ff_wcs_1.32V_hot | loop, iload 0 | phase_margin | at least 55 | 62.849 | deg | met |
| ff_wcs_1.32V_hot | loop, iload 0 | gain_margin | at least 10 | 37.421 | dB | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 67.399 | dB | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | crossover | at least 150 | 920.37 | kHz | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | phase_margin | at least 55 | 100.6 | deg | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | gain_margin | at least 10 | 20.055 | dB | met |
| ff_wcs_1.32V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 635.56 | mV | met |
| ff_wcs_1.32V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.246 | us | met |
| ff_wcs_1.32V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 604.02 | mV | met |
| ff_wcs_1.32V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.902 | us | met |
| ff_wcs_1.32V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59655 | V | met |
| ff_wcs_1.32V_hot | trim | trim_load_change | at most 7 | 6.1504 | mV | met |

5 missed or failed:

- ff_1.08V_hot, dropout: gate_floor
- sf_1.08V_hot, dropout: gate_floor
- fs_1.08V_hot, dropout: gate_floor
- ss_bcs_1.08V_hot, dropout: gate_floor
- ff_wcs_1.32V_hot, dropout: gate_floor
