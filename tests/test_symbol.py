"""The xschem symbol of the macro has the subcircuit's ports, in the subcircuit's order.

xschem writes @pinlist in the order of the symbol's pin boxes, so a symbol whose pins are all
there but in another order would netlist the macro with its ports swapped.
"""

import re
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "xschem/gigrail.sym"
SUBCIRCUIT = ROOT / "cells/gigrail.spice"

PIN = re.compile(r"^B\s+5\s+\S+\s+\S+\s+\S+\s+\S+\s+\{([^}]*)\}", re.M)
NAME = re.compile(r"(?:^|\s)name=(\S+)")


class SymbolError(ValueError):
    pass


def symbol_pins(path):
    """Pin names of an xschem symbol, in the order of its pin boxes (layer 5)."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"{path}: no such symbol")
    text = path.read_text()
    if not text.startswith("v {xschem"):
        raise SymbolError(f"{path}: not an xschem file")
    names = []
    for attributes in PIN.findall(text):
        found = NAME.search(attributes)
        if not found:
            raise SymbolError(f"{path}: a pin box without a name: {{{attributes}}}")
        names.append(found.group(1))
    if not names:
        raise SymbolError(f"{path}: no pin boxes")
    return names


def subcircuit_ports(path, name="gigrail"):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise SymbolError(f"{path}: no subcircuit {name}")


class Symbol(unittest.TestCase):

    def test_pins_follow_the_subcircuit(self):
        self.assertEqual(symbol_pins(SYMBOL), subcircuit_ports(SUBCIRCUIT))

    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "case.sym"
        path.write_text(text)
        return path

    def test_swapped_pins_are_seen(self):
        text = SYMBOL.read_text()
        swapped = text.replace("{name=ref ", "{name=@@ ").replace("{name=sense ", "{name=ref ") \
                      .replace("{name=@@ ", "{name=sense ")
        self.assertNotEqual(symbol_pins(self.write(swapped)), subcircuit_ports(SUBCIRCUIT))

    def test_a_missing_pin_is_seen(self):
        lines = [line for line in SYMBOL.read_text().splitlines() if "name=t2 " not in line]
        self.assertNotEqual(symbol_pins(self.write("\n".join(lines) + "\n")), subcircuit_ports(SUBCIRCUIT))

    def test_missing_and_garbled_symbols_fail(self):
        with self.assertRaises(SymbolError):
            symbol_pins(ROOT / "xschem/absent.sym")
        with self.assertRaises(SymbolError):
            symbol_pins(self.write("G {}\nB 5 0 0 1 1 {name=ref}\n"))
        with self.assertRaises(SymbolError):
            symbol_pins(self.write("v {xschem version=3.4.7 file_version=1.2}\nB 5 0 0 1 1 {dir=in}\n"))
        with self.assertRaises(SymbolError):
            symbol_pins(self.write("v {xschem version=3.4.7 file_version=1.2}\nL 4 0 0 1 1 {}\n"))


if __name__ == "__main__":
    unittest.main()
