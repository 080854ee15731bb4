# Long records on the fitted model

Command: `python3 model/records.py --core build/signoff/gigrail/netlists/gigrail_core.spice`, at 57f70a4 with uncommitted changes, with the core from `build/signoff/gigrail/netlists/gigrail_core.spice`. Every figure here comes
from the Verilog-A model, fitted at each corner from block runs of the extracted core and the
schematic pass device and capacitors.

## Fitted parameters

| parameter | unit | tt | ss_cold | ss_hot | fs_hot | ff_hot |
|---|---|---|---|---|---|---|
| g_m1 | uS | 109.8 | 126.2 | 90.01 | 96.25 | 97.86 |
| i_tail | uA | 19.3 | 17.88 | 19.17 | 20.86 | 20.89 |
| r_ea | kOhm | 328.4 | 273.9 | 345 | 314.4 | 358.4 |
| g_dd | uS | -0.2895 | -0.3839 | -0.3888 | -0.4607 | -0.2144 |
| v_dd0 | V | 1.2 | 1.08 | 1.08 | 1.08 | 1.32 |
| v_os | mV | -10.46 | -5.491 | -11.93 | -11.53 | -15.19 |
| w_0 | mV | 1.281 | 1.139 | 1.482 | 1.433 | 1.453 |
| w_1 | mV | 2.558 | 2.273 | 2.958 | 2.861 | 2.901 |
| w_2 | mV | 5.105 | 4.536 | 5.901 | 5.709 | 5.789 |
| w_3 | mV | 10.18 | 9.044 | 11.76 | 11.38 | 11.54 |
| w_4 | mV | 20.27 | 18.02 | 23.41 | 22.67 | 22.99 |
| c_g | pF | 5.057 | 5.16 | 4.849 | 4.999 | 5.035 |
| c_gd | pF | 0.8746 | 0.8987 | 0.8617 | 0.873 | 0.8476 |
| c_c | pF | 15.03 | 16.53 | 16.54 | 16.54 | 13.53 |
| r_z | kOhm | 3.002 | 4.297 | 3.226 | 2.02 | 2.02 |
| c_o | pF | 51.1 | 56.09 | 56.11 | 56.11 | 46.11 |
| r_b | kOhm | 12.01 | 17.19 | 12.91 | 8.079 | 8.079 |
| i_s | mA | 0.9093 | 0.5887 | 1.098 | 1.144 | 1.283 |
| v_t | mV | 363.2 | 441.3 | 373 | 350.5 | 281.7 |
| n |  | 1.168 | 1.125 | 1.157 | 1.17 | 1.203 |
| sigma |  | -0.002426 | -0.001465 | -0.001632 | -0.002093 | -0.004043 |
| lambda | 1/V | 0.3034 | 0.3755 | 0.2221 | 0.2355 | 0.2875 |

## Trim transfer

Each code's output is the mean of its 0 and 5 mA operating points (32 codes).

| corner | code 00000 (mV) | code 10000 (mV) | code 11111 (mV) | mean step (mV) | carry 01111 to 10000 (mV) | least step (mV) | largest step (mV) |
|---|---|---|---|---|---|---|---|
| tt | 578.91 | 599.16 | 618.26 | 1.269 | 1.148 | 1.148 | 1.299 |
| ss_cold | 580.88 | 598.87 | 615.85 | 1.128 | 1.027 | 1.027 | 1.144 |
| ss_hot | 575.63 | 599.00 | 621.07 | 1.466 | 1.306 | 1.306 | 1.493 |
| fs_hot | 576.21 | 598.84 | 620.19 | 1.419 | 1.292 | 1.292 | 1.446 |
| ff_hot | 576.48 | 599.45 | 621.09 | 1.439 | 1.306 | 1.306 | 1.473 |

## Supply rejection and output impedance

| corner | load | PSRR 1000 Hz (dB) | PSRR 100000 Hz (dB) | PSRR 1e+06 Hz (dB) | PSRR 1e+07 Hz (dB) | Zout 1000 Hz (ohm) | Zout 100000 Hz (ohm) | Zout 1e+06 Hz (ohm) | Zout 1e+07 Hz (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0mA | 50.6 | 20.7 | 2.2 | 19.1 | 18.5 | 79.4 | 651 | 110 |
| tt | 0.5mA | 50.4 | 20.7 | 4.2 | 1.4 | 2.14 | 9.1 | 59.5 | 99.3 |
| tt | 5mA | 49.8 | 20.6 | 4.4 | 1.5 | 0.408 | 1.74 | 11 | 18.5 |
| ss_cold | 0mA | 49.5 | 21.1 | 3.0 | 21.2 | 21 | 81.6 | 636 | 108 |
| ss_cold | 0.5mA | 49.2 | 21.1 | 5.1 | 0.9 | 1.85 | 7.16 | 43.7 | 99.5 |
| ss_cold | 5mA | 48.5 | 21.0 | 5.3 | 2.4 | 0.379 | 1.46 | 8.67 | 16.9 |
| ss_hot | 0mA | 46.6 | 18.2 | 1.9 | 21.4 | 27 | 129 | 826 | 105 |
| ss_hot | 0.5mA | 46.5 | 18.3 | 3.2 | 2.0 | 2.9 | 13.7 | 76.4 | 107 |
| ss_hot | 5mA | 46.0 | 18.2 | 3.4 | 1.1 | 0.537 | 2.53 | 13.6 | 21.7 |
| fs_hot | 0mA | 45.8 | 18.8 | 1.7 | 16.8 | 18 | 78.7 | 553 | 106 |
| fs_hot | 0.5mA | 45.7 | 18.8 | 2.9 | 2.1 | 2.86 | 12.4 | 75.7 | 91.6 |
| fs_hot | 5mA | 45.3 | 18.7 | 3.2 | 0.8 | 0.546 | 2.37 | 13.9 | 20 |
| ff_hot | 0mA | 51.9 | 20.6 | 2.0 | 16.7 | 15.8 | 67.8 | 561 | 113 |
| ff_hot | 0.5mA | 51.7 | 20.6 | 3.7 | 2.0 | 2.46 | 10.6 | 72.7 | 96.4 |
| ff_hot | 5mA | 51.1 | 20.5 | 3.9 | 0.9 | 0.453 | 1.94 | 12.8 | 19.9 |
