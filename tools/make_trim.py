"""Types out cells/gigrail_trim.spice: binary-weighted unit sinks, one repeated instance a unit."""

import sys
from pathlib import Path

BITS = 5
UNIT = "w=0.5u l=17u ng=1"
SWITCH = "w=0.5u l=0.13u ng=1"
INVERTER_P = "w=0.6u l=0.13u ng=1"
INVERTER_N = "w=0.3u l=0.13u ng=1"


def netlist():
    code = " ".join(f"t{bit}" for bit in reversed(range(BITS)))
    lines = [
        "* gigrail_trim: 5-bit offset-binary trim, unit sinks steered between the mirror's two sides",
        "* Typed out by tools/make_trim.py; change the script and run it again.",
        f".subckt gigrail_trim {code} mirr gate nbias vdd vss",
        "",
        "* unit sink: 0.5/17 copy of the 8/1 bias diode, about 60 nA, so one code step is 1.3 mV",
        "* code inverters",
    ]
    for bit in range(BITS):
        lines.append(f"XIP{bit} t{bit}b t{bit} vdd vdd sg13_lv_pmos {INVERTER_P}")
        lines.append(f"XIN{bit} t{bit}b t{bit} vss vss sg13_lv_nmos {INVERTER_N}")

    for bit in range(BITS):
        units = "unit" if bit == 0 else f"{2 ** bit} units"
        lines += ["", f"* bit {bit}: {units}, to gate when t{bit} is high, else to mirr"]
        lines.append(f"XSG{bit} gate t{bit} s{bit} vss sg13_lv_nmos {SWITCH}")
        lines.append(f"XSM{bit} mirr t{bit}b s{bit} vss sg13_lv_nmos {SWITCH}")
        for unit in range(2 ** bit):
            lines.append(f"XU{bit}_{unit} s{bit} nbias vss vss sg13_lv_nmos {UNIT}")

    lines += ["", "* fixed unit on mirr, so that code 10000 is balanced; its switch is always on to match the others",
              f"XSF mirr vdd sf vss sg13_lv_nmos {SWITCH}",
              f"XUF sf nbias vss vss sg13_lv_nmos {UNIT}",
              ".ends gigrail_trim", ""]
    return "\n".join(lines)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells/gigrail_trim.spice"
    target.write_text(netlist())


if __name__ == "__main__":
    main()
