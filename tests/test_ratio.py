# ------------------------------------------------------------------------------
# test_ratio.py
# Output pulse widths of the ratio bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "commands"), str(ROOT / "benches" / "cosim")]

import ratio_change as ratio  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD  = 1.8
HALF = 1 / (2 * 600e6)
STEP = 5e-12


def square(time, edges, start_high=False):
    """Full-swing wave with 20 ps ramps that toggles at each edge time."""
    level = np.full(len(time), VDD if start_high else 0.0)
    for number, edge in enumerate(edges):
        high = (number % 2 == 0) != start_high
        ramp = np.clip((time - edge) / 20e-12 + 0.5, 0.0, 1.0)
        level = np.where(time >= edge - 10e-12, VDD * ramp if high else VDD * (1 - ramp), level)
    return level


def outputs(short_at=None, width=0.3 * HALF, outputs_with_short=("clk3",)):
    time = np.arange(0.0, 40e-9, STEP)
    regular = list(1e-9 + HALF * np.arange(40))
    data = {"time": time}
    for name in ratio.OUTPUTS:
        edges = list(regular)
        if short_at is not None and name in outputs_with_short:
            # a high phase cut short, then the wave carries on from the next edge
            edges = [e for e in edges if e < short_at] + [short_at, short_at + width] + \
                    [e + width + HALF for e in edges if e > short_at][1:]
        data[name] = square(time, edges)
    return data


def test_regular_outputs_give_the_half_period():
    data = outputs()
    pct = ratio.min_pulse_pct(data, [(2e-9, 30e-9)], VDD, HALF)
    assert pct == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("name", ["clk1", "clk4"])
def test_short_pulse_found_on_any_output(name):
    short = 1e-9 + HALF * 11
    data = outputs(short_at=short, outputs_with_short=(name,))
    pct = ratio.min_pulse_pct(data, [(2e-9, 30e-9)], VDD, HALF)
    assert pct == pytest.approx(30.0, abs=1.0)


def test_worst_of_two_windows_in_both_orders():
    short = 1e-9 + HALF * 31
    data = outputs(short_at=short)
    windows = [(2e-9, 10e-9), (20e-9, 35e-9)]
    assert ratio.min_pulse_pct(data, windows, VDD, HALF) == pytest.approx(30.0, abs=1.0)
    assert ratio.min_pulse_pct(data, windows[::-1], VDD, HALF) == pytest.approx(30.0, abs=1.0)
    assert ratio.min_pulse_pct(data, windows[:1], VDD, HALF) == pytest.approx(100.0, abs=0.5)


def test_pulse_widths_alternate_high_and_low():
    time = np.arange(0.0, 10e-9, STEP)
    wave = square(time, [1e-9, 1.5e-9, 3e-9, 3.2e-9])
    widths = ratio.pulse_widths(time, wave, 0.5e-9, 9e-9, VDD)
    assert widths == pytest.approx([0.5e-9, 1.5e-9, 0.2e-9], abs=2e-12)


def test_refuses_a_quiet_output_and_a_bad_half_period():
    data = outputs()
    data["clk2"] = np.zeros(len(data["time"]))
    with pytest.raises(MeasureError, match="fewer than two edges"):
        ratio.min_pulse_pct(data, [(2e-9, 30e-9)], VDD, HALF)
    with pytest.raises(MeasureError, match="positive"):
        ratio.min_pulse_pct(outputs(), [(2e-9, 30e-9)], VDD, 0.0)


def test_change_summary_gives_each_output_its_shortest_and_longest_phase():
    short = 1e-9 + HALF * 11
    data = outputs(short_at=short, outputs_with_short=("clk3",))
    summary = ratio.change_summary(data, (2e-9, 30e-9), VDD, HALF)
    assert summary["clk3"][0] == pytest.approx(30.0, abs=1.0)
    assert summary["clk3"][1] == pytest.approx(300.0, abs=1.0)
    for name in ("clk1", "clk2", "clk4"):
        shortest, longest, edges = summary[name]
        assert shortest == pytest.approx(100.0, abs=0.5) and longest == pytest.approx(100.0, abs=0.5)
        assert edges == 33


def test_change_summary_refuses_a_stalled_output():
    data = outputs()
    data["clk4"] = np.full(len(data["time"]), VDD)
    with pytest.raises(MeasureError, match="fewer than two edges"):
        ratio.change_summary(data, (2e-9, 30e-9), VDD, HALF)


# ------------------------------------------------------------------------------
# Start in lock from the measured tuning
# ------------------------------------------------------------------------------

def tuning_figures(f1_mhz=600.0):
    bands = [750.0, f1_mhz, 500.0, 430.0, 375.0, 330.0, 295.0, 265.0]
    osc = {f"f{b}_mhz": f for b, f in enumerate(bands)}
    osc.update(comp_lo_v=0.45, comp_hi_v=1.25)
    for k, (v, f) in enumerate(zip([0.45, 0.65, 0.85, 1.05, 1.25], [0.6, 0.8, 1.0, 1.21, 1.4])):
        osc[f"v{k}_v"] = v
        osc[f"fs{k}_mhz"] = 600.0 * f
    cp = dict(icp_up_ua=29.0, icp_dn_ua=28.0, comp_lo_v=0.20, comp_hi_v=1.66, cf_pf=1.98, leak_na=-0.05,
              tap0_v=0.20, tap63_v=1.50)
    return {"cp": cp, "osc_points": osc}


def test_tuned_params_carry_the_measured_parts():
    params = ratio.tuned(tuning_figures(), "ss", 1.71, 125.0)
    assert params.corner == "ss" and params.vdd == 1.71 and params.temp == 125.0
    assert params.band_f_mid[1] == pytest.approx(600e6)
    assert (params.comp_lo, params.comp_hi) == (0.20, 1.66)
    assert (params.tap_lo, params.tap_hi) == (0.20, 1.50)
    assert params.icp_up == pytest.approx(29e-6) and params.icp_dn == pytest.approx(28e-6)
    assert params.cf == pytest.approx(1.98e-12)


def test_lock_start_takes_the_band_at_n_f_ref_and_the_middle_code():
    start = ratio.lock_start(ratio.tuned(tuning_figures(), "tt", 1.8, 25.0))
    assert start.ratio == 8 and start.trim == 16
    assert start.band == 1
    assert start.table[4][:2] == (start.band, start.tap)
    # band 1 runs 600 MHz at 0.85 V, the ladder's middle, rounded to the fast side
    assert start.tap == 32


def test_tuning_without_a_figure_is_refused():
    figures = tuning_figures()
    del figures["osc_points"]["f3_mhz"]
    with pytest.raises(ratio.FitError, match="f3_mhz"):
        ratio.tuned(figures, "tt", 1.8, 25.0)


def test_tuning_that_holds_no_band_is_refused():
    figures = tuning_figures()
    for band in range(8):
        figures["osc_points"][f"f{band}_mhz"] = 200.0 - 10.0 * band
    with pytest.raises(ratio.bench.BenchError, match="no band"):
        ratio.lock_start(ratio.tuned(figures, "tt", 1.8, 25.0))
