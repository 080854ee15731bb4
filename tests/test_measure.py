"""Known-answer tests for tools/measure.py."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import ngspice  # noqa: E402

US = 1e-6
MA = 1e-3


def write_table(path, scale, columns):
    """A file laid out as wrdata writes it, complex vectors as a real and an imaginary column."""
    names = [scale[0]]
    data = [np.asarray(scale[1], dtype=float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(*data):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


class Folder(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def figures_of(self, kind):
        return measure.measure(kind, self.folder)

    def assertClose(self, value, expected, relative):
        self.assertLessEqual(abs(value - expected), relative * abs(expected),
                             f"{value} is not within {relative:.1%} of {expected}")


# wrdata format, from files that ngspice wrote

class WrdataFormat(Folder):

    def test_complex_vector_is_real_then_imaginary(self):
        scale, table = measure.read_table(CASES / "rc_ac.txt")
        self.assertEqual(scale, "frequency")
        expected = 1 / (1 + 1j * table["frequency"] / 1e3)
        self.assertTrue(np.iscomplexobj(table["vout"]))
        np.testing.assert_allclose(table["vout"], expected, rtol=1e-6)
        self.assertFalse(np.iscomplexobj(table["vdb"]))
        np.testing.assert_allclose(table["vdb"], 20 * np.log10(np.abs(expected)), atol=1e-6)

    def test_real_vectors(self):
        scale, table = measure.read_table(CASES / "rc_tran.txt")
        self.assertEqual(scale, "time")
        self.assertEqual(sorted(table), ["time", "vin", "vout"])
        time = table["time"]
        late = time >= 0.5 * US
        np.testing.assert_allclose(table["vout"][late], 1 - np.exp(-(time[late] - 0.5e-9) / US), atol=2e-3)

    def check_fails(self, text):
        path = self.folder / "table.txt"
        path.write_text(text)
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_missing_header(self):
        self.check_fails(" 1.0e-09  2.0e-01 \n 2.0e-09  3.0e-01 \n")

    def test_scale_written_per_vector(self):
        self.check_fails(" time vout time vdd \n 0 1 0 2 \n")

    def test_short_row(self):
        self.check_fails(" time vout vdd \n 0 1 2 \n 1 1 \n")

    def test_nan(self):
        self.check_fails(" time vout \n 0 1 \n 1 nan \n")

    def test_garbled_number(self):
        self.check_fails(" time vout \n 0 1 \n 1 1.2.3e-4 \n")

    def test_empty_file(self):
        self.check_fails("")

    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.folder / "absent.txt")


# loop

def pole_loop(s, gain=1000.0, first=2 * math.pi * 1e3, second=2 * math.pi * 1e6, third=None):
    value = gain / ((1 + s / first) * (1 + s / second))
    if third:
        value = value / (1 + s / third)
    return value


def source_impedance(s):
    return 300 / (1 + s * 300 * 20e-12)


def load_impedance(s):
    return 1500 / (1 + s * 1500 * 2e-12)


class Loop(Folder):
    freq = np.logspace(0, 9, 9 * 50 + 1)

    def write(self, loop_gain, sign=1.0, freq=None, drop=None):
        """Injection data of a loop with gain T behind the chosen Zs and Zi."""
        freq = self.freq if freq is None else freq
        s = 2j * math.pi * freq
        zs, zi = source_impedance(s), load_impedance(s)
        amplifier = loop_gain(s) * (zs + zi) / zi
        tv = amplifier + zs / zi
        ti = (1 + amplifier) * zi / zs
        vy = 0.3 / (1 + s / 2e7) + 0.05j
        iy = 2e-6 * (1 + s / 4e6)
        vx = -tv * vy * sign
        ix = ti * iy
        voltage = [("vx", vx), ("vy", vy)]
        current = [("ix", ix), ("iy", iy)]
        voltage = [column for column in voltage if column[0] != drop]
        current = [column for column in current if column[0] != drop]
        write_table(self.folder / "loop_v.txt", ("frequency", freq), voltage)
        write_table(self.folder / "loop_i.txt", ("frequency", freq), current)
        return tv

    def test_pole_loop(self):
        tv = self.write(pole_loop)
        figures, notes = self.figures_of("loop")

        first, second = 2 * math.pi * 1e3, 2 * math.pi * 1e6
        b = 1 / first**2 + 1 / second**2
        a = 1 / (first * second) ** 2
        omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - 1000.0**2))) / (2 * a))
        margin = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
        self.assertClose(figures["dc_gain"], 60.0, 0.005)
        self.assertClose(figures["crossover"], omega / (2 * math.pi) / 1e3, 0.005)
        self.assertClose(figures["phase_margin"], margin, 0.005)

        top = -20 * math.log10(abs(pole_loop(2j * math.pi * self.freq[-1])))
        self.assertClose(figures["gain_margin"], top, 0.005)
        self.assertEqual(len(notes), 1)
        self.assertIn("lower bound", notes[0])
        self.assertNotIn(" = ", notes[0])

        # Tv alone would be off by more than a decibel here
        self.assertGreater(abs(20 * math.log10(abs(tv[0])) - 60.0), 1.0)

    def test_three_pole_gain_margin(self):
        third = 2 * math.pi * 3e6
        self.write(lambda s: pole_loop(s, third=third))
        figures, notes = self.figures_of("loop")

        def phase(omega):
            return sum(math.atan(omega / pole) for pole in (2 * math.pi * 1e3, 2 * math.pi * 1e6, third))

        low, high = 1e6, 1e9
        for _ in range(100):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if phase(middle) < math.pi else (low, middle)
        expected = -20 * math.log10(abs(pole_loop(1j * low, third=third)))
        self.assertClose(figures["gain_margin"], expected, 0.005)
        self.assertEqual(notes, [])

    def test_ngspice_case(self):
        figures, _ = measure.measure("loop", CASES / "middlebrook")
        rin, rs, cin, cl = 1e3, 200.0, 159.15494e-12, 79.577472e-12
        poles = (1 / (1e3 * 159.15494e-9), 1 / (1e3 * 53.051648e-12))

        def loop_gain(omega):
            s = 1j * omega
            value = 1000 / ((1 + s / poles[0]) * (1 + s / poles[1]))
            return value * rin / (rin + rs + s * rs * rin * (cin + cl))

        omega = np.logspace(0, 9, 900001) * 2 * math.pi
        gain = loop_gain(omega)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        cross = np.argmax(np.abs(gain) < 1)
        under = np.argmax(phase <= -180)
        self.assertClose(figures["dc_gain"], 20 * math.log10(1000 * rin / (rin + rs)), 0.005)
        self.assertClose(figures["crossover"], omega[cross] / (2 * math.pi) / 1e3, 0.01)
        self.assertClose(figures["phase_margin"], 180 + phase[cross], 0.01)
        self.assertClose(figures["gain_margin"], -20 * math.log10(abs(gain[under])), 0.01)

    def test_wrong_sign(self):
        self.write(pole_loop, sign=-1.0)
        with self.assertRaisesRegex(measure.MeasureError, "wrong sign"):
            self.figures_of("loop")

    def test_missing_column(self):
        self.write(pole_loop, drop="iy")
        with self.assertRaisesRegex(measure.MeasureError, "no column iy"):
            self.figures_of("loop")

    def test_garbled_number(self):
        self.write(pole_loop)
        path = self.folder / "loop_v.txt"
        lines = path.read_text().splitlines()
        fields = lines[40].split()
        fields[3] = fields[3].replace("e", "x")
        lines[40] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(measure.MeasureError, "unreadable"):
            self.figures_of("loop")

    def test_no_crossover(self):
        self.write(pole_loop, freq=np.logspace(0, 4, 81))
        with self.assertRaisesRegex(measure.MeasureError, "no crossover"):
            self.figures_of("loop")

    def test_below_one_from_the_start(self):
        self.write(lambda s: pole_loop(s, gain=0.5))
        with self.assertRaisesRegex(measure.MeasureError, "below 1"):
            self.figures_of("loop")

    def test_frequencies_differ(self):
        self.write(pole_loop)
        write_table(self.folder / "loop_i.txt", ("frequency", self.freq * 1.01),
                    [("ix", np.ones(len(self.freq), complex)), ("iy", np.ones(len(self.freq), complex))])
        with self.assertRaises(measure.MeasureError):
            self.figures_of("loop")


# load step

class LoadStep(Folder):
    time = np.linspace(0, 60 * US, 30001)
    rise_at, fall_at, width = 5 * US, 30 * US, 1 * US

    def write(self, dip, peak, tau_step, tau_release, end=None):
        time = self.time if end is None else self.time[self.time <= end]
        iload = ramp(time, self.rise_at, self.width, 0, 5 * MA) - ramp(time, self.fall_at, self.width, 0, 5 * MA)
        respond_step = self.rise_at + self.width / 2
        respond_release = self.fall_at + self.width / 2
        vout = np.full(len(time), 0.61)
        loaded = (time >= respond_step) & (time < respond_release)
        vout[loaded] = 0.6 - dip * np.exp(-(time[loaded] - respond_step) / tau_step)
        released = time >= respond_release
        vout[released] = 0.61 + peak * np.exp(-(time[released] - respond_release) / tau_release)
        write_table(self.folder / "loadstep.txt", ("time", time), [("vout", vout), ("iload", iload)])

    def expected(self, dip, peak, tau_step, tau_release):
        respond_step = self.rise_at + self.width / 2
        respond_release = self.fall_at + self.width / 2
        held = respond_release - respond_step
        before_release = 0.6 - dip * math.exp(-held / tau_step)
        band = 0.01 * before_release
        settle_step = (respond_step - (self.rise_at + 0.01 * self.width)
                       - tau_step * math.log(band / dip + math.exp(-held / tau_step)))
        tail = self.time[-1] - respond_release
        band = 0.01 * (0.61 + peak * math.exp(-tail / tau_release))
        settle_release = (respond_release - (self.fall_at + 0.01 * self.width)
                          - tau_release * math.log(band / peak + math.exp(-tail / tau_release)))
        return {
            "undershoot": (0.61 - (0.6 - dip)) * 1e3,
            "overshoot": (0.61 + peak - before_release) * 1e3,
            "settle_step": settle_step / US,
            "settle_release": settle_release / US,
        }

    def check(self, *shape):
        self.write(*shape)
        figures, _ = self.figures_of("loadstep")
        expected = self.expected(*shape)
        self.assertEqual(sorted(figures), sorted(expected))
        for name in expected:
            with self.subTest(name=name):
                self.assertClose(figures[name], expected[name], 0.01)

    def test_dip_larger_than_peak(self):
        self.check(0.1, 0.05, 1.0 * US, 0.5 * US)

    def test_peak_larger_than_dip(self):
        self.check(0.04, 0.12, 0.4 * US, 1.2 * US)

    def test_level_read_before_the_edge(self):
        # The output answers the moment the load moves, with an 8 ns time constant, so it has
        # covered two thirds of its swing by the time the load has moved 1 % of its 1 us edge.
        # The levels held before the edges give 50 mV of undershoot and 60 mV of overshoot; read
        # where the load has moved 1 %, they would be 16 and 20 mV.
        time = np.linspace(0, 60 * US, 60001)
        iload = ramp(time, self.rise_at, self.width, 0, 5 * MA) - ramp(time, self.fall_at, self.width, 0, 5 * MA)
        vout = np.full(len(time), 0.61)
        loaded = (time > self.rise_at) & (time <= self.fall_at)
        vout[loaded] = 0.56 + 0.05 * np.exp(-(time[loaded] - self.rise_at) / 8e-9)
        released = time > self.fall_at
        vout[released] = 0.62 - 0.06 * np.exp(-(time[released] - self.fall_at) / 8e-9)
        write_table(self.folder / "loadstep.txt", ("time", time), [("vout", vout), ("iload", iload)])
        figures, _ = self.figures_of("loadstep")
        self.assertClose(figures["undershoot"], 50.0, 0.001)
        self.assertClose(figures["overshoot"], 60.0, 0.001)

    def test_missing_edge(self):
        time = self.time
        write_table(self.folder / "loadstep.txt", ("time", time),
                    [("vout", np.full(len(time), 0.6)), ("iload", np.full(len(time), 5 * MA))])
        with self.assertRaisesRegex(measure.MeasureError, "never rises"):
            self.figures_of("loadstep")

    def test_missing_release(self):
        time = self.time
        iload = ramp(time, self.rise_at, self.width, 0, 5 * MA)
        write_table(self.folder / "loadstep.txt", ("time", time),
                    [("vout", np.full(len(time), 0.6)), ("iload", iload)])
        with self.assertRaisesRegex(measure.MeasureError, "come back down"):
            self.figures_of("loadstep")

    def test_open_end_gives_the_last_sample_for_a_missing_release(self):
        time = self.time
        iload = ramp(time, self.rise_at, self.width, 0, 5 * MA)
        rise, end, rise_time, end_time = measure.pulse_edges(time, iload, "iload", open_end=True)
        self.assertEqual(end, len(time) - 1)
        self.assertEqual(end_time, time[-1])
        self.assertAlmostEqual(rise_time, self.rise_at + measure.EDGE * self.width, delta=0.002 * self.width)
        with self.assertRaisesRegex(measure.MeasureError, "come back down"):
            measure.pulse_edges(time, iload, "iload")

    def test_release_cut_in_its_first_tenth(self):
        self.write(0.04, 0.12, 0.4 * US, 1.2 * US, end=self.fall_at + 0.6 * US)
        with self.assertRaisesRegex(measure.MeasureError, "last tenth"):
            self.figures_of("loadstep")

    def test_release_too_short(self):
        self.write(0.04, 0.12, 0.4 * US, 1.2 * US, end=self.fall_at + 0.8 * US)
        with self.assertRaisesRegex(measure.MeasureError, "last tenth"):
            self.figures_of("loadstep")

    def test_step_too_short(self):
        self.fall_at = self.rise_at + 1.5 * US
        self.write(0.1, 0.05, 1.0 * US, 0.5 * US)
        with self.assertRaisesRegex(measure.MeasureError, "load step"):
            self.figures_of("loadstep")


# line step

class LineStep(Folder):
    time = np.linspace(0, 40 * US, 20001)

    def write(self, up, down, start=1.08):
        # a record may open at the corner's supply and move slowly to 1.08 V before the steps
        time = self.time
        vdd = ramp(time, 0.5 * US, 2 * US, start, 1.08) + ramp(time, 5 * US, US, 0, 0.24) - ramp(time, 20 * US, US, 0, 0.24)
        vout = np.full(len(time), 0.6)
        for start, size, until in ((5.5 * US, up, 20.5 * US), (20.5 * US, -down, time[-1] + 1)):
            inside = (time >= start) & (time < until)
            x = time[inside] - start
            vout[inside] += size * np.exp(-x / (0.5 * US)) * np.cos(2 * math.pi * x / US)
        write_table(self.folder / "linestep.txt", ("time", time), [("vout", vout), ("vdd", vdd)])

    def test_up_worse(self):
        self.write(0.08, 0.03)
        figures, _ = self.figures_of("linestep")
        self.assertClose(figures["deviation"], 80.0, 0.01)

    def test_down_worse(self):
        self.write(0.03, 0.08)
        figures, _ = self.figures_of("linestep")
        self.assertClose(figures["deviation"], 80.0, 0.01)

    def test_record_opening_at_the_top(self):
        self.write(0.03, 0.08, start=1.32)
        figures, _ = self.figures_of("linestep")
        self.assertClose(figures["deviation"], 80.0, 0.01)

    def test_record_opening_mid_range(self):
        self.write(0.08, 0.03, start=1.2)
        figures, _ = self.figures_of("linestep")
        self.assertClose(figures["deviation"], 80.0, 0.01)

    def test_flat_supply(self):
        time = self.time
        write_table(self.folder / "linestep.txt", ("time", time),
                    [("vout", np.full(len(time), 0.6)), ("vdd", np.full(len(time), 1.2))])
        with self.assertRaises(measure.MeasureError):
            self.figures_of("linestep")


# ringing

class Ringing(Folder):
    time = np.linspace(0, 80 * US, 40001)
    levels = (1 * MA, 1.5 * MA, 2 * MA, 2.5 * MA)
    edges = (10 * US, 30 * US, 50 * US)
    omega = 2 * math.pi * 1e6

    def decay(self, ratio):
        """Damping whose overshoot beyond the final level is ratio times the first dip."""
        low, high = 1.0, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if self.ratio(middle) > ratio else (low, middle)
        return low

    def ratio(self, alpha):
        peak_at = (math.pi - math.atan(alpha / self.omega)) / self.omega
        return math.exp(-alpha * peak_at) * self.omega / math.hypot(alpha, self.omega)

    def write(self, ratios, dips=(0.02, 0.015, 0.01)):
        time = self.time
        iload = np.full(len(time), self.levels[0])
        vout = np.full(len(time), 0.6)
        for step, edge in enumerate(self.edges):
            iload += ramp(time, edge, US, 0, self.levels[step + 1] - self.levels[step])
            start = edge + 0.5 * US
            final = 0.6 - 0.002 * (step + 1)
            after = time >= start
            x = time[after] - start
            alpha = self.decay(ratios[step])
            vout[after] = final - dips[step] * np.exp(-alpha * x) * np.cos(self.omega * x)
        write_table(self.folder / "ringing_1.txt", ("time", time), [("vout", vout), ("iload", iload)])

    def write_kick(self, name, ratio, level):
        time = self.time
        iload = level + ramp(time, self.edges[0], 0.1 * US, 0, 0.1 * level)
        vout = np.full(len(time), 0.6)
        after = time >= self.edges[0] + 0.05 * US
        x = time[after] - time[after][0]
        vout[after] = 0.599 - 0.01 * np.exp(-self.decay(ratio) * x) * np.cos(self.omega * x)
        write_table(self.folder / name, ("time", time), [("vout", vout), ("iload", iload)])

    def check_files(self, ratios):
        for number, ratio in enumerate(ratios, start=1):
            self.write_kick(f"ringing_{number}.txt", ratio, number * MA)
        figures, notes = self.figures_of("ringing")
        self.assertClose(figures["ringing"], 100 * max(ratios), 0.01)
        self.assertEqual(len(notes), len(ratios))

    def test_worst_file_first(self):
        self.check_files((0.25, 0.02, 0.1))

    def test_worst_file_last(self):
        self.check_files((0.02, 0.1, 0.25))

    def test_no_files(self):
        with self.assertRaisesRegex(measure.MeasureError, "no ringing"):
            self.figures_of("ringing")

    def check(self, ratios):
        self.write(ratios)
        figures, notes = self.figures_of("ringing")
        self.assertClose(figures["ringing"], 100 * max(ratios), 0.01)
        self.assertEqual(len(notes), 3)
        for note, ratio in zip(notes, ratios):
            self.assertNotIn(" = ", note)
            value = float(note.split("ringing")[1].split("%")[0])
            self.assertAlmostEqual(value, 100 * ratio, delta=0.02 * 100 * ratio)

    def test_worst_first(self):
        self.check((0.3, 0.05, 0.12))

    def test_worst_last(self):
        self.check((0.05, 0.12, 0.3))

    def test_damping_formula(self):
        alpha = self.decay(0.2)
        x = np.linspace(0, 5 * US, 500001)
        wave = -np.exp(-alpha * x) * np.cos(self.omega * x)
        self.assertAlmostEqual(wave.max(), 0.2, delta=1e-4)

    def test_no_step(self):
        time = self.time
        write_table(self.folder / "ringing_1.txt", ("time", time),
                    [("vout", np.full(len(time), 0.6)), ("iload", np.full(len(time), 2 * MA))])
        with self.assertRaises(measure.MeasureError):
            self.figures_of("ringing")

    def test_only_a_release(self):
        time = self.time
        iload = 2 * MA - ramp(time, 20 * US, US, 0, 1 * MA)
        write_table(self.folder / "ringing_1.txt", ("time", time),
                    [("vout", np.full(len(time), 0.6)), ("iload", iload)])
        with self.assertRaisesRegex(measure.MeasureError, "no upward step"):
            self.figures_of("ringing")


# dropout

class Dropout(Folder):
    # the bench sweeps down from the corner's supply
    vin = np.linspace(1.2, 0.6, 601)

    def write(self, knee, slope, columns=("vout", "gate", "supply"), supply=None):
        # regulated at 0.6 V down to the knee, then the output follows the input down with a slope
        vout = np.where(self.vin >= knee, 0.6, 0.6 - slope * (knee - self.vin))
        gate = self.vin - 0.5
        data = dict(vout=vout, gate=gate, supply=self.vin if supply is None else supply)
        write_table(self.folder / "dropout.txt", ("v-sweep", self.vin), [(name, data[name]) for name in columns])

    def test_known_answer(self):
        # 2 % below 0.6 V is 0.588 V, reached 12 mV below a unity-slope knee at 0.9 V
        self.write(0.9, 1.0)
        figures, _ = self.figures_of("dropout")
        self.assertAlmostEqual(figures["dropout"], 300.0, delta=0.01)
        self.assertAlmostEqual(figures["gate_floor"], 0.388, delta=1e-4)

    def test_steeper_fall(self):
        self.write(0.85, 2.0)
        figures, _ = self.figures_of("dropout")
        self.assertAlmostEqual(figures["dropout"], (0.85 - 0.006 - 0.588) * 1e3, delta=0.01)

    def test_never_falls(self):
        self.write(0.5, 1.0)
        with self.assertRaisesRegex(measure.MeasureError, "never falls"):
            self.figures_of("dropout")

    def test_rising_sweep(self):
        self.vin = self.vin[::-1]
        self.write(0.9, 1.0)
        figures, _ = self.figures_of("dropout")
        self.assertAlmostEqual(figures["dropout"], 300.0, delta=0.01)

    def test_point_solved_at_another_supply(self):
        # ngspice's transient fallback solves a point at the source's dc value, 1.2 V here
        supply = self.vin.copy()
        supply[400] = 1.2
        self.write(0.9, 1.0, supply=supply)
        with self.assertRaisesRegex(measure.MeasureError, "at 0.8 V was solved with the supply at 1.2 V"):
            self.figures_of("dropout")

    def test_sweep_turning_back(self):
        self.vin = np.concatenate([np.linspace(1.2, 0.8, 401), np.linspace(0.801, 0.9, 100)])
        self.write(0.9, 1.0)
        with self.assertRaisesRegex(measure.MeasureError, "not monotonic"):
            self.figures_of("dropout")

    def test_missing_gate(self):
        self.write(0.9, 1.0, columns=("vout", "supply"))
        with self.assertRaisesRegex(measure.MeasureError, "no column gate"):
            self.figures_of("dropout")

    def test_missing_supply(self):
        self.write(0.9, 1.0, columns=("vout", "gate"))
        with self.assertRaisesRegex(measure.MeasureError, "no column supply"):
            self.figures_of("dropout")

    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            self.figures_of("dropout")


# start-up

class Startup(Folder):
    tau = 2 * US

    def write(self, end=60 * US):
        time = np.linspace(0, end, int(round(end / (2e-9))) + 1)
        vdd = ramp(time, 1 * US, 10 * US, 0, 1.2)
        vout = ramp(time, 3 * US, 3 * US, 0, 0.65)
        after = time > 6 * US
        vout[after] = 0.6 + 0.05 * np.exp(-(time[after] - 6 * US) / self.tau)
        write_table(self.folder / "startup.txt", ("time", time), [("vout", vout), ("vdd", vdd)])
        return time

    def test_peak_and_settle(self):
        time = self.write()
        figures, _ = self.figures_of("startup")
        final = 0.6 + 0.05 * math.exp(-(time[-1] - 6 * US) / self.tau)
        settle = 6 * US - self.tau * math.log((0.01 * final + final - 0.6) / 0.05) - 1.1 * US
        self.assertClose(figures["peak"], 650.0, 0.001)
        self.assertClose(figures["settle"], settle / US, 0.01)

    def test_not_settled(self):
        self.write(end=7 * US)
        with self.assertRaisesRegex(measure.MeasureError, "last tenth"):
            self.figures_of("startup")

    def test_not_from_rest(self):
        # a record that opens at the nodeset's 380 mV with vdd at 0, as an initial-condition run did
        time = self.write()
        vout = np.maximum(ramp(time, 3 * US, 3 * US, 0, 0.65), 0.38 * np.exp(-time / (0.5 * US)))
        vdd = ramp(time, 1 * US, 10 * US, 0, 1.2)
        write_table(self.folder / "startup.txt", ("time", time), [("vout", vout), ("vdd", vdd)])
        with self.assertRaisesRegex(measure.MeasureError, "does not start from rest, vout is 380 mV"):
            self.figures_of("startup")

    def test_just_at_rest(self):
        time = self.write()
        vout = ramp(time, 3 * US, 3 * US, 0, 0.65) + 0.9e-3 * (time == 0)
        vdd = ramp(time, 1 * US, 10 * US, 0, 1.2)
        write_table(self.folder / "startup.txt", ("time", time), [("vout", vout), ("vdd", vdd)])
        self.figures_of("startup")

    # dip

    def write_shape(self, corners):
        """vout through the given (us, mV) corners, held at the last one, under the 10 us vdd ramp."""
        time = np.linspace(0, 60 * US, 30001)
        at, level = zip(*corners)
        vout = np.interp(time, np.array(at) * US, np.array(level) * 1e-3)
        vdd = ramp(time, 1 * US, 10 * US, 0, 1.2)
        write_table(self.folder / "startup.txt", ("time", time), [("vout", vout), ("vdd", vdd)])

    def dip_of(self, corners):
        self.write_shape(corners)
        figures, _ = self.figures_of("startup")
        return figures["dip"]

    def test_monotonic_rise_has_no_dip(self):
        time = self.write()
        vout = np.where(time > 3 * US, 0.6 * (1 - np.exp(-(time - 3 * US) / self.tau)), 0.0)
        vdd = ramp(time, 1 * US, 10 * US, 0, 1.2)
        write_table(self.folder / "startup.txt", ("time", time), [("vout", vout), ("vdd", vdd)])
        figures, _ = self.figures_of("startup")
        self.assertAlmostEqual(figures["dip"], 0.0, delta=1e-6)

    def test_known_dip(self):
        dip = self.dip_of([(0, 0), (3, 0), (5, 465), (7, 166), (10, 600)])
        self.assertAlmostEqual(dip, 299.0, delta=0.1)

    def test_larger_of_two_dips_either_order(self):
        shapes = [
            [(0, 0), (3, 0), (4, 250), (5, 130), (7, 465), (8, 166), (11, 600)],
            [(0, 0), (3, 0), (5, 465), (6, 166), (8, 520), (9, 400), (11, 600)],
        ]
        for corners in shapes:
            with self.subTest(corners=corners):
                self.assertAlmostEqual(self.dip_of(corners), 299.0, delta=0.1)

    def test_settling_after_590_mv_is_no_dip(self):
        # an overshoot to 640 mV that falls back through 590 mV to 560 mV before it settles
        self.assertAlmostEqual(self.dip_of([(0, 0), (3, 0), (6, 640), (8, 560), (12, 600)]), 0.0, delta=1e-6)

    def test_fall_below_100_mv_is_no_dip(self):
        self.assertAlmostEqual(self.dip_of([(0, 0), (2, 80), (3, 20), (6, 600)]), 0.0, delta=1e-6)

    def test_fall_through_100_mv_counts(self):
        self.assertAlmostEqual(self.dip_of([(0, 0), (3, 0), (4, 300), (5, 40), (8, 600)]), 260.0, delta=0.1)

    def test_low_code_ends_at_its_settling_band(self):
        # a level of 579 mV (code 00000): the window ends at 573.2 mV, so the 40 mV dip from 575 mV
        # after it is settling, and the 100 mV dip before it counts
        shapes = {
            100.0: [(0, 0), (3, 0), (4, 400), (5, 300), (7, 579)],
            0.0: [(0, 0), (3, 0), (5, 575), (6, 535), (8, 579)],
        }
        for expected, corners in shapes.items():
            with self.subTest(corners=corners):
                self.assertAlmostEqual(self.dip_of(corners), expected, delta=0.1)

    def test_rise_that_falls_back_to_rest(self):
        # passes 100 mV, then falls back to 5 mV for good
        self.write_shape([(0, 0), (3, 0), (4, 300), (6, 5)])
        with self.assertRaisesRegex(measure.MeasureError, "ends at 5 mV, below the 100 mV"):
            self.figures_of("startup")

    def test_never_passes_100_mv(self):
        self.write_shape([(0, 0), (3, 0), (6, 90)])
        with self.assertRaisesRegex(measure.MeasureError, "never passes 100 mV"):
            self.figures_of("startup")


# power-down pin

class Wakeup(Folder):
    edge = 5 * US + 5e-9      # middle of pd's 10 ns fall at 5 us

    def write(self, vout, pd, end=20 * US):
        time = np.linspace(0, end, int(round(end / 1e-9)) + 1)
        write_table(self.folder / "wakeup.txt", ("time", time), [("vout", vout(time)), ("pd", pd(time))])

    @staticmethod
    def pd_falling(time):
        return 1.2 - ramp(time, 5 * US, 10e-9, 0, 1.2)

    @staticmethod
    def vout_rising(time):
        # off, then a ramp to 640 mV and a 1 us decay to 600 mV
        vout = ramp(time, 5.2 * US, 0.4 * US, 0, 0.64)
        late = time > 5.6 * US
        vout[late] = 0.6 + 0.04 * np.exp(-(time[late] - 5.6 * US) / US)
        return vout

    def test_known_answer(self):
        self.write(self.vout_rising, self.pd_falling)
        figures, _ = self.figures_of("wakeup")
        final = 0.6 + 0.04 * math.exp(-(20 * US - 5.6 * US) / US)
        settled = 5.6 * US + US * math.log(0.04 / (0.01 * final + final - 0.6))
        self.assertClose(figures["time"], (settled - self.edge) / US, 0.002)
        self.assertClose(figures["peak"], 640.0, 0.0005)

    def test_last_fall_after_a_pulse(self):
        # pd pulses high from 5 to 5.2 us during regulation; the output bumps to 650 mV while pd
        # is high, which is before the wake-up and is not its peak
        def pd(time):
            return ramp(time, 5 * US, 10e-9, 0, 1.2) - ramp(time, 5.2 * US, 10e-9, 0, 1.2)

        def vout(time):
            out = 0.6 + ramp(time, 5.0 * US, 0.1 * US, 0, 0.05) - ramp(time, 5.1 * US, 0.1 * US, 0, 0.05)
            after = time > 5.2 * US
            out[after] = 0.6 - 0.03 * np.exp(-(time[after] - 5.2 * US) / (0.5 * US))
            return out

        self.write(vout, pd)
        figures, notes = self.figures_of("wakeup")
        settle = 5.2 * US + 0.5 * US * math.log(0.03 / 0.006) - (5.2 * US + 5e-9)
        self.assertClose(figures["time"], settle / US, 0.002)
        self.assertClose(figures["peak"], 600.0, 0.0005)
        self.assertIn("pd falls at 5.2", notes[0])

    def test_never_falls(self):
        self.write(self.vout_rising, lambda time: np.full(len(time), 1.2) - ramp(time, 5 * US, 1e-8, 0, 0.1))
        with self.assertRaisesRegex(measure.MeasureError, "does not switch"):
            self.figures_of("wakeup")

    def test_rises_again(self):
        self.write(self.vout_rising, lambda time: self.pd_falling(time) + ramp(time, 15 * US, 1e-8, 0, 1.2))
        with self.assertRaisesRegex(measure.MeasureError, "rises again"):
            self.figures_of("wakeup")

    def test_not_settled(self):
        # cut off while the output still rises
        self.write(self.vout_rising, self.pd_falling, end=5.5 * US)
        with self.assertRaisesRegex(measure.MeasureError, "last tenth"):
            self.figures_of("wakeup")

    def test_missing_pd(self):
        time = np.linspace(0, 20 * US, 2001)
        write_table(self.folder / "wakeup.txt", ("time", time), [("vout", self.vout_rising(time))])
        with self.assertRaisesRegex(measure.MeasureError, "no column pd"):
            self.figures_of("wakeup")


class Entry(Folder):
    edge = 5 * US + 5e-9

    def write(self, vout, pd=None, end=30 * US):
        time = np.linspace(0, end, int(round(end / 2e-9)) + 1)
        pd = pd or (lambda time: ramp(time, 5 * US, 10e-9, 0, 1.2))
        write_table(self.folder / "entry.txt", ("time", time), [("vout", vout(time)), ("pd", pd(time))])

    @staticmethod
    def vout_falling(time, bump=0.004):
        # 600 mV, up by bump within 20 ns of the edge, then a 2 us decay
        out = 0.6 + ramp(time, 5 * US, 20e-9, 0, bump)
        late = time > 5.02 * US
        out[late] = (0.6 + bump) * np.exp(-(time[late] - 5.02 * US) / (2 * US))
        return out

    def test_known_answer(self):
        self.write(self.vout_falling)
        figures, notes = self.figures_of("entry")
        self.assertClose(figures["rise"], 4.0, 0.001)
        fall = 5.02 * US + 2 * US * math.log(0.604 / 0.06) - self.edge
        self.assertClose(figures["fall"], fall / US, 0.002)
        self.assertIn("600 mV", notes[0])

    def test_larger_rise(self):
        self.write(lambda time: self.vout_falling(time, bump=0.012))
        figures, _ = self.figures_of("entry")
        self.assertClose(figures["rise"], 12.0, 0.001)

    def test_stays_high(self):
        self.write(lambda time: np.full(len(time), 0.6))
        with self.assertRaisesRegex(measure.MeasureError, "stays above 60 mV"):
            self.figures_of("entry")

    def test_pd_never_rises(self):
        self.write(self.vout_falling, lambda time: np.full(len(time), 0.0) + ramp(time, 5 * US, 1e-8, 0, 0.1))
        with self.assertRaisesRegex(measure.MeasureError, "does not switch"):
            self.figures_of("entry")

    def test_pd_falls_again(self):
        self.write(self.vout_falling, lambda time: ramp(time, 5 * US, 1e-8, 0, 1.2) - ramp(time, 20 * US, 1e-8, 0, 1.2))
        with self.assertRaisesRegex(measure.MeasureError, "falls again"):
            self.figures_of("entry")

    def test_garbled(self):
        self.write(self.vout_falling)
        path = self.folder / "entry.txt"
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(measure.MeasureError, "unreadable number"):
            self.figures_of("entry")


# quiescent current at the end of a start-up

class OperatingPoint(Folder):
    final = 82e-6

    def write(self, end=60 * US, tau=3 * US, iq_op=82.0, vout_op=0.6, ripple=0.0):
        time = np.linspace(0, end, int(round(end / (20e-9))) + 1)
        # charging current of the output capacitors and a slow tail, then the settled current
        supply = self.final + 5e-3 * np.exp(-time / (0.2 * US)) + 20e-6 * np.exp(-time / tau)
        supply += ripple * np.sin(2 * math.pi * time / (1 * US))
        vout = 0.6 * (1 - np.exp(-time / tau))
        write_table(self.folder / "op_tran.txt", ("time", time), [("vout", vout), ("supply", supply)])
        (self.folder / "op_point.txt").write_text(f"vout = {vout_op:.10e}\niq_op = {iq_op:.10e}\n")
        return time, supply

    def test_known_answer(self):
        time, supply = self.write()
        figures, notes = self.figures_of("op")
        late = time >= time[-1] - measure.SETTLED
        expected = np.trapezoid(supply[late], time[late]) / measure.SETTLED * 1e6
        self.assertClose(figures["iq"], 82.0, 0.001)
        self.assertClose(figures["iq"], expected, 1e-6)
        self.assertEqual(figures["iq_op"], 82.0)
        self.assertAlmostEqual(figures["iq_difference"], abs(expected - 82.0), delta=1e-9)
        self.assertIn("0.600000 V from op", notes[0])

    def test_difference_either_way(self):
        for iq_op in (80.5, 83.5):
            with self.subTest(iq_op=iq_op):
                self.write(iq_op=iq_op)
                figures, _ = self.figures_of("op")
                self.assertClose(figures["iq_difference"], 1.5, 0.001)

    def test_mean_not_a_sample(self):
        # a ripple of 1 uA averages out over whole periods; one sample would read up to 1 uA off
        self.write(ripple=1e-6)
        figures, _ = self.figures_of("op")
        self.assertClose(figures["iq"], 82.0, 0.001)

    def test_not_settled(self):
        self.write(tau=30 * US)
        with self.assertRaisesRegex(measure.MeasureError, "run longer"):
            self.figures_of("op")

    def test_record_too_short(self):
        self.write(end=12 * US)
        with self.assertRaisesRegex(measure.MeasureError, "shorter than"):
            self.figures_of("op")

    def test_not_from_rest(self):
        time, supply = self.write()
        vout = 0.6 - 0.22 * np.exp(-time / (3 * US))
        write_table(self.folder / "op_tran.txt", ("time", time), [("vout", vout), ("supply", supply)])
        with self.assertRaisesRegex(measure.MeasureError, "does not start from rest, vout is 380 mV"):
            self.figures_of("op")

    def test_missing_operating_point(self):
        self.write()
        (self.folder / "op_point.txt").unlink()
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            self.figures_of("op")

    def test_garbled_operating_point(self):
        self.write()
        for text, message in [("vout = 6.0e-01\niq_op = 8.2e+1x\n", "unreadable"), ("vout = 6.0e-01\n", "no iq_op")]:
            with self.subTest(text=text):
                (self.folder / "op_point.txt").write_text(text)
                with self.assertRaisesRegex(measure.MeasureError, message):
                    self.figures_of("op")

    def test_missing_transient(self):
        self.write()
        (self.folder / "op_tran.txt").unlink()
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            self.figures_of("op")


# power-down current at the end of a power-up from rest

class PowerDown(Folder):
    final = 32e-9

    def write(self, end=40 * US, tau=2 * US, current_op=0.032, vout_op=1.8e-4):
        time = np.linspace(0, end, int(round(end / (20e-9))) + 1)
        # charging current while vdd ramps, then a tail down to the settled leakage
        current = self.final + 4e-6 * ramp(time, 1 * US, 0.5 * US, 0, 1) * (time < 11 * US)
        current += 0.5e-6 * np.exp(-np.maximum(time - 11 * US, 0) / tau) * (time >= 11 * US)
        vout = 0.09 * np.sin(math.pi * np.clip(time / (20 * US), 0, 1)) ** 2 + 2e-4 * (time > 20 * US)
        write_table(self.folder / "pd_tran.txt", ("time", time), [("vout", vout), ("current", current)])
        (self.folder / "pd_point.txt").write_text(f"vout = {vout_op:.10e}\ncurrent = {current_op:.10e}\n")
        return time, current

    def test_known_answer(self):
        self.write()
        figures, notes = self.figures_of("pdcurrent")
        _, table = measure.read_table(self.folder / "pd_tran.txt")
        late = table["time"] >= table["time"][-1] - measure.SETTLED
        time, current = table["time"][late], table["current"][late]
        expected = np.trapezoid(current, time) / (time[-1] - time[0]) * 1e6
        self.assertEqual(sorted(figures), ["current_difference", "current_tran", "rise"])
        self.assertClose(figures["rise"], 90.0, 0.001)
        self.assertClose(figures["current_tran"], 0.032, 0.001)
        self.assertClose(figures["current_tran"], expected, 1e-6)
        self.assertAlmostEqual(figures["current_difference"], abs(expected - 0.032), delta=1e-9)
        self.assertIn("0.18 mV from op", notes[0])

    def test_difference_either_way(self):
        for current_op in (0.029, 0.035):
            with self.subTest(current_op=current_op):
                self.write(current_op=current_op)
                figures, _ = self.figures_of("pdcurrent")
                self.assertClose(figures["current_difference"], 0.003, 0.001)

    def test_not_settled(self):
        # the last two 5 us means differ by about 7 nA, well inside quiescent's 0.1 uA
        self.write(tau=10 * US)
        with self.assertRaisesRegex(measure.MeasureError, "power-down current still moves .* run longer"):
            self.figures_of("pdcurrent")

    def test_record_too_short(self):
        self.write(end=12 * US)
        with self.assertRaisesRegex(measure.MeasureError, "shorter than"):
            self.figures_of("pdcurrent")

    def test_not_from_rest(self):
        time, current = self.write()
        write_table(self.folder / "pd_tran.txt", ("time", time),
                    [("vout", np.full(len(time), 0.38)), ("current", current)])
        with self.assertRaisesRegex(measure.MeasureError, "does not start from rest"):
            self.figures_of("pdcurrent")

    def test_missing_operating_point(self):
        self.write()
        (self.folder / "pd_point.txt").unlink()
        with self.assertRaisesRegex(measure.MeasureError, "pd_point.txt: cannot read"):
            self.figures_of("pdcurrent")

    def test_missing_transient(self):
        self.write()
        (self.folder / "pd_tran.txt").unlink()
        with self.assertRaisesRegex(measure.MeasureError, "pd_tran.txt: cannot read"):
            self.figures_of("pdcurrent")

    def test_garbled_operating_point(self):
        self.write()
        for text, message in [("vout = 1.8e-04\ncurrent = 3.2e-2x\n", "unreadable"),
                              ("vout = 1.8e-04\n", "no current")]:
            with self.subTest(text=text):
                (self.folder / "pd_point.txt").write_text(text)
                with self.assertRaisesRegex(measure.MeasureError, message):
                    self.figures_of("pdcurrent")

    def test_garbled_transient(self):
        self.write()
        path = self.folder / "pd_tran.txt"
        lines = path.read_text().splitlines()
        lines[1500] = lines[1500].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(measure.MeasureError, "unreadable number"):
            self.figures_of("pdcurrent")


# command line

class CommandLine(Folder):

    def run_tool(self, *arguments, folder=None):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if folder is not None:
            env["SIGNOFF_DIR"] = str(folder)
        return subprocess.run([sys.executable, str(ROOT / "tools" / "measure.py"), *arguments],
                              cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)

    def test_figures_from_signoff_dir(self):
        done = self.run_tool("loop", folder=CASES / "middlebrook")
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = ngspice.figures(done.stdout)
        self.assertEqual(sorted(figures), ["crossover", "dc_gain", "gain_margin", "phase_margin"])
        for line in done.stdout.splitlines():
            if " = " in line:
                self.assertRegex(line, r"^[a-z_]+ = [-+0-9.e]+$")

    def test_notes_are_not_figures(self):
        staircase = Ringing()
        staircase.folder = self.folder
        staircase.write((0.3, 0.05, 0.12))
        done = self.run_tool("ringing", "--dir", str(self.folder))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(list(ngspice.figures(done.stdout)), ["ringing"])
        self.assertEqual(len(done.stdout.splitlines()), 4)

    def test_missing_folder(self):
        done = self.run_tool("loop", "--dir", str(self.folder / "absent"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_missing_file(self):
        done = self.run_tool("startup", folder=self.folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("startup.txt", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_no_folder_given(self):
        done = self.run_tool("loop")
        self.assertNotEqual(done.returncode, 0)

    def test_unknown_kind(self):
        done = self.run_tool("nokit", "--dir", str(CASES / "middlebrook"))
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
