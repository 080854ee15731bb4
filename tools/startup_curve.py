#!/usr/bin/env python3
"""Peak and dip of the start-up against the supply's ramp time, on the extracted leaves."""

import argparse
import math
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

ROOT = decks.ROOT
DECK = ROOT / "benches/startup.sp"
RAMPS = (0.5, 1, 2, 3, 5, 7, 10, 15, 20)
IB_DELAYS = (0, 10)
PEAK_LIMIT = 660
DIP_LIMIT = 20
MAX_WORKERS = 3
NETLISTS = {
    "core": "build/signoff/gigrail/netlists/gigrail_core.spice",
    "pass_device": "build/extracted/gigrail_pass_merged.spice",
    "comp": "build/signoff/gigrail/netlists/gigrail_comp.spice",
}

Point = namedtuple("Point", "corner ib_delay ramp")
TRAN = re.compile(r"^tran 20n 40u$", re.MULTILINE)
RECORD_US = 40


class CurveError(RuntimeError):
    pass


# sweep

def ramp_list(text):
    """Ramp times in us from a list with commas between them, each positive and each larger than the last."""
    try:
        ramps = [float(field) for field in text.split(",")]
    except ValueError as error:
        raise CurveError(f"unreadable ramp list {text!r}") from error
    if not all(math.isfinite(ramp) and ramp > 0 for ramp in ramps):
        raise CurveError(f"ramp times must be positive: {text}")
    if any(later <= earlier for earlier, later in zip(ramps, ramps[1:])):
        raise CurveError(f"ramp times must rise from one to the next: {text}")
    return ramps


def sweep_points(corners, ramps, ib_delays=IB_DELAYS):
    return [Point(corner, ib_delay, ramp) for corner in corners for ib_delay in ib_delays for ramp in ramps]


def folder_name(point):
    return f"{point.corner.name}/ramp_{point.ramp:g}us_ib_delay_{point.ib_delay:g}us"


def record_length(text, point):
    """The deck with its record run on to 20 us past the end of Ib's ramp where its own 40 us end
    comes sooner, so that the 15 and 20 us ramps settle inside it."""
    found = TRAN.findall(text)
    if len(found) != 1:
        raise decks.DeckError(f"found {len(found)} tran lines in {DECK.name}, expected one")
    end = max(RECORD_US, point.ramp + point.ib_delay + 20)
    return TRAN.sub(f"tran 20n {end:g}u", text)


def simulate(point, cells, work):
    """Figures of one start-up, or the reason it could not run."""
    folder = Path(work) / folder_name(point)
    corner = point.corner
    values = {"ramp": point.ramp * 1e-6, "ib_delay": point.ib_delay * 1e-6}
    try:
        header = ngspice.corner_header(corner.process, corner.temp, res=corner.res, cap=corner.cap,
                                       options=ngspice.config_options())
        text = decks.bench_deck(DECK, header, cells, crossings.corner_values(corner, values))
        ngspice.run(record_length(text, point), folder)
        figures, _ = measure.measure("startup", folder)
        return figures, None
    except (ngspice.SimulationError, decks.DeckError, measure.MeasureError) as error:
        return None, str(error)


# record

def ib_label(ib_delay):
    return "Ib with vdd" if ib_delay == 0 else f"Ib {ib_delay:g} us late"


def table_lines(results):
    lines = ["| Corner | Ib | Ramp (us) | Peak (mV) | Dip (mV) | Settle (us) |", "|---|---|---|---|---|---|"]
    for point, figures, failure in results:
        where = f"| {point.corner.name} | {ib_label(point.ib_delay)} | {point.ramp:g} |"
        if failure is not None:
            lines.append(f"{where} failed: {failure.splitlines()[0]} | | |")
        else:
            lines.append(f"{where} {figures['peak']:.1f} | {figures['dip']:.1f} | {figures['settle']:.2f} |")
    return lines


def record(results, netlists, command, picture):
    failures = sum(failure is not None for _, _, failure in results)
    text = [
        "# Start-up against the supply ramp",
        "",
        f"Made by `{command}` at {crossings.revision()}, outside CI, on the core netlist `{netlists['core']}`,",
        f"the pass device netlist `{netlists['pass_device']}` and the capacitor netlist `{netlists['comp']}`.",
        "Each point is one run of benches/startup.sp at trim code 10000 and no load, with vdd ramped from",
        "zero in the time shown and Ib ramped in the same time, with vdd or 10 us later. The record runs",
        "40 us, or 20 us past the end of Ib's ramp where that is later. The peak is the",
        "highest output. The dip is the largest fall below the highest output so far, from 100 mV until",
        f"the output first reaches 590 mV. {picture} draws the peak against the rows' {PEAK_LIMIT} mV",
        f"and the dip against {DIP_LIMIT} mV.",
        "",
        *table_lines(results),
        "",
        f"{failures} of {len(results)} points failed." if failures else "Every point ran.",
    ]
    return "\n".join(text) + "\n"


def plot(results, path):
    figure, (peak_axis, dip_axis) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    cases = dict.fromkeys((point.corner.name, point.ib_delay) for point, _, _ in results)
    for name, ib_delay in cases:
        points = [(point.ramp, figures) for point, figures, failure in results
                  if (point.corner.name, point.ib_delay) == (name, ib_delay) and failure is None]
        if not points:
            continue
        ramps = [ramp for ramp, _ in points]
        label = f"{name}, {ib_label(ib_delay)}"
        style = "-" if ib_delay == 0 else "--"
        peak_axis.semilogx(ramps, [figures["peak"] for _, figures in points], style, marker="o", label=label)
        dip_axis.semilogx(ramps, [figures["dip"] for _, figures in points], style, marker="o", label=label)
    peak_axis.axhline(PEAK_LIMIT, color="red", linewidth=0.6, linestyle=":", label="peak limit")
    limit = dip_axis.axhline(DIP_LIMIT, color="red", linewidth=0.6, linestyle=":", label="dip limit")
    ramps = sorted({point.ramp for point, _, _ in results})
    dip_axis.set_xticks(ramps, [f"{ramp:g}" for ramp in ramps])
    dip_axis.minorticks_off()
    peak_axis.set_ylabel("peak (mV)")
    dip_axis.set_ylabel("dip (mV)")
    dip_axis.set_xlabel("vdd ramp time (us)")
    peak_axis.legend(fontsize="small")
    dip_axis.legend(handles=[limit], fontsize="small", loc="upper left")
    peak_axis.set_title("Start-up against the vdd ramp time, extracted leaves")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_hot", help="the locked corner run beside tt")
    parser.add_argument("--ramps", default=",".join(f"{ramp:g}" for ramp in RAMPS),
                        help="vdd ramp times in us, with commas between them")
    parser.add_argument("--core", default=NETLISTS["core"], help="the core's extracted netlist")
    parser.add_argument("--pass-device", default=NETLISTS["pass_device"],
                        help="the pass device's extraction with its fingers merged")
    parser.add_argument("--comp", default=NETLISTS["comp"], help="the capacitors' extracted netlist")
    parser.add_argument("--work", default="build/startup_curve")
    parser.add_argument("--out", default="runs/startup_curve.md")
    parser.add_argument("--plot", default="doc/startup_curve.png")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    try:
        ramps = ramp_list(args.ramps)
        locked = {corner.name: corner for corner in crossings.locked_corners()}
        if args.corner not in locked:
            raise CurveError(f"no locked corner {args.corner} (has {', '.join(locked)})")
        corners = [locked[name] for name in dict.fromkeys(["tt", args.corner])]
        drawn = {"gigrail_pass": args.pass_device, "gigrail_comp": args.comp}
        cells = decks.leaf_netlist(args.core, drawn)
    except (CurveError, crossings.CrossingError, decks.DeckError) as error:
        print(f"startup_curve: {error}", file=sys.stderr)
        return 1

    points = sweep_points(corners, ramps)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        outcomes = list(pool.map(lambda point: simulate(point, cells, args.work), points))
    results = [(point, figures, failure) for point, (figures, failure) in zip(points, outcomes)]

    command = " ".join(["python3 tools/startup_curve.py"] + list(sys.argv[1:] if argv is None else argv))
    netlists = {"core": args.core, "pass_device": args.pass_device, "comp": args.comp}
    text = record(results, netlists, command, args.plot)
    Path(args.out).write_text(text)
    plot(results, args.plot)
    print(text)
    return 1 if any(failure is not None for _, _, failure in results) else 0


if __name__ == "__main__":
    sys.exit(main())
