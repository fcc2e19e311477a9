import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class GeneratedCells(unittest.TestCase):
    """The committed netlists are the ones their scripts type out."""

    def check(self, script, cell):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / cell
            subprocess.run([sys.executable, str(ROOT / "tools" / script), str(target)], check=True)
            self.assertEqual(target.read_text(), (ROOT / "cells" / cell).read_text())

    def test_tarray(self):
        self.check("tarray.py", "tarray.spice")

    def test_trimdac(self):
        self.check("trimdac.py", "trimdac.spice")

    def test_trimdac_unit_count(self):
        text = (ROOT / "cells" / "trimdac.spice").read_text()
        units = [line for line in text.splitlines() if line.startswith("xu") and line.split()[0].endswith("_a")]
        self.assertEqual(len(units), 63)


if __name__ == "__main__":
    unittest.main()
