"""Short tests of the model's fit, its Verilog-A equations and the model bench's figures."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

CASES = ROOT / "tests/cases/model"
PASS = {"i_s": 0.9e-3, "v_t": 0.36, "n": 1.17, "sigma": -0.002, "lambda": 0.3}


def tanh_transfer(v_d, g_m1, i_tail, offset, bias):
    return i_tail * np.tanh(g_m1 * (v_d - offset) / i_tail) + bias


class PassDevice(unittest.TestCase):
    def sweep(self, params, temp=27):
        levels = np.arange(0.05, 0.8001, 0.05)
        v_sg = np.tile(np.arange(0, 0.8, 4e-3), len(levels))
        v_sd = np.repeat(levels, len(v_sg) // len(levels))
        return v_sg, v_sd, fit.pass_current(params, v_sg, v_sd, fit.thermal_voltage(temp))

    def test_known_device_is_recovered(self):
        found = fit.fit_pass(*self.sweep(PASS), 27)
        self.assertAlmostEqual(found["i_s"] / PASS["i_s"], 1, delta=0.01)
        self.assertAlmostEqual(found["v_t"], PASS["v_t"], delta=1e-3)
        self.assertAlmostEqual(found["n"], PASS["n"], delta=0.01)
        self.assertAlmostEqual(found["lambda"], PASS["lambda"], delta=0.01)
        self.assertLess(found["pass_fit_rms"], 1e-3)

    def test_temperature_enters_through_u_t(self):
        hot = fit.fit_pass(*self.sweep(PASS, temp=85), 85)
        self.assertAlmostEqual(hot["n"], PASS["n"], delta=0.01)

    def test_gate_voltage_for_a_current(self):
        u_t = fit.thermal_voltage(27)
        v_sg = fit.source_gate(PASS, 5e-3, 0.6, u_t)
        self.assertAlmostEqual(fit.pass_current(PASS, v_sg, 0.6, u_t) / 5e-3, 1, delta=1e-6)
        self.assertLess(fit.source_gate(PASS, 50e-6, 0.6, u_t), v_sg)

    def test_sweep_without_current_fails(self):
        v_sg, v_sd, i_d = self.sweep(PASS)
        with self.assertRaises(fit.FitError):
            fit.fit_pass(v_sg, v_sd, i_d * 1e-6, 27)


class Amplifier(unittest.TestCase):
    v_d = np.arange(-0.4, 0.15, 2.5e-3)

    def test_known_transfer(self):
        current = tanh_transfer(self.v_d, 110e-6, 19e-6, 10e-3, 0.9e-6)
        found = fit.fit_amplifier(self.v_d, current, 0.9e-6)
        self.assertAlmostEqual(found["offset_reset"], 10e-3, delta=0.05e-3)
        self.assertAlmostEqual(found["g_m1"] / 110e-6, 1, delta=0.01)
        self.assertAlmostEqual(found["i_tail"] / 19e-6, 1, delta=0.02)

    def test_swapped_sign_fails(self):
        current = -tanh_transfer(self.v_d, 110e-6, 19e-6, 10e-3, 0)
        with self.assertRaises(fit.FitError):
            fit.fit_amplifier(self.v_d, current, 0)

    def test_short_sweep_fails(self):
        v_d = np.arange(-0.1, 0.1, 2.5e-3)
        with self.assertRaises(fit.FitError):
            fit.fit_amplifier(v_d, tanh_transfer(v_d, 110e-6, 19e-6, 0, 0), 0)

    def test_output_resistance(self):
        v_gate = np.arange(0.65, 0.97, 5e-3)
        r_ea = fit.fit_output_resistance(v_gate, 2e-6 - (v_gate - 0.7) / 330e3, 0.7, 0.92)
        self.assertAlmostEqual(r_ea / 330e3, 1, delta=1e-6)
        with self.assertRaises(fit.FitError):
            fit.fit_output_resistance(v_gate, (v_gate - 0.7) / 330e3, 0.7, 0.92)


class Supply(unittest.TestCase):
    v_dd = np.arange(1.19, 1.2101, 1e-3)
    v_gate = np.arange(0.66, 0.9701, 5e-3)

    def gate_current(self, slope):
        return 2e-6 + slope * (self.v_gate - 0.92)

    def test_rest_beyond_the_output_conductance(self):
        g_dd = fit.fit_supply(self.v_dd, 0.8e-6 + 3.33e-6 * (self.v_dd - 1.2), self.v_gate,
                              self.gate_current(-3.03e-6), 1.2, 0.92)
        self.assertAlmostEqual(g_dd * 1e6, 0.30, places=6)
        g_dd = fit.fit_supply(self.v_dd, 0.8e-6 + 2.73e-6 * (self.v_dd - 1.2), self.v_gate,
                              self.gate_current(-3.03e-6), 1.2, 0.92)
        self.assertAlmostEqual(g_dd * 1e6, -0.30, places=6)

    def test_slopes_are_local(self):
        bent = self.gate_current(-3e-6) - 20e-6 * np.maximum(self.v_gate - 0.935, 0) ** 2 / 0.03
        g_dd = fit.fit_supply(self.v_dd, 3.3e-6 * self.v_dd, self.v_gate, bent, 1.2, 0.9)
        self.assertAlmostEqual(g_dd * 1e6, 0.30, places=6)

    def test_sweep_missing_the_point_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_supply(self.v_dd, 3.3e-6 * self.v_dd, self.v_gate, self.gate_current(-3e-6), 1.3, 0.92)


class Trim(unittest.TestCase):
    def test_weights_from_single_bits(self):
        offsets = {0: -10e-3, 1: -8.7e-3, 2: -7.4e-3, 4: -4.9e-3, 8: 0.2e-3, 16: 10.3e-3}
        v_os, weights = fit.fit_trim(offsets)
        self.assertEqual(v_os, -10e-3)
        self.assertEqual([round(w * 1e4) for w in weights], [13, 26, 51, 102, 203])

    def test_missing_code_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_trim({0: -10e-3, 1: -8.7e-3, 2: -7.4e-3, 4: -4.9e-3, 16: 10.3e-3})

    def test_svh_in_microvolts(self):
        params = {"v_os": -10.46e-3, **{f"w_{bit}": 1.28e-3 * 2 ** bit for bit in range(5)}}
        text = fit.svh(params, "tt")
        self.assertIn("`define GIGRAIL_VOS_UV -10460\n", text)
        self.assertIn("`define GIGRAIL_WEIGHT4_UV 20480\n", text)
        self.assertIn("`define GIGRAIL_VREF_UV 600000\n", text)


class Passives(unittest.TestCase):
    freq = np.logspace(3, 8, 51)

    def network(self, c_gate):
        """Admittances of the capacitor leaf: the branch, Co with Rb on out, and c_gate to ground on the gate."""
        w = 2j * np.pi * self.freq
        branch = 1 / (3e3 + 1 / (w * 15e-12))
        return branch + w * c_gate, 1 / 12e3 + w * 50e-12 + branch, branch

    def test_known_network(self):
        y_gate, y_out, y_branch = self.network(1e-12)
        found, c_gate = fit.fit_comp(self.freq, y_gate, y_out, y_branch, 0.6 / 12e3, 0.6)
        self.assertAlmostEqual(found["c_c"] / 15e-12, 1, delta=1e-3)
        self.assertAlmostEqual(found["r_z"] / 3e3, 1, delta=1e-3)
        self.assertAlmostEqual(found["c_o"] / 50e-12, 1, delta=1e-3)
        self.assertAlmostEqual(found["r_b"] / 12e3, 1, delta=1e-6)
        self.assertAlmostEqual(c_gate / 1e-12, 1, delta=1e-3)

    def test_swapped_gate_and_branch_fail(self):
        y_gate, y_out, y_branch = self.network(2e-12)
        with self.assertRaisesRegex(fit.FitError, "below zero"):
            fit.fit_comp(self.freq, y_branch, y_out, y_gate, 0.6 / 12e3, 0.6)

    def test_schematic_leaf_has_no_gate_wiring(self):
        y_gate, y_out, y_branch = self.network(0)
        _, c_gate = fit.fit_comp(self.freq, y_gate, y_out, y_branch, 0.6 / 12e3, 0.6)
        self.assertEqual(c_gate, 0)

    def test_gate_side_below_the_branch_fails(self):
        y_gate, y_out, y_branch = self.network(-0.1e-12)
        with self.assertRaisesRegex(fit.FitError, "below zero"):
            fit.fit_comp(self.freq, y_gate, y_out, y_branch, 0.6 / 12e3, 0.6)

    def gate_node(self, c_out):
        w = 2j * np.pi * self.freq
        return w * 4e-12, w * 5e-12, w * 6.5e-12, w * 0.9e-12, 1e-4 + w * (0.9e-12 + c_out)

    def test_gate_charge_over_swing(self):
        c_g, c_gd, levels, c_out = fit.fit_gate(self.freq, *self.gate_node(0.4e-12))
        self.assertAlmostEqual(c_g / ((4 + 20 + 6.5) / 6 * 1e-12), 1, delta=1e-6)
        self.assertAlmostEqual(c_gd / 0.9e-12, 1, delta=1e-6)
        self.assertEqual([round(c * 1e13) for c in levels], [40, 50, 65])
        self.assertAlmostEqual(c_out / 0.4e-12, 1, delta=1e-6)

    def test_output_below_its_part_to_the_gate_fails(self):
        with self.assertRaisesRegex(fit.FitError, "below its part to the gate"):
            fit.fit_gate(self.freq, *self.gate_node(-0.5e-12))

    def test_inductive_gate_fails(self):
        bleed, middle, full, coupled, output = self.gate_node(0.4e-12)
        with self.assertRaises(fit.FitError):
            fit.fit_gate(self.freq, 1 / bleed, middle, full, coupled, output)

    def test_coupling_above_total_fails(self):
        bleed, middle, full, _, output = self.gate_node(0.4e-12)
        with self.assertRaises(fit.FitError):
            fit.fit_gate(self.freq, bleed, middle, full, bleed * 2.25, output)


class PassFingers(unittest.TestCase):

    def test_schematic_is_one_device(self):
        fingers = fit.pass_fingers((ROOT / "cells/gigrail_pass.spice").read_text())
        self.assertEqual(len(fingers), 1)
        line, node, count = fingers[0]
        self.assertEqual(count, 1)
        self.assertTrue(line.startswith(f"XF0 {node} gate vdd vdd sg13_lv_pmos"))
        self.assertIn("ng=240", line)

    def test_kinds_and_counts(self):
        fingers = fit.pass_fingers((CASES / "pass_fingers.spice").read_text())
        self.assertEqual([count for *_, count in fingers], [2, 1])
        self.assertTrue(fingers[0][0].startswith("XF0 vdd gate out0 vdd "))
        self.assertTrue(fingers[1][0].startswith("XF1 out1 gate vdd vdd "))
        self.assertIn("as=3.4p", fingers[1][0])
        deck = fit.pass_deck(Path("/models/header.spice"), fingers, 1.2)
        self.assertIn("let id = -(2 * i(Vm0) + 1 * i(Vm1))", deck)
        self.assertIn("Vm1 out out1 0", deck)

    def test_stray_device_missing_and_empty_fail(self):
        texts = [(CASES / "pass_stray.spice").read_text(), "* nothing\n",
                 ".subckt gigrail_pass gate out vdd\nC0 gate out 1f\n.ends gigrail_pass\n"]
        for text in texts:
            with self.subTest(text=text[:30]), self.assertRaises(fit.FitError):
                fit.pass_fingers(text)


class Decks(unittest.TestCase):
    INCLUDES = [Path("/models/header.spice"), Path("/cells/leaves.spice")]

    def elements(self, deck):
        """Names of the deck's element lines, ahead of its control block."""
        circuit = deck.lower().split(".control")[0]
        return [line.split()[0] for line in circuit.splitlines()
                if line.strip() and not line.lstrip().startswith(("*", "."))]

    def test_amplifier_runs_on_the_core_alone(self):
        deck = fit.amplifier_deck(self.INCLUDES, 1.2, 1.2, 0.92, 0.71)
        self.assertIn("xcore", self.elements(deck))
        self.assertNotIn("gigrail_pass", deck)

    def test_gate_node_has_only_the_leaves(self):
        # the top's wiring is in the drawn leaves now: no capacitor of our own on any node
        deck = fit.gate_deck(self.INCLUDES, 1.2, 1.2, 0.92, 0.71)
        found = self.elements(deck)
        self.assertEqual([name for name in found if name.startswith("x")], ["xcore", "xpass"])
        self.assertFalse([name for name in found if name.startswith("c")])
        self.assertIn("wrdata gate_output.txt", deck)

    def test_compensation_writes_the_branch(self):
        deck = fit.comp_deck(self.INCLUDES, 0.9)
        self.assertEqual(self.elements(deck)[0], "xcomp")
        self.assertIn("let y = i(Vout)\nwrdata branch_ac.txt y", deck)


class Runs(unittest.TestCase):
    def test_table_is_read(self):
        table = fit.read_table(CASES / "transfer.txt", 2)
        self.assertEqual(table.shape, (5, 2))
        self.assertAlmostEqual(table[0, 1], -1.5e-5)

    def test_missing_run_fails(self):
        with self.assertRaisesRegex(fit.FitError, "missing"):
            fit.read_table(CASES / "absent.txt", 2)

    def test_garbled_run_fails(self):
        with self.assertRaisesRegex(fit.FitError, "not a number"):
            fit.read_table(CASES / "garbled.txt", 2)

    def test_short_row_fails(self):
        with self.assertRaisesRegex(fit.FitError, "columns"):
            fit.read_table(CASES / "short_row.txt", 2)

    def test_missing_core_run_fails(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(fit.FitError):
                fit.fit_runs(work, 1.2, 0.92, 0.71, {**PASS, "pass_fit_rms": 0.03}, {}, 0)


class BenchFigures(unittest.TestCase):
    def test_error_in_both_directions(self):
        self.assertAlmostEqual(bench.error_percent(110, 100), 10)
        self.assertAlmostEqual(bench.error_percent(90, 100), 10)
        self.assertAlmostEqual(bench.error_percent(100, 90), 11.111111, places=5)

    def test_no_transistor_undershoot_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.error_percent(80, 0)

    def test_macro_is_swapped_once(self):
        deck = bench.model_deck(bench.LOADSTEP, "* header\n", {"g_m1": 1e-4})
        self.assertEqual(deck.count("Nmodel ref sense out ib pd t4 t3 t2 t1 t0 vdd vss gigrail_fitted"), 1)
        self.assertNotIn("gigrail_core", deck)

    def test_macro_with_other_ports_fails(self):
        with self.assertRaisesRegex(bench.BenchError, "ports"):
            bench.model_deck(CASES / "old_ports.sp", "* header\n", {"g_m1": 1e-4})

    def test_ports_over_continuation_lines(self):
        text = ".subckt gigrail ref sense out ib\n+ pd t4 t3 t2 t1 t0\n+ vdd vss\nR1 out vss 1k\n.ends gigrail"
        self.assertEqual(bench.macro_ports(text), bench.PORTS)

    def test_deck_without_macro_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.model_deck(CASES / "no_macro.sp", "* header\n", {"g_m1": 1e-4})

    def test_step_record_keeps_its_time_steps(self):
        deck = bench.model_deck(bench.LOADSTEP, "* header\n", {"g_m1": 1e-4})
        before = [line.split() for line in deck.splitlines() if line.split()[:1] == ["tran"]]
        after = [line.split() for line in bench.step_only(deck).splitlines() if line.split()[:1] == ["tran"]]
        self.assertEqual(len(before), 1)
        self.assertEqual(after, [before[0][:2] + [bench.STEP_END] + before[0][3:]])

    def test_step_record_needs_one_tran(self):
        with self.assertRaisesRegex(bench.BenchError, "found 0 tran"):
            bench.step_only("* no transient\nop\n.end\n")
        with self.assertRaisesRegex(bench.BenchError, "found 2 tran"):
            bench.step_only("* two\ntran 5n 36u\ntran 5n 40u 0 10n\n.end\n")


class Undershoot(unittest.TestCase):
    """The step's undershoot read from records that end after the step or run on past the release."""

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def record(self, end, dip=0.08, tau=0.3e-6, demand=5e-3):
        """0.6 V before the 1 us edge at 3 us; a dip that recovers to 0.595 V; the release at 19 us
        lifts the output 0.1 V and then sinks it 0.2 V below, which the undershoot must not see."""
        time = np.arange(0, end + 1e-12, 10e-9)
        edge = np.clip((time - 3e-6) / 1e-6, 0, 1)
        release = np.clip((time - 19e-6) / 1e-6, 0, 1)
        iload = demand * (edge - release)
        after = np.maximum(time - 3.2e-6, 0)
        vout = 0.6 - 0.005 * edge - dip * np.where(time > 3.2e-6, np.exp(-after / tau), edge / 0.2)
        vout += np.where(time > 19.2e-6, 0.1 - 0.3 * np.clip((time - 21e-6) / 1e-6, 0, 1), 0)
        vout += np.where(time > 23e-6, 0.2 + 0.005, 0)
        lines = [" time vout iload"] + [f" {t:.10e} {v:.10e} {i:.10e}" for t, v, i in zip(time, vout, iload)]
        (self.folder / "loadstep.txt").write_text("\n".join(lines) + "\n")

    def test_cut_record(self):
        self.record(7e-6)
        self.assertAlmostEqual(bench.undershoot(self.folder), 80 + 1, delta=0.01)

    def test_whole_record_agrees_with_the_loadstep_bench(self):
        self.record(36e-6)
        figures, _ = measure.measure("loadstep", self.folder)
        self.assertAlmostEqual(bench.undershoot(self.folder), figures["undershoot"], places=9)
        self.assertAlmostEqual(bench.undershoot(self.folder), 81, delta=0.01)

    def test_record_cut_before_the_output_returns_fails(self):
        self.record(7e-6, tau=3e-6)
        with self.assertRaisesRegex(measure.MeasureError, "run longer"):
            bench.undershoot(self.folder)

    def test_record_without_a_step_fails(self):
        self.record(7e-6, demand=0)
        with self.assertRaisesRegex(bench.BenchError, "never steps"):
            bench.undershoot(self.folder)

    def test_missing_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            bench.undershoot(self.folder)


class Equations(unittest.TestCase):
    """The compiled model's operating point against its equations solved here."""

    PARAMS = {"g_m1": 110e-6, "i_tail": 19e-6, "r_ea": 330e3, "g_dd": 0.3e-6, "v_dd0": 1.1,
              "v_os": -10e-3, "w_0": 1.3e-3,
              "w_1": 2.6e-3, "w_2": 5.1e-3, "w_3": 10.2e-3, "w_4": 20.3e-3, "c_g": 5e-12,
              "c_gd": 0.9e-12, "c_c": 15e-12, "r_z": 3e3, "c_o": 51e-12, "r_b": 12e3, **PASS}

    def expected(self, code, iload, vdd=1.2):
        p = self.PARAMS
        trim = sum(p[f"w_{bit}"] for bit in range(5) if code >> bit & 1)
        u_t = fit.thermal_voltage(27)

        def gate_error(v_out):
            v_sg = fit.source_gate(p, v_out / p["r_b"] + iload, vdd - v_out, u_t)
            v_d = v_out - 0.6 - p["v_os"] - trim
            return (p["i_tail"] * math.tanh(p["g_m1"] * v_d / p["i_tail"]) + v_sg / p["r_ea"]
                    + p["g_dd"] * (vdd - p["v_dd0"]))

        low, high = 0.5, 0.7
        for _ in range(60):
            middle = (low + high) / 2
            if gate_error(middle) < 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    @classmethod
    def setUpClass(cls):
        cls.work = tempfile.TemporaryDirectory()
        cls.osdi = bench.compile_model(cls.work.name)

    @classmethod
    def tearDownClass(cls):
        cls.work.cleanup()

    def operating_point(self, v_pd, iload):
        """Output and internal gate voltage at code 10010, with pd driven through 1 kOhm."""
        deck = "\n".join([
            "* gigrail model operating point",
            bench.model_macro(self.PARAMS),
            "Vdd vdd 0 1.2",
            "Vref ref 0 0.6",
            "Rsense out sense 1",
            "Iib vdd ib 10u",
            "Vt4 t4 0 1.2", "Vt3 t3 0 0", "Vt2 t2 0 0", "Vt1 t1 0 1.2", "Vt0 t0 0 0",
            f"Vpd pdd 0 {v_pd:g}", "Rpd pdd pd 1k",
            f"Iload out 0 {iload:g}",
            "xdut ref sense out ib pd t4 t3 t2 t1 t0 vdd 0 gigrail",
            ".control", "op", "let vout = v(out)", 'let vgate = v("n.xdut.nmodel#gate")', "print vout vgate",
            ".endc", ".end",
        ]) + "\n"
        figures = ngspice.figures(bench.run_model(deck, self.work.name, self.osdi, "op"))
        return figures["vout"], figures["vgate"]

    def test_operating_point(self):
        for v_pd in (0, 0.4):
            with self.subTest(v_pd=v_pd):
                vout, _ = self.operating_point(v_pd, 2e-3)
                self.assertAlmostEqual(vout, self.expected(0b10010, 2e-3), delta=20e-6)

    def test_power_down(self):
        # the pass device's leakage with its gate at vdd is all that reaches the bleed
        leakage = self.PARAMS["r_b"] * fit.pass_current(self.PARAMS, 0, 1.2, fit.thermal_voltage(27))
        for v_pd in (0.8, 1.2):
            with self.subTest(v_pd=v_pd):
                vout, vgate = self.operating_point(v_pd, 0)
                self.assertAlmostEqual(vgate, 1.2, delta=2e-3)
                self.assertLess(vout, 1e-3)
                self.assertAlmostEqual(vout / leakage, 1, delta=0.05)


if __name__ == "__main__":
    unittest.main()
