import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "gmid.py"
sys.path.insert(0, str(ROOT / "tools"))

import gmid  # noqa: E402
import ngspice  # noqa: E402

N_UT = 0.04
THRESHOLD = 0.4
SCALE = 1e-6
LEAK = 1e-10
VGS = np.arange(gmid.GATE_POINTS) * gmid.GATE_STEP


def softplus_device(vgs, leak=LEAK):
    """Current and gm of a device with I = SCALE * ln(1 + exp(u))^2 plus a flat leakage."""
    u = (vgs - THRESHOLD) / (2 * N_UT)
    smooth = np.log1p(np.exp(u))
    ids = SCALE * smooth ** 2 + leak
    gm = SCALE * smooth / (1 + np.exp(-u)) / N_UT
    return ids, gm


def ekv_device(gm_id_head=None):
    """A sweep that follows gm/ID = 2 / (n U_T (1 + sqrt(1 + 4 IC))), optionally with a leaky start."""
    ic = np.logspace(-6, 2, len(VGS))
    gm_id = 2 / (N_UT * (1 + np.sqrt(1 + 4 * ic)))
    if gm_id_head is not None:
        gm_id[:len(gm_id_head)] = gm_id_head
    ids = SCALE * ic
    return ic, ids, gm_id * ids


def synthetic_rows(leak=LEAK):
    ids, gm = softplus_device(VGS, leak)
    flat = np.ones_like(VGS)
    return gmid.derive(1.0, 0.3, 0.0, VGS, ids, gm, gm / 50, 0.4 * flat, 0.1 * flat)


class InversionCoefficient(unittest.TestCase):
    def test_known_points(self):
        self.assertAlmostEqual(float(gmid.inversion_coefficient(1 / N_UT, N_UT)), 0.0, delta=1e-12)
        self.assertAlmostEqual(float(gmid.inversion_coefficient(0.5 / N_UT, N_UT)), 2.0, delta=1e-9)
        # x = 1/4: ((8 - 1)^2 - 1) / 4 = 12, and 2 / (1 + sqrt(49)) = 1/4 checks it backwards
        self.assertAlmostEqual(float(gmid.inversion_coefficient(0.25 / N_UT, N_UT)), 12.0, delta=1e-9)

    def test_above_peak_is_clipped(self):
        self.assertEqual(float(gmid.inversion_coefficient(1.05 / N_UT, N_UT)), 0.0)


class Derive(unittest.TestCase):
    def check_ekv(self, head):
        ic, ids, gm = ekv_device(head)
        flat = np.ones_like(VGS)
        rows = gmid.derive(2.0, 0.6, 0.2, VGS, ids, gm, gm / 40, 0.3 * flat, 0.1 * flat)
        start = len(head)
        self.assertEqual(gmid.peak_index(rows[:, 5]), start)
        self.assertTrue(np.all(rows[:start, 9] == 0))
        middle = int(np.argmin(np.abs(ic - 2.0)))
        self.assertAlmostEqual(rows[middle, 9] / ic[middle], 1.0, delta=1e-3)
        self.assertAlmostEqual(rows[-1, 9] / ic[-1], 1.0, delta=1e-3)
        self.assertAlmostEqual(rows[middle, 4], ids[middle] / gmid.WIDTH, delta=1e-9 * ids[middle])
        self.assertAlmostEqual(rows[middle, 6], 40.0, delta=1e-9)
        self.assertEqual(tuple(rows[0, :3]), (2.0, 0.6, 0.2))

    def test_leakage_spike_above_peak(self):
        self.check_ekv(np.linspace(5.0, 0.5, 12) / N_UT)

    def test_leakage_floor_below_peak(self):
        self.check_ekv(np.linspace(0.5, 0.95, 12) / N_UT)

    def test_square_law_and_exponential(self):
        rows = synthetic_rows(leak=0.0)
        weak = rows[VGS <= 0.05]
        self.assertTrue(np.allclose(weak[:, 5] * N_UT, 1.0, atol=0.01))
        strong = rows[VGS >= 1.0]
        self.assertTrue(np.allclose(strong[:, 5] * (strong[:, 3] - THRESHOLD) / 2, 1.0, atol=0.01))


class Lookup(unittest.TestCase):
    def setUp(self):
        self.rows = synthetic_rows()
        self.target = 0.5025
        ids, gm = softplus_device(self.target)
        self.gm_id = gm / ids
        self.id_per_w = ids / gmid.WIDTH

    def test_by_gm_id_uses_falling_branch(self):
        rising = self.rows[:gmid.peak_index(self.rows[:, 5])]
        self.assertLess(rising[0, 5], self.gm_id)
        point = gmid.lookup(self.rows, 1, 0.3, 0, gm_id=self.gm_id)
        self.assertAlmostEqual(point["vgs"] / self.target, 1.0, delta=0.005)
        self.assertAlmostEqual(point["id_per_w"] / self.id_per_w, 1.0, delta=0.005)

    def test_gate_leakage_spike(self):
        ids, gm = softplus_device(VGS)
        gm[:4] = ids[:4] * np.array([80.0, 60.0, 40.0, 20.0])
        flat = np.ones_like(VGS)
        rows = gmid.derive(1.0, 0.3, 0.0, VGS, ids, gm, gm / 50, 0.4 * flat, 0.1 * flat)
        peak = gmid.falling_branch(rows)[0]
        self.assertLess(peak[5], 30)
        self.assertGreater(peak[3], 0.05)
        point = gmid.lookup(rows, 1, 0.3, 0, gm_id=self.gm_id)
        self.assertAlmostEqual(point["vgs"] / self.target, 1.0, delta=0.005)
        with self.assertRaises(gmid.TableError):
            gmid.lookup(rows, 1, 0.3, 0, gm_id=peak[5] * 1.01)

    def test_by_vgs_and_current(self):
        point = gmid.lookup(self.rows, 1, 0.3, 0, vgs=self.target)
        self.assertAlmostEqual(point["gm_id"] / self.gm_id, 1.0, delta=0.005)
        point = gmid.lookup(self.rows, 1, 0.3, 0, id_per_w=self.id_per_w)
        self.assertAlmostEqual(point["vgs"] / self.target, 1.0, delta=0.005)

    def test_outside_table(self):
        peak = gmid.falling_branch(gmid.select(self.rows, 1, 0.3, 0))[0, 5]
        with self.assertRaises(gmid.TableError):
            gmid.lookup(self.rows, 1, 0.3, 0, gm_id=peak * 1.01)
        with self.assertRaises(gmid.TableError):
            gmid.lookup(self.rows, 2, 0.3, 0, gm_id=10)
        with self.assertRaises(gmid.TableError):
            gmid.lookup(self.rows, 1, 0.2, 0, gm_id=10)
        with self.assertRaises(gmid.TableError):
            gmid.lookup(self.rows, 1, 0.3, 0, vgs=1.3)
        with self.assertRaises(gmid.TableError):
            gmid.lookup(self.rows, 1, 0.3, 0, gm_id=10, vgs=0.5)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            gmid.write_table(self.rows, gmid.table_path("nmos", "tt", folder))
            base = [sys.executable, str(TOOL), "--tables", folder, "lookup", "--device", "nmos",
                    "--vds", "0.3", "--vsb", "0"]
            good = subprocess.run(base + ["--l", "1", "--gm-id", f"{self.gm_id:.9g}"],
                                  capture_output=True, text=True)
            self.assertEqual(good.returncode, 0, good.stderr)
            self.assertAlmostEqual(ngspice.figures(good.stdout)["vgs"] / self.target, 1.0, delta=0.005)
            for extra in (["--l", "1", "--gm-id", "30"], ["--l", "3", "--gm-id", "10"]):
                bad = subprocess.run(base + extra, capture_output=True, text=True)
                self.assertNotEqual(bad.returncode, 0)
                self.assertIn("gmid:", bad.stderr)


class BadInputs(unittest.TestCase):
    def test_tables(self):
        for name in ("gmid_missing_column.csv", "gmid_garbled.csv", "gmid_absent.csv"):
            with self.subTest(name=name), self.assertRaises(gmid.TableError):
                gmid.read_table(CASES / name)

    def test_short_sweep(self):
        with self.assertRaises(ngspice.SimulationError):
            gmid.read_sweep(CASES / "gmid_sweep_truncated.txt", "nmos", (0.13,))

    def test_unknown_device(self):
        with self.assertRaises(gmid.TableError):
            gmid.table_path("nokit", "tt")


class Deck(unittest.TestCase):
    def test_pmos_polarity(self):
        text = gmid.deck("pmos", "tt", 27, (1,))
        self.assertIn("xm0 d g 0 b sg13_lv_pmos w=10u l=1u ng=1", text)
        self.assertIn("alter vd dc = -0.3", text)
        self.assertIn("alter vb dc = 0.2", text)
        self.assertIn("dc vg 0 -1.2 -0.005", text)
        self.assertIn("alter vb dc = -0.2", gmid.deck("nmos", "tt", 27, (1,)))


class Simulation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        cls.tables = {}
        for corner in ("tt", "ss_cold", "ff_cold"):
            path, _ = gmid.build_table("nmos", corner, cls.work.name, lengths=(1,), force=True)
            cls.tables[corner] = gmid.read_table(path)

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def test_typical(self):
        rows = self.tables["tt"]
        self.assertEqual(len(rows), gmid.GATE_POINTS * len(gmid.DRAIN_VOLTAGES) * len(gmid.BODY_VOLTAGES))
        for vds in gmid.DRAIN_VOLTAGES:
            for vsb in gmid.BODY_VOLTAGES:
                sweep = gmid.select(rows, 1, vds, vsb)
                self.assertTrue(np.all(np.diff(sweep[:, 4]) > 0))
        peak = gmid.falling_branch(gmid.select(rows, 1, 0.3, 0))[0, 5]
        self.assertGreater(peak, 22)
        self.assertLess(peak, 36)
        body = [gmid.lookup(rows, 1, 0.3, vsb, vgs=0.6)["vth"] for vsb in gmid.BODY_VOLTAGES]
        self.assertGreater(body[1], body[0] + 0.01)

    def test_slow_below_fast(self):
        slow = gmid.lookup(self.tables["ss_cold"], 1, 0.3, 0, vgs=0.6)["id_per_w"]
        fast = gmid.lookup(self.tables["ff_cold"], 1, 0.3, 0, vgs=0.6)["id_per_w"]
        self.assertLess(slow, 0.9 * fast)

    def test_missing_section(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ngspice.SimulationError):
                gmid.simulate("nmos", "nokit", 27, folder, lengths=(1,))
            with self.assertRaises(ngspice.SimulationError):
                ngspice.run(gmid.deck("nmos", "nokit", 27, (1,)), folder)
            command = ["--tables", folder, "build", "--device", "nmos", "--corner", "nokit"]
            with mock.patch.dict(gmid.CORNERS, {"nokit": ("nokit", 27)}), mock.patch("sys.stderr"):
                self.assertEqual(gmid.main(command), 1)
            refused = subprocess.run([sys.executable, str(TOOL)] + command, capture_output=True)
            self.assertNotEqual(refused.returncode, 0)


if __name__ == "__main__":
    unittest.main()
