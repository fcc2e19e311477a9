import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import tarray  # noqa: E402

ROW = "{array}  {name}  {first} {last}  3/0.5 1/0.5 {shunt} 3/0.5 1/0.5  10k\n"


class SizeTable(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sizes.txt"
            path.write_text(text)
            return tarray.read_table(path)

    def test_committed_classes(self):
        table = tarray.read_table()
        self.assertEqual(len(tarray.channels("tarray", table)), 8)
        rows = tarray.channels("tarray16", table)
        self.assertEqual([row["class"] for row in rows], ["stiff"] * 4 + ["standard"] * 8 + ["high"] * 4)
        self.assertEqual(rows[0]["shunt"], (4.0, 0.5))
        self.assertEqual(rows[15]["shunt"], (0.42, 1.0))

    def test_shunt_by_class_in_the_netlist(self):
        text = tarray.netlist("tarray16")
        self.assertIn("xsh0 mid0 gs0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5", text)
        self.assertIn("xsh12 mid12 gs12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1", text)
        self.assertTrue(text.rstrip().endswith(".ends tarray16"))

    def test_gap_in_channels_fails(self):
        text = ROW.format(array="a", name="standard", first=0, last=3, shunt="1/0.5")
        text += ROW.format(array="a", name="high", first=5, last=7, shunt="0.42/1")
        with self.assertRaises(tarray.TableError):
            self.read(text)

    def test_short_row_fails(self):
        with self.assertRaises(tarray.TableError):
            self.read("a standard 0 7 3/0.5 1/0.5 1/0.5\n")

    def test_comments_and_blank_lines(self):
        table = self.read("# sizes\n\n" + ROW.format(array="a", name="standard", first=0, last=1, shunt="1/0.5"))
        self.assertEqual(len(tarray.channels("a", table)), 2)


if __name__ == "__main__":
    unittest.main()
