import contextlib
import io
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
        "floor": 1e-3,
        "ceiling": -0.2,
        "error_code0": 7e-3,
        "error_code63": -7e-3 - 0.0e-3,
        "trip_mid": -40e-6,
        "trip_out": 0.8,
        "eq_out": 0.3,
        "trip_code24": 1.8e-3,
        "trip_code40": -1.8e-3,
        "first_gain": 2e3,
        "first_pole": 2e3,
        "second_gain": 50.0,
        "second_pole": 4e5,
        "buffer_pole": 4e6,
        # 2 kohm on the stiff source and 12 kohm on the loaded one, 0.5 pF
        "mx_pole_stiff": 1.0 / (2.0 * math.pi * 2e3 * 0.5e-12),
        "mx_pole_loaded": 1.0 / (2.0 * math.pi * 12e3 * 0.5e-12),
    }
    # leakage in pA: temperature in the tens, level in the units
    for temperature_c in (27, 85, 95, 105):
        for level in ("100", "400", "700"):
            figures[f"leak_{temperature_c}c_{level}"] = float(f"{temperature_c * 10 + int(level[0])}e-12")
    figures.update(changes)
    return figures


TIMING = {"injection_v": -0.03, "turn_off_ns": 0.6, "turn_on_ns": 19.0, "slew_v_per_us": 1.9}


class ModelParameters(unittest.TestCase):
    def parameters(self, **changes):
        return model_bench.model_parameters(block_figures(**changes), TIMING, 1.8)

    def test_offset_and_trim_step(self):
        parameters = self.parameters()
        self.assertAlmostEqual(parameters["OFFSET_V"], 120e-6, places=12)
        self.assertAlmostEqual(parameters["TRIM_STEP_V"], -14e-3 / 63, places=12)

    def test_error_slope_and_bow(self):
        parameters = self.parameters()
        self.assertAlmostEqual(parameters["GAIN_ERROR"], 60e-6 / 0.6, places=12)
        self.assertAlmostEqual(parameters["BOW_PER_V"], 20e-6 / (2 * 0.09), places=12)

    def test_leakage_at_each_temperature_and_level(self):
        parameters = self.parameters()
        self.assertEqual(parameters["LEAK_LOW_27C_A"], 271e-12)
        self.assertEqual(parameters["LEAK_MID_85C_A"], 854e-12)
        self.assertEqual(parameters["LEAK_HIGH_105C_A"], 1057e-12)
        self.assertEqual(len([name for name in parameters if name.startswith("LEAK_")]), 9)

    def test_trials_start_where_eq_leaves_out(self):
        self.assertEqual(self.parameters()["EQ_OUT_V"], 0.3)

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

    def test_swing_and_no_chip_settings(self):
        parameters = self.parameters()
        self.assertAlmostEqual(parameters["OUT_CEILING_V"], 1.6, places=12)
        self.assertNotIn("TEMPERATURE_C", parameters)
        self.assertNotIn("SOURCE_OHMS", parameters)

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
        self.assertEqual(text, ".OFFSET_V(-1.5000e-04),\n.TRIM_STEP_V(-2.2500e-04)\n")

    def test_corner_parameters_as_written(self):
        parameters = model_bench.corner_parameters({"OFFSET_V": -3.5712649e-4, "FIRST_GAIN": 3433.8911})
        self.assertEqual(parameters, {"OFFSET_V": -3.5713e-4, "FIRST_GAIN": 3.4339e3})
        text = model_bench.corner_file("ff_hot", "ff", 1.98, 105.0, parameters)
        self.assertEqual(text.splitlines()[0], "// Model parameters at ff_hot (ff, 1.98 V, 105 C), "
                                               "typed out by tools/model_bench.py from its block runs")
        self.assertEqual(text.splitlines()[1:], [".OFFSET_V(-3.5713e-04),", ".FIRST_GAIN(3.4339e+03)"])

    def test_model_output_parsed(self):
        text = "code = 31\nout_0_100 = 1.000776e-01\n"
        values = model_bench.parse_results(text, ("code", "out_0_100"))
        self.assertEqual(values["code"], 31.0)

    def test_garbled_model_output_fails(self):
        with self.assertRaises(ValueError):
            model_bench.parse_results("code = 31\nout_0_100 = nan\n", ("code", "out_0_100"))
        with self.assertRaises(ValueError):
            model_bench.parse_results("code = 31\n", ("code", "out_0_100"))

    def test_compared_outputs(self):
        self.assertEqual(model_bench.compared_channels(0.4), tuple(range(8)))
        self.assertEqual(model_bench.compared_channels(0.25), (0, 7))
        self.assertEqual(len(model_bench.OUTPUT_NAMES), 28)
        self.assertIn("out_7_550", model_bench.OUTPUT_NAMES)

    def test_other_level(self):
        self.assertEqual(model_bench.other_level(0.1), 0.7)
        self.assertEqual(model_bench.other_level(0.4), 0.1)
        self.assertEqual(model_bench.other_level(0.7), 0.1)


class CornerFile(unittest.TestCase):
    TITLE = model_bench.corner_title("tt", "tt", 1.8, 27.0)

    def test_read_back_as_written(self):
        parameters = {"OFFSET_V": -3.2126e-4, "FIRST_GAIN": 3.4339e3}
        text = model_bench.corner_file("tt", "tt", 1.8, 27.0, parameters)
        self.assertEqual(model_bench.read_corner_file(text, self.TITLE), parameters)

    def test_other_corner_fails(self):
        text = model_bench.corner_file("ff_hot", "ff", 1.98, 105.0, {"OFFSET_V": -3.2126e-4})
        with self.assertRaises(ValueError):
            model_bench.read_corner_file(text, self.TITLE)

    def test_garbled_or_empty_file_fails(self):
        for text in ("", self.TITLE + "\n", self.TITLE + "\n.OFFSET_V(-3.2e-04\n", self.TITLE + "\n.OFFSET_V(x),\n"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    model_bench.read_corner_file(text, self.TITLE)

    def test_leak_check_read_back(self):
        blocks = {"leak_95c_100": 8.3745e-11, "leak_95c_400": 9.6293e-11, "leak_95c_700": 1.0027e-10}
        text = model_bench.leak_check_text(blocks)
        self.assertEqual(model_bench.parse_results(text, model_bench.LEAK_CHECK_NAMES), blocks)


class Arguments(unittest.TestCase):
    def test_unknown_argument_stops(self):
        with self.assertRaises(SystemExit) as stop:
            model_bench.main(["model_bench.py", "--corner-files"])
        self.assertIn("usage", str(stop.exception.code))


class LeakageCheck(unittest.TestCase):
    def test_largest_relative_difference(self):
        blocks = {"leak_95c_100": 80e-12, "leak_95c_400": 100e-12, "leak_95c_700": -50e-12}
        model = {"model_leak_95c_100": 84e-12, "model_leak_95c_400": 99e-12, "model_leak_95c_700": -49e-12}
        self.assertAlmostEqual(model_bench.leak_error_pct(model, blocks), 5.0, places=9)

    def test_zero_transistor_leakage_fails(self):
        blocks = {"leak_95c_100": 0.0, "leak_95c_400": 100e-12, "leak_95c_700": 100e-12}
        model = {"model_leak_95c_100": 1e-12, "model_leak_95c_400": 99e-12, "model_leak_95c_700": 99e-12}
        with self.assertRaises(ValueError):
            model_bench.leak_error_pct(model, blocks)

    def test_block_deck_reads_every_temperature(self):
        deck = model_bench.block_deck("header.spice", "netlist.spice", "cells.spice", -40.0)
        for temperature_c in ("27", "85", "95", "105"):
            self.assertIn(f"option temp={temperature_c}\n", deck)
        self.assertIn("let leak_95c_700 = -i(vsource0)\n", deck)
        self.assertNotIn("loaded_", deck)


class SwitchingSteps(unittest.TestCase):
    def test_grid_known_answer(self):
        self.assertEqual(model_bench.step_grid(((1.0, 1.3), (2.0, 2.2)), 0.1), [1.0, 1.1, 1.2, 1.3, 2.0, 2.1, 2.2])

    def test_grid_holds_the_fine_step_through_both_windows(self):
        windows = model_bench.fine_windows()
        times = model_bench.step_grid(windows, model_bench.FINE_STEP_NS)
        self.assertEqual(times[0], windows[0][0])
        self.assertEqual(times[-1], windows[1][1])
        for start, end in windows:
            inside = [time for time in times if start <= time <= end]
            self.assertEqual((inside[0], inside[-1]), (start, end))
            gaps = [later - earlier for earlier, later in zip(inside, inside[1:])]
            self.assertLessEqual(max(gaps), model_bench.FINE_STEP_NS + 1e-9)

    def test_grid_out_of_order_fails(self):
        with self.assertRaises(ValueError):
            model_bench.step_grid(((300.0, 350.0), (99.0, 106.0)), 0.1)
        with self.assertRaises(ValueError):
            model_bench.step_grid(((99.0, 106.0), (105.0, 110.0)), 0.1)
        with self.assertRaises(ValueError):
            model_bench.step_grid(((106.0, 99.0),), 0.1)
        with self.assertRaises(ValueError):
            model_bench.step_grid(((99.0, 106.0),), 0.0)

    def test_grid_source_has_every_corner(self):
        times = [99.25 + index * 0.1 for index in range(25)]
        lines = model_bench.grid_source(times)
        self.assertEqual(lines[0], "vgrid grid 0 pwl(0 0")
        self.assertEqual(lines[-1], "+ )")
        corners = " ".join(line.lstrip("+ ") for line in lines[1:-1]).split()
        self.assertEqual(corners[0::2], [f"{time:g}n" for time in times])
        self.assertEqual(set(corners[1::2]), {"0"})

    def test_deck_steps_coarse_outside_the_windows(self):
        deck = model_bench.switching_deck("header.spice", "netlist.spice", "cells.spice")
        self.assertIn("tran 0.1n 2800.25n 0 5n\n", deck)
        self.assertIn("vgrid grid 0 pwl(0 0\n+ 99.25n 0 99.35n 0", deck)


class FineWindows(unittest.TestCase):
    TIMING = {"injection_v": -0.016, "turn_off_ns": 0.63, "turn_on_ns": 19.1, "slew_v_per_us": 0.76}

    def check(self, **changes):
        model_bench.check_fine_windows(dict(self.TIMING, **changes))

    def test_edges_inside_pass(self):
        self.check()
        self.check(turn_off_ns=-0.5, turn_on_ns=49.0)

    def test_late_turn_on_fails(self):
        with self.assertRaises(ValueError):
            self.check(turn_on_ns=51.0)

    def test_turn_off_before_the_window_fails(self):
        with self.assertRaises(ValueError):
            self.check(turn_off_ns=-1.5)

    def test_missing_or_garbled_edge_fails(self):
        timing = dict(self.TIMING)
        del timing["turn_on_ns"]
        with self.assertRaises(ValueError):
            model_bench.check_fine_windows(timing)
        with self.assertRaises(ValueError):
            self.check(turn_off_ns=math.nan)


class CalibrationDeck(unittest.TestCase):
    def test_bits_read_as_cal_done_rises(self):
        deck = model_bench.calibration_deck("header.spice", "netlist.spice", "cells.spice", "top.spice", "ctrl.vvp")
        self.assertIn("tran 10n 72.5u 0 25n\n", deck)
        for bit in range(model_bench.TRIM_BITS):
            self.assertIn(f"meas tran level{bit} find v(xdut.d_t{bit}) when v(done)=$&supply/2 rise=1\n", deck)


class Timing(unittest.TestCase):
    def test_timing_line_reads_as_no_figure(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            result = model_bench.run_timed([sys.executable, "-c", "print('code = 31')"], "calibration")
        self.assertEqual(result.stdout, "code = 31\n")
        line = printed.getvalue()
        self.assertRegex(line, r"^model: calibration took \d+\.\d s, \d+\.\d s of CPU\n$")
        self.assertNotIn("=", line)
        with self.assertRaises(ValueError):
            model_bench.parse_results(line, ("calibration",))


if __name__ == "__main__":
    unittest.main()
