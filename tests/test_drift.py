import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import drift  # noqa: E402


def offsets(reference, cold_slope_uv, hot_slope_uv):
    return {
        27.0: reference,
        -40.0: reference - 67.0 * cold_slope_uv * 1e-6,
        105.0: reference + 78.0 * hot_slope_uv * 1e-6,
    }


class DriftFigure(unittest.TestCase):
    def test_known_slope(self):
        self.assertAlmostEqual(drift.offset_drift_uv_per_c(offsets(1e-4, 2.0, 2.0)), 2.0, places=9)

    def test_worse_slope_in_either_order(self):
        self.assertAlmostEqual(drift.offset_drift_uv_per_c(offsets(0.0, 3.0, 1.5)), 3.0, places=9)
        self.assertAlmostEqual(drift.offset_drift_uv_per_c(offsets(0.0, 1.5, 3.0)), 3.0, places=9)

    def test_sign_of_drift_gives_magnitude(self):
        self.assertAlmostEqual(drift.offset_drift_uv_per_c(offsets(-2e-4, -4.0, -4.0)), 4.0, places=9)

    def test_flat_offset(self):
        self.assertEqual(drift.offset_drift_uv_per_c(offsets(3e-4, 0.0, 0.0)), 0.0)


class SimulatorOutput(unittest.TestCase):
    GOOD = "\n".join([
        "Circuit: bamchanmux offset drift",
        "keep5 = 1.000000e+00",
        "keep4 = 0.000000e+00",
        "keep3 = 0.000000e+00",
        "keep2 = 0.000000e+00",
        "keep1 = 0.000000e+00",
        "keep0 = 1.000000e+00",
        "offset_reference = 1.000000e-04",
        "offset_cold = -3.400000e-05",
        "offset_hot = 2.560000e-04",
    ] + [f"{name} = 1.000000e+00" for name in drift.CHECK_NAMES])

    def test_reads_every_value(self):
        values = drift.parse_results(self.GOOD)
        self.assertEqual(values["keep5"], 1.0)
        self.assertAlmostEqual(values["offset_cold"], -3.4e-5)

    def test_code_from_decisions(self):
        self.assertEqual(drift.trim_code(drift.parse_results(self.GOOD)), 33)

    def test_missing_value_fails(self):
        text = "\n".join(line for line in self.GOOD.splitlines() if "offset_hot" not in line)
        with self.assertRaises(ValueError):
            drift.parse_results(text)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            drift.parse_results(self.GOOD.replace("2.560000e-04", "2.56e-0x"))

    def test_not_a_number_fails(self):
        with self.assertRaises(ValueError):
            drift.parse_results(self.GOOD.replace("2.560000e-04", "nan"))

    def test_every_point_valid(self):
        self.assertEqual(drift.failed_points(drift.parse_results(self.GOOD)), [])

    def test_failed_point_named(self):
        text = self.GOOD.replace("valid_offset_cold = 1.000000e+00", "valid_offset_cold = 0.000000e+00")
        self.assertEqual(drift.failed_points(drift.parse_results(text)), ["offset_cold"])

    def test_missing_check_fails(self):
        text = "\n".join(line for line in self.GOOD.splitlines() if "valid_keep3" not in line)
        with self.assertRaises(ValueError):
            drift.parse_results(text)

    def test_empty_output_fails(self):
        with self.assertRaises(ValueError):
            drift.parse_results("")


if __name__ == "__main__":
    unittest.main()
