# Long records on the fitted model

Command: `python3 model/records.py --core build/signoff/gigrail/netlists/gigrail_core.spice --pass-device build/signoff/gigrail/netlists/gigrail_pass.spice --comp build/signoff/gigrail/netlists/gigrail_comp.spice`, at 6c6e040, with the core from `build/signoff/gigrail/netlists/gigrail_core.spice`. Every figure here comes
from the Verilog-A model, fitted at each corner from block runs of the extracted core and
the pass device from `build/signoff/gigrail/netlists/gigrail_pass.spice` and the capacitors from `build/signoff/gigrail/netlists/gigrail_comp.spice`.

## Fitted parameters

| parameter | unit | tt | ss_cold | ss_hot | fs_hot | ff_hot |
|---|---|---|---|---|---|---|
| g_m1 | uS | 109.8 | 126.2 | 90.01 | 96.25 | 97.84 |
| i_tail | uA | 19.3 | 17.87 | 19.17 | 20.86 | 20.88 |
| r_ea | kOhm | 328.9 | 274.1 | 345.5 | 314.3 | 360.8 |
| g_dd | uS | -0.2885 | -0.3833 | -0.3906 | -0.4615 | -0.1888 |
| v_dd0 | V | 1.2 | 1.08 | 1.08 | 1.08 | 1.32 |
| v_os | mV | -10.47 | -5.496 | -11.94 | -11.53 | -15.29 |
| w_0 | mV | 1.281 | 1.139 | 1.482 | 1.433 | 1.453 |
| w_1 | mV | 2.558 | 2.273 | 2.958 | 2.861 | 2.901 |
| w_2 | mV | 5.105 | 4.536 | 5.901 | 5.709 | 5.79 |
| w_3 | mV | 10.18 | 9.043 | 11.76 | 11.38 | 11.54 |
| w_4 | mV | 20.27 | 18.02 | 23.41 | 22.67 | 22.99 |
| c_g | pF | 5.121 | 5.224 | 4.912 | 5.062 | 5.099 |
| c_gd | pF | 0.9466 | 0.9707 | 0.9337 | 0.945 | 0.9196 |
| c_c | pF | 15.08 | 16.58 | 16.59 | 16.59 | 13.59 |
| r_z | kOhm | 3.003 | 4.298 | 3.227 | 2.02 | 2.02 |
| c_o | pF | 51.08 | 56.1 | 56.16 | 56.14 | 46.06 |
| r_b | kOhm | 12.01 | 17.19 | 12.91 | 8.079 | 8.079 |
| i_s | mA | 0.9076 | 0.5889 | 1.097 | 1.145 | 1.283 |
| v_t | mV | 363.1 | 441.3 | 372.9 | 350.6 | 281.7 |
| n |  | 1.167 | 1.125 | 1.157 | 1.17 | 1.203 |
| sigma |  | -0.002669 | -0.001537 | -0.001625 | -0.00196 | -0.003907 |
| lambda | 1/V | 0.3096 | 0.3759 | 0.2209 | 0.2341 | 0.2847 |

## Trim transfer

Each code's output is the mean of its 0 and 5 mA operating points (32 codes).

| corner | code 00000 (mV) | code 10000 (mV) | code 11111 (mV) | mean step (mV) | carry 01111 to 10000 (mV) | least step (mV) | largest step (mV) |
|---|---|---|---|---|---|---|---|
| tt | 578.92 | 599.16 | 618.25 | 1.269 | 1.148 | 1.148 | 1.289 |
| ss_cold | 580.88 | 598.87 | 615.84 | 1.128 | 1.027 | 1.027 | 1.142 |
| ss_hot | 575.63 | 599.01 | 621.08 | 1.466 | 1.306 | 1.306 | 1.492 |
| fs_hot | 576.20 | 598.84 | 620.19 | 1.419 | 1.292 | 1.292 | 1.445 |
| ff_hot | 576.43 | 599.40 | 621.05 | 1.439 | 1.305 | 1.305 | 1.473 |

## Supply rejection and output impedance

| corner | load | PSRR 1000 Hz (dB) | PSRR 100000 Hz (dB) | PSRR 1e+06 Hz (dB) | PSRR 1e+07 Hz (dB) | Zout 1000 Hz (ohm) | Zout 100000 Hz (ohm) | Zout 1e+06 Hz (ohm) | Zout 1e+07 Hz (ohm) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0mA | 50.6 | 20.7 | 2.2 | 19.2 | 18.5 | 79.9 | 652 | 110 |
| tt | 0.5mA | 50.4 | 20.7 | 4.2 | 1.4 | 2.13 | 9.18 | 59.8 | 99.1 |
| tt | 5mA | 49.8 | 20.6 | 4.4 | 1.5 | 0.408 | 1.78 | 11.2 | 18.8 |
| ss_cold | 0mA | 49.5 | 21.0 | 3.0 | 21.2 | 20.9 | 82 | 637 | 108 |
| ss_cold | 0.5mA | 49.2 | 21.0 | 5.1 | 1.0 | 1.85 | 7.23 | 44 | 99.4 |
| ss_cold | 5mA | 48.5 | 20.9 | 5.2 | 2.4 | 0.379 | 1.5 | 8.9 | 17.2 |
| ss_hot | 0mA | 46.6 | 18.2 | 1.9 | 21.4 | 26.9 | 129 | 825 | 105 |
| ss_hot | 0.5mA | 46.4 | 18.2 | 3.1 | 2.1 | 2.89 | 13.8 | 76.7 | 107 |
| ss_hot | 5mA | 46.0 | 18.1 | 3.4 | 1.1 | 0.537 | 2.58 | 13.9 | 22.1 |
| fs_hot | 0mA | 45.8 | 18.8 | 1.6 | 16.8 | 18 | 79.1 | 554 | 105 |
| fs_hot | 0.5mA | 45.7 | 18.8 | 2.9 | 2.2 | 2.86 | 12.5 | 76.1 | 91.5 |
| fs_hot | 5mA | 45.3 | 18.7 | 3.1 | 0.8 | 0.547 | 2.42 | 14.2 | 20.4 |
| ff_hot | 0mA | 52.8 | 20.5 | 2.0 | 16.7 | 15.7 | 68.3 | 562 | 113 |
| ff_hot | 0.5mA | 52.6 | 20.6 | 3.6 | 2.0 | 2.45 | 10.7 | 73.1 | 96.3 |
| ff_hot | 5mA | 51.9 | 20.5 | 3.9 | 0.9 | 0.451 | 1.99 | 13.1 | 20.2 |
