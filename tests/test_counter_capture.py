# ------------------------------------------------------------------------------
# test_counter_capture.py
# Counter testbench figures on synthetic waveforms
# ------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "counter_capture.py"
VDD    = 1.8
LEVEL  = 0.9
RAMP   = 20e-12
P      = 1.6e-9
NS     = 1e-9
START  = 15 * NS
FBN    = 0.2 * P
WIRE   = 30e-12
DIV    = 0.3 * P

spec = importlib.util.spec_from_file_location("counter_capture", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

TZ     = check.DIVIDE * P
FIRST  = START - 9 * P

# core 1 on time at the first comparison, cores 2 to 4 late by these (s)
LAGS   = [0.0, 100e-12, 120e-12, 140e-12]

NETLIST = """* two levels of subcircuits
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
.subckt seltrim_counter ck y vdd vss
xa ck m vdd vss inv
xb m y vdd vss inv
xc y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd m ck vss vss sky130_fd_pr__nfet_01v8_lvt
+ w=1 l=0.15
.ends seltrim_counter
"""


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def corners(toggles, end):
    """Full-swing wave from 0 V that toggles at the given times, with linear ramps."""
    points = [(0.0, 0.0)]
    level = 0.0
    for toggle in sorted(toggles):
        points.append((toggle - RAMP / 2, level))
        level = VDD - level
        points.append((toggle + RAMP / 2, level))
    points.append((end, level))
    return points


def sample(end, **toggles):
    """Every wave on the union of all corner times, so crossings are exact."""
    shapes = {name: corners(times, end) for name, times in toggles.items()}
    grid = [np.linspace(0.0, end, 200)] + [np.array([p[0] for p in s]) for s in shapes.values()]
    time = np.unique(np.round(np.concatenate(grid), 16))
    waves = {"time": time}
    for name, points in shapes.items():
        times, levels = zip(*points)
        waves[name] = np.interp(time, times, levels)
    return waves


def pulses(starts, width):
    return [edge for start in starts for edge in (start, start + width)]


def square(end, first=0.3 * NS, short=None, width=None, period=P):
    """Tap toggling every half period; toggle short ends its phase after width."""
    toggles = list(first + np.arange(int((end - first - period) / (period / 2))) * period / 2)
    if short is not None:
        toggles[short] = toggles[short - 1] + width
    return toggles


def tap_toggle_after(time):
    """Index of the first tap toggle after time, for a shortened phase."""
    return int(np.ceil((time - FIRST) / (P / 2)))


def gray_toggles(rises, first=0, down=False):
    """Toggle times of rc0 to rc3 for a reflected Gray count stepping at each rise."""
    toggles = [[], [], [], []]
    count = first
    for edge in rises:
        after = (count - 1 if down else count + 1) % 16
        changed = (count ^ (count >> 1)) ^ (after ^ (after >> 1))
        toggles[changed.bit_length() - 1].append(edge + 0.1 * P)
        count = after
    return toggles


def free_run(down=False, skip=None):
    """Free ring with references on tap rises; the Gray count misses rise skip."""
    end = 30 * NS
    references = 0.3 * NS + 6 * P + TZ * np.arange(2)
    taps = square(end)
    rises = [rise for index, rise in enumerate(taps[::2]) if index != skip]
    gray = gray_toggles(rises, down=down)
    return sample(end, o1=taps, ref_inj_c1=pulses(references, TZ / 2),
                  fbn=pulses(references + FBN, 0.5 * P), fbn_pfd=pulses(references + FBN + WIRE, 0.5 * P),
                  div=pulses(references + DIV, 0.5 * P), sel=[], hold=[],
                  rc0=gray[0], rc1=gray[1], rc2=gray[2], rc3=gray[3])


def point_run(offset, fbn_slip=0, div_slip=0, misses=(), short=None, lags=(0.0, 0.0, 0.0, 0.0), shut=None):
    """Edges 0 and 1 matched, edge 2 on moved by offset ring periods (positive: reference late).

    The taps rise exactly on the reference edges, cores 2 to 4 later by lags.
    """
    references = START + TZ * np.arange(4) + np.array([0, 0, 1, 1]) * offset * P
    end = references[-1] + 2 * P
    fbn = references + FBN
    fbn[3] += fbn_slip * P
    div = references + DIV
    div[3] += div_slip * P
    toggle, width = short if short else (None, None)
    taps = {"o%d" % core: square(end, first=FIRST + lags[core - 1], short=toggle if core == 1 else None,
                                 width=width) for core in range(1, 5)}
    windows = [edge for index, edge in enumerate(references) if index != shut]
    return sample(end, m1=square(end, first=0.5 * NS), m2=square(end, first=0.5 * NS),
                  ref_inj_c1=pulses(references, TZ / 2), sel=pulses(np.array(windows) - 0.25 * P, 0.55 * P),
                  hold=pulses([references[0] - 0.7 * P], 0.7 * P),
                  fbn=pulses(fbn, 0.5 * P), fbn_pfd=pulses(fbn + WIRE, 0.5 * P), div=pulses(div, 0.5 * P),
                  miss=pulses(misses, 0.5 * P), late=[], up=[], dn=[], **taps)


def stop_run(misses=2, short=None):
    """Edges 0 and 1, edges 2 and 3 missing, edges 4 and 5 after the return."""
    every = START + TZ * np.arange(6)
    references = every[[0, 1, 4, 5]]
    end = every[-1] + 2 * P
    missed = (every[2:2 + misses] + 0.6 * P) if misses else []
    toggle, width = short if short else (None, None)
    taps = {"o%d" % core: square(end, first=FIRST, short=toggle if core == 1 else None, width=width)
            for core in range(1, 5)}
    return sample(end, m1=square(end, first=0.5 * NS), m2=square(end, first=0.5 * NS),
                  ref_inj_c1=pulses(references, TZ / 2), sel=pulses(every - 0.25 * P, 0.55 * P),
                  hold=pulses([every[0] - 0.7 * P], 0.7 * P),
                  fbn=pulses(every + FBN, 0.5 * P), fbn_pfd=pulses(every + FBN + WIRE, 0.5 * P),
                  div=pulses(every + DIV, 0.5 * P), miss=pulses(missed, 0.5 * P), late=[], up=[],
                  dn=pulses(every[2:4] + FBN, 200e-12), **taps)


def sweep_run(offset, step=12e-12, count=16, flip=None):
    """Reference edges from 90 ps ahead of the tap rise, each step later; late reads 1 past offset."""
    first = 2 * NS
    taps = square(first + (count + 3) * P, first=first)
    rises = np.array(taps[::2])
    references = rises[1:count + 1] - 90e-12 + step * np.arange(count)
    lags = references - rises[1:count + 1]
    reading = (lags > offset).astype(int)
    if flip is not None:
        reading[flip] ^= 1
    late, level = [], 0
    for edge, value in zip(references, reading):
        if value != level:
            late.append(edge + 0.2 * P)
            level = value
    return sample(first + (count + 3) * P, o1=taps, ref_inj_c1=pulses(references, P / 2), late=late)


# early: 0.3 and 0.375 captured, 0.45 slips; late: 0.15 and 0.225 captured, 0.3 slips
POINTS = [dict(offset=0.3), dict(offset=0.45, fbn_slip=-1, div_slip=-1), dict(offset=0.375),
          dict(offset=-0.3, fbn_slip=1, div_slip=1), dict(offset=-0.15), dict(offset=-0.225)]


def write_table(path, names, waves):
    keys = [name[2:-1].split(".")[-1] for name in names]
    table = np.column_stack([waves["time"]] + [waves[key] for key in keys])
    header = " ".join(["time"] + names)
    np.savetxt(path, table, fmt="% .12e", header=header, comments="")


def write_all(folder, points=POINTS, stop=None, with_stop=True, sweep=None):
    (folder / "cells.spice").write_text(NETLIST)
    write_table(folder / "counter_free.txt", check.FREE, free_run())
    for index, point in enumerate(points):
        write_table(folder / ("counter_point%d.txt" % index), check.PROBES, point_run(**point))
    if with_stop:
        write_table(folder / "counter_stop.txt", check.PROBES, stop if stop is not None else stop_run())
        write_table(folder / "counter_late.txt", check.SWEEP, sweep if sweep is not None else sweep_run(30e-12))


def run_script(*options, env=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.pop("SIGNOFF_NETLIST", None)
    environment.update(env or {})
    result = subprocess.run([sys.executable, str(SCRIPT), *options], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


STOP_FIGURES = ["stop_ns", "div_stop_edges", "div_stop_expected", "miss_count", "updn_max_ps",
                "windows_after_restart", "restart_slips", "min_pulse_stop_pct", "min_pulse_mux_stop_pct",
                "late_offset_ps", "late_readings"]


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_time_and_direction():
    waves = sample(10 * NS, v=[2 * NS, 5 * NS, 7 * NS])
    times, direction = check.crossings(waves["time"], waves["v"], LEVEL)
    assert times == pytest.approx([2 * NS, 5 * NS, 7 * NS], abs=1e-14)
    assert list(direction) == [1, -1, 1]
    assert check.rising(waves["time"], waves["v"], LEVEL) == pytest.approx([2 * NS, 7 * NS], abs=1e-14)


def test_slip_in_whole_ring_periods_with_sign():
    edges = np.array([10 * P, 20 * P, 30 * P])
    assert check.slip(edges, 20.3 * P, P) == 0
    assert check.slip(edges, 21.1 * P, P) == -1
    assert check.slip(edges, 18.9 * P, P) == 1
    assert check.slip(np.array([]), 20 * P, P) == check.DIVIDE


# ------------------------------------------------------------------------------
# Free run
# ------------------------------------------------------------------------------

def test_free_period():
    assert check.free_period(free_run(), LEVEL) == pytest.approx(P, rel=1e-9)


def test_feedback_delays_at_the_counter_and_at_the_detector():
    near, far = check.feedback_delays(free_run(), LEVEL)
    assert near == pytest.approx(FBN, abs=1e-13)
    assert far == pytest.approx(FBN + WIRE, abs=1e-13)


@pytest.mark.parametrize("bits, value", [([0, 0, 0, 0], 0), ([1, 0, 0, 0], 1), ([1, 1, 0, 0], 2),
                                         ([0, 1, 0, 0], 3), ([0, 0, 0, 1], 15), ([0, 1, 1, 1], 11)])
def test_gray_value(bits, value):
    assert check.gray_value(bits) == value


def test_ring_count_up_has_no_error_and_down_counts_every_step():
    errors, steps = check.ring_count_errors(free_run(), LEVEL)
    assert steps >= 10 and errors == 0
    errors, steps = check.ring_count_errors(free_run(down=True), LEVEL)
    assert errors == steps


def test_ring_count_skip_is_one_error():
    assert check.ring_count_errors(free_run(skip=5), LEVEL)[0] == 1


# ------------------------------------------------------------------------------
# Stepped runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.4, -0.2])
def test_offset_sign_and_size(offset):
    result = check.judge_point(point_run(offset), LEVEL, "x")
    assert result["offset"] == pytest.approx(offset, abs=1e-6)
    assert result["period"] == pytest.approx(P, rel=1e-9)
    assert result["captured"]


@pytest.mark.parametrize("lags", [LAGS, LAGS[::-1]])
def test_release_is_the_mean_of_the_four_cores(lags):
    result = check.judge_point(point_run(0.2, lags=lags), LEVEL, "x")
    assert result["release"] == pytest.approx(np.mean(lags), abs=1e-13)
    assert result["release_core1"] == pytest.approx(lags[0], abs=1e-13)


@pytest.mark.parametrize("step", [0.3, -0.2])
def test_offset_taken_against_the_ring_that_stays_late(step):
    # cores 2 to 4 late by 100 to 140 ps keep the array 90 ps late, so the
    # reference is 90 ps earlier against the ring than against its own train
    result = check.judge_point(point_run(step, lags=LAGS), LEVEL, "x")
    assert result["step"] == pytest.approx(step, abs=1e-6)
    assert result["residual"] == pytest.approx(np.mean(LAGS), abs=1e-13)
    assert result["offset"] == pytest.approx(step - np.mean(LAGS) / P, abs=1e-6)


def test_release_sign_ring_early_is_negative():
    result = check.judge_point(point_run(0.2, lags=[-50e-12] * 4), LEVEL, "x")
    assert result["release"] == pytest.approx(-50e-12, abs=1e-13)


def test_release_less_the_drift_of_the_free_period():
    # a free period 1 % short drifts the ring early by N 1 % P over one comparison
    result = check.judge_point(point_run(0.2, lags=[0.0] * 4), LEVEL, "x", free_period_s=0.99 * P)
    assert result["release"] == pytest.approx(check.DIVIDE * 0.01 * P, rel=1e-6)


def test_hold_length_before_edge_zero():
    result = check.judge_point(point_run(0.2), LEVEL, "x")
    assert result["hold"] == pytest.approx(0.7 * P, rel=1e-6)


def test_run_without_a_hold_refused():
    waves = point_run(0.2)
    waves["hold"] = np.zeros_like(waves["hold"])
    with pytest.raises(check.CheckError, match="hold never rises"):
        check.judge_point(waves, LEVEL, "x")


@pytest.mark.parametrize("fbn_slip, div_slip", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_slip_of_fbn_or_div_is_not_captured(fbn_slip, div_slip):
    result = check.judge_point(point_run(0.3, fbn_slip=fbn_slip, div_slip=div_slip), LEVEL, "x")
    assert (result["fbn_slip"], result["div_slip"]) == (fbn_slip, div_slip)
    assert not result["captured"]


@pytest.mark.parametrize("shut", [1, 2, 3])
def test_edge_that_finds_the_window_shut_is_not_captured(shut):
    result = check.judge_point(point_run(-0.2, shut=shut), LEVEL, "x")
    assert result["shut"] == 1
    assert not result["captured"]


def test_window_shut_at_edge_zero_is_no_concern():
    result = check.judge_point(point_run(-0.2, shut=0), LEVEL, "x")
    assert result["shut"] == 0 and result["captured"]


def test_miss_after_the_first_comparison_is_not_captured():
    misses = [START + 2 * TZ + 0.6 * P]
    result = check.judge_point(point_run(-0.2, misses=misses), LEVEL, "x")
    assert result["misses"] == 1
    assert not result["captured"]


@pytest.mark.parametrize("toggle", [0, 1])
def test_shortest_tap_phase_high_and_low(toggle):
    index = tap_toggle_after(START + 2 * TZ) + toggle
    result = check.judge_point(point_run(0.2, short=(index, 0.3 * P / 2)), LEVEL, "x")
    assert result["pulse_o1"] == pytest.approx(0.3, abs=1e-6)


def test_feedback_found_by_its_delay():
    # fbn 0.6 ring period after the reference is outside half a period of the
    # edge but inside half a period of the edge plus its delay
    waves = point_run(0.2)
    late = point_run(0.2, lags=[0.0] * 4)
    references = check.rising(waves["time"], waves["ref_inj_c1"], LEVEL)
    shifted = sample(waves["time"][-1], fbn=pulses(references + 0.6 * P, 0.3 * P))
    late["fbn"] = np.interp(late["time"], shifted["time"], shifted["fbn"])
    with pytest.raises(check.CheckError, match="0 fbn rises"):
        check.judge_point(late, LEVEL, "x")
    assert check.judge_point(late, LEVEL, "x", delay=0.6 * P)["fbn_slip"] == 0


def test_first_comparison_without_feedback_refused():
    waves = point_run(0.2)
    waves["fbn"] = np.zeros_like(waves["fbn"])
    with pytest.raises(check.CheckError, match="0 fbn rises at the first comparison"):
        check.judge_point(waves, LEVEL, "x")


def test_capture_below_the_smallest_slip_in_both_orders():
    points = [dict(offset=0.2, captured=True), dict(offset=0.5, captured=False),
              dict(offset=0.35, captured=True), dict(offset=0.425, captured=False)]
    assert check.capture(points) == (pytest.approx(0.35), pytest.approx(0.425))
    assert check.capture(points[::-1]) == (pytest.approx(0.35), pytest.approx(0.425))


def test_capture_ignores_a_captured_point_above_a_slip():
    points = [dict(offset=-0.1, captured=True), dict(offset=-0.2, captured=False),
              dict(offset=-0.3, captured=True)]
    assert check.capture(points) == (pytest.approx(0.1), pytest.approx(0.2))


def test_capture_zero_when_every_point_slips_and_no_limit_without_slip():
    assert check.capture([dict(offset=0.3, captured=False)]) == (0.0, pytest.approx(0.3))
    assert check.capture([dict(offset=0.3, captured=True)]) == (pytest.approx(0.3), None)


# ------------------------------------------------------------------------------
# Stopped reference and early/late sweep
# ------------------------------------------------------------------------------

def test_stop_figures():
    found = check.stop_figures(stop_run(), LEVEL)
    assert found["stop_ns"] == pytest.approx(2.5 * TZ / NS, rel=1e-6)
    assert found["div_stop_edges"] == 2
    assert found["div_stop_expected"] == pytest.approx(2.5, rel=1e-6)
    assert found["miss_count"] == 2
    assert found["updn_max_ps"] == pytest.approx(200, abs=0.01)
    assert found["windows_after_restart"] == 2
    assert found["restart_slips"] == 0


def test_stop_run_without_a_gap_refused():
    with pytest.raises(check.CheckError, match="no stopped reference"):
        check.stop_figures(point_run(0.1), LEVEL)


@pytest.mark.parametrize("offset", [30e-12, -40e-12])
def test_late_offset_known_answer_and_sign(offset):
    found, readings = check.late_offset(sweep_run(offset), LEVEL)
    assert readings == 16
    assert abs(found - offset) <= 6.1e-12


def test_late_that_turns_twice_refused():
    with pytest.raises(check.CheckError, match="exactly once"):
        check.late_offset(sweep_run(0.0, flip=2), LEVEL)


def test_late_that_never_turns_refused():
    with pytest.raises(check.CheckError, match="exactly once"):
        check.late_offset(sweep_run(500e-12), LEVEL)


# ------------------------------------------------------------------------------
# Device count
# ------------------------------------------------------------------------------

def test_fet_count_through_subcircuits(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert check.fet_count(str(path)) == 5


def test_fet_count_without_the_cell_refused(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("seltrim_counter", "other"))
    with pytest.raises(check.CheckError, match="holds no seltrim_counter"):
        check.fet_count(str(path))
    with pytest.raises(check.CheckError, match="no such netlist"):
        check.fet_count(str(tmp_path / "absent.spice"))


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def test_known_answers(tmp_path):
    write_all(tmp_path)
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["t_ring_ps"] == pytest.approx(P * 1e12, rel=1e-6)
    assert figures["capture_early"] == pytest.approx(0.375, abs=1e-4)
    assert figures["not_captured_early"] == pytest.approx(0.45, abs=1e-4)
    assert figures["capture_late"] == pytest.approx(0.225, abs=1e-4)
    assert figures["not_captured_late"] == pytest.approx(0.3, abs=1e-4)
    assert figures["release_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["fbn_far_delay_ps"] - figures["fbn_delay_ps"] == pytest.approx(WIRE * 1e12, abs=0.1)
    assert figures["ring_count_errors"] == 0
    assert figures["free_windows"] == 0
    assert figures["miss_count"] == 2
    assert abs(figures["late_offset_ps"] - 30) <= 6.1
    assert figures["counter_fets"] == 5
    assert figures["min_pulse_pct"] == pytest.approx(100, abs=0.1)


def test_point_order_does_not_matter(tmp_path):
    write_all(tmp_path, points=POINTS[::-1])
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["capture_early"] == pytest.approx(0.375, abs=1e-4)
    assert figures["capture_late"] == pytest.approx(0.225, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_min_pulse_takes_the_shortest_captured_run(tmp_path, order):
    index = tap_toggle_after(START + 2 * TZ)
    points = [dict(offset=0.2, short=(index, 0.45 * P / 2)), dict(offset=-0.1, short=(index, 0.3 * P / 2)),
              dict(offset=0.4, fbn_slip=-1, short=(index, 0.1 * P / 2))][::order]
    write_all(tmp_path, points=points)
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["min_pulse_pct"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_release_extremes_in_both_orders(tmp_path, order):
    points = [dict(offset=0.2, lags=[0.0, 0.0, 0.0, 0.0]), dict(offset=-0.1, lags=[40e-12] * 4)][::order]
    write_all(tmp_path, points=points)
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["release_min_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["release_max_ps"] == pytest.approx(40.0, abs=0.01)
    assert figures["release_ps"] == pytest.approx(20.0, abs=0.01)


def test_one_sided_points_refused(tmp_path):
    write_all(tmp_path, points=[dict(offset=0.3), dict(offset=0.15)])
    result, _ = run_script("--dir", str(tmp_path))
    assert result.returncode == 1
    assert "both sides" in result.stderr


@pytest.mark.parametrize("name", ["counter_free.txt", "counter_stop.txt", "counter_point2.txt",
                                  "counter_late.txt", "cells.spice"])
def test_missing_file_refused(tmp_path, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 1
    assert not figures
    assert "counter_capture:" in result.stderr


def test_netlist_from_the_environment(tmp_path):
    write_all(tmp_path)
    (tmp_path / "cells.spice").unlink()
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    result, figures = run_script("--dir", str(tmp_path), env={"SIGNOFF_NETLIST": str(netlist)})
    assert result.returncode == 0, result.stderr
    assert figures["counter_fets"] == 5


def test_garbled_file_refused(tmp_path):
    write_all(tmp_path)
    path = tmp_path / "counter_point1.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, _ = run_script("--dir", str(tmp_path))
    assert result.returncode == 1
    assert "garbled" in result.stderr


def test_wrong_columns_refused(tmp_path):
    write_all(tmp_path)
    write_table(tmp_path / "counter_stop.txt", check.FREE, free_run())
    result, _ = run_script("--dir", str(tmp_path))
    assert result.returncode == 1
    assert "columns" in result.stderr


def test_failed_simulation_in_log_refused(tmp_path):
    write_all(tmp_path)
    (tmp_path / "run.log").write_text("ok\nError: timestep too small\n")
    result, _ = run_script("--dir", str(tmp_path))
    assert result.returncode == 1
    assert "simulation failed" in result.stderr


def test_no_folder_refused(tmp_path):
    result, _ = run_script()
    assert result.returncode == 1
    assert "no run folder" in result.stderr
    result, _ = run_script("--dir", str(tmp_path / "absent"))
    assert result.returncode == 1


# ------------------------------------------------------------------------------
# Folder without the stop run
# ------------------------------------------------------------------------------

def test_no_stop_known_answers(tmp_path):
    write_all(tmp_path, with_stop=False)
    result, figures = run_script("--dir", str(tmp_path), "--no-stop")
    assert result.returncode == 0, result.stderr
    assert figures["capture_early"] == pytest.approx(0.375, abs=1e-4)
    assert figures["not_captured_early"] == pytest.approx(0.45, abs=1e-4)
    assert figures["capture_late"] == pytest.approx(0.225, abs=1e-4)
    assert figures["not_captured_late"] == pytest.approx(0.3, abs=1e-4)
    assert figures["min_pulse_pct"] == pytest.approx(100, abs=0.1)
    assert not set(STOP_FIGURES) & set(figures)
    assert "were not made" in result.stderr


def test_full_mode_prints_every_stop_figure(tmp_path):
    write_all(tmp_path)
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert set(STOP_FIGURES) <= set(figures)
    assert "not made" not in result.stderr


def test_missing_stop_without_the_flag_refused(tmp_path):
    write_all(tmp_path, with_stop=False)
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 1
    assert not figures
    assert "counter_stop.txt: no such file" in result.stderr


def test_stop_file_with_the_flag_refused(tmp_path):
    write_all(tmp_path)
    result, figures = run_script("--dir", str(tmp_path), "--no-stop")
    assert result.returncode == 1
    assert not figures
    assert "--no-stop" in result.stderr


@pytest.mark.parametrize("stop_width, point_width", [(0.25, 0.3), (0.3, 0.25)])
def test_min_pulse_with_and_without_the_stop_run(tmp_path, stop_width, point_width):
    index = tap_toggle_after(START + 2 * TZ)
    points = [dict(offset=0.2, short=(index, point_width * P / 2)), dict(offset=-0.1)]
    write_all(tmp_path, points=points, stop=stop_run(short=(index, stop_width * P / 2)))
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["min_pulse_pct"] == pytest.approx(100 * min(stop_width, point_width), abs=0.01)

    (tmp_path / "counter_stop.txt").unlink()
    (tmp_path / "counter_late.txt").unlink()
    result, figures = run_script("--dir", str(tmp_path), "--no-stop")
    assert result.returncode == 0, result.stderr
    assert figures["min_pulse_pct"] == pytest.approx(100 * point_width, abs=0.01)


def test_no_capture_and_no_stop_run_refused(tmp_path):
    points = [dict(offset=0.4, fbn_slip=-1), dict(offset=-0.3, fbn_slip=1)]
    write_all(tmp_path, points=points, with_stop=False)
    result, figures = run_script("--dir", str(tmp_path), "--no-stop")
    assert result.returncode == 1
    assert not figures
    assert "no shortest pulse" in result.stderr
