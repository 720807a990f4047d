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


def square(end, first=1 * NS):
    return list(first + np.arange(int((end - first - NS) / (P / 2))) * P / 2)


def ring_with_short_phase(end, index, width):
    """Mux output toggling every half period, with phase index shortened to width."""
    toggles = square(end, first=1.3 * NS)
    if width is not None:
        toggles[index] = toggles[index - 1] + width
    return toggles


def wraps(end, delay, width=0.4 * NS, narrow=None):
    """Feedback pulses delay after every eighth ring tap rising edge."""
    starts = [1 * NS + k * TZ + delay for k in range(int((end - 2 * NS - delay) / TZ) + 1)]
    widths = [width] * len(starts)
    if narrow is not None:
        widths[narrow] = 0.3 * NS
    return [edge for start, w in zip(starts, widths) for edge in (start, start + w)], starts


def free_run():
    end = 48 * NS
    fbn, starts = wraps(end, 0.9 * NS)
    return sample(end, o=square(end), m=square(end, first=1.3 * NS), fbn=fbn, div=starts)


def offset_run(windows, misses, short_index, short_width, delay=0.9 * NS, narrow=None):
    end = 100 * NS
    fbn, starts = wraps(end, delay, narrow=narrow)
    return sample(end, o=square(end), m=ring_with_short_phase(end, short_index, short_width),
                  ref_inj=pulses(2 * NS + TZ * np.arange(8), TZ / 2),
                  sel=pulses(windows, 1 * NS), fbn=fbn, div=starts,
                  miss=pulses(misses, 0.5 * NS), up=[], dn=[])


def stop_run(up=((20 * NS, 2 * NS), (100 * NS, 0.5 * NS)), dn=((900 * NS, 0.7 * NS),)):
    references = 2 * NS + TZ * np.concatenate([np.arange(4), np.arange(82, 88)])
    end = 2 * NS + 88 * TZ
    fbn, _ = wraps(end, 0.9 * NS)
    divs = [30 * NS] + [60 * NS + k * 2 * TZ for k in range(5)] + [1060 * NS]
    return sample(end, o=square(end), m=ring_with_short_phase(end, 40, 0.64 * NS),
                  ref_inj=pulses(references, TZ / 2),
                  sel=pulses([10 * NS, 23 * NS, 1060 * NS, 1073 * NS, 1086 * NS], 1 * NS),
                  fbn=fbn, div=pulses(divs, TZ),
                  miss=pulses([30 * NS, 100 * NS, 200 * NS, 300 * NS, 1070 * NS], 0.5 * NS),
                  up=[edge for start, width in up for edge in (start, start + width)],
                  dn=[edge for start, width in dn for edge in (start, start + width)])


def all_runs():
    return {"free": free_run(),
            "early": offset_run([20 * NS, 30 * NS, 60 * NS, 70 * NS, 80 * NS],
                                [35 * NS, 65 * NS, 85 * NS], 30, 0.32 * NS),
            "early3": offset_run([20 * NS, 58 * NS, 66 * NS, 74 * NS, 82 * NS], [], 30, None),
            "late": offset_run([20 * NS, 60 * NS], [35 * NS, 60 * NS, 70 * NS, 85 * NS], 61, 0.48 * NS,
                               delay=1.0 * NS, narrow=5),
            "stop": stop_run()}


def write_run(folder, run, waves):
    names = check.RUNS[run]
    table = np.column_stack([waves["time"]] + [waves[name[2:-1]] for name in names])
    header = " ".join(["time"] + names)
    np.savetxt(folder / ("counter_%s.txt" % run), table, fmt="% .12e", header=header, comments="")


def write_all(folder):
    for run, waves in all_runs().items():
        write_run(folder, run, waves)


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


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_time_and_direction():
    waves = sample(10 * NS, v=[2 * NS, 5 * NS, 7 * NS])
    times, direction = check.crossings(waves["time"], waves["v"], LEVEL)
    assert times == pytest.approx([2 * NS, 5 * NS, 7 * NS], abs=1e-14)
    assert list(direction) == [1, -1, 1]
    assert check.rising(waves["time"], waves["v"], LEVEL) == pytest.approx([2 * NS, 7 * NS], abs=1e-14)


def test_high_pulses_start_and_width():
    waves = sample(10 * NS, v=[2 * NS, 2.5 * NS, 6 * NS, 7.2 * NS, 9 * NS])
    found = check.high_pulses(waves["time"], waves["v"], LEVEL)
    assert [start for start, _ in found] == pytest.approx([2 * NS, 6 * NS], abs=1e-14)
    assert [width for _, width in found] == pytest.approx([0.5 * NS, 1.2 * NS], abs=1e-14)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_ring_period_counts_rising_edges_only():
    waves = free_run()
    assert check.swing_level(waves) == pytest.approx(LEVEL, abs=0.01)
    assert check.ring_period(waves, LEVEL) == pytest.approx(P, rel=1e-9)


def test_flat_tap_and_missing_wraps_refused():
    waves = free_run()
    with pytest.raises(check.CheckError, match="never swings"):
        check.swing_level(dict(waves, o=np.zeros_like(waves["o"])))
    with pytest.raises(check.CheckError, match="fewer than two wraps"):
        check.settled(dict(waves, fbn=np.zeros_like(waves["fbn"])), LEVEL)


def test_slow_start_with_two_wraps():
    """A slow corner latches its band late and holds two wraps in the free run."""
    end = 48 * NS
    fbn, starts = wraps(end, 0.9 * NS)
    waves = sample(end, o=square(end), fbn=fbn[4:])
    assert check.settled(waves, LEVEL) == pytest.approx(starts[3], abs=1e-14)
    assert check.ring_period(waves, LEVEL) == pytest.approx(P, rel=1e-9)


@pytest.mark.parametrize("index", [20, 21, 90, 91])
def test_shortest_phase_early_and_late_high_and_low(index):
    end = 100 * NS
    fbn, _ = wraps(end, 0.9 * NS)
    waves = sample(end, m=ring_with_short_phase(end, index, 0.3 * NS), fbn=fbn)
    assert check.shortest_phase(waves, LEVEL, "x") == pytest.approx(0.3 * NS, abs=1e-14)


def test_shortest_phase_ignores_start_before_second_wrap():
    end = 100 * NS
    fbn, _ = wraps(end, 0.9 * NS)
    waves = sample(end, m=ring_with_short_phase(end, 3, 0.1 * NS), fbn=fbn)
    assert check.shortest_phase(waves, LEVEL, "x") == pytest.approx(P / 2, abs=1e-14)


def test_offset_counts_after_the_switch():
    waves = offset_run([20 * NS, 30 * NS, 60 * NS, 70 * NS, 80 * NS], [35 * NS, 65 * NS, 85 * NS], 30, None)
    assert check.offset_counts(waves, LEVEL, "early") == (3, 2)
    waves = offset_run([54 * NS, 56 * NS], [20 * NS, 30 * NS, 54 * NS, 57 * NS], 30, None)
    assert check.offset_counts(waves, LEVEL, "late") == (1, 1)


def test_fb_delay_from_the_rising_tap_edge():
    end = 100 * NS
    fbn, _ = wraps(end, 0.9 * NS)
    waves = sample(end, o=square(end), fbn=fbn)
    delays = check.fb_delays(waves, LEVEL)
    assert len(delays) == 6
    assert delays == pytest.approx([0.9 * NS] * 6, abs=1e-14)


@pytest.mark.parametrize("up, dn", [
    (((100 * NS, 0.5 * NS),), ((900 * NS, 0.7 * NS),)),
    (((900 * NS, 0.7 * NS),), ((100 * NS, 0.5 * NS),)),
    (((100 * NS, 0.7 * NS), (900 * NS, 0.5 * NS)), ()),
    ((), ((100 * NS, 0.5 * NS), (900 * NS, 0.7 * NS))),
])
def test_longest_detector_pulse_in_the_stop(up, dn):
    waves = stop_run(up=((20 * NS, 2 * NS),) + up, dn=((1070 * NS, 3 * NS),) + dn)
    figures = check.stop_figures(waves, LEVEL, P)
    assert figures["updn_max_ps"] == pytest.approx(700, abs=1e-3)


def test_stop_figures():
    figures = check.stop_figures(stop_run(), LEVEL, P)
    stopped = 2 * NS + 82 * TZ - (2 * NS + 3.5 * TZ)
    assert figures["stop_us"] == pytest.approx(stopped * 1e6, abs=1e-9)
    assert figures["div_stop_edges"] == 5
    assert figures["div_stop_expected"] == pytest.approx(78.5, abs=1e-6)
    assert figures["miss_count"] == 3
    assert figures["windows_after_restart"] == 3
    assert figures["start_offset_pct"] == pytest.approx(-62.5, abs=1e-6)


def test_stop_without_gap_refused():
    waves = offset_run([20 * NS], [], 30, None)
    with pytest.raises(check.CheckError, match="no stopped reference"):
        check.stop_figures(waves, LEVEL, P)


def test_all_figures():
    found = check.figures(all_runs())
    assert found["t_ring_ps"] == pytest.approx(1600, abs=1e-6)
    assert found["min_pulse_early_pct"] == pytest.approx(40, abs=1e-6)
    assert found["min_pulse_early3_pct"] == pytest.approx(100, abs=1e-6)
    assert found["min_pulse_late_pct"] == pytest.approx(60, abs=1e-6)
    assert found["min_pulse_stop_pct"] == pytest.approx(80, abs=1e-6)
    assert found["min_pulse_pct"] == pytest.approx(40, abs=1e-6)
    assert (found["windows_early"], found["miss_early"]) == (3, 2)
    assert (found["windows_early3"], found["miss_early3"]) == (4, 0)
    assert (found["windows_late"], found["miss_late"]) == (1, 3)
    assert found["fb_delay_ps"] == pytest.approx((2 * 900 + 6 * 1000) / 8, abs=1e-6)
    assert found["fb_delay_max_ps"] == pytest.approx(1000, abs=1e-6)
    assert found["fb_width_min_ps"] == pytest.approx(300, abs=1e-6)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def test_load_reads_columns(tmp_path):
    write_run(tmp_path, "free", free_run())
    waves = check.load(str(tmp_path), "free", check.RUNS["free"])
    assert set(waves) == {"time", "o", "m", "fbn", "div"}
    assert check.ring_period(waves, LEVEL) == pytest.approx(P, rel=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:1], "fewer than two rows"),
    (lambda lines: [lines[0].replace("v(fbn)", "v(fb)")] + lines[1:], "has columns"),
    (lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:], "garbled"),
    (lambda lines: lines[:50] + [lines[50].rstrip().rsplit(" ", 1)[0] + " nan\n"] + lines[51:], "non-numeric"),
    (lambda lines: lines[:50] + [lines[52], lines[51]] + lines[53:], "does not increase"),
    (lambda lines: [], "empty file"),
])
def test_load_refuses_garbled_file(tmp_path, edit, message):
    write_run(tmp_path, "free", free_run())
    path = tmp_path / "counter_free.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(edit(lines)))
    with pytest.raises(check.CheckError, match=message):
        check.load(str(tmp_path), "free", check.RUNS["free"])


def test_load_refuses_missing_file(tmp_path):
    with pytest.raises(check.CheckError, match="no such file"):
        check.load(str(tmp_path), "free", check.RUNS["free"])


def test_log_with_simulator_failure_refused(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: counter\nf_ring_mhz = 660\n")
    check.check_log(str(tmp_path))
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
    with pytest.raises(check.CheckError, match="simulation failed"):
        check.check_log(str(tmp_path))


# ------------------------------------------------------------------------------
# Script end to end
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("counter")
    write_all(folder)
    return folder


def test_script_end_to_end(run_folder):
    result, figures = run_script(env={"SIGNOFF_DIR": str(run_folder)})
    assert result.returncode == 0, result.stderr
    assert list(figures) == [
        "t_ring_ps", "min_pulse_early_pct", "min_pulse_early3_pct", "min_pulse_late_pct", "min_pulse_stop_pct",
        "min_pulse_pct", "windows_early", "miss_early", "windows_early3", "miss_early3", "windows_late",
        "miss_late", "fb_delay_ps", "fb_delay_max_ps", "fb_width_min_ps", "stop_us", "div_stop_edges",
        "div_stop_expected", "miss_count", "updn_max_ps", "windows_after_restart", "start_offset_pct"]
    assert figures["t_ring_ps"] == pytest.approx(1600, abs=0.5)
    assert figures["min_pulse_pct"] == pytest.approx(40, abs=0.01)
    assert figures["div_stop_edges"] == 5
    assert figures["miss_count"] == 3
    assert figures["updn_max_ps"] == pytest.approx(700, abs=0.5)
    assert figures["start_offset_pct"] == pytest.approx(-62.5, abs=0.01)
    result, same = run_script("--dir", str(run_folder))
    assert result.returncode == 0 and same == figures


def test_script_refuses_missing_file_and_folder(run_folder, tmp_path):
    for run in ("free", "early", "early3", "late"):
        (tmp_path / ("counter_%s.txt" % run)).write_bytes((run_folder / ("counter_%s.txt" % run)).read_bytes())
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode != 0 and "counter_stop.txt: no such file" in result.stderr
    assert figures == {}
    result, figures = run_script()
    assert result.returncode != 0 and "no run folder" in result.stderr


def test_script_refuses_failed_simulation(run_folder, tmp_path):
    for path in run_folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    (tmp_path / "run.log").write_text("Error: measure  tr1  when(WHEN) : out of interval\n")
    result, figures = run_script("--dir", str(tmp_path))
    assert result.returncode != 0 and "simulation failed" in result.stderr
    assert figures == {}


@pytest.mark.parametrize("run", ["early3", "late", "stop"])
def test_shortest_over_runs(run):
    runs = all_runs()
    waves = runs[run]
    end = waves["time"][-1]
    toggles = ring_with_short_phase(end, 50, 0.16 * NS)
    time = np.unique(np.round(np.concatenate([waves["time"], [p[0] for p in corners(toggles, end)]]), 16))
    runs[run] = {name: np.interp(time, waves["time"], value) for name, value in waves.items()}
    times, levels = zip(*corners(toggles, end))
    runs[run]["m"] = np.interp(time, times, levels)
    found = check.figures(runs)
    assert found["min_pulse_%s_pct" % run] == pytest.approx(20, abs=1e-6)
    assert found["min_pulse_pct"] == pytest.approx(20, abs=1e-6)
