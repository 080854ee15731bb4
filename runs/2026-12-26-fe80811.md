# Sign-off run 2026-12-26-fe80811

`signoff run signoff/gigrail.toml` at commit fe80811, on three extracted leaves, after the start-up
redesign (`runs/startup_redesign.md`). `make gds netlists` drew the core with the new start clamp
and slew assist, signoff extracted the core and the capacitor array (C only), and the pass device
was simulated as its merged extraction. The harness put the measured paths in series with the pins
(vdd 0.181 Ohm, out 0.189 Ohm). Every simulation ran with `pivrel=1e-2 rshunt=1e12`. Wall time
18 min on 8 cores, of which the rows took 754 s and the five planted faults about 300 s. Verdict:

    SIGNOFF FAIL gigrail (not signed off): 2 passed; failed: spec

Three rows did not pass, all three now on the pending list:

- `gate_floor`: 0.398 V at ff_hot, as before (`runs/gate_floor.md`).
- `vout_trimmed` and `trim_load_change`: one mismatch sample of thirty (ff_hot at 27 C and 1.2 V,
  sample 7) gave no value. Its trim read at code 10010 and 0 mA failed every stepping method and
  ngspice's transient fallback stopped with the start clamp holding (output -0.4 mV). The other
  29 samples read 596.6 to 603.5 mV and at most 5.91 mV of load change.

Every other locked and project row was met at all five corners, and no deck bench needed ngspice's
transient fallback. The five planted faults were caught:

| Fault | Caught by | Figure |
|---|---|---|
| `cc_to_vss` | spec:phase_margin | 15.4 deg at ff_hot, no load |
| `cc_one_tile` | spec:model_cc | 4.52 pF at ff_hot |
| `reset_zero` | spec:logic_failures | 11 failed checks |
| `pd_bias_uncut` | spec:pd_current_tt | 15.06 uA at tt, bias source on |
| `clamp_pullup_missing` | spec:startup_dip_mismatch | 82.5 mV at ff_hot, 2 us ramp, Ib late (10 of 20 runs) |

## Start-up

| Row | Worst | Where |
|---|---|---|
| startup_peak (10 us, locked) | 630.0 mV | ff_hot, Ib with vdd |
| startup_settle (10 us, locked) | 15.65 us | ss_cold, Ib late |
| startup_dip, startup_dip_ramps, startup_dip_trim_ends, startup_dip_mismatch | 0 mV | every run |
| startup_peak_fast_ramp / settle (1 us) | 604.4 mV / 12.27 us | ff_hot / ss_cold, Ib late |
| startup_peak_2us_ramp / settle | 627.5 mV / 12.76 us | ff_hot / ss_cold, Ib late |
| startup_peak_5us_ramp / settle | 621.4 mV / 14.08 us | ff_hot / ss_cold, Ib late |
| startup_peak_trim_ends / settle (10 us) | 650.3 mV / 17.19 us | ff_hot 11111 / ss_hot 11111, Ib late |
| startup_peak_mismatch (ff_hot, 10 us) | 635.5 mV | sample 7 |
| startup_settle_mismatch (ss_cold) | 15.85 us | sample 3 |

## Other new rows

| Row | Worst | Where |
|---|---|---|
| gate_current | 33.7 nA | ff_hot, 5 mA |
| gate_current_27c | 2.53 nA | ff_hot at 27 C, 5 mA |
| gate_current_mismatch | 34.6 nA | ff_hot, code 11111, 5 mA |
| pd_current / pd_current_trim_ends | 1.43 uA | ff_hot, code 11111, bias source on |
| pd_current_tt / pd_current_tt_trim_ends | 0.0315 uA | tt, code 11111, bias source on |
| pd_op_agreement | 0.11 nA | ss_hot, bias source off |
| pd_ramp_rise | 52.2 mV | ss_hot |
| entry_fall / entry_rise (codes 00000, 10000, 11111) | 0.144 us / 0.186 mV | ss_hot 11111 / ff_hot 11111 |

Wake-up: 2.31 us worst at code 10000 (ss_hot, 5 mA), 2.67 us at the code ends (ss_cold, 11111),
2.38 us over mismatch; peaks at most 624.8 mV (ss_hot, 11111).

## The leaves and the macro at the same commit

| Configuration | Verdict | LVS | Wiring | Row |
|---|---|---|---|---|
| `signoff/gigrail_core.toml` | SIGNOFF PASS | 438 devices, 12 ports | 728.3 fF | core_current 34.7 uA at ff_hot (at most 47) |
| `signoff/gigrail_pass.toml` | SIGNOFF PASS | 1 device, 3 ports | 515.9 fF | pass_current 6.82 mA at ss_cold (at least 6) |
| `signoff/gigrail_comp.toml` | SIGNOFF PASS | 28 devices, 3 ports | 405.4 fF | comp_cc 13.59 to 16.56 pF (13 to 17) |
| `signoff/gigrail_macro.toml` | SIGNOFF PASS | 467 devices, 12 ports | 1715 fF | phase_margin_macro 64.01 deg at tt, no load (at least 55) |

DRC found no violation in any of them. The macro's LEF abstract (426.98 by 225.59 um, 12 pins)
passed signoff's check, and the layout faults `pair_drain_via` (core) and `pass_drain_contact`
(pass device) were caught by LVS.

## Earlier whole runs of the new start-up

The tree went through five whole runs before this one, each recorded in `doc/failures.rst` and
`runs/startup_redesign.md` where it led to a change: at 31742cf (trim units cut with the tail, so
the dropout sweep at ss_cold fell back at the clamp's take-over; one fault build lost a shared
temporary file), at 8b88980 (one trim read of an ss_cold sample at 27 C and 5 mA fell back to a
transient that stopped in the held clamp), at f7b78a7 (a seed on the gate moved a failed trim read to another sample and left
a power-down operating point 1.8 uA off), at 36861e3 (a seed on hold and a dropout sweep ending at
0.77 V, which left a tt sample of the op bench in the held clamp) and at 65e3882 (the shunt alone,
which lost one trim read of a tt sample at 5 mA).
