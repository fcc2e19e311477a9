#!/usr/bin/env python3
import math
import re
import sys
import tomllib
from pathlib import Path

from crossings_table import included

CONFIG = "crossings/headroom.toml"
BENCH = "headroom"
LIMIT_MV = 30.0

LEVELS = {"010": "0.1 V", "040": "0.4 V", "070": "0.7 V"}
DEVICES = ["xtail", "xinp", "xinn", "xsinkp", "xsinkn", "xcasp", "xcasn",
           "xloadn", "xloadp", "xpcasn", "xpcasp"]
LINES = ["pgate", "vbnf", "sgate"]

FIGURE = re.compile(r"^((?:valid|margin|pole)_\w+)(.*)$")
VALUE = re.compile(r"^\s*=\s*(\S+)\s*$")


def expected_names():
    names = [f"valid_{tag}" for tag in LEVELS]
    names += [f"margin_{tag}_{device}_mv" for tag in LEVELS for device in DEVICES]
    names += [f"pole_{line}_khz" for line in LINES]
    return names


def read_corners(config_path, root):
    """Corner names of a configuration and its includes, in file order."""
    config = tomllib.loads((root / config_path).read_text())
    corners = []
    for path in included(config):
        corners += read_corners(path, root)
    return corners + [corner["name"] for corner in config.get("corner", [])]


def read_log(text):
    """Figures of one run's log and the problems met in reading them."""
    figures = {}
    problems = []
    expected = set(expected_names())
    for line in text.splitlines():
        if line.startswith("Error"):
            problems.append(f"ngspice: {line.strip()}")
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        if name not in expected:
            problems.append(f"unexpected figure {name}")
            continue
        value = VALUE.match(rest)
        try:
            number = float(value.group(1)) if value else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            problems.append(f"{name} unparsed: {line.strip()}")
        elif name in figures:
            problems.append(f"{name} printed twice")
        else:
            figures[name] = number
    for name in expected_names():
        if name not in figures and not any(problem.startswith(name + " ") for problem in problems):
            problems.append(f"{name} missing")
    for tag, level in LEVELS.items():
        valid = figures.get(f"valid_{tag}")
        if valid is not None and valid != 1:
            problems.append(f"operating point at {level} failed its check")
    return figures, problems


def read_runs(folder, corners):
    """Figures and problems of each corner's run folder."""
    runs = {}
    for corner in corners:
        log_path = Path(folder) / "spec" / BENCH / corner / "run.log"
        if log_path.is_file():
            runs[corner] = read_log(log_path.read_text(errors="replace"))
        else:
            runs[corner] = ({}, [f"no run log {log_path}"])
    return runs


def smallest(figures, tag):
    """Smallest margin of one level and its device, or None when a device's margin is missing."""
    margins = [(figures.get(f"margin_{tag}_{device}_mv"), device) for device in DEVICES]
    if any(margin is None for margin, _ in margins):
        return None
    return min(margins, key=lambda entry: entry[0])


def below_limit(figures):
    """Each device below the limit at its worst level read, smallest margin first."""
    worst = {}
    for tag, level in LEVELS.items():
        for device in DEVICES:
            margin = figures.get(f"margin_{tag}_{device}_mv")
            if margin is not None and margin < LIMIT_MV and (device not in worst or margin < worst[device][0]):
                worst[device] = (margin, level)
    return sorted((margin, device, level) for device, (margin, level) in worst.items())


def table(runs):
    """The markdown tables and the list of failures."""
    problems = []
    misses = []
    worst = None
    header = ["Corner"] + [f"{level}, mV" for level in LEVELS.values()] + [f"{line}, kHz" for line in LINES]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    miss_lines = ["| Corner | Devices below the limit, at their worst level (mV) |", "|---|---|"]
    for corner, (figures, corner_problems) in runs.items():
        problems += [f"{corner}: {problem}" for problem in corner_problems]
        cells = [corner]
        for tag, level in LEVELS.items():
            entry = smallest(figures, tag)
            if entry is None:
                cells.append("missing")
                continue
            margin, device = entry
            cells.append(f"{margin:.1f} ({device})")
            if worst is None or margin < worst[0]:
                worst = (margin, corner, level, device)
        for line in LINES:
            pole = figures.get(f"pole_{line}_khz")
            cells.append("missing" if pole is None else f"{pole:.1f}")
        lines.append("| " + " | ".join(cells) + " |")

        devices = below_limit(figures)
        misses += [f"{corner}: {device} has {margin:.1f} mV at {level}, below {LIMIT_MV:g} mV"
                   for margin, device, level in devices]
        if devices:
            listed = ", ".join(f"{device} {margin:.1f} at {level}" for margin, device, level in devices)
            miss_lines.append(f"| {corner} | {listed} |")

    text = ["Smallest saturation margin (vds - vdsat) of the buffer's first stage at each input level, "
            f"with its device, against a limit of {LIMIT_MV:g} mV, and the pole of each filtered bias line at 0.4 V.",
            ""] + lines + [""]
    if worst is None:
        text.append("No margin was read.")
    else:
        margin, corner, level, device = worst
        text.append(f"The smallest margin read is {margin:.1f} mV, {device} at {corner} and {level}.")
    text.append("")
    if misses:
        text += miss_lines + [""]
    elif worst is not None:
        text += [f"Every margin read is at least {LIMIT_MV:g} mV.", ""]
    if problems:
        text += ["Values that could not be read:", ""] + [f"- {problem}" for problem in problems] + [""]
    return "\n".join(text), problems + misses


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: headroom_table.py RUN_FOLDER (signoff sim's --out of the headroom bench)")
    root = Path(__file__).resolve().parent.parent
    runs = read_runs(arguments[0], read_corners(CONFIG, root))
    text, failures = table(runs)
    sys.stdout.write(text)
    for failure in failures:
        print(f"headroom: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
