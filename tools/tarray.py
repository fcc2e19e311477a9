#!/usr/bin/env python3
"""Types out the T-channel switch arrays with their drivers from cells/tarray_sizes.txt.

tools/tarray.py                  types out every array of the table into cells/
tools/tarray.py ARRAY [TARGET]   types out one array, into TARGET if given
"""
import sys
from pathlib import Path

from spice_lines import NFET, PFET, header, inverter, mos

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "tarray_sizes.txt"

# DRIVER LOGIC (W, L in um)
LOGIC_NMOS = (0.42, 0.15)
LOGIC_PMOS = (0.84, 0.15)
DELAY_NMOS = (0.42, 7.0)
DELAY_PMOS = (0.42, 3.5)

SWITCH_COLUMNS = ("s1n", "s1p", "shunt", "s2n", "s2p")

# Why each class's shunt has its size, beside the device
SHUNT_REASONS = {
    "stiff": "wide: holds the middle node against the likeliest aggressor",
    "standard": "leaks little with the input across it",
    "high": "least junction and leakage on a 100 kohm source",
}


class TableError(Exception):
    pass


def size(text):
    width, length = text.split("/")
    return (float(width), float(length))


def read_table(path=TABLE):
    """Rows of the table by array: a list of classes, each with its channels and sizes."""
    arrays = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 10:
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected 10")
        array, name, first, last = fields[0], fields[1], int(fields[2]), int(fields[3])
        row = {"class": name, "channels": range(first, last + 1), "source": fields[9]}
        for column, text in zip(SWITCH_COLUMNS, fields[4:9]):
            row[column] = size(text)
        arrays.setdefault(array, []).append(row)
    for array, rows in arrays.items():
        channels = [k for row in rows for k in row["channels"]]
        if channels != list(range(len(channels))):
            raise TableError(f"{path}: {array} does not list channels 0 to N-1 once each, in order")
    return arrays


def channels(array, table=None):
    """Each channel's row of the table, in channel order."""
    rows = (table or read_table())[array]
    return [row for row in rows for _ in row["channels"]]


def nor2(name, output, first, second, reason):
    stack = f"{name}_s"
    return [
        mos(f"{name}n1", output, first, "vss", "vss", NFET, LOGIC_NMOS, reason),
        mos(f"{name}n2", output, second, "vss", "vss", NFET, LOGIC_NMOS, reason),
        mos(f"{name}p1", stack, first, "vdd", "vdd", PFET, LOGIC_PMOS, reason),
        mos(f"{name}p2", output, second, stack, "vdd", PFET, LOGIC_PMOS, reason),
    ]


def channel(k, row):
    on, inp, mid = f"on{k}", f"in{k}", f"mid{k}"
    onb, series_enable, shunt_enable = f"onb{k}", f"sen{k}", f"hen{k}"
    gate_n, gate_p, gate_shunt = f"gn{k}", f"gp{k}", f"gs{k}"
    shunt_bar, series_late, shunt_late = f"hb{k}", f"gnlate{k}", f"gslate{k}"
    series_slow, shunt_slow = f"gnx{k}", f"gsx{k}"
    lines = [f"* CHANNEL {k} ({row['class']}, {row['source']} source)"]

    lines.append("* series gates")
    lines += inverter(f"inv_on{k}", onb, on, LOGIC_NMOS, LOGIC_PMOS, "minimum logic")
    lines += nor2(f"nor_s{k}", series_enable, onb, shunt_late, "waits for the shunt gate to fall")
    lines += inverter(f"drv_p{k}", gate_p, series_enable, LOGIC_NMOS, LOGIC_PMOS, "PMOS gates are a few fF")
    lines += inverter(f"drv_n{k}", gate_n, gate_p, LOGIC_NMOS, LOGIC_PMOS, "NMOS gates are a few fF, follow the PMOS")

    lines.append("* shunt gate")
    lines += nor2(f"nor_h{k}", shunt_enable, on, series_late, "waits for the series gates to fall")
    lines += inverter(f"drv_h{k}", shunt_bar, shunt_enable, LOGIC_NMOS, LOGIC_PMOS, "minimum logic")
    lines += inverter(f"drv_s{k}", gate_shunt, shunt_bar, LOGIC_NMOS, LOGIC_PMOS, "shunt gate is a few fF")

    lines.append("* dead-time delays")
    lines += inverter(f"dly_n{k}a", series_slow, gate_n, DELAY_NMOS, DELAY_PMOS, "long channel sets the dead time")
    lines += inverter(f"dly_n{k}b", series_late, series_slow, DELAY_NMOS, DELAY_PMOS, "long channel sets the dead time")
    lines += inverter(f"dly_h{k}a", shunt_slow, gate_shunt, DELAY_NMOS, DELAY_PMOS, "long channel sets the dead time")
    lines += inverter(f"dly_h{k}b", shunt_late, shunt_slow, DELAY_NMOS, DELAY_PMOS, "long channel sets the dead time")

    lines.append("* switches")
    lines.append(mos(f"s1n{k}", inp, gate_n, mid, "vss", NFET, row["s1n"], "10 kohm at 0.7 V, ss, -40 C, 1.62 V"))
    lines.append(mos(f"s1p{k}", inp, gate_p, mid, "vdd", PFET, row["s1p"], "helps only near the top of the range"))
    lines.append(mos(f"sh{k}", mid, gate_shunt, "vss", "vss", NFET, row["shunt"], SHUNT_REASONS[row["class"]]))
    lines.append(mos(f"s2n{k}", mid, gate_n, "mx", "vss", NFET, row["s2n"], "as S1; off, it leaks from mx onto its middle"))
    lines.append(mos(f"s2p{k}", mid, gate_p, "mx", "vdd", PFET, row["s2p"], "as S1"))
    return lines


def netlist(array, table=None):
    rows = channels(array, table)
    count = len(rows)
    inputs = " ".join(f"in{k}" for k in range(count))
    selects = " ".join(f"on{k}" for k in range(count))
    lines = header("tarray.py", array, f"vdd vss mx {inputs} {selects}")
    for k, row in enumerate(rows):
        lines += channel(k, row)
        lines.append("")
    lines.append(f".ends {array}")
    return "\n".join(lines) + "\n"


def main():
    table = read_table()
    if len(sys.argv) > 1:
        array = sys.argv[1]
        if array not in table:
            raise SystemExit(f"tarray.py: no array {array} in {TABLE}")
        target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "cells" / f"{array}.spice"
        target.write_text(netlist(array, table))
    else:
        for array in table:
            (ROOT / "cells" / f"{array}.spice").write_text(netlist(array, table))


if __name__ == "__main__":
    main()
