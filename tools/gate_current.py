#!/usr/bin/env python3
"""Current that the start clamp and the slew assist leak into the pass gate, at the gate bench's operating point."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice  # noqa: E402

CORE = "gigrail_core"
GATE = "gate"
SUPPLY = "vdd"
MIRROR = "mirr"
PMOS = "sg13_lv_pmos"
GLOBAL_NETS = {"0", "gnd"}
DECK_NAME = "gate_current"
WORD = re.compile(r"(?:[^\s{}']+|\{[^}]*\}|'[^']*')+")
INLINE_COMMENT = re.compile(r"\s+(\$\s|;).*")
PRINTED = re.compile(r"^\s*ids_(\d+)\s*=\s*(\S+)\s*$")


class GateCurrentError(RuntimeError):
    pass


# netlist

def cards(text):
    """The words of each card in lower case, with continuations joined and comments and control blocks left out."""
    lines, control = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        first = line.split()[0].lower()
        if first in (".control", ".endc"):
            control = first == ".control"
            continue
        if control:
            continue
        if line.startswith("+"):
            if not lines:
                raise GateCurrentError(f"line {number}: a continuation with no card before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [WORD.findall(re.sub(r"\s*=\s*", "=", line.lower())) for line in lines]


def nodes_of(words):
    """The words of a card that are neither parameters nor the params: keyword."""
    return [word for word in words if "=" not in word and word != "params:"]


def subcircuits(all_cards):
    """The top-level cards, and {name: (ports, cards)} of every .subckt.

    ngspice keeps the first of two definitions of a subcircuit, and so does this.
    """
    top, found, current = [], {}, None
    for words in all_cards:
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise GateCurrentError(f".subckt {current[0]} holds another .subckt, which this tool does not follow")
            fields = nodes_of(words)
            if len(fields) < 2:
                raise GateCurrentError("a .subckt card without a name")
            current = (fields[1], fields[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise GateCurrentError(".ends without a .subckt")
            found.setdefault(current[0], current[1:])
            current = None
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise GateCurrentError(f".subckt {current[0]} has no .ends")
    return top, found


def instance(words):
    """Nodes and subcircuit of an X card."""
    fields = nodes_of(words)
    if len(fields) < 3:
        raise GateCurrentError(f"instance {words[0]} has no nodes or no subcircuit")
    return fields[1:-1], fields[-1]


def leaves(circuits, body, mapping=None, path=(), within=()):
    """(path, subcircuit, nets) of each instance in body, and below, of a subcircuit that the netlist does not define.

    A port takes the net of its instance's node, and an inner net the path of its instance.
    """
    mapping = mapping or {}
    prefix = "".join(f"{part}." for part in path)

    def resolve(net):
        if net in GLOBAL_NETS:
            return net
        return mapping.get(net, prefix + net)

    for words in body:
        if not words[0].startswith("x"):
            continue
        nodes, model = instance(words)
        here = (*path, words[0])
        connected = [resolve(node) for node in nodes]
        if model not in circuits:
            yield ".".join(here), model, connected
            continue
        ports, inner = circuits[model]
        if len(nodes) != len(ports):
            raise GateCurrentError(f"{'.'.join(here)} has {len(nodes)} nodes, and {model} has {len(ports)} ports")
        if model in within:
            raise GateCurrentError(f"subcircuit {model} instantiates itself")
        yield from leaves(circuits, inner, dict(zip(ports, connected)), here, (*within, model))


def pull_ups(text, core=CORE):
    """Paths inside core of each PMOS from vdd to the pass gate, in either direction, except the mirror's M4."""
    _, circuits = subcircuits(cards(text))
    if core not in circuits:
        raise GateCurrentError(f"the netlist has no subcircuit {core}")
    absent = [port for port in (GATE, SUPPLY) if port not in circuits[core][0]]
    if absent:
        raise GateCurrentError(f"{core} has no port {' or '.join(absent)}")

    chosen, mirror = [], []
    for path, model, nets in leaves(circuits, circuits[core][1]):
        if model != PMOS:
            continue
        if len(nets) != 4:
            raise GateCurrentError(f"{path}: {PMOS} with {len(nets)} terminals, not 4")
        drain, gate, source, _ = nets
        if {drain, source} == {GATE, SUPPLY}:
            (mirror if gate == MIRROR else chosen).append(path)

    # Without M4 the net mirr is not where this tool looks for it, and M4 would then have been
    # counted as a pull-up.
    if not mirror:
        raise GateCurrentError(f"no PMOS from {SUPPLY} to {GATE} in {core} has its gate on {MIRROR}, so M4 is not found")
    if not chosen:
        raise GateCurrentError(f"no PMOS other than M4 joins {GATE} to {SUPPLY} in {core}")
    return chosen


def core_instance(deck_text, netlist_text, core=CORE):
    """The path of the deck's one instance of core, such as xdut.xcore."""
    top, circuits = subcircuits(cards(netlist_text + "\n" + deck_text))
    above = {name: circuit for name, circuit in circuits.items() if name != core}
    found = [path for path, model, _ in leaves(above, top) if model == core]
    if len(found) != 1:
        raise GateCurrentError(f"the deck holds {len(found)} instances of {core}, not one")
    return found[0]


# deck and output

def vector(core_path, device):
    """The kit wraps its PSP transistor in a subcircuit as N<model>, so that is the element to ask."""
    return f"@n.{core_path}.{device}.n{PMOS}[ids]"


def deck(run_text, vectors):
    """run.sp with its control block replaced by an op that prints each vector as ids_1, ids_2 ...

    The parameters after .endc stay, since signoff writes a corner's and a row's values there and the
    last definition wins.
    """
    control = [
        ".control",
        "set num_threads=1",
        "op",
        *(f"let ids_{index} = {name}" for index, name in enumerate(vectors, start=1)),
        *(f"print ids_{index}" for index in range(1, len(vectors) + 1)),
        ".endc",
    ]
    kept, inside, placed = [], False, False
    for line in run_text.splitlines():
        first = line.strip().split()[0].lower() if line.strip() else ""
        if first == ".control":
            if inside:
                raise GateCurrentError("run.sp opens a .control block inside another")
            inside = True
            if not placed:
                kept += control
                placed = True
        elif first == ".endc":
            if not inside:
                raise GateCurrentError("run.sp has .endc without .control")
            inside = False
        elif not inside:
            kept.append(line)
    if not placed:
        raise GateCurrentError("run.sp has no .control block")
    if inside:
        raise GateCurrentError("run.sp has a .control block without .endc")
    return "\n".join(kept) + "\n"


def currents(log, count):
    """Magnitudes in A of ids_1 to ids_count as the log prints them."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        index = int(match.group(1))
        if index in found:
            raise GateCurrentError(f"ids_{index} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise GateCurrentError(f"unreadable current: {line.strip()}") from None
        if not math.isfinite(value):
            raise GateCurrentError(f"current not finite: {line.strip()}")
        found[index] = value
    missing = [f"ids_{index}" for index in range(1, count + 1) if index not in found]
    if missing:
        raise GateCurrentError(f"ngspice printed no value for {', '.join(missing)}")
    return [abs(found[index]) for index in range(1, count + 1)]


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise GateCurrentError(f"cannot read {what} {path}: {error.strerror or error}") from None


def measure(folder, netlist):
    """Each pull-up's path and current in A, from a new op of the run folder's deck."""
    folder = Path(folder)
    if not folder.is_dir():
        raise GateCurrentError(f"{folder}: no such folder")
    run_text = read(folder / "run.sp", "the deck")
    netlist_text = read(netlist, "the netlist")
    devices = pull_ups(netlist_text)
    core_path = core_instance(run_text, netlist_text)
    text = deck(run_text, [vector(core_path, device) for device in devices])
    try:
        log = ngspice.run(text, folder, name=DECK_NAME)
    except ngspice.SimulationError as error:
        raise GateCurrentError(f"{' '.join(str(error).split())}; see {folder / DECK_NAME}.log") from None
    return devices, currents(log, len(devices))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gate_current.py",
                                     description="Print the current that the pull-ups besides M4 leak into the pass gate.")
    parser.add_argument("--dir", help="run folder of the gate bench, $SIGNOFF_DIR when not given")
    parser.add_argument("--netlist", help="the cells of the run, $SIGNOFF_NETLIST or the folder's cells.spice when not given")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gate_current: no run folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or Path(folder) / "cells.spice"
    try:
        devices, values = measure(folder, netlist)
    except GateCurrentError as error:
        print(f"gate_current: {error}", file=sys.stderr)
        return 1
    for device, value in zip(devices, values):
        print(f"device {device}: {value * 1e9:.4g} nA")
    print(f"gate_current = {sum(values) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
