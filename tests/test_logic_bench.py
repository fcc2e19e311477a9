import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import logic_bench  # noqa: E402


def bench_log(counts, total=None):
    lines = [
        "logic_tb: positive_offset: code 42 at cal_done, expected 42",
        "WARNING: model/bamchanmux.sv:220: bamchanmux: selected input at 0.050 V, outside 0.1 to 0.7 V",
        "logic_tb.sv:49: $finish called at 150500000 (1ps)",
    ]
    for name, count in counts.items():
        lines.append(f"case {name} failures = {count}")
    lines.append(f"failures = {sum(counts.values()) if total is None else total}")
    return "\n".join(lines) + "\n"


def clean_counts():
    return {name: 0 for name in logic_bench.CASES}


class BenchCount(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(logic_bench.parse_failures(bench_log(clean_counts())), 0)

    def test_known_total(self):
        counts = clean_counts()
        counts["comparator_stuck_high"] = 3
        counts["channel_walk"] = 65
        self.assertEqual(logic_bench.parse_failures(bench_log(counts)), 68)

    def test_cases_in_another_order(self):
        counts = dict(reversed(list(clean_counts().items())))
        counts["positive_offset"] = 2
        self.assertEqual(logic_bench.parse_failures(bench_log(counts)), 2)

    def test_missing_total_fails(self):
        text = bench_log(clean_counts()).replace("\nfailures = 0\n", "\n")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_failures(text)

    def test_garbled_total_fails(self):
        for total in ("x", "1.5", "", "-1"):
            with self.subTest(total=total):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.parse_failures(bench_log(clean_counts(), total=total))

    def test_two_totals_fail(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_failures(bench_log(clean_counts()) + "failures = 0\n")

    def test_missing_case_fails(self):
        counts = clean_counts()
        del counts["reset_in_calibration"]
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_failures(bench_log(counts))

    def test_garbled_case_fails(self):
        text = bench_log(clean_counts()).replace("case channel_walk failures = 0", "case channel_walk failures = ?")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_failures(text)

    def test_repeated_case_fails(self):
        text = bench_log(clean_counts()) + "case channel_walk failures = 0\n"
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_failures(text)

    def test_cases_against_total(self):
        # A total above the cases' sum comes from a case that did not finish.
        counts = clean_counts()
        counts["negative_offset"] = 4
        for total in (3, 5):
            with self.subTest(total=total):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.parse_failures(bench_log(counts, total=total))

    def test_empty_output_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_failures("")


class SimulatorSum(unittest.TestCase):
    def test_sum_in_both_orders(self):
        self.assertEqual(logic_bench.total_failures({"icarus": 7, "verilator": 0}), 7)
        self.assertEqual(logic_bench.total_failures({"verilator": 7, "icarus": 0}), 7)
        self.assertEqual(logic_bench.total_failures({"icarus": 2, "verilator": 5}), 7)
        self.assertEqual(logic_bench.total_failures({"icarus": 5, "verilator": 2}), 7)

    def test_missing_simulator_fails(self):
        for counts in ({"icarus": 0}, {"verilator": 0}, {}):
            with self.subTest(counts=counts):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.total_failures(counts)


class ResetCount(unittest.TestCase):
    def test_known_count(self):
        text = "reset_tb: ctrl.cal_done unknown at 2 ns\nreset_tb: cal_done unknown at 2 ns\nx_outputs = 2\n"
        self.assertEqual(logic_bench.parse_x_outputs(text), 2)

    def test_missing_line_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_x_outputs("reset_tb.sv:94: $finish called at 93000000 (1ps)\n")

    def test_garbled_line_fails(self):
        for line in ("x_outputs = x", "x_outputs = ", "x_outputs: 0"):
            with self.subTest(line=line):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.parse_x_outputs(line + "\n")

    def test_two_lines_fail(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_x_outputs("x_outputs = 0\nx_outputs = 0\n")


class ResetFailures(unittest.TestCase):
    def test_known_count(self):
        text = "reset_tb: cal_done not high after 90 cycles\nfailures = 1\nx_outputs = 0\n"
        self.assertEqual(logic_bench.parse_reset_failures(text), 1)

    def test_missing_or_repeated_line_fails(self):
        for text in ("x_outputs = 0\n", "failures = 0\nfailures = 0\nx_outputs = 0\n", "failures = one\n"):
            with self.subTest(text=text):
                with self.assertRaises(logic_bench.BenchError):
                    logic_bench.parse_reset_failures(text)


class ChannelOption(unittest.TestCase):
    def test_eight_by_default(self):
        self.assertEqual(logic_bench.parse_arguments(["work"]).channels, 8)

    def test_sixteen(self):
        for argv in (["--channels", "16", "work"], ["work", "--channels", "16"], ["--channels=16", "work"]):
            with self.subTest(argv=argv):
                arguments = logic_bench.parse_arguments(argv)
                self.assertEqual(arguments.channels, 16)
                self.assertEqual(arguments.work, Path("work"))

    def test_other_counts_fail(self):
        for value in ("4", "12", "32", "0", "sixteen", ""):
            with self.subTest(value=value):
                with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
                    logic_bench.parse_arguments(["--channels", value, "work"])

    def test_missing_value_fails(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            logic_bench.parse_arguments(["work", "--channels"])

    def test_work_folder_from_signoff(self):
        with unittest.mock.patch.dict(os.environ, {"SIGNOFF_DIR": "/tmp/run"}):
            arguments = logic_bench.parse_arguments(["--channels", "16"])
        self.assertEqual(arguments.work, Path("/tmp/run"))
        self.assertEqual(arguments.channels, 16)

    def test_no_work_folder_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with unittest.mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
                logic_bench.parse_arguments([])

    def test_two_folders_fail(self):
        with self.assertRaises(SystemExit), contextlib.redirect_stderr(io.StringIO()):
            logic_bench.parse_arguments(["first", "second"])


# The reset test on a copy of the logic with a planted bug, in Icarus
class ResetTestRun(unittest.TestCase):
    def reset_text(self, patch=None, channels=8):
        root = Path(__file__).resolve().parents[1]
        with tempfile.TemporaryDirectory() as work:
            copy = Path(work) / "copy"
            for folder in ("rtl", "model", "bench"):
                shutil.copytree(root / folder, copy / folder)
            if patch:
                subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(root / patch)], check=True)
            saved = logic_bench.DESIGN
            logic_bench.DESIGN = [copy / path.relative_to(logic_bench.ROOT) for path in saved]
            try:
                return logic_bench.icarus(Path(work), copy / "bench" / "reset_tb.sv", "reset_tb", channels)
            finally:
                logic_bench.DESIGN = saved

    def test_clean_logic_passes(self):
        for channels in logic_bench.CHANNEL_COUNTS:
            with self.subTest(channels=channels):
                text = self.reset_text(channels=channels)
                self.assertEqual(logic_bench.parse_reset_failures(text), 0)
                self.assertEqual(logic_bench.parse_x_outputs(text), 0)

    def test_cal_done_held_low_fails(self):
        text = self.reset_text("tests/faults/cal_done_held_low.patch")
        self.assertEqual(logic_bench.parse_reset_failures(text), 1)


# The full run at sixteen channels takes about a minute, so only its lint
# stage runs here, on the same sources and options as the Verilator build.
class SixteenChannelLint(unittest.TestCase):
    def test_logic_bench_lints_clean(self):
        result = subprocess.run(["verilator", "--lint-only", "--timing", "-Wall", "--top-module", "logic_tb",
                                 "-GCHANNELS=16"] + logic_bench.sources(logic_bench.LOGIC_BENCH),
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)


class ToolRuns(unittest.TestCase):
    def test_exit_status_fails(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.run([sys.executable, "-c", "import sys; sys.exit(3)"], Path(work), "run.log")

    def test_missing_tool_fails(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.run(["nokit-simulator"], Path(work), "run.log")

    def test_output_kept(self):
        with tempfile.TemporaryDirectory() as work:
            text = logic_bench.run([sys.executable, "-c", "print('failures = 0')"], Path(work), "run.log")
            self.assertEqual(text, "failures = 0\n")
            self.assertEqual((Path(work) / "run.log").read_text(), text)


if __name__ == "__main__":
    unittest.main()
