# ------------------------------------------------------------------------------
# test_jitter_model.py
# Known answers of the jitter budget
# ------------------------------------------------------------------------------

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import jitter  # noqa: E402

F_OUT = 600e6
F_REF = 75e6
PHASES = 120
FREQUENCIES = np.geomspace(1e3, 1e8, 11)


def quiet_inputs(beta=0.25, g=0.0):
    """Every noise at zero, every sensitivity at one, so a test switches on one source."""
    zeros = [0.0] * PHASES
    inputs = {
        "f_out": F_OUT, "f_ref": F_REF, "beta": beta, "g": g, "icp": 25e-6, "reset_ps": 200.0,
        "q_swing": 100e-15, "v2i_ib": 40e-6, "v2i_gain": 1.0, "cp_white": 0.0,
        "noise_f": FREQUENCIES.tolist(), "v2i_noise": [0.0] * len(FREQUENCIES),
        "cp_slow": [0.0] * len(FREQUENCIES),
        "ref_common": [stage(white=0.0)], "ref_inj": [stage(white=0.0)], "ref_pfd": [stage(white=0.0)],
        "buf": [stage(white=0.0)],
    }
    for node in jitter.NODES:
        inputs[f"isf_{node}"] = [1.0] * PHASES
        inputs[f"white_{node}"] = list(zeros)
        inputs[f"sense_{node}"] = [1.0] * PHASES
        inputs[f"slow_{node}"] = [[0.0] * len(FREQUENCIES)] * PHASES
        inputs[f"common_{node}"] = [[0.0] * len(FREQUENCIES)] * PHASES
    return inputs


def stage(white=1e-22, t_w=50e-12, current=100e-6, slow=0.0):
    return {"white": white, "slow": [slow] * len(FREQUENCIES), "t_w": t_w, "current": current}


# ==============================================================================
# Closed forms
# ==============================================================================

def test_flat_timing_noise_integrates_to_closed_form():
    f = jitter.offsets((1e6, 2e6))
    assert jitter.integrate(f, np.full_like(f, 4e-30)) == pytest.approx(math.sqrt(4e-30 * 1e6), rel=1e-9)


def test_buffer_white_noise_is_spread_over_half_the_clock():
    inputs = quiet_inputs()
    inputs["buf"] = [stage()]
    sigma2 = 1e-22 * 50e-12 / (2 * (100e-6) ** 2)
    expected = math.sqrt(2 * sigma2 * (jitter.BAND[1] - jitter.BAND[0]) / F_OUT) * 1e12
    assert jitter.budget(inputs)["buf"] == pytest.approx(expected, rel=1e-6)


def test_ring_white_phase_noise_matches_hajimiri():
    inputs = quiet_inputs()
    for node in jitter.NODES:
        inputs[f"white_{node}"] = [1e-22] * PHASES
        inputs[f"isf_{node}"] = [0.5, -0.5] * (PHASES // 2)
    f = np.array([1e5, 1e6])
    rate = jitter.ring_phase_rate(inputs, f)
    # L = 4 cores x 3 nodes x Gamma_rms^2 i^2 / (2 q^2 w^2)
    expected = 12 * 0.25 * 1e-22 / (2 * (100e-15) ** 2 * (2 * math.pi * f) ** 2)
    assert rate / (2 * (2 * math.pi * f) ** 2) == pytest.approx(expected, rel=1e-9)


def test_ring_white_noise_grows_as_the_plan_says_with_beta():
    # With g = 0 the pre-injection error of white ring noise has variance
    # sigma^2 / (2 beta - beta^2) over the whole band up to f_ref / 2.
    results = {}
    for beta in (0.2, 0.4):
        inputs = quiet_inputs(beta=beta)
        for node in jitter.NODES:
            inputs[f"white_{node}"] = [1e-22] * PHASES
        results[beta] = jitter.budget(inputs)["ring"]
        rate = jitter.ring_phase_rate(inputs, np.array([1e6]))[0]
        increment = (1 / F_REF) ** 2 * rate / (2 * math.pi * F_OUT) ** 2
        expected = math.sqrt(increment * (F_REF / 2) / (2 * beta - beta ** 2)) * 1e12
        assert results[beta] == pytest.approx(expected, rel=0.01)
    ratio = math.sqrt((2 * 0.4 - 0.16) / (2 * 0.2 - 0.04))
    assert results[0.2] / results[0.4] == pytest.approx(ratio, rel=0.01)


def test_doubling_gamma_doubles_ring_jitter():
    inputs = quiet_inputs()
    for node in jitter.NODES:
        inputs[f"white_{node}"] = [1e-22] * PHASES
        inputs[f"slow_{node}"] = [[1e-20] * len(FREQUENCIES)] * PHASES
    single = jitter.budget(inputs)["ring"]
    for node in jitter.NODES:
        inputs[f"isf_{node}"] = [2.0] * PHASES
    assert jitter.budget(inputs)["ring"] == pytest.approx(2 * single, rel=1e-9)


def test_doubling_the_band_of_flat_noise_gives_root_two():
    inputs = quiet_inputs()
    inputs["buf"] = [stage()]
    low = jitter.BAND[0]
    narrow = jitter.budget(inputs, band=(low, 37.5e6))["buf"]
    wide = jitter.budget(inputs, band=(low, 75e6))["buf"]
    assert wide / narrow == pytest.approx(math.sqrt((75e6 - low) / (37.5e6 - low)), rel=1e-6)


# ==============================================================================
# Loop transfer
# ==============================================================================

def test_reference_passes_and_ring_is_high_passed():
    h = jitter.loop_transfer(np.array([1e2]), F_REF, 0.34, 0.17)
    assert abs(h["r_inj"][0] + h["r_pfd"][0]) == pytest.approx(1.0, abs=1e-4)
    assert abs(h["w"][0]) < 1e-4


def test_ring_transfer_at_nyquist_is_one_over_two_minus_beta():
    h = jitter.loop_transfer(np.array([F_REF / 2]), F_REF, 0.25, 0.0)
    assert abs(h["w"][0]) == pytest.approx(1 / (2 - 0.25), rel=1e-9)


def test_pump_white_noise_scales_with_the_reset_pulse():
    inputs = quiet_inputs(g=0.17)
    inputs["cp_white"] = 1e-22
    short = jitter.budget(inputs)["pump"]
    inputs["reset_ps"] = 400.0
    assert jitter.budget(inputs)["pump"] == pytest.approx(math.sqrt(2) * short, rel=1e-9)


def test_pump_slow_noise_scales_with_the_square_of_the_pulse():
    inputs = quiet_inputs(g=0.17)
    inputs["cp_slow"] = [1e-20] * len(FREQUENCIES)
    short = jitter.budget(inputs)["pump"]
    inputs["reset_ps"] = 400.0
    assert jitter.budget(inputs)["pump"] == pytest.approx(2 * short, rel=1e-9)


# ==============================================================================
# Slow noise and its sign
# ==============================================================================

def slope_inputs(sense):
    inputs = quiet_inputs()
    half = PHASES // 2
    inputs["isf_m"] = [1.0] * half + [-1.0] * half
    inputs["sense_m"] = sense
    inputs["slow_m"] = [[1e-20] * len(FREQUENCIES)] * PHASES
    for node in ("a", "o"):
        inputs[f"isf_{node}"] = [0.0] * PHASES
    return inputs


def test_slow_noise_follows_the_slope_sign():
    half = PHASES // 2
    matched = jitter.budget(slope_inputs([1.0] * half + [-1.0] * half))["ring"]
    swapped = jitter.budget(slope_inputs([-1.0] * half + [1.0] * half))["ring"]
    unsigned = jitter.budget(slope_inputs([1.0] * PHASES))["ring"]
    assert matched > 0
    assert swapped == pytest.approx(matched, rel=1e-9)
    assert unsigned == pytest.approx(0.0, abs=1e-9 * matched)


def test_mirror_noise_adds_over_nodes_in_amplitude():
    inputs = quiet_inputs()
    for node in jitter.NODES:
        inputs[f"slow_{node}"] = [[1e-20] * len(FREQUENCIES)] * PHASES
    own = jitter.budget(inputs)["ring"]
    for node in jitter.NODES:
        inputs[f"common_{node}"] = inputs.pop(f"slow_{node}")
        inputs[f"slow_{node}"] = [[0.0] * len(FREQUENCIES)] * PHASES
    common = jitter.budget(inputs)["ring"]
    assert common == pytest.approx(math.sqrt(3) * own, rel=1e-9)


def test_sources_add_in_power():
    inputs = quiet_inputs(g=0.17)
    inputs["buf"] = [stage()]
    inputs["cp_white"] = 1e-22
    result = jitter.budget(inputs)
    assert result["total"] == pytest.approx(math.hypot(result["buf"], result["pump"]), rel=1e-12)


# ==============================================================================
# Refused inputs
# ==============================================================================

@pytest.mark.parametrize("key", ["beta", "isf_a", "slow_o", "common_m", "buf", "noise_f", "cp_white"])
def test_missing_input_is_named(key):
    inputs = quiet_inputs()
    del inputs[key]
    with pytest.raises(ValueError, match=key):
        jitter.budget(inputs)


def test_garbled_inputs_are_refused():
    inputs = quiet_inputs()
    broken = copy.deepcopy(inputs)
    broken["beta"] = float("nan")
    with pytest.raises(ValueError, match="beta"):
        jitter.budget(broken)
    broken = copy.deepcopy(inputs)
    broken["isf_o"] = broken["isf_o"][:-1]
    with pytest.raises(ValueError, match="isf_o"):
        jitter.budget(broken)
    broken = copy.deepcopy(inputs)
    broken["buf"] = [{"white": 1e-22}]
    with pytest.raises(ValueError, match="buf"):
        jitter.budget(broken)
    broken["buf"] = []
    with pytest.raises(ValueError, match="no stage"):
        jitter.budget(broken)
    broken["buf"] = [stage(white=-1e-22)]
    with pytest.raises(ValueError, match="negative"):
        jitter.budget(broken)
    with pytest.raises(ValueError, match="band"):
        jitter.budget(inputs, band=(37.5e6, 10e3))
