#!/usr/bin/env python3
"""Fits the real-number model's parameters to the blocks' transistor simulations at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_CHARGE = 8.617333e-5

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}

# the pairs behind a series rppd: model name, cell, forward-model areas in pad_core
PAIRS = [
    ("secondary", "secondary", "area_secondary_up_fwd", "area_secondary_down_fwd"),
    ("sense", "sense_tap", "area_sense_up_fwd", "area_sense_down_fwd"),
    ("force", "force_tap", "area_force_up_fwd", "area_force_down_fwd"),
]
METAL = ["r_pad_up", "r_up_rail", "r_pad_down", "r_down_rail", "r_clamp_vdd", "r_clamp_vss",
         "r_rail_vdd", "r_rail_vss"]
CAPACITANCE_BIASES = [-3.6, -3.0, -2.4, -1.8, -1.2, -0.9, -0.6, -0.3, 0.0, 0.15, 0.3]
CLAMP_LEVELS = ([round(0.3 + 0.05 * step, 3) for step in range(19)]
                + [1.25 + 0.25 * step for step in range(16)])
GATE_LAG_LEVELS = [1.5, 2.0, 2.5, 3.0, 3.5]
DRIVE_LEVELS = [round(0.3 + 0.05 * step, 3) for step in range(15)]
# the rail that each on-current clamp is first stepped to, so that its drivers have switched
# before the rail comes down to its level
DRIVEN_FROM = 1.5
TIMER_LEVELS = [2.0, 3.3]
SWITCH_MARGIN = 0.2
SWITCH_KNOT_STEP = 0.1


class FitError(Exception):
    pass


# netlist and figure reading

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise FitError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def read_params(path):
    """Every .param name=value of a generated include, as numbers."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            values[name.lower()] = spice_number(value)
    if not values:
        raise FitError(f"{path}: no .param lines")
    return values


def require(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{source}: missing {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_tester(path):
    """The tester's element values and relay law from its subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    values = {}
    for name in ("cesd", "resd", "cs", "ls", "ct"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)
        if not match:
            raise FitError(f"{path}: no {name} element")
        values[name] = spice_number(match.group(1))
    match = re.search(r"pow\(\s*10\s*,\s*([-+]?[\d.]+)\s*\+\s*([\d.]+)\s*\*\s*min\(\s*max\(\s*"
                      r"time\s*/\s*(\S+?)\s*,", text, re.I)
    if not match:
        raise FitError(f"{path}: relay law not recognised")
    values["open_exponent"] = float(match.group(1))
    values["span_exponent"] = float(match.group(2))
    values["edge"] = spice_number(match.group(3))
    return values


def read_wire_loads(path):
    """The top's estimated wire loads on AOUT, SENSE, FORCE and each INT."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    loads = {}
    for name, value in re.findall(r"^cwire_(\w+)\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I):
        loads[name.lower()] = spice_number(value)
    ints = {value for name, value in loads.items() if re.fullmatch(r"int\d", name)}
    if len(ints) != 1 or not {"aout", "sense", "force"} <= set(loads):
        raise FitError(f"{path}: wire loads on aout, sense, force and int0 to int3 not found")
    return {"aout": loads["aout"], "sense": loads["sense"], "force": loads["force"],
            "int": ints.pop()}


def read_sweep(path):
    """A wrdata file: the sweep and each saved vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 5 or data.shape[1] < 2 or data.shape[1] % 2:
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not finite")
    return data[:, 0], [data[:, column] for column in range(1, data.shape[1], 2)]


def read_figures(text, names, source):
    """name = number lines of an ngspice log; every name must be there once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise FitError(f"{source}: {name} printed {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError as error:
            raise FitError(f"{source}: {name} = {found[0]!r}") from error
        if not math.isfinite(figures[name]):
            raise FitError(f"{source}: {name} is not finite")
    return figures


def read_rows(text, tag, width, source):
    """Lines 'tag x y ...' echoed by a control loop, as an array of floats."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise FitError(f"{source}: garbled line {line!r}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise FitError(f"{source}: garbled line {line!r}") from error
    if not rows:
        raise FitError(f"{source}: no {tag} lines")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise FitError(f"{source}: {tag} values that are not finite")
    return rows


# fits

def fit_exponential(current, voltage, low=1e-6, high=1.6, points=60):
    """V = n VT ln(I / IS) + RS I on log-spaced currents; returns IS, n VT, RS, worst error in V."""
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    usable = (current > 0) & np.isfinite(current) & np.isfinite(voltage)
    current, voltage = current[usable], voltage[usable]
    if current.size < 10:
        raise FitError("fewer than 10 forward points")
    order = np.argsort(current)
    current, voltage = current[order], voltage[order]
    if np.any(np.diff(voltage) < -1e-9):
        raise FitError("forward voltage falls with current")
    top = min(high, current[-1])
    if top < 100 * low:
        raise FitError(f"forward current reaches only {top:.3g} A")
    targets = np.logspace(math.log10(low), math.log10(top), points)
    sampled = np.interp(np.log(targets), np.log(current), voltage)
    design = np.column_stack([np.log(targets), np.ones_like(targets), targets])
    (slope, offset, resistance), *_ = np.linalg.lstsq(design, sampled, rcond=None)
    if slope <= 0 or resistance < 0:
        raise FitError(f"unphysical junction fit: slope {slope:.3g} V, RS {resistance:.3g} ohm")
    worst = float(np.max(np.abs(design @ [slope, offset, resistance] - sampled)))
    return math.exp(-offset / slope), float(slope), float(resistance), worst


def fit_line(x, y):
    """Least-squares line; returns slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) == 0:
        raise FitError("a line needs two distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def fit_table(x, y, start, step, count):
    """Values at evenly spaced knots for linear interpolation, and the worst error of that
    interpolation against every point."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    knots = start + step * np.arange(count)
    if x.size < 2 or knots[0] < x.min() - 1e-9 or knots[-1] > x.max() + 1e-9:
        raise FitError(f"table from {knots[0]:.3g} to {knots[-1]:.3g} outside the data")
    values = np.interp(knots, x, y)
    worst = float(np.max(np.abs(np.interp(x, knots, values) - y)))
    return [float(value) for value in values], worst


# The grid starts at VJ = 0.3 V, and the model continues C linearly above half VJ, so the
# fit takes points up to 0.15 V forward.
DEPLETION_FORWARD_LIMIT = 0.15


def depletion(v, c0, cj, vj, m):
    return c0 + cj * (1.0 - np.asarray(v) / vj) ** (-m)


def fit_depletion(v, c):
    """C(V) = C0 + CJ (1 - V / VJ)^-M over reverse and slight forward bias; returns C0, CJ, VJ,
    M and the worst relative error. VJ and M on a grid, C0 and CJ by least squares."""
    v = np.asarray(v, dtype=float)
    c = np.asarray(c, dtype=float)
    keep = v <= DEPLETION_FORWARD_LIMIT
    v, c = v[keep], c[keep]
    if v.size < 5 or np.any(c <= 0):
        raise FitError("capacitance needs five positive points")
    best = None
    for vj in np.linspace(0.3, 1.5, 61):
        for m in np.linspace(0.02, 0.98, 49):
            shape = (1.0 - v / vj) ** (-m)
            design = np.column_stack([np.ones_like(v), shape]) / c[:, None]
            (c0, cj), *_ = np.linalg.lstsq(design, np.ones_like(v), rcond=None)
            if cj < 0 or c0 < 0:
                continue
            error = float(np.max(np.abs(depletion(v, c0, cj, vj, m) / c - 1)))
            if best is None or error < best[0]:
                best = (error, float(c0), float(cj), float(vj), float(m))
    if best is None:
        raise FitError("no depletion fit with positive terms")
    error, c0, cj, vj, m = best
    return c0, cj, vj, m, error


def clamp_overdrive(gate, vth, smooth):
    gate = np.asarray(gate, dtype=float)
    return smooth * (np.logaddexp(0, (gate - vth) / smooth) - np.logaddexp(0, -vth / smooth))


def clamp_current(gate, k, vth, smooth, theta):
    x = clamp_overdrive(gate, vth, smooth)
    return k * x * x / (1 + theta * x)


def fit_clamp(voltage, current, floor=1e-6):
    """On-current with gate and drain at the rail, I = K x^2 / (1 + THETA x), x the smoothed
    overdrive. VTH and SMOOTH on two grids, K and THETA by least squares, both weighing each
    point's relative current error by the rail's change for it (1 / dlnI/dV), so that the fit
    minimises the error in rail voltage at a given current. Returns K, VTH, SMOOTH, THETA and
    the worst rail voltage error."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = current > floor
    if keep.sum() < 6:
        raise FitError(f"{keep.sum()} clamp points above {floor} A")
    voltage, current = voltage[keep], current[keep]
    if np.any(np.diff(voltage) <= 0) or np.any(np.diff(current) <= 0):
        raise FitError("clamp current does not rise with the rail")
    volts_per_share = 1.0 / np.gradient(np.log(current), voltage)

    def search(vths, smooths):
        best = None
        for vth in vths:
            for smooth in smooths:
                x = clamp_overdrive(voltage, vth, smooth)
                weight = volts_per_share / current
                design = np.column_stack([x * x, -x * current]) * weight[:, None]
                (k, theta), *_ = np.linalg.lstsq(design, volts_per_share, rcond=None)
                if k <= 0 or theta < 0:
                    continue
                error = float(np.max(np.abs(clamp_current(voltage, k, vth, smooth, theta)
                                            / current - 1) * volts_per_share))
                if best is None or error < best[0]:
                    best = (error, float(k), float(vth), float(smooth), float(theta))
        return best

    best = search(np.linspace(0.2, 1.5, 66), np.linspace(0.02, 0.5, 49))
    if best is None:
        raise FitError("no clamp fit with positive terms")
    _, _, vth, smooth, _ = best
    fine = search(np.linspace(vth - 0.02, vth + 0.02, 21),
                  np.linspace(max(smooth - 0.01, 0.005), smooth + 0.01, 21))
    if fine is not None and fine[0] < best[0]:
        best = fine
    error, k, vth, smooth, theta = best
    return k, vth, smooth, theta, error


def drive_level(levels, gates, share=0.9):
    """The rail at which the clamp's drivers start to hold its gate at the rail, midway between
    the last level whose gate stays below share of it and the next, and the step between them."""
    levels = np.asarray(levels, dtype=float)
    gates = np.asarray(gates, dtype=float)
    driven = gates >= share * levels
    if not driven[-1]:
        raise FitError("the drivers never take the gate to the rail")
    if driven.all():
        raise FitError(f"the gate follows the rail already at {levels[0]:g} V; start lower")
    first = int(np.flatnonzero(~driven)[-1]) + 1
    if not driven[first:].all():
        raise FitError("the gate follows the rail only at some levels")
    return float((levels[first - 1] + levels[first]) / 2), float(levels[first] - levels[first - 1])


def first_order_lag(delay_to_half):
    """A first-order lag behind a step reaches half its final value after tau ln 2."""
    if delay_to_half <= 0:
        raise FitError(f"gate half-way {delay_to_half:.3g} s after the step")
    return delay_to_half / math.log(2.0)


def timer_tau(time_to_share, share):
    """RC charging reaches share of the step after tau ln(1 / (1 - share))."""
    if time_to_share <= 0 or not 0 < share < 1:
        raise FitError("timer crossing out of range")
    return time_to_share / math.log(1.0 / (1.0 - share))


# decks

def deck_head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}",
            f".include {ROOT / 'build/layout/pad_core_drawn.spice'}", ""]


def junction_deck(header, netlist, work, vdd, corner):
    lines = deck_head(f"model fit at {corner}: junctions, series resistors and switches",
                      header, netlist)
    lines += [
        "* primaries with their forward models, swept forward",
        "vup up 0 0",
        "xup up 0 diode_up",
        "dup up 0 esd_fwd_p area={area_up_fwd}",
        "vdown down 0 0",
        "xdown 0 down diode_down",
        "ddown down 0 esd_fwd_n area={area_down_fwd}",
        "",
        "* pairs: the inner node swept both ways with the pad tied to it, each rail through its",
        "* own source; then the series rppd with the inner node and rails at 0",
    ]
    for name, cell, up_area, down_area in PAIRS:
        lines += [
            f"v{name} {name} 0 0",
            f"v{name}_vdd {name}_vdd 0 0",
            f"v{name}_vss {name}_vss 0 0",
            f"x{name} {name} {name} {name}_vdd {name}_vss {cell}",
            f"d{name}_up {name} {name}_vdd esd_fwd_p area={{{up_area}}}",
            f"d{name}_down {name}_vss {name} esd_fwd_n area={{{down_area}}}",
            f"v{name}_series {name}_pad 0 0",
            f"x{name}_series {name}_pad 0 0 0 {cell}",
        ]
    lines += [
        "",
        "* switches on, 10 mV across, level swept",
        f"vswitch_vdd switch_vdd 0 {vdd}",
        "vchannel_in channel_in 0 0.2",
        "vchannel_drop channel_in channel_out 0.01",
        "xchannel channel_in channel_out switch_vdd 0 switch_vdd 0 switch_vdd 0 channel",
        "vtest_in test_in 0 0.2",
        "vtest_drop test_in test_out 0.01",
        "xtest test_in test_out switch_vdd switch_vdd switch_vdd 0 test_switch",
        "",
        "* capacitance at 1 MHz against bias",
        "vcup cup 0 dc 0 ac 1",
        "xcup cup 0 diode_up",
        "vcdown cdown 0 dc 0 ac 1",
        "xcdown cdown 0 diode_down",
    ]
    for name, cell, _, _ in PAIRS:
        lines += [
            f"vc{name} c{name} 0 dc 0 ac 1",
            f"vc{name}_vdd c{name}_vdd 0 dc 0",
            f"vc{name}_vss c{name}_vss 0 dc 0",
            f"xc{name} c{name} c{name} c{name}_vdd c{name}_vss {cell}",
        ]
    lines += [
        "vcclamp cclamp 0 dc 0 ac 1",
        "xcclamp cclamp 0 rail_clamp",
        "",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "dc vup 0 3.5 0.005",
        f"wrdata {work}/up.txt -i(vup)",
        "dc vdown 0 3.5 0.005",
        f"wrdata {work}/down.txt -i(vdown)",
    ]
    for name, _, _, _ in PAIRS:
        lines += [
            f"dc v{name} -3.5 3.5 0.005",
            f"wrdata {work}/{name}.txt i(v{name}_vdd) i(v{name}_vss)",
            f"dc v{name}_series -1 1 0.05",
            f"wrdata {work}/{name}_series.txt -i(v{name}_series)",
        ]
    lines += [
        f"dc vchannel_in {SWITCH_MARGIN} {vdd - SWITCH_MARGIN:.4f} 0.02",
        f"wrdata {work}/channel.txt i(vchannel_drop)",
        f"dc vtest_in {SWITCH_MARGIN} {vdd - SWITCH_MARGIN:.4f} 0.02",
        f"wrdata {work}/test_switch.txt i(vtest_drop)",
        "destroy all",
        "* forward bias b on every junction: pad above VDD, VSS above pad",
        "foreach bias " + " ".join(f"{bias:g}" for bias in CAPACITANCE_BIASES),
        "  let reverse = -1 * ($bias)",
        "  alter vcup dc = $bias",
        "  alter vcdown dc = $&reverse",
    ]
    for name, _, _, _ in PAIRS:
        lines += [f"  alter vc{name}_vdd dc = $&reverse", f"  alter vc{name}_vss dc = $bias"]
    readings = ["$&cup", "$&cdown"]
    lines += [
        "  ac lin 1 1meg 1meg",
        "  let cup = -imag(i(vcup)) / (2 * pi * 1e6)",
        "  let cdown = -imag(i(vcdown)) / (2 * pi * 1e6)",
    ]
    for name, _, _, _ in PAIRS:
        lines += [f"  let c{name}_up = imag(i(vc{name}_vdd)) / (2 * pi * 1e6)",
                  f"  let c{name}_down = imag(i(vc{name}_vss)) / (2 * pi * 1e6)"]
        readings += [f"$&c{name}_up", f"$&c{name}_down"]
    lines += [f'  echo "junction_c $bias {" ".join(readings)}"', "  destroy all", "end"]
    levels = np.round(np.linspace(0.0, vdd, 7), 4)
    lines += [
        "* clamp between its rails, off in DC, from 0 to VDD",
        "foreach level " + " ".join(f"{level:g}" for level in levels),
        "  alter vcclamp dc = $level",
        "  ac lin 1 1meg 1meg",
        "  let cclamp = -imag(i(vcclamp)) / (2 * pi * 1e6)",
        '  echo "clamp_c $level $&cclamp"',
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clamp_deck(header, netlist, corner):
    lines = deck_head(f"model fit at {corner}: clamp current and gate lag after a rail step",
                      header, netlist)
    lines.append("* on-current: each rail stepped to at least DRIVEN_FROM, then down to its level")
    for index, level in enumerate(CLAMP_LEVELS):
        start = max(level, DRIVEN_FROM)
        lines += [f"v{index} rail{index} 0 pwl(0 0 10n 0 10.1n {start:g} 50n {start:g} 60n {level:g})",
                  f"x{index} rail{index} 0 rail_clamp"]
    lines.append("* drivers: each rail stepped straight to its level")
    for index, level in enumerate(DRIVE_LEVELS):
        lines += [f"vstep{index} step{index} 0 pwl(0 0 10n 0 10.1n {level:g})",
                  f"xstep{index} step{index} 0 rail_clamp"]
    lines += [".option method=gear", ".control", "set num_threads=1",
              "tran 0.05n 200n 0 0.1n"]
    for index, level in enumerate(CLAMP_LEVELS):
        lines.append(f"meas tran clamp_current_{index} find i(v{index}) at=150n")
        lines.append(f"meas tran clamp_gate_{index} find v(x{index}.gate) at=150n")
        if level in GATE_LAG_LEVELS:
            lines.append(f"meas tran gate_half_{index} when v(x{index}.gate)={level / 2:g} rise=1")
    for index, level in enumerate(DRIVE_LEVELS):
        lines.append(f"meas tran step_gate_{index} find v(xstep{index}.gate) at=150n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def timer_deck(header, netlist, corner):
    lines = deck_head(f"model fit at {corner}: clamp timer after a rail step", header, netlist)
    for index, level in enumerate(TIMER_LEVELS):
        lines += [f"v{index} rail{index} 0 pwl(0 0 10n 0 10.1n {level:g})",
                  f"x{index} rail{index} 0 rail_clamp"]
    lines += [".option method=gear", ".control", "set num_threads=1",
              "save " + " ".join(f"v(x{index}.gate) v(x{index}.timer)"
                                 for index in range(len(TIMER_LEVELS))),
              "tran 10n 20u 0 20n"]
    for index, level in enumerate(TIMER_LEVELS):
        lines += [
            f"meas tran timer_share_{index} when v(x{index}.timer)={0.4 * level:g} rise=1",
            f"meas tran gate_fall_{index} when v(x{index}.gate)={level / 2:g} fall=last",
            f"meas tran timer_at_fall_{index} find v(x{index}.timer) "
            f"when v(x{index}.gate)={level / 2:g} fall=last",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, path):
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(path)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=path.parent).returncode
    output = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|failed!", output, re.M | re.I):
        tail = "\n".join(output.splitlines()[-15:])
        raise FitError(f"ngspice failed on {path} (exit {status}):\n{tail}")
    return output


# the corner's fit

EDGE_TIME = 10.05e-9


def fit_corner(header, netlist, work, corner, vdd, temp):
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    params = {"TEMP_C": temp}
    vt = BOLTZMANN_OVER_CHARGE * (temp + 273.15)

    drawn = read_params(ROOT / "build/layout/pad_core_drawn.spice")
    metal = require(drawn, METAL, "pad_core_drawn.spice")
    for name, value in metal.items():
        params[name.upper()] = value
    wiring = require(read_params(ROOT / "build/layout/pad_wiring.spice"), ["c_pad_wiring"],
                     "pad_wiring.spice")
    params["C_PAD_WIRING"] = wiring["c_pad_wiring"]
    loads = read_wire_loads(ROOT / "cells/budpadguard.spice")
    for name in ("aout", "sense", "force", "int"):
        params[f"C_WIRE_{name.upper()}"] = loads[name]
    tester = read_tester(ROOT / "benches/hbm_tester.spice")
    for name in ("cesd", "resd", "cs", "ls", "ct", "edge", "open_exponent", "span_exponent"):
        params[f"TESTER_{name.upper()}"] = tester[name]

    junction_log = run_deck(junction_deck(header, netlist, work, vdd, corner),
                            work / "fit_junctions.sp")
    clamp_log = run_deck(clamp_deck(header, netlist, corner), work / "fit_clamp.sp")
    timer_log = run_deck(timer_deck(header, netlist, corner), work / "fit_timer.sp")

    # forward conduction
    junctions = {}
    for name in ("up", "down"):
        sweep, (current,) = read_sweep(work / f"{name}.txt")
        junctions[name] = (current, sweep)
    for name, _, _, _ in PAIRS:
        sweep, (vdd_current, vss_current) = read_sweep(work / f"{name}.txt")
        forward = sweep > 0
        junctions[f"{name}_up"] = (vdd_current[forward], sweep[forward])
        reverse = sweep < 0
        junctions[f"{name}_down"] = (-vss_current[reverse], -sweep[reverse])
    worst_forward = 0.0
    for name, (current, voltage) in junctions.items():
        saturation, slope, resistance, worst = fit_exponential(current, voltage)
        key = name.upper()
        params[f"{key}_IS"] = saturation
        params[f"{key}_N"] = slope / vt
        params[f"{key}_RS"] = resistance
        worst_forward = max(worst_forward, worst)
        figures[f"{name}_rs_ohm"] = resistance
    figures["junction_fit_error_mv"] = 1e3 * worst_forward

    # series rppd
    for name, _, _, _ in PAIRS:
        sweep, (current,) = read_sweep(work / f"{name}_series.txt")
        slope, _ = fit_line(sweep, current)
        if slope <= 0:
            raise FitError(f"{name} series resistor conducts backwards")
        params[f"R_{'SECONDARY' if name == 'secondary' else name.upper()}"] = 1.0 / slope
        figures[f"{name}_series_ohm"] = 1.0 / slope

    # switches
    count = int(math.floor((vdd - 2 * SWITCH_MARGIN) / SWITCH_KNOT_STEP + 1e-6)) + 1
    tables = {}
    worst_switch = 0.0
    for name in ("channel", "test_switch"):
        level, (current,) = read_sweep(work / f"{name}.txt")
        if np.any(current == 0):
            raise FitError(f"{name} carries no current somewhere in its sweep")
        resistance = 0.01 / np.abs(current)
        tables[name], worst = fit_table(level, resistance, SWITCH_MARGIN, SWITCH_KNOT_STEP, count)
        worst_switch = max(worst_switch, worst)
        figures[f"{name}_rmax_ohm"] = float(np.max(resistance))
    params["SWITCH_LEVEL_LOW"] = SWITCH_MARGIN
    params["SWITCH_LEVEL_STEP"] = SWITCH_KNOT_STEP
    figures["switch_fit_error_ohm"] = worst_switch

    # depletion capacitance
    rows = read_rows(junction_log, "junction_c", 3 + 2 * len(PAIRS), "fit_junctions.log")
    names = ["up", "down"] + [f"{name}_{side}" for name, _, _, _ in PAIRS
                              for side in ("up", "down")]
    worst_capacitance = 0.0
    for column, name in enumerate(names, start=1):
        c0, cj, vj, m, error = fit_depletion(rows[:, 0], rows[:, column])
        key = name.upper()
        params.update({f"{key}_C0": c0, f"{key}_CJ": cj, f"{key}_VJ": vj, f"{key}_M": m})
        worst_capacitance = max(worst_capacitance, error)
    figures["capacitance_fit_error_pct"] = 100 * worst_capacitance
    clamp_rows = read_rows(junction_log, "clamp_c", 2, "fit_junctions.log")
    params["CLAMP_C"] = float(np.mean(clamp_rows[:, 1]))
    figures["clamp_c_pf"] = 1e12 * params["CLAMP_C"]

    # clamp on-current, drivers and gate lag
    count = len(CLAMP_LEVELS)
    names = [f"clamp_current_{index}" for index in range(count)]
    names += [f"clamp_gate_{index}" for index in range(count)]
    names += [f"gate_half_{index}" for index, level in enumerate(CLAMP_LEVELS)
              if level in GATE_LAG_LEVELS]
    names += [f"step_gate_{index}" for index in range(len(DRIVE_LEVELS))]
    clamp = read_figures(clamp_log, names, "fit_clamp.log")
    on_current = -np.array([clamp[f"clamp_current_{index}"] for index in range(count)])
    gate = np.array([clamp[f"clamp_gate_{index}"] for index in range(count)])
    if np.any(gate < 0.9 * np.array(CLAMP_LEVELS)):
        raise FitError("a clamp's gate fell behind its rail after the drivers had switched")
    k, vth, smooth, theta, error = fit_clamp(CLAMP_LEVELS, on_current)
    drive, drive_width = drive_level(
        DRIVE_LEVELS, [clamp[f"step_gate_{index}"] for index in range(len(DRIVE_LEVELS))])
    params.update({"CLAMP_K": k, "CLAMP_VTH": vth, "CLAMP_SMOOTH": smooth, "CLAMP_THETA": theta,
                   "CLAMP_DRIVE": drive, "CLAMP_DRIVE_WIDTH": drive_width})
    figures["clamp_fit_error_mv"] = 1e3 * error
    figures["clamp_drive_v"] = drive
    lags = [first_order_lag(clamp[f"gate_half_{index}"] - EDGE_TIME)
            for index, level in enumerate(CLAMP_LEVELS) if level in GATE_LAG_LEVELS]
    params["CLAMP_TAU_GATE"] = float(np.mean(lags))
    figures["gate_lag_ns"] = 1e9 * params["CLAMP_TAU_GATE"]

    # timer
    names = []
    for index in range(len(TIMER_LEVELS)):
        names += [f"timer_share_{index}", f"gate_fall_{index}", f"timer_at_fall_{index}"]
    timer = read_figures(timer_log, names, "fit_timer.log")
    taus = [timer_tau(timer[f"timer_share_{index}"] - EDGE_TIME, 0.4)
            for index in range(len(TIMER_LEVELS))]
    trips = [timer[f"timer_at_fall_{index}"] / level for index, level in enumerate(TIMER_LEVELS)]
    if not all(0 < trip < 1 for trip in trips):
        raise FitError(f"timer trips at {trips} of the rail")
    params["CLAMP_TAU_TIMER"] = float(np.mean(taus))
    params["CLAMP_TRIP"] = float(np.mean(trips))
    figures["timer_tau_us"] = 1e6 * params["CLAMP_TAU_TIMER"]
    figures["clamp_trip_share"] = params["CLAMP_TRIP"]
    figures["clamp_on_time_ns"] = 1e9 * (timer[f"gate_fall_{len(TIMER_LEVELS) - 1}"] - EDGE_TIME)
    return params, tables, figures


def write_params(params, tables, path, corner):
    lines = [f"// Generated by scripts/model_fit.py at corner {corner} from the blocks' transistor "
             "simulations and the generated layout figures; never edited",
             "`timescale 1ns / 1ps", "", "package budpadguard_params;"]
    for name in sorted(params):
        lines.append(f"  localparam real {name} = {params[name]:.9g};")
    for name in sorted(tables):
        values = tables[name]
        lines += ["", f"  localparam integer {name.upper()}_KNOTS = {len(values)};",
                  f"  function automatic real {name}_ohm(input int knot);", "    case (knot)"]
        lines += [f"      {index}: return {value:.6g};" for index, value in enumerate(values)]
        lines += [f"      default: return {values[-1]:.6g};", "    endcase", "  endfunction"]
    lines += ["", "endpackage", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set; run this as a signoff command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="parameter package (default build/model/CORNER/params.sv)")
    arguments = parser.parse_args(argv)
    try:
        corner = environment("SIGNOFF_CORNER")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        work = Path(environment("SIGNOFF_DIR")) / "fit"
        vdd = float(environment("SIGNOFF_VDD"))
        temp = float(environment("SIGNOFF_TEMP"))
        params, tables, figures = fit_corner(header, netlist, work, corner, vdd, temp)
        out = Path(arguments.out) if arguments.out else ROOT / "build/model" / corner / "params.sv"
        write_params(params, tables, out, corner)
    except FitError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_fit: parameters in {out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
