"""Gigrail bench decks put together outside signoff, from the project's cells and bench lines."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TOP = CELLS / "gigrail.spice"
HARNESS = ROOT / "benches/harness.spice"
SUPPLY = ROOT / "benches/supply.spice"

CORE_FILES = ["gigrail_bias", "gigrail_ea", "gigrail_trim", "gigrail_assist", "gigrail_core"]
SCHEMATIC_LEAVES = ["gigrail_pass", "gigrail_comp"]

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)
END = re.compile(r"^\s*\.end\s*$", re.I)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


class DeckError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error.strerror or error}") from error


def leaf_files(core=None, drawn=None):
    """The leaf cells' netlists: the core's schematic files, or one netlist of the core in their place,
    then the pass device and the capacitors, each from drawn[name] (an extraction) where given."""
    drawn = drawn or {}
    if core is None:
        files = [CELLS / f"{name}.spice" for name in CORE_FILES]
    else:
        files = [Path(core)]
    return files + [Path(drawn[name]) if drawn.get(name) else CELLS / f"{name}.spice" for name in SCHEMATIC_LEAVES]


def leaf_netlist(core=None, drawn=None):
    text = "".join(read(path).rstrip("\n") + "\n\n" for path in leaf_files(core, drawn))
    found = set(SUBCKT.findall(text))
    for name in ["gigrail_core"] + SCHEMATIC_LEAVES:
        if name not in found:
            raise DeckError(f"the leaf netlist defines no subcircuit {name}")
    return text


def bench_lines():
    """The harness and the steady supply, Ib, sense and demand lines, for a deck's own analysis, with
    the project files that they include (the pass device's measured path resistances) in place."""
    return expand(HARNESS).rstrip("\n") + "\n" + expand(SUPPLY).rstrip("\n") + "\n"


def expand(path, depth=0):
    """A project file's text with each .include of a project file put in its place."""
    if depth > 4:
        raise DeckError(f"{path}: includes nest too deep")
    lines = []
    for line in read(path).splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (ROOT / match.group(1)).resolve()
            if ROOT not in target.parents:
                raise DeckError(f"{path}: includes {match.group(1)}, which is not a project file")
            lines.append(expand(target, depth + 1).rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def parameters(values):
    return "".join(f".param {name}={value:.12g}\n" for name, value in values.items())


def bench_deck(path, header, cells, values):
    """A bench deck with its title first, then the header, the parameters and the leaf cells.

    The parameters are repeated at the end, where they override the deck's own defaults, as
    signoff places them.
    """
    first = read(path).splitlines()[:1]
    if not first or not first[0].strip() or first[0].lstrip().startswith((".", "+")):
        raise DeckError(f"{path}: the first line is not a title")
    lines = expand(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or not END.match(lines[-1]):
        raise DeckError(f"{path}: does not close with .end")
    title, body = lines[0], "\n".join(lines[1:-1])
    return "\n".join([title, header.rstrip("\n"), parameters(values).rstrip("\n"), cells.rstrip("\n"),
                      body, parameters(values).rstrip("\n"), ".end"]) + "\n"
