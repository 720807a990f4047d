#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# counter_check.py
# Figures of the counter testbench from its waveforms
# ------------------------------------------------------------------------------
import os
import sys

import numpy as np

DIVIDE = 8
MATCHED = 4
RUNS = {
    "free": ["v(o)", "v(m)", "v(fbn)", "v(div)"],
    "early": ["v(o)", "v(m)", "v(ref_inj)", "v(sel)", "v(fbn)", "v(div)", "v(miss)", "v(up)", "v(dn)"],
    "early3": ["v(o)", "v(m)", "v(ref_inj)", "v(sel)", "v(fbn)", "v(div)", "v(miss)", "v(up)", "v(dn)"],
    "late": ["v(o)", "v(m)", "v(ref_inj)", "v(sel)", "v(fbn)", "v(div)", "v(miss)", "v(up)", "v(dn)"],
    "stop": ["v(o)", "v(m)", "v(ref_inj)", "v(sel)", "v(fbn)", "v(div)", "v(miss)", "v(up)", "v(dn)"],
}


def fail(message):
    sys.exit("counter_check: " + message)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def load(folder, run, names):
    path = os.path.join(folder, "counter_%s.txt" % run)
    if not os.path.isfile(path):
        fail("missing waveform file %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0] != "time" or header[1:] != names:
        fail("%s has columns %s, expected time %s" % (path, header, " ".join(names)))
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        fail("%s is garbled: %s" % (path, error))
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or data.shape[0] < 100:
        fail("%s holds too few rows or a wrong column count" % path)
    if not np.all(np.isfinite(data)):
        fail("%s holds values that are not numbers" % path)
    if np.any(np.diff(data[:, 0]) <= 0):
        fail("%s has a time column that does not increase" % path)
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name[2:-1]] = data[:, index + 1]
    return waves


# ------------------------------------------------------------------------------
# Measurements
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


def pulses(time, value, level, start):
    """Widths of complete high and low phases that begin after start."""
    times, direction = crossings(time, value, level)
    keep = times >= start
    times = times[keep]
    direction = direction[keep]
    widths = np.diff(times)
    return widths, direction[:-1]


def high_pulses(time, value, level):
    """(start, width) of every complete high phase."""
    times, direction = crossings(time, value, level)
    found = []
    for index in range(len(times) - 1):
        if direction[index] > 0 and direction[index + 1] < 0:
            found.append((times[index], times[index + 1] - times[index]))
    return found


def settled(waves, level):
    """Second wrap: the band, ratio and enable inputs are latched from then on."""
    wraps = rising(waves["time"], waves["fbn"], level)
    if len(wraps) < 3:
        fail("fewer than three wraps in a run")
    return wraps[1]


def fb_delays(waves, level):
    taps = rising(waves["time"], waves["o"], level)
    delays = []
    for edge in rising(waves["time"], waves["fbn"], level):
        before = taps[taps < edge]
        if edge > settled(waves, level) and len(before):
            delays.append(edge - before[-1])
    return delays


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ".")
    runs = {run: load(folder, run, names) for run, names in RUNS.items()}
    free = runs["free"]
    level = 0.5 * (np.percentile(free["o"], 99) + np.percentile(free["o"], 1))
    if level < 0.5:
        fail("ring tap of the free run never swings")

    # free-running period
    edges = rising(free["time"], free["o"], level)
    edges = edges[edges > settled(free, level)]
    if len(edges) < 4:
        fail("free run holds fewer than four ring cycles")
    period = float(np.mean(np.diff(edges)))
    print("t_ring_ps = %.1f" % (period * 1e12))

    # shortest phase of the mux output
    shortest = {}
    for run in ("early", "early3", "late", "stop"):
        waves = runs[run]
        widths, _ = pulses(waves["time"], waves["m"], level, settled(waves, level))
        if len(widths) < 10:
            fail("%s run: mux output stopped" % run)
        shortest[run] = 100 * float(np.min(widths)) / (period / 2)
        print("min_pulse_%s_pct = %.1f" % (run, shortest[run]))
    print("min_pulse_pct = %.1f" % min(shortest.values()))

    # windows and timeouts once the reference runs off the ring's frequency
    for run in ("early", "early3", "late"):
        waves = runs[run]
        references = rising(waves["time"], waves["ref_inj"], level)
        if len(references) < 8:
            fail("%s run holds fewer than eight reference edges" % run)
        switched = references[MATCHED] + 2e-9
        windows = [start for start, _ in high_pulses(waves["time"], waves["sel"], level) if start > switched]
        misses = rising(waves["time"], waves["miss"], level)
        misses = misses[misses > switched]
        print("windows_%s = %d" % (run, len(windows)))
        print("miss_%s = %d" % (run, len(misses)))

    # feedback edge delay after the wrap edge of the ring tap
    delays = fb_delays(free, level) + fb_delays(runs["late"], level)
    if not delays:
        fail("no feedback edge found")
    print("fb_delay_ps = %.1f" % (1e12 * float(np.mean(delays))))
    print("fb_delay_max_ps = %.1f" % (1e12 * float(np.max(delays))))
    widths = [width for _, width in high_pulses(runs["late"]["time"], runs["late"]["fbn"], level)]
    print("fb_width_min_ps = %.1f" % (1e12 * min(widths)))

    # stopped reference
    waves = runs["stop"]
    time = waves["time"]
    references = rising(time, waves["ref_inj"], level)
    if len(references) < 4:
        fail("stop run holds fewer than four reference edges")
    gaps = np.diff(references)
    gap = int(np.argmax(gaps))
    reference_period = float(np.median(gaps))
    if gaps[gap] < 10 * reference_period:
        fail("stop run has no stopped reference")
    stopped_from = references[gap] + reference_period / 2
    stopped_to = references[gap + 1]
    print("stop_us = %.3f" % ((stopped_to - stopped_from) * 1e6))

    divs = rising(time, waves["div"], level)
    inside = divs[(divs > stopped_from) & (divs < stopped_to)]
    print("div_stop_edges = %d" % len(inside))
    print("div_stop_expected = %.1f" % ((stopped_to - stopped_from) / period / DIVIDE))
    misses = rising(time, waves["miss"], level)
    print("miss_count = %d" % len(misses[(misses > stopped_from) & (misses < stopped_to)]))

    longest = 0.0
    for name in ("up", "dn"):
        for start, width in high_pulses(time, waves[name], level):
            if stopped_from < start < stopped_to:
                longest = max(longest, width)
    print("updn_max_ps = %.1f" % (longest * 1e12))

    windows = high_pulses(time, waves["sel"], level)
    after = [start for start, _ in windows if start > stopped_to]
    print("windows_after_restart = %d" % len(after))

    # start: first window after injection is enabled, natural wrap edge against the reference edge
    if not windows:
        fail("stop run opened no window")
    opened = windows[0][0]
    taps = rising(time, waves["o"], level)
    wraps = rising(time, waves["fbn"], level)
    wrap = wraps[wraps > opened][0]
    edge = taps[taps < wrap][-1]
    reference = references[references > opened][0]
    print("start_offset_pct = %.1f" % (100 * (edge - reference) / period))
    return 0


if __name__ == "__main__":
    sys.exit(main())
