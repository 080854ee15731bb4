"""Short tests of the bench deck assembly in tools/decks.py."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "decks"
sys.path.insert(0, str(ROOT / "tools"))

import decks  # noqa: E402


class Expand(unittest.TestCase):

    def test_include_put_in_place(self):
        lines = decks.expand(CASES / "bench.sp").splitlines()
        self.assertEqual(lines[:4], ["* two-part bench", "* the included part", "V1 a 0 1", "R1 a b 1k"])
        self.assertFalse(any(line.startswith(".include") for line in lines))

    def test_outside_the_project_fails(self):
        with self.assertRaisesRegex(decks.DeckError, "not a project file"):
            decks.expand(CASES / "outside.sp")

    def test_missing_include_fails(self):
        with self.assertRaisesRegex(decks.DeckError, "cannot read"):
            decks.expand(CASES / "missing.sp")


class BenchDeck(unittest.TestCase):

    def test_order(self):
        text = decks.bench_deck(CASES / "bench.sp", "* header\n", "* cells\n", {"vdd": 1.08, "iload": 5e-3})
        lines = text.splitlines()
        self.assertEqual(lines[0], "* two-part bench")
        self.assertEqual(lines[1], "* header")
        self.assertEqual(lines[2:4], [".param vdd=1.08", ".param iload=0.005"])
        self.assertEqual(lines[4], "* cells")
        # the parameters again at the end, where they override the deck's own
        self.assertEqual(lines[-3:], [".param vdd=1.08", ".param iload=0.005", ".end"])
        self.assertEqual(text.count(".end\n"), 1)
        self.assertLess(lines.index("R2 b 0 2k"), lines.index(".endc"))

    def test_no_title_fails(self):
        with self.assertRaisesRegex(decks.DeckError, "title"):
            decks.bench_deck(CASES / "no_title.sp", "", "", {})

    def test_no_end_fails(self):
        with self.assertRaisesRegex(decks.DeckError, r"\.end"):
            decks.bench_deck(CASES / "no_end.sp", "", "", {})


class Cells(unittest.TestCase):

    def test_schematic_leaves(self):
        text = decks.leaf_netlist()
        for name in ("gigrail_bias", "gigrail_ea", "gigrail_trim", "gigrail_core", "gigrail_pass", "gigrail_comp"):
            self.assertIn(f".subckt {name} ", text)
        self.assertNotIn(".subckt gigrail ", text)

    def test_core_from_another_netlist(self):
        with self.assertRaisesRegex(decks.DeckError, "no subcircuit gigrail_core"):
            decks.leaf_netlist(CASES / "core_without_subckt.spice")

    def test_drawn_leaf_in_place_of_its_schematic(self):
        text = decks.leaf_netlist(drawn={"gigrail_pass": CASES / "pass_extracted.spice", "gigrail_comp": None})
        self.assertIn("C1 gate vdd 1f", text)
        self.assertNotIn("w=2400u", text)
        self.assertIn(".subckt gigrail_comp ", text)

    def test_drawn_leaf_without_its_subcircuit_fails(self):
        with self.assertRaisesRegex(decks.DeckError, "no subcircuit gigrail_pass"):
            decks.leaf_netlist(drawn={"gigrail_pass": CASES / "pass_misnamed.spice"})

    def test_missing_drawn_leaf_fails(self):
        with self.assertRaisesRegex(decks.DeckError, "cannot read"):
            decks.leaf_netlist(drawn={"gigrail_comp": CASES / "absent.spice"})

    def test_missing_core_fails(self):
        with self.assertRaisesRegex(decks.DeckError, "cannot read"):
            decks.leaf_netlist(CASES / "absent.spice")

    def test_bench_lines_once(self):
        text = decks.bench_lines()
        for start in ("Vdd vdd 0 ", "Iib vdd ib ", "Rsense out sense ", "Vdemand demand 0 ", "xdut ", "Rref "):
            self.assertEqual(sum(line.startswith(start) for line in text.splitlines()), 1, start)


if __name__ == "__main__":
    unittest.main()
