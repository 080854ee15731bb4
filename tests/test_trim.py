"""Short tests of the production trim procedure and its command bench."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import decks  # noqa: E402
import ngspice  # noqa: E402
import trim  # noqa: E402


class Fake:
    """vout = 0.6 V + offset + the summed steps from code 16 + r_load * iload, counting calls."""

    def __init__(self, offset, r_load=0.0, steps=None, sign=+1):
        self.offset = offset
        self.r_load = r_load
        self.steps = steps or [trim.NOMINAL_STEP] * 31
        self.sign = sign
        self.calls = []

    def level(self, code):
        if code >= 16:
            return sum(self.steps[16:code])
        return -sum(self.steps[code:16])

    def __call__(self, code, iload):
        self.calls.append((code, iload))
        return trim.TARGET + self.offset + self.sign * self.level(code) + self.r_load * iload

    def mean(self, code):
        return (self(code, trim.LIGHT) + self(code, trim.FULL)) / 2

    def nearest(self):
        saved = list(self.calls)
        best = min(range(32), key=lambda code: (abs(self.mean(code) - trim.TARGET), abs(code - 16)))
        self.calls = saved
        return best


def carry_steps(width):
    steps = [trim.NOMINAL_STEP] * 31
    steps[15] = width
    return steps


class Procedure(unittest.TestCase):

    def assertClean(self, fake, result):
        self.assertLessEqual(len(fake.calls), trim.MAX_READS)
        self.assertEqual(len(fake.calls), len(set(fake.calls)), "a read was repeated")
        self.assertEqual(len(result.reads), len(fake.calls))

    # known answers

    def test_known_answers(self):
        for offset, code in [(10e-3, 8), (-7.5e-3, 22), (3.1e-3, 14), (-3.1e-3, 18), (0.0, 16)]:
            with self.subTest(offset=offset):
                fake = Fake(offset)
                result = trim.trim(fake)
                self.assertEqual(result.code, code)
                self.assertClean(fake, result)

    def test_result_fields(self):
        # 3.1 mV high at 0 mA and 4 mV lower at 5 mA: the mean is 1.1 mV high, so 15
        fake = Fake(3.1e-3, r_load=-0.8)
        result = trim.trim(fake)
        self.assertEqual(result.code, 15)
        self.assertAlmostEqual(result.light, 0.60185, delta=1e-9)
        self.assertAlmostEqual(result.full, 0.59785, delta=1e-9)
        self.assertAlmostEqual(result.mean, 0.59985, delta=1e-9)
        self.assertAlmostEqual(result.load_change, -4e-3, delta=1e-9)
        self.assertEqual([read[:2] for read in result.reads],
                         [(16, 0.0), (16, 5e-3), (14, 0.0), (14, 5e-3), (15, 0.0), (15, 5e-3)])
        self.assertAlmostEqual(result.reads[0].vout, 0.6031, delta=1e-9)

    # range ends

    def test_high_target_clamps_to_zero_and_fails(self):
        fake = Fake(40e-3)
        with self.assertRaises(trim.TrimError) as caught:
            trim.trim(fake)
        self.assertEqual(caught.exception.result.code, 0)
        self.assertNotIn(31, [code for code, _ in fake.calls])
        self.assertLessEqual(len(fake.calls), trim.MAX_READS)

    def test_low_target_clamps_to_top_and_fails(self):
        fake = Fake(-40e-3)
        with self.assertRaises(trim.TrimError) as caught:
            trim.trim(fake)
        self.assertEqual(caught.exception.result.code, 31)
        self.assertNotIn(0, [code for code, _ in fake.calls])
        self.assertLessEqual(len(fake.calls), trim.MAX_READS)

    def test_near_the_end_passes(self):
        fake = Fake(19e-3)
        result = trim.trim(fake)
        self.assertEqual(result.code, 1)
        self.assertAlmostEqual(result.residue, 0.25e-3, delta=1e-9)
        self.assertClean(fake, result)

    # wide carry step between 01111 and 10000

    def test_wide_carry_from_above(self):
        # 2.5 mV high: the estimate lands on 14, and 15 is 1.5 mV below the target
        fake = Fake(2.5e-3, steps=carry_steps(4e-3))
        result = trim.trim(fake)
        self.assertEqual(result.code, 15)
        self.assertEqual(result.code, fake.nearest())
        self.assertClean(fake, result)

    def test_wide_carry_from_below(self):
        # 0.5 mV low: 15 and 17 are read either side of 16, and 16 stays
        fake = Fake(-0.5e-3, steps=carry_steps(4e-3))
        result = trim.trim(fake)
        self.assertEqual(result.code, 16)
        self.assertEqual(result.code, fake.nearest())
        self.assertIn((15, trim.LIGHT), fake.calls)
        self.assertClean(fake, result)

    def test_wide_carry_keeps_upper_neighbour(self):
        # 1.5 mV high: the estimate is 15 (2.5 mV low), its upper neighbour 16 is nearer
        fake = Fake(1.5e-3, steps=carry_steps(4e-3))
        result = trim.trim(fake)
        self.assertEqual(result.code, 16)
        self.assertEqual(result.code, fake.nearest())
        self.assertClean(fake, result)

    def test_narrow_carry_keeps_lower_neighbour(self):
        # no step at all at the carry, 2 mV high: the estimate is 14 (0.75 mV high) and its
        # lower neighbour 13 is nearer
        fake = Fake(2e-3, steps=carry_steps(0.0))
        result = trim.trim(fake)
        self.assertEqual(result.code, 13)
        self.assertEqual(result.code, fake.nearest())
        self.assertClean(fake, result)

    def test_wide_carry_reversed(self):
        # reversed array 1.5 mV low: the estimate is 15 (2.5 mV high), and 16 is nearer
        fake = Fake(-1.5e-3, steps=carry_steps(4e-3), sign=-1)
        result = trim.trim(fake, sign=-1)
        self.assertEqual(result.code, 16)
        self.assertEqual(result.code, fake.nearest())
        self.assertClean(fake, result)

    def test_wide_carry_keeps_the_untrimmed_code(self):
        # 1.9 mV high: the estimate is 14 and 15 is 2.1 mV low, so only 16, read first, passes
        fake = Fake(1.9e-3, steps=carry_steps(4e-3))
        result = trim.trim(fake)
        self.assertEqual(result.code, 16)
        self.assertEqual(len(fake.calls), 8)
        self.assertClean(fake, result)

    def test_wide_carry_sweep(self):
        for tenth in range(-100, 101):
            fake = Fake(tenth * 1e-4, steps=carry_steps(4e-3))
            with self.subTest(offset_mV=tenth / 10):
                try:
                    result = trim.trim(fake)
                except trim.TrimError as error:
                    self.assertIsNotNone(error.result)
                    result = error.result
                self.assertClean(fake, result)
                read = {code for code, _ in fake.calls}
                self.assertEqual(result.code,
                                 min(read, key=lambda code: (abs(fake.mean(code) - trim.TARGET),
                                                             abs(code - 16))))

    # load dependence

    def test_centres_the_mean_not_the_light_read(self):
        # 3 mV high at 0 mA and 4 mV lower at 5 mA: the mean is 1 mV high, so 15, where the
        # 0 mA read alone would give 14
        fake = Fake(3e-3, r_load=-0.8)
        result = trim.trim(fake)
        self.assertEqual(result.code, 15)
        self.assertAlmostEqual(result.mean, 0.59975, delta=1e-9)
        self.assertAlmostEqual(result.load_change, -4e-3, delta=1e-9)

    # ties

    def test_tie_goes_to_the_code_nearer_16(self):
        for offset, code in [(0.625e-3, 16), (-0.625e-3, 16), (-8.125e-3, 22), (8.125e-3, 10)]:
            with self.subTest(offset=offset):
                self.assertEqual(trim.trim(Fake(offset)).code, code)

    # read count and residue over a sweep

    def test_sweep(self):
        passed = 0
        for half in range(-50, 51):
            fake = Fake(half * 0.5e-3)
            with self.subTest(offset_mV=half / 2):
                try:
                    result = trim.trim(fake)
                except trim.TrimError as error:
                    self.assertLessEqual(len(fake.calls), trim.MAX_READS)
                    self.assertGreater(abs(error.result.residue), trim.MAX_RESIDUE)
                    continue
                passed += 1
                self.assertClean(fake, result)
                self.assertLessEqual(abs(result.residue), trim.MAX_RESIDUE + trim.RESOLUTION)
                if 0 < result.code < 31:
                    self.assertLessEqual(abs(result.residue), trim.NOMINAL_STEP / 2 + 1e-9)
        self.assertGreater(passed, 70)

    def test_read_limit_is_enforced(self):
        fake = Fake(5e-3)
        with self.assertRaises(trim.TrimError):
            trim.trim(fake, limit=5)
        self.assertEqual(len(fake.calls), 5)

    # reversed array

    def test_reversed_sign(self):
        fake = Fake(10e-3, sign=-1)
        result = trim.trim(fake, sign=-1)
        self.assertEqual(result.code, 24)
        self.assertClean(fake, result)

    def test_reversed_array_read_as_normal_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.trim(Fake(10e-3, sign=-1))

    def test_bad_sign(self):
        with self.assertRaises(ValueError):
            trim.trim(Fake(0.0), sign=0)

    # missing and garbled reads

    def test_missing_read(self):
        def none_at_full(code, iload):
            return None if iload == trim.FULL else 0.6

        def raises(code, iload):
            raise ngspice.SimulationError("run.sp: timestep too small")

        for reader in (none_at_full, raises):
            with self.subTest(reader=reader.__name__), self.assertRaises(trim.TrimError):
                trim.trim(reader)

    def test_missing_read_of_a_neighbour(self):
        fake = Fake(5e-3)

        def gap(code, iload):
            return None if code == 12 else fake(code, iload)

        with self.assertRaises(trim.TrimError):
            trim.trim(gap)

    def test_garbled_read(self):
        # 93e-6 is the false operating point that one read settled at
        for value in (math.nan, math.inf, "0.6", "", True, -492.97, 0.0, 93e-6, 0.29, 2.4):
            with self.subTest(value=value), self.assertRaises(trim.TrimError):
                trim.trim(lambda code, iload: value)

    def test_garbled_log(self):
        for log in ("vout = abc\n", "", "vout = nan\n", "v(out) = 0.6\n", "vout =\n"):
            with self.subTest(log=log):
                with self.assertRaises(ngspice.SimulationError):
                    trim.parse_read(log)
                with self.assertRaises(trim.TrimError):
                    trim.trim(lambda code, iload: trim.parse_read(log))
        self.assertEqual(trim.parse_read("No. of Data Rows : 1\nvout = 6.012345678e-01\n"), 0.6012345678)


class CarryStep(unittest.TestCase):

    def test_known_answers(self):
        for width in (0.5e-3, 1.25e-3, 2.6e-3):
            with self.subTest(width=width):
                fake = Fake(3e-3, r_load=-0.8, steps=carry_steps(width))
                step, means = trim.carry_step(fake)
                self.assertAlmostEqual(step, width, delta=1e-12)
                self.assertAlmostEqual(means[0], 0.6 + 3e-3 - 2e-3 - width, delta=1e-12)
                self.assertEqual(sorted(fake.calls), [(15, 0.0), (15, 5e-3), (16, 0.0), (16, 5e-3)])

    def test_non_monotonic_carry_reads_negative(self):
        step, _ = trim.carry_step(Fake(0.0, steps=carry_steps(-0.4e-3)))
        self.assertAlmostEqual(step, -0.4e-3, delta=1e-12)

    def test_reversed_array(self):
        fake = Fake(0.0, steps=carry_steps(1.1e-3), sign=-1)
        self.assertAlmostEqual(trim.carry_step(fake, sign=-1)[0], 1.1e-3, delta=1e-12)
        self.assertAlmostEqual(trim.carry_step(fake)[0], -1.1e-3, delta=1e-12)

    def test_mean_of_both_loads(self):
        # 1 mV more load regulation at code 16 than at 15 moves the mean by half of it
        def read(code, iload):
            return 0.6 + (1.2e-3 if code == 16 else 0.0) - (0.2 if code == 16 else 0.0) * iload

        self.assertAlmostEqual(trim.carry_step(read)[0], 0.7e-3, delta=1e-12)

    def test_missing_and_garbled_reads(self):
        def raises(code, iload):
            raise ngspice.SimulationError("run.sp: timestep too small")

        for reader in (lambda code, iload: None, lambda code, iload: math.nan, lambda code, iload: "0.6", raises,
                       lambda code, iload: trim.parse_read("vout = abc\n")):
            with self.subTest(reader=reader), self.assertRaises(trim.TrimError):
                trim.carry_step(reader)

    def test_bad_sign(self):
        with self.assertRaises(ValueError):
            trim.carry_step(Fake(0.0), sign=0)


class CommandLine(unittest.TestCase):

    def run_tool(self, *args, env=None):
        return subprocess.run([sys.executable, str(ROOT / "tools/trim.py"), *args], cwd=ROOT,
                              env=env, capture_output=True, text=True, timeout=300)

    def test_missing_environment_fails(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        for mode in (["bench"], ["carry"], ["read", "--code", "16", "--iload", "0"]):
            done = self.run_tool(*mode, env=env)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("SIGNOFF_HEADER", done.stderr)
            self.assertEqual(done.stdout, "")

    def environment(self, work, netlist):
        header = Path(work, "header.spice")
        header.write_text(ngspice.corner_header("tt", 27) + ".param vdd=1.2\n.param vdig=1.2\n")
        return dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=work,
                    SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_SEED="1", SIGNOFF_VDIG="1.2")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as work:
            done = self.run_tool("bench", env=self.environment(work, Path(work, "none.spice")))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("missing file", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_failed_simulation_fails(self):
        # a netlist without the pass device and compensation: ngspice stops on the unknown subcircuit
        with tempfile.TemporaryDirectory() as work:
            netlist = Path(work, "netlist.spice")
            netlist.write_text("* no leaf cells\n")
            done = self.run_tool("bench", env=self.environment(work, netlist))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("read of code 16", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_failed_carry_simulation_fails(self):
        with tempfile.TemporaryDirectory() as work:
            netlist = Path(work, "netlist.spice")
            netlist.write_text("* no leaf cells\n")
            done = self.run_tool("carry", env=self.environment(work, netlist))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("read of code 15", done.stderr)
        self.assertEqual(done.stdout, "")

    def test_code_out_of_range_fails(self):
        with tempfile.TemporaryDirectory() as work:
            netlist = Path(work, "netlist.spice")
            netlist.write_text("* no leaf cells\n")
            for code in ("32", "-1"):
                done = self.run_tool("read", "--code", code, "--iload", "0", env=self.environment(work, netlist))
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("outside", done.stderr)


class Transistors(unittest.TestCase):
    """Runs on the real cells at tt with mismatch; missing cells fail here, they do not skip."""

    def setUp(self):
        self.work = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.runs = 0

    def environment(self, seed):
        folder = self.work / f"seed{seed}"
        if not folder.is_dir():
            folder.mkdir()
            # the configuration's simulator options, as signoff's header carries them
            header = ngspice.corner_header("tt", 27, mismatch=True, seed=seed, options=ngspice.config_options())
            (folder / "header.spice").write_text(header + ".param vdd=1.2\n.param vdig=1.2\n")
            (folder / "netlist.spice").write_text(decks.leaf_netlist())
        self.runs += 1
        return dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                    SIGNOFF_NETLIST=str(folder / "netlist.spice"), SIGNOFF_DIR=str(folder / f"run{self.runs}"),
                    SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_SEED=str(seed), SIGNOFF_VDIG="1.2")

    def tool(self, seed, *args):
        done = subprocess.run([sys.executable, str(ROOT / "tools/trim.py"), *args], cwd=ROOT,
                              env=self.environment(seed), capture_output=True, text=True, timeout=300)
        self.assertEqual(done.returncode, 0, done.stderr)
        return done.stdout

    def read(self, seed, code, iload):
        return ngspice.figures(self.tool(seed, "read", "--code", str(code), "--iload", str(iload)))["vout"]

    def test_mismatch_is_held_across_reads(self):
        # two seeds can land close by chance, so the draw is shown real by the spread of four
        first = self.read(3, 16, 0.0)
        again = self.read(3, 16, 0.0)
        others = [self.read(seed, 16, 0.0) for seed in (4, 5, 6)]
        self.assertTrue(0.55 < first < 0.65, first)
        self.assertLess(abs(again - first), 1e-6)
        self.assertGreater(max(others + [first]) - min(others + [first]), 100e-6)

    def test_carry_bench(self):
        lines = self.tool(3, "carry").splitlines()
        named = [line.split(" = ") for line in lines if " = " in line]
        self.assertEqual([name for name, _ in named], ["carry_step"])
        step = float(named[0][1])
        means = [(self.read(3, code, 0.0) + self.read(3, code, 5e-3)) / 2 for code in trim.CARRY]
        self.assertAlmostEqual(step, (means[1] - means[0]) * 1e3, delta=1e-5)
        self.assertTrue(0.8 < step < 1.6, step)

    def test_bench(self):
        lines = self.tool(3, "bench").splitlines()
        named = [line.split(" = ") for line in lines if " = " in line]
        self.assertEqual([name for name, _ in named], ["vout", "vout", "vout", "load_change"])
        light, middle, full, change = (float(value) for _, value in named)
        code = next(int(line.split("(")[1].split(")")[0]) for line in lines if line.startswith("trim code"))

        # the printed reads are those of the chosen code, and a later run sees the same sample
        self.assertLess(abs(self.read(3, code, 0.0) - light), 1e-6)
        self.assertLess(abs(self.read(3, code, 5e-3) - full), 1e-6)
        self.assertAlmostEqual(change, abs(full - light) * 1e3, delta=1e-3)
        self.assertLessEqual(abs((light + full) / 2 - trim.TARGET), trim.MAX_RESIDUE)
        self.assertTrue(min(light, full) < middle < max(light, full))


if __name__ == "__main__":
    unittest.main()
