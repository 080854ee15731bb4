"""Known-answer tests of the layout script's own measure of LU.b and the wide-line spacing."""

import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing as layout  # noqa: E402
import gigrail_core  # noqa: E402

N_PLUS = (layout.ACTIV, (0, 0, 1, 1))


def tie(x0, y0, x1, y1):
    return [(layout.ACTIV, (x0, y0, x1, y1)), (layout.PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


NEAR_TIE = tie(2, 0, 3, 1)


class Rules(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, shapes):
        cell = gdstk.Cell("top")
        for (layer, datatype), (x0, y0, x1, y1) in shapes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        library = gdstk.Library()
        library.add(cell)
        path = Path(self.folder.name) / "drawing.gds"
        library.write_gds(str(path))
        return layout.measure(path)

    def line(self, lines, start):
        found = [line for line in lines if line.startswith(start)]
        self.assertEqual(len(found), 1, lines)
        return found[0]

    # LU.b

    def test_tie_25_um_away_fails(self):
        lines, good = self.measure([N_PLUS] + tie(25, 0, 26, 1))
        self.assertFalse(good)
        self.assertIn("25.00 um", self.line(lines, "LU.b"))
        self.assertIn("MISSED", self.line(lines, "LU.b"))

    def test_tie_10_um_away_holds(self):
        lines, good = self.measure([N_PLUS] + tie(10, 0, 11, 1))
        self.assertTrue(good)
        self.assertIn("10.00 um", self.line(lines, "LU.b"))

    def test_farthest_area_wins_in_both_orders(self):
        far = (layout.ACTIV, (-15, 0, -14, 1))
        near = (layout.ACTIV, (-5, 0, -4, 1))
        for areas in ((far, near), (near, far)):
            lines, good = self.measure(list(areas) + tie(0, 0, 1, 1))
            self.assertIn("15.00 um", self.line(lines, "LU.b"))
            self.assertTrue(good)

    def test_nearest_tie_counts(self):
        lines, _ = self.measure([N_PLUS] + tie(30, 0, 31, 1) + tie(-4, 0, -3, 1))
        self.assertIn("4.00 um", self.line(lines, "LU.b"))

    def test_area_in_a_well_is_not_n_plus(self):
        lines, good = self.measure([N_PLUS, (layout.NWELL, (-1, -1, 2, 2)), (layout.ACTIV, (30, 0, 31, 1))]
                                   + tie(32, 0, 33, 1))
        self.assertIn("2.00 um", self.line(lines, "LU.b"))
        self.assertTrue(good)

    def test_wells_only_need_no_tie(self):
        lines, good = self.measure([N_PLUS, (layout.NWELL, (-1, -1, 2, 2))])
        self.assertIn("no N+ area outside a well", self.line(lines, "LU.b"))
        self.assertTrue(good)

    def test_no_tie_fails(self):
        with self.assertRaises(layout.RuleError):
            self.measure([N_PLUS])

    # wide lines

    def test_metal1_beside_a_wide_line(self):
        for gap, held in ((0.20, False), (0.25, True)):
            with self.subTest(gap=gap):
                lines, good = self.measure([N_PLUS] + NEAR_TIE + [
                    (layout.METAL[1], (0, 0, 0.5, 5)), (layout.METAL[1], (0.5 + gap, 0, 0.66 + gap, 5))])
                metal = self.line(lines, "Metal1")
                self.assertIn(f"{gap:.3f} um", metal)
                self.assertIn("rule 0.22 um", metal)
                self.assertEqual(good, held)

    def test_narrow_metal2_is_not_judged(self):
        lines, good = self.measure([N_PLUS] + NEAR_TIE + [
            (layout.METAL[2], (0, 0, 0.38, 5)), (layout.METAL[2], (0.6, 0, 0.8, 5))])
        self.assertIn("no wide line", self.line(lines, "Metal2"))
        self.assertTrue(good)

    def test_metal2_rule_is_not_metal1s(self):
        lines, good = self.measure([N_PLUS] + NEAR_TIE + [
            (layout.METAL[2], (0, 0, 0.5, 5)), (layout.METAL[2], (0.73, 0, 0.93, 5))])
        self.assertIn("rule 0.24 um", self.line(lines, "Metal2"))
        self.assertFalse(good)

    def test_short_run_is_not_judged(self):
        lines, good = self.measure([N_PLUS] + NEAR_TIE + [
            (layout.METAL[1], (0, 0, 0.5, 5)), (layout.METAL[1], (0.7, 0, 0.86, 0.8))])
        self.assertIn("no wide line", self.line(lines, "Metal1"))
        self.assertTrue(good)

    def test_very_wide_line_needs_0_6_um(self):
        lines, good = self.measure([N_PLUS] + NEAR_TIE + [
            (layout.METAL[3], (0, 0, 12, 12)), (layout.METAL[3], (12.5, 0, 12.8, 12))])
        metal = self.line(lines, "Metal3")
        self.assertIn("0.500 um", metal)
        self.assertIn("rule 0.6 um", metal)
        self.assertFalse(good)

    def test_top_metal2_needs_5_um_over_a_long_run(self):
        for gap, run, held in ((4.0, 60, False), (5.5, 60, True), (4.0, 40, True)):
            with self.subTest(gap=gap, run=run):
                lines, good = self.measure([N_PLUS] + NEAR_TIE + [
                    (layout.METAL[7], (0, 0, 6, run)), (layout.METAL[7], (6 + gap, 0, 8 + gap, run))])
                metal = self.line(lines, "TopMetal2")
                if run > 50:
                    self.assertIn(f"{gap:.3f} um", metal)
                    self.assertIn("rule 5 um", metal)
                else:
                    self.assertIn("no wide line", metal)
                self.assertEqual(good, held)

    def test_space_on_either_side(self):
        # the neighbour left of the wide line and the one above it are both found
        for neighbour in ((-0.36, 0, -0.2, 5), (0, 5.2, 0.5, 5.36)):
            with self.subTest(neighbour=neighbour):
                shapes = [(layout.METAL[1], (0, 0, 0.5, 5)), (layout.METAL[1], neighbour)]
                if neighbour[1] > 5:
                    shapes = [(layout.METAL[1], (0, 0, 5, 0.5)), (layout.METAL[1], (0, 0.7, 5, 0.86))]
                lines, good = self.measure([N_PLUS] + NEAR_TIE + shapes)
                self.assertIn("0.200 um", self.line(lines, "Metal1"))
                self.assertFalse(good)

    # inputs

    def test_missing_gds_fails(self):
        with self.assertRaises(layout.RuleError):
            layout.measure(Path(self.folder.name) / "absent.gds")

    def test_garbled_gds_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
        with self.assertRaises(layout.RuleError):
            layout.measure(path)

    def test_script_exits_non_zero_on_a_miss(self):
        cell = gdstk.Cell("top")
        for (layer, datatype), (x0, y0, x1, y1) in [N_PLUS] + tie(25, 0, 26, 1):
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        library = gdstk.Library()
        library.add(cell)
        path = Path(self.folder.name) / "far.gds"
        library.write_gds(str(path))
        self.assertEqual(gigrail_core.main(["--measure", str(path)]), 1)
        self.assertEqual(gigrail_core.main(["--measure", str(Path(self.folder.name) / "absent.gds")]), 1)


if __name__ == "__main__":
    unittest.main()
