import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "coupling.py"


def run(netlist):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "tarray.spice"
        if netlist is not None:
            path.write_text(netlist)
        return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def row(output, aggressor):
    for line in output.splitlines():
        if line.startswith(f"| {aggressor} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row for {aggressor}")


class Coupling(unittest.TestCase):

    def test_known_sum(self):
        result = run("C1 in0 mx 0.02f\nC2 in1 in0 1e-17\nC3 mid1 in0 5a\nC4 mx vss 40f\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        cells = row(result.stdout, "in0")
        self.assertEqual(cells[1], "0.0200")
        self.assertEqual(cells[4], "0.0350 (channel 1)")
        self.assertIn("mx, all extracted capacitance: 40.0 fF", result.stdout)

    def test_worst_neighbour_either_side(self):
        first = run("C1 in2 mid1 0.01f\nC2 in2 mid3 0.02f\nC3 mx vss 1f\n")
        second = run("C1 in2 mid1 0.02f\nC2 in2 mid3 0.01f\nC3 mx vss 1f\n")
        self.assertEqual(row(first.stdout, "in2")[4], "0.0200 (channel 3)")
        self.assertEqual(row(second.stdout, "in2")[4], "0.0200 (channel 1)")

    def test_channel_count_from_ports(self):
        ports = " ".join(f"in{k}" for k in range(16))
        result = run(f".subckt tarray16 vdd vss mx {ports}\nC1 in0 mx 1a\nC2 mx vss 1f\n.ends\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(row(result.stdout, "in15")[2], "0.0000")
        self.assertNotIn("| in16 |", result.stdout)

    def test_no_capacitor_fails(self):
        result = run("X0 mx gn0 mid0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5\n")
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_value_fails(self):
        result = run("C1 in0 mx twenty\nC2 mx vss 1f\n")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_file_fails(self):
        self.assertNotEqual(run(None).returncode, 0)


if __name__ == "__main__":
    unittest.main()
