#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of process, supply, temperature and passives."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import ngspice  # noqa: E402

ROOT = decks.ROOT
CONFIG = ROOT / "signoff/gigrail.toml"
MAX_WORKERS = 3

Crossing = namedtuple("Crossing", "name process vdd temp res cap")
Run = namedtuple("Run", "bench values mismatch", defaults=(False,))
Row = namedtuple("Row", "name bench figure low high unit at corners samples")

# Slow transistors take wcs passives and fast ones bcs, as the locked corners do, except in the
# last two, where the passives are skewed against the transistors. fs keeps fs_hot's bcs
# resistors and wcs capacitors.
CROSSINGS = [
    Crossing("ss_1.08V_cold", "ss", 1.08, -40, "wcs", "wcs"),
    Crossing("ss_1.32V_cold", "ss", 1.32, -40, "wcs", "wcs"),
    Crossing("ff_1.08V_hot", "ff", 1.08, 85, "bcs", "bcs"),
    Crossing("sf_1.08V_cold", "sf", 1.08, -40, "wcs", "wcs"),
    Crossing("sf_1.08V_hot", "sf", 1.08, 85, "wcs", "wcs"),
    Crossing("fs_1.08V_cold", "fs", 1.08, -40, "bcs", "wcs"),
    Crossing("fs_1.08V_hot", "fs", 1.08, 85, "bcs", "wcs"),
    Crossing("ss_bcs_1.08V_hot", "ss", 1.08, 85, "bcs", "bcs"),
    Crossing("ff_wcs_1.32V_hot", "ff", 1.32, 85, "wcs", "wcs"),
]

# The trim sample is trimmed at the production test's 27 C and 1.2 V, as its rows are.
TRIM_SETTING = {"temp": 27, "vdd": 1.2}
TRIM_SEED = 1

RUNS = [
    Run("op", {}),
    Run("dropout", {}),
    Run("loop", {"iload": 0.0}),
    Run("loop", {"iload": 5e-3}),
    Run("startup", {"ib_delay": 0.0}),
    Run("startup", {"ib_delay": 1e-5}),
    Run("trim", {}, mismatch=True),
]

TYPICAL_ONLY = "typical only"


class CrossingError(RuntimeError):
    pass


# rows and their limits

def load_config(path=CONFIG):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        with open(ROOT / config["include"], "rb") as handle:
            locked = tomllib.load(handle)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    rows = [row_of(spec) for spec in locked.get("spec", []) + config.get("spec", [])]
    return benches, rows


def locked_corners(path=CONFIG):
    """The corners of the locked limits file, as crossings."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    try:
        with open(ROOT / config["include"], "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        return [Crossing(corner["name"], corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"),
                         corner.get("cap", "typ")) for corner in corners]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the locked corners: {error}") from error


def row_of(spec):
    try:
        bench, figure = spec["figure"].split(".")
    except (KeyError, ValueError) as error:
        raise CrossingError(f"row {spec.get('name')}: no figure of the form BENCH.NAME") from error
    if "min" not in spec and "max" not in spec:
        raise CrossingError(f"row {spec['name']}: no limit")
    at = {name: value if isinstance(value, list) else [value] for name, value in spec.get("at", {}).items()}
    return Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""), at,
               spec.get("corners"), spec.get("samples", 0))


def applies(row, run):
    """A row reads a run when it names the run's bench and its `at` allows the run's settings.

    A setting the row's `at` does not name must be the bench's default, so a row at codes 0 and
    31 never reads a mid-scale run. Rows held at the production test's temperature and supply
    read only the trim sample, which is run there. Rows over mismatch read only mismatch runs,
    and the others only nominal ones.
    """
    if row.bench != run.bench or bool(row.samples) != run.mismatch:
        return False
    for name, allowed in row.at.items():
        if name in TRIM_SETTING and run.bench == "trim":
            if not any(math.isclose(TRIM_SETTING[name], value) for value in allowed):
                return False
            continue
        if name not in run.values:
            return False
        if not any(math.isclose(run.values[name], value, abs_tol=1e-15) for value in allowed):
            return False
    return all(name in row.at for name in run.values)


def judge(row, values):
    """(worst value, met) of the values a run printed under the row's figure; worst is the one
    farthest past or nearest to a limit."""
    if not values:
        raise CrossingError(f"row {row.name}: the run printed no {row.figure}")
    for value in values:
        if not math.isfinite(value):
            raise CrossingError(f"row {row.name}: {row.figure} is {value}")

    def slack(value):
        margins = []
        if row.low is not None:
            margins.append(value - row.low)
        if row.high is not None:
            margins.append(row.high - value)
        return min(margins)

    worst = min(values, key=slack)
    return worst, slack(worst) >= 0


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return ", ".join(parts)


# one run

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figure_lists(text):
    """Every value printed as `name = number`, in order, under its name; a garbled number raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise CrossingError(f"unreadable figure: {line.strip()}") from error
        found.setdefault(match.group(1), []).append(value)
    return found


def corner_values(crossing, values):
    return {"vdd": crossing.vdd, "vdig": crossing.vdd, **values}


def run_deck(bench, crossing, values, work, cells):
    deck = ROOT / bench["deck"]
    header = ngspice.corner_header(crossing.process, crossing.temp, res=crossing.res, cap=crossing.cap,
                                   options=ngspice.config_options())
    text = decks.bench_deck(deck, header, cells, corner_values(crossing, values))
    log = ngspice.run(text, work)
    found = figure_lists(log)
    if "post" in bench:
        done = subprocess.run(bench["post"].split(), cwd=ROOT, capture_output=True, text=True, timeout=300,
                              env=dict(os.environ, SIGNOFF_DIR=str(work)))
        (Path(work) / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise CrossingError(f"{bench['post']}: {(done.stderr or done.stdout).strip()}")
        for name, listed in figure_lists(done.stdout).items():
            found.setdefault(name, []).extend(listed)
    return found


def run_command(bench, crossing, work, cells):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd, temp = TRIM_SETTING["vdd"], TRIM_SETTING["temp"]
    header = ngspice.corner_header(crossing.process, temp, res=crossing.res, cap=crossing.cap,
                                   mismatch=True, seed=TRIM_SEED, options=ngspice.config_options())
    (work / "header.spice").write_text(header + f".param vdd={vdd:g}\n.param vdig={vdd:g}\n")
    (work / "netlist.spice").write_text(cells)
    env = dict(os.environ, SIGNOFF_HEADER=str(work / "header.spice"), SIGNOFF_NETLIST=str(work / "netlist.spice"),
               SIGNOFF_DIR=str(work), SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_VDIG=f"{vdd:g}",
               SIGNOFF_SEED=str(TRIM_SEED), SIGNOFF_CORNER=crossing.name, SIGNOFF_PROCESS=crossing.process)
    done = subprocess.run(bench["command"].split(), cwd=ROOT, capture_output=True, text=True, timeout=900, env=env)
    (work / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossingError(f"{bench['command']}: {(done.stderr or done.stdout).strip()}")
    return figure_lists(done.stdout)


def folder_name(run):
    settings = "".join(f"_{name}_{value:g}" for name, value in run.values.items())
    return run.bench + settings


def simulate(crossing, run, benches, cells, work):
    """Figures of one run, or the reason it could not run."""
    bench = benches.get(run.bench)
    folder = Path(work) / crossing.name / folder_name(run)
    try:
        if bench is None:
            raise CrossingError(f"{CONFIG.name} has no bench {run.bench}")
        if "deck" in bench:
            return run_deck(bench, crossing, run.values, folder, cells), None
        return run_command(bench, crossing, folder, cells), None
    except (CrossingError, ngspice.SimulationError, decks.DeckError, subprocess.TimeoutExpired) as error:
        return None, str(error)


# the record

def table_lines(results, rows):
    lines = ["| Corner | Bench | Row | Limit | Result | Unit | Status |", "|---|---|---|---|---|---|---|"]
    misses = []
    for crossing, run, found, failure in results:
        where = f"{run.bench}" + "".join(f", {name} {value:g}" for name, value in run.values.items())
        if failure is not None:
            lines.append(f"| {crossing.name} | {where} | | | | | failed to run: {failure.splitlines()[0]} |")
            misses.append((crossing.name, where, "failed to run"))
            continue
        for row in rows:
            if not applies(row, run):
                continue
            if row.corners == ["tt"]:
                values = found.get(row.figure, [])
                shown = ", ".join(f"{value:.4g}" for value in values)
                lines.append(f"| {crossing.name} | {where} | {row.name} | {limit_text(row)} | {shown} | "
                             f"{row.unit} | {TYPICAL_ONLY} |")
                continue
            try:
                worst, met = judge(row, found.get(row.figure, []))
            except CrossingError as error:
                lines.append(f"| {crossing.name} | {where} | {row.name} | {limit_text(row)} | | {row.unit} | "
                             f"failed: {error} |")
                misses.append((crossing.name, where, row.name))
                continue
            lines.append(f"| {crossing.name} | {where} | {row.name} | {limit_text(row)} | {worst:.5g} | "
                         f"{row.unit} | {'met' if met else 'missed'} |")
            if not met:
                misses.append((crossing.name, where, row.name))
    return lines, misses


def revision():
    """The checkout's commit, and whether the work tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                timeout=30, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def record(results, rows, netlist, command):
    lines, misses = table_lines(results, rows)
    text = [
        "# Crossings",
        "",
        f"Made by `{command}` at {revision()}, on the {netlist}, outside CI. Each block's shortest bench",
        "runs at every corner below with the transistor, resistor and capacitor corners shown, at trim",
        f"code 10000. The trim sample is one mismatch draw (seed {TRIM_SEED}) trimmed at 27 C and 1.2 V at",
        "the corner's process and passives. A row's limit is that of the sign-off row of the same name,",
        "and the worst value the run printed is shown. Rows that hold at the typical corner alone are",
        "printed without a verdict.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | rhigh | cmim |",
        "|---|---|---|---|---|---|",
    ]
    for crossing in dict.fromkeys(result[0] for result in results):
        text.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | "
                    f"{crossing.res} | {crossing.cap} |")
    text += ["", *lines, ""]
    if misses:
        text.append(f"{len(misses)} missed or failed:")
        text.append("")
        text += [f"- {name}, {where}: {row}" for name, where, row in misses]
    else:
        text.append("Every row was met.")
    return "\n".join(text) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="runs/crossings.md")
    parser.add_argument("--work", default="build/crossings")
    parser.add_argument("--core", help="a netlist of gigrail_core (an extraction) in place of its schematic")
    parser.add_argument("--pass-device", help="a netlist of gigrail_pass (an extraction) in place of its schematic")
    parser.add_argument("--comp", help="a netlist of gigrail_comp (an extraction) in place of its schematic")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--only", help="crossings to run, with commas between names")
    parser.add_argument("--locked", action="store_true", help="the locked corners in place of the crossings")
    parser.add_argument("--benches", help="benches to run, with commas between names")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 to {MAX_WORKERS}")

    try:
        crossings = locked_corners() if args.locked else CROSSINGS
        benches, rows = load_config()
        drawn = {"gigrail_pass": args.pass_device, "gigrail_comp": args.comp}
        cells = decks.leaf_netlist(args.core, drawn)
    except (CrossingError, decks.DeckError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if args.only:
        names = args.only.split(",")
        unknown = sorted(set(names) - {crossing.name for crossing in crossings})
        if unknown:
            parser.error("no crossing " + ", ".join(unknown))
        crossings = [crossing for crossing in crossings if crossing.name in names]
    runs = RUNS
    if args.benches:
        names = args.benches.split(",")
        unknown = sorted(set(names) - {run.bench for run in RUNS})
        if unknown:
            parser.error("no bench " + ", ".join(unknown) + " among the crossings' runs")
        runs = [run for run in RUNS if run.bench in names]
    netlist = ", ".join([f"core netlist {args.core}" if args.core else "schematic core",
                         f"pass device netlist {args.pass_device}" if args.pass_device else "schematic pass device",
                         f"capacitor netlist {args.comp}" if args.comp else "schematic capacitors"])

    jobs = [(crossing, run) for crossing in crossings for run in runs]
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        outcomes = list(pool.map(lambda job: simulate(*job, benches, cells, args.work), jobs))
    results = [(crossing, run, found, failure) for (crossing, run), (found, failure) in zip(jobs, outcomes)]

    command = " ".join(["python3 tools/crossings.py"] + list(sys.argv[1:] if argv is None else argv))
    text, misses = record(results, rows, netlist, command)
    Path(args.out).write_text(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
