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
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "commands" / "relock_jitter.py")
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


# ------------------------------------------------------------------------------
# Compliance range into the ring runs
# ------------------------------------------------------------------------------

def pumped(lo=0.2, hi=1.66, vsup=1.8, temp=25.0):
    return dict(comp_lo_v=lo, comp_hi_v=hi, vsup_v=vsup, temp_used_c=temp)


def test_compliance_range_is_passed_on():
    assert bench.compliance_range(pumped(0.21, 1.63)) == {"comp_lo": 0.21, "comp_hi": 1.63}


@pytest.mark.parametrize("found, message", [
    (None, "gave no figures"),
    ({"comp_lo_v": 0.2, "vsup_v": 1.8, "temp_used_c": 25.0}, "printed no comp_hi_v"),
    (pumped(1.66, 0.2), "does not lie inside"),
    (pumped(0.2, 1.9), "does not lie inside"),
    (pumped(-0.1, 1.66), "does not lie inside"),
])
def test_compliance_range_refuses_a_bad_step(found, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.compliance_range(found)


@pytest.mark.parametrize("rings", [dict(vsup_v=1.89, temp_used_c=25.0), dict(vsup_v=1.8, temp_used_c=-40.0)])
def test_rings_at_another_end_are_refused(rings):
    assert bench.same_end(dict(vsup_v=1.8, temp_used_c=25.0), pumped())
    with pytest.raises(bench.BenchError, match="osc_points deck ran at .* instead of 1.8 V, 25"):
        bench.same_end(rings, pumped())


class FakeSteps:
    """Records the block steps that would run and answers with known figures."""

    def __init__(self, pump=None, fail=()):
        self.calls, self.pump, self.fail = [], pump or pumped(0.21, 1.63), fail

    def __call__(self, name, deck, script, expect, folder, params=None):
        self.calls.append((name, dict(params or {})))
        if name.split("_far")[0] in self.fail:
            raise bench.DeckError(f"{name} failed")
        end = params or {}
        vsup, temp = end.get("vsup", 1.8), end.get("temp_c", 25.0)
        if name.startswith("compliance"):
            return dict(self.pump, vsup_v=vsup, temp_used_c=temp), 1.0
        if name.startswith("osc_points"):
            return dict(comp_lo_v=end["comp_lo"], comp_hi_v=end["comp_hi"], vsup_v=vsup, temp_used_c=temp), 1.0
        return {"figure": 1.0}, 1.0


def test_loop_step_list_runs_compliance_before_the_rings(monkeypatch, tmp_path):
    fake = FakeSteps()
    monkeypatch.setattr(bench, "step", fake)
    steps = bench.Steps(tmp_path)
    bench.block_steps(steps, ["refin", "osc_points"])
    assert "benches/decks/compliance.sp" in bench.PIECES
    assert [name for name, _ in fake.calls] == ["refin", "compliance", "osc_points"]
    assert fake.calls[2][1] == {"comp_lo": 0.21, "comp_hi": 1.63}
    assert steps.figures["osc_points"]["comp_hi_v"] == 1.63
    assert steps.errors == []


def test_pump_detector_and_trim_run_only_their_model_figures(monkeypatch, tmp_path):
    fake = FakeSteps()
    monkeypatch.setattr(bench, "step", fake)
    steps = bench.Steps(tmp_path)
    bench.block_steps(steps, ["cp", "pfd", "refin", "counter"])
    passed = dict(fake.calls)
    assert passed["cp"] == passed["pfd"] == passed["refin"] == {"sweep_all": 0}
    assert passed["counter"] == {"capture_steps": 2, "stop_run": 0}
    assert steps.errors == []


def test_failed_compliance_stops_the_rings(monkeypatch, tmp_path):
    fake = FakeSteps(fail=("compliance",))
    monkeypatch.setattr(bench, "step", fake)
    steps = bench.Steps(tmp_path)
    bench.block_steps(steps, ["osc_points"])
    assert [name for name, _ in fake.calls] == ["compliance"]
    assert "osc_points" not in steps.figures
    assert any(error.startswith("osc_points: the compliance step gave no figures") for error in steps.errors)


def test_far_end_takes_its_own_compliance_range(monkeypatch, tmp_path):
    fake = FakeSteps(pump=pumped(0.18, 1.73))
    monkeypatch.setattr(bench, "step", fake)
    steps = bench.Steps(tmp_path)
    far = bench.far_steps(steps, 1.89, -40.0)
    assert [name for name, _ in fake.calls] == ["compliance_far", "osc_points_far"]
    assert fake.calls[0][1] == {"vsup": 1.89, "temp_c": -40.0}
    assert fake.calls[1][1] == {"vsup": 1.89, "temp_c": -40.0, "comp_lo": 0.18, "comp_hi": 1.73}
    assert far["comp_lo_v"] == 0.18 and far["vsup_v"] == 1.89
    assert set(steps.seconds) == {"compliance_far", "osc_points_far"}
    assert steps.errors == []
