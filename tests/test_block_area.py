import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import block_area  # noqa: E402

NETLIST = """* a block
.subckt block vdd vss a b
xn a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ comment w=100
xp a b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4
+ l=1 m=2
xf a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=4
xc a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xr a b vss sky130_fd_pr__res_high_po w=0.35 l=320
xg a vss vss vdd vdd b sky130_fd_sc_hd__buf_1
xs a b other
.ends block
"""


class DeviceArea(unittest.TestCase):
    def test_sums_by_kind(self):
        areas = block_area.device_areas(NETLIST)
        self.assertEqual(list(areas), ["block"])
        self.assertAlmostEqual(areas["block"]["gate"], 2 * 0.5 + 2 * 4 * 1 + 4 * 0.15)
        self.assertAlmostEqual(areas["block"]["mim"], 900)
        self.assertAlmostEqual(areas["block"]["resistor"], 0.35 * 320)

    def test_table_row(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "block.spice"
            path.write_text(NETLIST)
            text = block_area.table([path])
        self.assertIn("| block | device estimate | 9.6 | 900.0 | 112.0 | 1021.6 |", text)

    def test_bad_netlists_fail(self):
        bad = {
            "no length": ".subckt b a\nxn a a a a sky130_fd_pr__nfet_01v8 w=1\n.ends b\n",
            "expression": ".subckt b a\nxn a a a a sky130_fd_pr__nfet_01v8 w={2*x} l=1\n.ends b\n",
            "outside": "xn a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n",
            "unknown kit device": ".subckt b a\nxd a a sky130_fd_pr__diode_pw2nd_05v5 area=1\n.ends b\n",
            "dangling continuation": "+ w=1\n",
        }
        for name, text in bad.items():
            with self.subTest(name), self.assertRaises(ValueError):
                block_area.device_areas(text)

    def test_project_cells_have_devices(self):
        cells = Path(__file__).resolve().parents[1] / "cells"
        for name in ("opamp", "trimdac", "bias", "calsw"):
            areas = block_area.device_areas((cells / f"{name}.spice").read_text())
            self.assertGreater(areas[name]["gate"], 0)


if __name__ == "__main__":
    unittest.main()
