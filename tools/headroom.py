"""Common-mode window of the unity-feedback pair: the reference swept at ss_cold and at ss_hot, 1.08 V."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

CASES = [
    # corner, process, temperature, supply, passives, reference to record
    ("ss_cold", "ss", -40, 1.08, "wcs", 0.5),
    ("ss_hot", "ss", 85, 1.08, "wcs", 0.7),
]
WINDOW = 5e-3
NOMINAL = 0.6
TAIL_VDSAT = "@n.xdut.xcore.xbias.xmt1.nsg13_lv_nmos[vdss]"
PAIR_VDSAT = "@n.xdut.xcore.xea.xm1.nsg13_lv_nmos[vdss]"


def deck(process, temp, vdd, passives, iload, core=None):
    return "\n".join([
        "* gigrail common-mode window",
        ngspice.corner_header(process, temp, res=passives, cap=passives),
        decks.leaf_netlist(core),
        decks.read(decks.TOP),
        decks.bench_lines(),
        f".param vdd={vdd} vdig={vdd} iload={iload}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"save all {TAIL_VDSAT} {PAIR_VDSAT}",
        "dc vref 0.35 0.85 2m",
        "let vout = v(out)",
        f"let tail_vdsat = {TAIL_VDSAT}",
        f"let pair_vdsat = {PAIR_VDSAT}",
        "let tail = v(xdut.xcore.tail)",
        "let mirr = v(xdut.xcore.mirr)",
        "let gate = v(xdut.gate)",
        "wrdata window.txt vout tail mirr gate tail_vdsat pair_vdsat",
        ".endc",
        ".end",
    ])


def window(vref, vout):
    """The reference range, around NOMINAL, over which the output error stays within WINDOW of its
    error at NOMINAL; the load's own regulation error is thus left out."""
    error = vout - vref
    if not np.all(np.isfinite(error)):
        raise measure.MeasureError("the sweep holds a value that is not a number")
    centre = int(np.argmin(np.abs(vref - NOMINAL)))
    inside = np.abs(error - error[centre]) <= WINDOW
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(vref) - 1 and inside[high + 1]:
        high += 1
    return vref[low], vref[high]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="runs/headroom.md")
    parser.add_argument("--work", default="build/headroom")
    parser.add_argument("--core", help="a netlist of gigrail_core in place of its schematic")
    args = parser.parse_args(argv)

    rows = []
    for corner, process, temp, vdd, passives, record in CASES:
        for iload in (0, 5e-3):
            work = Path(args.work) / f"{corner}_{iload * 1e3:g}mA"
            ngspice.run(deck(process, temp, vdd, passives, iload, args.core), work)
            scale, table = measure.read_table(work / "window.txt")
            vref = table[scale]
            edges = window(vref, table["vout"])
            at = int(np.argmin(np.abs(vref - record)))
            rows.append((corner, vdd, iload, edges, record, table["vout"][at] - vref[at], table["tail"][at],
                         table["tail_vdsat"][at], table["mirr"][at] - table["tail"][at], table["pair_vdsat"][at]))

    lines = [
        "# Common-mode window",
        "",
        "Made by `make headroom` (tools/headroom.py) on the schematic, trim code 10000. The reference is",
        "swept from 0.35 to 0.85 V. The window is the range around 0.6 V over which the output error stays",
        f"within {WINDOW * 1e3:g} mV of its value at 0.6 V. The last columns are taken at the recorded V_ref.",
        "",
        "| Corner | Supply (V) | Load (mA) | Window (V) | V_ref (V) | Output error (mV) | Tail (V) | V_DSAT of MT (V) | V_DS of M1 (V) | V_DSAT of M1 (V) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, vdd, iload, (low, high), record, error, tail, tail_vdsat, vds, pair_vdsat in rows:
        lines.append(f"| {corner} | {vdd:g} | {iload * 1e3:g} | {low:.3f} to {high:.3f} | {record:g} | "
                     f"{error * 1e3:+.1f} | {tail:.3f} | {tail_vdsat:.3f} | {vds:.3f} | {pair_vdsat:.3f} |")
    text = "\n".join(lines) + "\n"
    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, decks.DeckError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
