#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# counter_check.py
# Capture and stop figures of the counter testbench
# ------------------------------------------------------------------------------
import argparse
import glob
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, column_key, read_wrdata  # noqa: E402

DIVIDE  = 8
STEPPED = 2
CHECKED = 3
PROBES  = ["v(o1)", "v(xarray.m1)", "v(ref_inj_c1)", "v(sel)", "v(fbn)", "v(div)", "v(miss)",
           "v(up)", "v(dn)"]
FREE    = ["v(o1)", "v(ref_inj_c1)", "v(fbn)", "v(div)"]
FAILED  = ("Timestep too small", "simulation(s) aborted", "doAnalyses:")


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
    """Ring period once the reference toggles, 8 rises as in the deck."""
    references = rising(waves["time"], waves["ref_inj_c1"], level)
    if not len(references):
        raise CheckError("free run holds no reference edge")
    taps = rising(waves["time"], waves["o1"], level)
    taps = taps[taps > references[0]]
    if len(taps) < DIVIDE + 1:
        raise CheckError("free run holds fewer than %d ring rises after the reference starts" % (DIVIDE + 1))
    return (taps[DIVIDE] - taps[0]) / DIVIDE


# ------------------------------------------------------------------------------
# Stepped runs
# ------------------------------------------------------------------------------
def judge_point(waves, level, name):
    """Offset of the stepped edge in ring periods, slips of fbn and div, misses, shortest pulses."""
    time = waves["time"]
    references = rising(time, waves["ref_inj_c1"], level)
    if len(references) < CHECKED + 1:
        raise CheckError("%s holds %d reference edges, expected %d" % (name, len(references), CHECKED + 1))
    reference_period = references[1] - references[0]
    period = reference_period / DIVIDE
    if abs(references[CHECKED] - references[STEPPED] - reference_period) > 0.02 * reference_period:
        raise CheckError("%s: reference train after the step has another period" % name)
    offset = (references[STEPPED] - references[1] - reference_period) / period

    result = {"offset": offset, "period": period}
    for signal in ("fbn", "div"):
        edges = rising(time, waves[signal], level)
        locked = edges[np.abs(edges - references[1]) < period / 2]
        if len(locked) != 1:
            raise CheckError("%s: %d %s rises at the first injected edge, expected 1" % (name, len(locked), signal))
        phase = locked[0] - references[1]
        result["%s_slip" % signal] = slip(edges, references[CHECKED] + phase, period)

    misses = rising(time, waves["miss"], level)
    result["misses"] = int(np.sum(misses > references[1] + period / 2))
    result["captured"] = result["fbn_slip"] == 0 and result["div_slip"] == 0 and result["misses"] == 0
    result["pulse_o1"] = shortest_phase(waves, "o1", level, references[0], name) / (period / 2)
    result["pulse_m1"] = shortest_phase(waves, "m1", level, references[0], name) / (period / 2)
    return result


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
def stop_figures(waves, level):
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
    locked = fbns[np.abs(fbns - references[1]) < period / 2]
    if len(locked) != 1:
        raise CheckError("stop run: %d fbn rises at the first injected edge, expected 1" % len(locked))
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
# Figures
# ------------------------------------------------------------------------------
def figures(free, points, stop=None):
    """Every figure; stop is None for a folder made without the stop run."""
    level = swing_level(free)
    found = {"t_ring_ps": free_period(free, level) * 1e12}

    judged = [judge_point(waves, level, "point %d" % index) for index, waves in enumerate(points)]
    early = [point for point in judged if point["offset"] > 0]
    late = [point for point in judged if point["offset"] < 0]
    if not early or not late:
        raise CheckError("stepped runs must cover both sides, found %d early and %d late" % (len(early), len(late)))

    for index, point in enumerate(judged):
        found["point%d_offset" % index] = point["offset"]
        found["point%d_slips" % index] = abs(point["fbn_slip"]) + abs(point["div_slip"])
        found["point%d_misses" % index] = point["misses"]

    for side, group in (("early", early), ("late", late)):
        held, limit = capture(group)
        found["capture_%s" % side] = held
        if limit is not None:
            found["not_captured_%s" % side] = limit

    # shortest pulses over the captured runs and the stop run
    stopped = stop_figures(stop, level) if stop is not None else {}
    captured = [point for point in judged if point["captured"]]
    taps = [100 * point["pulse_o1"] for point in captured]
    muxes = [100 * point["pulse_m1"] for point in captured]
    if stopped:
        taps.append(stopped["min_pulse_stop_pct"])
        muxes.append(stopped["min_pulse_mux_stop_pct"])
    if not taps:
        raise CheckError("no stepped run was captured and there is no stop run, so no shortest pulse")
    found["min_pulse_pct"] = min(taps)
    found["min_pulse_mux_pct"] = min(muxes)
    found.update(stopped)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the counter testbench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--no-stop", action="store_true",
                        help="folder made with stop_run=0: no counter_stop.txt and no stop figures")
    options = parser.parse_args(argv)
    try:
        if not options.dir:
            raise CheckError("no run folder: set SIGNOFF_DIR or give --dir")
        if not os.path.isdir(options.dir):
            raise CheckError("%s: no such folder" % options.dir)
        check_log(options.dir)
        free = load(os.path.join(options.dir, "counter_free.txt"), FREE)
        points = [load(path, PROBES) for path in point_files(options.dir)]
        stop_path = os.path.join(options.dir, "counter_stop.txt")
        if not options.no_stop:
            stop = load(stop_path, PROBES)
        elif os.path.exists(stop_path):
            raise CheckError("%s exists but --no-stop was given" % stop_path)
        else:
            stop = None
        found = figures(free, points, stop)
    except CheckError as error:
        print("counter_check: %s" % error, file=sys.stderr)
        return 1
    if stop is None:
        print("counter_check: the stop run was not made (--no-stop), so no stop figures are given", file=sys.stderr)
    for name, value in found.items():
        if isinstance(value, (int, np.integer)):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.5g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
