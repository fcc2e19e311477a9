#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drift import CHECK_RC, STANDARD_CELLS, failed_points, parse_results, standard_cells  # noqa: E402

CHANNELS = 8
TRIM_BITS = 6
MID_CODE = 32
COMMON_MODE = 0.4
LEVELS = (0.1, 0.4, 0.7)                          # fit the model
CHECK_LEVELS = (0.1, 0.25, 0.4, 0.55, 0.7)        # compare it with the transistors
SOURCE_OHMS = 10e3
STIFF_OHMS = 1e-3
BLOCK_CHANNEL = 0
CAL_CHANNEL = 5
RELEASE_US = 3.2
CAL_STOP_US = 72.5                                # cal_done rises on edge 69, at 71.5 us
CAL_MAX_STEP_NS = 25.0                            # as the calibration deck of the offset rows

CAL_STEP_CODES = (24, 40)                         # either side of the middle, for the step in calibration

# SWITCHING RUN
# Channel 0 opens at 100 ns, and its turn-off time is taken where the charge
# that it injects into mx is half done. Channel 1 closes at 300 ns onto 0.7 V,
# which gives the turn-on time and the slew rate. The levels are (from, to,
# edge in ns) of each channel.
SWITCHING_EDGES = {0: ((1, 0, 100.0),), 1: ((0, 1, 300.0),)}
EDGE_NS = 0.5
SETTLE_NS = 2500.0                                # out passes 0.55 V 0.75 us after channel 1 closes at ss_cold
INJECTION_NS = 5.0
CURRENT_ONSET_A = 1e-6

# SWITCHING STEPS
# The run takes steps of up to COARSE_STEP_NS. In the windows where an edge
# is read, a source with a corner every FINE_STEP_NS holds the step to that
# or less, because ngspice lands a step on every corner of a PWL source. At
# tt the current of channel 1 first passes 1 uA for about 0.1 ns, 0.4 ns
# before the channel conducts, and a coarser step there reads the later edge.
FINE_STEP_NS = 0.1
COARSE_STEP_NS = 5.0
TURN_OFF_WINDOW_NS = (-1.0, INJECTION_NS + 1.0)   # from the midpoint of channel 0's edge
TURN_ON_WINDOW_NS = (0.0, 50.0)                   # turn-on is 28.7 ns at ss_cold

BUILT_CORNERS = Path("build/model/corners")       # typed out by make model-corners

SERVO_GAIN = -0.01                                # V of trial voltage per V on cmp

TOLERANCES = "reltol=1e-6 vntol=1e-9 abstol=1e-15"

# LEAKAGE AGAINST TEMPERATURE
# The model interpolates between the characterised temperatures, and the
# check temperature lies between two of them.
LEAK_TEMPERATURES_C = (27.0, 85.0, 105.0)
LEAK_CHECK_C = 95.0

# LEAKAGE GMIN
# The default gmin of 1e-12 S across each junction sets the leakage below
# 85 C, so the leakage points run at 1e-15 S. Below 0 C the extracted array
# finds no operating point there, and its leakage is a few fA, so the cold
# corner keeps the default.
LEAK_GMIN = 1e-15
DEFAULT_GMIN = 1e-12


def leak_name(temperature_c, level):
    return f"leak_{round(temperature_c)}c_{level_name(level)}"


def other_level(level):
    """Level of the seven unselected channels: the other end of the range."""
    return 0.7 if level < COMMON_MODE else 0.1


def level_name(level):
    return f"{round(level * 1000):03d}"


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


# BLOCK CHARACTERISATION
# The blocks are wired here from their own netlists, not through the top, so
# the model's parameters describe the blocks and a wiring slip in the top
# shows as a difference between the model and the transistors.
def block_netlist(switching=False):
    inputs = " ".join(f"in{channel}" for channel in range(CHANNELS))
    enables = " ".join(f"on{channel}" for channel in range(CHANNELS))
    trims = " ".join(f"t{bit}" for bit in range(TRIM_BITS))
    lines = [
        "vsupply vdd 0 {vdd}",
        "vss vss 0 0",
        f"vvref vref 0 {COMMON_MODE}",
    ]
    for channel in range(CHANNELS):
        lines.append(f"vsource{channel} source{channel} 0 {other_level(COMMON_MODE)}")
        lines.append(f"rin{channel} source{channel} in{channel} {SOURCE_OHMS:g}")

    # control levels
    # The switching run drives channels 0 and 1 through the kit buffer that
    # the logic's outputs pass in the top, so their delays are in the figure.
    lines += ["vcal cal 0 0", "vsp sp 0 0", "veq eq 0 0"]
    for channel in range(CHANNELS):
        if switching and channel in SWITCHING_EDGES:
            edges = SWITCHING_EDGES[channel]
            points = [f"0 {{{edges[0][0]}*vdd}}"]
            for start, end, at in edges:
                points += [f"{at}n {{{start}*vdd}}", f"{at + EDGE_NS}n {{{end}*vdd}}"]
            lines += [
                f"von{channel} d_on{channel} 0 pwl({' '.join(points)})",
                f"xbon{channel} d_on{channel} vss vss vdd vdd on{channel} sky130_fd_sc_hd__buf_1",
            ]
        else:
            lines.append(f"von{channel} on{channel} 0 0")
    for bit, value in enumerate(code_bits(MID_CODE)):
        lines.append(f"vt{bit} t{bit} 0 {{{value}*vdd}}")

    # TRIAL SOURCE
    # It sits in series with the non-inverting input. In calibration a servo
    # moves it until cmp sits at half the supply, which finds the trip point
    # in one operating point.
    lines += [
        "btrial mx inp_trial v = v(servo) * (v(cmp) - v(half)) + v(trial)",
        "vprobe inp_trial inp dc 0",
        "vservo servo 0 0",
        "vtrial trial 0 0",
        "vhalf half 0 {vdd/2}",
        f"xarray vdd vss mx {inputs} {enables} tarray",
        "xbias vdd vss ibop ibdac bias",
        "xbuffer vdd vss inp inn out fp fn ibop cal eq vref vss opamp",
        f"xtrim vdd vss ibdac fp fn {trims} cal trimdac",
        "xswitch vdd vss mx inn out vref sp cal calsw",
        "xcmp out cal vss vss vdd vdd cmp sky130_fd_sc_hd__nand2_1",
        "cload out 0 2p",
        "cwout out 0 20f",
        "cwinn inn 0 10f",
        "",
        *CHECK_RC,
    ]
    return lines


def set_code(code):
    return [f"alter vt{bit} dc={value}*$&supply" for bit, value in enumerate(code_bits(code))]


def follower_point(name, level, ohms, supply_level=False):
    """Operating point of the follower on the block channel, out - source printed."""
    source = "$&supply" if supply_level else f"{level}"
    lines = [f"alter vsource{BLOCK_CHANNEL} dc={source}"]
    for channel in range(CHANNELS):
        if channel != BLOCK_CHANNEL:
            lines.append(f"alter vsource{channel} dc={other_level(level)}")
    lines += [
        f"alter rin{BLOCK_CHANNEL} {ohms:g}",
        "op",
        f"let {name} = v(out) - {'supply' if supply_level else level}",
        f"let valid_{name} = v(check) gt 0.999",
        f"print {name} valid_{name}",
    ]
    return lines


def trip_search(name):
    """Trial voltage at which the NAND2 read-out turns, held there by the servo.

    vtrial lowers the non-inverting input, so the trip voltage is the offset
    in calibration. The servo's residual on out is below 10 mV, under 1 uV
    at the input.
    """
    return [
        f"alter vservo dc={SERVO_GAIN:g}",
        "op",
        f"let {name} = v(mx) - v(inp)",
        f"let valid_{name} = v(check) gt 0.999",
        f"print {name} valid_{name}",
    ]


def block_deck(header, netlist, cells, temperature_c):
    lines = [
        "bamchanmux model parameters from block runs",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        ".csparam supply={vdd}",
        "",
    ]
    lines += block_netlist()
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"option {TOLERANCES}",
        f"alter von{BLOCK_CHANNEL} dc=$&supply",
    ]

    # FOLLOWER AND STATIC ERROR
    lines.append(f"option gmin={LEAK_GMIN if temperature_c > 0 else DEFAULT_GMIN:g}")
    for level in LEVELS:
        lines += follower_point(f"error_{level_name(level)}", level, STIFF_OHMS)

    # OUTPUT SWING
    lines.append(f"option gmin={DEFAULT_GMIN:g}")
    lines += follower_point("floor", 0.0, STIFF_OHMS)
    lines += follower_point("ceiling", 1.0, STIFF_OHMS, supply_level=True)

    # TRIM STEP
    lines += set_code(0)
    lines += follower_point("error_code0", COMMON_MODE, STIFF_OHMS)
    lines += set_code(2 ** TRIM_BITS - 1)
    lines += follower_point("error_code63", COMMON_MODE, STIFF_OHMS)
    lines += set_code(MID_CODE)

    # COMPARATOR IN CALIBRATION
    # Every channel off, SP and SN on vref, SF open and Cc out, as in the search.
    lines += [
        f"alter von{BLOCK_CHANNEL} dc=0",
        "alter vcal dc=$&supply",
        "alter vsp dc=$&supply",
    ]
    lines += trip_search("trip_mid")
    lines += [
        "let trip_out = v(out)",
        "print trip_out",
        "alter vservo dc=0",
        "alter vtrial dc=$&trip_mid",
    ]

    # where eq leaves out at the start of each trial
    lines += [
        "alter veq dc=$&supply",
        "op",
        "let eq_out = v(out)",
        "let valid_eq_out = v(check) gt 0.999",
        "print eq_out valid_eq_out",
        "alter veq dc=0",
    ]

    # gain and pole of each stage at the trip point
    lines += [
        "alter vprobe ac=1",
        "ac dec 20 1 1g",
        "let first = vm(xbuffer.o1)",
        "let second = vm(out) / vm(xbuffer.o1)",
        "let first_gain = first[0]",
        "let second_gain = second[0]",
        "let first_corner = first_gain / sqrt(2)",
        "let second_corner = second_gain / sqrt(2)",
        "meas ac first_pole when first=$&first_corner fall=1",
        "meas ac second_pole when second=$&second_corner fall=1",
        "print first_gain first_pole second_gain second_pole",
        "alter vprobe ac=0",
        "alter vtrial dc=0",
    ]
    for code in CAL_STEP_CODES:
        lines += set_code(code)
        lines += trip_search(f"trip_code{code}")
    lines += set_code(MID_CODE)
    lines += ["alter vservo dc=0"]

    # FOLLOWER BANDWIDTH
    # The selected node's pole on the stiff and on the 10 kohm source gives its
    # capacitance and the channel resistance; out over mx gives the buffer.
    lines += [
        "alter vcal dc=0",
        "alter vsp dc=0",
        f"alter von{BLOCK_CHANNEL} dc=$&supply",
        f"alter vsource{BLOCK_CHANNEL} dc={COMMON_MODE}",
        f"alter vsource{BLOCK_CHANNEL} ac=1",
        f"alter rin{BLOCK_CHANNEL} {STIFF_OHMS:g}",
        "ac dec 40 10k 10g",
        "meas ac mx_pole_stiff when vdb(mx)=-3 fall=1",
        "let buffer_db = vdb(out) - vdb(mx)",
        "meas ac buffer_pole when buffer_db=-3 fall=1",
        f"alter rin{BLOCK_CHANNEL} {SOURCE_OHMS:g}",
        "ac dec 40 10k 10g",
        "meas ac mx_pole_loaded when vdb(mx)=-3 fall=1",
        "print mx_pole_stiff mx_pole_loaded buffer_pole",
        f"alter vsource{BLOCK_CHANNEL} ac=0",
    ]

    # LEAKAGE AGAINST TEMPERATURE
    lines += [f"option gmin={LEAK_GMIN:g}", f"alter rin{BLOCK_CHANNEL} {STIFF_OHMS:g}"]
    for temperature_c in LEAK_TEMPERATURES_C + (LEAK_CHECK_C,):
        lines.append(f"option temp={temperature_c:g}")
        for level in LEVELS:
            lines += leak_point(leak_name(temperature_c, level), level)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leak_point(name, level):
    """Current that the selected channel draws from a stiff source at one level."""
    lines = [f"alter vsource{channel} dc={level if channel == BLOCK_CHANNEL else other_level(level)}"
             for channel in range(CHANNELS)]
    lines += [
        "op",
        f"let {name} = -i(vsource{BLOCK_CHANNEL})",
        f"let valid_{name} = v(check) gt 0.999",
        f"print {name} valid_{name}",
    ]
    return lines


# Every operating point prints its figure beside valid_<figure>
LEAK_POINTS = tuple(leak_name(temperature_c, level)
                    for temperature_c in LEAK_TEMPERATURES_C + (LEAK_CHECK_C,) for level in LEVELS)
BLOCK_POINTS = (
    tuple(f"error_{level_name(level)}" for level in LEVELS)
    + ("floor", "ceiling", "error_code0", "error_code63", "trip_mid", "eq_out")
    + tuple(f"trip_code{code}" for code in CAL_STEP_CODES)
    + LEAK_POINTS
)
BLOCK_NAMES = (
    BLOCK_POINTS
    + tuple(f"valid_{name}" for name in BLOCK_POINTS)
    + ("trip_out", "first_gain", "first_pole", "second_gain", "second_pole",
       "mx_pole_stiff", "mx_pole_loaded", "buffer_pole")
)


def edge_midpoints():
    """Midpoints in ns of channel 0's opening and channel 1's closing edge."""
    return SWITCHING_EDGES[0][0][2] + EDGE_NS / 2, SWITCHING_EDGES[1][0][2] + EDGE_NS / 2


def fine_windows():
    off_at, on_at = edge_midpoints()
    return ((off_at + TURN_OFF_WINDOW_NS[0], off_at + TURN_OFF_WINDOW_NS[1]),
            (on_at + TURN_ON_WINDOW_NS[0], on_at + TURN_ON_WINDOW_NS[1]))


def step_grid(windows, step):
    """Times in ns, every step through each window, windows in order."""
    if not step > 0.0:
        raise ValueError(f"grid step of {step} ns")
    times = []
    for start, end in windows:
        if not end > start or (times and not start > times[-1]):
            raise ValueError(f"grid window from {start} to {end} ns out of order")
        count = round((end - start) / step)
        times += [round(start + index * step, 6) for index in range(count + 1)]
    return times


def grid_source(times, per_line=10):
    """A PWL source at 0 V with a corner at each time, which ngspice takes as a breakpoint."""
    pairs = [f"{time:g}n 0" for time in times]
    lines = ["vgrid grid 0 pwl(0 0"]
    for first in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[first:first + per_line]))
    lines.append("+ )")
    return lines


def check_fine_windows(timing):
    """Fail when an edge was read outside the window that holds the fine step."""
    outside = []
    for name, (low, high) in (("turn_off_ns", TURN_OFF_WINDOW_NS), ("turn_on_ns", TURN_ON_WINDOW_NS)):
        value = timing.get(name, math.nan)
        if not low < value < high:
            outside.append(f"{name} of {value:g} ns outside {low:g} to {high:g} ns")
    if outside:
        raise ValueError("switching edge read with the coarse step: " + ", ".join(outside))


def switching_deck(header, netlist, cells):
    off_at, on_at = edge_midpoints()
    lines = [
        "bamchanmux model timing from block runs",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        ".csparam supply={vdd}",
        "",
    ]
    netlist_lines = block_netlist(switching=True)
    for index, line in enumerate(netlist_lines):
        if line.startswith("vsource0 "):
            netlist_lines[index] = "vsource0 source0 0 0.1"
        elif line.startswith("vsource1 "):
            netlist_lines[index] = "vsource1 source1 0 0.7"
        elif line.startswith(("rin0 ", "rin1 ")):
            netlist_lines[index] = line.replace(f" {SOURCE_OHMS:g}", f" {STIFF_OHMS:g}")
    lines += netlist_lines
    lines += grid_source(step_grid(fine_windows(), FINE_STEP_NS))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(mx) v(out) i(vsource1)",
        f"tran {FINE_STEP_NS:g}n {on_at + SETTLE_NS:g}n 0 {COARSE_STEP_NS:g}n",
        f"meas tran before find v(mx) at={off_at - 1:g}n",
        f"meas tran after find v(mx) at={off_at + INJECTION_NS:g}n",
        "let midway = (before + after) / 2",
        f"meas tran opened when v(mx)=$&midway cross=1 from={off_at - 1:g}n",
        f"meas tran onset when i(vsource1)=-{CURRENT_ONSET_A:g} cross=1",
        "meas tran out_low when v(out)=0.25 rise=1",
        "meas tran out_high when v(out)=0.55 rise=1",
        "let injection_v = after - before",
        f"let turn_off_ns = opened * 1e9 - {off_at:g}",
        f"let turn_on_ns = onset * 1e9 - {on_at:g}",
        "let slew_v_per_us = 0.3 / (out_high - out_low) / 1e6",
        "print injection_v turn_off_ns turn_on_ns slew_v_per_us",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


SWITCHING_NAMES = ("injection_v", "turn_off_ns", "turn_on_ns", "slew_v_per_us")


def model_parameters(blocks, timing, supply_v):
    """Model parameters from the block runs, by name, in the model's units."""
    def error(level):
        return blocks[f"error_{level_name(level)}"]

    low, mid, high = LEVELS
    span = high - mid
    tau_stiff = 1.0 / (2.0 * math.pi * blocks["mx_pole_stiff"])
    tau_loaded = 1.0 / (2.0 * math.pi * blocks["mx_pole_loaded"])
    mx_farads = (tau_loaded - tau_stiff) / SOURCE_OHMS
    if mx_farads <= 0.0:
        raise ValueError(f"mx capacitance out of range: {mx_farads:g} F")
    upper, lower = CAL_STEP_CODES[1], CAL_STEP_CODES[0]
    leakage = {}
    for temperature_c in LEAK_TEMPERATURES_C:
        for level, part in zip(LEVELS, ("LOW", "MID", "HIGH")):
            leakage[f"LEAK_{part}_{round(temperature_c)}C_A"] = blocks[leak_name(temperature_c, level)]
    return {
        "CHANNEL_OHMS": tau_stiff / mx_farads,
        "MX_FARADS": mx_farads,
        "TURN_ON_NS": timing["turn_on_ns"],
        "TURN_OFF_NS": timing["turn_off_ns"],
        **leakage,
        "OFFSET_V": error(mid),
        "GAIN_ERROR": (error(high) - error(low)) / (high - low),
        "BOW_PER_V": (error(high) + error(low) - 2.0 * error(mid)) / (2.0 * span ** 2),
        "TRIM_STEP_V": (blocks["error_code63"] - blocks["error_code0"]) / (2 ** TRIM_BITS - 1),
        "OUT_FLOOR_V": blocks["floor"],
        "OUT_CEILING_V": blocks["ceiling"] + supply_v,
        "CAL_OFFSET_V": blocks["trip_mid"],
        "CAL_STEP_V": (blocks[f"trip_code{upper}"] - blocks[f"trip_code{lower}"]) / (upper - lower),
        "FIRST_GAIN": blocks["first_gain"],
        "FIRST_POLE_HZ": blocks["first_pole"],
        "SECOND_GAIN": blocks["second_gain"],
        "SECOND_POLE_HZ": blocks["second_pole"],
        "READ_THRESHOLD_V": blocks["trip_out"],
        "EQ_OUT_V": blocks["eq_out"],
        "SLEW_V_PER_US": timing["slew_v_per_us"],
        "BUFFER_POLE_HZ": blocks["buffer_pole"],
    }


# TRANSISTOR CALIBRATION
# The whole top with the logic in d_cosim, as the chip calibrates.
def calibration_deck(header, netlist, cells, top, logic):
    trims = " ".join(f"v(xdut.d_t{bit})" for bit in range(TRIM_BITS))
    lines = [
        "bamchanmux calibration of the transistors",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".include {top}",
        f'.model bamchanmux_ctrl d_cosim simulation="ivlng" sim_args=["{logic}"]',
        ".csparam supply={vdd}",
        "",
        "vsupply supply 0 pwl(0 0 2u {vdd})",
        "rsupply supply vdd 1",
        "vss vss 0 0",
        f"vvref vref_source 0 {COMMON_MODE}",
        "rvref vref_source vref 1k",
        "cvref vref 0 10p",
        f"vselected selected 0 {COMMON_MODE}",
        "vothers others 0 0.2",
    ]
    for channel in range(CHANNELS):
        source = "selected" if channel == CAL_CHANNEL else "others"
        lines.append(f"rin{channel} {source} in{channel} {SOURCE_OHMS:g}")
    select = [(CAL_CHANNEL >> bit) & 1 for bit in range(3)]
    lines += [
        "vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)",
        f"vrst rst_n 0 pwl(0 0 {RELEASE_US}u 0 {RELEASE_US + 0.002}u {{vdd}})",
    ]
    for bit, value in enumerate(select):
        lines.append(f"vsel{bit} sel{bit} 0 {{{value}*vdd}}")
    inputs = " ".join(f"in{channel}" for channel in range(CHANNELS))
    lines += [
        "ven en 0 {vdd}",
        f"xdut vdd vss {inputs} vref out clk rst_n sel0 sel1 sel2 en done bamchanmux",
        "cload out 0 2p",
        "",
        ".control",
        "set num_threads=1",
        f"save v(done) {trims}",
        f"tran 10n {CAL_STOP_US}u 0 {CAL_MAX_STEP_NS:g}n",
        "meas tran done_at when v(done)=$&supply/2 rise=1",
        f"let done_us = done_at * 1e6 - {RELEASE_US}",
        "print done_us",
    ]
    for bit in range(TRIM_BITS):
        lines += [
            f"meas tran level{bit} find v(xdut.d_t{bit}) when v(done)=$&supply/2 rise=1",
            f"let bit{bit} = level{bit} gt supply / 2",
            f"print bit{bit}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


CALIBRATION_NAMES = ("done_us",) + tuple(f"bit{bit}" for bit in range(TRIM_BITS))


def compared_channels(level):
    """Every channel at the fitted levels, the two ends of the array between them."""
    return tuple(range(CHANNELS)) if level in LEVELS else (0, CHANNELS - 1)


def output_name(channel, level):
    return f"out_{channel}_{level_name(level)}"


def settled_deck(header, netlist, cells, top, code):
    """Settled output of the transistors at each channel and level, code held."""
    lines = [
        "bamchanmux settled output of the transistors at their own code",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        f".include {top}",
        ".csparam supply={vdd}",
        "",
        "vsupply vdd 0 {vdd}",
        "vss vss 0 0",
        f"vvref vref 0 {COMMON_MODE}",
    ]
    for channel in range(CHANNELS):
        lines += [f"vsource{channel} source{channel} 0 0", f"rin{channel} source{channel} in{channel} {SOURCE_OHMS:g}"]
    lines += ["vsp d_sp 0 0", "vcal d_cal 0 0", "veq d_eq 0 0"]
    for channel in range(CHANNELS):
        lines.append(f"von{channel} d_on{channel} 0 0")
    for bit, value in enumerate(code_bits(code)):
        lines.append(f"vt{bit} d_t{bit} 0 {{{value}*vdd}}")
    inputs = " ".join(f"in{channel}" for channel in range(CHANNELS))
    enables = " ".join(f"d_on{channel}" for channel in range(CHANNELS))
    trims = " ".join(f"d_t{bit}" for bit in range(TRIM_BITS))
    lines += [
        f"xcore vdd vss {inputs} vref out",
        f"+ {enables} d_sp d_cal d_eq vss",
        f"+ {trims} cmp bamchanmux_core",
        "cload out 0 2p",
        "",
        *CHECK_RC,
        "",
        "* At the kit's default gmin the leakage at 105 C reads about 10 % low,",
        "* a few tenths of a microvolt on 10 kohm, and the cold corner converges.",
        ".control",
        "set num_threads=1",
        "option reltol=1e-6 vntol=1e-9 abstol=1e-15",
    ]
    for level in CHECK_LEVELS:
        for channel in compared_channels(level):
            lines += [f"alter vsource{other} dc={other_level(level) if other != channel else level}"
                      for other in range(CHANNELS)]
            lines += [
                f"alter von{channel} dc=$&supply",
                "op",
                f"let {output_name(channel, level)} = v(out)",
                f"let valid_{output_name(channel, level)} = v(check) gt 0.999",
                f"print {output_name(channel, level)} valid_{output_name(channel, level)}",
                f"alter von{channel} dc=0",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


OUTPUT_NAMES = tuple(output_name(channel, level) for level in CHECK_LEVELS for channel in compared_channels(level))
LEAK_CHECK_NAMES = tuple(leak_name(LEAK_CHECK_C, level) for level in LEVELS)
MODEL_LEAK_NAMES = tuple(f"model_{name}" for name in LEAK_CHECK_NAMES)
MODEL_NAMES = ("code", "dead_ns") + OUTPUT_NAMES + MODEL_LEAK_NAMES


def require_valid(values, names):
    """Fail on any point whose check RC shows a transient operating point."""
    invalid = failed_points(values, names)
    if invalid:
        raise ValueError("operating point not found: " + ", ".join(invalid))


# MODEL RUN
# The corner's parameters are kept to five digits, so the committed file
# reads the same wherever the bench runs, and the model runs on them as written.
def corner_parameters(parameters):
    return {name: float(f"{value:.4e}") for name, value in parameters.items()}


def parameter_overrides(parameters):
    lines = [f".{name}({value:.4e})," for name, value in parameters.items()]
    lines[-1] = lines[-1].rstrip(",")
    return "\n".join(lines) + "\n"


def corner_title(corner, process, supply_v, temperature_c):
    return (f"// Model parameters at {corner} ({process}, {supply_v:g} V, {temperature_c:g} C), "
            "typed out by tools/model_bench.py from its block runs")


def corner_file(corner, process, supply_v, temperature_c, parameters):
    """Parameter list of one corner for chip simulations, with its generator's line."""
    return corner_title(corner, process, supply_v, temperature_c) + "\n" + parameter_overrides(parameters)


def read_corner_file(text, title):
    """Parameters of a corner file, which must carry the title of the corner being run."""
    lines = text.splitlines()
    if not lines or lines[0] != title:
        raise ValueError(f"corner file is not for this corner: {lines[0] if lines else 'empty'}")
    parameters = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\.(\w+)\(([^()]+)\),?", line)
        if not match:
            raise ValueError(f"garbled corner file line: {line}")
        parameters[match.group(1)] = float(match.group(2))
    if not parameters:
        raise ValueError("corner file without parameters")
    return parameters


def leak_check_text(blocks):
    return "".join(f"{name} = {blocks[name]:.9e}\n" for name in LEAK_CHECK_NAMES)


def simulate_model(include_dir, supply_v, root, work, *plusargs):
    """Build bench/model_tb.sv with the parameters in include_dir and run it in Icarus."""
    work = Path(work).resolve()
    image = work / "model_tb.vvp"
    sources = [root / "bench" / "model_tb.sv", root / "model" / "bamchanmux.sv",
               root / "model" / "bamchanmux_model.sv", root / "rtl" / "bamchanmux_ctrl.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(include_dir), "-s", "model_tb",
                            "-o", str(image)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    (work / "model_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed on the model bench, see {work / 'model_build.log'}")
    result = run_timed(["vvp", "-n", str(image), f"+supply={supply_v}", *plusargs], "model run", cwd=work)
    (work / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed on the model bench with code {result.returncode}, "
                           f"see {work / 'model_run.log'}")
    return result.stdout


def run_model(parameters, temperature_c, supply_v, root, run_dir):
    settings = {**parameters, "SOURCE_OHMS": SOURCE_OHMS, "TEMPERATURE_C": temperature_c}
    (run_dir / "model_parameters.svh").write_text(parameter_overrides(settings))
    return simulate_model(run_dir, supply_v, root, run_dir)


def leak_error_pct(model, blocks):
    """Largest difference of the model's leakage from the transistors' at the check temperature, in %."""
    differences = []
    for name in LEAK_CHECK_NAMES:
        if blocks[name] == 0.0:
            raise ValueError(f"{name} is zero, so no relative difference")
        differences.append(abs(model[f"model_{name}"] / blocks[name] - 1.0) * 100.0)
    return max(differences)


def largest_difference_mv(model_outputs, transistor_outputs):
    """Largest settled-output difference between the two sides, in mV."""
    missing = sorted(set(model_outputs) ^ set(transistor_outputs))
    if missing or not model_outputs:
        raise ValueError("outputs not on both sides: " + (", ".join(missing) or "none at all"))
    return max(abs(model_outputs[name] - transistor_outputs[name]) for name in model_outputs) * 1e3


def run_timed(command, name, **options):
    """Run a command and print its wall and CPU time on a line that reads as no figure."""
    start_wall = time.monotonic()
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, capture_output=True, text=True, **options)
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
    print(f"model: {name} took {time.monotonic() - start_wall:.1f} s, {cpu:.1f} s of CPU", flush=True)
    return result


def run_ngspice(deck_text, name, run_dir):
    deck_path = run_dir / f"{name}.sp"
    log_path = run_dir / f"{name}.log"
    deck_path.write_text(deck_text)
    result = run_timed(["ngspice", "-b", str(deck_path)], name, cwd=run_dir)
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} with code {result.returncode}, see {log_path}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
            raise RuntimeError(f"ngspice reported an error in {name}, see {log_path}: {line.strip()}")
        if re.search(r"\bfailed\b", line) and "gmin stepping" not in line:
            raise RuntimeError(f"ngspice reported a failure in {name}, see {log_path}: {line.strip()}")
    return result.stdout


def main(argv):
    corner_file_only = argv[1:] == ["--corner-file"]
    if argv[1:] and not corner_file_only:
        sys.exit("usage: model_bench.py [--corner-file]")
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
        supply_v = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        sys.exit(f"model: corner environment: {problem}")
    root = Path.cwd()
    top = root / "cells" / "bamchanmux.spice"
    logic = root / "build" / "rtl" / "bamchanmux_ctrl.vvp"
    for needed in (top, logic):
        if not needed.is_file():
            sys.exit(f"model: {needed} not found")

    built = root / BUILT_CORNERS / f"{corner}.svh"
    leak_check = built.with_suffix(".leak")
    try:
        library = Path(os.environ["PDK_ROOT"], STANDARD_CELLS).read_text()
        used = top.read_text() + Path(netlist).read_text() + " sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1"
        cells = run_dir / "standard_cells.spice"
        cells.write_text(standard_cells(library, used))
    except (KeyError, OSError, ValueError) as problem:
        sys.exit(f"model: standard cells: {problem}")

    # CORNER FILE
    # A failed run must leave no corner file behind to be compared.
    if corner_file_only:
        built.unlink(missing_ok=True)
        leak_check.unlink(missing_ok=True)
        try:
            blocks = parse_results(run_ngspice(block_deck(header, netlist, cells, temperature_c), "blocks", run_dir),
                                   BLOCK_NAMES)
            require_valid(blocks, BLOCK_POINTS)
            timing = parse_results(run_ngspice(switching_deck(header, netlist, cells), "switching", run_dir),
                                   SWITCHING_NAMES)
            check_fine_windows(timing)
            parameters = corner_parameters(model_parameters(blocks, timing, supply_v))
            built.parent.mkdir(parents=True, exist_ok=True)
            leak_check.write_text(leak_check_text(blocks))
            built.write_text(corner_file(corner, process, supply_v, temperature_c, parameters))
        except (RuntimeError, ValueError, OSError) as problem:
            sys.exit(f"model: {problem}")
        print(f"parameters = {len(parameters)}")
        return

    # MODEL AGAINST TRANSISTORS
    # The model runs on the corner file that make model-corners typed out,
    # which the sign-off also compares with the committed one.
    try:
        parameters = read_corner_file(built.read_text(), corner_title(corner, process, supply_v, temperature_c))
        blocks = parse_results(leak_check.read_text(), LEAK_CHECK_NAMES)
    except (OSError, ValueError) as problem:
        sys.exit(f"model: corner file of make model-corners: {problem}")
    try:
        model = parse_results(run_model(parameters, temperature_c, supply_v, root, run_dir), MODEL_NAMES)
        leak_pct = leak_error_pct(model, blocks)
        calibration = parse_results(run_ngspice(calibration_deck(header, netlist, cells, top, logic),
                                                "calibration", run_dir), CALIBRATION_NAMES)
        code = sum(int(calibration[f"bit{bit}"] > 0.5) << bit for bit in range(TRIM_BITS))
        settled = parse_results(run_ngspice(settled_deck(header, netlist, cells, top, code),
                                            "settled", run_dir),
                                OUTPUT_NAMES + tuple(f"valid_{name}" for name in OUTPUT_NAMES))
        require_valid(settled, OUTPUT_NAMES)
        transistors = {name: settled[name] for name in OUTPUT_NAMES}
        error_mv = largest_difference_mv({name: model[name] for name in OUTPUT_NAMES}, transistors)
    except (RuntimeError, ValueError, OSError) as problem:
        sys.exit(f"model: {problem}")

    for name in LEAK_CHECK_NAMES:
        print(f"model: {name} of {blocks[name]:.4e} A in the transistors, "
              f"{model['model_' + name]:.4e} A in the model", file=sys.stderr)
    print(f"code_model = {int(model['code'])}")
    print(f"code_transistors = {code}")
    print(f"error_mv = {error_mv:.5f}")
    print(f"dead_ns = {model['dead_ns']:.3f}")
    print(f"leak_error_pct = {leak_pct:.2f}")


if __name__ == "__main__":
    main(sys.argv)
