# Crossings

Made by `python3 tools/crossings.py --out runs/crossings.md --core build/signoff/gigrail/netlists/gigrail_core.spice` at commit 5ff4746 with uncommitted changes, on the core netlist build/signoff/gigrail/netlists/gigrail_core.spice with the schematic pass device and capacitors, outside CI. Each block's shortest bench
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
| ss_1.08V_cold | op | gate_headroom | at least 150 | 380.48 | mV | met |
| ss_1.08V_cold | op | iq_op_agreement | at most 0.5 | 1.3816e-06 | uA | met |
| ss_1.08V_cold | dropout | dropout | at most 300 | 284.76 | mV | met |
| ss_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30384 | V | met |
| ss_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 66.413 | deg | met |
| ss_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 32.012 | dB | met |
| ss_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.973 | dB | met |
| ss_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1296.5 | kHz | met |
| ss_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 111.59 | deg | met |
| ss_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.846 | dB | met |
| ss_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 617.96 | mV | met |
| ss_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.134 | us | met |
| ss_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.57 | mV | met |
| ss_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.794 | us | met |
| ss_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59641 | V | met |
| ss_1.08V_cold | trim | trim_load_change | at most 7 | 5.9066 | mV | met |
| ss_1.32V_cold | op | vout | at least 0.58, at most 0.62 | 0.6013 | V | met |
| ss_1.32V_cold | op | iq | at most 100 | 65.35 | uA | typical only |
| ss_1.32V_cold | op | gate_headroom | at least 150 | 379.43 | mV | met |
| ss_1.32V_cold | op | iq_op_agreement | at most 0.5 | 7.2345e-07 | uA | met |
| ss_1.32V_cold | dropout | dropout | at most 300 | 284.42 | mV | met |
| ss_1.32V_cold | dropout | gate_floor | at most 0.33 | 0.30424 | V | met |
| ss_1.32V_cold | loop, iload 0 | phase_margin | at least 55 | 66.439 | deg | met |
| ss_1.32V_cold | loop, iload 0 | gain_margin | at least 10 | 32.067 | dB | met |
| ss_1.32V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 68.933 | dB | met |
| ss_1.32V_cold | loop, iload 0.005 | crossover | at least 150 | 1312.2 | kHz | met |
| ss_1.32V_cold | loop, iload 0.005 | phase_margin | at least 55 | 111.94 | deg | met |
| ss_1.32V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.276 | dB | met |
| ss_1.32V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 622.89 | mV | met |
| ss_1.32V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.161 | us | met |
| ss_1.32V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.41 | mV | met |
| ss_1.32V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 16.134 | us | met |
| ss_1.32V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59641 | V | met |
| ss_1.32V_cold | trim | trim_load_change | at most 7 | 5.9066 | mV | met |
| ff_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60289 | V | met |
| ff_1.08V_hot | op | iq | at most 100 | 109.6 | uA | typical only |
| ff_1.08V_hot | op | gate_headroom | at least 150 | 183.07 | mV | met |
| ff_1.08V_hot | op | iq_op_agreement | at most 0.5 | 5.6344e-07 | uA | met |
| ff_1.08V_hot | dropout | dropout | at most 300 | 226.83 | mV | met |
| ff_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.39428 | V | missed |
| ff_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 64.765 | deg | met |
| ff_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 35.651 | dB | met |
| ff_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.558 | dB | met |
| ff_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 1073.8 | kHz | met |
| ff_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 93.252 | deg | met |
| ff_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 24.708 | dB | met |
| ff_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 624.73 | mV | met |
| ff_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.111 | us | met |
| ff_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.98 | mV | met |
| ff_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.352 | us | met |
| ff_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59654 | V | met |
| ff_1.08V_hot | trim | trim_load_change | at most 7 | 5.6838 | mV | met |
| sf_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60162 | V | met |
| sf_1.08V_cold | op | iq | at most 100 | 65.82 | uA | typical only |
| sf_1.08V_cold | op | gate_headroom | at least 150 | 307.79 | mV | met |
| sf_1.08V_cold | op | iq_op_agreement | at most 0.5 | 2.4934e-06 | uA | met |
| sf_1.08V_cold | dropout | dropout | at most 300 | 219.41 | mV | met |
| sf_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30645 | V | met |
| sf_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 64.992 | deg | met |
| sf_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 31.836 | dB | met |
| sf_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 64.418 | dB | met |
| sf_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1338.5 | kHz | met |
| sf_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 112 | deg | met |
| sf_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.705 | dB | met |
| sf_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 618.48 | mV | met |
| sf_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.131 | us | met |
| sf_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.73 | mV | met |
| sf_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.782 | us | met |
| sf_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59653 | V | met |
| sf_1.08V_cold | trim | trim_load_change | at most 7 | 5.9554 | mV | met |
| sf_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60327 | V | met |
| sf_1.08V_hot | op | iq | at most 100 | 78.97 | uA | typical only |
| sf_1.08V_hot | op | gate_headroom | at least 150 | 189.54 | mV | met |
| sf_1.08V_hot | op | iq_op_agreement | at most 0.5 | 2.549e-07 | uA | met |
| sf_1.08V_hot | dropout | dropout | at most 300 | 208.08 | mV | met |
| sf_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.34942 | V | missed |
| sf_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 63.651 | deg | met |
| sf_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 38.126 | dB | met |
| sf_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.317 | dB | met |
| sf_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 854.86 | kHz | met |
| sf_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 99.775 | deg | met |
| sf_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 20.872 | dB | met |
| sf_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 630.54 | mV | met |
| sf_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.239 | us | met |
| sf_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 603.67 | mV | met |
| sf_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.647 | us | met |
| sf_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59653 | V | met |
| sf_1.08V_hot | trim | trim_load_change | at most 7 | 5.9554 | mV | met |
| fs_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60133 | V | met |
| fs_1.08V_cold | op | iq | at most 100 | 87.9 | uA | typical only |
| fs_1.08V_cold | op | gate_headroom | at least 150 | 368.66 | mV | met |
| fs_1.08V_cold | op | iq_op_agreement | at most 0.5 | 6.8345e-07 | uA | met |
| fs_1.08V_cold | dropout | dropout | at most 300 | 262.76 | mV | met |
| fs_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30386 | V | met |
| fs_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 69.547 | deg | met |
| fs_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 33.19 | dB | met |
| fs_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.554 | dB | met |
| fs_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1286.3 | kHz | met |
| fs_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 102.17 | deg | met |
| fs_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 18.939 | dB | met |
| fs_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 616.45 | mV | met |
| fs_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.077 | us | met |
| fs_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.38 | mV | met |
| fs_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.615 | us | met |
| fs_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60332 | V | met |
| fs_1.08V_cold | trim | trim_load_change | at most 7 | 5.6393 | mV | met |
| fs_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60256 | V | met |
| fs_1.08V_hot | op | iq | at most 100 | 108.2 | uA | typical only |
| fs_1.08V_hot | op | gate_headroom | at least 150 | 259.28 | mV | met |
| fs_1.08V_hot | op | iq_op_agreement | at most 0.5 | 3.3119e-07 | uA | met |
| fs_1.08V_hot | dropout | dropout | at most 300 | 284.49 | mV | met |
| fs_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.37818 | V | missed |
| fs_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 69.14 | deg | met |
| fs_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 38.976 | dB | met |
| fs_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.611 | dB | met |
| fs_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 873.16 | kHz | met |
| fs_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 94.501 | deg | met |
| fs_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 24.828 | dB | met |
| fs_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 627.2 | mV | met |
| fs_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.175 | us | met |
| fs_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.66 | mV | met |
| fs_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.672 | us | met |
| fs_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60332 | V | met |
| fs_1.08V_hot | trim | trim_load_change | at most 7 | 5.6393 | mV | met |
| ss_bcs_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60233 | V | met |
| ss_bcs_1.08V_hot | op | iq | at most 100 | 106.2 | uA | typical only |
| ss_bcs_1.08V_hot | op | gate_headroom | at least 150 | 284.33 | mV | met |
| ss_bcs_1.08V_hot | op | iq_op_agreement | at most 0.5 | 2.6157e-07 | uA | met |
| ss_bcs_1.08V_hot | dropout | dropout | at most 300 | 264.56 | mV | met |
| ss_bcs_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.33272 | V | missed |
| ss_bcs_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 66.689 | deg | met |
| ss_bcs_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 36.971 | dB | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.795 | dB | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 982.2 | kHz | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 92.91 | deg | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 25.612 | dB | met |
| ss_bcs_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 624.87 | mV | met |
| ss_bcs_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.131 | us | met |
| ss_bcs_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.45 | mV | met |
| ss_bcs_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.366 | us | met |
| ss_bcs_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60319 | V | met |
| ss_bcs_1.08V_hot | trim | trim_load_change | at most 7 | 5.496 | mV | met |
| ff_wcs_1.32V_hot | op | vout | at least 0.58, at most 0.62 | 0.60333 | V | met |
| ff_wcs_1.32V_hot | op | iq | at most 100 | 82.39 | uA | typical only |
| ff_wcs_1.32V_hot | op | gate_headroom | at least 150 | 162.71 | mV | met |
| ff_wcs_1.32V_hot | op | iq_op_agreement | at most 0.5 | 4.199e-06 | uA | met |
| ff_wcs_1.32V_hot | dropout | dropout | at most 300 | 228.72 | mV | met |
| ff_wcs_1.32V_hot | dropout | gate_floor | at most 0.33 | 0.39759 | V | missed |
| ff_wcs_1.32V_hot | loop, iload 0 | phase_margin | at least 55 | 62.677 | deg | met |
| ff_wcs_1.32V_hot | loop, iload 0 | gain_margin | at least 10 | 37.634 | dB | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 67.417 | dB | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | crossover | at least 150 | 927.38 | kHz | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | phase_margin | at least 55 | 100.69 | deg | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | gain_margin | at least 10 | 19.67 | dB | met |
| ff_wcs_1.32V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 635.75 | mV | met |
| ff_wcs_1.32V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.245 | us | met |
| ff_wcs_1.32V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 604.07 | mV | met |
| ff_wcs_1.32V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.89 | us | met |
| ff_wcs_1.32V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59655 | V | met |
| ff_wcs_1.32V_hot | trim | trim_load_change | at most 7 | 6.1554 | mV | met |

5 missed or failed:

- ff_1.08V_hot, dropout: gate_floor
- sf_1.08V_hot, dropout: gate_floor
- fs_1.08V_hot, dropout: gate_floor
- ss_bcs_1.08V_hot, dropout: gate_floor
- ff_wcs_1.32V_hot, dropout: gate_floor
