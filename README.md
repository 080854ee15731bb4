# Gigrail

Gigrail is a low-dropout regulator hard macro for IHP SG13G2, built on sg13_lv devices. It takes
1.08 to 1.32 V and holds a 0.6 V rail, trimmed to 590..610 mV, at 0 to 5 mA for a quiet
low-voltage domain. It is the textbook PMOS-pass LDO with unity feedback: the output drives one
input of a five-transistor error amplifier directly, with no divider, and a 5-bit trim current in
the amplifier's mirror takes out the offset. The reference (0.6 V through 20 kOhm) and a 10 uA bias
current come from outside. A power-down pin switches the macro off, with the output discharged and
no current taken from vdd or ib beyond leakage, and back on within 5 us.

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
             start-up: MS holds the gate at vdd from vdd = 0 and XSH holds the output at vss
             (through sense) until the amplifier has headroom; the slew assist feeds
             40 x 0.38 pF times dV/dt of vdd into the gate while the supply rises
             pd: cuts the bias, and the start clamp holds the gate at vdd
```

| Pin | Direction | Function |
|---|---|---|
| ref | input | reference, 0.6 V, from a source of about 20 kOhm |
| sense | input | Kelvin sense of the output, tied to out at the load; the start clamp pulls the output down through it, so it is never left open |
| out | output | regulated 0.6 V, 0 to 5 mA |
| ib | input | bias current, 10 uA into the pin; open in power-down |
| pd | input | power-down, high powers the macro down; a static CMOS level at vdd, always driven |
| t4..t0 | input | trim code, offset binary, 10000 is no trim, static CMOS levels |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

## Results

The whole macro is drawn: the core, the pass device and the capacitor array, each by its own
script under `layout/`, and the top cell with its LEF abstract by `layout/gigrail.py`. Every bench
simulates the three leaves' extractions (C only), with the pass device's fingers merged into one
device and the strap resistance measured on the drawing in series with the vdd and out pins. The
figures marked "extracted" come from run `2026-12-26-fe80811` (`signoff run signoff/gigrail.toml`
at commit fe80811), recorded in `runs/2026-12-26-fe80811.md`, and those marked "model" from the
fitted Verilog-A model's records at commit 6c6e040 (`make records`, `runs/model_records.md`).
Worst of the five corners (tt, ss_cold, ss_hot, fs_hot, ff_hot) unless the row says otherwise.
Each leaf and the macro pass DRC and LVS, and the macro's LEF passes signoff's check (`signoff
run` on `signoff/gigrail_core.toml`, `gigrail_pass.toml`, `gigrail_comp.toml` and
`gigrail_macro.toml` at fe80811, recorded in the same file). The start-up peak and dip against the
ramp time, from 0.5 to 20 us, are in `runs/startup_curve.md` (`make startup-curve`, extracted).

| Figure | Limit | Result | Where | From |
|---|---|---|---|---|
| Output before trim, tt, 16 mismatch samples | 580..620 mV | 600.4..603.7 mV | tt | extracted |
| Output before trim, every corner | 580..620 mV | 601.5..602.9 mV | ss_hot | extracted |
| Output after trim, 27 C, 1.2 V, 0/0.5/5 mA, 10 samples | 590..610 mV | 596.6..603.5 mV, one ff sample open | tt, ss_cold, ff_hot | extracted |
| Trim step at the 01111 to 10000 carry, 10 samples | 0..1.4 mV | 1.12..1.31 mV | ss_cold | extracted |
| Trim transfer, 32 codes, each corner at its own supply and temperature | | 576..581 to 616..621 mV, carry 1.03..1.31 mV | | model |
| Quiescent current, Ib included | at most 100 uA | 82.9 uA | tt | extracted |
| Load regulation | at most 4 V/A | 1.57 V/A | ss_hot | extracted |
| Line regulation | at most 3 %/V | 0.64 %/V | fs_hot, 5 mA | extracted |
| Dropout at 5 mA | at most 300 mV | 285.4 mV | fs_hot | extracted |
| DC loop gain, 5 mA | at least 45 dB | 62.6 dB | fs_hot | extracted |
| Crossover, 5 mA | at least 150 kHz | 833 kHz | ss_hot | extracted |
| Phase margin, 0/0.5/5 mA | at least 55 deg | 63.7 deg | tt, 0 mA | extracted |
| Phase margin of the whole extracted macro, 0 mA | at least 55 deg | 64.0 deg | tt | extracted macro |
| Ringing after a tenth more load | at most 5 % | 0.21 % | ff_hot | extracted |
| Supply rejection at 1 kHz, 5 mA / 0 mA | at least 30 / 20 dB | 45.2 / 50.1 dB | fs_hot, ss_hot | extracted |
| Supply rejection at 1 kHz, 5 mA / 0 mA | | 45.3 / 45.8 dB | fs_hot | model |
| Load step undershoot / release overshoot, codes 00000, 10000, 11111 | at most 200 / 250 mV | 97.9 / 108.0 mV | ss_hot | extracted |
| Settling after step / release, codes 00000, 10000, 11111 | at most 5 us | 1.36 / 2.15 us | ss_hot | extracted |
| Line step 1.08 to 1.32 V and back, 5 mA, codes 00000, 10000, 11111 | at most 150 mV | 48.3 mV | ss_hot | extracted |
| Output noise, 10 Hz to 100 kHz, 5 mA | at most 30 uV | 19.4 uV | tt | extracted |
| Start-up peak, vdd in 10 us, Ib with vdd or 10 us late, code 10000 / 00000 and 11111 / 10 mismatch samples | at most 660 mV | 630.0 / 650.3 / 635.5 mV | ff_hot | extracted |
| Start-up peak with vdd ramped in 1 / 2 / 5 us, Ib with vdd or late | at most 660 mV | 604.4 / 627.5 / 621.4 mV | ff_hot | extracted |
| Start-up settling to 1 %, ramps of 1, 2, 5 and 10 us, code ends, mismatch | at most 50 us | 17.2 us | ss_hot, 11111, Ib late | extracted |
| Start-up dip (largest fall while rising, counted from the output's first pass of 100 mV), ramps of 1, 2, 5 and 10 us, code ends and samples | at most 20 mV | 0 mV | | extracted |
| Current into the gate from the start clamp and slew assist, 0 and 5 mA, over mismatch | at most 50 nA | 34.6 nA | ff_hot | extracted |
| Power-down current, vdd and ib pins, bias source on and off, codes 00000, 10000, 11111 | at most 1 uA at tt, 5 uA | 0.031 uA / 1.43 uA | tt / ff_hot | extracted |
| Power-down current from a settled transient against the operating point | at most 10 nA | 0.11 nA | ss_hot | extracted |
| Output while vdd ramps with pd high | at most 100 mV | 52 mV | ss_hot | extracted |
| Wake-up to 1 % after pd falls, 0 and 5 mA / its peak | at most 5 us / 660 mV | 2.31 us / 605.0 mV | ss_hot | extracted |
| Wake-up at codes 00000 and 11111, after a 0.2 or 1 us pd pulse, after a ramp with pd high, with Ib switched on with pd | at most 5 us | 2.67 / 2.31 / 2.31 / 2.33 us | ss_cold, ss_hot | extracted |
| Wake-up over 10 mismatch samples: time / peak | at most 5 us / 660 mV | 2.38 us / 605.8 mV | ss_hot | extracted |
| Power-down entry at 0 mA, codes 00000, 10000, 11111: output below 60 mV / rise above its regulated value | at most 20 us / 10 mV | 0.14 us / 0.19 mV | ss_hot / ff_hot | extracted |
| Gate floor at dropout (error amplifier budget) | at most 0.33 V | 0.398 V, open | ff_hot | extracted |
| Model against transistors, load step undershoot | at most 15 % | 3.5 % (1.6 to 3.5 %) | ss_cold | model and extracted |
| Fitted Cc (project row) | 13..17 pF | 13.6..16.6 pF | ff_hot, ss_hot | model fit |
| Trim register: failed checks / unknown bits after reset | 0 / 0 | 0 / 0 | | Icarus |
| Trim register flow: route violations, derate | 0, at least 5 % | 0, 5 % | | OpenROAD |
| Trim register setup / hold slack, slow and fast corners | at least 0 | 15.27 / 0.455 ns, 15.69 / 0.191 ns | | OpenROAD |

Five planted faults are caught in the same run: Cc's bottom plate on vss, in the capacitor
array's schematic and drawing alike (`cc_to_vss`, phase margin 15.4 deg at ff_hot), Cc built from
one tile of three, likewise in both (`cc_one_tile`, fitted Cc 4.5 pF), the trim register reset to
00000 (`reset_zero`, the self-checking bench), the bias cut left out of the core's schematic
and drawing alike (`pd_bias_uncut`, power-down current 15.1 uA at tt), and the start clamp's
pull-up MS left out of both (`clamp_pullup_missing`, a start-up dip of 82.5 mV at ff_hot). Two layout faults are
caught by LVS in the leaves' own configurations: a pair finger's drain via dropped
(`pair_drain_via`, `signoff/gigrail_core.toml`) and a pass finger's drain contact left out
(`pass_drain_contact`, `signoff/gigrail_pass.toml`).

The open items, with their reasons, are listed in `signoff/pending`. The datasheet
(`doc/datasheet.rst`) has the full table, the model's parameters at every corner and the main
curves, and the design note (`doc/design_note.rst`) the reasons for each size.

## Commands

    make          # the drawn macro, then the whole circuit's benches at tt and the results table
    make test     # the drawn macro, unit tests, then signoff run on every configuration in signoff/

`make gds` draws the three leaves and the macro into `build/gds/` and its LEF abstract into
`build/lef/gigrail.lef`, and prints each script's own measure of the latch-up tie distance and
the wide-line spacing and the measured vdd and out path resistances. `make netlists` writes the
pass device's extraction with its fingers merged, which the benches simulate. `make records` fits the model at the five
corners and records the trim transfer, the supply rejection and the output impedance on it in
`runs/model_records.md`, and writes the tt fit's offset and bit weights into
`model/gigrail_fit_tt.svh` for the logic bench. `make plots` draws the datasheet's curves from the
last sign-off run and the records. `python3 tools/logic.py` runs the trim register's
self-checking Icarus bench, and `bash flow/flow.sh` takes the register through the stock
OpenROAD flow into `build/flow` (about a minute). `make headroom` records the common-mode window
runs in `runs/headroom.md`, `make crossings` (with `CORE=`, `PASS=` and `COMP=` extracted netlists) runs each block's
shortest bench at the crossings of process, supply, temperature and passives into
`runs/crossings.md`, `make startup-curve` sweeps the supply's ramp time at tt and ff_hot on the
extracted leaves into `runs/startup_curve.md` and `doc/startup_curve.png`, and `make tables`
builds the gm/ID tables under `build/gmid/`. The crossings, the headroom runs, the start-up curve,
the records and the plots are outside CI.

## Tools the project needs

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice (45, with OSDI), OpenVAF for the model, and the IHP SG13G2 PDK under
  `$PDK_ROOT/ihp-sg13g2`.
- Icarus Verilog (iverilog, vvp) for the trim register's bench, and OpenROAD-flow-scripts in
  `$FLOW_HOME` with OpenROAD and Yosys for its flow.
- Python 3 with numpy, scipy and gdstk (the layout scripts and the path-resistance measure). The
  datasheet plots (`tools/plots.py`) also need matplotlib. `.ci/run` installs these into a virtual
  environment under `build/venv`.
- KLayout, which signoff uses for DRC, LVS and extraction, and whose kit PCells draw the devices.
- Magic, which writes the macro's LEF abstract (`lef write`).
- GNU make.
