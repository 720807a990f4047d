#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# band_range.py
# Oscillator bench: compliance range, then ring runs
# ------------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches" / "commands")]

from deck_runner import DeckError, simulate  # noqa: E402
from pump_range import FIGURES, RangeError, check_end, ring_params  # noqa: E402

PUMP_DECK = ROOT / "benches" / "decks" / "compliance.sp"
RING_DECK = ROOT / "benches" / "decks" / "osc.sp"

RING_FIGURES = ["comp_lo_v", "comp_hi_v", "f_low_mhz", "f_high_mhz", "overlap_pct", "temp_used_c", "vsup_v"]


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"osc: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return vdd, temp, Path(os.environ["SIGNOFF_DIR"]).resolve()


# ------------------------------------------------------------------------------
# Checks between the two decks
# ------------------------------------------------------------------------------

def _missing(found, names, deck):
    absent = [name for name in names if name not in found]
    if absent:
        raise BenchError(f"the {deck} deck printed no {absent[0]}")


def check_rings(found, ranged, vdd, temp):
    """Refuses ring runs made at another supply, temperature or range than the pump's."""
    _missing(found, RING_FIGURES, "ring")
    try:
        check_end(found, vdd, temp, "ring")
    except RangeError as error:
        raise BenchError(str(error)) from None
    for name, figure in (("comp_lo", "comp_lo_v"), ("comp_hi", "comp_hi_v")):
        if abs(found[figure] - ranged[name]) > 1e-5:
            raise BenchError(f"the ring deck used {figure} = {found[figure]} instead of {ranged[name]}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run():
    vdd, temp, folder = environment()

    # pump alone, at the corner's supply and temperature
    start = time.time()
    pump = simulate(PUMP_DECK, folder / "compliance", {"vsup": vdd, "temp_c": temp}, expect=list(FIGURES))
    try:
        ranged = ring_params(pump)
        check_end(pump, vdd, temp, "compliance")
    except RangeError as error:
        raise BenchError(str(error)) from None
    say(f"compliance: {time.time() - start:.0f} s")

    # The rings run in the bench's own folder, so their point file sits where
    # the tuning-curve plot looks for it.
    start = time.time()
    rings = simulate(RING_DECK, folder, ranged, expect=RING_FIGURES)
    check_rings(rings, ranged, vdd, temp)
    say(f"rings: {time.time() - start:.0f} s")
    return {name: rings[name] for name in RING_FIGURES}


def main():
    if len(sys.argv) > 1:
        say("takes no arguments; signoff sets the corner in the environment")
        return 2
    try:
        figures = run()
    except (BenchError, DeckError, OSError) as error:
        say(str(error))
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
