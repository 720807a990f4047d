#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# counter_capture.py
# Start, capture and stop figures of the counter testbench
# ------------------------------------------------------------------------------
import argparse
import glob
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.waveform import MeasureError, column_key, read_wrdata  # noqa: E402

DIVIDE   = 4
COMPARED = 1
STEPPED  = 2
CHECKED  = 3
CORES    = 4
PROBES   = ["v(o1)", "v(o2)", "v(o3)", "v(o4)", "v(xarray.m1)", "v(xarray.m2)", "v(ref_inj_c1)", "v(sel)",
            "v(hold)", "v(fbn)", "v(fbn_pfd)", "v(div)", "v(miss)", "v(late)", "v(up)", "v(dn)"]
FREE     = ["v(o1)", "v(ref_inj_c1)", "v(fbn)", "v(fbn_pfd)", "v(div)", "v(sel)", "v(hold)",
            "v(rc0)", "v(rc1)", "v(rc2)", "v(rc3)"]
SWEEP    = ["v(o1)", "v(ref_inj_c1)", "v(late)"]
FAILED   = ("Timestep too small", "simulation(s) aborted", "doAnalyses:")
FET      = re.compile(r"sky130_fd_pr__[pn]fet_\w+$")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def load(path, names):
    if not os.path.isfile(path):
        raise CheckError("%s: no such file" % path)
    try:
        data = read_wrdata(path)
    except MeasureError as error:
        raise CheckError("garbled: %s" % error)
    keys = [column_key(name) for name in names]
    if list(data)[1:] != keys:
        raise CheckError("%s has columns %s, expected time %s" % (path, " ".join(data), " ".join(names)))
    if len(data["time"]) < 100:
        raise CheckError("%s holds too few rows" % path)
    return {name.split(".")[-1]: data[name] for name in ["time"] + keys}


def point_files(folder):
    """counter_point0.txt, counter_point1.txt, ... numbered without a gap."""
    found = {}
    for path in glob.glob(os.path.join(folder, "counter_point*.txt")):
        match = re.fullmatch(r"counter_point(\d+)\.txt", os.path.basename(path))
        if not match:
            raise CheckError("%s: unexpected point file name" % path)
        found[int(match.group(1))] = path
    if not found:
        raise CheckError("%s holds no counter_point files" % folder)
    if sorted(found) != list(range(len(found))):
        raise CheckError("point files are not numbered 0 to %d" % (len(found) - 1))
    return [found[index] for index in range(len(found))]


def check_log(folder):
    """A simulator failure in the deck's own log voids the run."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        return
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith("Error") or any(text in line for text in FAILED):
                raise CheckError("%s:%d: simulation failed: %s" % (path, number, line.strip()))


# ------------------------------------------------------------------------------
# Edges and pulses
# ------------------------------------------------------------------------------
def crossings(time, value, level):
    """Interpolated crossing times and directions (+1 rising, -1 falling)."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def rising(time, value, level):
    times, direction = crossings(time, value, level)
    return times[direction > 0]


def phases(time, value, level, start):
    """Widths of the complete high and low phases that begin after start."""
    times, _ = crossings(time, value, level)
    return np.diff(times[times >= start])


def high_pulses(time, value, level):
    """(start, width) of every complete high phase."""
    times, direction = crossings(time, value, level)
    found = []
    for index in range(len(times) - 1):
        if direction[index] > 0 and direction[index + 1] < 0:
            found.append((times[index], times[index + 1] - times[index]))
    return found


def swing_level(waves):
    level = 0.5 * (np.percentile(waves["o1"], 99) + np.percentile(waves["o1"], 1))
    if level < 0.5:
        raise CheckError("ring tap of the free run never swings")
    return level


def slip(edges, expected, period):
    """Whole ring periods between the edge nearest the expected time and that time."""
    if not len(edges):
        return DIVIDE
    nearest = edges[np.argmin(np.abs(edges - expected))]
    return int(np.round((nearest - expected) / period))


# ------------------------------------------------------------------------------
# Free run
# ------------------------------------------------------------------------------
def free_period(waves, level):
    """Ring period over the tap rises after the reference starts."""
    references = rising(waves["time"], waves["ref_inj_c1"], level)
    if not len(references):
        raise CheckError("free run holds no reference edge")
    taps = rising(waves["time"], waves["o1"], level)
    taps = taps[taps > references[0]]
    if len(taps) < DIVIDE + 1:
        raise CheckError("free run holds fewer than %d ring rises after the reference starts" % (DIVIDE + 1))
    return (taps[-1] - taps[0]) / (len(taps) - 1)


def feedback_delays(waves, level):
    """Median delay (s) from the tap rise to fbn, at the counter and at the detector."""
    time = waves["time"]
    taps = rising(time, waves["o1"], level)
    found = []
    for signal in ("fbn", "fbn_pfd"):
        delays = []
        for edge in rising(time, waves[signal], level):
            source = taps[taps <= edge]
            if len(source):
                delays.append(edge - source[-1])
        if not delays:
            raise CheckError("free run holds no %s edge after a tap rise" % signal)
        found.append(float(np.median(delays)))
    return found


def gray_value(bits):
    """Binary value of a reflected Gray code, bits from rc0 up."""
    value, running = 0, 0
    for bit in reversed(bits):
        running ^= bit
        value = (value << 1) | running
    return value


def ring_count_errors(waves, level):
    """Tap rises after which rc3..rc0 did not step by exactly one count, and rises checked."""
    time = waves["time"]
    taps = rising(time, waves["o1"], level)
    if len(taps) < 3:
        raise CheckError("free run holds fewer than 3 tap rises")
    period = float(np.median(np.diff(taps)))

    # read the count half a period after each rise
    readings = []
    for edge in taps:
        moment = edge + period / 2
        if moment > time[-1]:
            break
        bits = [int(np.interp(moment, time, waves["rc%d" % index]) > level) for index in range(4)]
        readings.append(gray_value(bits))
    steps = [(after - before) % 16 for before, after in zip(readings[:-1], readings[1:])]
    return sum(1 for step in steps if step != 1), len(steps)


# ------------------------------------------------------------------------------
# Stepped runs
# ------------------------------------------------------------------------------
def judge_point(waves, level, name, free_period_s=None, delay=0.0):
    """Offset of the stepped edge from the in-phase mode in ring periods, slips of
    fbn and div, misses, shortest pulses and the in-phase error at the first
    comparison."""
    time = waves["time"]
    references = rising(time, waves["ref_inj_c1"], level)
    if len(references) < CHECKED + 1:
        raise CheckError("%s holds %d reference edges, expected %d" % (name, len(references), CHECKED + 1))
    reference_period = references[COMPARED] - references[0]
    period = reference_period / DIVIDE
    if abs(references[CHECKED] - references[STEPPED] - reference_period) > 0.02 * reference_period:
        raise CheckError("%s: reference train after the step has another period" % name)
    offset = (references[STEPPED] - references[COMPARED] - reference_period) / period

    result = {"offset": offset, "period": period}
    for signal in ("fbn", "div"):
        edges = rising(time, waves[signal], level)
        locked = edges[np.abs(edges - references[COMPARED] - delay) < period / 2]
        if len(locked) != 1:
            raise CheckError("%s: %d %s rises at the first comparison, expected 1" % (name, len(locked), signal))
        phase = locked[0] - references[COMPARED]
        result["%s_slip" % signal] = slip(edges, references[CHECKED] + phase, period)

    misses = rising(time, waves["miss"], level)
    result["misses"] = int(np.sum(misses > references[COMPARED] + period / 2))

    # a reference edge that finds the window shut is lost, whatever fbn does
    result["shut"] = sum(1 for edge in references[COMPARED:CHECKED + 1]
                         if np.interp(edge, time, waves["sel"]) < level)
    result["captured"] = (result["fbn_slip"] == 0 and result["div_slip"] == 0 and result["misses"] == 0
                          and result["shut"] == 0)
    result["pulse_o1"] = shortest_phase(waves, "o1", level, references[0], name) / (period / 2)
    result["pulse_m1"] = shortest_phase(waves, "m1", level, references[0], name) / (period / 2)
    result["pulse_m2"] = shortest_phase(waves, "m2", level, references[0], name) / (period / 2)

    # each core's natural rise at the first comparison, less the drift of N free periods
    drift = DIVIDE * free_period_s - reference_period if free_period_s else 0.0
    errors = []
    for core in range(1, CORES + 1):
        taps = rising(time, waves["o%d" % core], level)
        if not len(taps):
            raise CheckError("%s: core %d never rises" % (name, core))
        nearest = taps[np.argmin(np.abs(taps - references[COMPARED]))]
        if abs(nearest - references[COMPARED]) > period / 2:
            raise CheckError("%s: core %d has no rise within half a ring period of the first comparison"
                             % (name, core))
        errors.append(nearest - references[COMPARED] - drift)
    result["release"] = float(np.mean(errors))
    result["release_core1"] = errors[0]

    # The array keeps part of that error after the first injection, so the
    # step is taken against the in-phase mode two ring periods later.
    free = free_period_s or period
    settled = references[COMPARED] + 2 * free
    residual = []
    for core in range(1, CORES + 1):
        taps = rising(time, waves["o%d" % core], level)
        nearest = taps[np.argmin(np.abs(taps - settled))]
        if abs(nearest - settled) > period / 2:
            raise CheckError("%s: core %d has no rise within half a ring period of two periods after "
                             "the first comparison" % (name, core))
        residual.append(nearest - settled)
    result["residual"] = float(np.mean(residual))
    result["step"] = offset
    result["offset"] = offset - result["residual"] / free
    result["hold"] = references[0] - first_rise(time, waves["hold"], level, name)
    return result


def first_rise(time, value, level, name):
    edges = rising(time, value, level)
    if not len(edges):
        raise CheckError("%s: hold never rises, so the array was not held" % name)
    return edges[0]


def shortest_phase(waves, signal, level, start, name):
    widths = phases(waves["time"], waves[signal], level, start)
    if len(widths) < 10:
        raise CheckError("%s: %s stopped" % (name, signal))
    return float(np.min(widths))


def capture(points):
    """Largest captured offset below the smallest one not captured, and that one."""
    failed = [abs(point["offset"]) for point in points if not point["captured"]]
    limit = min(failed) if failed else None
    held = [abs(point["offset"]) for point in points
            if point["captured"] and (limit is None or abs(point["offset"]) < limit)]
    return (max(held) if held else 0.0), limit


# ------------------------------------------------------------------------------
# Stopped reference
# ------------------------------------------------------------------------------
def stop_figures(waves, level, delay=0.0):
    time = waves["time"]
    references = rising(time, waves["ref_inj_c1"], level)
    if len(references) < 4:
        raise CheckError("stop run holds fewer than four reference edges")
    reference_period = references[1] - references[0]
    period = reference_period / DIVIDE
    gaps = np.diff(references)
    gap = int(np.argmax(gaps))
    if gaps[gap] < 2.5 * reference_period:
        raise CheckError("stop run has no stopped reference")
    if gap < 1 or gap + 1 >= len(references):
        raise CheckError("stop run needs an injected edge before the stop and an edge after it")
    stopped_from = references[gap] + reference_period / 2
    stopped_to = references[gap + 1]

    divs = rising(time, waves["div"], level)
    misses = rising(time, waves["miss"], level)
    longest = 0.0
    for name in ("up", "dn"):
        for start, width in high_pulses(time, waves[name], level):
            if stopped_from < start < stopped_to:
                longest = max(longest, width)
    windows = high_pulses(time, waves["sel"], level)

    fbns = rising(time, waves["fbn"], level)
    locked = fbns[np.abs(fbns - references[1] - delay) < period / 2]
    if len(locked) != 1:
        raise CheckError("stop run: %d fbn rises at the first comparison, expected 1" % len(locked))
    phase = locked[0] - references[1]

    figures = {}
    figures["stop_ns"] = (stopped_to - stopped_from) * 1e9
    figures["div_stop_edges"] = int(np.sum((divs > stopped_from) & (divs < stopped_to)))
    figures["div_stop_expected"] = (stopped_to - stopped_from) / period / DIVIDE
    figures["miss_count"] = int(np.sum((misses > stopped_from) & (misses < stopped_to)))
    figures["updn_max_ps"] = longest * 1e12
    figures["windows_after_restart"] = sum(1 for start, _ in windows if start > stopped_to - period)
    figures["restart_slips"] = abs(slip(fbns, references[-1] + phase, period))
    figures["min_pulse_stop_pct"] = 100 * shortest_phase(waves, "o1", level, references[0], "stop run") / (period / 2)
    figures["min_pulse_mux_stop_pct"] = 100 * shortest_phase(waves, "m1", level, references[0], "stop run") / (period / 2)
    return figures


# ------------------------------------------------------------------------------
# Early/late sweep
# ------------------------------------------------------------------------------
def late_offset(waves, level):
    """Lag (s) of ref_inj behind core 1's rise at which late turns to 1, and the readings.

    Each reference edge is paired with the nearest tap rise, and late is read
    just before the next reference edge. The readings must change exactly once.
    """
    time = waves["time"]
    references = rising(time, waves["ref_inj_c1"], level)
    taps = rising(time, waves["o1"], level)
    if len(references) < 4 or len(taps) < 4:
        raise CheckError("early/late sweep holds too few edges")
    spacing = float(np.median(np.diff(references)))
    readings = []
    for edge in references:
        moment = edge + 0.8 * spacing
        if moment > time[-1]:
            break
        lag = edge - taps[np.argmin(np.abs(taps - edge))]
        readings.append((lag, int(np.interp(moment, time, waves["late"]) > level)))
    readings.sort()
    values = [value for _, value in readings]
    changes = sum(1 for before, after in zip(values[:-1], values[1:]) if before != after)
    if changes != 1 or values[0] != 0 or values[-1] != 1:
        raise CheckError("early/late sweep: late does not turn from 0 to 1 exactly once over the lags %s"
                         % " ".join("%.0f:%d" % (lag * 1e12, value) for lag, value in readings))
    turn = values.index(1)
    return 0.5 * (readings[turn - 1][0] + readings[turn][0]), len(readings)


# ------------------------------------------------------------------------------
# Device count
# ------------------------------------------------------------------------------
def fet_count(path, cell="seltrim_counter"):
    """MOSFETs in one instance of cell, through its own subcircuits."""
    if not os.path.isfile(path):
        raise CheckError("%s: no such netlist" % path)
    with open(path, errors="replace") as handle:
        text = handle.read().replace("\n+", " ")
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            names = [word.lower() for word in words[1:] if "=" not in word]
            if not names:
                raise CheckError("%s: instance %s names no model" % (path, words[0]))
            bodies[current].append(names[-1])

    def count(name, depth=0):
        if depth > 20:
            raise CheckError("%s: subcircuits nest more than 20 deep" % path)
        total = 0
        for model in bodies[name]:
            if FET.match(model):
                total += 1
            elif model in bodies:
                total += count(model, depth + 1)
        return total

    if cell not in bodies:
        raise CheckError("%s holds no %s" % (path, cell))
    return count(cell)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(free, points, stop=None, sweep=None):
    """Every figure; stop and sweep are None for a folder made without them."""
    level = swing_level(free)
    period = free_period(free, level)
    found = {"t_ring_ps": period * 1e12}
    fbn, fbn_far = feedback_delays(free, level)
    found["fbn_delay_ps"] = fbn * 1e12
    found["fbn_far_delay_ps"] = fbn_far * 1e12
    errors, checked = ring_count_errors(free, level)
    found["ring_count_steps"] = checked
    found["ring_count_errors"] = errors
    found["free_windows"] = len(rising(free["time"], free["sel"], level)) + len(rising(free["time"], free["hold"], level))

    # fbn and div are looked for within half a ring period of the reference edge plus fbn's delay
    judged = [judge_point(waves, level, "point %d" % index, period, fbn) for index, waves in enumerate(points)]
    early = [point for point in judged if point["offset"] > 0]
    late = [point for point in judged if point["offset"] < 0]
    if not early or not late:
        raise CheckError("stepped runs must cover both sides, found %d early and %d late" % (len(early), len(late)))

    for index, point in enumerate(judged):
        found["point%d_step" % index] = point["step"]
        found["point%d_offset" % index] = point["offset"]
        found["point%d_slips" % index] = abs(point["fbn_slip"]) + abs(point["div_slip"])
        found["point%d_misses" % index] = point["misses"]
        found["point%d_shut" % index] = point["shut"]
        found["point%d_release_ps" % index] = point["release"] * 1e12
        found["point%d_hold_periods" % index] = point["hold"] / period

    for side, group in (("early", early), ("late", late)):
        held, limit = capture(group)
        found["capture_%s" % side] = held
        if limit is not None:
            found["not_captured_%s" % side] = limit

    # in-phase error at release over the held phases
    releases = [point["release"] * 1e12 for point in judged]
    found["release_ps"] = float(np.mean(releases))
    found["release_min_ps"] = min(releases)
    found["release_max_ps"] = max(releases)
    found["release_core1_ps"] = float(np.mean([point["release_core1"] for point in judged])) * 1e12

    # shortest pulses over the captured runs and the stop run
    stopped = stop_figures(stop, level, fbn) if stop is not None else {}
    captured = [point for point in judged if point["captured"]]
    taps = [100 * point["pulse_o1"] for point in captured]
    muxes = [100 * point["pulse_m1"] for point in captured]
    held = [100 * point["pulse_m2"] for point in judged]
    if stopped:
        taps.append(stopped["min_pulse_stop_pct"])
        muxes.append(stopped["min_pulse_mux_stop_pct"])
    if not taps:
        raise CheckError("no stepped run was captured and there is no stop run, so no shortest pulse")
    found["min_pulse_pct"] = min(taps)
    found["min_pulse_mux_pct"] = min(muxes)
    found["min_pulse_hold_pct"] = min(held)
    found.update(stopped)

    if sweep is not None:
        offset, readings = late_offset(sweep, level)
        found["late_offset_ps"] = offset * 1e12
        found["late_readings"] = readings
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the counter testbench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--no-stop", action="store_true",
                        help="folder made with stop_run=0: no stop run and no early/late sweep")
    parser.add_argument("--netlist", help="netlist for the FET count (default cells.spice in the run "
                                          "folder, else $SIGNOFF_NETLIST)")
    options = parser.parse_args(argv)
    try:
        if not options.dir:
            raise CheckError("no run folder: set SIGNOFF_DIR or give --dir")
        if not os.path.isdir(options.dir):
            raise CheckError("%s: no such folder" % options.dir)
        check_log(options.dir)
        netlist = options.netlist or os.path.join(options.dir, "cells.spice")
        if not options.netlist and not os.path.isfile(netlist) and os.environ.get("SIGNOFF_NETLIST"):
            netlist = os.environ["SIGNOFF_NETLIST"]
        fets = fet_count(netlist)
        free = load(os.path.join(options.dir, "counter_free.txt"), FREE)
        points = [load(path, PROBES) for path in point_files(options.dir)]
        extras = [os.path.join(options.dir, name) for name in ("counter_stop.txt", "counter_late.txt")]
        if not options.no_stop:
            stop = load(extras[0], PROBES)
            sweep = load(extras[1], SWEEP)
        elif any(os.path.exists(path) for path in extras):
            raise CheckError("%s exists but --no-stop was given" % " or ".join(extras))
        else:
            stop = sweep = None
        found = figures(free, points, stop, sweep)
    except CheckError as error:
        print("counter_capture: %s" % error, file=sys.stderr)
        return 1
    if stop is None:
        print("counter_capture: the stop run and the early/late sweep were not made (--no-stop), so their "
              "figures are not given", file=sys.stderr)
    found["counter_fets"] = fets
    for name, value in found.items():
        if isinstance(value, (int, np.integer)):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.5g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
