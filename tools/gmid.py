#!/usr/bin/env python3
"""gm/ID sizing tables for sg13_lv_nmos and sg13_lv_pmos, per corner."""

import argparse
import concurrent.futures
import csv
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "gmid"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 85),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 85),
    "sf_hot": ("sf", 85),
    "fs_hot": ("fs", 85),
}
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1, 2, 4, 8, 16)
DRAIN_VOLTAGES = (0.1, 0.2, 0.3, 0.6)
BODY_VOLTAGES = (0, 0.2)
WIDTH = 10.0
GATE_STEP = 0.005
GATE_STOP = 1.2
GATE_POINTS = int(round(GATE_STOP / GATE_STEP)) + 1
COLUMNS = ("l_um", "vds", "vsb", "vgs", "id_per_w", "gm_id", "gm_ro", "vth", "vdsat", "ic")
QUANTITIES = ("ids", "gm", "gds", "vth", "vdss")
SUMMARY_LENGTHS = (0.13, 1, 4)
SUMMARY_GM_ID = 15.0


class TableError(ValueError):
    pass


def device_name(device):
    if device in DEVICES.values():
        return device
    if device in DEVICES:
        return DEVICES[device]
    raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")


def table_path(device, corner, folder=OUTPUT):
    return Path(folder) / f"{device_name(device)}_{corner}.csv"


# EKV inversion coefficient

def inversion_coefficient(gm_id, n_ut):
    ratio = np.asarray(gm_id, dtype=float) * n_ut
    return np.clip(((2.0 / ratio - 1.0) ** 2 - 1.0) / 4.0, 0.0, None)


# Model sections

def check_section(process):
    library = ngspice.models_dir() / "cornerMOSlv.lib"
    wanted = f"mos_{process}".lower()
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == wanted:
            return
    raise ngspice.SimulationError(f"cornerMOSlv.lib has no section {wanted}")


def model_inputs():
    models = ngspice.models_dir()
    files = [models / "cornerMOSlv.lib", models / "sg13g2_moslv_mod.lib", models / "sg13g2_moslv_parm.lib",
             models.parent / "osdi" / "psp103.osdi"]
    return files + [Path(__file__).resolve(), Path(ngspice.__file__).resolve()]


def up_to_date(path):
    if not path.is_file():
        return False
    built = path.stat().st_mtime
    return all(built > source.stat().st_mtime for source in model_inputs() if source.exists())


# Simulation

def probe(device, index, quantity):
    name = device_name(device)
    return f"@n.xm{index}.n{name}[{quantity}]"


def sweep_file(vds, vsb):
    return f"sweep_{vds:g}_{vsb:g}.txt"


def deck(device, process, temp, lengths):
    name = device_name(device)
    # PMOS keeps its source at ground and takes every other node negative
    sign = 1 if name.endswith("nmos") else -1
    lines = [f"gm/ID sweep {name} mos_{process} {temp} C", ngspice.corner_header(process, temp)]
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 b {name} w={WIDTH:g}u l={length:g}u ng=1")
    lines += ["vd d 0 0", "vg g 0 0", "vb b 0 0", ".control"]

    probes = [probe(device, index, quantity) for index in range(len(lengths)) for quantity in QUANTITIES]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9", "save " + " ".join(probes)]
    for vds in DRAIN_VOLTAGES:
        for vsb in BODY_VOLTAGES:
            lines += [
                f"alter vd dc = {sign * vds:g}",
                f"alter vb dc = {-sign * vsb:g}",
                f"dc vg 0 {sign * GATE_STOP:g} {sign * GATE_STEP:g}",
                f"wrdata {sweep_file(vds, vsb)} " + " ".join(probes),
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, device, lengths):
    """Gate voltage and one array per (length, quantity) from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path} was not written")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ngspice.SimulationError(f"{path}: {error}") from error
    if data.shape != (GATE_POINTS, len(header)):
        raise ngspice.SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values, "
                                      f"expected {GATE_POINTS} of {len(header)}")
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path}: values that are not numbers")
    gate = np.abs(data[:, 0])
    if not np.allclose(gate, np.arange(GATE_POINTS) * GATE_STEP, atol=1e-9):
        raise ngspice.SimulationError(f"{path}: gate sweep is not 0..{GATE_STOP} V")

    found = {}
    for index, length in enumerate(lengths):
        for quantity in QUANTITIES:
            name = probe(device, index, quantity)
            if name not in header:
                raise ngspice.SimulationError(f"{path}: no column {name}")
            found[length, quantity] = data[:, header.index(name)]
    return gate, found


def peak_index(gm_id):
    """Start of the run of falling gm/ID that ends at the top of the sweep."""
    index = len(gm_id) - 1
    while index > 0 and gm_id[index - 1] > gm_id[index]:
        index -= 1
    return index


def derive(length, vds, vsb, vgs, ids, gm, gds, vth, vdss):
    """Table rows for one gate sweep, per um of width."""
    current = np.abs(ids)
    gm_id = np.abs(gm) / current

    # Near vgs = 0 the channel current of a cold PMOS falls below the gate-drain tunneling
    # current, and the model's gm (which includes that term) gives gm/ID of several hundred 1/V.
    # So n*U_T comes from the peak of the falling branch, and IC is held at 0 below that peak.
    peak = peak_index(gm_id)
    n_ut = 1.0 / gm_id[peak]
    rows = np.empty((len(vgs), len(COLUMNS)))
    rows[:, 0] = length
    rows[:, 1] = vds
    rows[:, 2] = vsb
    rows[:, 3] = vgs
    rows[:, 4] = current / WIDTH
    rows[:, 5] = gm_id
    rows[:, 6] = np.abs(gm) / np.abs(gds)
    rows[:, 7] = np.abs(vth)
    rows[:, 8] = np.abs(vdss)
    rows[:, 9] = inversion_coefficient(gm_id, n_ut)
    rows[:peak, 9] = 0.0
    return rows


def simulate(device, process, temp, work, lengths=LENGTHS):
    check_section(process)
    work = Path(work)
    for old in work.glob("sweep_*.txt"):
        old.unlink()
    ngspice.run(deck(device, process, temp, lengths), work, name="gmid")

    sweeps = {(vds, vsb): read_sweep(work / sweep_file(vds, vsb), device, lengths)
              for vds in DRAIN_VOLTAGES for vsb in BODY_VOLTAGES}
    blocks = []
    for length in lengths:
        for (vds, vsb), (vgs, found) in sweeps.items():
            values = [found[length, quantity] for quantity in QUANTITIES]
            blocks.append(derive(length, vds, vsb, vgs, *values))
    return np.vstack(blocks)


# Tables

def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    with partial.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.7g}" for value in row])
    partial.replace(path)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}, run `gmid.py build` first")
    with path.open() as handle:
        header = handle.readline().strip().split(",")
        if tuple(header) != COLUMNS:
            raise TableError(f"{path}: columns {header}, expected {list(COLUMNS)}")
        try:
            rows = np.loadtxt(handle, delimiter=",", ndmin=2)
        except ValueError as error:
            raise TableError(f"{path}: {error}") from error
    if rows.shape[0] == 0 or rows.shape[1] != len(COLUMNS) or not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: empty or unreadable")
    return rows


def build_table(device, corner, folder=OUTPUT, lengths=LENGTHS, force=False):
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}")
    path = table_path(device, corner, folder)
    if not force and up_to_date(path):
        return path, None
    process, temp = CORNERS[corner]
    start = time.monotonic()
    rows = simulate(device, process, temp, Path(folder) / "work" / path.stem, lengths)
    write_table(rows, path)
    return path, time.monotonic() - start


def build(devices, corners, folder=OUTPUT, force=False):
    jobs = [(device, corner) for device in devices for corner in corners]
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(build_table, device, corner, folder, LENGTHS, force): (device, corner)
                   for device, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            device, corner = futures[future]
            try:
                path, seconds = future.result()
            except (ngspice.SimulationError, TableError) as error:
                failed.append(f"{device_name(device)} {corner}: {error}")
                continue
            state = "up to date" if seconds is None else f"{seconds:.1f} s"
            print(f"{path.name}: {state}", flush=True)
    if failed:
        raise ngspice.SimulationError("\n".join(failed))


# Lookup

def select(rows, length, vds, vsb):
    picked = rows[np.isclose(rows[:, 0], length, atol=1e-6)
                  & np.isclose(rows[:, 1], vds, atol=1e-6)
                  & np.isclose(rows[:, 2], vsb, atol=1e-6)]
    if len(picked) == 0:
        def swept(column):
            return ", ".join(f"{value:g}" for value in np.unique(rows[:, column]))
        raise TableError(f"no sweep at l = {length:g} um, vds = {vds:g} V, vsb = {vsb:g} V "
                         f"(l: {swept(0)}; vds: {swept(1)}; vsb: {swept(2)})")
    return picked[np.argsort(picked[:, 3])]


def falling_branch(sweep):
    return sweep[peak_index(sweep[:, 5]):]


def interpolate(sweep, column, target, name):
    values = sweep[:, column]
    if np.any(np.diff(values) <= 0):
        raise TableError(f"{name} does not rise monotonically along this sweep")
    if not values[0] <= target <= values[-1]:
        raise TableError(f"{name} = {target:g} is outside the table ({values[0]:.6g} .. {values[-1]:.6g})")
    return {key: float(np.interp(target, values, sweep[:, index])) for index, key in enumerate(COLUMNS)}


def lookup(rows, length, vds, vsb, gm_id=None, vgs=None, id_per_w=None):
    given = [value is not None for value in (gm_id, vgs, id_per_w)]
    if sum(given) != 1:
        raise TableError("give exactly one of gm_id, vgs, id_per_w")
    sweep = select(rows, length, vds, vsb)
    if gm_id is not None:
        # np.interp wants rising x, so the falling branch is read backwards
        return interpolate(falling_branch(sweep)[::-1], 5, gm_id, "gm_id")
    if vgs is not None:
        return interpolate(sweep, 3, vgs, "vgs")
    return interpolate(sweep, 4, id_per_w, "id_per_w")


# Summary

def summary(folder=OUTPUT):
    lines = []
    for device in DEVICES.values():
        lines.append(f"{device}, vds = 0.3 V, vsb = 0, id_per_w in uA/um at gm_id = {SUMMARY_GM_ID:g}")
        heading = [f"{'corner':8}"]
        for length in SUMMARY_LENGTHS:
            heading.append(f" | {'L=' + format(length, 'g'):<7}{'vth':>4} {'gm_id_max':>10} {'id_per_w':>9}")
        lines.append("".join(heading))
        for corner in CORNERS:
            rows = read_table(table_path(device, corner, folder))
            cells = [f"{corner:8}"]
            for length in SUMMARY_LENGTHS:
                branch = falling_branch(select(rows, length, 0.3, 0))
                peak = branch[0, 5]
                if peak >= SUMMARY_GM_ID:
                    point = lookup(rows, length, 0.3, 0, gm_id=SUMMARY_GM_ID)
                    cells.append(f" | {point['vth']:11.3f} {peak:10.1f} {point['id_per_w'] * 1e6:9.3g}")
                else:
                    cells.append(f" | {branch[0, 7]:11.3f} {peak:10.1f} {'-':>9}")
            lines.append("".join(cells))
        lines.append("")
    return "\n".join(lines)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", type=Path, default=OUTPUT, help="table folder (default build/gmid)")
    commands = parser.add_subparsers(dest="command", required=True)

    build_command = commands.add_parser("build", help="simulate and write the tables")
    build_command.add_argument("--corner", choices=list(CORNERS))
    build_command.add_argument("--device", choices=list(DEVICES))
    build_command.add_argument("--force", action="store_true", help="rebuild tables that are up to date")

    lookup_command = commands.add_parser("lookup", help="interpolate one bias point")
    lookup_command.add_argument("--device", required=True)
    lookup_command.add_argument("--corner", choices=list(CORNERS), default="tt")
    lookup_command.add_argument("--l", type=float, required=True, help="channel length in um")
    lookup_command.add_argument("--vds", type=float, required=True)
    lookup_command.add_argument("--vsb", type=float, default=0.0)
    target = lookup_command.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-id", type=float)
    target.add_argument("--vgs", type=float)
    target.add_argument("--id-per-w", type=float, help="A per um of width")

    commands.add_parser("summary", help="threshold and current density per corner")

    options = parser.parse_args(argv)
    try:
        if options.command == "build":
            devices = [options.device] if options.device else list(DEVICES)
            corners = [options.corner] if options.corner else list(CORNERS)
            build(devices, corners, options.tables, options.force)
        elif options.command == "lookup":
            rows = read_table(table_path(options.device, options.corner, options.tables))
            point = lookup(rows, options.l, options.vds, options.vsb,
                           gm_id=options.gm_id, vgs=options.vgs, id_per_w=options.id_per_w)
            for name in ("vgs", "id_per_w", "gm_id", "gm_ro", "vth", "vdsat", "ic"):
                print(f"{name} = {point[name]:.6g}")
        else:
            print(summary(options.tables), end="")
    except (ngspice.SimulationError, TableError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
