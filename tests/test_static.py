# ------------------------------------------------------------------------------
# test_static.py
# Static bench measurements and settings
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "commands"), str(ROOT / "benches" / "post")]

import static_error as static  # noqa: E402
import static_figures as post  # noqa: E402
from measure import MeasureError  # noqa: E402
from static_search import SearchError, search_params  # noqa: E402

VDD   = 1.8
T_REF = 1 / 75e6
RING  = T_REF / 8
EDGE  = 60e-12


def square(time, rises, width):
    """Logic-level pulses rising at each time in rises, high for width, with 60 ps edges."""
    level = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - rise - width) / EDGE + 0.5, 0, 1)
        level += up - down
    return VDD * level


def locked_run(errors, first=20e-9, sel_high=None):
    """A locked run whose injections carry the given errors (ref_inj later is positive)."""
    time = np.arange(0, first + (len(errors) + 1) * T_REF, 2e-12)
    refs = [first + k * T_REF for k in range(len(errors))]
    naturals = []
    for ref, error in zip(refs, errors):
        naturals += [ref - error + j * RING for j in range(8)]
    sel_high = sel_high if sel_high is not None else [True] * len(refs)
    sel_rises = [ref - RING / 4 for ref, high in zip(refs, sel_high) if high]
    return {
        "time": time,
        "ref_inj": square(time, refs, T_REF / 2),
        "natural": square(time, naturals, RING / 2),
        "sel": square(time, sel_rises, RING / 2),
        "fbn": square(time, [n + 300e-12 for n in naturals[::8]], 1e-9),
        "ref_pfd": square(time, [ref + 100e-12 for ref in refs], T_REF / 2),
        "vctrl": np.full_like(time, 0.9),
        "late_pin": np.zeros_like(time),
    }


def write(path, data):
    names = ["time"] + list(post.COLUMNS)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.12e")


# ------------------------------------------------------------------------------
# Injections and errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [40e-12, -40e-12, 5e-12])
def test_injection_error_sign_and_size(error):
    found = post.injections(locked_run([error] * 6), VDD)
    assert len(found) == 6
    for _, measured in found:
        assert measured == pytest.approx(error, abs=0.5e-12)


def test_injection_skips_edges_without_sel():
    found = post.injections(locked_run([20e-12] * 5, sel_high=[False, False, True, True, True]), VDD)
    assert len(found) == 3
    assert found[0][0] == pytest.approx(20e-9 + 2 * T_REF, abs=1e-12)


def test_injection_without_sel_fails():
    with pytest.raises(MeasureError, match="nothing was injected"):
        post.injections(locked_run([20e-12] * 3, sel_high=[False] * 3), VDD)


def test_injection_far_from_own_edge_fails():
    found = post.injections(locked_run([0.45 * RING] + [10e-12] * 4), VDD)
    assert math.isnan(found[0][1])
    assert post.settled_error(found)[0] == pytest.approx(10e-12, abs=0.5e-12)
    found = post.injections(locked_run([10e-12] * 4 + [0.45 * RING]), VDD)
    with pytest.raises(MeasureError, match="no own edge"):
        post.settled_error(found)


def test_settled_error_worst_in_both_orders():
    found = [(k, value) for k, value in enumerate([90e-12, 10e-12, -25e-12, 5e-12, 3e-12])]
    mean, worst = post.settled_error(found)
    assert worst == pytest.approx(25e-12)
    assert mean == pytest.approx((10 - 25 + 5 + 3) / 4 * 1e-12)
    mean, worst = post.settled_error(list(reversed(found)))
    assert worst == pytest.approx(90e-12)


def test_settled_error_needs_enough_injections():
    with pytest.raises(MeasureError):
        post.settled_error([(0, 1e-12)] * 3)


def test_latch_readings_take_the_latched_level():
    data = locked_run([30e-12] * 10)
    found = post.injections(data, VDD)
    high = [edge for edge, _ in found[-post.READINGS:]][::2]
    data["late_pin"] = square(data["time"], [edge + 0.1e-9 for edge in high], 0.8 * T_REF)
    assert post.latch_readings(data, found, VDD, T_REF) == [(k + 1) % 2 for k in range(post.READINGS)]


def test_latch_readings_past_the_run_fail():
    data = locked_run([30e-12] * 8)
    found = post.injections(data, VDD)
    cut = data["time"] < found[-1][0] + 0.2 * T_REF
    short = {name: values[cut] for name, values in data.items()}
    with pytest.raises(MeasureError, match="ends before"):
        post.latch_readings(short, found, VDD, T_REF)


# ------------------------------------------------------------------------------
# Free-running timing
# ------------------------------------------------------------------------------

def test_delays_known_answer():
    data = locked_run([50e-12] * 3)
    reference = post.rising(data, "ref_inj", VDD)
    assert post.delay(reference, post.rising(data, "ref_pfd", VDD)) == pytest.approx(100e-12, abs=0.5e-12)
    counter, slots = post.slot_delay(post.rising(data, "natural", VDD), post.rising(data, "fbn", VDD))
    assert counter == pytest.approx(300e-12, abs=0.5e-12)
    assert slots[0] == pytest.approx(20e-9 - 50e-12, abs=0.5e-12)


def test_delay_without_edge_fails():
    with pytest.raises(MeasureError):
        post.delay([1e-9], [0.5e-9])
    with pytest.raises(MeasureError):
        post.slot_delay([2e-9], [1e-9])


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_load_round_trip(tmp_path):
    path = tmp_path / "run.txt"
    write(path, locked_run([12e-12] * 5))
    found = post.injections(post.load(path), VDD)
    assert found[-1][1] == pytest.approx(12e-12, abs=0.5e-12)


def test_load_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        post.load(tmp_path / "none.txt")
    path = tmp_path / "run.txt"
    write(path, locked_run([12e-12] * 2))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.load(path)
    path.write_text("time ref_inj natural\n0 0 0\n1e-12 0 0\n")
    with pytest.raises(MeasureError, match="no column"):
        post.load(path)


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

def test_secant_lands_on_an_exponential_tuning():
    def f(v):
        return 400e6 * math.exp(0.6 * v)
    v = static.secant(0.5, f(0.5), 0.6, f(0.6))
    assert f(v) == pytest.approx(static.TARGET, rel=1e-9)
    with pytest.raises(static.BenchError):
        static.secant(0.6, f(0.5), 0.5, f(0.6))


def test_second_point_steps_toward_the_target():
    assert static.second_point(0.9, 570e6, 0.8) == pytest.approx(0.9 + math.log(600 / 570) / 0.8)
    assert static.second_point(0.9, 640e6, 0.8) < 0.9
    assert static.second_point(0.9, 600.1e6, 0.8) == pytest.approx(0.9 - static.MIN_DV)
    assert static.second_point(0.9, 599.9e6, 0.8) == pytest.approx(0.9 + static.MIN_DV)


def test_operating_point_picks_the_central_band():
    tune = dict(comp_lo=0.3, comp_hi=1.6, shape_v=[0.3, 0.95, 1.6], shape_ratio=[300 / 450, 1.0, 600 / 450],
                band_f_mid=[800e6, 620e6, 520e6, 450e6, 400e6, 350e6, 320e6, 290e6])
    point = static.operating_point(tune)
    assert point["band"] == 1
    assert 0.3 < point["vctrl"] < 0.95
    assert point["gain"] == pytest.approx(math.log(450 / 300) / 0.65, rel=1e-3)
    with pytest.raises(static.BenchError, match="lacks band_f_mid"):
        static.operating_point({name: value for name, value in tune.items() if name != "band_f_mid"})
    with pytest.raises(static.BenchError, match="cannot be used"):
        static.operating_point(dict(tune, shape_ratio=[1.0, 1.2]))


def test_stand_in_bands_follow_the_corner_speed():
    bands = {corner: static.operating_point(static.stand_in(corner))["band"] for corner in ("ss", "tt", "ff")}
    assert bands == {"ss": 0, "tt": 1, "ff": 2}
    with pytest.raises(static.BenchError, match="nokit"):
        static.stand_in("nokit")


def test_first_edge_sets_the_phase():
    edge = static.first_edge(slot=5.0e-9, error=100e-12, inj_delay=400e-12)
    assert static.LOCK_EDGE <= edge < static.LOCK_EDGE + T_REF
    assert ((edge + 400e-12) - (5.0e-9 + 100e-12)) / T_REF == pytest.approx(round((edge - 4.7e-9) / T_REF),
                                                                          abs=1e-6)


def test_code_for_refin_keeps_the_offset_from_the_middle():
    assert static.code_for_refin(25, 5) == 25
    assert static.code_for_refin(25, 4) == 15
    assert static.code_for_refin(20, 4) == 12
    assert static.code_for_refin(3, 4) == 0
    assert static.code_bits(19, 5) == {"tc0": 1.0, "tc1": 1.0, "tc2": 0.0, "tc3": 0.0, "tc4": 1.0}
    with pytest.raises(static.BenchError):
        static.code_bits(16, 4)


def test_trim_bits_from_ports():
    assert static.trim_bits(["ref", "t0", "t1", "t2", "t3", "t4", "ref_inj"]) == 5
    assert static.trim_bits(["ref", "t0", "t1", "t2", "t3", "ref_inj"]) == 4
    with pytest.raises(static.BenchError):
        static.trim_bits(["ref", "t0", "t2", "ref_inj"])
    with pytest.raises(static.BenchError):
        static.trim_bits(["ref", "ref_inj"])


COUNTER = ".subckt seltrim_counter ck inj_en ref_inj sel hold fbn\n+ late ib vdd vss\n.ends\n"


def test_ports_with_continuation():
    assert static.ports(COUNTER, "seltrim_counter") == ["ck", "inj_en", "ref_inj", "sel", "hold", "fbn",
                                                        "late", "ib", "vdd", "vss"]
    with pytest.raises(static.BenchError):
        static.ports(COUNTER, "seltrim_refin")


def test_latch_wired_only_without_placeholder():
    counter = static.ports(COUNTER, "seltrim_counter")
    wired = "xcounter o1 inj_en ri sel hold fbn late ib1 vdd vss seltrim_counter\n"
    assert static.latch_wired(counter, wired)
    assert not static.latch_wired(counter, wired + "rph_late late vss 1g\n")
    assert not static.latch_wired(counter, wired.replace(" late ", " late_x "))
    assert not static.latch_wired([port for port in counter if port != "late"], wired)
    with pytest.raises(static.BenchError):
        static.latch_wired(counter, wired.replace(" ib1", ""))


def test_settings_file_reads_back(tmp_path):
    path = tmp_path / "next.raw"
    static.write_raw(path, {"vic": 0.91, "tstop": 1.7e-7})
    text = path.read_text()
    assert "\t2\tvic\tnotype" in text and "9.1" in text
    with pytest.raises(static.BenchError):
        static.write_raw(path, {"vic": float("nan")})


def test_step_without_state_fails(tmp_path):
    with pytest.raises(OSError):
        static.step(tmp_path)


def test_search_params_refuse_bad_input():
    params = search_params("tt", -40.0, 7.0)
    assert params.trim_offset_ps == -40.0 and params.trim_step_ps == 7.0
    for offset, step in ((float("nan"), 7.0), (40.0, 0.0), (40.0, -7.0), ("40", 7.0)):
        with pytest.raises(SearchError):
            search_params("tt", offset, step)
    with pytest.raises(SearchError):
        search_params("nokit", 40.0, 7.0)


@pytest.mark.parametrize("offset, code", [(69.0, 25), (-40.0, 10)])
def test_search_known_codes(tmp_path, offset, code):
    result = static.run_search("tt", offset, 7.2, tmp_path)
    assert result["code"] == code


def test_pulled_target_runs_fast_for_a_late_reference():
    assert static.pulled_target(150e-12, 0.35) == pytest.approx(600e6 / (1 - 0.35 * 150e-12 * 75e6), rel=1e-12)
    assert static.pulled_target(150e-12, 0.35) == pytest.approx(602.37e6, abs=0.01e6)
    assert static.pulled_target(-150e-12, 0.35) < 600e6
    assert static.pulled_target(0.0, 0.35) == 600e6


def lock_state(counter="no hold"):
    return {"v0": 0.90, "v1": 0.92, "free0": {"f": 590e6}, "free1": {"f": 610e6, "slot": 11.0e-9,
            "inj_delay": 0.2e-9}, "beta": 0.35, "comp_lo": 0.3, "comp_hi": 1.6, "counter": counter}


def test_lock_start_frequency_and_phase():
    vctrl, tedge = static.lock_start(lock_state(), 0.0)
    assert vctrl == pytest.approx(0.90 + 0.02 * math.log(600 / 590) / math.log(610 / 590))
    slot = 11.0e-9 * 610 / 600
    assert ((tedge + 0.2e-9 - slot) / T_REF) == pytest.approx(round((tedge + 0.2e-9 - slot) / T_REF), abs=1e-6)
    later, _ = static.lock_start(lock_state(), 100e-12)
    assert later > vctrl
    _, tedge_hold = static.lock_start(lock_state("hold"), 0.0)
    assert tedge_hold == static.LOCK_EDGE


def test_lock_start_refuses_what_it_cannot_set():
    state = lock_state()
    del state["free1"]["slot"]
    with pytest.raises(static.BenchError, match="fbn"):
        static.lock_start(state, 0.0)
    state = lock_state()
    state["comp_hi"] = 0.905
    with pytest.raises(static.BenchError, match="compliance"):
        static.lock_start(state, 0.0)


def test_free_point_leaves_out_the_start(tmp_path):
    # the first edges come fast, as a ring's do while its bias settles
    time = np.arange(0, 24e-9, 2e-12)
    naturals = [0.2e-9, 1.6e-9, 3.1e-9] + [4.7e-9 + k * 1.65e-9 for k in range(12)]
    refs = [3e-9 + 0.2e-9, 3e-9 + 0.2e-9 + T_REF]
    data = {
        "time": time,
        "ref_inj": square(time, refs, T_REF / 2),
        "natural": square(time, naturals, 0.8e-9),
        "sel": np.zeros_like(time),
        "fbn": square(time, [naturals[0] + 0.4e-9, naturals[8] + 0.4e-9], 1e-9),
        "ref_pfd": square(time, [ref + 0.15e-9 for ref in refs], T_REF / 2),
        "vctrl": np.full_like(time, 0.9),
        "late_pin": np.zeros_like(time),
    }
    path = tmp_path / "free.txt"
    write(path, data)
    point = static.free_point(path, VDD, 3e-9)
    assert point["f"] == pytest.approx(1 / 1.65e-9, rel=1e-4)
    assert point["inj_delay"] == pytest.approx(0.2e-9, abs=0.5e-12)
    assert point["pfd_delay"] == pytest.approx(0.15e-9, abs=0.5e-12)
    assert point["counter_delay"] == pytest.approx(0.4e-9, abs=0.5e-12)
    assert point["slot"] == pytest.approx(naturals[8], abs=0.5e-12)
    with pytest.raises(static.BenchError, match="ring edges"):
        static.free_point(path, VDD, 3e-9, settle=10e-9)


def test_free_run_fits_a_slow_ring(tmp_path):
    # 540 MHz with an edge just before the start-up ends, the worst phase
    period = 1 / 540e6
    time = np.arange(0, static.FREE_STOP, 2e-12)
    naturals = [static.FREE_SETTLE - 0.05e-9 - k * period for k in range(5, 0, -1)]
    naturals += [static.FREE_SETTLE - 0.05e-9 + k * period for k in range(12)]
    refs = [3e-9 + 0.2e-9, 3e-9 + 0.2e-9 + T_REF]
    data = {
        "time": time,
        "ref_inj": square(time, refs, T_REF / 2),
        "natural": square(time, naturals, period / 2),
        "sel": np.zeros_like(time),
        "fbn": np.zeros_like(time),
        "ref_pfd": square(time, [ref + 0.15e-9 for ref in refs], T_REF / 2),
        "vctrl": np.full_like(time, 0.9),
        "late_pin": np.zeros_like(time),
    }
    path = tmp_path / "free.txt"
    write(path, data)
    assert static.free_point(path, VDD, 3e-9)["f"] == pytest.approx(540e6, rel=1e-4)


# ------------------------------------------------------------------------------
# Settled error from the pump's balance
# ------------------------------------------------------------------------------

def ringing_run(detector, constant, offset, slope=12.5e6, first=20e-9):
    """A locked run where e + p = constant and each cycle's vctrl step is slope (p - offset)."""
    errors = [constant - p for p in detector]
    data = locked_run(errors, first=first)
    refs = [first + k * T_REF for k in range(len(errors))]
    time = data["time"]
    pfd = [ref + 300e-12 for ref in refs]
    data["ref_pfd"] = square(time, pfd, T_REF / 2)
    data["fbn"] = square(time, [edge + p for edge, p in zip(pfd, detector)], 1e-9)
    vctrl = np.full_like(time, 0.9)
    for edge, p in zip(pfd, detector):
        vctrl += slope * (p - offset) * np.clip((time - edge - 0.2e-9) / 0.2e-9, 0, 1)
    data["vctrl"] = vctrl
    return data


DETECTOR = [-100e-12, -130e-12, -120e-12, -90e-12, -60e-12, -30e-12, -12e-12, -2e-12, 3e-12]


@pytest.mark.parametrize("offset", [-25e-12, 25e-12])
def test_settled_error_from_the_balance(offset):
    data = ringing_run(DETECTOR, 150e-12, offset)
    found = post.injections(data, VDD)
    detector = post.detector_errors(data, found, VDD, T_REF)
    assert detector[1:] == pytest.approx(DETECTOR[1:], abs=0.5e-12)
    steps = post.pump_steps(data, found, T_REF)
    balance, slope = post.balance(detector[1:], steps[1:])
    assert balance == pytest.approx(offset, abs=0.5e-12)
    assert slope == pytest.approx(12.5e6, rel=0.01)
    error, method = post.settled(found[1:], detector[1:], steps[1:])
    assert method == "balance"
    assert error == pytest.approx(150e-12 - offset, abs=0.5e-12)


def test_settled_run_reads_directly():
    detector = [-8e-12, -5e-12, 2e-12, 4e-12, 1e-12, 0.0]
    data = ringing_run(detector, 60e-12, 0.0)
    found = post.injections(data, VDD)
    error, method = post.settled(found, post.detector_errors(data, found, VDD, T_REF),
                                 post.pump_steps(data, found, T_REF))
    assert method == "direct"
    assert error == pytest.approx(60e-12 - np.mean(detector[-4:]), abs=0.5e-12)


def test_balance_refuses_a_falling_pump_and_few_cycles():
    with pytest.raises(MeasureError, match="does not rise"):
        post.balance([-100e-12, -50e-12, 0.0, 50e-12], [1e-3, 0.5e-3, 0.0, -0.5e-3])
    with pytest.raises(MeasureError, match="4 needed"):
        post.balance([-100e-12, -50e-12, np.nan, 50e-12], [1e-3, 0.5e-3, 0.0, -0.5e-3])


def test_settled_refuses_unequal_lists():
    data = ringing_run(DETECTOR, 150e-12, 0.0)
    found = post.injections(data, VDD)
    with pytest.raises(MeasureError):
        post.settled(found, DETECTOR[:-1], [0.0] * len(found))


@pytest.mark.parametrize("counter", ["hold", "no hold"])
def test_deck_takes_the_counter_start_and_step_command(tmp_path, monkeypatch, counter):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt seltrim_core a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = static.deck(tmp_path / "run", counter).read_text()
    assert "$PYTHON" not in text and "$SCRIPT" not in text and "$ROOT" not in text
    assert f"shell {sys.executable} {ROOT / 'benches' / 'commands' / 'static_error.py'} step" in text
    lines = text.splitlines()
    control = lines.index(".control")
    for line in static.COUNTER_START[counter]:
        assert lines.index(line) < control
    assert text.startswith("Seltrim static error")


def test_latch_bracket_in_both_orders():
    errors = [-80e-12, 45e-12, 12e-12, 58e-12, 120e-12, np.nan]
    readings = [0, 0, 0, 1, 1, 1]
    assert post.latch_bracket(errors, readings) == (45e-12, 58e-12)
    assert post.latch_bracket(errors[::-1], readings[::-1]) == (45e-12, 58e-12)
    assert post.latch_bracket([10e-12, 20e-12], [1, 1]) == (None, 10e-12)
    assert post.latch_bracket([10e-12, 20e-12], [0, 0]) == (20e-12, None)


def test_latch_bracket_refuses_garbled_readings():
    with pytest.raises(MeasureError):
        post.latch_bracket([1e-12, 2e-12], [0])
    with pytest.raises(MeasureError):
        post.latch_bracket([1e-12, 2e-12], [0, 2])
