#!/usr/bin/env python3
"""Types out cells/tarray.spice, the T-channel switch array with its drivers."""
import sys
from pathlib import Path

from spice_lines import NFET, PFET, header, inverter, mos

CHANNELS = 8

# SWITCHES (W, L in um)
SERIES_NMOS = (3.0, 0.5)
SERIES_PMOS = (1.0, 0.5)
SHUNT_NMOS = (1.0, 0.5)

# DRIVER LOGIC
LOGIC_NMOS = (0.42, 0.15)
LOGIC_PMOS = (0.84, 0.15)
DELAY_NMOS = (0.42, 7.0)
DELAY_PMOS = (0.42, 3.5)


def nor2(name, output, first, second, reason):
    stack = f"{name}_s"
    return [
        mos(f"{name}n1", output, first, "vss", "vss", NFET, LOGIC_NMOS, reason),
        mos(f"{name}n2", output, second, "vss", "vss", NFET, LOGIC_NMOS, reason),
        mos(f"{name}p1", stack, first, "vdd", "vdd", PFET, LOGIC_PMOS, reason),
        mos(f"{name}p2", output, second, stack, "vdd", PFET, LOGIC_PMOS, reason),
    ]


def channel(k):
    on, inp, mid = f"on{k}", f"in{k}", f"mid{k}"
    onb, series_enable, shunt_enable = f"onb{k}", f"sen{k}", f"hen{k}"
    gate_n, gate_p, gate_shunt = f"gn{k}", f"gp{k}", f"gs{k}"
    shunt_bar, series_late, shunt_late = f"hb{k}", f"gnlate{k}", f"gslate{k}"
    series_slow, shunt_slow = f"gnx{k}", f"gsx{k}"
    lines = [f"* CHANNEL {k}"]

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
    lines.append(mos(f"s1n{k}", inp, gate_n, mid, "vss", NFET, SERIES_NMOS, "10 kohm at 0.7 V, ss, -40 C, 1.62 V"))
    lines.append(mos(f"s1p{k}", inp, gate_p, mid, "vdd", PFET, SERIES_PMOS, "helps only near the top of the range"))
    lines.append(mos(f"sh{k}", mid, gate_shunt, "vss", "vss", NFET, SHUNT_NMOS, "leaks little with the input across it"))
    lines.append(mos(f"s2n{k}", mid, gate_n, "mx", "vss", NFET, SERIES_NMOS, "as S1"))
    lines.append(mos(f"s2p{k}", mid, gate_p, "mx", "vdd", PFET, SERIES_PMOS, "as S1"))
    return lines


def netlist():
    inputs = " ".join(f"in{k}" for k in range(CHANNELS))
    selects = " ".join(f"on{k}" for k in range(CHANNELS))
    lines = header("tarray.py", "tarray", f"vdd vss mx {inputs} {selects}")
    for k in range(CHANNELS):
        lines += channel(k)
        lines.append("")
    lines.append(".ends tarray")
    return "\n".join(lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells" / "tarray.spice"
    target.write_text(netlist())


if __name__ == "__main__":
    main()
