"""Known answers for the common-mode window arithmetic of tools/headroom.py."""

import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import headroom  # noqa: E402
import measure  # noqa: E402


class Window(unittest.TestCase):
    vref = np.linspace(0.35, 0.85, 251)

    def test_both_edges(self):
        # follows with a 3 mV offset from 0.42 to 0.77 V, falls away outside
        vout = self.vref + 3e-3 - 0.5 * np.clip(0.42 - self.vref, 0, None) - 0.5 * np.clip(self.vref - 0.77, 0, None)
        low, high = headroom.window(self.vref, vout)
        self.assertAlmostEqual(low, 0.41, delta=0.0021)
        self.assertAlmostEqual(high, 0.78, delta=0.0021)

    def test_edges_not_swapped(self):
        # only the upper edge is near: the window's low end stays at the sweep's start
        vout = self.vref - 1.0 * np.clip(self.vref - 0.7, 0, None)
        low, high = headroom.window(self.vref, vout)
        self.assertAlmostEqual(low, 0.35)
        self.assertAlmostEqual(high, 0.705, delta=0.0021)

    def test_not_a_number(self):
        vout = self.vref.copy()
        vout[100] = np.nan
        with self.assertRaises(measure.MeasureError):
            headroom.window(self.vref, vout)


if __name__ == "__main__":
    unittest.main()
