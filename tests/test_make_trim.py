"""The committed trim array is what tools/make_trim.py types out."""

import re
import subprocess
import sys
import tempfile
import unittest
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FINGER = re.compile(r"^XU(\d|F)(?:_(\d+))?([abc])([1-4]) (\S+) nbias (\S+) vss sg13_lv_nmos (.+)$")


def units(text):
    """Every unit sink by (bit, index), each as {leg: [(drain, source, size) per finger in order]}."""
    found = defaultdict(lambda: defaultdict(list))
    for line in text.splitlines():
        match = FINGER.match(line)
        if match:
            bit, index, leg, _, drain, source, size = match.groups()
            found[bit, index][leg].append((drain, source, size))
    return found


class TrimNetlist(unittest.TestCase):

    def setUp(self):
        self.text = (ROOT / "cells/gigrail_trim.spice").read_text()

    def test_committed_netlist_is_current(self):
        with tempfile.TemporaryDirectory() as work:
            fresh = Path(work, "gigrail_trim.spice")
            subprocess.run([sys.executable, str(ROOT / "tools/make_trim.py"), str(fresh)], check=True)
            self.assertEqual(fresh.read_text(), self.text)

    def test_binary_weights(self):
        found = units(self.text)
        for bit in range(5):
            self.assertEqual(sum(key[0] == str(bit) for key in found), 2 ** bit)
        self.assertIn(("F", None), found)
        self.assertNotIn(" m=", self.text)

    def test_every_unit_is_three_legs_of_four_in_series(self):
        found = units(self.text)
        for (bit, _), legs in found.items():
            drain = "sf" if bit == "F" else f"s{bit}"
            self.assertEqual(sorted(legs), ["a", "b", "c"])
            for fingers in legs.values():
                self.assertEqual(len(fingers), 4)
                self.assertEqual(fingers[0][0], drain)
                self.assertEqual(fingers[-1][1], "vss")
                for upper, lower in zip(fingers, fingers[1:]):
                    self.assertEqual(upper[1], lower[0])
                self.assertEqual({size for _, _, size in fingers}, {"w=0.5u l=11u ng=1"})


if __name__ == "__main__":
    unittest.main()
