#!/usr/bin/env python3
"""Production trim of the Gigrail output, and its command bench on the transistor netlist."""

import argparse
import math
import os
import sys
import time
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import ngspice  # noqa: E402

TARGET = 0.6
NOMINAL_STEP = 1.25e-3  # design step per code; the schematic gives 1.24 to 1.36 mV at 27 C
NO_TRIM = 16
LOWEST, HIGHEST = 0, 31
LIGHT, FULL = 0.0, 5e-3
MIDDLE = 5e-4
MAX_READS = 8
MAX_RESIDUE = 2e-3

# Residues are compared in whole nanovolts, so float noise between two equally good codes
# never overrides the rule that the code nearer 16 wins.
RESOLUTION = 1e-9

Read = namedtuple("Read", "code iload vout")


class TrimError(RuntimeError):
    """The search could not finish; result holds what it had found, when it got that far."""

    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


@dataclass
class Result:
    code: int
    mean: float
    light: float
    full: float
    load_change: float
    reads: list

    @property
    def residue(self):
        return self.mean - TARGET


# No output of a 1.32 V macro can read above the top bound. A read below the bottom one is a
# false operating point (one read settled at 93 uV), since the trim reaches only 20 mV either
# way from an untrimmed output within 580..620 mV.
PLAUSIBLE = (0.3, 1.5)


def binary(code):
    return format(code, "05b")


def quantized(residue):
    return round(abs(residue) / RESOLUTION)


def checked(value, code, iload):
    where = f"code {code} at {iload * 1e3:g} mA"
    if value is None:
        raise TrimError(f"no read for {where}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"read for {where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"read for {where} is {value}")
    low, high = PLAUSIBLE
    if not low < value < high:
        raise TrimError(f"read for {where} is {value:.6g} V, outside {low:g}..{high:g} V: a broken read")
    return float(value)


def guarded(read, code, iload):
    """One read, checked; any failure of the reader becomes a TrimError."""
    try:
        value = read(code, iload)
    except TrimError:
        raise
    except Exception as error:
        raise TrimError(f"read of code {code} at {iload * 1e3:g} mA failed: {error}") from error
    return checked(value, code, iload)


def trim(read, sign=+1, step=NOMINAL_STEP, limit=MAX_READS):
    """Pick the code whose mean of the 0 and 5 mA reads is nearest 0.6 V.

    read(code, iload) returns vout in volts. sign is -1 for an array whose output falls as
    the code rises.
    """
    if sign not in (+1, -1):
        raise ValueError(f"step sign must be +1 or -1, not {sign!r}")
    known = {}
    reads = []

    def measure(code, iload):
        if (code, iload) in known:
            return known[(code, iload)]
        if len(reads) >= limit:
            raise TrimError(f"read limit of {limit} reached before code {code} at {iload * 1e3:g} mA")
        value = guarded(read, code, iload)
        known[(code, iload)] = value
        reads.append(Read(code, iload, value))
        return value

    def mean(code):
        return (measure(code, LIGHT) + measure(code, FULL)) / 2

    # first estimate from the nominal step
    untrimmed = mean(NO_TRIM)
    estimate = NO_TRIM + (TARGET - untrimmed) / (sign * step)
    centre = min(max(math.floor(estimate + 0.5), LOWEST), HIGHEST)

    # centre and both neighbours
    # Code 16 stays a candidate because it was read anyway. With a wide step at the carry it
    # can be nearer than any code around the estimate.
    candidates = [code for code in (centre - 1, centre, centre + 1) if LOWEST <= code <= HIGHEST]
    means = {code: mean(code) for code in sorted({NO_TRIM, *candidates})}
    best = min(means, key=lambda code: (quantized(means[code] - TARGET), abs(code - NO_TRIM), code))

    light, full = known[(best, LIGHT)], known[(best, FULL)]
    result = Result(best, means[best], light, full, full - light, reads)
    if quantized(result.residue) > round(MAX_RESIDUE / RESOLUTION):
        raise TrimError(f"best code {binary(best)} ({best}) leaves {result.residue * 1e3:+.3f} mV, "
                        f"over {MAX_RESIDUE * 1e3:g} mV", result)
    return result


# The largest step of a binary array is at the carry, where the sixteen units of t4 replace the
# fifteen of t3..t0.
CARRY = (15, 16)


def carry_step(read, sign=+1):
    """Output step from code 01111 to 10000, in volts, each code the mean of its 0 and 5 mA reads.

    It is positive for a monotonic array; sign is -1 for an array whose output falls as the code rises.
    """
    if sign not in (+1, -1):
        raise ValueError(f"step sign must be +1 or -1, not {sign!r}")
    means = []
    for code in CARRY:
        means.append((guarded(read, code, LIGHT) + guarded(read, code, FULL)) / 2)
    return sign * (means[1] - means[0]), means


# ---- command bench ----

# SIGNOFF_SEED is set only for a mismatch sample; the nominal run has none.
REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_VDIG")


def parse_read(log):
    """vout from one read's log; a missing or unreadable value raises."""
    found = ngspice.figures(log)
    if "vout" not in found:
        raise ngspice.SimulationError("the log holds no vout")
    value = found["vout"]
    if not math.isfinite(value):
        raise ngspice.SimulationError(f"vout is {value}")
    return value


def setting():
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        raise TrimError("environment lacks " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    includes = [header, netlist, decks.TOP]
    for path in includes + [decks.HARNESS, decks.SUPPLY]:
        if not path.is_file():
            raise TrimError(f"missing file {path}")
    return includes, Path(os.environ["SIGNOFF_DIR"]).resolve()


def deck(includes, code, iload):
    lines = [f"* gigrail trim read, code {binary(code)}, load {iload * 1e3:g} mA"]
    lines += [f".include {path}" for path in includes]
    # the harness and supply in place, with the project files they include, since ngspice runs in the work folder
    lines += [decks.bench_lines().rstrip("\n")]
    lines += [
        f".param code={code} iload={iload:g}",
        ".control",
        "set numdgt=12",
        "op",
        "let vout = v(out)",
        "print vout",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spice_reader(includes, work):
    # The header and netlist are the same for every read and only .param values change, so
    # every run draws the same mismatch sample from the header's seed.
    count = 0

    def read(code, iload):
        nonlocal count
        count += 1
        name = f"read{count:02d}_code{code:02d}_{iload * 1e6:.0f}uA"
        return parse_read(ngspice.run(deck(includes, code, iload), work, name=name))

    return read


def bench(sign):
    includes, work = setting()
    read = spice_reader(includes, work)
    start = time.monotonic()
    result = trim(read, sign=sign)
    middle = checked(read(result.code, MIDDLE), result.code, MIDDLE)

    print(f"vout = {result.light:.9g}")
    print(f"vout = {middle:.9g}")
    print(f"vout = {result.full:.9g}")
    print(f"load_change = {abs(result.load_change) * 1e3:.6g}")
    print(f"trim code {binary(result.code)} ({result.code}), residue {result.residue * 1e3:+.3f} mV")
    print(f"trim reads {len(result.reads)} in the search and 1 at {MIDDLE * 1e3:g} mA, "
          f"{time.monotonic() - start:.1f} s, vdd {os.environ['SIGNOFF_VDD']} V, "
          f"{os.environ['SIGNOFF_TEMP']} C, seed {os.environ.get('SIGNOFF_SEED', 'none')}")


def carry_bench(sign):
    includes, work = setting()
    step, means = carry_step(spice_reader(includes, work), sign=sign)
    print(f"trim carry: code {binary(CARRY[0])} reads {means[0]:.6f} V and {binary(CARRY[1])} "
          f"{means[1]:.6f} V (mean of {LIGHT * 1e3:g} and {FULL * 1e3:g} mA), seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    print(f"carry_step = {step * 1e3:.6g}")


def single(code, iload):
    if not LOWEST <= code <= HIGHEST:
        raise TrimError(f"code {code} is outside {LOWEST}..{HIGHEST}")
    includes, work = setting()
    value = checked(spice_reader(includes, work)(code, iload), code, iload)
    print(f"vout = {value:.9g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sign", type=int, choices=(1, -1), default=1,
                        help="sign of the output step per code (-1 for a reversed array)")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("bench", help="trim search on the transistors, as the sign-off command bench")
    modes.add_parser("carry", help="the output step from code 01111 to 10000, as a command bench")
    one = modes.add_parser("read", help="one read, for debugging")
    one.add_argument("--code", type=int, required=True)
    one.add_argument("--iload", type=float, required=True, help="load current in A")
    args = parser.parse_args(argv)

    try:
        if args.mode == "bench":
            bench(args.sign)
        elif args.mode == "carry":
            carry_bench(args.sign)
        else:
            single(args.code, args.iload)
    except (TrimError, ngspice.SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        result = getattr(error, "result", None)
        if result is not None:
            for entry in result.reads:
                print(f"trim:   code {binary(entry.code)} at {entry.iload * 1e3:g} mA reads "
                      f"{entry.vout:.6f} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
