# Crossings

Made by `python3 tools/crossings.py --out runs/crossings.md --core build/signoff/gigrail/netlists/gigrail_core.spice --workers 3` at commit d2aa48c, on the core netlist build/signoff/gigrail/netlists/gigrail_core.spice with the schematic pass device and capacitors, outside CI. Each block's shortest bench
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
| ss_1.08V_cold | op | iq_op_agreement | at most 0.5 | 1.5909e-06 | uA | met |
| ss_1.08V_cold | dropout | dropout | at most 300 | 284.62 | mV | met |
| ss_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30369 | V | met |
| ss_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 66.422 | deg | met |
| ss_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 32.012 | dB | met |
| ss_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.973 | dB | met |
| ss_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1296.5 | kHz | met |
| ss_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 111.6 | deg | met |
| ss_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.989 | dB | met |
| ss_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 618.29 | mV | met |
| ss_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.134 | us | met |
| ss_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.57 | mV | met |
| ss_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.987 | us | met |
| ss_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60358 | V | met |
| ss_1.08V_cold | trim | trim_load_change | at most 7 | 5.888 | mV | met |
| ss_1.32V_cold | op | vout | at least 0.58, at most 0.62 | 0.6013 | V | met |
| ss_1.32V_cold | op | iq | at most 100 | 65.34 | uA | typical only |
| ss_1.32V_cold | op | gate_headroom | at least 150 | 379.43 | mV | met |
| ss_1.32V_cold | op | iq_op_agreement | at most 0.5 | 1.9612e-06 | uA | met |
| ss_1.32V_cold | dropout | dropout | at most 300 | 284.28 | mV | met |
| ss_1.32V_cold | dropout | gate_floor | at most 0.33 | 0.3041 | V | met |
| ss_1.32V_cold | loop, iload 0 | phase_margin | at least 55 | 66.448 | deg | met |
| ss_1.32V_cold | loop, iload 0 | gain_margin | at least 10 | 32.066 | dB | met |
| ss_1.32V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 68.933 | dB | met |
| ss_1.32V_cold | loop, iload 0.005 | crossover | at least 150 | 1312.3 | kHz | met |
| ss_1.32V_cold | loop, iload 0.005 | phase_margin | at least 55 | 111.95 | deg | met |
| ss_1.32V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.425 | dB | met |
| ss_1.32V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 623.54 | mV | met |
| ss_1.32V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.161 | us | met |
| ss_1.32V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.36 | mV | met |
| ss_1.32V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 15.081 | us | met |
| ss_1.32V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60358 | V | met |
| ss_1.32V_cold | trim | trim_load_change | at most 7 | 5.888 | mV | met |
| ff_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60291 | V | met |
| ff_1.08V_hot | op | iq | at most 100 | 109.5 | uA | typical only |
| ff_1.08V_hot | op | gate_headroom | at least 150 | 183.07 | mV | met |
| ff_1.08V_hot | op | iq_op_agreement | at most 0.5 | 1.3626e-06 | uA | met |
| ff_1.08V_hot | dropout | dropout | at most 300 | 226.84 | mV | met |
| ff_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.39432 | V | missed |
| ff_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 64.77 | deg | met |
| ff_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 35.653 | dB | met |
| ff_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.565 | dB | met |
| ff_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 1073.9 | kHz | met |
| ff_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 93.256 | deg | met |
| ff_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 24.994 | dB | met |
| ff_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 623.92 | mV | met |
| ff_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.112 | us | met |
| ff_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 603.01 | mV | met |
| ff_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 13.837 | us | met |
| ff_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.6034 | V | met |
| ff_1.08V_hot | trim | trim_load_change | at most 7 | 5.6461 | mV | met |
| sf_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60162 | V | met |
| sf_1.08V_cold | op | iq | at most 100 | 65.82 | uA | typical only |
| sf_1.08V_cold | op | gate_headroom | at least 150 | 307.79 | mV | met |
| sf_1.08V_cold | op | iq_op_agreement | at most 0.5 | 9.0411e-07 | uA | met |
| sf_1.08V_cold | dropout | dropout | at most 300 | 219.28 | mV | met |
| sf_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30632 | V | met |
| sf_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 65 | deg | met |
| sf_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 31.834 | dB | met |
| sf_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 64.418 | dB | met |
| sf_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1338.5 | kHz | met |
| sf_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 112 | deg | met |
| sf_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 15.85 | dB | met |
| sf_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 618.91 | mV | met |
| sf_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.131 | us | met |
| sf_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.66 | mV | met |
| sf_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.784 | us | met |
| sf_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59649 | V | met |
| sf_1.08V_cold | trim | trim_load_change | at most 7 | 5.9219 | mV | met |
| sf_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60328 | V | met |
| sf_1.08V_hot | op | iq | at most 100 | 78.96 | uA | typical only |
| sf_1.08V_hot | op | gate_headroom | at least 150 | 189.54 | mV | met |
| sf_1.08V_hot | op | iq_op_agreement | at most 0.5 | 1.3873e-06 | uA | met |
| sf_1.08V_hot | dropout | dropout | at most 300 | 208.07 | mV | met |
| sf_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.34942 | V | missed |
| sf_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 63.658 | deg | met |
| sf_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 38.135 | dB | met |
| sf_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.32 | dB | met |
| sf_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 854.88 | kHz | met |
| sf_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 99.778 | deg | met |
| sf_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 21.11 | dB | met |
| sf_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 632.39 | mV | met |
| sf_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.239 | us | met |
| sf_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 603.37 | mV | met |
| sf_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.387 | us | met |
| sf_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59649 | V | met |
| sf_1.08V_hot | trim | trim_load_change | at most 7 | 5.9219 | mV | met |
| fs_1.08V_cold | op | vout | at least 0.58, at most 0.62 | 0.60133 | V | met |
| fs_1.08V_cold | op | iq | at most 100 | 87.88 | uA | typical only |
| fs_1.08V_cold | op | gate_headroom | at least 150 | 368.66 | mV | met |
| fs_1.08V_cold | op | iq_op_agreement | at most 0.5 | 2.4423e-06 | uA | met |
| fs_1.08V_cold | dropout | dropout | at most 300 | 262.79 | mV | met |
| fs_1.08V_cold | dropout | gate_floor | at most 0.33 | 0.30388 | V | met |
| fs_1.08V_cold | loop, iload 0 | phase_margin | at least 55 | 69.554 | deg | met |
| fs_1.08V_cold | loop, iload 0 | gain_margin | at least 10 | 33.194 | dB | met |
| fs_1.08V_cold | loop, iload 0.005 | loop_gain_dc | at least 45 | 63.554 | dB | met |
| fs_1.08V_cold | loop, iload 0.005 | crossover | at least 150 | 1286.3 | kHz | met |
| fs_1.08V_cold | loop, iload 0.005 | phase_margin | at least 55 | 102.17 | deg | met |
| fs_1.08V_cold | loop, iload 0.005 | gain_margin | at least 10 | 19.123 | dB | met |
| fs_1.08V_cold | startup, ib_delay 0 | startup_peak | at most 660 | 616.75 | mV | met |
| fs_1.08V_cold | startup, ib_delay 0 | startup_settle | at most 50 | 10.077 | us | met |
| fs_1.08V_cold | startup, ib_delay 1e-05 | startup_peak | at most 660 | 601.38 | mV | met |
| fs_1.08V_cold | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.794 | us | met |
| fs_1.08V_cold | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60325 | V | met |
| fs_1.08V_cold | trim | trim_load_change | at most 7 | 5.6161 | mV | met |
| fs_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60256 | V | met |
| fs_1.08V_hot | op | iq | at most 100 | 108.2 | uA | typical only |
| fs_1.08V_hot | op | gate_headroom | at least 150 | 259.28 | mV | met |
| fs_1.08V_hot | op | iq_op_agreement | at most 0.5 | 2.0929e-06 | uA | met |
| fs_1.08V_hot | dropout | dropout | at most 300 | 284.48 | mV | met |
| fs_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.37818 | V | missed |
| fs_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 69.145 | deg | met |
| fs_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 38.999 | dB | met |
| fs_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.611 | dB | met |
| fs_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 873.17 | kHz | met |
| fs_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 94.504 | deg | met |
| fs_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 25.11 | dB | met |
| fs_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 629.33 | mV | met |
| fs_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.175 | us | met |
| fs_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.67 | mV | met |
| fs_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.495 | us | met |
| fs_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60325 | V | met |
| fs_1.08V_hot | trim | trim_load_change | at most 7 | 5.6161 | mV | met |
| ss_bcs_1.08V_hot | op | vout | at least 0.58, at most 0.62 | 0.60233 | V | met |
| ss_bcs_1.08V_hot | op | iq | at most 100 | 106.2 | uA | typical only |
| ss_bcs_1.08V_hot | op | gate_headroom | at least 150 | 284.33 | mV | met |
| ss_bcs_1.08V_hot | op | iq_op_agreement | at most 0.5 | 2.3059e-07 | uA | met |
| ss_bcs_1.08V_hot | dropout | dropout | at most 300 | 264.56 | mV | met |
| ss_bcs_1.08V_hot | dropout | gate_floor | at most 0.33 | 0.33272 | V | missed |
| ss_bcs_1.08V_hot | loop, iload 0 | phase_margin | at least 55 | 66.696 | deg | met |
| ss_bcs_1.08V_hot | loop, iload 0 | gain_margin | at least 10 | 36.984 | dB | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 62.796 | dB | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | crossover | at least 150 | 982.21 | kHz | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | phase_margin | at least 55 | 92.912 | deg | met |
| ss_bcs_1.08V_hot | loop, iload 0.005 | gain_margin | at least 10 | 25.927 | dB | met |
| ss_bcs_1.08V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 627.51 | mV | met |
| ss_bcs_1.08V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.131 | us | met |
| ss_bcs_1.08V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 602.45 | mV | met |
| ss_bcs_1.08V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.341 | us | met |
| ss_bcs_1.08V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.60316 | V | met |
| ss_bcs_1.08V_hot | trim | trim_load_change | at most 7 | 5.473 | mV | met |
| ff_wcs_1.32V_hot | op | vout | at least 0.58, at most 0.62 | 0.60338 | V | met |
| ff_wcs_1.32V_hot | op | iq | at most 100 | 82.11 | uA | typical only |
| ff_wcs_1.32V_hot | op | gate_headroom | at least 150 | 162.72 | mV | met |
| ff_wcs_1.32V_hot | op | iq_op_agreement | at most 0.5 | 3.4862e-06 | uA | met |
| ff_wcs_1.32V_hot | dropout | dropout | at most 300 | 228.82 | mV | met |
| ff_wcs_1.32V_hot | dropout | gate_floor | at most 0.33 | 0.39775 | V | missed |
| ff_wcs_1.32V_hot | loop, iload 0 | phase_margin | at least 55 | 62.681 | deg | met |
| ff_wcs_1.32V_hot | loop, iload 0 | gain_margin | at least 10 | 37.642 | dB | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | loop_gain_dc | at least 45 | 67.432 | dB | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | crossover | at least 150 | 927.49 | kHz | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | phase_margin | at least 55 | 100.7 | deg | met |
| ff_wcs_1.32V_hot | loop, iload 0.005 | gain_margin | at least 10 | 19.89 | dB | met |
| ff_wcs_1.32V_hot | startup, ib_delay 0 | startup_peak | at most 660 | 636.03 | mV | met |
| ff_wcs_1.32V_hot | startup, ib_delay 0 | startup_settle | at most 50 | 10.245 | us | met |
| ff_wcs_1.32V_hot | startup, ib_delay 1e-05 | startup_peak | at most 660 | 603.45 | mV | met |
| ff_wcs_1.32V_hot | startup, ib_delay 1e-05 | startup_settle | at most 50 | 14.108 | us | met |
| ff_wcs_1.32V_hot | trim | vout_trimmed | at least 0.59, at most 0.61 | 0.59648 | V | met |
| ff_wcs_1.32V_hot | trim | trim_load_change | at most 7 | 6.1122 | mV | met |

5 missed or failed:

- ff_1.08V_hot, dropout: gate_floor
- sf_1.08V_hot, dropout: gate_floor
- fs_1.08V_hot, dropout: gate_floor
- ss_bcs_1.08V_hot, dropout: gate_floor
- ff_wcs_1.32V_hot, dropout: gate_floor
