# ------------------------------------------------------------------------------
# pump_range.py
# Compliance range handed from the pump's deck to the rings
# ------------------------------------------------------------------------------

FIGURES = ("comp_lo_v", "comp_hi_v", "temp_used_c", "vsup_v")


class RangeError(ValueError):
    pass


def ring_params(found):
    """Deck parameters of the ring runs from the compliance deck's figures."""
    if found is None:
        raise RangeError("the compliance step gave no figures")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RangeError(f"the compliance deck printed no {missing[0]}")
    lo, hi = found["comp_lo_v"], found["comp_hi_v"]
    if not 0 < lo < hi < found["vsup_v"]:
        raise RangeError(f"the compliance range {lo} to {hi} V does not lie inside 0 to {found['vsup_v']} V")
    return {"comp_lo": lo, "comp_hi": hi}


def check_end(found, vsup, temp, deck):
    """Refuses a deck that ran at another supply or temperature than vsup and temp."""
    if abs(found["vsup_v"] - vsup) > 1e-4 or abs(found["temp_used_c"] - temp) > 0.01:
        raise RangeError(f"the {deck} deck ran at {found['vsup_v']} V, {found['temp_used_c']} C "
                         f"instead of {vsup} V, {temp} C")
