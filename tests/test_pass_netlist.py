"""Known-answer tests of the merge of the extracted pass fingers into one device."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/pass_netlist"
sys.path.insert(0, str(ROOT / "layout"))

import pass_netlist  # noqa: E402


def device(text):
    line = next(line for line in text.splitlines() if line.startswith("XMP "))
    fields = line.split()
    return fields[1:6], dict(field.split("=", 1) for field in fields[6:])


class Merge(unittest.TestCase):

    def test_three_fingers(self):
        merged, count = pass_netlist.merge((CASES / "three_fingers.spice").read_text())
        self.assertEqual(count, 3)
        terminals, values = device(merged)
        self.assertEqual(terminals, ["out", "gate", "vdd", "vdd", "sg13_lv_pmos"])
        self.assertEqual((values["w"], values["l"], values["ng"]), ("30u", "0.3u", "3"))
        # the first finger faces the other way: its 3.4p lies on vdd, so out has 5.7p and vdd 8.7p
        self.assertAlmostEqual(float(values["ad"][:-1]), 5.7)
        self.assertAlmostEqual(float(values["as"][:-1]), 8.7)
        self.assertAlmostEqual(float(values["pd"][:-1]), 31.14)
        self.assertAlmostEqual(float(values["ps"][:-1]), 51.74)

    def test_wiring_kept(self):
        merged, _ = pass_netlist.merge((CASES / "three_fingers.spice").read_text())
        lines = merged.splitlines()
        self.assertIn("Cw0 gate out 7.2e-14", lines)
        self.assertIn("Rsubstrate untied_substrate 0 1m", lines)
        self.assertEqual(lines[1], ".subckt gigrail_pass gate out vdd")
        self.assertEqual(lines[-1], ".ends gigrail_pass")
        self.assertEqual(sum(line.startswith("X") for line in lines), 1)

    def test_unlike_open_garbled_and_missing_fail(self):
        for name in ("short_finger.spice", "open_drain.spice", "garbled_area.spice"):
            with self.subTest(case=name), self.assertRaises(pass_netlist.NetlistError):
                pass_netlist.merge((CASES / name).read_text())
        with self.assertRaises(pass_netlist.NetlistError):
            pass_netlist.merge("* no subcircuit\n")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(pass_netlist.main([str(CASES / "absent.spice"), str(Path(folder) / "out.spice")]), 1)
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
