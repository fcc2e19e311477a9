import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class GeneratedCells(unittest.TestCase):
    """The committed netlists are the ones their scripts type out."""

    def check(self, script, cell, *arguments):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / cell
            subprocess.run([sys.executable, str(ROOT / "tools" / script), *arguments, str(target)], check=True)
            self.assertEqual(target.read_text(), (ROOT / "cells" / cell).read_text())

    def test_tarray(self):
        self.check("tarray.py", "tarray.spice", "tarray")

    def test_tarray16(self):
        self.check("tarray.py", "tarray16.spice", "tarray16")

    def test_trimdac(self):
        self.check("trimdac.py", "trimdac.spice")

    def test_trimdac_unit_count(self):
        text = (ROOT / "cells" / "trimdac.spice").read_text()
        units = [line for line in text.splitlines() if line.startswith("xu") and line.split()[0].endswith("_a")]
        self.assertEqual(len(units), 63)


class ModelDefaults(unittest.TestCase):
    """The defaults of both model tops are the typical corner's committed parameters."""

    def test_defaults_equal_the_typical_corner(self):
        corner = (ROOT / "model" / "corners" / "tt.svh").read_text()
        values = re.findall(r"^\.(\w+)\((\S+?)\),?$", corner, re.M)
        self.assertGreater(len(values), 20)
        for top in ("bamchanmux", "bamchanmux16"):
            model = (ROOT / "model" / f"{top}.sv").read_text()
            for name, value in values:
                with self.subTest(top=top, name=name):
                    default = re.search(rf"^\s*parameter real {name}\s*=\s*([^,\s]+)", model, re.M)
                    self.assertIsNotNone(default)
                    self.assertAlmostEqual(float(default.group(1)) / float(value), 1.0, places=9)

    def test_tops_share_their_defaults(self):
        # The ranges and the time step are in no corner file.
        defaults = []
        for top in ("bamchanmux", "bamchanmux16"):
            text = (ROOT / "model" / f"{top}.sv").read_text()
            defaults.append(re.findall(r"^\s*parameter real (\w+)\s*=\s*([^,\s]+)", text, re.M))
        self.assertGreater(len(defaults[0]), 30)
        self.assertEqual(defaults[0], defaults[1])


if __name__ == "__main__":
    unittest.main()
