"""Known-answer tests of the path resistance measure on small drawings."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing as layout  # noqa: E402
import gigrail_pass  # noqa: E402
import resistance  # noqa: E402

# the process specification's maximum values, raised from 27 C to 85 C
METAL1 = 0.135 * (1 + 3400e-6 * 58)
METAL2 = 0.103 * (1 + 3500e-6 * 58)
CONT, VIA, TOP_VIA1, TOP_VIA2 = 22.0, 20.0, 4.0, 2.2


def terminal(x0, y0, x1, y1):
    """A source contact: Cont on an Activ area that a poly finger crosses beside it."""
    return [(layout.CONT, (x0, y0, x1, y1)), (layout.ACTIV, (x0 - 0.1, y0 - 0.2, x1 + 0.6, y1 + 0.2)),
            (layout.POLY, (x1 + 0.2, y0 - 0.5, x1 + 0.4, y1 + 0.5))]


def pin(level, net, x0, y0, x1, y1):
    return [(layout.PIN[level], (x0, y0, x1, y1)), ("label", level, net, ((x0 + x1) / 2, (y0 + y1) / 2))]


class Paths(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, shapes, name="drawing.gds"):
        cell = gdstk.Cell("top")
        for shape in shapes:
            if shape[0] == "label":
                _, level, net, origin = shape
                layer, texttype = layout.TEXT[level]
                cell.add(gdstk.Label(net, origin, layer=layer, texttype=texttype))
                continue
            (layer, datatype), (x0, y0, x1, y1) = shape
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        library = gdstk.Library()
        library.add(cell)
        path = Path(self.folder.name) / name
        library.write_gds(str(path))
        return path

    def measure(self, shapes, net="vdd"):
        return resistance.measure(self.write(shapes), [net])[net]

    def assertOhms(self, measured, metal, cuts):
        """Within 1 % of the metal's share, so that the cuts cannot hide an error in the squares."""
        self.assertAlmostEqual(measured, metal + cuts, delta=0.01 * metal)

    def test_ten_squares_of_metal1(self):
        shapes = [(layout.METAL[1], (-1, 0, 10.16, 1))] + pin(1, "vdd", -1, 0, 0, 1) + terminal(10, 0, 10.16, 1)
        value, _ = self.measure(shapes)
        self.assertOhms(value, 10 * METAL1, CONT)

    def test_two_equal_paths_read_half(self):
        shapes = [(layout.METAL[1], (-10.66, 0, 10.66, 1))] + pin(1, "vdd", -0.5, 0, 0.5, 1)
        shapes += terminal(10.5, 0, 10.66, 1) + terminal(-10.66, 0, -10.5, 1)
        value, _ = self.measure(shapes)
        self.assertOhms(value, 10 * METAL1 / 2, CONT / 2)

    def test_worst_terminal_in_both_orders(self):
        for side in (1, -1):
            with self.subTest(side=side):
                near, far = 40.5 * -side, 80.5 * side
                shapes = [(layout.METAL[1], (-81, 0, 81, 1))] + pin(1, "vdd", -0.5, 0, 0.5, 1)
                for x in (near, far):
                    outward = x + (0.16 if x > 0 else -0.16)
                    shapes += terminal(min(x, outward), 0, max(x, outward), 1)
                value, (x, _) = self.measure(shapes)
                self.assertOhms(value, 80 * METAL1 / 2, CONT / 2)
                self.assertEqual(x > 0, side > 0)

    def test_terminals_within_a_box(self):
        # one terminal 10 squares out, one 80 squares out; the box keeps the near one, then neither
        shapes = [(layout.METAL[1], (-1, 0, 80.16, 1))] + pin(1, "vdd", -1, 0, 0, 1)
        shapes += terminal(10, 0, 10.16, 1) + terminal(80, 0, 80.16, 1)
        path = self.write(shapes)
        value, (x, _) = resistance.measure(path, ["vdd"], within=(5, -1, 20, 2))["vdd"]
        self.assertOhms(value, 10 * METAL1, CONT)
        self.assertLess(x, 20)
        with self.assertRaises(resistance.PathError):
            resistance.measure(path, ["vdd"], within=(30, -1, 40, 2))

    def test_via_stack_adds_its_cuts(self):
        stack = (-0.5, 0, 0, 1)
        shapes = [(layout.METAL[1], (-0.5, 0, 10.16, 1))] + terminal(10, 0, 10.16, 1)
        shapes += [(layout.METAL[level], stack) for level in range(2, 8)]
        shapes += [(layout.VIA[level], stack) for level in range(1, 7)]
        shapes += pin(7, "vdd", *stack)
        value, _ = self.measure(shapes)
        self.assertOhms(value, 10 * METAL1, TOP_VIA2 + TOP_VIA1 + 4 * VIA + CONT)

    def test_series_path_on_two_metals_in_both_orders(self):
        for upper, lower in ((100, 50), (50, 100)):
            with self.subTest(metal2=upper, metal1=lower):
                end = upper + 0.2 + lower
                shapes = [(layout.METAL[2], (-1, 0, upper + 0.2, 1)), (layout.VIA[1], (upper, 0, upper + 0.2, 1)),
                          (layout.METAL[1], (upper, 0, end + 0.16, 1))]
                shapes += pin(2, "vdd", -1, 0, 0, 1) + terminal(end, 0, end + 0.16, 1)
                value, _ = self.measure(shapes)
                self.assertOhms(value, upper * METAL2 + lower * METAL1, VIA + CONT)

    # inputs

    def test_missing_gds_fails(self):
        with self.assertRaises(resistance.PathError):
            resistance.measure(Path(self.folder.name) / "absent.gds", ["vdd"])

    def test_garbled_gds_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
        with self.assertRaises(resistance.PathError):
            resistance.measure(path, ["vdd"])

    def test_net_without_pin_label_fails(self):
        shapes = [(layout.METAL[1], (-1, 0, 10.16, 1))] + pin(1, "vdd", -1, 0, 0, 1) + terminal(10, 0, 10.16, 1)
        with self.assertRaises(resistance.PathError):
            self.measure(shapes, "out")

    def test_net_without_terminal_fails(self):
        # a contact on a tie, which no poly crosses, is no terminal
        shapes = [(layout.METAL[1], (-1, 0, 10.16, 1)), (layout.CONT, (10, 0, 10.16, 1)),
                  (layout.ACTIV, (9.9, -0.2, 10.3, 1.2))] + pin(1, "vdd", -1, 0, 0, 1)
        with self.assertRaises(resistance.PathError):
            self.measure(shapes)

    # the layout script's use of it

    def contacts(self, net, y, count):
        """A Metal1 bar on a pin with `count` source contacts along it."""
        shapes = [(layout.METAL[1], (-1, y, 0.5, y + 50))] + pin(1, net, -1, y, 0, y + 50)
        shapes += [(layout.ACTIV, (0.1, y - 0.5, 0.6, y + 50.5)), (layout.POLY, (0.45, y - 1, 0.55, y + 51))]
        step = 50 / count
        shapes += [(layout.CONT, (0.2, y + index * step, 0.36, y + index * step + 0.16)) for index in range(count)]
        return shapes

    def test_script_holds_the_vdd_limit_and_writes_both_paths(self):
        for count, held in ((100, True), (1, False)):
            with self.subTest(contacts=count):
                path = self.write(self.contacts("vdd", 0, count) + self.contacts("out", 100, 100), f"pass{count}.gds")
                with contextlib.redirect_stdout(io.StringIO()):
                    self.assertEqual(gigrail_pass.report(None, path), held)
                lines = path.with_name(path.stem + ".paths.spice").read_text().splitlines()
                self.assertEqual(len(lines), 3)
                self.assertTrue(lines[0].startswith("* written by layout/gigrail_pass.py"))
                self.assertRegex(lines[1], r"^\.param r_vdd_path=\d+\.\d{3}$")
                self.assertRegex(lines[2], r"^\.param r_out_path=\d+\.\d{3}$")
                vdd = float(lines[1].split("=")[1])
                self.assertAlmostEqual(vdd, CONT / count, delta=0.05 * CONT / count + 0.002)


if __name__ == "__main__":
    unittest.main()
