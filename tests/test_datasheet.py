import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet  # noqa: E402

RESISTANCES = ["10k", "100k", "1meg", "10meg", "100meg", "1g", "10g", "100g"]


def leak_log(current_low, current_high, gmin="1e-15", valid="1"):
    """A leak log whose shifts are a fixed current times the source resistance."""
    lines = [f"leakgmin {gmin}"]
    for level, current in (("0.1", current_low), ("0.7", current_high)):
        for resistance in RESISTANCES:
            shift = current * datasheet.spice_number(resistance) * 1e6
            lines.append(f"leakpoint {level} {resistance} {shift:.6g} {valid}")
    return "\n".join(lines) + "\n"


class SourceResistance(unittest.TestCase):
    def test_linear_shift_gives_limit_over_current(self):
        points, gmin = datasheet.read_leak_points(leak_log(1e-12, -4e-12))
        self.assertEqual(gmin, 1e-15)
        value, bound = datasheet.largest_resistance(points["0.1"])
        self.assertEqual(bound, "")
        self.assertAlmostEqual(value / (73e-6 / 1e-12), 1.0, places=4)
        value, bound = datasheet.largest_resistance(points["0.7"])
        self.assertAlmostEqual(value / (73e-6 / 4e-12), 1.0, places=4)

    def test_worse_end_in_either_order(self):
        for low, high, level in ((1e-12, -4e-12, "0.7"), (-4e-12, 1e-12, "0.1")):
            points, _ = datasheet.read_leak_points(leak_log(low, high))
            value, bound, worst = datasheet.worst_resistance(points)
            self.assertEqual(worst, level)
            self.assertAlmostEqual(value / (73e-6 / 4e-12), 1.0, places=4)

    def test_bounds_outside_the_sweep(self):
        points, _ = datasheet.read_leak_points(leak_log(1e-8, 1e-17))
        self.assertEqual(datasheet.largest_resistance(points["0.1"]), (1e4, "<"))
        self.assertEqual(datasheet.largest_resistance(points["0.7"]), (1e11, ">"))
        self.assertEqual(datasheet.worst_resistance(points), (1e4, "<", "0.1"))
        self.assertEqual(datasheet.resistance_text(1e11, ">"), ">100 Gohm")
        self.assertEqual(datasheet.resistance_text(4.154e5), "415 kohm")

    def test_spice_numbers(self):
        self.assertEqual(datasheet.spice_number("10meg"), 1e7)
        self.assertEqual(datasheet.spice_number("1m"), 1e-3)
        self.assertEqual(datasheet.spice_number("100g"), 1e11)
        with self.assertRaises(ValueError):
            datasheet.spice_number("10 k")

    def test_bad_logs_fail(self):
        good = leak_log(1e-12, 1e-12)
        bad_logs = {
            "garbled": good.replace("leakpoint 0.1 1meg", "leakpoint 0.1 1meg 3"),
            "no true operating point": leak_log(1e-12, 1e-12, valid="0"),
            "one end only": "\n".join(line for line in good.splitlines() if " 0.7 " not in line),
            "no gmin": good.replace("leakgmin 1e-15\n", ""),
            "empty": "",
        }
        for name, text in bad_logs.items():
            with self.subTest(name), self.assertRaises(ValueError):
                datasheet.read_leak_points(text)


class Conditions(unittest.TestCase):
    def test_read_from_run_deck(self):
        deck = "\n".join([
            "* run at ss, 1.98 V, 85 C",
            ".include /kit/combined/corners/ss.spice",
            ".include /kit/combined/corners/ss/specialized_cells.spice",
            ".temp 85.0",
            ".param vdd=1.98",
        ])
        self.assertEqual(datasheet.run_conditions(deck), ("ss", 85.0, 1.98))
        with self.assertRaises(ValueError):
            datasheet.run_conditions(deck.replace(".temp 85.0", ""))


class Crosstalk(unittest.TestCase):
    def test_worst_of_aggressors_at_each_frequency(self):
        first = [(1e3, -200.0), (1e6, -150.0)]
        second = [(1e3, -190.0), (1e6, -160.0)]
        for curves in ([first, second], [second, first]):
            self.assertEqual(datasheet.worst_curve(curves), [(1e3, -190.0), (1e6, -150.0)])
        self.assertEqual(datasheet.value_at(first, 1e6), -150.0)

    def test_other_grid_fails(self):
        with self.assertRaises(ValueError):
            datasheet.worst_curve([[(1e3, -200.0)], [(2e3, -200.0)]])

    def test_garbled_curve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "curve.txt"
            path.write_text(" 1e3 -200\n 1e4 -190 7\n")
            with self.assertRaises(ValueError):
                datasheet.read_curve(path)
            path.write_text("")
            with self.assertRaises(ValueError):
                datasheet.read_curve(path)


def calibration_trace(codes, release=3.2e-6, vdd=1.8, step=0.1e-6):
    """A trace whose trim code takes codes[n - 1] 5 ns after the nth rising edge
    (0.5 us + k us) after release. cal is high until the last code is set."""
    rows = []
    time = 0.0
    while time < 80e-6:
        edges = [0.5e-6 + k * 1e-6 + 5e-9 for k in range(80)]
        passed = sum(1 for edge in edges if release < edge <= time)
        code = codes[min(passed, len(codes)) - 1] if passed else 0
        cal = 1.0 if 0 < passed < len(codes) else 0.0
        done = 1.0 if passed >= len(codes) else 0.0
        bits = [vdd * ((code >> position) & 1) for position in range(6)]
        rows.append([time, 0.0, 0.0, cal * vdd, done * vdd] + bits)
        time += step
    return rows


class Calibration(unittest.TestCase):
    def test_codes_follow_the_edges(self):
        codes = [32, 48, 40, 44, 46, 45, 1]
        samples = datasheet.trim_codes(calibration_trace(codes), 3.2e-6, 1.8)
        self.assertEqual([code for _, code, _, _ in samples[:8]], [32, 48, 40, 44, 46, 45, 1, 1])
        self.assertEqual(samples[0][:3], (1, 32, 1))
        self.assertEqual(samples[6][2:], (0, 1))

    def test_short_trace_fails(self):
        with self.assertRaises(ValueError):
            datasheet.trim_codes(calibration_trace([32])[:200], 3.2e-6, 1.8)

    def test_figures_are_read_once(self):
        log = "done_us = 6.831e+01\noffset_mv = 7.5e-02\n"
        self.assertEqual(datasheet.read_figures(log, ["done_us", "offset_mv"]), {"done_us": 68.31, "offset_mv": 0.075})
        with self.assertRaises(ValueError):
            datasheet.read_figures(log, ["offset_before_mv"])
        with self.assertRaises(ValueError):
            datasheet.read_figures(log + log, ["done_us"])


class Topology(unittest.TestCase):
    def test_crossing_in_either_order(self):
        temps = [0.0, 20.0, 40.0, 60.0, 80.0]
        rising = [temp * 2 for temp in temps]
        flat = [70.0] * len(temps)
        self.assertEqual(datasheet.crossings(temps, rising, flat), [35.0])
        self.assertEqual(datasheet.crossings(temps, flat, rising), [35.0])
        self.assertEqual(datasheet.crossings(temps, flat, [value + 1 for value in flat]), [])


class ModelSweep(unittest.TestCase):
    def sweep_text(self, points=61, code="31", bad=False):
        lines = [f"code = {code}"]
        for index in range(points):
            vin = 0.1 + 0.01 * index
            out = "nan" if bad and index == 3 else f"{vin + 20e-6 + 10e-6 * index / 60:.9e}"
            lines.append(f"point {vin:.4f} {out}")
        return "\n".join(lines) + "\n"

    def test_known_error(self):
        code, points = datasheet.read_model_sweep(self.sweep_text())
        self.assertEqual(code, 31)
        self.assertAlmostEqual(points[0][1], 20e-6, places=12)
        self.assertAlmostEqual(points[-1][1], 30e-6, places=12)

    def test_short_sweep_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_model_sweep(self.sweep_text(points=60))

    def test_missing_code_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_model_sweep(self.sweep_text().replace("code = 31\n", ""))

    def test_garbled_output_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_model_sweep(self.sweep_text(bad=True))


class BufferFigures(unittest.TestCase):
    def noise_folder(self, root, name, out_uv, valid="1"):
        folder = Path(root) / name
        folder.mkdir()
        if valid == "1":
            (folder / "run.log").write_text(f"out_uv = {out_uv}\nin_nv = 17.5\n")
        else:
            (folder / "run.log").write_text("noise: the operating point did not converge, no figure\n")
        (folder / "noise_spectrum.txt").write_text(
            "".join(f" {f:.6e} {1e-7 / (1 + f / 1e6):.6e} {f:.6e} 0\n" for f in (10.0, 1e3, 1e5, 1e7)))
        return folder

    def test_folders_as_signoff_names_them(self):
        with tempfile.TemporaryDirectory() as root:
            folders = [self.noise_folder(root, f"{corner}_sourcenoise_{source}.0", 40 + 10 * source)
                       for corner in datasheet.BUFFER_CORNERS for source in (1, 0)]
            noise = datasheet.collect_noise(folders)
        self.assertEqual(noise["ff_hot"][0][0], 40.0)
        self.assertEqual(noise["ff_hot"][1][0], 50.0)
        self.assertEqual(noise["tt"][0][1], 17.5)
        self.assertEqual(noise["tt"][0][2][2][0], 1e5)
        self.assertAlmostEqual(noise["tt"][0][2][2][1], 1e-7 / 1.1, delta=1e-13)

    def test_missing_source_run_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folders = [self.noise_folder(root, f"{corner}_sourcenoise_0.0", 40) for corner in datasheet.BUFFER_CORNERS]
            with self.assertRaises(ValueError):
                datasheet.collect_noise(folders)

    def test_failed_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folders = [self.noise_folder(root, f"{corner}_sourcenoise_{source}.0", 40,
                                         valid="0" if corner == "ss_cold" and source else "1")
                       for corner in datasheet.BUFFER_CORNERS for source in (0, 1)]
            with self.assertRaises(ValueError):
                datasheet.collect_noise(folders)

    def buffer_folder(self, root, corner, low_uv, high_uv, valid="1"):
        folder = Path(root) / corner
        folder.mkdir()
        (folder / "run.log").write_text(
            f"valid_open = 1\nopen_loop_db = 101.7\ngbw_mhz = 2.37\nvalid_low = 1\noffset_low_uv = {low_uv}\n"
            f"valid_high = {valid}\noffset_high_uv = {high_uv}\nrise_v_per_us = 1.14\nfall_v_per_us = 1.12\n"
            "slew_v_per_us = 1.12\n")
        return folder

    def test_cmrr_from_the_offsets_in_either_order(self):
        with tempfile.TemporaryDirectory() as root:
            folders = [self.buffer_folder(root, "tt", -340, -400), self.buffer_folder(root, "ff_hot", -400, -340),
                       self.buffer_folder(root, "ss_cold", -200, -200.6)]
            buffer = datasheet.collect_buffer(folders)
        # 60 uV over a 0.6 V span is 1e-4, 80 dB; 0.6 uV is 120 dB
        self.assertAlmostEqual(buffer["tt"]["cmrr_db"], 80.0, places=6)
        self.assertAlmostEqual(buffer["ff_hot"]["cmrr_db"], 80.0, places=6)
        self.assertAlmostEqual(buffer["ss_cold"]["cmrr_db"], 120.0, places=3)

    def test_failed_operating_point_or_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folders = [self.buffer_folder(root, "tt", -340, -400, valid="0"), self.buffer_folder(root, "ff_hot", -400, -340),
                       self.buffer_folder(root, "ss_cold", -200, -201)]
            with self.assertRaises(ValueError):
                datasheet.collect_buffer(folders)
            with self.assertRaises(ValueError):
                datasheet.collect_buffer(folders[1:])


def reference_trace(steps, current=1e-9, done=71.5e-6, step=10e-9, stop=84e-6):
    """Time, charge and cal_done for a steady current plus charge steps, each
    (time, coulombs)."""
    rows = []
    time = 0.0
    while time <= stop:
        charge = current * time + sum(size for when, size in steps if when <= time)
        rows.append([time, charge, 1.8 if time >= done else 0.0])
        time += step
    return rows


class Reference(unittest.TestCase):
    def test_charges_by_cycle(self):
        # edges fall at 0.5 us + k us, so the 16th after a release at 3.2 us is at 18.5 us
        trace = reference_trace([(18.505e-6, 10e-15), (32.505e-6, 30e-15)])
        figures = datasheet.vref_charges(trace, 3.2e-6)
        self.assertAlmostEqual(figures["cal_fc"], 11.0, places=3)
        self.assertAlmostEqual(figures["search_max_fc"], 31.0, places=3)
        self.assertEqual(figures["search_max_cycle"], 30)
        self.assertAlmostEqual(figures["search_na"], 1.0 + 30e-15 / 48e-6 * 1e9, places=4)
        self.assertAlmostEqual(figures["follower_pa"], 1000.0, places=1)
        self.assertAlmostEqual(figures["powerup_fc"], 18.48, places=2)

    def test_short_trace_fails(self):
        with self.assertRaises(ValueError):
            datasheet.vref_charges(reference_trace([], stop=60e-6), 3.2e-6)

    def test_no_cal_done_fails(self):
        with self.assertRaises(ValueError):
            datasheet.vref_charges(reference_trace([], done=1.0), 3.2e-6)


class Settings(unittest.TestCase):
    def test_folder_names(self):
        self.assertEqual(datasheet.setting_of("tt_vrefin_0.38", "vrefin"), ("tt", "0.38"))
        self.assertEqual(datasheet.setting_of("ss_cold_vrefin_0.4", "vrefin"), ("ss_cold", "0.4"))
        self.assertEqual(datasheet.setting_of("ff_hot_rsubstrate_3k", "rsubstrate"), ("ff_hot", "3k"))
        self.assertEqual(datasheet.setting_of("ff_hot_rsubstrate_300.0", "rsubstrate"), ("ff_hot", "300"))
        with self.assertRaises(ValueError):
            datasheet.setting_of("ff_hot", "rsubstrate")


class Injection(unittest.TestCase):
    def write(self, folder, lines):
        (Path(folder) / "run.log").write_text("\n".join(lines) + "\n")
        return datasheet.collect_inject([Path(folder)])

    def test_levels_read(self):
        lines = [f"inject {level} 1 1 -10.5 -8.25 0.0072 inject_{level}.txt" for level in ("0.1", "0.4", "0.7")]
        with tempfile.TemporaryDirectory() as folder:
            result = self.write(folder, lines)
        self.assertEqual(list(result.values())[0]["0.4"], (-10.5, -8.25, 0.0072))

    def test_bad_logs_fail(self):
        good = [f"inject {level} 1 1 -10.5 -8.25 0.0072 inject_{level}.txt" for level in ("0.1", "0.4", "0.7")]
        bad = {
            "level missing": good[:2],
            "failed operating point": good[:2] + [good[2].replace(" 1 1 ", " 0 1 ")],
            "garbled": good[:2] + ["inject 0.7 1 1 -10.5 inject_0.7.txt"],
        }
        for name, lines in bad.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder, self.assertRaises(ValueError):
                self.write(folder, lines)


if __name__ == "__main__":
    unittest.main()
