#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

KINDS = ("gate", "mim", "resistor")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.I)


# NETLIST
def logical_lines(text):
    """Lines with their continuations joined, comments and inline $ comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def device_kind(model):
    if not model.startswith("sky130_fd_pr__"):
        return None
    if "fet" in model:
        return "gate"
    if model.startswith("sky130_fd_pr__cap_mim"):
        return "mim"
    if model.startswith("sky130_fd_pr__res_"):
        return "resistor"
    raise ValueError(f"no area rule for {model}")


def size(parameters, name, line):
    if name not in parameters:
        raise ValueError(f"no {name} on: {line}")
    text = parameters[name]
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{name}={text} is not a plain number in um: {line}")
    return float(text)


def device_areas(text):
    """{subcircuit: {kind: um2}} from W times L of every kit device, with its
    multiplier. Kit standard cells and subcircuits of our own add nothing."""
    areas = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            areas[current] = dict.fromkeys(KINDS, 0.0)
            continue
        if keyword == ".ends":
            current = None
            continue
        if not keyword.startswith("x"):
            continue
        if current is None:
            raise ValueError(f"device outside a subcircuit: {line}")
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        kind = device_kind(nodes[-1])
        if kind is None:
            continue
        count = size(parameters, "m", line) if "m" in parameters else 1.0
        fingers = size(parameters, "nf", line) if "nf" in parameters else 1.0
        area = size(parameters, "w", line) * size(parameters, "l", line)
        if kind == "gate":
            area *= fingers
        areas[current][kind] += area * count
    return areas


# LAYOUT
def drawn_box(gds):
    """Width and height in um of the top cell's bounding box, with KLayout."""
    import klayout.db
    layout = klayout.db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{gds}: empty top cell")
    return tops[0].name, box.width(), box.height()


# TABLE
def table(netlists, gds=None):
    lines = ["| Block | Kind | Gates (um2) | MIM (um2) | Poly resistors (um2) | Sum or box (um2) |",
             "|---|---|---|---|---|---|"]
    if gds:
        name, width, height = drawn_box(gds)
        lines.append(f"| {name} | drawn box, {width:.2f} by {height:.2f} um | | | | {width * height:.1f} |")
    for path in netlists:
        for cell, kinds in device_areas(Path(path).read_text()).items():
            total = sum(kinds.values())
            if total == 0:
                raise ValueError(f"{path}: {cell} has no kit devices")
            lines.append(f"| {cell} | device estimate | {kinds['gate']:.1f} | {kinds['mim']:.1f} | "
                         f"{kinds['resistor']:.1f} | {total:.1f} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="Drawn box of a GDS and device area of netlists")
    parser.add_argument("--gds", help="layout whose top cell's box is measured (needs KLayout's Python module)")
    parser.add_argument("netlists", nargs="*", help="SPICE netlists of blocks not yet drawn")
    options = parser.parse_args(arguments)
    if not options.gds and not options.netlists:
        parser.error("nothing to measure")
    sys.stdout.write(table(options.netlists, options.gds))


if __name__ == "__main__":
    main(sys.argv[1:])
