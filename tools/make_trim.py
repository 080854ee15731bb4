"""Types out cells/gigrail_trim.spice: binary-weighted unit sinks, every device its own instance."""

import sys
from pathlib import Path

BITS = 5
LEGS = "abc"
STAGES = 4
FINGER = "w=0.5u l=11u ng=1"
SWITCH = "w=0.5u l=0.13u ng=1"
INVERTER_P = "w=0.6u l=0.13u ng=1"
INVERTER_N = "w=0.3u l=0.13u ng=1"


def unit(name, drain):
    """Three parallel legs of four fingers in series, from drain to vss."""
    lines = []
    for leg in LEGS:
        nodes = [drain] + [f"{name.lower()}{leg}{stage}" for stage in range(1, STAGES)] + ["vss"]
        for stage in range(STAGES):
            lines.append(f"X{name}{leg}{stage + 1} {nodes[stage]} nbias {nodes[stage + 1]} vss sg13_lv_nmos {FINGER}")
    return lines


def netlist():
    code = " ".join(f"t{bit}" for bit in reversed(range(BITS)))
    lines = [
        "* gigrail_trim: 5-bit offset-binary trim, unit sinks steered between the mirror's two sides",
        "* Typed out by tools/make_trim.py; change the script and run it again.",
        f".subckt gigrail_trim {code} mirr gate nbias vdd vss",
        "",
        "* unit sink: three parallel legs of four 0.5/11 fingers in series, about 70 nA, for a step of",
        "* 1.26 to 1.30 mV at 27 C. Narrow, short fingers keep the unit current in step with the 8/1 bias",
        "* diode over process. The unit has 7.8 times the area of one 0.5/17 finger, because the carry from",
        "* 01111 to 10000 moves 31 units at once and their mismatch must stay well inside 1.4 mV.",
        "* minimum-size code inverters; they only drive the switch gates",
    ]
    for bit in range(BITS):
        lines.append(f"XIP{bit} t{bit}b t{bit} vdd vdd sg13_lv_pmos {INVERTER_P}")
        lines.append(f"XIN{bit} t{bit}b t{bit} vss vss sg13_lv_nmos {INVERTER_N}")

    for bit in range(BITS):
        units = "unit" if bit == 0 else f"{2 ** bit} units"
        lines += ["", f"* bit {bit}: {units}, to gate when t{bit} is high, else to mirr"]
        if bit == 0:
            lines.append("* minimum-size steering switches; they carry at most 1.1 uA (bit 4)")
        lines.append(f"XSG{bit} gate t{bit} s{bit} vss sg13_lv_nmos {SWITCH}")
        lines.append(f"XSM{bit} mirr t{bit}b s{bit} vss sg13_lv_nmos {SWITCH}")
        for index in range(2 ** bit):
            lines += unit(f"U{bit}_{index}", f"s{bit}")

    lines += ["", "* fixed unit on mirr, so that code 10000 is balanced; its switch is always on to match the others",
              f"XSF mirr vdd sf vss sg13_lv_nmos {SWITCH}"]
    lines += unit("UF", "sf")
    lines += [".ends gigrail_trim", ""]
    return "\n".join(lines)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells/gigrail_trim.spice"
    target.write_text(netlist())


if __name__ == "__main__":
    main()
