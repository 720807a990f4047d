# ------------------------------------------------------------------------------
# test_counter_check.py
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
SCRIPT = ROOT / "benches" / "counter_check.py"
VDD    = 1.8
LEVEL  = 0.9
RAMP   = 20e-12
P      = 1.6e-9
TZ     = 8 * P
NS     = 1e-9
START  = 15 * NS
FBN    = 0.2 * P
DIV    = 0.3 * P

spec = importlib.util.spec_from_file_location("counter_check", SCRIPT)
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)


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


def square(end, first=0.3 * NS, short=None, width=None):
    """Tap toggling every half period; toggle short ends its phase after width."""
    toggles = list(first + np.arange(int((end - first - P) / (P / 2))) * P / 2)
    if short is not None:
        toggles[short] = toggles[short - 1] + width
    return toggles


def tap_toggle_after(time):
    """Index of the first tap toggle after time, for a shortened phase."""
    return int(np.ceil((time - 0.3 * NS) / (P / 2)))


def free_run():
    end = 55 * NS
    references = 30 * NS + TZ * np.arange(2)
    return sample(end, o1=square(end), ref_inj_c1=pulses(references, TZ / 2),
                  fbn=pulses(references + FBN, 0.5 * P), div=pulses(references + DIV, 3 * P))


def point_run(offset, fbn_slip=0, div_slip=0, misses=(), short=None):
    """Edges 0 and 1 matched, edge 2 on moved by offset ring periods (positive: reference late)."""
    references = START + TZ * np.arange(4) + np.array([0, 0, 1, 1]) * offset * P
    end = references[-1] + 2 * P
    fbn = references + FBN
    fbn[3] += fbn_slip * P
    div = references + DIV
    div[3] += div_slip * P
    toggle, width = short if short else (None, None)
    return sample(end, o1=square(end, short=toggle, width=width), m1=square(end, first=0.5 * NS),
                  ref_inj_c1=pulses(references, TZ / 2), sel=pulses(references - 0.25 * P, 0.55 * P),
                  fbn=pulses(fbn, 0.5 * P), div=pulses(div, 3 * P), miss=pulses(misses, 0.5 * P),
                  up=[], dn=[])


def stop_run(misses=2, short=None):
    """Edges 0 and 1, edges 2 and 3 missing, edges 4 and 5 after the return."""
    every = START + TZ * np.arange(6)
    references = every[[0, 1, 4, 5]]
    end = every[-1] + 2 * P
    missed = (every[2:2 + misses] + 0.6 * P) if misses else []
    toggle, width = short if short else (None, None)
    return sample(end, o1=square(end, short=toggle, width=width), m1=square(end, first=0.5 * NS),
                  ref_inj_c1=pulses(references, TZ / 2), sel=pulses(every - 0.25 * P, 0.55 * P),
                  fbn=pulses(every + FBN, 0.5 * P), div=pulses(every + DIV, 3 * P),
                  miss=pulses(missed, 0.5 * P), up=[], dn=pulses(every[2:4] + FBN, 200e-12))


# early: 0.3 and 0.375 captured, 0.45 slips; late: 0.15 and 0.225 captured, 0.3 slips
POINTS = [dict(offset=0.3), dict(offset=0.45, fbn_slip=-1, div_slip=-1), dict(offset=0.375),
          dict(offset=-0.3, fbn_slip=1, div_slip=1), dict(offset=-0.15), dict(offset=-0.225)]


def write_table(path, names, waves):
    keys = [name[2:-1].split(".")[-1] for name in names]
    table = np.column_stack([waves["time"]] + [waves[key] for key in keys])
    header = " ".join(["time"] + names)
    np.savetxt(path, table, fmt="% .12e", header=header, comments="")


def write_all(folder, points=POINTS, stop=None, with_stop=True):
    write_table(folder / "counter_free.txt", check.FREE, free_run())
    for index, point in enumerate(points):
        write_table(folder / ("counter_point%d.txt" % index), check.PROBES, point_run(**point))
    if with_stop:
        write_table(folder / "counter_stop.txt", check.PROBES, stop if stop is not None else stop_run())


def run_script(*options, env=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    result = subprocess.run([sys.executable, str(SCRIPT), *options], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


STOP_FIGURES = ["stop_ns", "div_stop_edges", "div_stop_expected", "miss_count", "updn_max_ps",
                "windows_after_restart", "restart_slips", "min_pulse_stop_pct", "min_pulse_mux_stop_pct"]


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
# Stepped runs
# ------------------------------------------------------------------------------

def test_free_period():
    assert check.free_period(free_run(), LEVEL) == pytest.approx(P, rel=1e-9)


@pytest.mark.parametrize("offset", [0.4, -0.2])
def test_offset_sign_and_size(offset):
    result = check.judge_point(point_run(offset), LEVEL, "x")
    assert result["offset"] == pytest.approx(offset, abs=1e-6)
    assert result["period"] == pytest.approx(P, rel=1e-9)
    assert result["captured"]


@pytest.mark.parametrize("fbn_slip, div_slip", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_slip_of_fbn_or_div_is_not_captured(fbn_slip, div_slip):
    result = check.judge_point(point_run(0.3, fbn_slip=fbn_slip, div_slip=div_slip), LEVEL, "x")
    assert (result["fbn_slip"], result["div_slip"]) == (fbn_slip, div_slip)
    assert not result["captured"]


def test_miss_after_the_first_injected_edge_is_not_captured():
    misses = [START + 2 * TZ + 0.6 * P]
    result = check.judge_point(point_run(-0.2, misses=misses), LEVEL, "x")
    assert result["misses"] == 1
    assert not result["captured"]


@pytest.mark.parametrize("toggle", [0, 1])
def test_shortest_tap_phase_high_and_low(toggle):
    index = tap_toggle_after(START + 2 * TZ) + toggle
    result = check.judge_point(point_run(0.2, short=(index, 0.3 * P / 2)), LEVEL, "x")
    assert result["pulse_o1"] == pytest.approx(0.3, abs=1e-6)


def test_first_edge_without_feedback_refused():
    waves = point_run(0.2)
    waves["fbn"] = np.zeros_like(waves["fbn"])
    with pytest.raises(check.CheckError, match="0 fbn rises at the first injected edge"):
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
# Stopped reference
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
    assert figures["miss_count"] == 2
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


def test_one_sided_points_refused(tmp_path):
    write_all(tmp_path, points=[dict(offset=0.3), dict(offset=0.15)])
    result, _ = run_script("--dir", str(tmp_path))
    assert result.returncode == 1
    assert "both sides" in result.stderr


@pytest.mark.parametrize("name", ["counter_free.txt", "counter_stop.txt", "counter_point2.txt"])
def test_missing_file_refused(tmp_path, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode == 1
    assert not figures
    assert "counter_check:" in result.stderr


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
    assert "stop run was not made" in result.stderr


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
