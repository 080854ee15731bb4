"""Short tests of the corner header and the models configuration's simulator options."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import ngspice  # noqa: E402


class Options(unittest.TestCase):

    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "case.toml"
        path.write_text(text)
        return path

    def test_models_configuration(self):
        self.assertEqual(ngspice.config_options().split(), ["pivrel=1e-2", "rshunt=1e12"])

    def test_none_given(self):
        self.assertEqual(ngspice.config_options(self.write('kind = "analog"\n')), "")

    def test_missing_garbled_and_wrong_type_fail(self):
        for path in (ROOT / "signoff/absent.toml", self.write("[spice\noptions = 1"),
                     self.write("[spice]\noptions = 1\n")):
            with self.subTest(path=path.name), self.assertRaises(ngspice.SimulationError):
                ngspice.config_options(path)


class Header(unittest.TestCase):

    def test_options_join_the_seed(self):
        lines = ngspice.corner_header("ss", 85, options="pivrel=1e-2 gminsteps=0").splitlines()
        self.assertIn(".option seed=1 pivrel=1e-2 gminsteps=0", lines)
        self.assertEqual(lines[-1], ".temp 85")

    def test_no_options(self):
        self.assertIn(".option seed=3", ngspice.corner_header("tt", 27, seed=3).splitlines())


if __name__ == "__main__":
    unittest.main()
