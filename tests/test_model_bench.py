import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_bench  # noqa: E402


def block_figures(**changes):
    figures = {
        "error_100": 100e-6,
        "error_400": 120e-6,
        "error_700": 160e-6,
        "loaded_100": 100e-6 - 2e-6,
        "loaded_400": 120e-6 - 3e-6,
        "loaded_700": 160e-6 - 4e-6,
        "floor": 1e-3,
        "ceiling": -0.2,
        "error_code0": 7e-3,
        "error_code63": -7e-3 - 0.0e-3,
        "trip_mid": -40e-6,
        "trip_out": 0.8,
        "trip_code24": 1.8e-3,
        "trip_code40": -1.8e-3,
        "open_gain": 5e4,
        "open_unity": 3e7,
        "buffer_pole": 4e6,
        # 2 kohm on the stiff source and 12 kohm on the loaded one, 0.5 pF
        "mx_pole_stiff": 1.0 / (2.0 * math.pi * 2e3 * 0.5e-12),
        "mx_pole_loaded": 1.0 / (2.0 * math.pi * 12e3 * 0.5e-12),
    }
    figures.update(changes)
    return figures


TIMING = {"injection_v": -0.03, "turn_off_ns": 0.6, "turn_on_ns": 19.0, "slew_v_per_us": 1.9}


class ModelParameters(unittest.TestCase):
    def parameters(self, **changes):
        return model_bench.model_parameters(block_figures(**changes), TIMING, 105.0, 1.8)

    def test_offset_and_trim_step(self):
        parameters = self.parameters()
        self.assertAlmostEqual(parameters["OFFSET_V"], 120e-6, places=12)
        self.assertAlmostEqual(parameters["TRIM_STEP_V"], -14e-3 / 63, places=12)

    def test_error_slope_and_bow(self):
        parameters = self.parameters()
        self.assertAlmostEqual(parameters["GAIN_ERROR"], 60e-6 / 0.6, places=12)
        self.assertAlmostEqual(parameters["BOW_PER_V"], 20e-6 / (2 * 0.09), places=12)

    def test_leakage_is_current_drawn_from_the_source(self):
        parameters = self.parameters()
        self.assertAlmostEqual(parameters["LEAK_LOW_A"], 2e-6 / 10e3, places=18)
        self.assertAlmostEqual(parameters["LEAK_HIGH_A"], 4e-6 / 10e3, places=18)
        pushed = self.parameters(loaded_100=100e-6 + 1e-6)
        self.assertAlmostEqual(pushed["LEAK_LOW_A"], -1e-6 / 10e3, places=18)

    def test_comparator_in_calibration(self):
        parameters = self.parameters()
        self.assertEqual(parameters["CAL_OFFSET_V"], -40e-6)
        self.assertAlmostEqual(parameters["CAL_STEP_V"], -3.6e-3 / 16, places=12)
        swapped = self.parameters(trip_code24=-1.8e-3, trip_code40=1.8e-3)
        self.assertAlmostEqual(swapped["CAL_STEP_V"], 3.6e-3 / 16, places=12)

    def test_channel_from_the_two_poles(self):
        parameters = self.parameters()
        self.assertAlmostEqual(parameters["MX_FARADS"] / 0.5e-12, 1.0, places=9)
        self.assertAlmostEqual(parameters["CHANNEL_OHMS"] / 2e3, 1.0, places=9)

    def test_swing_and_temperature(self):
        parameters = self.parameters()
        self.assertAlmostEqual(parameters["OUT_CEILING_V"], 1.6, places=12)
        self.assertEqual(parameters["TEMPERATURE_C"], 105.0)
        self.assertEqual(parameters["LEAK_REFERENCE_C"], 105.0)

    def test_poles_in_the_wrong_order_fail(self):
        with self.assertRaises(ValueError):
            self.parameters(mx_pole_loaded=1.0 / (2.0 * math.pi * 1e3 * 0.5e-12))


class LargestDifference(unittest.TestCase):
    def test_known_answer(self):
        model = {"out_0_100": 0.1001, "out_0_400": 0.4}
        transistors = {"out_0_100": 0.1, "out_0_400": 0.40002}
        self.assertAlmostEqual(model_bench.largest_difference_mv(model, transistors), 0.1, places=9)

    def test_worst_in_either_order(self):
        first = {"out_0_100": 0.1, "out_1_100": 0.1}
        second = {"out_0_100": 0.10003, "out_1_100": 0.09995}
        self.assertAlmostEqual(model_bench.largest_difference_mv(first, second), 0.05, places=9)
        self.assertAlmostEqual(model_bench.largest_difference_mv(second, first), 0.05, places=9)

    def test_missing_output_fails(self):
        with self.assertRaises(ValueError):
            model_bench.largest_difference_mv({"out_0_100": 0.1, "out_1_100": 0.1}, {"out_0_100": 0.1})

    def test_nothing_to_compare_fails(self):
        with self.assertRaises(ValueError):
            model_bench.largest_difference_mv({}, {})


class Records(unittest.TestCase):
    def test_code_bits(self):
        self.assertEqual(model_bench.code_bits(32), [0, 0, 0, 0, 0, 1])
        self.assertEqual(model_bench.code_bits(5), [1, 0, 1, 0, 0, 0])

    def test_overrides_name_every_parameter(self):
        text = model_bench.parameter_overrides({"OFFSET_V": -1.5e-4, "TRIM_STEP_V": -2.25e-4})
        self.assertEqual(text, ".OFFSET_V(-1.500000000e-04),\n.TRIM_STEP_V(-2.250000000e-04)\n")

    def test_model_output_parsed(self):
        text = "code = 31\nout_0_100 = 1.000776e-01\n"
        values = model_bench.parse_results(text, ("code", "out_0_100"))
        self.assertEqual(values["code"], 31.0)

    def test_garbled_model_output_fails(self):
        with self.assertRaises(ValueError):
            model_bench.parse_results("code = 31\nout_0_100 = nan\n", ("code", "out_0_100"))
        with self.assertRaises(ValueError):
            model_bench.parse_results("code = 31\n", ("code", "out_0_100"))

    def test_other_level(self):
        self.assertEqual(model_bench.other_level(0.1), 0.7)
        self.assertEqual(model_bench.other_level(0.4), 0.1)
        self.assertEqual(model_bench.other_level(0.7), 0.1)


if __name__ == "__main__":
    unittest.main()
