#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

REFERENCE_TEMP = 27.0
OTHER_TEMPS = (-40.0, 105.0)
TRIM_BITS = 6
SELECTED = 5
CHANNELS = 8
COMMON_MODE = 0.4
SOURCE_OHMS = 10e3

DECISION_NAMES = tuple(f"keep{bit}" for bit in reversed(range(TRIM_BITS)))
OFFSET_NAMES = ("offset_reference", "offset_cold", "offset_hot")
CHECK_NAMES = tuple(f"valid_{name}" for name in DECISION_NAMES + OFFSET_NAMES)
RESULT_NAMES = DECISION_NAMES + OFFSET_NAMES + CHECK_NAMES
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# 1 V through 1 Mohm into 1 F reads 1 V only in a true DC solution, not in the
# transient operating point that ngspice falls back to when every method fails.
CHECK_RC = (
    "* operating point check",
    "vcheck check_source 0 1",
    "rcheck check_source check 1meg",
    "ccheck check 0 1",
)


def offset_drift_uv_per_c(offsets):
    """Worse of the two slopes from the reference temperature, in uV/C."""
    reference = offsets[REFERENCE_TEMP]
    slopes = []
    for temp in OTHER_TEMPS:
        slopes.append(abs(offsets[temp] - reference) / abs(temp - REFERENCE_TEMP))
    return max(slopes) * 1e6


def trim_code(values):
    code = 0
    for bit in range(TRIM_BITS):
        if values[f"keep{bit}"] > 0.5:
            code += 2 ** bit
    return code


def failed_points(values, names=DECISION_NAMES + OFFSET_NAMES):
    """Points whose check RC did not read 1 V, so a transient fallback stood in for the op."""
    return [name for name in names if values[f"valid_{name}"] < 0.5]


def parse_results(text, names=RESULT_NAMES):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{match.group(1)} is not a number: {match.group(2)}")
            values[match.group(1)] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("missing from the simulator's output: " + ", ".join(missing))
    return values


def standard_cells(library_text, used_text):
    """The kit's subcircuits that the netlists name, as transistors."""
    names = set(re.findall(r"\bsky130_fd_sc_hd__\w+", used_text, re.IGNORECASE))
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", library_text,
                             re.IGNORECASE | re.MULTILINE | re.DOTALL):
        if match.group(1) in names:
            found[match.group(1)] = match.group(0)
    missing = sorted(names - set(found))
    if missing:
        raise ValueError("standard cells not in the kit's netlist: " + ", ".join(missing))
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def deck(header, netlist, top, cells):
    lines = [
        "bamchanmux offset drift with the trim code held",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".include {top}",
        ".csparam supply={vdd}",
        "",
        "vsupply vdd 0 {vdd}",
        "vss vss 0 0",
        f"vvref vref_source 0 {COMMON_MODE}",
        "rvref vref_source vref 1k",
        "cvref vref 0 10p",
        f"vsource source 0 {COMMON_MODE}",
    ]
    for channel in range(CHANNELS):
        lines.append(f"rin{channel} source in{channel} {SOURCE_OHMS:g}")

    # static logic levels, as the logic's output cells would hold them
    lines += [
        "von d_on 0 0",
        "voff d_off 0 0",
        "vsp d_sp 0 {vdd}",
        "vcal d_cal 0 {vdd}",
        "veq d_eq 0 0",
    ]
    for bit in range(TRIM_BITS):
        lines.append(f"vt{bit} d_t{bit} 0 0")
    enables = " ".join("d_on" if channel == SELECTED else "d_off" for channel in range(CHANNELS))
    trims = " ".join(f"d_t{bit}" for bit in range(TRIM_BITS))
    inputs = " ".join(f"in{channel}" for channel in range(CHANNELS))
    lines += [
        f"xcore vdd vss {inputs} vref out",
        f"+ {enables} d_sp d_cal d_eq vss",
        f"+ {trims} cmp bamchanmux_core",
        "cload out 0 2p",
        "",
        *CHECK_RC,
        "",
        ".control",
        "set num_threads=1",
        f"option temp={REFERENCE_TEMP:g}",
    ]

    # SEARCH
    # The same keep-or-clear decisions as the logic, each from an operating
    # point of the open-loop comparator, so the code is the one the circuit
    # would reach at this draw. Each op opens a new plot, so every value is
    # printed where it is made.
    for bit in reversed(range(TRIM_BITS)):
        lines += [
            f"alter vt{bit} dc=$&supply",
            "op",
            f"let valid_keep{bit} = v(check) gt 0.999",
            f"let keep{bit} = v(cmp) lt supply / 2",
            f"print valid_keep{bit} keep{bit}",
            "if v(cmp) ge supply / 2",
            f"  alter vt{bit} dc=0",
            "end",
        ]

    # FOLLOWER WITH THE CODE HELD
    lines += [
        "alter vcal dc=0",
        "alter vsp dc=0",
        "alter von dc=$&supply",
    ]
    temps = (REFERENCE_TEMP,) + OTHER_TEMPS
    for temp, name in zip(temps, OFFSET_NAMES):
        lines += [
            f"option temp={temp:g}",
            "op",
            f"let valid_{name} = v(check) gt 0.999",
            f"let {name} = v(out) - v(xcore.mx)",
            f"print valid_{name} {name}",
        ]
    lines += [
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"drift: {missing} is not set")
    top = Path.cwd() / "cells" / "bamchanmux.spice"
    if not top.is_file():
        sys.exit(f"drift: {top} not found")

    try:
        library = Path(os.environ["PDK_ROOT"], STANDARD_CELLS).read_text()
        cells_text = standard_cells(library, top.read_text() + Path(netlist).read_text())
    except (KeyError, OSError, ValueError) as problem:
        sys.exit(f"drift: standard cells: {problem}")
    cells_path = run_dir / "standard_cells.spice"
    cells_path.write_text(cells_text)

    deck_path = run_dir / "drift.sp"
    log_path = run_dir / "drift.log"
    deck_path.write_text(deck(header, netlist, top, cells_path))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir,
                            capture_output=True, text=True)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"drift: ngspice failed with code {result.returncode}, see {log_path}")
    for line in result.stdout.splitlines() + result.stderr.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
            sys.exit(f"drift: ngspice reported an error, see {log_path}: {line.strip()}")

    try:
        values = parse_results(result.stdout)
    except ValueError as problem:
        sys.exit(f"drift: {problem}, see {log_path}")
    failed = failed_points(values)
    if failed:
        sys.exit(f"drift: no operating point at {', '.join(failed)}, see {log_path}")
    offsets = {
        REFERENCE_TEMP: values["offset_reference"],
        OTHER_TEMPS[0]: values["offset_cold"],
        OTHER_TEMPS[1]: values["offset_hot"],
    }
    (run_dir / "trim_code.txt").write_text(f"{trim_code(values)}\n")
    print(f"uv_per_c = {offset_drift_uv_per_c(offsets):.3f}")


if __name__ == "__main__":
    main()
