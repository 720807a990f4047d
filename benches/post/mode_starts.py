#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mode_starts.py
# Array mode at the end of each start
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, crossings, read_wrdata  # noqa: E402

TAPS     = ("o1", "o2", "o3", "o4")
PROBE    = "modes_0.txt"   # the in-phase start
STARTS   = ("modes_1.txt", "modes_2.txt", "modes_3.txt", "modes_4.txt")
IN_PHASE = 0.05            # largest distance from the probe's final phases, ring periods
FINAL    = 5               # cycles of o1 judged at the end of a start
FLOOR    = 0.002           # deviations below this, ring periods, are left out of the decay


def options(argv):
    parser = argparse.ArgumentParser(description="Count the mode starts that end outside the in-phase mode.")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")),
                        help="run folder holding the start files, default $SIGNOFF_DIR or .")
    return parser.parse_args(argv)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def phase_table(time, taps, vdd):
    """Phase of cores 2 to 4 against core 1 at each rising edge of o1, in ring periods.

    Returns the edges of o1, the ring period and one row a cycle. A core with no
    rising edge within half a period of core 1's gets nan in that cycle.
    """
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V must be positive")
    edges = [crossings(time, tap, "rising", threshold=vdd / 2, hysteresis=0.1 * vdd) for tap in taps]
    first = edges[0]
    if len(first) < FINAL + 3:
        return first, np.nan, np.full((len(first), len(taps) - 1), np.nan)

    # edges of o1 too near either end of the run can lose their partners
    period = np.median(np.diff(first[len(first) // 2:]))
    first = first[(first - period / 2 >= time[0]) & (first + period / 2 <= time[-1])]
    table = np.full((len(first), len(taps) - 1), np.nan)
    for column, other in enumerate(edges[1:]):
        if len(other) == 0:
            continue
        if len(other) == 1:
            nearest = np.zeros(len(first), dtype=int)
        else:
            after = np.clip(np.searchsorted(other, first), 1, len(other) - 1)
            before = after - 1
            nearest = np.where(np.abs(other[before] - first) <= np.abs(other[after] - first), before, after)
        offsets = (other[nearest] - first) / period
        offsets[np.abs(offsets) > 0.5] = np.nan
        table[:, column] = offsets
    return first, period, table


def wrap(phase):
    """Phase in ring periods folded into [-0.5, 0.5)."""
    return (np.asarray(phase) + 0.5) % 1.0 - 0.5


def judge(time, taps, vdd, reference):
    """In phase or not, largest final phase difference and decay of one start.

    reference holds the final phases of cores 2 to 4 in the in-phase probe.
    """
    first, period, table = phase_table(time, taps, vdd)
    result = {"in_phase": False, "final": np.nan, "phases": None, "decay": np.nan, "why": ""}

    # the ring must still run at the end, on every core
    if not np.isfinite(period):
        result["why"] = f"o1 made {len(first)} rising edges, {FINAL + 3} needed"
        return result
    if time[-1] - first[-1] > 2 * period:
        result["why"] = f"o1 stopped at {first[-1] * 1e9:.3f} ns"
        return result
    final = table[-FINAL:]
    if np.isnan(final).any():
        missing = sorted({TAPS[column + 1] for column in np.flatnonzero(np.isnan(final).any(axis=0))})
        result["why"] = f"{', '.join(missing)} without an edge near o1's in the last {FINAL} cycles"
        return result

    # The array's own asymmetry can hold the in-phase mode some degrees off zero, so a
    # start is judged against the phases that the in-phase probe ends with.
    result["final"] = np.abs(final).max()
    result["phases"] = np.median(final, axis=0)
    away = np.abs(wrap(final - reference)).max()
    result["in_phase"] = bool(away <= IN_PHASE)
    if not result["in_phase"]:
        result["why"] = f"{away * 360:.1f} degrees from the in-phase probe at the end"

    # deviation from the last cycle, shrinking by the decay each cycle
    deviation = np.abs(wrap(table - table[-1])).max(axis=1)
    ratios = []
    for n in range(len(deviation) - 1):
        if np.isfinite(deviation[n]) and np.isfinite(deviation[n + 1]) and deviation[n] > FLOOR:
            ratios.append(max(deviation[n + 1], 1e-6) / deviation[n])
    if ratios:
        result["decay"] = float(np.exp(np.mean(np.log(ratios))))
    return result


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def main(argv=None):
    args = options(argv)
    results = []
    try:
        reference = np.zeros(len(TAPS) - 1)
        for name in (PROBE, *STARTS):
            data = read_wrdata(args.dir / name, ("vdd", *TAPS))
            vdd = float(np.median(data["vdd"]))
            result = judge(data["time"], [data[tap] for tap in TAPS], vdd, reference)
            if name == PROBE:
                if result["phases"] is None:
                    raise MeasureError(f"{args.dir / name}: the in-phase probe gives no final phases, "
                                       f"{result['why']}")
                reference = result["phases"]
            else:
                results.append(result)
    except MeasureError as problem:
        print(f"mode_starts: {problem}", file=sys.stderr)
        return 1

    for number, result in enumerate(results, start=1):
        state = "in phase" if result["in_phase"] else f"not in phase ({result['why']})"
        if np.isfinite(result["decay"]):
            decay = f"decay {result['decay']:.4g} a cycle"
        else:
            decay = f"no cycle more than {FLOOR} of a period from its final phases"
        print(f"start {number}: {state}, {decay}")

    bad = sum(not result["in_phase"] for result in results)
    finals = [result["final"] for result in results if np.isfinite(result["final"])]
    decays = [result["decay"] for result in results if np.isfinite(result["decay"])]
    print(f"bad_starts = {bad}")
    if finals:
        print(f"final_phase_deg = {max(finals) * 360:.6g}")
    else:
        print("mode_starts: no start ended with every core running, so no final phase", file=sys.stderr)
    if decays:
        print(f"decay_per_cycle = {max(decays):.6g}")
    else:
        print(f"mode_starts: no start left the in-phase mode by more than {FLOOR} of a period, "
              "so no decay", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
