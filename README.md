# Gigrail

Gigrail is a low-dropout regulator hard macro for IHP SG13G2, built on sg13_lv devices. It takes
1.08 to 1.32 V and holds a 0.6 V rail, trimmed to 590..610 mV, at 0 to 5 mA for a quiet
low-voltage domain. It is the textbook PMOS-pass LDO with unity feedback: the output drives one
input of a five-transistor error amplifier directly, with no divider, and a 5-bit trim current in
the amplifier's mirror takes out the offset. The reference (0.6 V through 20 kOhm) and a 10 uA bias
current come from outside.

```
 vdd ──┬────────────────┬────────────┬──────────────────────┬──────────────┐
       │ M3 (diode)     │ M4         │ MS start clamp       │ MP pass      │
       ├──── mirr ──────┤            │ (gigrail_bias)       │ 1.8 mm/0.3um │
       │ trim sinks ▲   │  ▲ trim ───┴──────── gate ────────┤              │
       │ M1             │ M2                    │           └──────┬───────┘
 sense ┤►              ◄┤── ref                 └── Rz 1k ── Cc 30p ┤ out ──● out pin
       └───── tail ─────┘                                          ├── Co 50p ── vss
             MT (2 units of MB) ◄── MB ◄── ib (10 uA in)            └── Rb 12k ── vss
             trim: 5-bit offset-binary unit sinks, code t4..t0 on pins
```

| Pin | Direction | Function |
|---|---|---|
| ref | input | reference, 0.6 V, from a source of about 20 kOhm |
| sense | input | Kelvin sense of the output, tied to out at the load |
| out | output | regulated 0.6 V, 0 to 5 mA |
| ib | input | bias current, 10 uA into the pin |
| t4..t0 | input | trim code, offset binary, 10000 is no trim, static CMOS levels |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Results

All figures come from the schematic (the transistor netlists with estimated wire loads, no layout
yet), from run `2026-12-25-66cff7e` (`signoff run signoff/gigrail.toml` at commit 66cff7e), recorded
in `runs/2026-12-25-66cff7e.md`. Worst of the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot)
unless the row says otherwise.

| Figure | Limit | Result | Where |
|---|---|---|---|
| Output before trim, tt, 16 mismatch samples | 580..620 mV | 599.9..603.1 mV | tt |
| Output before trim, every corner | 580..620 mV | 601.0..602.5 mV | ss_hot |
| Output after trim, 27 C, 1.2 V, 0/0.5/5 mA, 10 samples | 590..610 mV | 596.3..603.8 mV | tt, ss_cold, ff_hot |
| Quiescent current, Ib included | at most 100 uA | 82.3 uA | tt |
| Load regulation | at most 4 V/A | 1.69 V/A | ss_hot |
| Line regulation | at most 3 %/V | 0.71 %/V | ff_hot, 5 mA |
| Dropout at 5 mA | at most 300 mV | 291 mV | ss_hot |
| DC loop gain, 5 mA | at least 45 dB | 62.0 dB | ss_hot |
| Crossover, 5 mA | at least 150 kHz | 419 kHz | ss_hot |
| Phase margin, 0/0.5/5 mA | at least 55 deg | 70.9 deg | ss_cold, 0 mA |
| Ringing after a tenth more load | at most 5 % | below 0.001 % | all |
| Supply rejection at 1 kHz, 5 mA / 0 mA | at least 30 / 20 dB | 44.2 / 47.7 dB | ss_hot |
| Load step undershoot / release overshoot | at most 200 / 250 mV | 111 / 140 mV | ss_hot |
| Settling after step / release | at most 5 us | 1.96 / 2.13 us | ss_hot, ss_cold |
| Line step 1.08 to 1.32 V and back, 5 mA | at most 150 mV | 86 mV | ss_hot |
| Output noise, 10 Hz to 100 kHz, 5 mA | at most 30 uV | 19.4 uV | tt |
| Start-up peak, Ib with vdd / Ib 10 us late | at most 660 mV | 652 / 603 mV | ff_hot, ss_hot |
| Model against transistors | at most 15 % | not built | |
| Trim register logic and flow | | not built | |

The open items, with their reasons, are listed in `signoff/pending`. The datasheet
(`doc/datasheet.rst`) has the full table and the main curves.

## Commands

    make          # the whole circuit's benches at tt, then the results table
    make test     # unit tests, then signoff run on every configuration in signoff/

`make headroom` records the common-mode window runs in `runs/headroom.md`, and `make tables`
builds the gm/ID tables under `build/gmid/`.

## Tools the project needs

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice (45, with OSDI) and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy. The datasheet plots (`tools/plots.py`) also need matplotlib.
- GNU make.
