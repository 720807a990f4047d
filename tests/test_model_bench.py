# ------------------------------------------------------------------------------
# test_model_bench.py
# Model bench steps that need no simulator
# ------------------------------------------------------------------------------

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def osc(bands, shape=(0.6, 0.8, 1.0, 1.2, 1.4)):
    found = {f"f{b}_mhz": f for b, f in enumerate(bands)}
    found.update(comp_lo_v=0.45, comp_hi_v=1.25)
    for k, (v, r) in enumerate(zip((0.45, 0.65, 0.85, 1.05, 1.25), shape)):
        found[f"v{k}_v"] = v
        found[f"fs{k}_mhz"] = 500.0 * r
    return {"osc_points": found}


def test_operating_point_picks_the_most_central_band():
    # 600 MHz is the middle of band 2 and near the top of band 3
    bands = [900.0, 750.0, 600.0, 480.0, 400.0, 340.0, 300.0, 270.0]
    band, vctrl = bench.operating_point(osc(bands))
    assert band == 2
    assert vctrl == pytest.approx(0.85, abs=1e-9)

    # between shape points the vctrl follows the log-linear shape
    band, vctrl = bench.operating_point(osc(bands), target=660e6)
    assert band == 2
    assert vctrl == pytest.approx(0.85 + 0.2 * math.log(1.1) / math.log(1.2), abs=1e-9)


def test_operating_point_out_of_range():
    bands = [200.0, 190.0, 180.0, 170.0, 160.0, 150.0, 140.0, 130.0]
    with pytest.raises(bench.BenchError, match="no band reaches 600 MHz"):
        bench.operating_point(osc(bands))


def test_counter_hold_port(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt seltrim_counter ck nsel0 sel\n+ hold fbn vdd vss\n.ends\n")
    assert bench.counter_holds(netlist)
    netlist.write_text(".subckt seltrim_counter ck nsel0 sel\n+ fbn vdd vss\n.ends\n")
    assert not bench.counter_holds(netlist)
    netlist.write_text(".subckt seltrim_pfd ref fb\n.ends\n")
    with pytest.raises(bench.BenchError, match="no seltrim_counter"):
        bench.counter_holds(netlist)


def test_environment_is_required(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.environment()


def test_unknown_corner_is_refused(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_CORNER", "nokit"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "25"),
                        ("SIGNOFF_PROCESS", "nokit")):
        monkeypatch.setenv(name, value)
    with pytest.raises(bench.BenchError, match="nokit"):
        bench.environment()


def test_opposite_ends():
    assert bench.OPPOSITE["tt"] == (1.89, -40.0)
    assert bench.OPPOSITE["ff"] == (1.71, 125.0)


def test_loop_gain_and_parameter_figures():
    bands = [900.0, 750.0, 600.0, 480.0, 400.0, 340.0, 300.0, 270.0]
    figures = osc(bands)
    figures["cp"] = dict(icp_up_ua=26.0, icp_dn_ua=24.0, comp_lo_v=0.45, comp_hi_v=1.25, cf_pf=2.0, leak_na=0.01)
    figures["array"] = dict(beta=0.34)

    # shape 1.0 to 1.2 over 0.2 V above the middle: s = ln(1.2) / 0.2 per volt
    g, icp = bench.loop_gain(figures, 0.9)
    assert icp == pytest.approx(25e-6)
    assert g == pytest.approx(25e-6 * (math.log(1.2) / 0.2) / (75e6 * 2e-12), rel=1e-6)

    out = bench.parameter_figures(figures, (2, 0.85), None)
    assert out["beta"] == 0.34 and out["band_600"] == 2
    assert out["icp_dn_ua"] == pytest.approx(24.0) and out["leak_pa"] == pytest.approx(10.0)
    assert "release_ps" not in out and "capture_late" not in out
