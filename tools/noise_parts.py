#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

PARTS_FILE = "noise_parts.txt"
LISTED = 5
AGREEMENT = 0.01          # parts and total must agree within 1 % of the power

# Each device's own line, not its mechanisms (1overf, id, rbody_thermal and so on)
MOSFET_LINE = re.compile(r"^onoise_total\.m\.(\S+?)\s*=\s*(\S+)\s*$")
RESISTOR_LINE = re.compile(r"^onoise_total_r\.(\S+)\.r(?:body|head)\s*=\s*(\S+)\s*$")
DECK_LINE = re.compile(r"^onoise_total_([a-z]\w*?)\s*=\s*(\S+)\s*$")
MECHANISMS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
              "rd", "rg", "rs")
TOTAL_LINE = re.compile(r"^onoise_total\s*=\s*(\S+)\s*$")


def instance(path):
    """Our instance that holds a kit device: m.xdut.xbuffer.xpair.msky130... gives xbuffer.xpair."""
    names = path.split(".")
    if names and names[0] == "xdut":
        names = names[1:]
    if len(names) > 1 and not names[-1].startswith("x"):
        names = names[:-1]
    return ".".join(names)


def number(text, line):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"not a noise voltage: {line.strip()}")
    return value


def read_parts(text):
    """Output noise power of each instance in V^2, and the simulator's total in V rms."""
    power = {}
    total = None
    for line in text.splitlines():
        match = TOTAL_LINE.match(line)
        if match:
            total = number(match.group(1), line)
            continue
        match = MOSFET_LINE.match(line)
        if match:
            path = match.group(1)
            if path.rsplit(".", 1)[-1] in MECHANISMS:
                continue
        else:
            match = RESISTOR_LINE.match(line) or DECK_LINE.match(line)
            if not match or match.group(1).endswith(("_thermal", "_1overf", "_shot")):
                continue
            path = match.group(1)
        name = instance(path)
        power[name] = power.get(name, 0.0) + number(match.group(2), line) ** 2
    if total is None:
        raise ValueError("no onoise_total line")
    if not power:
        raise ValueError("no device lines")
    return power, total


def check_sum(power, total):
    parts = sum(power.values())
    if total == 0.0 or abs(parts - total ** 2) > AGREEMENT * total ** 2:
        raise ValueError(f"the parts add to {math.sqrt(parts) * 1e6:.3f} uV rms "
                         f"against a total of {total * 1e6:.3f} uV rms")


def largest(power, count=LISTED):
    return sorted(power.items(), key=lambda item: (-item[1], item[0]))[:count]


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("noise_parts: SIGNOFF_DIR is not set")
    path = run_dir / PARTS_FILE
    try:
        power, total = read_parts(path.read_text())
        check_sum(power, total)
    except (OSError, ValueError) as problem:
        sys.exit(f"noise_parts: {path}: {problem}")

    for rank, (name, part) in enumerate(largest(power), start=1):
        print(f"noise contributor {rank}: {name} {math.sqrt(part) * 1e6:.2f} uV rms, "
              f"{100 * part / total ** 2:.1f} % of the output power")


if __name__ == "__main__":
    main()
