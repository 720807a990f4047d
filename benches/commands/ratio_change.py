#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ratio_change.py
# Ratio bench: 8 to 4 and back, output pulses
# ------------------------------------------------------------------------------

import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "commands"), str(ROOT / "benches" / "cosim")]

import closed_loop as bench  # noqa: E402
from deck_runner import DeckError  # noqa: E402
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from model.fit import FitError, pump, tuning  # noqa: E402
from model.params import example  # noqa: E402
from model.start import table  # noqa: E402

OUTPUTS       = ("clk1", "clk2", "clk3", "clk4")
RATIO         = 8
OTHER         = 4
RATIO_ADDRESS = 1
SETTLE_CYCLES = 2        # cycles in lock before the first write
AFTER_CYCLES  = 10       # cycles watched after each write
MIDDLE_CODE   = 16       # trim code; the ratio change does not depend on it
STEPS         = ["cp", "osc_points"]

# The run ends this far after the last window, which is time enough for the
# crossing of an edge at the window's end and no more.
TAIL_CYCLES = 0.25


def say(message):
    print(f"ratio: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Output pulses
# ------------------------------------------------------------------------------

def pulse_widths(time, voltage, start, stop, vdd):
    """High and low phases that begin and end inside [start, stop]."""
    level = {"threshold": vdd / 2, "hysteresis": 0.1 * vdd}
    rising = crossings(time, voltage, "rising", **level)
    falling = crossings(time, voltage, "falling", **level)
    edges = sorted([(t, 1) for t in rising if start <= t <= stop] + [(t, 0) for t in falling if start <= t <= stop])
    if len(edges) < 2:
        raise MeasureError(f"fewer than two edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    for (_, kind), (when, following) in zip(edges, edges[1:]):
        if kind == following:
            raise MeasureError(f"two {'rising' if kind else 'falling'} edges in a row at {when * 1e9:.3f} ns")
    return np.diff([t for t, _ in edges])


def min_pulse_pct(data, windows, vdd, half_period):
    """Shortest high or low phase over the outputs and windows, against half_period (%)."""
    if not half_period > 0:
        raise MeasureError("the nominal half period must be positive")
    shortest = np.inf
    for name in OUTPUTS:
        for start, stop in windows:
            shortest = min(shortest, pulse_widths(data["time"], data[name], start, stop, vdd).min())
    return 100 * shortest / half_period


def change_summary(data, window, vdd, half_period):
    """Shortest and longest phase (% of half_period) and edge count of each output in one window."""
    summary = {}
    for name in OUTPUTS:
        widths = pulse_widths(data["time"], data[name], *window, vdd)
        summary[name] = (100 * widths.min() / half_period, 100 * widths.max() / half_period, len(widths) + 1)
    return summary


# ------------------------------------------------------------------------------
# Start in lock
# ------------------------------------------------------------------------------

def tuned(figures, corner, vdd, temp):
    """Stand-in Params carrying the corner's measured pump, ladder and tuning.

    The band table and the taps need only these. The stand-in's detector,
    injection and trim values are never read here.
    """
    values, _ = pump(figures)
    ladder = dict(comp_lo=values["comp_lo"], comp_hi=values["comp_hi"])
    values.update(tuning(figures))
    values.update(ladder)
    try:
        return dataclasses.replace(example(corner), corner=corner, vdd=float(vdd), temp=float(temp), **values)
    except ValueError as error:
        raise FitError(f"measured tuning at {corner} is not usable: {error}") from None


def lock_start(params, ratio=RATIO):
    """The logic's table, band and tap for ratio, at the trim's middle code."""
    entries, band_counts, shape = table(params)
    band, tap, holds = entries[ratio - 4]
    if not holds:
        raise bench.BenchError(f"the measured tuning holds N = {ratio} in no band inside the ladder")
    return bench.cosim.Start(ratio=ratio, band=band, tap=tap, trim=MIDDLE_CODE, table=entries,
                             band_counts=band_counts, shape=shape)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def schedule(tref, tedge=None):
    """Write times, watched windows and the run's length in reference cycles.

    Each write lands on the reference's low phase and is taken at the next
    rising edge.
    """
    tedge = bench.TEDGE if tedge is None else tedge
    first = tedge + (SETTLE_CYCLES + 0.5) * tref
    second = first + (AFTER_CYCLES + 1) * tref
    windows = [(first, first + (AFTER_CYCLES + 0.5) * tref), (second, second + (AFTER_CYCLES + 0.5) * tref)]
    cycles = (windows[-1][1] - tedge) / tref + TAIL_CYCLES
    return (first, second), windows, round(cycles, 6)


def run():
    wall = time.time()
    corner, vdd, temp, folder = bench.model_bench.environment()
    netlist = os.environ["SIGNOFF_NETLIST"]
    say(f"{corner} at {vdd:g} V, {temp:g} C")

    # tuning and ladder at the corner, and the start in lock
    steps = bench.model_bench.Steps(folder)
    bench.model_bench.block_steps(steps, STEPS)
    if steps.errors:
        raise bench.BenchError("block steps failed:\n  " + "\n  ".join(steps.errors))
    params = tuned(steps.figures, corner, vdd, temp)
    bench.check_ladder(netlist)
    start = lock_start(params)
    tap_v = params.tap_voltage(start.tap)

    tref = params.t_ref
    (first, second), windows, cycles = schedule(tref)
    writes = [(first, RATIO_ADDRESS, OTHER - 1), (second, RATIO_ADDRESS, RATIO - 1)]
    settings = dict(tap_v=round(tap_v, 5), tref=tref, tedge=bench.TEDGE, cycles=cycles,
                    step_cycle=cycles + 1, step_s=0.0, **{f"bb{k}": (start.band >> k) & 1 for k in range(3)})

    run_folder = folder / "ratio"
    bench.cosim.build(run_folder, start, writes=writes, locked=True)
    say(f"whole loop in lock: band {start.band}, tap {start.tap}, {cycles} cycles, writes at "
        f"{first * 1e9:.2f} and {second * 1e9:.2f} ns")
    loop_seconds = bench.run_deck(run_folder, settings)

    data = read_wrdata(run_folder / "loop.txt", OUTPUTS)
    if data["time"][-1] < windows[-1][1]:
        raise MeasureError("loop.txt ends before the last window")
    half_period = 1 / (2 * RATIO * params.f_ref)
    out = dict(min_pulse_pct=min_pulse_pct(data, windows, vdd, half_period))

    # each change by output
    for label, window in zip(("down", "up"), windows):
        summary = change_summary(data, window, vdd, half_period)
        for name, (shortest, longest, edges) in summary.items():
            say(f"{label} change, {name}: {edges} edges, phases {shortest:.1f} to {longest:.1f} % of the half period")
        out[f"{label}_min_pct"] = min(shortest for shortest, _, _ in summary.values())
        out[f"{label}_max_pct"] = max(longest for _, longest, _ in summary.values())

    out.update(band=start.band, tap=start.tap, cycles=cycles, wall_loop_s=loop_seconds,
               wall_bench_s=time.time() - wall)
    return out


def main():
    try:
        out = run()
    except (bench.BenchError, DeckError, FitError, MeasureError, bench.cosim.BuildError, ValueError, OSError,
            bench.model_bench.BenchError) as error:
        say(str(error))
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
