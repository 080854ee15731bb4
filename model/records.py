#!/usr/bin/env python3
"""Records too long for CI, on the fitted model: trim transfer, supply rejection and output impedance."""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import crossings  # noqa: E402
import decks  # noqa: E402
import fit  # noqa: E402
import ngspice  # noqa: E402

CODES = range(32)
LOADS = (0.0, 5e-4, 5e-3)
AC_SWEEP = "dec 20 100 1G"
MARKS = (1e3, 1e5, 1e6, 1e7)
SVH = ROOT / "model/gigrail_fit_tt.svh"


class RecordError(RuntimeError):
    pass


def corner_files(corner, core, drawn, work):
    """Header and leaf netlist of one locked corner, written into work."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    header = ngspice.corner_header(corner.process, corner.temp, res=corner.res, cap=corner.cap,
                                   options=ngspice.config_options())
    header += f".param vdd={corner.vdd:g}\n.param vdig={corner.vdd:g}\n"
    (work / "header.spice").write_text(header)
    (work / "cells.spice").write_text(decks.leaf_netlist(core, drawn))
    return work / "header.spice", work / "cells.spice"


def model_header(corner):
    """The model needs no kit models: only the temperature and the supply levels."""
    return f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n.param vdig={corner.vdd:g}\n"


def deck(title, corner, params, values, control, extra=()):
    # The harness sets its own defaults, so the values come again after it, as in a bench deck.
    text = "\n".join([
        f"* {title}",
        model_header(corner).rstrip("\n"),
        decks.parameters(values).rstrip("\n"),
        decks.expand(decks.TOP).rstrip("\n"),
        decks.bench_lines().rstrip("\n"),
        *extra,
        decks.parameters(values).rstrip("\n"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        *control,
        ".endc",
        ".end",
    ]) + "\n"
    return bench.swap_macro(text, params)


def trim_transfer(corner, params, work, osdi):
    """vout at every code, at no load and full load."""
    table = []
    for code in CODES:
        row = [code]
        for iload in (LOADS[0], LOADS[-1]):
            text = deck("gigrail model: trim transfer", corner, params, {"code": code, "iload": iload},
                        ["op", "let vout = v(out)", "print vout"])
            figures = ngspice.figures(bench.run_model(text, work, osdi, f"trim_{code:02d}_{iload * 1e3:g}mA"))
            if "vout" not in figures:
                raise RecordError(f"no vout at code {code}, {iload * 1e3:g} mA")
            row.append(figures["vout"])
        table.append(row)
    return np.array(table)


def frequency_records(corner, params, work, osdi):
    """Supply rejection and output impedance against frequency at 0, 0.5 and 5 mA."""
    curves = {}
    for iload in LOADS:
        name = f"{iload * 1e3:g}mA"
        text = deck("gigrail model: supply rejection", corner, params, {"iload": iload},
                    [f"ac {AC_SWEEP}", "let psrr = -db(v(out))", "wrdata psrr.txt psrr"])
        bench.run_model(text, work, osdi, f"psrr_{name}")
        freq, psrr = fit.read_table(Path(work) / "psrr.txt", 2).T
        # the supply's ac 1 is the supply rejection's input, so the probe runs with it off
        text = deck("gigrail model: output impedance", corner, params, {"iload": iload},
                    ["alter @Vdd[acmag] = 0", f"ac {AC_SWEEP}", "let zout = mag(v(out))",
                     "wrdata zout.txt zout"], extra=["Iprobe 0 out dc 0 ac 1"])
        bench.run_model(text, work, osdi, f"zout_{name}")
        freq_z, zout = fit.read_table(Path(work) / "zout.txt", 2).T
        if len(freq) != len(freq_z) or not np.allclose(freq, freq_z):
            raise RecordError("the supply rejection and output impedance sweeps differ in frequency")
        curves[name] = np.column_stack([freq, psrr, zout])
    return curves


def one_corner(corner, core, drawn, work):
    work = Path(work) / corner.name
    header, cells = corner_files(corner, core, drawn, work / "fit")
    params, extra = fit.fit_corner(header, cells, work / "fit", corner.vdd, corner.vdd, corner.temp)
    osdi = bench.compile_model(work / "model")
    trim = trim_transfer(corner, params, work / "model", osdi)
    curves = frequency_records(corner, params, work / "model", osdi)
    np.savetxt(work / "trim.csv", trim, delimiter=",", header="code,vout_0mA,vout_5mA", comments="")
    for name, curve in curves.items():
        np.savetxt(work / f"frequency_{name}.csv", curve, delimiter=",", header="freq,psrr_db,zout_ohm",
                   comments="")
    (work / "fit.json").write_text(json.dumps({"params": params, "extra": extra}, indent=1) + "\n")
    return {"params": params, "extra": extra, "trim": trim, "curves": curves}


# ---- The record ----

def trim_summary(trim):
    """Range, mean step, carry step and the smallest and largest step of the 0/5 mA mean."""
    mean = (trim[:, 1] + trim[:, 2]) / 2
    steps = np.diff(mean)
    return {"low": mean[0], "reset": mean[16], "high": mean[-1], "step": steps.mean(), "carry": steps[15],
            "least": steps.min(), "most": steps.max()}


def at(curve, freq):
    return float(np.interp(np.log10(freq), np.log10(curve[:, 0]), curve[:, 1])), \
        float(np.interp(np.log10(freq), np.log10(curve[:, 0]), curve[:, 2]))


def revision():
    try:
        done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True)
        # the record and the defines that this script writes do not count
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!runs/model_records.md", ":!model/gigrail_fit_tt.svh"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the revision: {error}") from error
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def leaves_used(drawn):
    """How the record names the pass device and the capacitors it was fitted on."""
    words = {"gigrail_pass": "pass device", "gigrail_comp": "capacitors"}
    extracted = [f"the {words[name]} from `{drawn[name]}`" for name in words if drawn.get(name)]
    schematic = [f"the schematic {words[name]}" for name in words if not drawn.get(name)]
    return " and ".join(extracted + schematic)


def record(results, core, drawn, command):
    names = list(results)
    lines = [
        "# Long records on the fitted model",
        "",
        f"Command: `{command}`, at {revision()}, with the core from `{core}`. Every figure here comes",
        "from the Verilog-A model, fitted at each corner from block runs of the extracted core and",
        f"{leaves_used(drawn)}.",
        "",
        "## Fitted parameters",
        "",
        "| parameter | unit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for name, (scale, unit) in fit.UNITS.items():
        lines.append(f"| {name} | {unit} | " + " | ".join(f"{results[c]['params'][name] * scale:.4g}"
                                                         for c in names) + " |")
    lines += ["", "## Trim transfer", "",
              "Each code's output is the mean of its 0 and 5 mA operating points (32 codes).", "",
              "| corner | code 00000 (mV) | code 10000 (mV) | code 11111 (mV) | mean step (mV) | "
              "carry 01111 to 10000 (mV) | least step (mV) | largest step (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for name in names:
        s = trim_summary(results[name]["trim"])
        lines.append(f"| {name} | {s['low'] * 1e3:.2f} | {s['reset'] * 1e3:.2f} | {s['high'] * 1e3:.2f} | "
                     f"{s['step'] * 1e3:.3f} | {s['carry'] * 1e3:.3f} | {s['least'] * 1e3:.3f} | "
                     f"{s['most'] * 1e3:.3f} |")
    lines += ["", "## Supply rejection and output impedance", "",
              "| corner | load | " + " | ".join(f"PSRR {f:g} Hz (dB)" for f in MARKS) + " | "
              + " | ".join(f"Zout {f:g} Hz (ohm)" for f in MARKS) + " |",
              "|---|---|" + "---|" * (2 * len(MARKS))]
    for name in names:
        for load, curve in results[name]["curves"].items():
            values = [at(curve, f) for f in MARKS]
            lines.append(f"| {name} | {load} | " + " | ".join(f"{p:.1f}" for p, _ in values) + " | "
                         + " | ".join(f"{z:.3g}" for _, z in values) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", type=Path, required=True, help="the core's extracted netlist")
    parser.add_argument("--pass-device", type=Path, help="the pass device's extracted netlist, once it is drawn")
    parser.add_argument("--comp", type=Path, help="the capacitors' extracted netlist, once they are drawn")
    parser.add_argument("--work", type=Path, default=ROOT / "build/records")
    parser.add_argument("--out", type=Path, default=ROOT / "runs/model_records.md")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    drawn = {"gigrail_pass": args.pass_device, "gigrail_comp": args.comp}
    command = " ".join(["python3 model/records.py --core", str(args.core)]
                       + [f"{flag} {path}" for flag, path in (("--pass-device", args.pass_device),
                                                               ("--comp", args.comp)) if path])
    try:
        corners = crossings.locked_corners()
        with ThreadPoolExecutor(max_workers=min(args.workers, 5)) as pool:
            done = list(pool.map(lambda corner: one_corner(corner, args.core, drawn, args.work), corners))
        results = {corner.name: result for corner, result in zip(corners, done)}
        text = record(results, args.core, drawn, command)
    except (fit.FitError, bench.BenchError, RecordError, ngspice.SimulationError, decks.DeckError,
            crossings.CrossingError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    SVH.write_text(fit.svh(results["tt"]["params"], "model/records.py (make records) from the tt fit"))
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
