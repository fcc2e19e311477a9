#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [
    ROOT / "model" / "bamchanmux.sv",
    ROOT / "model" / "bamchanmux16.sv",
    ROOT / "model" / "bamchanmux_model.sv",
    ROOT / "rtl" / "bamchanmux_ctrl.sv",
]
LOGIC_BENCH = ROOT / "bench" / "logic_tb.sv"
RESET_BENCH = ROOT / "bench" / "reset_tb.sv"
SIMULATORS = ("icarus", "verilator")
CHANNEL_COUNTS = (8, 16)                        # bamchanmux and bamchanmux16
CASES = (
    "positive_offset",
    "negative_offset",
    "comparator_stuck_high",
    "comparator_stuck_low",
    "reset_in_calibration",
    "select_in_calibration",
    "channel_walk",
    "input_out_of_range",
)

CASE_LINE = re.compile(r"^case (\w+) failures = (\d+)$")
TOTAL_LINE = re.compile(r"^failures = (\d+)$")
X_LINE = re.compile(r"^x_outputs = (\d+)$")


class BenchError(Exception):
    pass


def parse_failures(text):
    """Total failures of one logic_tb run, which must list every case once."""
    cases = {}
    totals = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case ") and "failures" in line:
            match = CASE_LINE.match(line)
            if not match:
                raise BenchError(f"garbled case line: {line}")
            if match.group(1) in cases:
                raise BenchError(f"case {match.group(1)} reported twice")
            cases[match.group(1)] = int(match.group(2))
        elif line.startswith("failures"):
            match = TOTAL_LINE.match(line)
            if not match:
                raise BenchError(f"garbled count line: {line}")
            totals.append(int(match.group(1)))
    if len(totals) != 1:
        raise BenchError(f"{len(totals)} count lines, expected one")
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BenchError("cases without a result: " + ", ".join(missing))
    unknown = sorted(set(cases) - set(CASES))
    if unknown:
        raise BenchError("unknown cases: " + ", ".join(unknown))
    if sum(cases.values()) != totals[0]:
        raise BenchError(f"the cases add up to {sum(cases.values())}, not to the total of {totals[0]}")
    return totals[0]


def single_count(text, name, pattern):
    """The one count that a line 'name = N' of a run gives."""
    counts = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(name):
            match = pattern.match(line)
            if not match:
                raise BenchError(f"garbled count line: {line}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} {name} lines, expected one")
    return counts[0]


def parse_x_outputs(text):
    return single_count(text, "x_outputs", X_LINE)


def parse_reset_failures(text):
    """Failed checks of reset_tb."""
    return single_count(text, "failures", TOTAL_LINE)


def total_failures(counts):
    """Sum over the simulators, each of which must have reported."""
    missing = [name for name in SIMULATORS if name not in counts]
    if missing:
        raise BenchError("no count from " + ", ".join(missing))
    return sum(counts[name] for name in SIMULATORS)


def run(command, work, log_name):
    log = work / log_name
    with open(log, "w") as output:
        try:
            status = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise BenchError(f"{command[0]} did not start: {error}")
    text = log.read_text(errors="replace")
    if status != 0:
        sys.stderr.write("\n".join(text.splitlines()[-30:]) + "\n")
        raise BenchError(f"{command[0]} stopped with status {status}, see {log}")
    return text


def sources(bench):
    return [str(bench)] + [str(path) for path in DESIGN]


def icarus(work, bench, top, channels=8):
    image = f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-P", f"{top}.CHANNELS={channels}", "-o", image]
        + sources(bench), work, f"{top}_iverilog.log")
    return run(["vvp", "-n", image], work, f"{top}_icarus.log")


def verilator(work, bench, top, channels=8):
    # -Wall makes every lint warning stop the build, so the bench, model and
    # RTL stay lint clean. One job, because signoff runs benches side by side.
    folder = work / "verilator"
    run(["verilator", "--binary", "--timing", "-Wall", "-j", "1", "--top-module", top,
         f"-GCHANNELS={channels}", "--Mdir", str(folder), "-o", top] + sources(bench), work,
        f"{top}_verilator_build.log")
    return run([str(folder / top)], work, f"{top}_verilator.log")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="logic_bench.py",
                                     description="Logic bench of the real-number model and its control logic")
    parser.add_argument("work", nargs="?", type=Path, help="work folder, signoff's run folder by default")
    parser.add_argument("--channels", type=int, choices=CHANNEL_COUNTS, default=8,
                        help="channel count of the top under test (default 8)")
    arguments = parser.parse_args(argv)
    if arguments.work is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("give a work folder or set SIGNOFF_DIR")
        arguments.work = Path(os.environ["SIGNOFF_DIR"])
    return arguments


def main(argv):
    arguments = parse_arguments(argv[1:])
    work = arguments.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    channels = arguments.channels

    try:
        counts = {
            "icarus": parse_failures(icarus(work, LOGIC_BENCH, "logic_tb", channels)),
            "verilator": parse_failures(verilator(work, LOGIC_BENCH, "logic_tb", channels)),
        }
        reset_text = icarus(work, RESET_BENCH, "reset_tb", channels)
        counts["reset"] = parse_reset_failures(reset_text)
        failures = total_failures(counts) + counts["reset"]
        x_outputs = parse_x_outputs(reset_text)
    except BenchError as error:
        sys.stderr.write(f"logic_bench.py: {error}\n")
        return 1

    sys.stderr.write(f"logic_bench.py: {channels} channels\n")
    for name in SIMULATORS:
        sys.stderr.write(f"logic_bench.py: {name} reports {counts[name]} failures\n")
    sys.stderr.write(f"logic_bench.py: reset_tb reports {counts['reset']} failures\n")
    print(f"failures = {failures}")
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
