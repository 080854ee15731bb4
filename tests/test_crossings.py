"""Short tests of the limits and worst values that tools/crossings.py reads and picks."""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

CROSSING = crossings.Crossing("ss_1.08V_cold", "ss", 1.08, -40, "wcs", "wcs")


def row(name="r", bench="loop", figure="phase_margin", low=None, high=None, at=None, corners=None, samples=0):
    return crossings.Row(name, bench, figure, low, high, "", at or {}, corners, samples)


class Figures(unittest.TestCase):

    def test_every_value_in_order(self):
        found = crossings.figure_lists("note: x\npeak = 651.2\nsettle = 10.1\npeak = 603.4\n")
        self.assertEqual(found, {"peak": [651.2, 603.4], "settle": [10.1]})

    def test_garbled_value_fails(self):
        for text in ("peak = 65l.2\n", "peak = \n peak = abc\n"):
            with self.subTest(text=text), self.assertRaises(crossings.CrossingError):
                crossings.figure_lists(text)


class Judge(unittest.TestCase):

    def test_worst_of_a_maximum_either_order(self):
        limit = row(high=660)
        for values in ([603.4, 652.6, 630.0], [652.6, 630.0, 603.4]):
            with self.subTest(values=values):
                self.assertEqual(crossings.judge(limit, values), (652.6, True))

    def test_worst_of_a_minimum_either_order(self):
        limit = row(low=55)
        for values in ([62.8, 91.0, 66.6], [91.0, 66.6, 62.8]):
            with self.subTest(values=values):
                self.assertEqual(crossings.judge(limit, values), (62.8, True))

    def test_window_takes_the_nearer_edge(self):
        limit = row(low=0.59, high=0.61)
        for values in ([0.6005, 0.5912, 0.6081], [0.6081, 0.6005, 0.5912]):
            with self.subTest(values=values):
                self.assertEqual(crossings.judge(limit, values), (0.5912, True))

    def test_missed_either_side(self):
        self.assertEqual(crossings.judge(row(high=300), [284.6, 311.7]), (311.7, False))
        self.assertEqual(crossings.judge(row(low=55), [70.9, 48.2]), (48.2, False))
        self.assertEqual(crossings.judge(row(low=0.59, high=0.61), [0.6, 0.612]), (0.612, False))

    def test_nothing_printed_fails(self):
        with self.assertRaisesRegex(crossings.CrossingError, "printed no"):
            crossings.judge(row(high=1), [])

    def test_not_finite_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.judge(row(high=1), [0.5, float("nan")])


class Applies(unittest.TestCase):

    def test_at_lists(self):
        limit = row(at={"iload": [0, 5e-4, 5e-3]})
        self.assertTrue(crossings.applies(limit, crossings.Run("loop", {"iload": 0.0})))
        self.assertTrue(crossings.applies(limit, crossings.Run("loop", {"iload": 5e-3})))
        self.assertFalse(crossings.applies(limit, crossings.Run("loop", {"iload": 1e-3})))
        self.assertFalse(crossings.applies(row(at={"iload": [5e-3]}), crossings.Run("loop", {"iload": 0.0})))

    def test_other_bench(self):
        self.assertFalse(crossings.applies(row(bench="psrr", at={"iload": [0]}), crossings.Run("loop", {"iload": 0.0})))

    def test_trim_ends_never_read_mid_scale(self):
        limit = row(bench="startup", figure="peak", at={"code": [0, 31], "ib_delay": [0, 1e-5]})
        self.assertFalse(crossings.applies(limit, crossings.Run("startup", {"ib_delay": 0.0})))

    def test_a_setting_the_row_does_not_name(self):
        self.assertFalse(crossings.applies(row(), crossings.Run("loop", {"iload": 0.0})))

    def test_production_setting_of_the_trim(self):
        trim = crossings.Run("trim", {}, mismatch=True)
        self.assertTrue(crossings.applies(row(bench="trim", figure="vout", at={"temp": [27], "vdd": [1.2]}, samples=10),
                                          trim))
        self.assertFalse(crossings.applies(row(bench="trim", figure="vout", at={"temp": [25]}, samples=10), trim))

    def test_mismatch_rows_read_mismatch_runs_only(self):
        nominal = crossings.Run("startup", {"ib_delay": 0.0})
        self.assertFalse(crossings.applies(row(bench="startup", figure="peak", at={"ib_delay": [0]}, samples=10),
                                           nominal))
        self.assertTrue(crossings.applies(row(bench="startup", figure="peak", at={"ib_delay": [0]}), nominal))


class Config(unittest.TestCase):

    def test_rows_from_both_files(self):
        benches, rows = crossings.load_config(CASES / "config.toml")
        self.assertEqual(list(benches), ["dropout"])
        self.assertEqual([limit.name for limit in rows], ["dropout", "iq", "phase_margin_light"])
        light = rows[2]
        self.assertEqual((light.bench, light.figure, light.low, light.high, light.at), ("loop", "phase_margin", 55,
                                                                                        None, {"iload": [0]}))

    def test_missing_config_fails(self):
        with self.assertRaises(crossings.CrossingError):
            crossings.load_config(CASES / "absent.toml")

    def test_row_without_limit_or_bench_fails(self):
        with self.assertRaisesRegex(crossings.CrossingError, "no limit"):
            crossings.row_of({"name": "x", "figure": "op.vout"})
        with self.assertRaisesRegex(crossings.CrossingError, "BENCH.NAME"):
            crossings.row_of({"name": "x", "figure": "vout", "max": 1})

    def test_locked_corners(self):
        corners = crossings.locked_corners()
        self.assertEqual([corner.name for corner in corners], ["tt", "ss_cold", "ss_hot", "fs_hot", "ff_hot"])
        self.assertEqual(corners[3], crossings.Crossing("fs_hot", "fs", 1.08, 85, "bcs", "wcs"))


class Record(unittest.TestCase):

    def test_misses_and_failures_are_listed(self):
        rows = [row(name="dropout", bench="dropout", figure="dropout", high=300),
                row(name="iq", bench="op", figure="iq", high=100, corners=["tt"])]
        results = [
            (CROSSING, crossings.Run("dropout", {}), {"dropout": [311.7]}, None),
            (CROSSING, crossings.Run("op", {}), {"iq": [109.4]}, None),
            (CROSSING, crossings.Run("loop", {"iload": 0.0}), None, "run.sp: timestep too small"),
        ]
        lines, misses = crossings.table_lines(results, rows)
        self.assertIn("| ss_1.08V_cold | dropout | dropout | at most 300 | 311.7 |  | missed |", lines)
        self.assertIn("| ss_1.08V_cold | op | iq | at most 100 | 109.4 |  | typical only |", lines)
        self.assertTrue(any("failed to run: run.sp: timestep too small" in line for line in lines))
        self.assertEqual(misses, [("ss_1.08V_cold", "dropout", "dropout"),
                                  ("ss_1.08V_cold", "loop, iload 0", "failed to run")])

    def test_row_without_its_figure_is_a_miss(self):
        lines, misses = crossings.table_lines([(CROSSING, crossings.Run("dropout", {}), {"gate_floor": [0.3]}, None)],
                                              [row(name="dropout", bench="dropout", figure="dropout", high=300)])
        self.assertEqual(misses, [("ss_1.08V_cold", "dropout", "dropout")])
        self.assertIn("printed no dropout", lines[-1])


class CommandLine(unittest.TestCase):

    def run_tool(self, *arguments):
        return subprocess.run([sys.executable, str(ROOT / "tools/crossings.py"), *arguments], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)

    def test_missing_core_fails(self):
        done = self.run_tool("--core", "tests/cases/decks/absent.spice", "--out", "/dev/null")
        self.assertEqual(done.returncode, 1)
        self.assertIn("cannot read", done.stderr)

    def test_too_many_workers(self):
        done = self.run_tool("--workers", "4", "--out", "/dev/null")
        self.assertEqual(done.returncode, 2)

    def test_unknown_crossing(self):
        done = self.run_tool("--only", "ss_hotter", "--out", "/dev/null")
        self.assertEqual(done.returncode, 2)
        self.assertIn("no crossing ss_hotter", done.stderr)


if __name__ == "__main__":
    unittest.main()
