#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

CONFIG = "datasheet/bamchanmux.toml"
OUT = Path("build/datasheet")
DOC = Path("doc")
CORES = 3

HALF_LSB_UV = 73.0                     # half an LSB of 12 bits on 0.6 V
SETTLE_BAND_UV = 70.0
TOPOLOGY_SOURCE_OHM = 10e3
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [25.0, 85.0, 105.0]
SUPPLIES = [1.62, 1.98]
LEVELS = ["0.1", "0.7"]
COLOURS = ["#1f4e99", "#c0392b", "#2e8b57", "#8e44ad", "#d68910"]
STYLE = {"font.size": 12, "axes.titlesize": 12, "legend.fontsize": 11, "xtick.labelsize": 11,
         "ytick.labelsize": 11, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.6}

BUFFER_CORNERS = ["tt", "ff_hot", "ss_cold"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COMMON_MODE_SPAN_V = 0.6

CAP_LEVELS = ["0.1", "0.4", "0.7"]
CAP_PROBES = {"0": "off pin", "1": "selected pin", "2": "mx, every channel off"}
REFERENCE_LEVELS = ["0.38", "0.4", "0.42"]
SUBSTRATE_RESISTANCES = ["300", "3k"]
AREA_NETLISTS = ["cells/opamp.spice", "cells/trimdac.spice", "cells/bias.spice", "cells/calsw.spice"]
AREA_LAYOUT = "build/layout/tarray.gds"

# SWEEPS
# Each is one signoff sim call: bench, corners and --at settings.
SWEEPS = {
    "rsource": ("rsource", PROCESSES, ["temp=25,85,105", "vdd=1.62,1.98", "leak_gmin=1e-15"]),
    "rsource_gmin": ("rsource", PROCESSES, ["temp=25", "vdd=1.62,1.98", "leak_gmin=1e-16"]),
    "xtalk": ("xtalk_curve", CORNERS, []),
    "xtalk_substrate": ("xtalk_curve", CORNERS, ["rsubstrate=" + ",".join(SUBSTRATE_RESISTANCES)]),
    "settle": ("settle_wave", CORNERS, []),
    "cal": ("cal_trace", ["tt"], []),
    "topology": ("topology", ["tt"], ["leak_gmin=1e-15"]),
    "model": ("model", ["tt", "ss_cold", "ff_hot"], []),
    "noise": ("noise_curve", BUFFER_CORNERS, ["sourcenoise=0,1"]),
    "buffer": ("buffer", BUFFER_CORNERS, []),
    "capacitance": ("capacitance", CORNERS, []),
    "inject": ("inject", CORNERS, []),
    "vref": ("vref", CORNERS, ["vrefin=" + ",".join(REFERENCE_LEVELS)]),
    "supply": ("scan_supply", CORNERS, []),
}
MODEL_POINTS = 61


def run_sweep(name):
    bench, corners, settings = SWEEPS[name]
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", str(CORES), "--out", str(OUT / name)]
    for setting in settings:
        command += ["--at", setting]
    print("datasheet: " + " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: signoff sim exited with {result.returncode}")


def run_folders(name):
    """Run folders of a sweep in the order of its corners."""
    bench, corners, _ = SWEEPS[name]
    folder = OUT / name / "spec" / bench
    folders = []
    if folder.is_dir():
        def rank(path):
            places = [index for index, corner in enumerate(corners)
                      if path.name == corner or path.name.startswith(corner + "_")]
            return min(places, default=len(corners)), path.name
        folders = sorted(folder.iterdir(), key=rank)
    if not folders:
        raise RuntimeError(f"{name}: no run folders in {folder}")
    return folders


# RUN CONDITIONS
def run_conditions(deck_text):
    """Process, temperature and supply of one run, from the SPICE lines that signoff wrote."""
    process = re.findall(r"^\.include \S*/corners/(\w+)\.spice$", deck_text, re.M)
    temp = re.findall(r"^\.temp (\S+)$", deck_text, re.M)
    vdd = re.findall(r"^\.param vdd=(\S+)$", deck_text, re.M)
    if len(set(process)) != 1 or not temp or not vdd:
        raise ValueError("run deck: no single process, .temp or vdd")
    return process[0], float(temp[-1]), float(vdd[-1])


def tagged_lines(log_text, tag):
    return [line.split()[1:] for line in log_text.splitlines() if line.startswith(tag + " ")]


# SOURCE RESISTANCE
def read_leak_points(log_text):
    """{level: [(resistance, shift_uv)]} from the leakpoint lines, and the gmin of the run."""
    gmin = tagged_lines(log_text, "leakgmin")
    if len(gmin) != 1 or len(gmin[0]) != 1:
        raise ValueError("leak log: no single leakgmin line")
    points = {}
    for fields in tagged_lines(log_text, "leakpoint"):
        if len(fields) != 4:
            raise ValueError(f"leak log: garbled line {' '.join(fields)}")
        level, resistance, shift, valid = fields
        if float(valid) < 0.5:
            raise ValueError(f"leak log: no true operating point at {level} V, {resistance}")
        points.setdefault(level, []).append((spice_number(resistance), float(shift)))
    if sorted(points) != LEVELS:
        raise ValueError(f"leak log: levels {sorted(points)} where {LEVELS} are needed")
    for level, entries in points.items():
        resistances = [resistance for resistance, _ in entries]
        if len(entries) < 2 or resistances != sorted(set(resistances)):
            raise ValueError(f"leak log: resistances at {level} V not rising")
    return points, float(gmin[0][0])


def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def largest_resistance(entries, limit_uv=HALF_LSB_UV):
    """Largest source resistance below the first crossing of the limit, by log-log
    interpolation. Returns (value, bound): bound is '' for a crossing, '<' when the
    first point is already over, '>' when no point reaches the limit."""
    if abs(entries[0][1]) > limit_uv:
        return entries[0][0], "<"
    for (r_low, s_low), (r_high, s_high) in zip(entries, entries[1:]):
        if abs(s_high) > limit_uv:
            low, high = max(abs(s_low), 1e-30), abs(s_high)
            fraction = math.log(limit_uv / low) / math.log(high / low)
            return math.exp(math.log(r_low) + fraction * math.log(r_high / r_low)), ""
    return entries[-1][0], ">"


def worst_resistance(points):
    """The smaller Rmax of the two ends of the range, with its level."""
    results = [(largest_resistance(points[level]), level) for level in sorted(points)]
    (value, bound), level = min(results, key=lambda item: (item[0][1] != "<", item[0][0]))
    return value, bound, level


def resistance_text(value, bound=""):
    for scale, unit in ((1e9, "Gohm"), (1e6, "Mohm"), (1e3, "kohm")):
        if value >= scale:
            return f"{bound}{value / scale:.3g} {unit}".replace("< ", "<").strip()
    return f"{bound}{value:.3g} ohm"


def collect_rmax(folders):
    table = {}
    for folder in folders:
        process, temp, vdd = run_conditions((folder / "run.sp").read_text())
        points, gmin = read_leak_points((folder / "run.log").read_text())
        key = (process, temp, vdd)
        if key in table:
            raise ValueError(f"two runs at {key}")
        table[key] = (worst_resistance(points), points, gmin)
    return table


# CROSSTALK
def read_curve(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}: garbled line {line.strip()}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 2:
        raise ValueError(f"{path}: no curve")
    return rows


def worst_curve(curves):
    """The highest gain at each frequency over several aggressors' curves on one grid."""
    grid = [frequency for frequency, _ in curves[0]]
    for curve in curves[1:]:
        if [frequency for frequency, _ in curve] != grid:
            raise ValueError("curves on different frequency grids")
    return [(frequency, max(curve[index][1] for curve in curves)) for index, frequency in enumerate(grid)]


def collect_xtalk(folders):
    result = {}
    for folder in folders:
        corner = folder.name
        lines = tagged_lines((folder / "run.log").read_text(), "xtalkcurve")
        if len(lines) != 21:
            raise ValueError(f"{folder}: {len(lines)} crosstalk curves where 21 are needed")
        by_level = {}
        for level, aggressor, valid, file_name in lines:
            if float(valid) < 0.5:
                raise ValueError(f"{folder}: no true operating point at {level} V, aggressor {aggressor}")
            by_level.setdefault(level, []).append(read_curve(folder / file_name))
        result[corner] = {level: (worst_curve(curves), spread_db(curves)) for level, curves in by_level.items()}
    return result


def spread_db(curves):
    return max(max(curve[index][1] for curve in curves) - min(curve[index][1] for curve in curves)
               for index in range(len(curves[0])))


def value_at(curve, frequency):
    for point, value in curve:
        if math.isclose(point, frequency, rel_tol=1e-6):
            return value
    raise ValueError(f"no point at {frequency:g} Hz")


# SETTLING
def read_figures(log_text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", log_text, re.M)
        if len(found) != 1:
            raise ValueError(f"log: no single figure {name}")
        figures[name] = float(found[0])
    return figures


def read_columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise ValueError(f"{path}: {len(fields)} columns where {count} are needed")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: empty")
    return rows


def collect_settle(folders):
    result = {}
    for folder in folders:
        log_text = (folder / "run.log").read_text()
        lines = tagged_lines(log_text, "settlewave")
        if len(lines) != 1:
            raise ValueError(f"{folder}: no single settlewave line")
        file_name, first, second = lines[0]
        figures = read_figures(log_text, ["rise_us", "fall_us", "final_b_v", "final_a_v", "turnon_rise_ns",
                                          "turnon_fall_ns", "idd_high_ua", "idd_low_ua"])
        wave = read_columns(folder / file_name, 2)
        result[folder.name] = (wave, float(first), float(second), figures)
    return result


# CALIBRATION
def first_edge_after(release, period, first_edge):
    """Time of the first rising clock edge after the release of reset."""
    edge = first_edge
    while edge <= release:
        edge += period
    return edge


def trim_codes(rows, release, vdd, period=1e-6, first_edge=0.5e-6, cycles=75):
    """Trim code, cal and cal_done just before each rising clock edge after release.
    Columns: time, out - mx, clk, cal, cal_done, trim bits 0 to 5. Cycle n is read
    just before the next edge, so it shows what the nth edge after release set."""
    edge = first_edge_after(release, period, first_edge)
    samples = []
    index = 0
    for cycle in range(1, cycles + 1):
        when = edge + cycle * period - 0.02 * period
        if rows[0][0] > when or rows[-1][0] < when:
            raise ValueError(f"trace does not cover cycle {cycle}")
        while index < len(rows) - 1 and rows[index + 1][0] <= when:
            index += 1
        row = rows[index]
        bits = [1 if value > vdd / 2 else 0 for value in row[5:11]]
        code = sum(bit << position for position, bit in enumerate(bits))
        samples.append((cycle, code, int(row[3] > vdd / 2), int(row[4] > vdd / 2)))
    return samples


def collect_cal(folders):
    if len(folders) != 1:
        raise ValueError("calibration: one run is needed")
    folder = folders[0]
    log_text = (folder / "run.log").read_text()
    lines = tagged_lines(log_text, "caltrace")
    if len(lines) != 1:
        raise ValueError(f"{folder}: no single caltrace line")
    file_name, release = lines[0]
    _, _, vdd = run_conditions((folder / "run.sp").read_text())
    rows = read_columns(folder / file_name, 11)
    figures = read_figures(log_text, ["done_us", "offset_mv", "offset_before_mv"])
    return trim_codes(rows, float(release), vdd), figures, float(release)


# TOPOLOGY
def crossings(temps, first, second):
    """Temperatures where first - second changes sign, by linear interpolation."""
    found = []
    for index in range(len(temps) - 1):
        low = first[index] - second[index]
        high = first[index + 1] - second[index + 1]
        if low == 0:
            found.append(temps[index])
        elif low * high < 0:
            found.append(temps[index] + (temps[index + 1] - temps[index]) * low / (low - high))
    return found


def collect_topology(folders):
    if len(folders) != 1:
        raise ValueError("topology: one run is needed")
    folder = folders[0]
    ends = {}
    for level, file_name in tagged_lines((folder / "run.log").read_text(), "topologysweep"):
        rows = sorted(read_columns(folder / file_name, 4))
        if any(row[3] < 0.999 for row in rows):
            raise ValueError(f"{folder}: a point of the {level} V sweep has no true operating point")
        ends[level] = rows
    if sorted(ends) != LEVELS:
        raise ValueError(f"{folder}: sweeps at {sorted(ends)} where {LEVELS} are needed")
    temps = [row[0] for row in ends[LEVELS[0]]]
    if [row[0] for row in ends[LEVELS[1]]] != temps:
        raise ValueError(f"{folder}: the two sweeps have different temperatures")
    shift = {}
    for column, name in ((1, "tee"), (2, "single")):
        shift[name] = [max(abs(ends[level][index][column]) for level in LEVELS) * TOPOLOGY_SOURCE_OHM * 1e6
                       for index in range(len(temps))]
    return temps, shift, crossings(temps, shift["tee"], shift["single"])


# MODEL OVER THE INPUT RANGE
# The model bench leaves each corner's parameters in its run folder, and the
# sweep bench calibrates the model with them and steps channel 0.
def read_model_sweep(text):
    codes = re.findall(r"^code = (\d+)$", text, re.M)
    points = [(float(vin), float(out) - float(vin))
              for vin, out in re.findall(r"^point (\S+) (\S+)$", text, re.M)]
    if len(codes) != 1 or len(points) != MODEL_POINTS:
        raise ValueError(f"model sweep: {len(codes)} codes and {len(points)} points, "
                         f"expected 1 and {MODEL_POINTS}")
    if not all(math.isfinite(error) for _, error in points):
        raise ValueError("model sweep: an output is not a number")
    return int(codes[0]), points


def collect_model(folders):
    model = {}
    for folder in folders:
        parameters = folder / "model_parameters.svh"
        header = (folder / "header.spice").read_text()
        supply = re.search(r"^\.param vdd=(\S+)$", header, re.M)
        if not parameters.is_file() or not supply:
            raise RuntimeError(f"model: no parameters or supply in {folder}")
        work = OUT / "model_sweep" / folder.name
        work.mkdir(parents=True, exist_ok=True)
        text = model_bench.simulate_model(folder, supply.group(1), Path.cwd(), work, "+sweep")
        model[folder.name] = read_model_sweep(text)
    return model


# BUFFER
def collect_noise(folders):
    """{corner: {source noise 0 or 1: (out_uv, in_nv, [(frequency, out density)])}}."""
    noise = {}
    for folder in folders:
        # signoff names the folder after the corner and the setting as a float: tt_sourcenoise_1.0
        match = re.fullmatch(r"(\w+?)_sourcenoise_([01])(?:\.0)?", folder.name)
        if not match:
            raise ValueError(f"noise: run folder {folder.name} names no corner and source noise")
        # The deck prints its figures only on a true operating point.
        figures = read_figures((folder / "run.log").read_text(), ["out_uv", "in_nv"])
        spectrum = [(row[0], row[1]) for row in read_columns(folder / "noise_spectrum.txt", 4)]
        noise.setdefault(match.group(1), {})[int(match.group(2))] = (figures["out_uv"], figures["in_nv"], spectrum)
    for corner in BUFFER_CORNERS:
        if sorted(noise.get(corner, {})) != [0, 1]:
            raise ValueError(f"noise: runs with and without source noise missing at {corner}")
    return noise


def collect_buffer(folders):
    buffer = {}
    names = ["valid_open", "open_loop_db", "gbw_mhz", "valid_low", "offset_low_uv", "valid_high",
             "offset_high_uv", "rise_v_per_us", "fall_v_per_us", "slew_v_per_us"]
    for folder in folders:
        figures = read_figures((folder / "run.log").read_text(), names)
        if min(figures[name] for name in names if name.startswith("valid")) < 0.5:
            raise ValueError(f"{folder}: no true operating point")
        shift_uv = abs(figures["offset_high_uv"] - figures["offset_low_uv"])
        figures["cmrr_db"] = 20 * math.log10(COMMON_MODE_SPAN_V * 1e6 / max(shift_uv, 1e-9))
        buffer[folder.name] = figures
    if sorted(buffer) != sorted(BUFFER_CORNERS):
        raise ValueError(f"buffer: runs at {sorted(buffer)} where {BUFFER_CORNERS} are needed")
    return buffer


# SETTINGS IN FOLDER NAMES
def setting_of(name, setting):
    """Corner and value of a run folder named for an --at setting, as in
    tt_vrefin_0.38 or ff_hot_rsubstrate_3k."""
    match = re.fullmatch(rf"(\w+?)_{setting}_(\S+)", name)
    if not match:
        raise ValueError(f"run folder {name} names no corner and {setting}")
    value = match.group(2)
    return match.group(1), value[:-2] if value.endswith(".0") else value


def by_setting(folders, setting):
    return {setting_of(folder.name, setting): folder for folder in folders}


# CAPACITANCE
def collect_capacitance(folders):
    """{corner: {(probe, level): [(frequency, fF)]}}"""
    result = {}
    for folder in folders:
        curves = {}
        for probe, level, valid, file_name in tagged_lines((folder / "run.log").read_text(), "pincap"):
            if float(valid) < 0.5:
                raise ValueError(f"{folder}: no true operating point for probe {probe} at {level} V")
            curves[(probe, level)] = read_curve(folder / file_name)
        expected = {(probe, level) for probe in CAP_PROBES for level in CAP_LEVELS}
        if set(curves) != expected:
            raise ValueError(f"{folder}: capacitance runs missing: {sorted(expected - set(curves))}")
        result[folder.name] = curves
    return result


def capacitance_span(curves, probe, frequency):
    values = [value_at(curves[(probe, level)], frequency) for level in CAP_LEVELS]
    return min(values), max(values)


# CHARGE AND DROOP
def collect_inject(folders):
    """{corner: {level: (step_mv, charge_fc, droop_mv_per_us)}}"""
    result = {}
    for folder in folders:
        levels = {}
        for fields in tagged_lines((folder / "run.log").read_text(), "inject"):
            if len(fields) != 7:
                raise ValueError(f"{folder}: garbled inject line {' '.join(fields)}")
            level, hold_valid, valid, step, charge, droop, _ = fields
            if min(float(hold_valid), float(valid)) < 0.5:
                raise ValueError(f"{folder}: no true operating point at {level} V")
            levels[level] = (float(step), float(charge), float(droop))
        if sorted(levels) != CAP_LEVELS:
            raise ValueError(f"{folder}: injection at {sorted(levels)} where {CAP_LEVELS} are needed")
        result[folder.name] = levels
    return result


# REFERENCE
def vref_charges(rows, release, period=1e-6, first_edge=0.5e-6, cal_edge=16, last_search_edge=65):
    """Charge into the vref pin from a trace of time, integrated charge and
    cal_done. Cycle n runs from just before the nth rising edge after release
    to just before the next. Returns the charge of the cycle in which cal
    rises, the largest of one search cycle with its number, the mean search
    current, the follower current over 2 us from 3 us after cal_done, and the
    charge from power-up to the edge that raises cal."""
    times = [row[0] for row in rows]
    charges = [row[1] for row in rows]

    def charge_at(when):
        if not times[0] <= when <= times[-1]:
            raise ValueError(f"vref trace does not cover {when * 1e6:.3f} us")
        index = next(index for index, time in enumerate(times) if time >= when)
        if times[index] == when or index == 0:
            return charges[index]
        fraction = (when - times[index - 1]) / (times[index] - times[index - 1])
        return charges[index - 1] + fraction * (charges[index] - charges[index - 1])

    edge = first_edge_after(release, period, first_edge)

    def before(cycle):
        return edge + (cycle - 1) * period - 0.02 * period

    cycle_charge = {cycle: charge_at(before(cycle + 1)) - charge_at(before(cycle))
                    for cycle in range(cal_edge, last_search_edge + 1)}
    search = [cycle for cycle in cycle_charge if cycle > cal_edge]
    largest = max(search, key=lambda cycle: abs(cycle_charge[cycle]))
    search_current = ((charge_at(before(last_search_edge)) - charge_at(before(cal_edge + 1)))
                      / ((last_search_edge - cal_edge - 1) * period))
    done_level = 0.5 * max(row[2] for row in rows)
    done = next((row[0] for row in rows if row[2] > done_level), None)
    if done is None:
        raise ValueError("vref trace: cal_done never rises")
    follower_current = (charge_at(done + 5e-6) - charge_at(done + 3e-6)) / 2e-6
    return {"cal_fc": cycle_charge[cal_edge] * 1e15, "search_max_fc": cycle_charge[largest] * 1e15,
            "search_max_cycle": largest, "search_na": search_current * 1e9,
            "follower_pa": follower_current * 1e12, "powerup_fc": charge_at(before(cal_edge)) * 1e15}


def collect_vref(folders):
    """{corner: {vref level: figures}}, the 0.4 V runs with their charges."""
    result = {}
    for (corner, level), folder in by_setting(folders, "vrefin").items():
        log_text = (folder / "run.log").read_text()
        figures = read_figures(log_text, ["done_us", "offset_mv", "error_mv", "error_mid_uv",
                                          "error_low_uv", "error_high_uv"])
        if level == "0.4":
            lines = tagged_lines(log_text, "vreftrace")
            if len(lines) != 1:
                raise ValueError(f"{folder}: no single vreftrace line")
            file_name, release = lines[0]
            figures.update(vref_charges(read_columns(folder / file_name, 3), float(release)))
        result.setdefault(corner, {})[level] = figures
    for corner in CORNERS:
        if sorted(result.get(corner, {})) != REFERENCE_LEVELS:
            raise ValueError(f"vref: runs at {REFERENCE_LEVELS} V missing at {corner}")
    return result


# SUPPLY
def collect_supply(folders):
    supply = {folder.name: read_figures((folder / "run.log").read_text(), ["error_mv", "idd_ua"])
              for folder in folders}
    if sorted(supply) != sorted(CORNERS):
        raise ValueError(f"supply: scans at {sorted(supply)} where {CORNERS} are needed")
    return supply


# AREA
def area_table():
    """The array's drawn box and the other blocks' device areas, from
    block_area.py under the Python that has KLayout."""
    python = os.environ.get("PYTHON_EXE", "python3")
    command = [python, "tools/block_area.py", "--gds", AREA_LAYOUT] + AREA_NETLISTS
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"area: {' '.join(command)} exited with {result.returncode}: {result.stderr}")
    return result.stdout


# TABLES
def buffer_tables(noise, buffer):
    lines = ["## Buffer", "",
             "| Corner | GBW (MHz) | slew rate (V/us) | open-loop gain at 0.4 V (dB) | CMRR over 0.1 to 0.7 V (dB) |",
             "|---|---|---|---|---|"]
    for corner in BUFFER_CORNERS:
        figures = buffer[corner]
        lines.append(f"| {corner} | {figures['gbw_mhz']:.3g} | {figures['slew_v_per_us']:.3g} | "
                     f"{figures['open_loop_db']:.1f} | {figures['cmrr_db']:.1f} |")
    lines += ["", "## Buffer noise, 10 Hz to 1 GHz", "",
              "| Corner | at out, source noiseless (uV rms) | at out, 10 kohm source noise included (uV rms) | "
              "input-referred at 100 kHz (nV/rtHz) |", "|---|---|---|---|"]
    for corner in BUFFER_CORNERS:
        quiet, loud = noise[corner][0], noise[corner][1]
        lines.append(f"| {corner} | {quiet[0]:.1f} | {loud[0]:.1f} | {quiet[1]:.1f} |")
    return "\n".join(lines) + "\n"


def integration_tables(capacitance, inject, vref, supply, settle, area):
    lines = ["## Input capacitance, 0.1 to 0.7 V", "",
             "| Corner | node | 100 kHz (fF) | 10 MHz (fF) |", "|---|---|---|---|"]
    for corner, curves in capacitance.items():
        for probe, node in CAP_PROBES.items():
            spans = [capacitance_span(curves, probe, frequency) for frequency in (1e5, 1e7)]
            lines.append(f"| {corner} | {node} | " + " | ".join(f"{low:.4g} to {high:.4g}" for low, high in spans) + " |")
    lines += ["", "## Charge from a channel that opens, and droop with every channel off", "",
              "| Corner | level (V) | step on mx (mV) | charge (fC) | droop (mV/us) |", "|---|---|---|---|---|"]
    for corner, levels in inject.items():
        for level, (step, charge, droop) in sorted(levels.items()):
            lines.append(f"| {corner} | {level} | {step:.2f} | {charge:.2f} | {droop:.4f} |")
    lines += ["", "## Calibration against vref", "",
              "| Corner | vref (V) | cal_done (us) | offset after calibration (mV) | error at 0.1 V (uV) | "
              "at 0.4 V (uV) | at 0.7 V (uV) | worst (mV) |", "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for level in REFERENCE_LEVELS:
            figures = vref[corner][level]
            lines.append(f"| {corner} | {level} | {figures['done_us']:.4g} | {figures['offset_mv']:.4f} | "
                         f"{figures['error_low_uv']:.1f} | {figures['error_mid_uv']:.1f} | "
                         f"{figures['error_high_uv']:.1f} | {figures['error_mv']:.4f} |")
    lines += ["", "## Charge into vref, 0.4 V", "",
              "| Corner | power-up to cal (fC) | cycle where cal rises (fC) | largest search cycle (fC) | at cycle | "
              "mean in search (nA) | follower (pA) |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = vref[corner]["0.4"]
        lines.append(f"| {corner} | {figures['powerup_fc']:.0f} | {figures['cal_fc']:.1f} | "
                     f"{figures['search_max_fc']:.1f} | {figures['search_max_cycle']} | {figures['search_na']:.3g} | "
                     f"{figures['follower_pa']:.3g} |")
    lines += ["", "## Supply current", "",
              "| Corner | follower at 0.7 V (uA) | follower at 0.1 V (uA) | scanning (uA) | scan error (mV) |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = settle[corner][3]
        lines.append(f"| {corner} | {figures['idd_high_ua']:.1f} | {figures['idd_low_ua']:.1f} | "
                     f"{supply[corner]['idd_ua']:.1f} | {supply[corner]['error_mv']:.4f} |")
    lines += ["", "## Area", "", area.rstrip()]
    return "\n".join(lines) + "\n"


def tables(rmax, gmin_check, xtalk, settle, cal, topology, model):
    lines = ["## Largest source resistance, gmin 1e-15", "",
             "| Process | vdd (V) | " + " | ".join(f"{temp:g} C" for temp in TEMPERATURES) + " | limiting end at 105 C |",
             "|---|---|" + "---|" * (len(TEMPERATURES) + 1)]
    for process in PROCESSES:
        for vdd in SUPPLIES:
            cells = []
            for temp in TEMPERATURES:
                (value, bound, _), _, gmin = rmax[(process, temp, vdd)]
                if gmin != 1e-15:
                    raise ValueError(f"run at {process} {temp} {vdd} has gmin {gmin}")
                cells.append(resistance_text(value, bound))
            level = rmax[(process, 105.0, vdd)][0][2]
            lines.append(f"| {process} | {vdd:g} | " + " | ".join(cells) + f" | {level} V |")
    lines += ["", "## gmin check at 25 C", "", "| Process | vdd (V) | Rmax at 1e-15 | Rmax at 1e-16 | difference |", "|---|---|---|---|---|"]
    for process in PROCESSES:
        for vdd in SUPPLIES:
            (first, first_bound, _), _, _ = rmax[(process, 25.0, vdd)]
            (second, second_bound, _), _, gmin = gmin_check[(process, 25.0, vdd)]
            if gmin != 1e-16:
                raise ValueError(f"gmin check at {process} {vdd} ran at gmin {gmin}")
            lines.append(f"| {process} | {vdd:g} | {resistance_text(first, first_bound)} | "
                         f"{resistance_text(second, second_bound)} | {100 * (second / first - 1):+.3f} % |")
    lines += ["", "## Crosstalk", "", "| Corner | array ground | level (V) | 10 MHz (dB) | 100 MHz (dB) | "
              "highest (dB) | at (Hz) | spread over aggressors (dB) |", "|---|---|---|---|---|---|---|---|"]
    for name, levels in xtalk.items():
        corner, ground = name, "ideal"
        if "_rsubstrate_" in name:
            corner, resistance = setting_of(name, "rsubstrate")
            ground = resistance_text(spice_number(resistance))
        for level, (curve, spread) in sorted(levels.items()):
            frequency, highest = max(curve, key=lambda point: point[1])
            lines.append(f"| {corner} | {ground} | {level} | {value_at(curve, 1e7):.1f} | "
                         f"{value_at(curve, 1e8):.1f} | {highest:.1f} | {frequency:.3g} | {spread:.3f} |")
    lines += ["", "## Settling and latency from the clock edge", "",
              "| Corner | rise (us) | fall (us) | turn-on, rise (ns) | turn-on, fall (ns) |", "|---|---|---|---|---|"]
    for corner, (_, _, _, figures) in settle.items():
        lines.append(f"| {corner} | {figures['rise_us']:.3g} | {figures['fall_us']:.3g} | "
                     f"{figures['turnon_rise_ns']:.1f} | {figures['turnon_fall_ns']:.1f} |")
    samples, figures, _ = cal
    lines += ["", "## Calibration at tt, nominal devices", "",
              f"cal_done after {figures['done_us']:.4g} us, offset before trim {figures['offset_before_mv']:.4g} mV, "
              f"after {figures['offset_mv']:.4g} mV, final code {samples[-1][1]}."]
    codes = []
    for cycle, code, cal_level, done in samples:
        if not codes or codes[-1][1:] != (code, cal_level, done):
            codes.append((cycle, code, cal_level, done))
    lines += ["", "| Cycle | code | cal | cal_done |", "|---|---|---|---|"]
    lines += [f"| {cycle} | {code} | {cal_level} | {done} |" for cycle, code, cal_level, done in codes]
    temps, shift, found = topology
    lines += ["", "## T channel against a single switch, tt, 10 kohm", "",
              "| Temperature (C) | T channel (uV) | single switch (uV) |", "|---|---|---|"]
    for index, temp in enumerate(temps):
        if temp in (-30, 0, 25, 50, 75, 85, 95, 105, 115, 125):
            lines.append(f"| {temp:g} | {shift['tee'][index]:.4g} | {shift['single'][index]:.4g} |")
    lines += ["", "Crossings: " + (", ".join(f"{temp:.1f} C" for temp in found) if found else "none") + "."]
    lines += ["", "## Model output error, 0.1 to 0.7 V, channel 0 on 10 kohm", "",
              "| Corner | code | lowest (uV) | highest (uV) | largest magnitude (uV) |", "|---|---|---|---|---|"]
    for corner, (code, points) in model.items():
        errors = [error * 1e6 for _, error in points]
        lines.append(f"| {corner} | {code} | {min(errors):.1f} | {max(errors):.1f} | "
                     f"{max(abs(error) for error in errors):.1f} |")
    return "\n".join(lines) + "\n"


# PLOTS
def plots(rmax, xtalk, substrate, settle, cal, topology, model):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update(STYLE)

    figure, axes = plt.subplots(figsize=(10, 6))
    for colour, process in zip(COLOURS, PROCESSES):
        for style, vdd in zip(("-", "--"), SUPPLIES):
            values = [rmax[(process, temp, vdd)][0][0] for temp in TEMPERATURES]
            axes.semilogy(TEMPERATURES, values, style, color=colour, marker="o", markersize=3, label=f"{process}, {vdd:g} V")
    axes.axhline(10e3, color="black", linewidth=0.8, linestyle=":")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Largest source resistance (ohm)")
    axes.set_title("Rmax for 73 uV leakage shift, worse end of 0.1 and 0.7 V, gmin 1e-15")
    axes.legend(ncol=2)
    save(figure, "datasheet-rmax.png")

    figure, axes = plt.subplots(figsize=(10, 6))
    runs = {**xtalk, **substrate}
    names = {setting_of(name, "rsubstrate"): name for name in substrate}
    grounds = [("-", "ideal ground", {corner: corner for corner in CORNERS})]
    for style, resistance in zip(("--", ":"), reversed(SUBSTRATE_RESISTANCES)):
        grounds.append((style, resistance_text(spice_number(resistance)),
                        {corner: names[(corner, resistance)] for corner in CORNERS}))
    for style, ground, chosen in grounds:
        for colour, corner in zip(COLOURS, CORNERS):
            curve = worst_curve([curve for curve, _ in runs[chosen[corner]].values()])
            axes.semilogx([point for point, _ in curve], [value for _, value in curve], style, color=colour,
                          label=f"{corner}, {ground}")
    axes.axhline(-80, color="black", linewidth=0.8)
    axes.axvline(10e6, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-220, -60)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Crosstalk to out (dB)")
    axes.set_title("Worst of 7 aggressors from 50 ohm, selected channel at 0.1, 0.4 or 0.7 V on 10 kohm")
    axes.legend(ncol=3, loc="lower right")
    save(figure, "datasheet-xtalk.png")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(10, 8), sharex=True)
    for colour, (corner, (wave, first, second, figures)) in zip(COLOURS, settle.items()):
        for style, edge, final, label in (("-", first, figures["final_b_v"], "rise"),
                                          ("--", second, figures["final_a_v"], "fall")):
            window = [(time - edge, value) for time, value in wave if edge - 0.2e-6 <= time <= edge + 1.5e-6]
            times = [time * 1e6 for time, _ in window]
            if label == "rise":
                upper.plot(times, [value for _, value in window], style, color=colour, label=corner)
            errors = [max(abs(value - final) * 1e6, 0.1) for _, value in window]
            lower.semilogy(times, errors, style, color=colour, label=f"{corner}, {label}")
    lower.axhline(SETTLE_BAND_UV, color="black", linewidth=0.8)
    upper.set_ylabel("out (V)")
    upper.set_title("0.1 to 0.7 V channel change from 10 kohm into 2 pF")
    upper.legend()
    lower.set_ylim(1, 1e6)
    lower.set_ylabel("|out - final| (uV)")
    lower.set_xlabel("Time from the clock edge (us)")
    lower.legend(ncol=3)
    save(figure, "datasheet-settle.png")

    samples, figures, _ = cal
    cycles = [cycle for cycle, _, _, _ in samples]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(10, 7), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.step(cycles, [code for _, code, _, _ in samples], where="post", color=COLOURS[0])
    upper.set_ylabel("Trim code")
    upper.set_ylim(-2, 66)
    upper.set_title(f"Calibration at tt, nominal devices: offset {figures['offset_before_mv']:.3g} mV before trim, "
                    f"{figures['offset_mv']:.3g} mV after")
    lower.step(cycles, [1.5 + level for _, _, level, _ in samples], where="post", color=COLOURS[1])
    lower.step(cycles, [done for _, _, _, done in samples], where="post", color=COLOURS[2])
    lower.set_yticks([0.5, 2.0], ["cal_done", "cal"])
    lower.set_ylim(-0.3, 2.8)
    lower.set_xlabel("Clock cycle after reset release (1 MHz)")
    save(figure, "datasheet-cal.png")

    temps, shift, found = topology
    figure, axes = plt.subplots(figsize=(10, 6))
    axes.semilogy(temps, shift["tee"], color=COLOURS[0], label="T channel (extracted array)")
    axes.semilogy(temps, shift["single"], color=COLOURS[1], label="single series switch (schematic)")
    for temp in found:
        axes.axvline(temp, color="grey", linewidth=0.6, linestyle=":")
    axes.axhline(HALF_LSB_UV, color="black", linewidth=0.8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Shift on 10 kohm, worse end (uV)")
    axes.set_title("Switches alone at tt, 1.8 V, gmin 1e-15")
    axes.legend()
    save(figure, "datasheet-topology.png")

    figure, axes = plt.subplots(figsize=(10, 5.6))
    for colour, (corner, (code, points)) in zip(COLOURS, model.items()):
        axes.plot([vin for vin, _ in points], [error * 1e6 for _, error in points], color=colour,
                  label=f"{corner}, code {code}")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("Input (V)")
    axes.set_ylabel("out - input (uV)")
    axes.set_title("Real-number model after its own calibration, 10 kohm source, nominal devices")
    axes.legend()
    save(figure, "datasheet-model.png")


def noise_plot(noise):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update(STYLE)
    figure, axes = plt.subplots(figsize=(10, 6))
    for colour, corner in zip(COLOURS, BUFFER_CORNERS):
        for style, source in (("-", 0), ("--", 1)):
            total, _, spectrum = noise[corner][source]
            label = f"{corner}, {'with' if source else 'without'} source noise, {total:.0f} uV rms"
            axes.loglog([point for point, _ in spectrum], [value * 1e9 for _, value in spectrum], style,
                        color=colour, label=label)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density at out (nV/rtHz)")
    axes.set_title("Buffer as a follower, channel at 0.4 V on 10 kohm, 2 pF at out, code 32")
    axes.legend()
    save(figure, "datasheet-noise.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    print(f"datasheet: wrote {DOC / name} ({(DOC / name).stat().st_size // 1024} kB)")


def main(arguments):
    if arguments not in ([], ["--draw"]):
        sys.exit("usage: datasheet.py [--draw]  (--draw: tables and plots from the runs in build/datasheet)")
    if not arguments:
        for name in SWEEPS:
            run_sweep(name)
    folders = {name: run_folders(name) for name in SWEEPS}
    rmax = collect_rmax(folders["rsource"])
    gmin_check = collect_rmax(folders["rsource_gmin"])
    expected = {(process, temp, vdd) for process in PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES}
    if set(rmax) != expected:
        raise ValueError(f"source resistance runs missing: {sorted(expected - set(rmax))}")
    if set(gmin_check) != {key for key in expected if key[1] == 25.0}:
        raise ValueError("gmin check runs missing")
    xtalk = collect_xtalk(folders["xtalk"])
    substrate = collect_xtalk(folders["xtalk_substrate"])
    settle = collect_settle(folders["settle"])
    cal = collect_cal(folders["cal"])
    topology = collect_topology(folders["topology"])
    model = collect_model(folders["model"])
    noise = collect_noise(folders["noise"])
    buffer = collect_buffer(folders["buffer"])
    capacitance = collect_capacitance(folders["capacitance"])
    inject = collect_inject(folders["inject"])
    vref = collect_vref(folders["vref"])
    supply = collect_supply(folders["supply"])
    text = (tables(rmax, gmin_check, {**xtalk, **substrate}, settle, cal, topology, model) + "\n"
            + buffer_tables(noise, buffer) + "\n"
            + integration_tables(capacitance, inject, vref, supply, settle, area_table()))
    (OUT / "tables.md").write_text(text)
    sys.stdout.write(text)
    plots(rmax, xtalk, substrate, settle, cal, topology, model)
    noise_plot(noise)


if __name__ == "__main__":
    main(sys.argv[1:])
