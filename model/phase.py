# ------------------------------------------------------------------------------
# phase.py
# Starting phase sweep and phase-step response
# ------------------------------------------------------------------------------

import math

from .loop import Loop

PS = 1e-12


# ------------------------------------------------------------------------------
# Release from a preset tap
# ------------------------------------------------------------------------------

def release_run(params, band, tap, trim, first_edge_s, cycles=40, nsel=7):
    """Detector errors (ps) of the cycles after a start's release.

    The reference's first rising edge is at time 0. The ring runs at the
    preset tap from its first edge at first_edge_s, and the logic's pins
    follow a release: inj_en from the first falling edge, cp_en with preset
    off one cycle later. A cycle without a comparison gives nan.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be 1 or more, got {cycles}")
    plant = Loop(params)
    plant.start_ring(band, nsel + 1, params.tap_voltage(tap), first_edge_s)
    state = dict(bias_en=1, preset=1, tap=tap, band=band, nsel=nsel, inj_en=0, cp_en=0, trim=trim)
    plant.cycle(**state)
    plant.cycle(**dict(state, inj_en=1))
    errors = []
    for _ in range(cycles):
        errors.append(plant.cycle(**dict(state, preset=0, inj_en=1, cp_en=1)).error_ps)
    return errors


def peak_error(errors):
    """Largest detector error after a release; a cycle without a comparison counts as infinite."""
    if not errors:
        raise ValueError("no detector errors")
    return max(math.inf if math.isnan(error) else abs(error) for error in errors)


def worst_phase(params, band, tap, trim, base_edge_s, points=16, cycles=40):
    """Ring start offsets over one ring period and the one with the largest peak error.

    Returns (offset_s, peak_ps, sweep), where sweep lists (offset_s, peak_ps).
    The offset delays the reference against the ring, as a later first
    reference edge does in the transistor deck. The first of equal peaks wins.
    """
    if points < 2:
        raise ValueError(f"points must be 2 or more, got {points}")
    period = 1.0 / params.frequency(band, params.tap_voltage(tap))
    sweep = []
    for k in range(points):
        offset = k * period / points
        errors = release_run(params, band, tap, trim, base_edge_s - offset, cycles)
        sweep.append((offset, peak_error(errors)))
    offset, peak = worst(sweep)
    return offset, peak, sweep


def worst(sweep):
    """The (offset, peak) pair with the largest peak, the first of equal peaks."""
    if not sweep:
        raise ValueError("an empty sweep has no worst phase")
    best = sweep[0]
    for entry in sweep[1:]:
        if entry[1] > best[1]:
            best = entry
    return best


# ------------------------------------------------------------------------------
# Phase step on the two-state loop
# ------------------------------------------------------------------------------

def step_response(beta, g, before, step_s, cycles=10):
    """Detector errors after the reference is delayed by step_s.

    The two-state loop is e = x + u, x' = (1 - beta) e, u' = u - g e. Its state
    comes from the last two errors before the step (s, oldest first), and the
    delay lowers x by step_s at the first comparison after it.
    """
    if len(before) < 2:
        raise ValueError("the state needs the last two errors before the step")
    if not 0 < beta < 1 or not g > 0:
        raise ValueError(f"beta must lie in (0, 1) and g be positive, got {beta} and {g}")
    e_last, e_now = before[-2], before[-1]
    if not all(map(math.isfinite, (e_last, e_now))):
        raise ValueError("an error before the step is not finite")

    # state after the comparison e_now
    u = e_now - (1 - beta) * e_last
    x = (1 - beta) * e_now
    u = u - g * e_now
    x -= step_s

    out = []
    for _ in range(cycles):
        e = x + u
        out.append(e)
        x, u = (1 - beta) * e, u - g * e
    return out
