#!/usr/bin/env python3
"""Per-corner fit of the Gigrail model from block runs of the transistor netlists."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "layout"))
import ngspice  # noqa: E402
import pass_netlist  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
V_REF = 0.6
RESET_CODE = 16
BITS = 5

# error amplifier runs
TRANSFER = (0.2, 0.75, 2.5e-3)      # sense sweep; above about 0.8 V the start clamp's sense leg turns off
OFFSET_SPAN = 0.05                  # sense sweep either side of V_REF for each trim code
OFFSET_STEP = 2e-3
LINEAR = 10e-3                      # g_m1 from the slope within this distance of the crossing
SATURATED = 0.3                     # the sink limit is read this far below the crossing
GATE_MARGIN = 0.05                  # gate sweep beyond its no-load and full-load levels, for R_ea
SUPPLY_SPAN = 0.01                  # supply sweep either side of the corner's level, for g_dd
LOCAL = 0.0101                      # window of the local slopes at the no-load point

# pass device sweep and its fit window
PASS_VSG = (0.0, 0.8, 8e-3)
PASS_VSD = (0.05, 0.8, 0.05)
PASS_WINDOW = (5e-6, 12e-3)
FULL_LOAD = 5e-3

# AC runs of the passives and the gate node
AC_DECK = "dec 10 1k 100Meg"
CC_BAND = (1e4, 1e6)
RZ_BAND = (3e6, 3e7)
CO_BAND = (1e5, 1e6)
CG_BAND = (1e5, 1e6)
ROUNDING = 1e-15                    # a femtofarad, far below any capacitance that moves the fit


class FitError(RuntimeError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


# ---- Reading the runs ----

def read_table(path, columns):
    """The numbers of a wrdata file with its header line, as an array of the given width."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing run output {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError as error:
            raise FitError(f"{path.name} line {number}: not a number: {line.strip()}") from error
        if len(row) != columns:
            raise FitError(f"{path.name} line {number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if len(rows) < 3:
        raise FitError(f"{path.name} holds {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path.name} holds a value that is not finite")
    return table


def complex_response(table):
    """Frequency and complex value from a wrdata table of one complex vector."""
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def band(freq, values, limits):
    chosen = (freq >= limits[0]) & (freq <= limits[1])
    if chosen.sum() < 2:
        raise FitError(f"fewer than two points between {limits[0]:g} and {limits[1]:g} Hz")
    return freq[chosen], values[chosen]


def positive(name, value):
    if not math.isfinite(value) or value <= 0:
        raise FitError(f"fitted {name} is {value:.4g}, not a positive number")
    return float(value)


# ---- Pass device ----

def pass_current(params, v_sg, v_sd, u_t):
    """I_D(V_SG, V_SD) of the EKV form that model/gigrail.va evaluates."""
    n = params["n"]
    v_p = v_sg - params["v_t"] + params["sigma"] * v_sd
    source = np.logaddexp(0, v_p / (2 * n * u_t)) ** 2
    drain = np.logaddexp(0, (v_p - n * v_sd) / (2 * n * u_t)) ** 2
    return params["i_s"] * (source - drain) * (1 + params["lambda"] * np.sqrt(v_sd ** 2 + V_SMALL ** 2))


PASS_NAMES = ("i_s", "v_t", "n", "sigma", "lambda")
V_SMALL = 1e-3


def unpack(vector):
    return dict(zip(PASS_NAMES, [math.exp(vector[0]), *vector[1:]]))


def fit_pass(v_sg, v_sd, i_d, temp, iterations=300):
    """Least squares on log current over the window the regulator uses (Levenberg-Marquardt)."""
    u_t = thermal_voltage(temp)
    chosen = (i_d > PASS_WINDOW[0]) & (i_d < PASS_WINDOW[1])
    if chosen.sum() < 20:
        raise FitError(f"the pass device sweep has {chosen.sum()} points in its fit window")
    v_sg, v_sd, log_i = v_sg[chosen], v_sd[chosen], np.log(i_d[chosen])

    def residual(vector):
        with np.errstate(all="ignore"):
            return np.log(pass_current(unpack(vector), v_sg, v_sd, u_t)) - log_i

    vector = np.array([math.log(1e-3), 0.35, 1.3, 0.0, 0.1])
    damping = 1e-3
    error = residual(vector)
    for _ in range(iterations):
        jacobian = np.empty((error.size, vector.size))
        for k in range(vector.size):
            shifted = vector.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) - error) / 1e-6
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ error)
        trial = residual(vector + step)
        if np.all(np.isfinite(trial)) and np.sum(trial ** 2) < np.sum(error ** 2):
            vector, error = vector + step, trial
            damping = max(damping * 0.3, 1e-9)
        else:
            damping *= 10
    params = unpack(vector)
    rms = float(np.sqrt(np.mean(error ** 2)))
    if not math.isfinite(rms) or rms > 0.1:
        raise FitError(f"the pass device fit leaves {rms * 100:.1f} % rms error in current")
    params["pass_fit_rms"] = rms
    return params


def source_gate(params, i_d, v_sd, u_t):
    """V_SG at which the fitted device carries i_d, by bisection."""
    low, high = -0.5, 1.5
    for _ in range(80):
        middle = (low + high) / 2
        if pass_current(params, middle, v_sd, u_t) < i_d:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ---- Error amplifier and trim ----

def crossing(x, y):
    """The x of the first rise of y through zero, linearly interpolated."""
    above = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if above.size != 1:
        raise FitError(f"the amplifier's current crosses zero {above.size} times upward, expected once")
    k = above[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def fit_output_resistance(v_gate, i_gate, low, high):
    """R_ea from the slope of the gate current against the gate voltage between full load and no load."""
    chosen = (v_gate >= low - 1e-9) & (v_gate <= high + 1e-9)
    if chosen.sum() < 3:
        raise FitError("the gate sweep does not span the working levels")
    slope = np.polyfit(v_gate[chosen], i_gate[chosen], 1)[0]
    return positive("r_ea", -1 / slope)


def local_slope(x, y, centre):
    chosen = np.abs(x - centre) <= LOCAL
    if chosen.sum() < 3 or np.ptp(x[chosen]) <= 0:
        raise FitError(f"fewer than three sweep levels within {LOCAL * 1e3:.0f} mV of {centre:.4g} V")
    return float(np.polyfit(x[chosen], y[chosen], 1)[0])


def fit_supply(v_dd, i_supply, v_gate, i_gate, vdd, v_level):
    """g_dd, the amplifier's supply transconductance beyond its output conductance.

    With the gate and both inputs held, the current into the gate would rise with vdd exactly as
    it falls with the gate voltage if the amplifier's output followed vdd; g_dd is the rest, and it
    sets the supply rejection at low frequency. Both slopes are local to the gate level of the
    sweep, because M4's conductance bends within 50 mV near the edge of saturation (ff_hot, no load).
    g_dd changes sign between no load and full load (+0.28 and -0.25 uS at tt); the sweep is at
    full load, where the supply rejection has its tighter limit.
    """
    return local_slope(v_dd, i_supply, vdd) + local_slope(v_gate, i_gate, v_level)


def fit_amplifier(v_d, i_gate, bias):
    """g_m1, I_tail and the offset from the transfer of the amplifier with its gate held.

    bias is the current (vdd - V_G)/R_ea that the output resistance adds at the held gate.
    """
    current = i_gate - bias
    offset = crossing(v_d, current)
    near = np.abs(v_d - offset) <= LINEAR
    if near.sum() < 3:
        raise FitError("too few transfer points near the crossing for g_m1")
    g_m1 = positive("g_m1", np.polyfit(v_d[near], current[near], 1)[0])
    if v_d.min() > offset - SATURATED:
        raise FitError("the transfer does not reach the sink limit")
    # The sink side is the one a load step drives: the tanh passes through its far end.
    far = int(np.argmin(v_d))
    i_tail = tail_through(g_m1, v_d[far] - offset, current[far])
    source = float(current[v_d > offset].max())
    return {"g_m1": g_m1, "i_tail": i_tail, "offset_reset": offset, "i_source": source}


def tail_through(g_m1, v_d, current):
    """I_tail for which I_tail * tanh(g_m1 * v_d / I_tail) equals current, for v_d and current below zero."""
    if v_d >= 0 or current >= 0 or -current >= g_m1 * -v_d:
        raise FitError(f"no tail current puts the tanh through {current * 1e6:.3g} uA at {v_d * 1e3:.4g} mV")
    low, high = -current, -current * 100
    for _ in range(200):
        middle = (low + high) / 2
        if middle * math.tanh(g_m1 * -v_d / middle) < -current:
            low = middle
        else:
            high = middle
    return positive("i_tail", (low + high) / 2)


def fit_trim(offsets):
    """V_os at code 00000 and the five bit weights from the offsets of single-bit codes."""
    missing = [code for code in [0] + [1 << bit for bit in range(BITS)] if code not in offsets]
    if missing:
        raise FitError(f"no offset run for codes {missing}")
    v_os = offsets[0]
    weights = [offsets[1 << bit] - v_os for bit in range(BITS)]
    return v_os, weights


# ---- Passives and the gate node ----

def fit_comp(freq, y_gate, y_out, y_branch, i_bleed, v_out):
    """Cc and Rz from the branch between gate and out, Co and Rb from the out side.

    y_gate and y_out are the admittances of each side with the other held, y_branch the current
    into the held out for 1 V on the gate. What either side has beyond the branch is capacitance
    to ground: Co on out, and the wiring of the drawn leaf on the gate, returned apart for the
    gate node's total.
    """
    z = 1 / y_branch
    f, zc = band(freq, z, CC_BAND)
    c_c = positive("c_c", float(np.median(-1 / (2 * np.pi * f * zc.imag))))
    f, zr = band(freq, z, RZ_BAND)
    r_z = positive("r_z", float(np.median(zr.real)))
    r_b = positive("r_b", v_out / i_bleed)
    f, rest = band(freq, y_out - y_branch, CO_BAND)
    c_o = positive("c_o", float(np.median(rest.imag / (2 * np.pi * f))))
    c_gate = at_least_zero("the capacitor leaf's gate capacitance", *band(freq, y_gate - y_branch, CG_BAND))
    return {"c_c": c_c, "r_z": r_z, "c_o": c_o, "r_b": r_b}, c_gate


def at_least_zero(name, freq, admittance):
    """Capacitance to ground from an admittance that may hold none; rounding may leave it a hair below zero."""
    value = float(np.median(admittance.imag / (2 * np.pi * freq)))
    if not math.isfinite(value) or value < -ROUNDING:
        raise FitError(f"{name} is {value:.4g} F, below zero")
    return max(value, 0.0)


def capacitance(name, freq, admittance):
    f, y = band(freq, admittance, CG_BAND)
    return positive(name, float(np.median(y.imag / (2 * np.pi * f))))


def fit_gate(freq, bleed, middle, full, coupled, output):
    """Gate capacitance as charge over swing between no load and full load, its part to out, and out's own.

    bleed, middle and full are the gate node's admittances at its no-load level, halfway and at
    full load, with vdd and out held; coupled is the current into the held gate for 1 V on out,
    and output the admittance of out itself in that run. The pass device's gate capacitance nearly
    doubles over the load step, so the model takes the charge that the swing moves (Simpson's rule
    over the three levels), not one level's value. Out's capacitance beyond c_gd (the drain's
    junction and wiring) goes to Co.
    """
    levels = [capacitance(f"c_g at the {name} level", freq, y)
              for name, y in (("no-load", bleed), ("middle", middle), ("full-load", full))]
    c_g = (levels[0] + 4 * levels[1] + levels[2]) / 6
    c_gd = capacitance("c_gd", freq, coupled)
    if c_gd >= c_g:
        raise FitError(f"the gate's capacitance to out, {c_gd:.4g} F, is not below its total {c_g:.4g} F")
    c_out = capacitance("out's capacitance in the gate run", freq, output) - c_gd
    if c_out < -ROUNDING:
        raise FitError(f"out's capacitance in the gate run is {c_out + c_gd:.4g} F, below its part to the gate")
    return c_g, c_gd, levels, max(c_out, 0.0)


# ---- Block decks ----

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def sweep(limits):
    return f"{limits[0]:g} {limits[1]:g} {limits[2]:g}"


def pass_fingers(netlist):
    """The kinds of finger in gigrail_pass, each as a device line on its own out node, with its count.

    The extraction holds capacitance only, so the drawn device is its fingers in parallel with
    nothing between them, and its current is each kind of finger's current times its count. ngspice
    sweeps 240 separate fingers poorly (at ss_cold each point fell back on gmin and source stepping,
    and the sweep ran past 600 s), so the I-V runs one finger of each kind. Fingers differ only in
    orientation and in the end strips' larger areas, which gives four kinds.
    """
    try:
        devices, _ = pass_netlist.fingers(netlist)
    except pass_netlist.NetlistError as error:
        raise FitError(f"gigrail_pass: {error}") from error
    kinds = {}
    for fields in devices:
        kind = (fields[1], *fields[5:])
        kinds[kind] = kinds.get(kind, 0) + 1
    found = []
    for index, ((drain, *rest), count) in enumerate(kinds.items()):
        node = f"out{index}"
        terminals = f"{node} gate vdd vdd" if drain == "out" else f"vdd gate {node} vdd"
        found.append((f"XF{index} {terminals} {' '.join(rest)}", node, count))
    return found


def pass_deck(header, fingers, vdd):
    """The I-V sweep of one finger of each kind, each on an ammeter from out; id is the whole device's."""
    lines = [f"* gigrail model fit: pass device I-V, {sum(count for *_, count in fingers)} fingers",
             f".include {header}"]
    for index, (line, node, _) in enumerate(fingers):
        lines += [line, f"Vm{index} out {node} 0"]
    total = " + ".join(f"{count} * i(Vm{index})" for index, (*_, count) in enumerate(fingers))
    return "\n".join(lines + [
        f"Vdd vdd 0 {vdd}",
        "Vsg vdd gate 0",
        "Vsd vdd out 0.6",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc Vsg {sweep(PASS_VSG)} Vsd {sweep(PASS_VSD)}",
        f"let id = -({total})",
        "wrdata pass.txt id",
        ".endc",
        ".end",
    ]) + "\n"


def comp_deck(includes, v_gate):
    return "\n".join([
        "* gigrail model fit: compensation and output network",
        *[f".include {path}" for path in includes],
        "xcomp gate out 0 gigrail_comp",
        f"Vgate gate 0 dc {v_gate:.6f} ac 0",
        f"Vout out 0 dc {V_REF} ac 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "op",
        "let ibleed = -i(Vout)",
        "print ibleed",
        f"ac {AC_DECK}",
        "let y = -i(Vout)",
        "wrdata out_ac.txt y",
        "alter Vout ac = 0",
        "alter Vgate ac = 1",
        f"ac {AC_DECK}",
        "let y = -i(Vgate)",
        "wrdata gate_ac.txt y",
        "let y = i(Vout)",
        "wrdata branch_ac.txt y",
        ".endc",
        ".end",
    ]) + "\n"


def core_lines(includes, vdd, vdig, v_gate):
    lines = [
        *[f".include {path}" for path in includes],
        "xcore ref sense gate ib pd t4 t3 t2 t1 t0 vdd 0 gigrail_core",
        f"Vdd vdd 0 {vdd}",
        "Iib vdd ib 10u",
        "Rpd pd 0 1k",
        f"Vref ref 0 {V_REF}",
        f"Vsense sense 0 {V_REF}",
        f"Vgate gate 0 dc {v_gate:.6f} ac 1",
    ]
    return lines + [f"Vt{bit} t{bit} 0 {vdig * level:g}" for bit, level in enumerate(code_bits(RESET_CODE))]


def amplifier_deck(includes, vdd, vdig, v_gate, v_gate_full):
    """Amplifier transfer, gate sweep and trim offsets with the gate held.

    The gate is held, so the pass device would add nothing here but its device evaluations.
    """
    lines = ["* gigrail model fit: error amplifier and trim", *core_lines(includes, vdd, vdig, v_gate)]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc Vsense {sweep(TRANSFER)}",
        "let iea = i(Vgate)",
        "wrdata transfer.txt iea",
        f"dc Vgate {v_gate_full - GATE_MARGIN:.6f} {v_gate + GATE_MARGIN:.6f} 5m",
        "let iea = i(Vgate)",
        "wrdata output.txt iea",
        f"alter Vgate dc = {v_gate_full:.6f}",
        f"dc Vdd {vdd - SUPPLY_SPAN:.6f} {vdd + SUPPLY_SPAN:.6f} 1m",
        "let iea = i(Vgate)",
        "wrdata supply.txt iea",
        f"alter Vgate dc = {v_gate:.6f}",
    ]
    for code in [0] + [1 << bit for bit in range(BITS)]:
        lines += [f"alter Vt{bit} dc = {vdig * level:g}" for bit, level in enumerate(code_bits(code))]
        lines += [
            f"dc Vsense {V_REF - OFFSET_SPAN:g} {V_REF + OFFSET_SPAN:g} {OFFSET_STEP:g}",
            "let iea = i(Vgate)",
            f"wrdata code{code:02d}.txt iea",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_deck(includes, vdd, vdig, v_gate, v_gate_full):
    """AC runs of the gate node, core and pass device together, at three gate levels, then out driven."""
    lines = [
        "* gigrail model fit: gate node",
        *core_lines(includes, vdd, vdig, v_gate),
        "xpass gate out vdd gigrail_pass",
        f"Vout out 0 dc {V_REF} ac 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
    ]
    for name, level in (("bleed", v_gate), ("middle", (v_gate + v_gate_full) / 2), ("full", v_gate_full)):
        lines += [
            f"alter Vgate dc = {level:.6f}",
            f"ac {AC_DECK}",
            "let y = -i(Vgate)",
            f"wrdata gate_{name}.txt y",
        ]
    lines += [
        "alter Vgate ac = 0",
        "alter Vout ac = 1",
        f"alter Vgate dc = {(v_gate + v_gate_full) / 2:.6f}",
        f"ac {AC_DECK}",
        "let y = i(Vgate)",
        "wrdata gate_coupled.txt y",
        "let y = -i(Vout)",
        "wrdata gate_output.txt y",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---- Whole fit ----

def fit_runs(work, vdd, v_gate, v_gate_full, pass_params, comp, c_gate_comp):
    """Fit the amplifier, trim and gate node from the amplifier and gate runs' outputs in work.

    c_gate_comp is the capacitor leaf's own capacitance on the gate, beyond its branch to out.
    """
    work = Path(work)
    transfer = read_table(work / "transfer.txt", 2)
    output = read_table(work / "output.txt", 2)
    r_ea = fit_output_resistance(output[:, 0], output[:, 1], v_gate_full, v_gate)
    supply = read_table(work / "supply.txt", 2)
    g_dd = fit_supply(supply[:, 0], supply[:, 1], output[:, 0], output[:, 1], vdd, v_gate_full)
    bias = (vdd - v_gate) / r_ea
    amplifier = fit_amplifier(transfer[:, 0] - V_REF, transfer[:, 1], bias)
    offsets = {}
    for code in [0] + [1 << bit for bit in range(BITS)]:
        table = read_table(work / f"code{code:02d}.txt", 2)
        offsets[code] = crossing(table[:, 0] - V_REF, table[:, 1] - bias)
    v_os, weights = fit_trim(offsets)

    gate = {}
    for name in ("bleed", "middle", "full", "coupled", "output"):
        freq, gate[name] = complex_response(read_table(work / f"gate_{name}.txt", 3))
        if name == "bleed":
            first = freq
        elif len(freq) != len(first) or not np.allclose(freq, first):
            raise FitError(f"gate_{name}.txt differs in frequency from the other gate runs")
    c_g, c_gd, levels, c_out = fit_gate(freq, gate["bleed"], gate["middle"], gate["full"], gate["coupled"],
                                        gate["output"])

    params = {"g_m1": amplifier["g_m1"], "i_tail": amplifier["i_tail"], "r_ea": r_ea, "g_dd": g_dd,
              "v_dd0": vdd, "v_os": v_os}
    params.update({f"w_{bit}": weight for bit, weight in enumerate(weights)})
    params.update({"c_g": c_g + c_gate_comp, "c_gd": c_gd})
    params.update(comp)
    params["c_o"] = comp["c_o"] + c_out
    params.update({name: pass_params[name] for name in PASS_NAMES})
    extra = {"i_source": amplifier["i_source"], "offset_reset": amplifier["offset_reset"],
             "c_g_levels": levels, "c_g_comp": c_gate_comp, "c_o_pass": c_out,
             "pass_fit_rms": pass_params["pass_fit_rms"]}
    return params, extra


def fit_corner(header, netlist, work, vdd, vdig, temp):
    """Run the block decks at one corner and fit every model parameter."""
    work = Path(work)
    includes = [Path(header).resolve(), Path(netlist).resolve()]
    u_t = thermal_voltage(temp)

    ngspice.run(pass_deck(includes[0], pass_fingers(Path(netlist).read_text()), vdd), work, "fit_pass")
    table = read_table(work / "pass.txt", 2)
    levels = np.arange(PASS_VSD[0], PASS_VSD[1] + PASS_VSD[2] / 2, PASS_VSD[2])
    if len(table) % len(levels):
        raise FitError(f"pass.txt holds {len(table)} rows, not {len(levels)} whole sweeps")
    v_sd = np.repeat(levels, len(table) // len(levels))
    pass_params = fit_pass(table[:, 0], v_sd, table[:, 1], temp)

    # bias points: the bleed alone, and midway through the load step
    v_out_sd = vdd - V_REF
    log = ngspice.run(comp_deck(includes, vdd - 0.3), work, "fit_comp")
    figures = ngspice.figures(log)
    if "ibleed" not in figures:
        raise FitError("the compensation run printed no bleed current")
    responses = [complex_response(read_table(work / name, 3))
                 for name in ("out_ac.txt", "gate_ac.txt", "branch_ac.txt")]
    freq = responses[0][0]
    if any(len(other) != len(freq) or not np.allclose(other, freq) for other, _ in responses[1:]):
        raise FitError("the AC runs of the compensation differ in frequency")
    y_out, y_gate, y_branch = (y for _, y in responses)
    comp, c_gate_comp = fit_comp(freq, y_gate, y_out, y_branch, figures["ibleed"], V_REF)
    i_bleed = figures["ibleed"]
    v_gate = vdd - source_gate(pass_params, i_bleed, v_out_sd, u_t)
    v_full = vdd - source_gate(pass_params, i_bleed + FULL_LOAD, v_out_sd, u_t)

    ngspice.run(amplifier_deck(includes, vdd, vdig, v_gate, v_full), work, "fit_amplifier")
    ngspice.run(gate_deck(includes, vdd, vdig, v_gate, v_full), work, "fit_gate")
    params, extra = fit_runs(work, vdd, v_gate, v_full, pass_params, comp, c_gate_comp)
    extra.update({"v_gate_bleed": v_gate, "v_gate_full": v_full})
    return params, extra


# ---- Reports ----

UNITS = {
    "g_m1": (1e6, "uS"), "i_tail": (1e6, "uA"), "r_ea": (1e-3, "kOhm"), "g_dd": (1e6, "uS"),
    "v_dd0": (1, "V"), "v_os": (1e3, "mV"),
    **{f"w_{bit}": (1e3, "mV") for bit in range(BITS)},
    "c_g": (1e12, "pF"), "c_gd": (1e12, "pF"), "c_c": (1e12, "pF"), "r_z": (1e-3, "kOhm"), "c_o": (1e12, "pF"),
    "r_b": (1e-3, "kOhm"), "i_s": (1e3, "mA"), "v_t": (1e3, "mV"), "n": (1, ""), "sigma": (1, ""),
    "lambda": (1, "1/V"),
}


def printed(params):
    """`name = number` lines in the units of UNITS, for the bench's figures."""
    lines = []
    for name, (scale, _) in UNITS.items():
        if name not in params:
            raise FitError(f"no fitted {name}")
        lines.append(f"{name} = {params[name] * scale:.6g}")
    return lines


def svh(params, source):
    """The SystemVerilog defines of model/gigrail_model.sv, in microvolts."""
    lines = [f"// generated by {source}; run it again, do not edit",
             f"`define GIGRAIL_VREF_UV {round(V_REF * 1e6)}",
             f"`define GIGRAIL_VOS_UV {round(params['v_os'] * 1e6)}"]
    lines += [f"`define GIGRAIL_WEIGHT{bit}_UV {round(params[f'w_{bit}'] * 1e6)}" for bit in range(BITS)]
    return "\n".join(lines) + "\n"


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                 "SIGNOFF_TEMP", "SIGNOFF_VDIG") if not os.environ.get(name)]
    if missing:
        raise FitError(f"not set: {', '.join(missing)}")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDIG"]),
            float(os.environ["SIGNOFF_TEMP"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", type=Path, help="write the fitted parameters here")
    parser.add_argument("--svh", type=Path, help="write the SystemVerilog defines here")
    args = parser.parse_args(argv)
    try:
        header, netlist, work, vdd, vdig, temp = environment()
        params, extra = fit_corner(header, netlist, Path(work) / "fit", vdd, vdig, temp)
    except (FitError, ngspice.SimulationError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(params)))
    if args.json:
        args.json.write_text(json.dumps({"params": params, "extra": extra}, indent=1) + "\n")
    if args.svh:
        args.svh.write_text(svh(params, os.environ.get("SIGNOFF_CORNER", "one corner")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
