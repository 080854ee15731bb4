"""Short tests of the logic command bench and the trim register's Icarus bench."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
TOOL = ROOT / "tools" / "logic.py"
sys.path.insert(0, str(ROOT / "tools"))

import logic  # noqa: E402


def command(*arguments, path=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if path is not None:
        environment["PATH"] = path
    with tempfile.TemporaryDirectory() as work:
        return subprocess.run([sys.executable, str(TOOL), work, *map(str, arguments)], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)


def figures(*arguments):
    done = command(*arguments)
    if done.returncode:
        raise AssertionError(f"logic.py exited with {done.returncode}: {done.stderr}")
    return logic.parse(done.stdout)


class Parser(unittest.TestCase):

    def test_both_figures(self):
        for text in ("failures = 0\nunknown_after_reset = 0\n",
                     "VCD info: x\nunknown_after_reset = 5\n  failures = 12\n$finish called at 10\n"):
            with self.subTest(text=text):
                found = logic.parse(text)
                self.assertEqual(sorted(found), ["failures", "unknown_after_reset"])
        self.assertEqual(logic.parse("failures=3\nunknown_after_reset =  2 \n"),
                         {"failures": 3, "unknown_after_reset": 2})

    def test_missing_line_fails(self):
        for text in ("", "failures = 0\n", "unknown_after_reset = 0\n", "failure = 0\nunknown_after_reset = 0\n"):
            with self.subTest(text=text), self.assertRaisesRegex(logic.LogicError, "printed no"):
                logic.parse(text)

    def test_garbled_value_fails(self):
        for value in ("x", "", "1.5", "-1", "0 0", "3e0", "0x1", "zero"):
            with self.subTest(value=value), self.assertRaisesRegex(logic.LogicError, "not a count"):
                logic.parse(f"failures = {value}\nunknown_after_reset = 0\n")

    def test_duplicate_fails_either_order(self):
        for name, other in (logic.FIGURES, logic.FIGURES[::-1]):
            for values in ((0, 3), (3, 0), (0, 0)):
                text = f"{name} = {values[0]}\n{other} = 0\n{name} = {values[1]}\n"
                with self.subTest(text=text), self.assertRaisesRegex(logic.LogicError, "2 times"):
                    logic.parse(text)

    def test_work_folder(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/tmp/signoff_run"}):
            self.assertEqual(logic.work_folder("given"), Path("/tmp/signoff_run"))
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with mock.patch.dict(os.environ, environment, clear=True):
            self.assertEqual(logic.work_folder("given"), Path("given"))
            self.assertEqual(logic.work_folder(None), logic.WORK)


class Bench(unittest.TestCase):

    def test_known_answer(self):
        done = command()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout, "failures = 0\nunknown_after_reset = 0\n")

    def test_register_faults(self):
        cases = {
            "trim_reg_no_reset.sv": 5,
            "trim_reg_sync_reset.sv": 5,
            "trim_reg_falling_edge.sv": 0,
            "trim_reg_ignores_load.sv": 0,
            "trim_reg_latch.sv": 0,
        }
        for name, unknown in cases.items():
            with self.subTest(rtl=name):
                found = figures("--rtl", CASES / name)
                self.assertGreater(found["failures"], 0)
                self.assertEqual(found["unknown_after_reset"], unknown)

    def test_planted_reset_zero(self):
        with tempfile.TemporaryDirectory() as copy:
            (Path(copy) / "rtl").mkdir()
            shutil.copy(logic.RTL, Path(copy) / "rtl")
            subprocess.run(["patch", "-p1", "--batch", "--forward", "--quiet",
                            "-i", str(ROOT / "tests" / "faults" / "reset_zero.patch")], cwd=copy, check=True)
            found = figures("--rtl", Path(copy) / "rtl" / "gigrail_trim_reg.sv")
        self.assertGreater(found["failures"], 0)
        self.assertEqual(found["unknown_after_reset"], 0)

    def test_output_checks(self):
        # exact counts: two reset windows, sixteen falling steps onto odd codes, one carry
        for folder, count in (("fit_high_offset", 2), ("fit_negative_weight", 16), ("fit_short_carry", 1)):
            with self.subTest(fit=folder):
                self.assertEqual(figures("--fit", CASES / folder), {"failures": count, "unknown_after_reset": 0})
        self.assertGreater(figures("--model", CASES / "model_swapped_bits.sv")["failures"], 0)

    def test_power_down_checks(self):
        # exact count: the unknown pd level, then three checks with pd high at each of three codes
        self.assertEqual(figures("--model", CASES / "model_ignores_pd.sv"),
                         {"failures": 10, "unknown_after_reset": 0})


class Refusals(unittest.TestCase):

    def assertRefused(self, done, text):
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("failures =", done.stdout)
        self.assertIn(text, done.stderr)

    def test_compile_error(self):
        self.assertRefused(command("--rtl", CASES / "trim_reg_syntax_error.sv"), "iverilog exited")

    def test_missing_source(self):
        self.assertRefused(command("--rtl", CASES / "absent.sv"), "is missing")
        self.assertRefused(command("--fit", CASES), "is missing")

    def test_missing_tools(self):
        with tempfile.TemporaryDirectory() as empty:
            self.assertRefused(command(path=empty), "not on PATH")

    def test_bench_output(self):
        self.assertRefused(command("--bench", CASES / "bench_silent.sv"), "printed no 'failures = N'")
        self.assertRefused(command("--bench", CASES / "bench_garbled.sv"), "not a count")
        self.assertRefused(command("--bench", CASES / "bench_fatal.sv"), "vvp exited")

    def test_timeout(self):
        with tempfile.TemporaryDirectory() as work, mock.patch.object(logic, "TIMEOUT", 1):
            with self.assertRaisesRegex(logic.LogicError, "vvp ran past 1 s"):
                logic.run(work, bench=CASES / "bench_endless.sv")


if __name__ == "__main__":
    unittest.main()
