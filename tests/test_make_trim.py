"""The committed trim array is what tools/make_trim.py types out."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TrimNetlist(unittest.TestCase):

    def test_committed_netlist_is_current(self):
        with tempfile.TemporaryDirectory() as work:
            fresh = Path(work, "gigrail_trim.spice")
            subprocess.run([sys.executable, str(ROOT / "tools/make_trim.py"), str(fresh)], check=True)
            self.assertEqual(fresh.read_text(), (ROOT / "cells/gigrail_trim.spice").read_text())

    def test_binary_weights(self):
        text = (ROOT / "cells/gigrail_trim.spice").read_text()
        for bit in range(5):
            units = [line for line in text.splitlines() if line.startswith(f"XU{bit}_")]
            self.assertEqual(len(units), 2 ** bit)
        self.assertIn("XUF ", text)
        self.assertNotIn(" m=", text)


if __name__ == "__main__":
    unittest.main()
