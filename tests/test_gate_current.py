"""Known-answer tests for tools/gate_current.py."""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/gate_current"
sys.path.insert(0, str(ROOT / "tools"))

import gate_current  # noqa: E402
import ngspice  # noqa: E402

NA = 1e-9


def case(name):
    return (CASES / name).read_text()


class PullUps(unittest.TestCase):

    def test_hierarchy_like_the_schematic(self):
        self.assertEqual(gate_current.pull_ups(case("hierarchical.spice")), ["xbias.xclamp.xms", "xassist.xfo"])

    def test_flat_like_an_extraction(self):
        self.assertEqual(gate_current.pull_ups(case("flat.spice")), ["x4", "x9"])

    def test_source_on_the_gate(self):
        self.assertEqual(gate_current.pull_ups(case("swapped.spice")), ["xms"])

    def test_continuation_lines(self):
        self.assertEqual(gate_current.pull_ups(case("continuation.spice")), ["xbias.xms"])

    def test_upper_case_names(self):
        self.assertEqual(gate_current.pull_ups(case("swapped.spice").upper()), ["xms"])

    def test_only_m4_fails(self):
        with self.assertRaisesRegex(gate_current.GateCurrentError, "other than M4"):
            gate_current.pull_ups(case("no_pull_up.spice"))

    def test_no_core_fails(self):
        with self.assertRaisesRegex(gate_current.GateCurrentError, "no subcircuit gigrail_core"):
            gate_current.pull_ups(case("no_core.spice"))

    def test_no_m4_fails(self):
        text = case("swapped.spice").replace("XM4 vdd mirr gate", "XM4 vdd bias gate")
        with self.assertRaisesRegex(gate_current.GateCurrentError, "M4 is not found"):
            gate_current.pull_ups(text)

    def test_broken_netlists_fail(self):
        broken = {
            "ports": case("hierarchical.spice").replace("XBIAS ib gate vdd vss clamp_cell", "XBIAS ib gate vdd clamp_cell"),
            "ends": case("swapped.spice").replace(".ends gigrail_core", ""),
            "terminals": case("swapped.spice").replace("XMS vdd hold gate vdd", "XMS vdd hold gate"),
            "continuation": "+ vdd vss\n" + case("swapped.spice"),
        }
        for name, text in broken.items():
            with self.subTest(case=name), self.assertRaises(gate_current.GateCurrentError):
                gate_current.pull_ups(text)


class CoreInstance(unittest.TestCase):

    DECK = "xdut a b vdd 0 gigrail\n.subckt gigrail a b vdd vss\nXCORE a b vdd vss gigrail_core\n.ends gigrail\n"
    CELLS = ".subckt gigrail_core a b vdd vss\nXM1 a b vdd vdd sg13_lv_pmos w=1u l=1u\n.ends\n"

    def test_path_through_the_macro(self):
        self.assertEqual(gate_current.core_instance(self.DECK, self.CELLS), "xdut.xcore")

    def test_none_or_two_fail(self):
        for deck in ("xdut a b vdd 0 gigrail_pass\n", self.DECK + "xdut2 a b vdd 0 gigrail\n"):
            with self.subTest(deck=deck), self.assertRaises(gate_current.GateCurrentError):
                gate_current.core_instance(deck, self.CELLS)


class Deck(unittest.TestCase):

    RUN = "* run at tt\n.param iload=0\n.control\nop\ntran 20n 40u\n.endc\n.param iload=0.005\n.end\n"

    def test_control_replaced_and_late_parameters_kept(self):
        lines = gate_current.deck(self.RUN, ["@n.a[ids]", "@n.b[ids]"]).splitlines()
        self.assertEqual(lines[:4], ["* run at tt", ".param iload=0", ".control", "set num_threads=1"])
        self.assertIn("let ids_2 = @n.b[ids]", lines)
        self.assertIn("print ids_1", lines)
        self.assertNotIn("tran 20n 40u", lines)
        self.assertEqual(lines[-2:], [".param iload=0.005", ".end"])

    def test_no_control_fails(self):
        for text in ("* run\n.end\n", "* run\n.control\nop\n.end\n", "* run\n.endc\n.end\n"):
            with self.subTest(text=text), self.assertRaises(gate_current.GateCurrentError):
                gate_current.deck(text, ["@n.a[ids]"])


class Currents(unittest.TestCase):

    def test_unequal_pair_in_both_orders(self):
        for log, expected in (("ids_1 = 2.5e-08\nids_2 = -4e-09\n", [25 * NA, 4 * NA]),
                              ("ids_2 = 2.5e-08\nids_1 = -4e-09\n", [4 * NA, 25 * NA])):
            with self.subTest(log=log):
                values = gate_current.currents(log, 2)
                for value, known in zip(values, expected):
                    self.assertAlmostEqual(value / NA, known / NA, places=9)
                self.assertAlmostEqual(sum(values) / NA, 29, places=9)

    def test_garbled_output_fails(self):
        with self.assertRaisesRegex(gate_current.GateCurrentError, "unreadable"):
            gate_current.currents(case("garbled.log"), 2)

    def test_missing_repeated_or_not_finite_fails(self):
        for log in ("ids_1 = 2.5e-08\n", "ids_1 = 2.5e-08\nids_1 = 2.5e-08\nids_2 = 1e-9\n",
                    "ids_1 = nan\nids_2 = 1e-9\n", "ids_1 = -inf\nids_2 = 1e-9\n", ""):
            with self.subTest(log=log), self.assertRaises(gate_current.GateCurrentError):
                gate_current.currents(log, 2)


class Command(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def run_main(self, *args):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = gate_current.main(list(args))
        return code, out.getvalue(), err.getvalue()

    def test_diode_pull_ups_against_a_forced_current(self):
        # Iforce draws 2 uA out of the gate. MS and XFO carry a quarter each and M4 half, so the
        # figure is 1000 nA. Left at the deck's first iforce, it would be 100 nA, and with M4, 2000.
        (self.folder / "run.sp").write_text("* gate current bench\n" + ngspice.corner_header("tt", 27)
                                            + case("diode/bench.sp"))
        (self.folder / "cells.spice").write_text(case("diode/cells.spice"))
        code, out, err = self.run_main("--dir", str(self.folder))
        self.assertEqual(code, 0, err)
        lines = out.splitlines()
        self.assertEqual([line.split(":")[0] for line in lines[:-1]], ["device xms", "device xassist.xfo"])
        name, value = lines[-1].split(" = ")
        self.assertEqual(name, "gate_current")
        self.assertLess(abs(float(value) - 1000), 50, out)
        for line in lines[:-1]:
            self.assertLess(abs(float(line.split()[2]) - 500), 25, out)

    def test_missing_inputs_fail(self):
        (self.folder / "run.sp").write_text("* run\n.control\nop\n.endc\n.end\n")
        for args in (["--dir", str(self.folder / "absent")], ["--dir", str(self.folder)],
                     ["--dir", str(self.folder), "--netlist", str(CASES / "no_core.spice")]):
            with self.subTest(args=args):
                code, out, err = self.run_main(*args)
                self.assertEqual(code, 1)
                self.assertTrue(err.startswith("gate_current: "), err)
                self.assertNotIn("gate_current =", out)

    def test_no_folder_given_fails(self):
        saved = os.environ.pop("SIGNOFF_DIR", None)
        if saved is not None:
            self.addCleanup(os.environ.__setitem__, "SIGNOFF_DIR", saved)
        code, _, err = self.run_main()
        self.assertEqual(code, 2)
        self.assertIn("SIGNOFF_DIR", err)


if __name__ == "__main__":
    unittest.main()
