#!/usr/bin/env python3
"""Types out cells/trimdac.spice, the six-bit steering current DAC of the buffer trim."""
import sys
from pathlib import Path

from spice_lines import PFET, header, inverter, mos

BITS = 6

NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"

# UNIT CURRENT SOURCE
# Two long devices in series, 40 um2 of gate, hold the units to about 1.5 %
# one sigma at 25.7 nA.
UNIT = (1.0, 20.0)
UNIT_STACK = 2
# The reference is made of whole unit stacks, because a wide device at this
# length carries a different current density from a narrow one.
REFERENCE_UNITS = 32  # 0.82 uA from the bias sets a 25.7 nA unit
HALF_STACK = 4  # twice the unit's length gives half its current

# GATE BUFFER
HELPER = (16.0, 0.5)
PULL_DOWN = (0.69, 84.0)  # about 40 kohm of res_high_po
REFERENCE_CAP = (32.0, 32.0)  # 2 pF MIM on the reference drain

# STEERING AND LOGIC
SWITCH = (0.5, 0.15)
LOGIC_NMOS = (0.42, 0.15)
LOGIC_PMOS = (0.84, 0.15)


def stack(name, top, bottom, gate, count, size, reason=None):
    nodes = [top] + [f"{name}_{k}" for k in range(1, count)] + [bottom]
    return [mos(f"{name}{chr(ord('a') + k)}", nodes[k + 1], gate, nodes[k], "vdd", PFET, size,
                reason if k == 0 else None)
            for k in range(count)]


def steer(name, source, to_fp_gate, to_fn_gate):
    return [
        mos(f"{name}p", "fp", to_fp_gate, source, "vdd", PFET, SWITCH, "nA only, size is free"),
        mos(f"{name}n", "fn", to_fn_gate, source, "vdd", PFET, SWITCH, "nA only, size is free"),
    ]


def netlist():
    bits = " ".join(f"t{k}" for k in range(BITS))
    lines = header("trimdac.py", "trimdac", f"vdd vss ibias fp fn {bits} cal") + ["* REFERENCE"]
    for unit in range(REFERENCE_UNITS):
        lines += stack(f"ref{unit}_", "vdd", "ibias", "gate", UNIT_STACK, UNIT,
                       f"one of {REFERENCE_UNITS} reference units" if unit == 0 else None)
    lines += [
        "",
        "* GATE BUFFER",
        "* The unit gates hold about 30 pF, too much for the reference current to",
        "* slew within the bias wait at ss_cold, so a follower drives them.",
        mos("helper", "vdd", "ibias", "gate", "vss", NFET_LVT, HELPER,
            "wide, low threshold, so the reference units keep 0.4 V"),
        f"xpull gate vss vss sky130_fd_pr__res_high_po w={PULL_DOWN[0]:g} l={PULL_DOWN[1]:g} $ about 40 kohm, sets the follower's gm",
        "* The reference drain integrates the units' error current. Its capacitor",
        "* keeps that integrator well below the follower's pole on the gates.",
        f"xcomp ibias vss sky130_fd_pr__cap_mim_m3_1 w={REFERENCE_CAP[0]:g} l={REFERENCE_CAP[1]:g} $ 2 pF",
    ]

    lines += ["", "* BIT SWITCH DRIVERS"]
    for k in range(BITS):
        lines += inverter(f"inv_t{k}", f"tb{k}", f"t{k}", LOGIC_NMOS, LOGIC_PMOS)
    lines += inverter("inv_cal", "calb", "cal", LOGIC_NMOS, LOGIC_PMOS)

    for k in range(BITS):
        lines += ["", f"* BIT {k}, {2 ** k} UNITS"]
        for unit in range(2 ** k):
            lines += stack(f"u{k}_{unit}_", "vdd", f"d{k}", "gate", UNIT_STACK, UNIT,
                           "unit, 25.7 nA" if unit == 0 else None)
        lines += steer(f"sw{k}", f"d{k}", f"tb{k}", f"t{k}")

    lines += ["", "* HALF UNIT",
              "* It sits on fn while cal is high and moves to fp when cal falls, so the",
              "* keep-or-clear search ends within half a step of zero."]
    lines += stack("half", "vdd", "dhalf", "gate", HALF_STACK, UNIT, "twice the unit's length")
    lines += steer("swhalf", "dhalf", "cal", "calb")

    lines.append(".ends trimdac")
    return "\n".join(lines) + "\n"


def main():
    default = Path(__file__).resolve().parent.parent / "cells" / "trimdac.spice"
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else default
    target.write_text(netlist())


if __name__ == "__main__":
    main()
