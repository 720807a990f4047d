#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# counter_check.py
# Figures of the counter testbench from its waveforms
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, column_key, read_wrdata  # noqa: E402

DIVIDE  = 8
MATCHED = 4
PROBES  = ["v(o)", "v(m)", "v(ref_inj)", "v(sel)", "v(fbn)", "v(div)", "v(miss)", "v(up)", "v(dn)"]
RUNS    = {"free": ["v(o)", "v(m)", "v(fbn)", "v(div)"],
           "early": PROBES, "early3": PROBES, "late": PROBES, "stop": PROBES}
OFFSETS = ("early", "early3", "late")
FAILED  = ("Timestep too small", "simulation(s) aborted", "doAnalyses:")


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def load(folder, run, names):
    path = os.path.join(folder, "counter_%s.txt" % run)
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
    return {name: data[name] for name in ["time"] + keys}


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


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def swing_level(waves):
    level = 0.5 * (np.percentile(waves["o"], 99) + np.percentile(waves["o"], 1))
    if level < 0.5:
        raise CheckError("ring tap of the free run never swings")
    return level


def settled(waves, level):
    """Second wrap: the band, ratio and enable inputs are latched from then on."""
    wraps = rising(waves["time"], waves["fbn"], level)
    if len(wraps) < 2:
        raise CheckError("fewer than two wraps in a run")
    return wraps[1]


def ring_period(waves, level):
    edges = rising(waves["time"], waves["o"], level)
    edges = edges[edges > settled(waves, level)]
    if len(edges) < 4:
        raise CheckError("free run holds fewer than four ring cycles")
    return float(np.mean(np.diff(edges)))


def shortest_phase(waves, level, name):
    widths = phases(waves["time"], waves["m"], level, settled(waves, level))
    if len(widths) < 10:
        raise CheckError("%s run: mux output stopped" % name)
    return float(np.min(widths))


def offset_counts(waves, level, name):
    """Windows opened and misses raised once the reference leaves the ring's frequency."""
    references = rising(waves["time"], waves["ref_inj"], level)
    if len(references) < 8:
        raise CheckError("%s run holds fewer than eight reference edges" % name)
    switched = references[MATCHED] + 2e-9
    windows = [start for start, _ in high_pulses(waves["time"], waves["sel"], level) if start > switched]
    misses = rising(waves["time"], waves["miss"], level)
    return len(windows), int(np.sum(misses > switched))


def fb_delays(waves, level):
    """Feedback edge after the ring tap's wrap edge, from the second wrap on."""
    taps = rising(waves["time"], waves["o"], level)
    start = settled(waves, level)
    delays = []
    for edge in rising(waves["time"], waves["fbn"], level):
        before = taps[taps < edge]
        if edge > start and len(before):
            delays.append(edge - before[-1])
    return delays


def stop_figures(waves, level, period):
    time = waves["time"]
    references = rising(time, waves["ref_inj"], level)
    if len(references) < 4:
        raise CheckError("stop run holds fewer than four reference edges")
    gaps = np.diff(references)
    gap = int(np.argmax(gaps))
    reference_period = float(np.median(gaps))
    if gaps[gap] < 10 * reference_period:
        raise CheckError("stop run has no stopped reference")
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

    figures = {}
    figures["stop_us"] = (stopped_to - stopped_from) * 1e6
    figures["div_stop_edges"] = int(np.sum((divs > stopped_from) & (divs < stopped_to)))
    figures["div_stop_expected"] = (stopped_to - stopped_from) / period / DIVIDE
    figures["miss_count"] = int(np.sum((misses > stopped_from) & (misses < stopped_to)))
    figures["updn_max_ps"] = longest * 1e12
    figures["windows_after_restart"] = sum(1 for start, _ in windows if start > stopped_to)
    figures["start_offset_pct"] = start_offset(waves, level, period, windows, references)
    return figures


def start_offset(waves, level, period, windows, references):
    """Natural wrap edge of the tap against the reference edge of the first window."""
    if not windows:
        raise CheckError("stop run opened no window")
    opened = windows[0][0]
    taps = rising(waves["time"], waves["o"], level)
    wraps = rising(waves["time"], waves["fbn"], level)
    wraps = wraps[wraps > opened]
    after = references[references > opened]
    if not len(wraps) or not len(after):
        raise CheckError("stop run has no wrap or reference edge after its first window")
    edge = taps[taps < wraps[0]][-1]
    return 100 * (edge - after[0]) / period


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(runs):
    free = runs["free"]
    level = swing_level(free)
    period = ring_period(free, level)
    found = {"t_ring_ps": period * 1e12}

    shortest = {}
    for run in ("early", "early3", "late", "stop"):
        shortest[run] = 100 * shortest_phase(runs[run], level, run) / (period / 2)
        found["min_pulse_%s_pct" % run] = shortest[run]
    found["min_pulse_pct"] = min(shortest.values())

    for run in OFFSETS:
        windows, misses = offset_counts(runs[run], level, run)
        found["windows_%s" % run] = windows
        found["miss_%s" % run] = misses

    delays = fb_delays(free, level) + fb_delays(runs["late"], level)
    if not delays:
        raise CheckError("no feedback edge found")
    widths = [width for _, width in high_pulses(runs["late"]["time"], runs["late"]["fbn"], level)]
    if not widths:
        raise CheckError("late run holds no feedback pulse")
    found["fb_delay_ps"] = 1e12 * float(np.mean(delays))
    found["fb_delay_max_ps"] = 1e12 * float(np.max(delays))
    found["fb_width_min_ps"] = 1e12 * min(widths)

    found.update(stop_figures(runs["stop"], level, period))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the counter testbench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    try:
        if not options.dir:
            raise CheckError("no run folder: set SIGNOFF_DIR or give --dir")
        if not os.path.isdir(options.dir):
            raise CheckError("%s: no such folder" % options.dir)
        check_log(options.dir)
        runs = {run: load(options.dir, run, names) for run, names in RUNS.items()}
        found = figures(runs)
    except CheckError as error:
        print("counter_check: %s" % error, file=sys.stderr)
        return 1
    for name, value in found.items():
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.5g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
