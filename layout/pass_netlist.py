#!/usr/bin/env python3
"""The extracted pass device with its fingers merged into one multi-finger device, for simulation."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build/extracted/gigrail_pass.spice"
TARGET = ROOT / "build/extracted/gigrail_pass_merged.spice"
SUBCKT = re.compile(r"^\.subckt\s+gigrail_pass\s+gate\s+out\s+vdd\s*$(.*?)^\.ends\b.*$", re.M | re.S | re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def fingers(text):
    """The device lines of gigrail_pass as fields, each checked to be a finger between gate, out and
    vdd, and its other lines."""
    found = SUBCKT.search(text)
    if not found:
        raise NetlistError("no subcircuit gigrail_pass with ports gate out vdd")
    devices, others = [], []
    for line in found.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0].upper() not in "XM":
            others.append(line.strip())
            continue
        if len(fields) < 6:
            raise NetlistError(f"unreadable device line: {line.strip()}")
        drain, gate, source, bulk = fields[1:5]
        if gate != "gate" or bulk != "vdd" or {drain, source} != {"out", "vdd"}:
            raise NetlistError(f"{fields[0]} is not a finger between gate, out and vdd")
        devices.append(fields)
    if not devices:
        raise NetlistError("gigrail_pass holds no finger")
    return devices, others


def merge(text):
    """One device of as many fingers, with the drain and source areas summed on the side where each
    finger has them, and every other line (the wiring capacitors) kept.

    The extraction holds capacitance only, so the fingers share gate, out and vdd with nothing
    between them and the merge is exact. ngspice handled 240 separate fingers poorly: operating
    points fell back on gmin and source stepping, a dc sweep solved one point at the wrong supply
    and a wake-up transient stopped with a time step too small.
    """
    found, others = fingers(text)

    # areas and perimeters on the out side (drain) and the vdd side (source)
    sums = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
    shape = None
    for fields in found:
        drain, model = fields[1], fields[5]
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "ng" in values or "m" in values:
            raise NetlistError(f"{fields[0]} is not a single finger")
        here = (model, values.get("w"), values.get("l"))
        if None in here[1:] or (shape and here != shape):
            raise NetlistError(f"{fields[0]} differs from the first finger in model, w or l")
        shape = here
        flip = drain == "vdd"
        for side, other in (("ad", "as"), ("pd", "ps")):
            near, far = (other, side) if flip else (side, other)
            sums[side] += number(values.get(near, "0"))
            sums[other] += number(values.get(far, "0"))

    model, width, length = shape
    count = len(found)
    device = (f"XMP out gate vdd vdd {model} w={number(width) * count * 1e6:.6g}u l={length} ng={count} "
              f"ad={sums['ad'] * 1e12:.6g}p as={sums['as'] * 1e12:.6g}p "
              f"pd={sums['pd'] * 1e6:.6g}u ps={sums['ps'] * 1e6:.6g}u")
    return "\n".join([
        f"* gigrail_pass: {count} extracted fingers as one device, written by layout/pass_netlist.py",
        ".subckt gigrail_pass gate out vdd",
        device,
        *others,
        ".ends gigrail_pass",
    ]) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", type=Path, default=SOURCE)
    parser.add_argument("target", nargs="?", type=Path, default=TARGET)
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        merged, count = merge(text)
    except (OSError, NetlistError) as error:
        print(f"pass_netlist: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(merged)
    print(f"wrote {args.target}: {count} fingers as one device")
    return 0


if __name__ == "__main__":
    sys.exit(main())
