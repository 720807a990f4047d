# ------------------------------------------------------------------------------
# test_model_release.py
# Release error and feedback delay
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.release import ReleaseError, edges, figures, main  # noqa: E402

T_REF = 13.3333e-9
RING  = T_REF / 8 - 2e-12


def synthetic(slot_error, fbn_delay=150e-12, ring=RING):
    """Core 1 free from 0.3 ns, held at 42 ns, released on the reference edge at 45 ns."""
    ref = 5e-9 + T_REF * np.arange(6)
    before = 0.3e-9 + ring * np.arange(int(40e-9 / ring))
    release = ref[3]
    slot = ref[4] + slot_error
    after = slot + ring * np.arange(-8, 4)
    core = np.concatenate([before, after[after > release]])
    fbn = before[7::8] + fbn_delay
    taps = [core, core + 1e-12, core - 2e-12, core + 3e-12]
    return ref, taps, fbn


@pytest.mark.parametrize("slot_error", [30e-12, -40e-12])
def test_release_known_answer(slot_error):
    # release = slot error less the drift of 8 ring periods, 8 * -2 ps
    found = edges(*synthetic(slot_error))
    assert found["release_ps"] == pytest.approx(slot_error * 1e12 + 16, abs=0.01)
    assert found["fbn_delay_ps"] == pytest.approx(150, abs=0.01)
    assert found["release_skew_ps"] == pytest.approx(5, abs=0.01)
    assert found["ring_mhz"] == pytest.approx(1e-6 / RING, rel=1e-6)


def test_no_hold_is_refused():
    ref = 5e-9 + T_REF * np.arange(6)
    core = 0.3e-9 + RING * np.arange(40)
    with pytest.raises(ReleaseError, match="one hold"):
        edges(ref, [core] * 4, core[7::8])


def test_missing_slot_is_refused():
    ref, taps, fbn = synthetic(0.0)
    core = taps[0][taps[0] < ref[4] - 2 * RING]
    with pytest.raises(ReleaseError, match="half a ring period"):
        edges(ref, [core] * 4, fbn)


def test_missing_fbn_is_refused():
    ref, taps, _ = synthetic(0.0)
    with pytest.raises(ReleaseError, match="no fbn edge"):
        edges(ref, taps, np.array([]))


def test_file_known_answer(tmp_path):
    ref, taps, fbn = synthetic(20e-12)
    time = np.arange(0, 84e-9, 5e-12)

    def square(rises, width=RING / 2):
        level = np.zeros_like(time)
        for t in rises:
            level[(time >= t) & (time < t + width)] = 1.8
        return level

    columns = [square(ref, T_REF / 2)] + [square(tap) for tap in taps] + [square(fbn, 0.3e-9), square([])]
    path = tmp_path / "release.txt"
    names = "time v(ref_inj_c1) v(o1) v(o2) v(o3) v(o4) v(fbn) v(sel)"
    rows = np.column_stack([time] + columns)
    path.write_text(names + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")

    # edges sit on the 5 ps grid, so allow a step
    found = figures(path)
    assert found["release_ps"] == pytest.approx(36, abs=6)
    assert main([str(path)]) == 0


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ReleaseError, match="no such file"):
        figures(tmp_path / "absent.txt")
    path = tmp_path / "release.txt"
    path.write_text("time v(o1)\n0 0\n1e-9 1.8\n2e-9 0\n")
    with pytest.raises(ReleaseError, match="no column"):
        figures(path)
    assert main([str(tmp_path / "absent.txt")]) == 1
