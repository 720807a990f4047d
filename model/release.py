# ------------------------------------------------------------------------------
# release.py
# Release error and feedback delay from the release deck
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, column_key, crossings, read_wrdata  # noqa: E402

COUNT  = 8
COLUMNS = ["v(ref_inj_c1)", "v(o1)", "v(o2)", "v(o3)", "v(o4)", "v(fbn)", "v(sel)"]

# A gap in core 1's edges longer than this many ring periods is the hold.
HOLD_PERIODS = 1.5


class ReleaseError(ValueError):
    pass


def figures(path):
    """release_ps, fbn_delay_ps, release_skew_ps and ring_mhz from release.txt."""
    try:
        data = read_wrdata(path)
    except MeasureError as error:
        raise ReleaseError(str(error)) from None
    missing = [name for name in ["time"] + COLUMNS if column_key(name) not in data]
    if missing:
        raise ReleaseError(f"{path} has no column {missing[0]}")
    time = data["time"]
    try:
        ref = crossings(time, data["ref_inj_c1"])
        taps = [crossings(time, data[f"o{k}"]) for k in range(1, 5)]
        fbn = crossings(time, data["fbn"])
    except MeasureError as error:
        raise ReleaseError(f"{path}: {error}") from None
    return edges(ref, taps, fbn)


def edges(ref, taps, fbn, count=COUNT):
    """Figures from rising edge times (s): reference at core 1, four taps, fbn."""
    ring = np.asarray(taps[0])
    if len(ring) < count + 4 or len(ref) < 3:
        raise ReleaseError(f"{len(ring)} edges of core 1 and {len(ref)} reference edges are too few")

    # hold: the one long gap in core 1's edges
    gaps = np.diff(ring)
    period = np.median(gaps)
    held = np.flatnonzero(gaps > HOLD_PERIODS * period)
    if len(held) != 1:
        raise ReleaseError(f"expected one hold in core 1's edges, found {len(held)} gaps over "
                           f"{HOLD_PERIODS} ring periods")
    before, after = ring[:held[0] + 1], ring[held[0] + 1:]
    free = np.diff(before[-(count + 1):])
    if len(free) < count // 2:
        raise ReleaseError("too few free-running edges before the hold")
    period = free.mean()

    # feedback delay: each fbn edge after the tap edge that made it
    delays = []
    for t in fbn[fbn < before[-1] + period / 2]:
        source = before[before <= t]
        if len(source):
            delays.append(t - source[-1])
    if not delays:
        raise ReleaseError("no fbn edge while the ring ran free")

    # release edge, then the first comparison one reference period later
    released = ref[ref <= after[0]]
    if not len(released):
        raise ReleaseError("no reference edge before the release")
    first = ref[ref > released[-1] + period / 2]
    if not len(first):
        raise ReleaseError("the run ends before the first reference edge after the release")
    t_ref = first[0] - released[-1]
    slot = after[np.argmin(np.abs(after - first[0]))]
    if abs(slot - first[0]) > period / 2:
        raise ReleaseError("core 1 has no edge within half a ring period of the first reference edge "
                           "after the release")

    # error at the first comparison less the drift of N free ring periods
    error = slot - first[0]
    drift = count * period - t_ref
    spread = [np.asarray(tap)[np.argmin(np.abs(np.asarray(tap) - slot))] for tap in taps]
    return {
        "release_ps": (error - drift) * 1e12,
        "fbn_delay_ps": float(np.median(delays)) * 1e12,
        "release_skew_ps": (max(spread) - min(spread)) * 1e12,
        "ring_mhz": 1e-6 / period,
    }


def feedback_delay(tap, fbn):
    """Median delay (s) from each fbn rising edge back to the core 1 tap edge before it."""
    tap, fbn = np.asarray(tap), np.asarray(fbn)
    if len(tap) < 2:
        raise ReleaseError(f"{len(tap)} edges of core 1 are too few for a feedback delay")
    period = np.median(np.diff(tap))
    delays = []
    for t in fbn:
        source = tap[tap <= t]
        if len(source) and t - source[-1] < period:
            delays.append(t - source[-1])
    if not delays:
        raise ReleaseError("no fbn edge follows a core 1 edge within a ring period")
    return float(np.median(delays))


def feedback_figures(path):
    """fbn_delay_ps from a counter bench run that saved o1 and fbn."""
    try:
        data = read_wrdata(path)
    except MeasureError as error:
        raise ReleaseError(str(error)) from None
    missing = [name for name in ("time", "o1", "fbn") if column_key(name) not in data]
    if missing:
        raise ReleaseError(f"{path} has no column {missing[0]}")
    try:
        tap = crossings(data["time"], data["o1"])
        fbn = crossings(data["time"], data["fbn"])
    except MeasureError as error:
        raise ReleaseError(f"{path}: {error}") from None
    return {"fbn_delay_ps": feedback_delay(tap, fbn) * 1e12}


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: release.py RELEASE_TXT", file=sys.stderr)
        return 2
    try:
        found = figures(args[0])
    except ReleaseError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
