import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import headroom_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_hot_low", "ff_cold", "sf_cold", "sf_hot",
           "fs_cold", "fs_hot", "ss_cold_passlow", "ff_hot_passhigh"]


def figures(margin=100.0, changes=None):
    """Every figure of a good run, each margin at margin mV, with changes by name."""
    values = {f"valid_{tag}": 1.0 for tag in headroom_table.LEVELS}
    for tag in headroom_table.LEVELS:
        for device in headroom_table.DEVICES:
            values[f"margin_{tag}_{device}_mv"] = margin
    values.update({"pole_pgate_khz": 71.43, "pole_vbnf_khz": 60.59, "pole_sgate_khz": 259.8})
    values.update(changes or {})
    return values


def log_text(values, extra=()):
    """A run log as ngspice writes it, with the figures among other lines."""
    lines = ["Circuit: * run at tt, 1.8 v, 27 c", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" for name, value in values.items()]
    lines += ["pgate_hz            =  7.142585e+04"]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def write_runs(folder, logs):
    for corner, text in logs.items():
        run = Path(folder) / "spec" / headroom_table.BENCH / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


class ReadLog(unittest.TestCase):
    def test_good_log(self):
        values, problems = headroom_table.read_log(log_text(figures()))
        self.assertEqual(problems, [])
        self.assertEqual(len(values), 3 + 3 * 11 + 3)
        self.assertEqual(values["pole_sgate_khz"], 259.8)

    def test_missing_margin_fails(self):
        values = figures()
        del values["margin_040_xcasn_mv"]
        _, problems = headroom_table.read_log(log_text(values))
        self.assertEqual(problems, ["margin_040_xcasn_mv missing"])

    def test_missing_pole_fails(self):
        values = figures()
        del values["pole_vbnf_khz"]
        _, problems = headroom_table.read_log(log_text(values))
        self.assertEqual(problems, ["pole_vbnf_khz missing"])

    def test_garbled_value_fails(self):
        text = log_text(figures()).replace("margin_070_xsinkp_mv = 1.0000000000e+02", "margin_070_xsinkp_mv = 1.00000x0e+02")
        values, problems = headroom_table.read_log(text)
        self.assertNotIn("margin_070_xsinkp_mv", values)
        self.assertEqual(len(problems), 1)
        self.assertTrue(problems[0].startswith("margin_070_xsinkp_mv unparsed"))

    def test_nan_fails(self):
        text = log_text(figures()).replace("pole_pgate_khz = 7.1430000000e+01", "pole_pgate_khz = nan")
        _, problems = headroom_table.read_log(text)
        self.assertEqual(len(problems), 1)
        self.assertTrue(problems[0].startswith("pole_pgate_khz unparsed"))

    def test_name_without_value_fails(self):
        text = log_text(figures()).replace("margin_010_xtail_mv = 1.0000000000e+02", "margin_010_xtail_mv")
        _, problems = headroom_table.read_log(text)
        self.assertEqual(len(problems), 1)
        self.assertTrue(problems[0].startswith("margin_010_xtail_mv unparsed"))

    def test_repeated_figure_fails(self):
        _, problems = headroom_table.read_log(log_text(figures(), ["margin_010_xinp_mv = 5.0e+01"]))
        self.assertEqual(problems, ["margin_010_xinp_mv printed twice"])

    def test_unexpected_figure_fails(self):
        _, problems = headroom_table.read_log(log_text(figures(), ["margin_010_xdrive_mv = 5.0e+01"]))
        self.assertEqual(problems, ["unexpected figure margin_010_xdrive_mv"])

    def test_failed_operating_point_fails(self):
        values = {name: value for name, value in figures().items() if not name.startswith("margin_070_")}
        values["valid_070"] = 0.0
        _, problems = headroom_table.read_log(log_text(values))
        self.assertIn("operating point at 0.7 V failed its check", problems)
        self.assertIn("margin_070_xsinkp_mv missing", problems)

    def test_ngspice_error_fails(self):
        _, problems = headroom_table.read_log(log_text(figures(), ["Error: no such vector pgate_hz"]))
        self.assertEqual(problems, ["ngspice: Error: no such vector pgate_hz"])

    def test_empty_log_fails(self):
        _, problems = headroom_table.read_log("")
        self.assertEqual(len(problems), len(headroom_table.expected_names()))


class Table(unittest.TestCase):
    def table(self, logs, corners):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, logs)
            runs = headroom_table.read_runs(folder, corners)
        return headroom_table.table(runs)

    def test_known_answer(self):
        logs = {
            "tt": log_text(figures(changes={"margin_010_xsinkp_mv": 41.27, "margin_040_xloadn_mv": 93.0})),
            "ff_hot": log_text(figures(changes={"margin_070_xcasp_mv": 35.5})),
        }
        text, failures = self.table(logs, ["tt", "ff_hot"])
        self.assertEqual(failures, [])
        lines = text.splitlines()
        self.assertIn("| Corner | 0.1 V, mV | 0.4 V, mV | 0.7 V, mV | pgate, kHz | vbnf, kHz | sgate, kHz |", lines)
        self.assertIn("| tt | 41.3 (xsinkp) | 93.0 (xloadn) | 100.0 (xtail) | 71.4 | 60.6 | 259.8 |", lines)
        self.assertIn("| ff_hot | 100.0 (xtail) | 100.0 (xtail) | 35.5 (xcasp) | 71.4 | 60.6 | 259.8 |", lines)
        self.assertIn("The smallest margin read is 35.5 mV, xcasp at ff_hot and 0.7 V.", lines)
        self.assertIn("Every margin read is at least 30 mV.", lines)

    def test_worst_device_in_either_order(self):
        for first, second in ((-6.0, 9.0), (9.0, -6.0)):
            changes = {"margin_040_xsinkp_mv": first, "margin_040_xsinkn_mv": second}
            text, _ = self.table({"tt": log_text(figures(changes=changes))}, ["tt"])
            device = "xsinkp" if first < second else "xsinkn"
            self.assertIn(f"| tt | 100.0 (xtail) | -6.0 ({device}) | 100.0 (xtail) |", text)
            self.assertIn(f"The smallest margin read is -6.0 mV, {device} at tt and 0.4 V.", text)

    def test_worst_corner_in_either_order(self):
        for first, second in ((21.0, 9.0), (9.0, 21.0)):
            logs = {
                "ss_cold": log_text(figures(changes={"margin_010_xsinkn_mv": first})),
                "tt": log_text(figures(changes={"margin_010_xsinkn_mv": second})),
            }
            text, failures = self.table(logs, ["ss_cold", "tt"])
            corner = "ss_cold" if first < second else "tt"
            self.assertIn(f"The smallest margin read is 9.0 mV, xsinkn at {corner} and 0.1 V.", text)
            self.assertEqual(failures, [f"ss_cold: xsinkn has {first:.1f} mV at 0.1 V, below 30 mV",
                                        f"tt: xsinkn has {second:.1f} mV at 0.1 V, below 30 mV"])

    def test_margin_below_limit_fails(self):
        text, failures = self.table({"tt": log_text(figures(changes={"margin_070_xsinkp_mv": 29.9}))}, ["tt"])
        self.assertEqual(failures, ["tt: xsinkp has 29.9 mV at 0.7 V, below 30 mV"])
        self.assertIn("| tt | xsinkp 29.9 at 0.7 V |", text)

    def test_every_device_below_limit_at_its_worst_level(self):
        changes = {"margin_010_xpcasn_mv": -49.5, "margin_040_xpcasn_mv": -44.9,
                   "margin_040_xsinkp_mv": -5.9, "margin_070_xsinkp_mv": -6.8}
        text, failures = self.table({"ff_hot": log_text(figures(changes=changes))}, ["ff_hot"])
        self.assertEqual(failures, ["ff_hot: xpcasn has -49.5 mV at 0.1 V, below 30 mV",
                                    "ff_hot: xsinkp has -6.8 mV at 0.7 V, below 30 mV"])
        self.assertIn("| ff_hot | xpcasn -49.5 at 0.1 V, xsinkp -6.8 at 0.7 V |", text)
        self.assertIn("| ff_hot | -49.5 (xpcasn) | -44.9 (xpcasn) | -6.8 (xsinkp) | 71.4 | 60.6 | 259.8 |", text)

    def test_margin_at_limit_passes(self):
        _, failures = self.table({"tt": log_text(figures(margin=30.0))}, ["tt"])
        self.assertEqual(failures, [])

    def test_missing_margin_leaves_level_unread(self):
        values = figures(changes={"margin_040_xsinkp_mv": 12.0})
        del values["margin_040_xtail_mv"]
        text, failures = self.table({"tt": log_text(values)}, ["tt"])
        self.assertIn("| tt | 100.0 (xtail) | missing | 100.0 (xtail) | 71.4 | 60.6 | 259.8 |", text)
        self.assertEqual(failures, ["tt: margin_040_xtail_mv missing", "tt: xsinkp has 12.0 mV at 0.4 V, below 30 mV"])

    def test_missing_run_fails(self):
        text, failures = self.table({"tt": log_text(figures())}, ["tt", "ff_hot"])
        self.assertIn("| ff_hot | missing | missing | missing | missing | missing | missing |", text)
        self.assertEqual(len(failures), 1)
        self.assertTrue(failures[0].startswith("ff_hot: no run log"))

    def test_nothing_read_fails(self):
        text, failures = self.table({}, ["tt"])
        self.assertIn("No margin was read.", text)
        self.assertEqual(len(failures), 1)


class Main(unittest.TestCase):
    def run_main(self, logs):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, logs)
            output = io.StringIO()
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
                status = headroom_table.main([folder])
        return status, output.getvalue()

    def test_twelve_corners_from_the_configuration(self):
        self.assertEqual(headroom_table.read_corners(headroom_table.CONFIG, ROOT), CORNERS)

    def test_every_corner_met(self):
        status, text = self.run_main({corner: log_text(figures()) for corner in CORNERS})
        self.assertEqual(status, 0)
        self.assertEqual(sum(line.startswith("| ") for line in text.splitlines()), 1 + len(CORNERS))

    def test_one_corner_below_limit(self):
        logs = {corner: log_text(figures()) for corner in CORNERS}
        logs["ff_hot"] = log_text(figures(changes={"margin_040_xsinkp_mv": -6.2}))
        status, text = self.run_main(logs)
        self.assertEqual(status, 1)
        self.assertIn("The smallest margin read is -6.2 mV, xsinkp at ff_hot and 0.4 V.", text)

    def test_one_corner_missing(self):
        logs = {corner: log_text(figures()) for corner in CORNERS if corner != "fs_hot"}
        status, text = self.run_main(logs)
        self.assertEqual(status, 1)
        self.assertIn("- fs_hot: no run log", text)


if __name__ == "__main__":
    unittest.main()
