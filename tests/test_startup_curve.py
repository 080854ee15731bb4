"""Short tests of the ramp list, the sweep and the record of tools/startup_curve.py."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
import startup_curve  # noqa: E402

TT = crossings.Crossing("tt", "tt", 1.2, 27, "typ", "typ")
SS_HOT = crossings.Crossing("ss_hot", "ss", 1.08, 85, "wcs", "wcs")


class RampList(unittest.TestCase):

    def test_default_sweep(self):
        ramps = startup_curve.ramp_list(",".join(f"{ramp:g}" for ramp in startup_curve.RAMPS))
        self.assertEqual(ramps, [0.5, 1, 2, 3, 5, 7, 10, 15, 20])
        self.assertGreaterEqual(len(ramps), 8)

    def test_garbled(self):
        for text in ("0.5,1,,2", "0.5;1", "1,2u"):
            with self.subTest(text=text), self.assertRaisesRegex(startup_curve.CurveError, "unreadable"):
                startup_curve.ramp_list(text)

    def test_not_positive(self):
        for text in ("0,1,2", "-1,2", "1,nan"):
            with self.subTest(text=text), self.assertRaisesRegex(startup_curve.CurveError, "positive"):
                startup_curve.ramp_list(text)

    def test_not_rising(self):
        for text in ("1,2,2,3", "5,2"):
            with self.subTest(text=text), self.assertRaisesRegex(startup_curve.CurveError, "rise"):
                startup_curve.ramp_list(text)


class Sweep(unittest.TestCase):

    def test_every_corner_ib_case_and_ramp(self):
        points = startup_curve.sweep_points([TT, SS_HOT], [0.5, 20])
        self.assertEqual([(point.corner.name, point.ib_delay, point.ramp) for point in points], [
            ("tt", 0, 0.5), ("tt", 0, 20), ("tt", 10, 0.5), ("tt", 10, 20),
            ("ss_hot", 0, 0.5), ("ss_hot", 0, 20), ("ss_hot", 10, 0.5), ("ss_hot", 10, 20),
        ])

    def test_folders_differ(self):
        points = startup_curve.sweep_points([TT, SS_HOT], [0.5, 1, 2])
        names = [startup_curve.folder_name(point) for point in points]
        self.assertEqual(len(set(names)), len(names))
        self.assertEqual(names[0], "tt/ramp_0.5us_ib_delay_0us")


class Record(unittest.TestCase):
    results = [
        (startup_curve.Point(TT, 0, 2), {"peak": 603.815, "settle": 2.55385, "dip": 87.3847}, None),
        (startup_curve.Point(SS_HOT, 10, 20), None, "startup.txt: vout never reaches 590 mV\nmore"),
    ]

    def test_table(self):
        lines = startup_curve.table_lines(self.results)
        self.assertEqual(lines[2], "| tt | Ib with vdd | 2 | 603.8 | 87.4 | 2.55 |")
        self.assertEqual(lines[3], "| ss_hot | Ib 10 us late | 20 | failed: startup.txt: vout never reaches 590 mV | | |")
        for line in lines:
            self.assertEqual(line.count("|"), 7)

    def test_record_names_the_netlists_and_command(self):
        netlists = {"core": "core.spice", "pass_device": "pass.spice", "comp": "comp.spice"}
        text = startup_curve.record(self.results, netlists, "python3 tools/startup_curve.py --corner ss_hot",
                                    "doc/startup_curve.png")
        self.assertIn("`python3 tools/startup_curve.py --corner ss_hot`", text)
        for path in netlists.values():
            self.assertIn(f"`{path}`", text)
        self.assertRegex(text, r"at (commit [0-9a-f]+|an unknown commit)")
        self.assertIn("doc/startup_curve.png draws the peak against the rows' 660 mV", text)
        self.assertTrue(text.endswith("1 of 2 points failed.\n"))


if __name__ == "__main__":
    unittest.main()


class RecordLength(unittest.TestCase):
    def point(self, ramp, ib_delay):
        return startup_curve.Point(None, ib_delay, ramp)

    def test_short_ramps_keep_the_bench_record(self):
        text = "* deck\ntran 20n 40u\n.end\n"
        self.assertEqual(startup_curve.record_length(text, self.point(10, 10)), text)

    def test_long_ramp_runs_on(self):
        text = "* deck\ntran 20n 40u\n.end\n"
        self.assertIn("tran 20n 50u", startup_curve.record_length(text, self.point(20, 10)))
        self.assertIn("tran 20n 40u", startup_curve.record_length(text, self.point(20, 0)))

    def test_deck_without_its_record_fails(self):
        with self.assertRaisesRegex(startup_curve.decks.DeckError, "found 0 tran lines"):
            startup_curve.record_length("* deck\ntran 20n 60u\n.end\n", self.point(20, 10))

