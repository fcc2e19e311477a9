import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

VALUES = "\n".join([
    "row,where,value,unit,netlist",
    "psrr,ss_hot,51.04,dB,schematic",
    "psrr,ff_cold,48.5,dB,schematic",
    "leak_shift,ss_hot temp=105 vdd=1.62,1.25,uV,schematic",
    "leak_shift,ss_hot temp=105 vdd=1.98,2.5,uV,schematic",
    "leak_shift,ff_cold temp=105 vdd=1.62,3.125,uV,schematic",
])

TABLE = "\n".join([
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
    "|---|---|---|---|---|---|---|---|",
    "| supply rejection at the output at 100 kHz | at least 36 | 48.5 | dB | ff_cold | 48.5 | 51.04 | met on the schematic |",
])


class CrossingsTable(unittest.TestCase):
    def write(self, folder, values=VALUES, table=TABLE):
        (Path(folder) / "values.csv").write_text(values + "\n")
        (Path(folder) / "table.md").write_text(table + "\n")

    def lines(self, folder):
        figures, corners = crossings_table.read_values(Path(folder) / "values.csv")
        status = crossings_table.read_status(Path(folder) / "table.md")
        rows = crossings_table.read_rows(crossings_table.CONFIG, ROOT)
        return crossings_table.table(figures, corners, rows, status).splitlines()

    def test_figures_under_their_corners(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder)
            lines = self.lines(folder)
        self.assertEqual(lines[0], "| Row | Unit | Limit | ss_hot | ff_cold | Signoff's status |")
        self.assertIn("| psrr | dB | at least 36 | 51.04 | 48.5 | met on the schematic |", lines)
        self.assertIn("| leak_shift | uV | at most 70 | 1.25 / 2.5 | 3.125 | not in table.md |", lines)

    def test_corners_in_either_order(self):
        swapped = "\n".join([VALUES.splitlines()[0], VALUES.splitlines()[2], VALUES.splitlines()[1]])
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, values=swapped)
            lines = self.lines(folder)
        self.assertEqual(lines[0], "| Row | Unit | Limit | ff_cold | ss_hot | Signoff's status |")
        self.assertIn("| psrr | dB | at least 36 | 48.5 | 51.04 | met on the schematic |", lines)

    def test_sixteen_channel_rows(self):
        rows = crossings_table.read_rows("crossings/bamchanmux16.toml", ROOT)
        self.assertIn("settle", rows)
        self.assertIn("tarray16", rows["settle"]["about"] + rows["settle"]["cell"])
        self.assertNotIn("model_agreement", rows)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, values=VALUES.replace("51.04", "51,04"))
            with self.assertRaises(ValueError):
                self.lines(folder)

    def test_unknown_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, values=VALUES + "\nnorow,ss_hot,1.0,dB,schematic")
            with self.assertRaises(ValueError):
                self.lines(folder)

    def test_missing_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                crossings_table.read_values(Path(folder) / "values.csv")


if __name__ == "__main__":
    unittest.main()
