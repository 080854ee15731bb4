#!/usr/bin/env python3
"""The logic command bench: the trim register's self-checking Icarus bench, with the output model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gigrail_trim_reg.sv"
MODEL = ROOT / "model" / "gigrail_model.sv"
BENCH = ROOT / "tb" / "gigrail_trim_reg_tb.sv"
FIT_FOLDER = ROOT / "model"
WORK = ROOT / "build" / "logic"
TOP = "gigrail_trim_reg_tb"
FIGURES = ("failures", "unknown_after_reset")

# The whole bench runs in well under a second; a minute means it hangs.
TIMEOUT = 60

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")


class LogicError(RuntimeError):
    pass


def parse(text):
    found = {name: [] for name in FIGURES}
    for line in text.splitlines():
        match = LINE.fullmatch(line)
        if match and match[1] in found:
            found[match[1]].append(match[2].strip())

    figures = {}
    for name, values in found.items():
        if not values:
            raise LogicError(f"the bench printed no '{name} = N' line")
        if len(values) > 1:
            raise LogicError(f"the bench printed {name} {len(values)} times: {', '.join(values)}")
        if not re.fullmatch(r"\d+", values[0]):
            raise LogicError(f"{name} is not a count: {values[0]!r}")
        figures[name] = int(values[0])
    return figures


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} is not on PATH")
    return path


def execute(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        output = error.stdout or b""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise LogicError(f"{Path(command[0]).name} ran past {TIMEOUT} s; see {log}") from None
    log.write_text(done.stdout)
    if done.returncode:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}; see {log}")
    return done.stdout


def run(work, rtl=RTL, model=MODEL, bench=BENCH, fit_folder=FIT_FOLDER):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    sources = [Path(path).resolve() for path in (rtl, model, bench)]
    fit = Path(fit_folder).resolve() / "gigrail_fit_tt.svh"
    for path in (*sources, fit):
        if not path.is_file():
            raise LogicError(f"{path} is missing")

    # compile
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    execute([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(fit.parent), "-s", TOP,
             "-o", str(image), *map(str, sources)], work / "iverilog.log", work)

    # simulate
    return parse(execute([vvp, "-n", str(image)], work / "vvp.log", work))


def work_folder(given):
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return Path(given) if given else WORK


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="work folder when $SIGNOFF_DIR is not set (default build/logic)")
    parser.add_argument("--rtl", default=RTL, help="trim register source")
    parser.add_argument("--model", default=MODEL, help="output model source")
    parser.add_argument("--bench", default=BENCH, help="bench source, top module " + TOP)
    parser.add_argument("--fit", default=FIT_FOLDER, help="folder that holds gigrail_fit_tt.svh")
    args = parser.parse_args(argv)

    work = work_folder(args.work)
    try:
        figures = run(work, args.rtl, args.model, args.bench, args.fit)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    if any(figures.values()):
        print(f"logic: the bench's messages are in {Path(work).resolve() / 'vvp.log'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
