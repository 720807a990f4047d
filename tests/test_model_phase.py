# ------------------------------------------------------------------------------
# test_model_phase.py
# Preset table, starting phase sweep and step response
# ------------------------------------------------------------------------------

import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.params import example  # noqa: E402
from model.phase import peak_error, release_run, step_response, worst, worst_phase  # noqa: E402
from model.start import count, preset, table, tap_estimate, trim_code, vctrl_for  # noqa: E402

PS = 1e-12


def flat(**changes):
    """Stand-in whose bands are exactly 100 MHz apart at every control voltage."""
    base = dict(band_f_mid=[900e6 - 100e6 * band for band in range(8)], leak=0.0)
    base.update(changes)
    return replace(example("tt"), **base)


# ------------------------------------------------------------------------------
# Preset band and tap
# ------------------------------------------------------------------------------

def test_vctrl_for_inverts_the_tuning():
    params = example("tt")
    vctrl = vctrl_for(params, 1, 600e6)
    assert params.frequency(1, vctrl) == pytest.approx(600e6, rel=1e-9)
    assert vctrl_for(params, 7, 600e6) is None


def test_tap_estimate_known_answer():
    params = example("tt")
    step = (params.comp_hi - params.comp_lo) / 64
    assert tap_estimate(params, params.comp_lo + 10.5 * step) == pytest.approx(10.0)
    assert tap_estimate(params, params.tap_voltage(41)) == pytest.approx(41.0)


def test_preset_takes_the_most_central_tap_on_the_fast_side():
    params = example("tt")
    band, tap, holds = preset(params, 8)
    assert holds
    estimates = {b: tap_estimate(params, vctrl_for(params, b, 600e6)) for b in range(8)
                 if vctrl_for(params, b, 600e6) is not None}
    assert band == min(estimates, key=lambda b: abs(estimates[b] - 31.5))
    assert tap == math.ceil(estimates[band])
    assert params.frequency(band, params.tap_voltage(tap)) >= 600e6


def test_preset_tie_goes_to_the_slower_band():
    # bands 2 and 3 tie when their taps sit equally far from 31.5
    params = example("tt")
    low, high = params.tap_voltage(20), params.tap_voltage(43)
    ratio_low, ratio_high = params.ratio(low), params.ratio(high)
    f_mid = list(params.band_f_mid)
    f_mid[2], f_mid[3] = 600e6 / ratio_low, 600e6 / ratio_high
    f_mid = [f if b in (2, 3) else (5e9 - 1e9 * b if b < 2 else 1e6 * (8 - b)) for b, f in enumerate(f_mid)]
    band, _, holds = preset(replace(params, band_f_mid=f_mid), 8)
    assert holds and band == 3


def test_preset_refuses_and_flags():
    with pytest.raises(ValueError, match="ratio 9"):
        preset(example("tt"), 9)
    band, _, holds = preset(flat(band_f_mid=[200e6 - 10e6 * b for b in range(8)]), 8)
    assert not holds


def test_table_counts():
    params = flat()
    entries, band_counts, shape = table(params)
    assert len(entries) == 5 and len(band_counts) == 8
    middle = params.tap_voltage(32)
    assert band_counts[0] == round(32 * params.frequency(0, middle) / 75e6)
    assert shape[1] == band_counts[3] and shape[0] < shape[1] < shape[2]
    assert count(params, 0, middle) == band_counts[0]


@pytest.mark.parametrize("offset, code", [(0.0, 16), (72.0, 26), (-36.0, 11), (500.0, 31), (-500.0, 0)])
def test_trim_code(offset, code):
    assert trim_code(replace(example("tt"), trim_offset_ps=offset, trim_step_ps=7.2)) == code


# ------------------------------------------------------------------------------
# Starting phase
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sweep, expected", [
    ([(0.0, 10.0), (1.0, 30.0), (2.0, 20.0)], (1.0, 30.0)),
    ([(2.0, 20.0), (1.0, 30.0), (0.0, 10.0)], (1.0, 30.0)),
    ([(0.0, 30.0), (1.0, 30.0)], (0.0, 30.0)),
    ([(0.0, 5.0), (1.0, math.inf)], (1.0, math.inf)),
])
def test_worst_both_orders(sweep, expected):
    assert worst(sweep) == expected


def test_worst_and_peak_refuse_empty():
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        peak_error([])


def test_peak_error_counts_a_missing_comparison_as_infinite():
    assert peak_error([10.0, -40.0, 5.0]) == 40.0
    assert peak_error([10.0, math.nan]) == math.inf


def test_release_run_from_a_ring_in_phase():
    # hold off, no static error: a ring whose edge meets the reference starts without error
    params = replace(example("tt"), trim_offset_ps=0.0, leak=0.0, hold=False, icp_dn=example("tt").icp_up)
    band, tap, _ = preset(params, 8)
    period = 1 / params.frequency(band, params.tap_voltage(tap))
    errors = release_run(params, band, tap, 16, -20 * period, cycles=5)
    assert len(errors) == 5 and all(math.isfinite(e) for e in errors)


def test_worst_phase_sweeps_one_ring_period():
    params = replace(example("tt"), hold=False)
    band, tap, _ = preset(params, 8)
    period = 1 / params.frequency(band, params.tap_voltage(tap))
    offset, peak, sweep = worst_phase(params, band, tap, 16, -10e-9, points=8, cycles=10)
    assert [o for o, _ in sweep] == pytest.approx([k * period / 8 for k in range(8)])
    assert (offset, peak) == worst(sweep)
    with pytest.raises(ValueError):
        worst_phase(params, band, tap, 16, -10e-9, points=1)


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def test_step_response_known_answer():
    errors = step_response(0.25, 0.1, [0.0, 0.0], 100 * PS, cycles=3)
    assert errors == pytest.approx([-100 * PS, -65 * PS, -32.25 * PS])


def test_step_response_continues_the_state():
    beta, g = 0.35, 0.2
    x, u, trace = 50 * PS, -30 * PS, []
    for _ in range(8):
        e = x + u
        trace.append(e)
        x, u = (1 - beta) * e, u - g * e
    assert step_response(beta, g, trace[2:4], 0.0, cycles=4) == pytest.approx(trace[4:8], abs=1e-18)


def test_step_response_refuses():
    with pytest.raises(ValueError, match="last two"):
        step_response(0.3, 0.2, [0.0], 1e-10)
    with pytest.raises(ValueError, match="beta"):
        step_response(1.2, 0.2, [0.0, 0.0], 1e-10)
    with pytest.raises(ValueError, match="not finite"):
        step_response(0.3, 0.2, [0.0, math.inf], 1e-10)
