#!/usr/bin/env python3
"""Figures from the data files that the LDO benches write with wrdata."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
NOT_FINITE = {"nan", "inf", "infinity"}
BAND = 0.01
EDGE = 0.01
TAIL = 0.1
REST = 1e-3
LOW_OUTPUT = 0.06
DIP_FROM = 0.1
DIP_UNTIL = 0.59


class MeasureError(RuntimeError):
    pass


# wrdata tables

def read_table(path):
    """Scale name and {name: column} of a file written by wrdata with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under the same name, real part first.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror or error}") from error
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names or any(NUMBER.match(name) for name in names):
        raise MeasureError(f"{path}: the first line is not a header of vector names (set wr_vecnames)")
    scale = names[0]
    layout = []
    index = 1
    while index < len(names):
        name = names[index]
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if name == scale:
            raise MeasureError(f"{path}: the scale {scale} repeats (set wr_singlescale)")
        if width > 2 or any(name == seen for seen, _, _ in layout):
            raise MeasureError(f"{path}: vector {name} is written more than once")
        layout.append((name, index, width))
        index += width

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        for field in fields:
            if not NUMBER.match(field):
                bare = field.lstrip("+-").lower()
                what = "not a finite number" if bare in NOT_FINITE else "unreadable number"
                raise MeasureError(f"{path}:{number}: {what}: {field}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows)
    table = {scale: data[:, 0]}
    for name, start, width in layout:
        table[name] = data[:, start] if width == 1 else data[:, start] + 1j * data[:, start + 1]
    return scale, table


def columns(path, scale, names, complex_values=False):
    """The scale and the named columns of a wrdata file, each checked to be there and of its kind."""
    found, table = read_table(path)
    if found != scale:
        raise MeasureError(f"{path}: scale is {found}, expected {scale}")
    result = [table[scale]]
    for name in names:
        if name not in table:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(sorted(table))})")
        if np.iscomplexobj(table[name]) != complex_values:
            kind = "complex" if complex_values else "real"
            raise MeasureError(f"{path}: {name} is not a {kind} vector")
        result.append(table[name])
    if len(result[0]) < 3:
        raise MeasureError(f"{path}: only {len(result[0])} rows")
    return result


def signals(folder, filename, scale, names, complex_values=False):
    path = Path(folder) / filename
    result = columns(path, scale, names, complex_values)
    axis = result[0]
    if scale == "frequency":
        if axis[0] <= 0 or np.any(np.diff(axis) <= 0):
            raise MeasureError(f"{path}: frequency is not positive and increasing")
    elif np.any(np.diff(axis) < 0):
        raise MeasureError(f"{path}: {scale} goes backwards")
    return result


def crossing(x, y, index, level):
    """Where y passes level between samples index-1 and index, linear in x."""
    y0, y1 = y[index - 1], y[index]
    if y1 == y0:
        return x[index]
    return x[index - 1] + (level - y0) / (y1 - y0) * (x[index] - x[index - 1])


# loop: Middlebrook double injection

def loop_gain(vx, vy, ix, iy):
    # The deck cuts the loop at the sense line. x is the side the regulator drives (out), y the side
    # that feeds the amplifier (sense). ix and iy are the injected current's shares flowing from the
    # cut into x and into y.
    with np.errstate(all="ignore"):
        tv = -vx / vy
        ti = ix / iy
        return (tv * ti - 1) / (tv + ti + 2)


def loop(freq, vx, vy, ix, iy):
    gain = loop_gain(vx, vy, ix, iy)
    with np.errstate(all="ignore"):
        magnitude = np.abs(gain)
        decibels = 20 * np.log10(magnitude)
    bad = ~np.isfinite(decibels)
    if bad.any():
        raise MeasureError(f"loop gain is not finite at {freq[bad][0]:.4g} Hz")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop phase at {freq[0]:.4g} Hz is {phase[0]:.1f} deg, not near 0: "
                           "the loop has the wrong sign or x and y are swapped")
    # Unwrapping guesses across every gap, so a jump near 180 deg could be counted either way.
    jumps = np.abs(np.diff(phase))
    if jumps.max() > 90:
        where = int(np.argmax(jumps))
        raise MeasureError(f"loop phase moves {jumps[where]:.0f} deg between {freq[where]:.4g} and "
                           f"{freq[where + 1]:.4g} Hz: the sweep needs more points per decade")

    logf = np.log10(freq)
    if magnitude[0] < 1:
        raise MeasureError(f"loop gain is below 1 at the lowest frequency ({freq[0]:.4g} Hz)")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError(f"loop gain stays above 1 up to {freq[-1]:.4g} Hz: no crossover in the sweep")
    cross = below[0]
    crossover = 10 ** crossing(logf, decibels, cross, 0.0)
    margin = 180 + np.interp(math.log10(crossover), logf[cross - 1:cross + 1], phase[cross - 1:cross + 1])

    notes = []
    under = np.nonzero(phase <= -180)[0]
    if len(under):
        at = crossing(logf, phase, under[0], -180.0)
        gain_margin = -np.interp(at, logf[under[0] - 1:under[0] + 1], decibels[under[0] - 1:under[0] + 1])
    else:
        gain_margin = -decibels[-1]
        notes.append(f"gain_margin: lower bound, the phase stayed above -180 deg up to {freq[-1]:.4g} Hz")

    figures = {
        "dc_gain": decibels[0],
        "crossover": crossover / 1e3,
        "phase_margin": margin,
        "gain_margin": gain_margin,
    }
    return figures, notes


# transients

def pulse_edges(time, signal, name, open_end=False):
    """Indices and times of the up edge and the following down edge of a pulse.

    The pulse is taken from where the signal first sits at its low level, so a record may open
    elsewhere (a supply starting at the corner's level) and move there first. With open_end, a
    record that stops before the down edge gives its last sample in the down edge's place.
    """
    low = signal.min()
    high = signal.max()
    step = high - low
    if not step > 1e-3 * np.max(np.abs(signal)):
        raise MeasureError(f"{name} never rises above its starting level")
    rise_level = low + EDGE * step
    fall_level = high - EDGE * step

    settled = int(np.argmax(signal <= rise_level))
    above = np.nonzero(signal[settled:] > rise_level)[0]
    if not len(above):
        raise MeasureError(f"{name} never rises above its low level")
    rise = settled + int(above[0])
    top = rise + int(np.argmax(signal[rise:] >= fall_level))
    after = np.nonzero(signal[top:] < fall_level)[0]
    if not len(after):
        if open_end:
            return rise, len(signal) - 1, crossing(time, signal, rise, rise_level), time[-1]
        raise MeasureError(f"{name} does not come back down after its rising edge")
    fall = top + int(after[0])
    return rise, fall, crossing(time, signal, rise, rise_level), crossing(time, signal, fall, fall_level)


def edge_start(signal, index, level):
    """The last sample at or before index where signal still holds level, the start of its edge.

    An edge is found where it has moved EDGE of its step, so the sample just before that is
    already on the edge; the level before an edge is read where the edge begins.
    """
    tolerance = 1e-6 * np.max(np.abs(signal))
    start = index
    while start > 0 and abs(signal[start] - level) > tolerance:
        start -= 1
    if abs(signal[start] - level) > tolerance:
        raise MeasureError("the record opens on an edge")
    return start


def settle_time(time, vout, first, last, start, stop, what):
    """Time from start until vout last lies outside the band around vout[last], judged on first..last."""
    final = vout[last]
    band = BAND * abs(final)
    deviation = np.abs(vout[first:last + 1] - final)

    # The end value stands in for the final value, so it must already be steady. A record cut off
    # during a slow tail can still sit inside the full band over its last tenth, so we ask for half.
    tail = time[first:last + 1] >= start + (1 - TAIL) * (stop - start)
    if tail.any() and deviation[tail].max() > band / 2:
        raise MeasureError(f"{what}: vout still moves {deviation[tail].max() * 1e3:.3g} mV in the last "
                           "tenth of the record: run longer")

    outside = np.nonzero(deviation > band)[0]
    if not len(outside):
        return 0.0
    index = first + int(outside[-1])
    edge = final + band * np.sign(vout[index] - final)
    return crossing(time, vout, index + 1, edge) - start


def loadstep(time, vout, iload):
    rise, fall, rise_time, fall_time = pulse_edges(time, iload, "iload")
    step = edge_start(iload, rise, iload.min())
    release = edge_start(iload, fall, iload.max())
    end = len(time) - 1
    figures = {
        "undershoot": (vout[step] - vout[step:release + 1].min()) * 1e3,
        "overshoot": (vout[release:].max() - vout[release]) * 1e3,
        "settle_step": settle_time(time, vout, rise, release, rise_time, fall_time, "load step") * 1e6,
        "settle_release": settle_time(time, vout, fall, end, fall_time, time[end], "load release") * 1e6,
    }
    return figures, []


def linestep(time, vout, vdd):
    rise, fall, _, _ = pulse_edges(time, vdd, "vdd")
    up = np.abs(vout[rise:fall] - vout[edge_start(vdd, rise, vdd.min())]).max() * 1e3
    down = np.abs(vout[fall:] - vout[edge_start(vdd, fall, vdd.max())]).max() * 1e3
    notes = [f"vdd up: {up:.4g} mV", f"vdd down: {down:.4g} mV"]
    return {"deviation": max(up, down)}, notes


def holds(time, iload):
    """(first, last) sample indices of every stretch where iload holds still for 1 % of the record."""
    # Staircase steps are found between holds, not at a threshold, because their sizes are unknown
    # here and ngspice's tiny timesteps at ramp corners make a sample-to-sample test unreliable.
    tolerance = 1e-5 * np.max(np.abs(iload))
    shortest = 0.01 * (time[-1] - time[0])
    iload = iload.tolist()
    found = []
    first = 0
    while first < len(iload):
        last = first
        while last + 1 < len(iload) and abs(iload[last + 1] - iload[first]) <= tolerance:
            last += 1
        if time[last] - time[first] >= shortest:
            found.append((first, last))
        first = last + 1
    return found


def ringing(time, vout, iload):
    span = iload.max() - iload.min()
    if not span > 1e-3 * np.max(np.abs(iload)):
        raise MeasureError("iload has no steps")
    stretches = holds(time, iload)

    worst = None
    notes = []
    for (_, before), (after, last) in zip(stretches, stretches[1:]):
        low, high = iload[before], iload[after]
        step = high - low
        if step <= 1e-3 * span:
            continue
        level = low + EDGE * step
        start = before + 1 + int(np.argmax(iload[before + 1:after + 1] > level))
        final = vout[last]
        window = vout[start:last + 1]
        dip = int(np.argmin(window))
        first_peak = final - window[dip]
        if not first_peak > 0:
            raise MeasureError(f"vout does not dip after the step to {high * 1e3:.4g} mA")
        second_peak = max(0.0, window[dip:].max() - final)
        value = 100 * second_peak / first_peak
        notes.append(f"step to {high * 1e3:.4g} mA: ringing {value:.3g} %")
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise MeasureError("no upward step found in iload")
    return {"ringing": worst}, notes


def ringing_files(folder):
    """The worst of the benches' single-kick records ringing_1.txt, ringing_2.txt, ..."""
    paths = sorted(Path(folder).glob("ringing_*.txt"))
    if not paths:
        raise MeasureError(f"{folder}: no ringing_*.txt")
    worst = None
    notes = []
    for path in paths:
        figures, found = ringing(*signals(folder, path.name, "time", ["vout", "iload"]))
        notes += found
        worst = figures["ringing"] if worst is None else max(worst, figures["ringing"])
    return {"ringing": worst}, notes


def sweep(folder, filename, names):
    """A dc sweep of the input in either direction, in rising order, each point checked to have been
    solved at its own input: ngspice's transient fallback solves at the source's dc value instead."""
    path = Path(folder) / filename
    vin, *values, supply = columns(path, "v-sweep", names + ["supply"])
    steps = np.diff(vin)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{path}: the sweep is not monotonic")
    wrong = np.nonzero(np.abs(supply - vin) > 1e-6)[0]
    if len(wrong):
        first = int(wrong[0])
        raise MeasureError(f"{path}: the point at {vin[first]:.4g} V was solved with the supply at "
                           f"{supply[first]:.4g} V ({len(wrong)} such points)")
    order = np.argsort(vin)
    return [vin[order]] + [column[order] for column in values]


def dropout(vin, vout, gate):
    """Input, less output, where the output has fallen 2 % below its level at the top of the sweep."""
    if vin[-1] - vin[0] < 0.3:
        raise MeasureError(f"the input sweep {vin[0]:.3g}..{vin[-1]:.3g} V is too short")
    target = (1 - 0.02) * vout[-1]
    low = np.nonzero(vout < target)[0]
    if not len(low) or low[-1] == len(vout) - 1:
        raise MeasureError("the output never falls 2 % below its nominal level in the sweep")
    index = int(low[-1]) + 1
    vin_low = crossing(vin, vout, index, target)
    gate_low = np.interp(vin_low, vin[index - 1:index + 1], gate[index - 1:index + 1])
    return {"dropout": (vin_low - target) * 1e3, "gate_floor": gate_low}, [f"input at dropout: {vin_low:.4g} V"]


def at_rest(vout, what):
    """A record that claims to start from rest must open with the output at zero."""
    if abs(vout[0]) > REST:
        raise MeasureError(f"{what}: the record does not start from rest, vout is "
                           f"{vout[0] * 1e3:.4g} mV at its first sample")


def dip(vout):
    """Largest fall of vout below its highest value so far, from the first sample above DIP_FROM
    until vout first reaches DIP_UNTIL. Falls after that belong to the settling, not the rise.

    At a trim code that regulates below DIP_UNTIL (00000 sits near 579 mV) the window ends instead
    where vout first enters its final value's settling band.
    """
    above = np.nonzero(vout > DIP_FROM)[0]
    if not len(above):
        raise MeasureError(f"vout never passes {DIP_FROM * 1e3:g} mV")
    first = int(above[0])
    if vout[-1] < DIP_FROM:
        raise MeasureError(f"vout ends at {vout[-1] * 1e3:.4g} mV, below the {DIP_FROM * 1e3:g} mV that the rise is "
                           "counted from, so it never started up")
    until = min(DIP_UNTIL, (1 - EDGE) * vout[-1])
    end = first + int(np.argmax(vout[first:] >= until))
    window = vout[first:end + 1]
    return float(np.max(np.maximum.accumulate(window) - window))


def startup(time, vout, vdd):
    target = vdd[-1]
    if not target > 0 or vdd[0] > EDGE * target:
        raise MeasureError("vdd does not rise from zero in the record")
    at_rest(vout, "start-up")
    rise = int(np.argmax(vdd > EDGE * target))
    start = crossing(time, vdd, rise, EDGE * target)
    end = len(time) - 1
    figures = {
        "peak": vout.max() * 1e3,
        "settle": settle_time(time, vout, rise, end, start, time[end], "start-up") * 1e6,
        "dip": dip(vout) * 1e3,
    }
    return figures, []


# power-down pin

def pd_switching(pd):
    """pd's middle level, and the sample indices where it falls through it and where it rises."""
    low, high = pd.min(), pd.max()
    if not high > 0.3 or high - low < 0.5 * high:
        raise MeasureError(f"pd does not switch between levels ({low:.3g} to {high:.3g} V)")
    middle = 0.5 * (low + high)
    above = pd > middle
    falls = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    return middle, falls, rises


def wakeup(time, vout, pd):
    """Time from pd's last fall to vout within 1 % of its final value for good, and the peak after it."""
    middle, falls, rises = pd_switching(pd)
    if not len(falls):
        raise MeasureError("pd never falls in the record")
    index = int(falls[-1])
    if np.any(rises > index):
        raise MeasureError("pd rises again after its last fall")
    edge = crossing(time, pd, index, middle)
    end = len(time) - 1
    figures = {
        "time": settle_time(time, vout, index, end, edge, time[end], "wake-up") * 1e6,
        "peak": vout[index:].max() * 1e3,
    }
    return figures, [f"pd falls at {edge * 1e6:.4g} us"]


def entry(time, vout, pd):
    """Rise of vout above its level before pd's first rise, and the time from that rise to vout below 60 mV."""
    middle, falls, rises = pd_switching(pd)
    if not len(rises):
        raise MeasureError("pd never rises in the record")
    index = int(rises[0])
    if np.any(falls > index):
        raise MeasureError("pd falls again after its rise")
    edge = crossing(time, pd, index, middle)
    level = vout[edge_start(pd, index, pd.min())]
    low = np.nonzero(vout[index:] < LOW_OUTPUT)[0]
    if not len(low):
        raise MeasureError(f"vout stays above {LOW_OUTPUT * 1e3:g} mV after pd rises")
    below = index + int(low[0])
    figures = {
        "rise": (vout[index:].max() - level) * 1e3,
        "fall": (crossing(time, vout, below, LOW_OUTPUT) - edge) * 1e6,
    }
    return figures, [f"vout before pd rises: {level * 1e3:.6g} mV"]


# operating point against the settled end of a transient

SETTLED = 5e-6
DRIFT = 0.1e-6
PD_DRIFT = 1e-9
POINT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def point_values(path, names):
    """The `name = number` lines that ngspice's print wrote to a file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror or error}") from error
    found = {}
    for line in lines:
        match = POINT.match(line)
        if not match:
            continue
        if not NUMBER.match(match.group(2)):
            raise MeasureError(f"{path}: unreadable value of {match.group(1)}: {match.group(2)}")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return [found[name] for name in names]


def average(time, values, start):
    inside = time >= start
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples after {start * 1e6:.3g} us")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def settled_current(time, current, drift, what):
    """Mean current over the last SETTLED of a record, which may differ by at most drift from the
    mean over the SETTLED before."""
    end = time[-1]
    if end - time[0] < 3 * SETTLED:
        raise MeasureError(f"the record is {end * 1e6:.3g} us long, shorter than {3 * SETTLED * 1e6:.3g} us")
    late = average(time, current, end - SETTLED)
    window = (time >= end - 2 * SETTLED) & (time <= end - SETTLED)
    earlier = average(time[window], current[window], end - 2 * SETTLED)
    if abs(late - earlier) > drift:
        raise MeasureError(f"{what} still moves {abs(late - earlier) * 1e6:.3g} uA between the last two "
                           f"{SETTLED * 1e6:g} us of the record: run longer")
    return late


def quiescent(time, vout, supply, vout_op, iq_op):
    """Supply current over the last SETTLED of a start-up, and its distance from the op's figures."""
    at_rest(vout, "start-up for iq")
    iq = settled_current(time, supply, DRIFT, "the supply current of the start-up") * 1e6
    figures = {
        "iq": iq,
        "iq_op": iq_op,
        "iq_difference": abs(iq - iq_op),
    }
    return figures, [f"vout: {vout[-1]:.6f} V at the end of the start-up, {vout_op:.6f} V from op"]


def operating_point(folder):
    vout_op, iq_op = point_values(Path(folder) / "op_point.txt", ["vout", "iq_op"])
    return quiescent(*signals(folder, "op_tran.txt", "time", ["vout", "supply"]), vout_op, iq_op)


def power_down(time, vout, current, vout_op, current_op):
    """Power-down current over the last SETTLED of a power-up from rest with pd high, its distance
    from the op's figure in uA, and the highest output on the way in mV."""
    at_rest(vout, "power-up in power-down")
    # The power-down current is tens of nanoamperes at tt, so quiescent's 0.1 uA drift would pass
    # a record that has barely begun to settle.
    tran = settled_current(time, current, PD_DRIFT, "the power-down current") * 1e6
    figures = {
        "current_tran": tran,
        "current_difference": abs(tran - current_op),
        "rise": vout.max() * 1e3,
    }
    return figures, [f"vout: {vout[-1] * 1e3:.4g} mV at the end of the power-up, {vout_op * 1e3:.4g} mV from op"]


def pd_current(folder):
    vout_op, current_op = point_values(Path(folder) / "pd_point.txt", ["vout", "current"])
    return power_down(*signals(folder, "pd_tran.txt", "time", ["vout", "current"]), vout_op, current_op)


def loop_signals(folder):
    freq, vx, vy = signals(folder, "loop_v.txt", "frequency", ["vx", "vy"], True)
    other, ix, iy = signals(folder, "loop_i.txt", "frequency", ["ix", "iy"], True)
    if len(freq) != len(other) or not np.allclose(freq, other, rtol=1e-6, atol=0):
        raise MeasureError("loop_v.txt and loop_i.txt are not on the same frequencies")
    return freq, vx, vy, ix, iy


def loop_files(folder):
    return loop(*loop_signals(folder))


KINDS = {
    "op": operating_point,
    "loop": loop_files,
    "loadstep": lambda folder: loadstep(*signals(folder, "loadstep.txt", "time", ["vout", "iload"])),
    "linestep": lambda folder: linestep(*signals(folder, "linestep.txt", "time", ["vout", "vdd"])),
    "ringing": ringing_files,
    "dropout": lambda folder: dropout(*sweep(folder, "dropout.txt", ["vout", "gate"])),
    "startup": lambda folder: startup(*signals(folder, "startup.txt", "time", ["vout", "vdd"])),
    "wakeup": lambda folder: wakeup(*signals(folder, "wakeup.txt", "time", ["vout", "pd"])),
    "entry": lambda folder: entry(*signals(folder, "entry.txt", "time", ["vout", "pd"])),
    "pdcurrent": pd_current,
}


def measure(kind, folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    figures, notes = KINDS[kind](folder)
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return {name: float(value) for name, value in figures.items()}, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py", description="Print the figures of one LDO bench.")
    parser.add_argument("kind", choices=list(KINDS))
    parser.add_argument("--dir", help="bench folder, $SIGNOFF_DIR when not given")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no bench folder: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures, notes = measure(args.kind, folder)
    except MeasureError as error:
        print(f"measure: {args.kind}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
