# ------------------------------------------------------------------------------
# test_model_loop.py
# Loop plant and parameter files
# ------------------------------------------------------------------------------

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop import Loop  # noqa: E402
from model.params import example, load, save  # noqa: E402

PS = 1e-12


def ideal(**changes):
    """tt stand-ins without offset, mismatch or leakage, changed as asked."""
    base = dict(trim_offset_ps=0.0, icp_dn=example("tt").icp_up, leak=0.0, release_ps=0.0)
    base.update(changes)
    return replace(example("tt"), **base)


def pick(params, count):
    """Band with the most central vctrl for N f_ref, and the tap just on its fast side."""
    target = count * params.f_ref
    band = min(range(8), key=lambda b: abs(math.log(target / params.band_f_mid[b])))
    taps = [k for k in range(64) if params.frequency(band, params.tap_voltage(k)) >= target]
    return band, taps[0]


def locked(params, count=8, trim=16, settle=300, seed=1):
    """Plant started like the logic does and left to settle."""
    band, tap = pick(params, count)
    plant = Loop(params, seed=seed)
    state = dict(bias_en=1, preset=1, tap=tap, band=band, nsel=count - 1, inj_en=0, cp_en=0, trim=trim)
    for k in range(6 + settle):
        if k == 3:
            state["inj_en"] = 1
        if k == 5:
            state.update(preset=0, cp_en=1)
        plant.cycle(**state)
    return plant, state


def run(plant, state, cycles, **changes):
    return [plant.cycle(**dict(state, **changes)) for _ in range(cycles)]


# ------------------------------------------------------------------------------
# Two-state loop
# ------------------------------------------------------------------------------

def two_state(step, beta, g, cycles):
    """e_k from z^2 - (2 - beta - g) z + (1 - beta), with e_0 = step, u_0 = 0."""
    poles = np.roots([1.0, -(2 - beta - g), 1 - beta])
    first = (1 - beta - g) * step
    weights = np.linalg.solve(np.array([[1, 1], poles]), np.array([step, first]))
    k = np.arange(cycles)
    return np.real(weights[0] * poles[0] ** k + weights[1] * poles[1] ** k)


@pytest.mark.parametrize("fraction", [0.10, -0.30])
def test_phase_step_follows_two_state_loop(fraction):
    params = ideal()
    plant, state = locked(params)
    step = fraction * plant.period()
    plant.nudge(fraction)
    errors = np.array([out.error_ps for out in run(plant, state, 30)]) * PS

    # ring late is a negative detector error
    g = params.loop_gain(plant.vctrl)
    expected = -two_state(step, params.beta, g, 30)
    tolerance = 0.02 * abs(step)
    assert np.max(np.abs(errors - expected)) < tolerance

    # the same tolerance tells a factor of 2 in beta or g, or a sign, apart
    for wrong in (-two_state(step, 2 * params.beta, g, 30), -two_state(step, params.beta, 2 * g, 30),
                  -two_state(step, params.beta / 2, g, 30), -two_state(step, params.beta, g / 2, 30),
                  two_state(step, params.beta, g, 30)):
        assert np.max(np.abs(errors - wrong)) > 5 * tolerance


def test_poles_have_radius_sqrt_one_minus_beta():
    response = two_state(1.0, 0.344, 0.17, 200)
    envelope = np.abs(response[100:]).max() / np.abs(response[:100]).max()
    assert envelope == pytest.approx(math.sqrt(1 - 0.344) ** 100, rel=0.5)


# ------------------------------------------------------------------------------
# Capture and slips
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.30, -0.60])
def test_start_outside_capture_slips(fraction):
    params = ideal()
    plant, state = locked(params)
    period = plant.period()
    g = params.loop_gain(plant.vctrl)
    plant.nudge(fraction)
    outs = run(plant, state, 2)
    assert outs[0].error_ps == pytest.approx(-fraction * period / PS, rel=0.01)

    # no injection, the counter moves by one ring edge and the pump acts once
    late = fraction * period
    wrapped = late - math.copysign(period, late) - g * late
    assert outs[1].error_ps == pytest.approx(-wrapped / PS, rel=0.03)


@pytest.mark.parametrize("fraction", [0.15, -0.45])
def test_start_inside_capture_holds(fraction):
    params = ideal()
    plant, state = locked(params)
    period = plant.period()
    plant.nudge(fraction)
    outs = run(plant, state, 60)
    errors = np.array([out.error_ps for out in outs])
    assert np.max(np.abs(errors)) < abs(fraction) * period / PS * 1.01
    assert abs(errors[-1]) < 1.0

    # a moving edge may cross the counting window's boundary once each way
    counts = [out.ring_edges for out in outs[1:]]
    assert set(counts) <= {7, 8, 9}
    assert sum(counts) == pytest.approx(8 * len(counts), abs=1)
    assert counts[-20:] == [8] * 20


def test_capture_sides_are_not_swapped():
    params = ideal(capture_early=0.15, capture_late=0.40)
    plant, state = locked(params)
    plant.nudge(0.25)
    assert all(abs(out.error_ps) < 0.26 * plant.period() / PS for out in run(plant, state, 40))

    plant, state = locked(params)
    plant.nudge(-0.25)
    errors = [out.error_ps for out in run(plant, state, 3)]
    assert errors[1] < -0.5 * plant.period() / PS


# ------------------------------------------------------------------------------
# Counts in lock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count", [4, 5, 6, 7, 8])
def test_edges_per_reference_cycle_equal_n_in_lock(count):
    params = example("tt")
    plant, state = locked(params, count=count)
    outs = run(plant, state, 64)
    assert [out.ring_edges for out in outs] == [count] * 64
    assert all(len(out.div_edges) == 1 for out in outs)
    assert all(abs(out.error_ps) < 5 for out in outs)
    assert outs[-1].f_ring == pytest.approx(count * params.f_ref, rel=0.01)


def test_new_ratio_is_latched_at_the_wrap():
    params = ideal()
    plant, state = locked(params, count=8)
    state["nsel"] = 3
    outs = run(plant, state, 9, inj_en=0, cp_en=0)
    assert np.diff(outs[0].div_edges) == pytest.approx(4 / outs[0].f_ring, rel=1e-6)
    assert sum(len(out.div_edges) for out in outs[1:]) == pytest.approx(16, abs=1)
    assert sum(out.ring_edges for out in outs[1:]) == pytest.approx(64, abs=1)


def test_hold_and_release_error():
    params = ideal(release_ps=40.0)
    band, tap = pick(params, 8)
    plant = Loop(params, seed=5)
    state = dict(bias_en=1, preset=1, tap=tap, band=band, nsel=7, inj_en=0, cp_en=0, trim=16)
    run(plant, state, 4)
    outs = run(plant, state, 1, inj_en=1) + run(plant, state, 3, preset=0, inj_en=1, cp_en=1)

    # the hold cuts the wrap's cycle short, and the release edge is the first comparison
    assert outs[0].ring_edges < 8 and math.isnan(outs[0].error_ps)
    assert outs[1].error_ps == pytest.approx(-40.0, abs=0.1)
    assert outs[1].div_edges == [pytest.approx(40 * PS)]

    # then the drift of N ring periods, less the pump's correction
    g = params.loop_gain(outs[1].vctrl)
    drift = 8 / outs[0].f_ring - params.t_ref
    expected = 40 * PS + drift - g * 40 * PS
    assert outs[2].error_ps == pytest.approx(-expected / PS, abs=0.5)


def test_bias_off_stops_the_ring():
    plant = Loop(example("tt"))
    out = plant.cycle(0, 0, 0, 0, 7, 0, 0, 16)
    assert out.ring_edges == 0 and out.f_ring == 0.0
    assert out.vctrl == pytest.approx(example("tt").comp_lo)
    assert plant.time_s == pytest.approx(1 / 75e6)


# ------------------------------------------------------------------------------
# Missing reference
# ------------------------------------------------------------------------------

def test_missing_reference_costs_one_pump_pulse():
    params = ideal()
    plant, state = locked(params)
    before = plant.vctrl
    pulse = params.icp_dn * plant.period() / params.cf

    out = plant.cycle(**state, ref_on=False)
    assert out.ring_edges == 8
    assert math.isnan(out.error_ps) and out.inwin == 0
    assert before - out.vctrl == pytest.approx(pulse, rel=0.05)

    # watchdog: pump off, vctrl holds while the ring runs
    held = run(plant, state, 20, ref_on=False, inj_en=0, cp_en=0)
    assert all(out.ring_edges in (7, 8, 9) for out in held)
    assert held[-1].vctrl == pytest.approx(before - pulse, rel=0.05)


# ------------------------------------------------------------------------------
# Static errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1.03, 1 / 1.03])
def test_pump_mismatch_offset(ratio):
    params = ideal(icp_up=25e-6 * ratio, icp_dn=25e-6)
    plant, state = locked(params, settle=400)
    error = run(plant, state, 5)[-1].error_ps

    # net charge zero: the larger current's reset charge is paid back by the other side
    if ratio > 1:
        expected = params.reset_ps * (params.icp_up - params.icp_dn) / params.icp_dn
    else:
        expected = -params.reset_ps * (params.icp_dn - params.icp_up) / params.icp_up
    assert error == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("leak", [5e-9, -5e-9])
def test_leakage_offset(leak):
    params = ideal(leak=leak)
    plant, state = locked(params, settle=400)
    error = run(plant, state, 5)[-1].error_ps
    assert error == pytest.approx(leak * params.t_ref / params.icp_dn / PS, rel=0.02)


def test_late_latch_follows_trim():
    params = ideal(trim_offset_ps=20.0, trim_step_ps=8.0)
    plant, state = locked(params, trim=16)
    assert run(plant, state, 20)[-1].late == 1
    assert run(plant, state, 200, trim=19)[-1].late == 0
    assert run(plant, state, 200, trim=17)[-1].late == 1


def test_lock_window_flag():
    params = ideal(window_ps=94.0)
    plant, state = locked(params)
    plant.nudge(-0.09)
    outs = run(plant, state, 40)
    assert abs(outs[0].error_ps) > 94 and outs[0].inwin == 0
    assert outs[-1].inwin == 1
    assert all(out.inwin == int(abs(out.error_ps) <= 94) for out in outs)


# ------------------------------------------------------------------------------
# Environment and inputs
# ------------------------------------------------------------------------------

def test_retune_keeps_vctrl_and_moves_frequency():
    plant, state = locked(example("tt"))
    vctrl, band = plant.vctrl, plant.band
    plant.retune(example("ss"))
    assert plant.vctrl == vctrl
    assert 1 / plant.period() == pytest.approx(example("ss").frequency(band, vctrl))


@pytest.mark.parametrize("name, value", [("band", 8), ("nsel", 2), ("tap", 64), ("trim", 32), ("cp_en", 2),
                                         ("band", 1.5)])
def test_bad_input_is_refused(name, value):
    state = dict(bias_en=1, preset=0, tap=0, band=0, nsel=7, inj_en=0, cp_en=0, trim=16)
    state[name] = value
    with pytest.raises(ValueError, match=name):
        Loop(example("tt")).cycle(**state)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    path = tmp_path / "tt.json"
    save(example("tt"), path)
    assert load(path) == example("tt")


def test_examples_are_ordered_by_speed():
    tt, ss, ff = example("tt"), example("ss"), example("ff")
    assert ss.band_f_mid[0] < tt.band_f_mid[0] < ff.band_f_mid[0]
    assert tt.loop_gain() == pytest.approx(0.17, abs=0.02)
    with pytest.raises(ValueError, match="nokit"):
        example("nokit")


@pytest.mark.parametrize("key", ["beta", "band_f_mid", "icp_dn"])
def test_params_missing_key(tmp_path, key):
    data = example("tt").to_dict()
    del data[key]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=key):
        load(path)


@pytest.mark.parametrize("key, value", [("beta", "0.3"), ("beta", 1.5), ("band_f_mid", [1e9] * 7),
                                        ("shape_ratio", [1.0, 0.9, 0.8, 0.7, 0.6]), ("cf", None),
                                        ("comp_hi", 0.2), ("capture_late", -0.1), ("capture_early", 1.0)])
def test_params_garbled_value(tmp_path, key, value):
    data = example("tt").to_dict()
    data[key] = value
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=key):
        load(path)


def test_params_garbled_file(tmp_path):
    path = tmp_path / "p.json"
    path.write_text("{ beta: ")
    with pytest.raises(ValueError, match="not JSON"):
        load(path)
    with pytest.raises(ValueError, match="cannot read"):
        load(tmp_path / "absent.json")
    path.write_text(json.dumps(dict(example("tt").to_dict(), bogus=1)))
    with pytest.raises(ValueError, match="bogus"):
        load(path)


@pytest.mark.parametrize("tap", [20, 30, 40])
def test_free_running_count_tracks_frequency(tap):
    # edges are counted once each, so 32 cycles read N f / f_ref within one edge
    params = example("tt")
    plant = Loop(params, seed=1)
    state = dict(bias_en=1, preset=1, tap=tap, band=6, nsel=3, inj_en=0, cp_en=0, trim=16)
    counts = [plant.cycle(**state).ring_edges for _ in range(60)]
    expected = 32 * params.frequency(6, params.tap_voltage(tap)) / params.f_ref
    assert sum(counts[-32:]) == pytest.approx(expected, abs=1.0)
    assert max(counts[-32:]) - min(counts[-32:]) <= 1


def test_params_take_a_side_that_captures_nothing():
    params = replace(example("tt"), capture_late=0.0)
    assert params.capture_late == 0.0
