# ------------------------------------------------------------------------------
# start.py
# Band table, preset band and tap from the model
# ------------------------------------------------------------------------------

import math

from .params import BANDS, TAPS

RATIOS    = (4, 5, 6, 7, 8)
COUNT_MAX = 511
MID_TAP   = 32
SHAPE     = 3


def count(params, band, vctrl):
    """Ring edges in 32 reference cycles, as the logic's count reads them."""
    return min(COUNT_MAX, max(1, round(32 * params.frequency(band, vctrl) / params.f_ref)))


def vctrl_for(params, band, f_target):
    """Control voltage at which a band runs at f_target, or None outside the compliance range."""
    low, high = params.comp_lo, params.comp_hi
    f_low, f_high = params.frequency(band, low), params.frequency(band, high)
    if not min(f_low, f_high) <= f_target <= max(f_low, f_high):
        return None
    rising = f_high > f_low
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (params.frequency(band, middle) < f_target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def tap_estimate(params, vctrl):
    """Ladder position of a control voltage in taps.

    It carries 4 fraction bits, as the logic's estimates do, so that equal
    distances from the middle tie as they do there.
    """
    return round(16 * params.tap_position(vctrl)) / 16


def preset(params, n):
    """(band, tap, holds) for ratio n, chosen as the logic chooses from its table.

    The band whose tap lies nearest the middle of the ladder wins, a tie going
    to the slower band, and the tap is the estimate rounded to the fast side.
    Where no band holds the ratio inside the ladder, the nearest band is given
    with holds False.
    """
    if n not in RATIOS:
        raise ValueError(f"ratio {n} outside {RATIOS[0]} to {RATIOS[-1]}")
    f_target = n * params.f_ref
    rising = params.frequency(0, params.comp_hi) > params.frequency(0, params.comp_lo)
    best = None
    for band in range(BANDS):
        vctrl = vctrl_for(params, band, f_target)
        if vctrl is None:
            edge = params.comp_hi if (params.frequency(band, params.comp_hi) < f_target) == rising \
                else params.comp_lo
            position, holds = tap_estimate(params, edge), False
        else:
            position, holds = tap_estimate(params, vctrl), True
        holds = holds and 0.0 <= position <= TAPS - 1
        score = (not holds, abs(position - (TAPS - 1) / 2))
        if best is None or score <= best[0]:
            tap = math.ceil(position) if rising else math.floor(position)
            best = (score, band, min(TAPS - 1, max(0, tap)), holds)
    return best[1], best[2], best[3]


def table(params):
    """Band table of the logic for N = 4 to 8, and its band and shape counts."""
    entries = [preset(params, n) for n in RATIOS]
    middle = params.tap_voltage(MID_TAP)
    band_counts = [count(params, band, middle) for band in range(BANDS)]
    shape = tuple(count(params, SHAPE, params.tap_voltage(tap)) for tap in (0, MID_TAP, TAPS - 1))
    return entries, band_counts, shape


def trim_code(params):
    """Code at which the injected edge's static error is nulled, as the trim search ends."""
    return min(31, max(0, 16 + round(params.trim_offset_ps / params.trim_step_ps)))
