# ------------------------------------------------------------------------------
# test_model_start.py
# Start without a hold, and the feedback delay
# ------------------------------------------------------------------------------

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop import Loop  # noqa: E402
from model.params import example, from_dict  # noqa: E402
from model.release import ReleaseError, feedback_delay, feedback_figures  # noqa: E402

PS = 1e-12


def started(params, nudge, seed=3):
    """First comparison after a start, with the ring's phase against the reference edge."""
    plant = Loop(params, seed=seed)
    state = dict(bias_en=1, preset=1, tap=40, band=1, nsel=7, inj_en=0, cp_en=0, trim=16)
    for _ in range(4):
        plant.cycle(**state)
    plant.nudge(nudge)
    plant.cycle(**dict(state, inj_en=1))
    period = plant.period()
    phase = ((plant.mode_time - plant.time_s) / period + 0.5) % 1.0 - 0.5
    out = plant.cycle(**dict(state, preset=0, inj_en=1, cp_en=1))
    return out, phase, period


def no_hold(**changes):
    base = dict(trim_offset_ps=0.0, leak=0.0, hold=False)
    base.update(changes)
    return replace(example("tt"), **base)


# ------------------------------------------------------------------------------
# Start
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("nudge", [0.0, 0.15, 0.3, 0.45, 0.6, 0.8])
def test_start_without_hold_keeps_one_minus_beta_of_the_phase(nudge):
    params = no_hold()
    out, phase, period = started(params, nudge)
    assert out.error_ps == pytest.approx(-(1 - params.beta) * phase * period / PS, abs=0.2)


def test_start_error_follows_beta():
    small, phase, period = started(no_hold(beta=0.2), 0.3)
    large, phase_large, _ = started(no_hold(beta=0.4), 0.3)
    assert phase == pytest.approx(phase_large)
    assert abs(phase) > 0.05
    assert small.error_ps / large.error_ps == pytest.approx(0.8 / 0.6, rel=1e-3)


def test_start_with_hold_ignores_the_phase():
    params = replace(no_hold(release_ps=30.0), hold=True)
    first, _, _ = started(params, 0.1)
    second, _, _ = started(params, 0.6)
    assert first.error_ps == pytest.approx(-30.0, abs=0.1)
    assert second.error_ps == pytest.approx(-30.0, abs=0.1)


def test_hold_must_be_a_flag():
    data = example("tt").to_dict()
    data["hold"] = "yes"
    with pytest.raises(ValueError, match="hold"):
        from_dict(data)
    del data["hold"]
    with pytest.raises(ValueError, match="hold is missing"):
        from_dict(data)


# ------------------------------------------------------------------------------
# Feedback delay
# ------------------------------------------------------------------------------

def test_feedback_delay_known_answer():
    tap = np.arange(20) * 1.6e-9
    fbn = tap[7::8] + 310e-12
    assert feedback_delay(tap, fbn) == pytest.approx(310e-12, abs=1e-15)


def test_feedback_delay_is_not_the_next_edge():
    # an fbn edge 1.3 ns after its tap edge is 0.3 ns before the next one
    tap = np.arange(20) * 1.6e-9
    fbn = tap[7::8] + 1.3e-9
    assert feedback_delay(tap, fbn) == pytest.approx(1.3e-9, abs=1e-15)


def test_feedback_delay_needs_edges():
    with pytest.raises(ReleaseError):
        feedback_delay([1e-9], [2e-9])
    with pytest.raises(ReleaseError):
        feedback_delay(np.arange(10) * 1e-9, [])


def test_feedback_file(tmp_path):
    time = np.linspace(0, 20e-9, 4001)
    o1 = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * time / 2e-9))
    fbn = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * (time - 0.25e-9) / 16e-9))
    path = tmp_path / "counter_point0.txt"
    np.savetxt(path, np.column_stack([time, o1, fbn]), header="time v(o1) v(fbn)", comments="")
    assert feedback_figures(path)["fbn_delay_ps"] == pytest.approx(250, abs=10)


def test_feedback_file_missing_column(tmp_path):
    path = tmp_path / "counter_point0.txt"
    np.savetxt(path, np.column_stack([np.arange(5), np.arange(5)]), header="time v(o1)", comments="")
    with pytest.raises(ReleaseError, match="fbn"):
        feedback_figures(path)
    with pytest.raises(ReleaseError):
        feedback_figures(tmp_path / "absent.txt")
