# ------------------------------------------------------------------------------
# test_mode_starts.py
# Mode judgement on synthetic array starts
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "mode_starts.py"
VDD    = 1.8
PERIOD = 1 / 600e6
CYCLES = 40
RAMP   = 150e-12
STEP   = PERIOD / 200


# ------------------------------------------------------------------------------
# Synthetic starts
# ------------------------------------------------------------------------------

def pulses(rises, widths, time):
    """Full-swing pulses with linear ramps centred on the edge times."""
    points = [(time[0], 0.0)]
    for rise, width in zip(rises, widths):
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                   (rise + width - RAMP / 2, VDD), (rise + width + RAMP / 2, 0.0)]
    points.append((time[-1], 0.0))
    corner_times, levels = zip(*points)
    return np.interp(time, corner_times, levels)


def start(final=(0.0, 0.0, 0.0), initial=(0.2, -0.1, 0.15), decay=0.5, widths=(0.5, 0.5, 0.5, 0.5),
          stall=None, stall_at=0.5):
    """Columns of one start: cores 2 to 4 at final + (initial - final) decay^n periods from core 1."""
    time = np.arange(0.0, (CYCLES + 1) * PERIOD, STEP)
    n = np.arange(CYCLES)
    columns = {"time": time, "v(vdd)": np.full(len(time), VDD)}
    offsets = [np.zeros(CYCLES)]
    offsets += [f + (i - f) * decay ** n for f, i in zip(final, initial)]
    for core, (offset, width) in enumerate(zip(offsets, widths), start=1):
        rises = PERIOD * (1 + n + offset)
        wave = pulses(rises, np.full(CYCLES, width * PERIOD), time)
        if stall == core:
            wave[time > stall_at * time[-1]] = VDD / 2
        columns[f"v(o{core})"] = wave
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<20}" for name in names)
    np.savetxt(path, table, fmt="% .12e", delimiter="  ", header=header, comments="")


def write_run(folder, starts, probe=None):
    """Probe (an in-phase start) as modes_0.txt, then the starts."""
    probe = probe or start(initial=(0.0, 0.0, 0.0))
    for number, columns in enumerate([probe, *starts]):
        write_wrdata(folder / f"modes_{number}.txt", columns)


def post(folder):
    """Run the script; returns (exit code, figures, stdout and stderr)."""
    done = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)],
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_final_phase_and_decay(tmp_path):
    write_run(tmp_path, [start(final=(0.01, -0.02, 0.005))] + [start(final=(0.01, 0.0, 0.0))] * 3)
    code, figures, log = post(tmp_path)
    assert code == 0, log
    assert figures["bad_starts"] == 0
    assert figures["final_phase_deg"] == pytest.approx(0.02 * 360, rel=0.02)
    assert figures["decay_per_cycle"] == pytest.approx(0.5, rel=0.02)


def test_falling_edges_are_not_timed(tmp_path):
    # Core 2's pulses are 0.1 period shorter, so timing falling edges would see it out of phase.
    write_run(tmp_path, [start(widths=(0.5, 0.4, 0.5, 0.5))] * 4)
    code, figures, log = post(tmp_path)
    assert code == 0, log
    assert figures["bad_starts"] == 0
    assert figures["final_phase_deg"] < 0.5


def test_quadrature_that_stays_is_bad(tmp_path):
    stuck = start(final=(0.25, 0.5, -0.25), initial=(0.25, 0.5, -0.25))
    write_run(tmp_path, [start(), start(), stuck, start()])
    code, figures, log = post(tmp_path)
    assert code == 0, log
    assert figures["bad_starts"] == 1
    assert figures["final_phase_deg"] == pytest.approx(180, abs=1)
    assert "start 3: not in phase" in log


def test_threshold_of_the_in_phase_mode(tmp_path):
    write_run(tmp_path, [start(final=(0.04, 0, 0)), start(final=(0, 0.06, 0)),
                         start(final=(0, 0, -0.06)), start(final=(0, 0, -0.04))])
    code, figures, log = post(tmp_path)
    assert code == 0, log
    assert figures["bad_starts"] == 2
    assert figures["final_phase_deg"] == pytest.approx(0.06 * 360, rel=0.02)


def test_judged_against_the_probe(tmp_path):
    # The probe ends 15 degrees off, so a start there is in phase and one at zero is not.
    probe = start(final=(0.0, 0.0417, 0.0), initial=(0.0, 0.0417, 0.0))
    write_run(tmp_path, [start(final=(0, 0.0417, 0))] * 3 + [start(final=(0, -0.0417, 0))], probe)
    code, figures, log = post(tmp_path)
    assert code == 0, log
    assert figures["bad_starts"] == 1
    assert "start 4: not in phase (30.0 degrees from the in-phase probe" in log


@pytest.mark.parametrize("stall_at", [0.5, 0.04, 0.0])
def test_stalled_core_is_bad(tmp_path, stall_at):
    write_run(tmp_path, [start(), start(), start(), start(stall=4, stall_at=stall_at)])
    code, figures, log = post(tmp_path)
    assert code == 0, log
    assert figures["bad_starts"] == 1
    assert "o4 without an edge" in log


# ------------------------------------------------------------------------------
# Worst of the starts, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_start_in_either_order(tmp_path, order):
    pair = [start(final=(0.01, 0, 0), decay=0.3), start(final=(0, -0.03, 0), decay=0.6)]
    first, second = (pair[i] for i in order)
    write_run(tmp_path, [first, start(decay=0.2), second, start(decay=0.2)])
    code, figures, log = post(tmp_path)
    assert code == 0, log
    assert figures["final_phase_deg"] == pytest.approx(0.03 * 360, rel=0.02)
    assert figures["decay_per_cycle"] == pytest.approx(0.6, rel=0.02)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_missing_start_fails(tmp_path):
    write_run(tmp_path, [start()] * 3)
    code, figures, log = post(tmp_path)
    assert code != 0
    assert "modes_4.txt: no such file" in log
    assert "bad_starts" not in figures


def test_garbled_start_fails(tmp_path):
    write_run(tmp_path, [start()] * 4)
    path = tmp_path / "modes_2.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, log = post(tmp_path)
    assert code != 0
    assert "modes_2.txt:101" in log
    assert "bad_starts" not in figures


def test_missing_probe_fails(tmp_path):
    write_run(tmp_path, [start()] * 4)
    (tmp_path / "modes_0.txt").unlink()
    code, figures, log = post(tmp_path)
    assert code != 0
    assert "modes_0.txt: no such file" in log
    assert "bad_starts" not in figures


def test_stalled_probe_fails(tmp_path):
    write_run(tmp_path, [start()] * 4, probe=start(stall=2))
    code, figures, log = post(tmp_path)
    assert code != 0
    assert "the in-phase probe gives no final phases" in log
    assert "bad_starts" not in figures


def test_missing_column_fails(tmp_path):
    columns = start()
    del columns["v(o3)"]
    write_run(tmp_path, [start(), columns, start(), start()])
    code, figures, log = post(tmp_path)
    assert code != 0
    assert "no column o3" in log
