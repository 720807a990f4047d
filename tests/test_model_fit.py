# ------------------------------------------------------------------------------
# test_model_fit.py
# Params from block bench figures
# ------------------------------------------------------------------------------

import copy
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.fit import FitError, fit, opposite  # noqa: E402

SHAPE_MHZ = [360.0, 480.0, 600.0, 726.0, 840.0]
VOLTS     = [0.45, 0.65, 0.85, 1.05, 1.25]


def figures():
    bands = [750.0, 600.0, 500.0, 430.0, 375.0, 330.0, 295.0, 265.0]
    osc = {f"f{b}_mhz": f for b, f in enumerate(bands)}
    osc.update(comp_lo_v=0.45, comp_hi_v=1.25)
    for k, (v, f) in enumerate(zip(VOLTS, SHAPE_MHZ)):
        osc[f"v{k}_v"] = v
        osc[f"fs{k}_mhz"] = f
    return {
        "cp": dict(icp_up_ua=25.0, icp_dn_ua=24.0, comp_lo_v=0.44, comp_hi_v=1.27,
                   icp_over_cf_v_per_us=12.25, leak_na=-0.05),
        "osc_points": osc,
        "pfd": dict(reset_ps=190.0, window_ps=94.0),
        "refin": dict(trim_step_ps=7.2, offset_code8_ps=130.0),
        "array": dict(beta=0.344),
        "counter": dict(capture_early=0.5, capture_late=0.2),
        "release": dict(release_ps=12.0, fbn_delay_ps=200.0),
    }


def test_known_figures_give_known_params():
    params, notes = fit(figures(), "tt", 1.8, 25)

    # Cf from the slope of the mean current: 24.5 uA / 12.25 V/us
    assert params.cf == pytest.approx(2.0e-12, rel=1e-9)
    assert params.icp_up == pytest.approx(25e-6) and params.icp_dn == pytest.approx(24e-6)
    assert "slope" in notes["cf"]

    assert params.leak == pytest.approx(-0.05e-9)

    assert params.band_f_mid[1] == pytest.approx(600e6)
    assert params.shape_ratio == pytest.approx([f / 600.0 for f in SHAPE_MHZ])
    assert params.comp_lo == 0.44 and params.comp_hi == 1.27
    assert params.trim_offset_ps == pytest.approx(70.0)
    assert params.release_ps == 12.0
    assert params.beta == 0.344


def test_loop_gain_from_measured_parts():
    params, _ = fit(figures(), "tt", 1.8, 25)
    s = math.log(726.0 / 480.0) / 0.4
    assert params.loop_gain(0.85) == pytest.approx(24.5e-6 / 75e6 * s / 2e-12, rel=0.02)


def test_cf_printed_by_the_bench_comes_first():
    data = figures()
    data["cp"]["cf_pf"] = 2.2
    params, notes = fit(data, "tt", 1.8, 25, cf_netlist=1.0e-12)
    assert params.cf == pytest.approx(2.2e-12)
    assert "cf_pf" in notes["cf"]


def test_cf_from_netlist_when_no_slope():
    data = figures()
    del data["cp"]["icp_over_cf_v_per_us"]
    params, notes = fit(data, "tt", 1.8, 25, cf_netlist=2.1e-12)
    assert params.cf == 2.1e-12
    assert "netlist" in notes["cf"]
    with pytest.raises(FitError, match="cf_pf"):
        fit(data, "tt", 1.8, 25)


def test_start_figures_from_the_counter_come_first():
    data = figures()
    data["counter"].update(release_ps=-8.0, fbn_delay_ps=180.0)
    del data["release"]
    params, _ = fit(data, "tt", 1.8, 25)
    assert params.release_ps == -8.0
    assert params.trim_offset_ps == pytest.approx(50.0)


def test_shape_without_middle_point_is_refused():
    data = figures()
    data["osc_points"]["v2_v"] = 0.80
    with pytest.raises(FitError, match="middle"):
        fit(data, "tt", 1.8, 25)


def test_opposite_end_changes_tuning_only():
    params, _ = fit(figures(), "tt", 1.8, 25)
    data = figures()
    cold = copy.deepcopy(data["osc_points"])
    for b in range(8):
        cold[f"f{b}_mhz"] *= 1.2
    far = opposite(params, {"osc_points": cold}, 1.89, -40)
    assert far.band_f_mid[0] == pytest.approx(1.2 * params.band_f_mid[0])
    assert far.vdd == 1.89 and far.temp == -40
    assert far.icp_up == params.icp_up and far.beta == params.beta
    assert far.comp_lo == 0.45


@pytest.mark.parametrize("bench, name", [("cp", "icp_up_ua"), ("pfd", "window_ps"), ("counter", "capture_late"),
                                         ("release", "release_ps"), ("array", "beta"), ("osc_points", "f7_mhz"),
                                         ("release", "fbn_delay_ps"), ("cp", "leak_na"),
                                         ("osc_points", "comp_hi_v")])
def test_missing_figure_is_named(bench, name):
    data = figures()
    del data[bench][name]
    with pytest.raises(FitError, match=f"{bench}.*{name}"):
        fit(data, "tt", 1.8, 25)


def test_missing_bench_is_named():
    data = figures()
    del data["counter"]
    with pytest.raises(FitError, match="no figures from the counter bench"):
        fit(data, "tt", 1.8, 25)


@pytest.mark.parametrize("bench, name, value", [("cp", "icp_dn_ua", float("nan")), ("pfd", "reset_ps", "190"),
                                                ("cp", "icp_up_ua", -25.0), ("refin", "trim_step_ps", 0.0)])
def test_garbled_figure_is_refused(bench, name, value):
    data = figures()
    data[bench][name] = value
    with pytest.raises(FitError, match=name):
        fit(data, "tt", 1.8, 25)


def test_unusable_result_is_refused():
    data = figures()
    data["osc_points"]["f3_mhz"] = 700.0
    with pytest.raises(FitError, match="band_f_mid"):
        fit(data, "tt", 1.8, 25)


# ------------------------------------------------------------------------------
# Preset ladder
# ------------------------------------------------------------------------------

def with_ladder(lo=0.306, hi=1.611):
    data = figures()
    data["cp"].update(tap0_v=lo, tap63_v=hi)
    return data


def test_ladder_ends_set_the_taps():
    params, _ = fit(with_ladder(), "tt", 1.8, 25)
    assert params.tap_voltage(0) == pytest.approx(0.306)
    assert params.tap_voltage(63) == pytest.approx(1.611)
    assert params.tap_voltage(32) == pytest.approx(0.306 + 32 * 1.305 / 63)


def test_without_ladder_taps_span_the_compliance_range():
    params, _ = fit(figures(), "tt", 1.8, 25)
    assert params.tap_lo is None
    assert params.tap_voltage(0) == pytest.approx(0.44 + 0.5 * 0.83 / 64)
    assert params.tap_voltage(63) == pytest.approx(0.44 + 63.5 * 0.83 / 64)


def test_ladder_scales_with_the_supply_at_the_opposite_end():
    params, _ = fit(with_ladder(), "tt", 1.8, 25)
    far = opposite(params, {"osc_points": figures()["osc_points"]}, 1.71, 125)
    assert far.tap_voltage(0) == pytest.approx(0.306 * 1.71 / 1.8)
    assert far.tap_voltage(63) == pytest.approx(1.611 * 1.71 / 1.8)


@pytest.mark.parametrize("lo, hi", [(1.611, 0.306), (0.5, 0.5)])
def test_falling_ladder_is_refused(lo, hi):
    with pytest.raises(FitError, match="tap63_v"):
        fit(with_ladder(lo, hi), "tt", 1.8, 25)


def test_one_ladder_end_alone_is_refused():
    data = figures()
    data["cp"]["tap0_v"] = 0.3
    with pytest.raises(FitError, match="tap63_v"):
        fit(data, "tt", 1.8, 25)


@pytest.mark.parametrize("ladder", [True, False])
def test_tap_position_inverts_tap_voltage(ladder):
    params, _ = fit(with_ladder() if ladder else figures(), "tt", 1.8, 25)
    for tap in (0, 17, 63):
        assert params.tap_position(params.tap_voltage(tap)) == pytest.approx(tap)
