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
       ├──── mirr ──────┤            │ (gigrail_bias)       │ 2.4 mm/0.3um │
       │ trim sinks ▲   │  ▲ trim ───┴──────── gate ────────┤              │
       │ M1             │ M2                    │           └──────┬───────┘
 sense ┤►              ◄┤── ref                 └── Rz 3k ── Cc 15p ┤ out ──● out pin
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

The core (bias, error amplifier and trim array) is drawn (`layout/gigrail_core.py`), and every
bench simulates its extraction (C only) with the schematic pass device and capacitors. All figures
below come from that extracted core, from run `2026-12-25-d2aa48c` (`signoff run
signoff/gigrail.toml` at commit d2aa48c), recorded in `runs/2026-12-25-d2aa48c.md`. Worst of the
five corners (tt, ss_cold, ss_hot, fs_hot, ff_hot) unless the row says otherwise. The core alone
passes DRC and LVS (`signoff run signoff/gigrail_core.toml`, recorded in the same file).

| Figure | Limit | Result | Where |
|---|---|---|---|
| Output before trim, tt, 16 mismatch samples | 580..620 mV | 600.3..603.5 mV | tt |
| Output before trim, every corner | 580..620 mV | 601.5..602.9 mV | ss_hot |
| Output after trim, 27 C, 1.2 V, 0/0.5/5 mA, 10 samples | 590..610 mV | 596.5..603.5 mV | tt, ss_cold, ff_hot |
| Trim step at the 01111 to 10000 carry, 10 samples | 0..1.4 mV | 1.15..1.32 mV | ss_cold |
| Quiescent current, Ib included | at most 100 uA | 82.3 uA | tt |
| Load regulation | at most 4 V/A | 1.57 V/A | ss_hot |
| Line regulation | at most 3 %/V | 0.64 %/V | fs_hot, 5 mA |
| Dropout at 5 mA | at most 300 mV | 284.6 mV | ss_cold, fs_hot |
| DC loop gain, 5 mA | at least 45 dB | 62.6 dB | fs_hot |
| Crossover, 5 mA | at least 150 kHz | 836 kHz | ss_hot |
| Phase margin, 0/0.5/5 mA | at least 55 deg | 63.7 deg | tt, 0 mA |
| Ringing after a tenth more load | at most 5 % | 0.20 % | ff_hot |
| Supply rejection at 1 kHz, 5 mA / 0 mA | at least 30 / 20 dB | 45.1 / 50.2 dB | fs_hot, ss_hot |
| Load step undershoot / release overshoot, codes 00000, 10000, 11111 | at most 200 / 250 mV | 96.9 / 106.6 mV | ss_hot |
| Settling after step / release, codes 00000, 10000, 11111 | at most 5 us | 1.39 / 2.14 us | ss_hot |
| Line step 1.08 to 1.32 V and back, 5 mA, codes 00000, 10000, 11111 | at most 150 mV | 48.2 mV | ss_hot |
| Output noise, 10 Hz to 100 kHz, 5 mA | at most 30 uV | 19.4 uV | tt |
| Start-up peak, Ib with vdd or 10 us late, code 10000 / 00000 and 11111 / 10 mismatch samples | at most 660 mV | 631.4 / 649.3 / 634.3 mV | ss_hot, ss_hot, fs_hot |
| Start-up settling to 1 %, same cases | at most 50 us | 15.0 / 16.2 / 15.1 us | ss_cold, ss_hot, ss_cold |
| Gate floor at dropout (error amplifier budget) | at most 0.33 V | 0.398 V, open | ff_hot |
| Model against transistors | at most 15 % | not built | |
| Trim register logic and flow | | not built | |

The open items, with their reasons, are listed in `signoff/pending`. The datasheet
(`doc/datasheet.rst`) has the full table and the main curves, and the design note
(`doc/design_note.rst`) the reasons for each size.

## Commands

    make          # the drawn core, then the whole circuit's benches at tt and the results table
    make test     # the drawn core, unit tests, then signoff run on every configuration in signoff/

`make gds` draws the core into `build/gds/gigrail_core.gds` and prints the script's own measure of
the latch-up tie distance and the wide-line spacing. `make headroom` records the common-mode window
runs in `runs/headroom.md`, `make crossings` (with `CORE=` an extracted netlist) runs each block's
shortest bench at the crossings of process, supply, temperature and passives into
`runs/crossings.md`, and `make tables` builds the gm/ID tables under `build/gmid/`. The crossings
and the headroom runs are outside CI.

## Tools the project needs

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice (45, with OSDI) and the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with numpy and gdstk (the layout script). The datasheet plots (`tools/plots.py`) also
  need matplotlib.
- KLayout, which signoff uses for DRC, LVS and extraction, and whose kit PCells draw the devices.
- GNU make.
