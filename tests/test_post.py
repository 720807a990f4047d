# ------------------------------------------------------------------------------
# test_post.py
# Post scripts end to end on synthetic runs
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD  = 1.8
TREF = 1 / 75e6
N    = 8
TOUT = TREF / N
STEP = 20e-12


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def pulses(rises, width, time, ramp=50e-12):
    """Full-swing pulses with linear ramps centred on the edge times."""
    points = [(time[0], 0.0)]
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
                   (rise + width - ramp / 2, VDD), (rise + width + ramp / 2, 0.0)]
    points.append((time[-1], 0.0))
    corner_times, levels = zip(*points)
    return np.interp(time, corner_times, levels)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<20}" for name in names)
    np.savetxt(path, table, fmt="% .12e", delimiter="  ", header=header, comments="")


def loop_columns(references=21, sawtooth=(10e-12, 30e-12, 20e-12, 5e-12),
                 drop_feedback=(), current="i(vvdd)", floor=0.0):
    ref = 5e-9 + TREF * np.arange(references)
    stop = ref[-1] + 0.6 * TREF
    time = np.arange(0.0, stop, 20e-12)
    error = 400e-12 * (-0.6) ** np.arange(references) + floor
    fb = np.delete(ref + error, list(drop_feedback))
    j = np.arange(int((stop - 1e-9 - 5e-9) / TOUT))

    columns = {"time": time,
               "v(ref_pfd)": pulses(ref, TREF / 2, time),
               "fbn": pulses(fb, 1e-9, time)}
    for number, e in enumerate(sawtooth, start=1):
        columns[f"clk{number}"] = pulses(5e-9 + j * TOUT + e * (j % N) / N, TOUT / 2, time)
    columns["vctrl"] = 0.9 + 0.1 * time / stop
    columns[current] = np.where(time < ref[5], -1e-3, -2e-3)
    return columns


def array_columns(step_edge=None, shares=(0.4, 0.2, 0.2, 0.2), offsets=(0.0, 4e-12, -3e-12, 6e-12)):
    ref = 5e-9 + TREF * np.arange(25)
    stop = ref[-1] + 0.6 * TREF
    time = np.arange(0.0, stop, 20e-12)
    base = 5e-9 + TOUT / 4 + TOUT * np.arange(int((stop - 1e-9 - 5e-9) / TOUT))

    columns = {"time": time}
    if step_edge is None:
        columns["ref_inj"] = pulses(ref, TREF / 2, time)
    else:
        moved = ref + np.where(np.arange(len(ref)) >= step_edge, STEP, 0.0)
        columns["ref_inj"] = pulses(moved, TREF / 2, time)
    columns["sel"] = np.full(len(time), VDD)
    for number, (offset, share) in enumerate(zip(offsets, shares), start=1):
        edges = base + offset
        if step_edge is not None:
            edges = edges + np.where(edges > moved[step_edge], share * STEP, 0.0)
        columns[f"clk{number}"] = pulses(edges, TOUT / 2, time)
    return columns


def run(script, folder, *options, env=None):
    """Run a post script from the project root, as signoff does."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_VDD", None)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    where = ["--dir", str(folder)] if folder is not None else []
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / script), *where, *options],
                            capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result, figures


def garble(path, line_number, text):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[line_number - 1].split()
    fields[2] = text
    lines[line_number - 1] = " ".join(fields) + "\n"
    path.write_text("".join(lines))


# ------------------------------------------------------------------------------
# lock_figures.py
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    write_wrdata(folder / "loop.txt", loop_columns())
    return folder


def test_lock_figures_figures(loop_run):
    result, figures = run("lock_figures.py", loop_run, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["hold_ps", "start_err_ps", "settle_ns", "spur_dbc", "power_mw", "cycles"]
    assert figures["hold_ps"] == pytest.approx(400 * 0.6 ** 11, abs=0.01)
    assert figures["start_err_ps"] == pytest.approx(400, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(5 * TREF * 1e9, abs=0.001)
    spur = 20 * np.log10(np.pi * N / TREF * 30e-12 / (N * np.sin(np.pi / N)))
    assert figures["spur_dbc"] == pytest.approx(spur, abs=0.05)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert figures["cycles"] == 21


def test_lock_figures_folder_and_supply_from_environment(loop_run):
    result, figures = run("lock_figures.py", None, "--plot", str(loop_run / "lock.png"),
                          env={"SIGNOFF_VDD": "1.71", "SIGNOFF_DIR": str(loop_run)})
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(3.6 * 1.71 / 1.8, rel=1e-6)
    assert (loop_run / "lock.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lock_figures_branch_spelling(tmp_path):
    write_wrdata(tmp_path / "loop.txt", loop_columns(current="vvdd#branch"))
    result, figures = run("lock_figures.py", tmp_path, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-6)


def test_lock_figures_slip_in_hold_fails_but_keeps_figures(tmp_path):
    write_wrdata(tmp_path / "loop.txt", loop_columns(drop_feedback=[17]))
    result, figures = run("lock_figures.py", tmp_path, "--vdd", "1.8")
    assert result.returncode == 1
    assert "hold_ps: feedback slipped" in result.stderr
    assert "settle_ns not measured: never settled" in result.stderr
    assert "hold_ps" not in figures and "settle_ns" not in figures
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-6)


def test_lock_figures_unsettled_run_keeps_its_hold(tmp_path):
    write_wrdata(tmp_path / "loop.txt", loop_columns(floor=60e-12))
    result, figures = run("lock_figures.py", tmp_path, "--vdd", "1.8")
    assert result.returncode == 0, result.stderr
    assert "settle_ns not measured: never settled" in result.stderr
    assert "settle_ns" not in figures
    assert figures["hold_ps"] == pytest.approx(60 + 400 * 0.6 ** 12, abs=0.01)


@pytest.mark.parametrize("options, message", [
    ((), "no supply"),
    (("--vdd", "1.8", "--fref", "50e6"), "does not match --fref"),
])
def test_lock_figures_refuses_options(loop_run, options, message):
    result, figures = run("lock_figures.py", loop_run, *options)
    assert result.returncode != 0 and message in result.stderr
    assert figures == {}


def test_lock_figures_refuses_garbled_environment(loop_run):
    result, figures = run("lock_figures.py", loop_run, env={"SIGNOFF_VDD": "1.8V"})
    assert result.returncode != 0 and "not a number" in result.stderr


def test_lock_figures_refuses_garbled_file(tmp_path):
    write_wrdata(tmp_path / "loop.txt", loop_columns())
    garble(tmp_path / "loop.txt", 100, "0.9O")
    result, figures = run("lock_figures.py", tmp_path, "--vdd", "1.8")
    assert result.returncode != 0 and "loop.txt:100: non-numeric" in result.stderr
    assert figures == {}


def test_lock_figures_refuses_missing_file_and_column(tmp_path):
    result, _ = run("lock_figures.py", tmp_path, "--vdd", "1.8")
    assert result.returncode != 0 and "no such file" in result.stderr
    columns = loop_columns()
    del columns["clk3"]
    write_wrdata(tmp_path / "loop.txt", columns)
    result, _ = run("lock_figures.py", tmp_path, "--vdd", "1.8")
    assert result.returncode != 0 and "no column clk3" in result.stderr


def test_lock_figures_refuses_short_run(tmp_path):
    write_wrdata(tmp_path / "loop.txt", loop_columns(references=11))
    result, figures = run("lock_figures.py", tmp_path, "--vdd", "1.8")
    assert result.returncode != 0 and "11 detector comparisons" in result.stderr
    assert figures == {}


# ------------------------------------------------------------------------------
# skew_beta.py
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def array_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    write_wrdata(folder / "array_a.txt", array_columns())
    write_wrdata(folder / "array_b.txt", array_columns(step_edge=12))
    return folder


def test_skew_beta_figures(array_run):
    result, figures = run("skew_beta.py", None, env={"SIGNOFF_DIR": str(array_run)})
    assert result.returncode == 0, result.stderr
    assert figures["skew_ps"] == pytest.approx(9.0, abs=0.01)
    assert figures["beta"] == pytest.approx(0.25, abs=1e-3)


def test_skew_beta_options(tmp_path):
    write_wrdata(tmp_path / "array_a.txt", array_columns())
    write_wrdata(tmp_path / "array_b.txt", array_columns(step_edge=7, shares=(0.1, 0.1, 0.1, 0.1)))
    result, figures = run("skew_beta.py", tmp_path, "--step-edge", "7", "--step-ps", "20")
    assert result.returncode == 0, result.stderr
    assert figures["beta"] == pytest.approx(0.1, abs=1e-3)
    result, figures = run("skew_beta.py", tmp_path)
    assert result.returncode == 1 and "beta: reference edge 7" in result.stderr
    assert figures["skew_ps"] == pytest.approx(9.0, abs=0.01)


def test_skew_beta_refuses_swapped_runs(array_run, tmp_path):
    (tmp_path / "array_a.txt").write_bytes((array_run / "array_b.txt").read_bytes())
    (tmp_path / "array_b.txt").write_bytes((array_run / "array_a.txt").read_bytes())
    result, figures = run("skew_beta.py", tmp_path)
    assert result.returncode == 1 and "-20.00 ps" in result.stderr
    assert "beta" not in figures


def test_skew_beta_refuses_garbled_and_missing(array_run, tmp_path):
    (tmp_path / "array_a.txt").write_bytes((array_run / "array_a.txt").read_bytes())
    result, figures = run("skew_beta.py", tmp_path)
    assert result.returncode != 0 and "array_b.txt: no such file" in result.stderr
    assert figures == {}
    (tmp_path / "array_b.txt").write_bytes((array_run / "array_b.txt").read_bytes())
    garble(tmp_path / "array_b.txt", 50, "nan")
    result, figures = run("skew_beta.py", tmp_path)
    assert result.returncode != 0 and "array_b.txt:50: non-numeric" in result.stderr
    assert figures == {}


def test_skew_beta_skew_only(array_run, tmp_path):
    (tmp_path / "array_a.txt").write_bytes((array_run / "array_a.txt").read_bytes())
    result, figures = run("skew_beta.py", tmp_path, "--skew-only")
    assert result.returncode == 0, result.stderr
    assert figures == {"skew_ps": pytest.approx(9.0, abs=0.01)}
    assert "beta is not measured" in result.stderr

    # without the flag a missing run B is still an error
    result, figures = run("skew_beta.py", tmp_path)
    assert result.returncode != 0 and "array_b.txt: no such file" in result.stderr


# ------------------------------------------------------------------------------
# lock_figures.py: lock flag and phase step
# ------------------------------------------------------------------------------

STEP_PS    = 150.0
STEP_AT    = 25
STATIC     = 20e-12
BETA, GAIN = 0.3, 0.2


def model_step(cycles=12):
    """Two-state response to a reference delayed by STEP_PS, from rest."""
    x, u, out = -STEP_PS * 1e-12, 0.0, []
    for _ in range(cycles):
        e = x + u
        out.append(e)
        x, u = (1 - BETA) * e, u - GAIN * e
    return np.array(out)


def stepped_columns(response=1.0, references=40, locked_end=VDD):
    """Locked loop with a static error, then the reference delayed by STEP_PS at edge STEP_AT."""
    k = np.arange(references)
    ref = 5e-9 + TREF * k + np.where(k >= STEP_AT, STEP_PS * 1e-12, 0.0)
    error = np.full(references, STATIC)
    after = k >= STEP_AT
    error[after] += response * model_step(references - STEP_AT)
    stop = ref[-1] + 0.6 * TREF
    time = np.arange(0.0, stop, 20e-12)
    j = np.arange(int((stop - 1e-9 - 5e-9) / TOUT))
    columns = {"time": time, "v(ref_pfd)": pulses(ref, TREF / 2, time), "fbn": pulses(ref + error, 1e-9, time)}
    for number in range(1, 5):
        columns[f"clk{number}"] = pulses(5e-9 + j * TOUT, TOUT / 2, time)
    columns["vctrl"] = np.full(len(time), 0.9)
    columns["i(vvdd)"] = np.full(len(time), -2e-3)
    columns["locked"] = np.where(time > ref[20], locked_end, 0.0)
    return columns, 5e-9 + TREF * (STEP_AT - 0.25)


def step_options(step_time):
    return ("--vdd", "1.8", "--locked", "--stop", repr(step_time), "--step-time", repr(step_time),
            "--step-ps", str(STEP_PS), "--beta", str(BETA), "--g", str(GAIN))


@pytest.mark.parametrize("response, expected", [(1.0, 0.0), (0.5, 50.0), (-1.0, 200.0), (2.0, 100.0)])
def test_lock_figures_step_against_model(tmp_path, response, expected):
    columns, step_time = stepped_columns(response)
    write_wrdata(tmp_path / "loop.txt", columns)
    result, figures = run("lock_figures.py", tmp_path, *step_options(step_time))
    assert result.returncode == 0, result.stderr
    assert figures["step_pct"] == pytest.approx(expected, abs=0.5)


def test_lock_figures_window_ends_before_the_step(tmp_path):
    columns, step_time = stepped_columns()
    write_wrdata(tmp_path / "loop.txt", columns)
    result, figures = run("lock_figures.py", tmp_path, *step_options(step_time))
    assert result.returncode == 0, result.stderr
    assert figures["hold_ps"] == pytest.approx(STATIC * 1e12, abs=0.05)
    assert figures["locked"] == 1


def test_lock_figures_lock_flag_low_at_end(tmp_path):
    columns, step_time = stepped_columns(locked_end=0.0)
    write_wrdata(tmp_path / "loop.txt", columns)
    result, figures = run("lock_figures.py", tmp_path, *step_options(step_time))
    assert result.returncode == 0, result.stderr
    assert figures["locked"] == 0


def test_lock_figures_lock_time_is_the_flags_last_rise(tmp_path):
    columns, step_time = stepped_columns()
    time = columns["time"]
    rise = 5e-9 + 20 * TREF
    write_wrdata(tmp_path / "loop.txt", columns)
    result, figures = run("lock_figures.py", tmp_path, *step_options(step_time))
    assert result.returncode == 0, result.stderr
    assert figures["lock_ns"] == pytest.approx(rise * 1e9, abs=0.05)

    # a flag that drops and is declared again gives its second rise
    again = rise + 7 * TREF
    columns["locked"] = np.where((time > rise) & ((time < rise + 3 * TREF) | (time > again)), VDD, 0.0)
    write_wrdata(tmp_path / "loop.txt", columns)
    result, figures = run("lock_figures.py", tmp_path, *step_options(step_time))
    assert result.returncode == 0, result.stderr
    assert figures["lock_ns"] == pytest.approx(again * 1e9, abs=0.05)


def test_lock_figures_no_lock_time_without_lock(tmp_path):
    columns, step_time = stepped_columns(locked_end=0.0)
    write_wrdata(tmp_path / "loop.txt", columns)
    result, figures = run("lock_figures.py", tmp_path, *step_options(step_time))
    assert result.returncode == 0, result.stderr
    assert figures["locked"] == 0 and "lock_ns" not in figures

    # high from the start, so the run shows no declaration
    columns["locked"] = np.full(len(columns["time"]), VDD)
    write_wrdata(tmp_path / "loop.txt", columns)
    result, figures = run("lock_figures.py", tmp_path, *step_options(step_time))
    assert result.returncode == 0, result.stderr
    assert figures["locked"] == 1 and "lock_ns" not in figures


def test_lock_figures_error_table(tmp_path):
    write_wrdata(tmp_path / "loop.txt", loop_columns(drop_feedback=[17]))
    table = tmp_path / "errors.txt"
    result, _ = run("lock_figures.py", tmp_path, "--vdd", "1.8", "--errors", str(table))
    assert result.returncode == 1
    lines = table.read_text().splitlines()
    assert lines[0] == "ref_ns error_ps" and len(lines) == 22
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    ref = 5e-9 + TREF * np.arange(21)
    expected = 400 * (-0.6) ** np.arange(21)
    expected[17] = np.inf
    assert rows[:, 0] == pytest.approx(ref * 1e9, abs=0.03)
    assert rows[:, 1] == pytest.approx(expected, abs=0.05)
    assert rows[2, 1] > 0 > rows[1, 1]


def test_lock_figures_error_table_in_a_missing_folder_fails(tmp_path):
    write_wrdata(tmp_path / "loop.txt", loop_columns())
    result, figures = run("lock_figures.py", tmp_path, "--vdd", "1.8", "--errors", str(tmp_path / "no" / "e.txt"))
    assert result.returncode == 1 and "errors:" in result.stderr
    assert figures["hold_ps"] == pytest.approx(400 * 0.6 ** 11, abs=0.01)


def test_lock_figures_step_refuses(tmp_path):
    columns, step_time = stepped_columns()
    write_wrdata(tmp_path / "loop.txt", columns)
    result, figures = run("lock_figures.py", tmp_path, "--vdd", "1.8", "--step-time", repr(step_time))
    assert result.returncode != 0 and "together" in result.stderr and figures == {}

    # too few comparisons after the step: the figure is missing and the script fails
    result, figures = run("lock_figures.py", tmp_path, *step_options(step_time + 8 * TREF))
    assert result.returncode != 0 and "step_pct:" in result.stderr and "step_pct" not in figures

    del columns["locked"]
    write_wrdata(tmp_path / "loop.txt", columns)
    result, _ = run("lock_figures.py", tmp_path, *step_options(step_time))
    assert result.returncode != 0 and "no column locked" in result.stderr


def test_lock_plot_marks_the_step(tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "plots"))
    from lock_transient import draw_lock
    time = np.linspace(0, 400e-9, 200)
    t_ref = np.arange(1, 30) * TREF
    error = 100e-12 * 0.7 ** np.arange(len(t_ref))
    error[5] = np.nan
    draw_lock(tmp_path / "lock.png", time, 0.9 + 0 * time, t_ref, error, step_time=20 * TREF)
    assert (tmp_path / "lock.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
