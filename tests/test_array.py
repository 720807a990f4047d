# ------------------------------------------------------------------------------
# test_array.py
# Skew and beta of the four-core array
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, beta, mean_offsets, skew  # noqa: E402

TREF = 1 / 75e6
N    = 8
STEP = 20e-12


def reference(count=25):
    return 5e-9 + TREF * np.arange(count)


def outputs(offsets, cycles=25):
    base = 5e-9 + (TREF / N) * np.arange(cycles * N)
    wobble = 2e-12 * np.sin(np.arange(cycles * N))
    return [base + offset + (wobble if number else 0.0) for number, offset in enumerate(offsets)]


# ------------------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------------------

def test_mean_offsets_sign():
    ref = reference()
    offsets = mean_offsets(outputs([0.0, 5e-12, -3e-12, 8e-12]), ref[14], ref[20])
    assert offsets == pytest.approx([0.0, 5e-12, -3e-12, 8e-12], abs=0.3e-12)


@pytest.mark.parametrize("offsets, expected", [
    ([0.0, -10e-12, -4e-12, -7e-12], 10e-12),     # late output first
    ([0.0, 4e-12, 1e-12, 9e-12], 9e-12),          # late output last
    ([0.0, 3e-12, -6e-12, 2e-12], 9e-12),         # output 1 in the middle
])
def test_skew(offsets, expected):
    ref = reference()
    assert skew(outputs(offsets), ref[14], ref[20]) == pytest.approx(expected, abs=0.3e-12)


def test_skew_uses_window():
    ref = reference()
    sets = outputs([0.0, 4e-12, 0.0, 0.0])
    sets[2] = np.where(sets[2] > ref[20], sets[2] + 30e-12, sets[2])
    assert skew(sets, ref[14], ref[20]) == pytest.approx(4e-12, abs=0.3e-12)


def test_skew_refuses_missing_edge():
    ref = reference()
    sets = outputs([0.0, 0.0, 0.0, 0.0])
    sets[2] = np.delete(sets[2], 14 * N + 3)
    with pytest.raises(MeasureError, match="output 3 has no edge within half a period"):
        skew(sets, ref[14], ref[20])


def test_skew_refuses_empty_window_and_single_output():
    ref = reference()
    with pytest.raises(MeasureError, match="no edge"):
        skew(outputs([0.0, 0.0]), ref[24] + TREF, ref[24] + 2 * TREF)
    with pytest.raises(MeasureError, match="at least 2"):
        skew(outputs([0.0]), ref[14], ref[20])


# ------------------------------------------------------------------------------
# Beta
# ------------------------------------------------------------------------------

def stepped(step_edge=12, shares=(0.4, 0.2, 0.2, 0.2)):
    """Runs A and B, run B's outputs moving by share * STEP after the stepped injection."""
    ref_a = reference()
    ref_b = ref_a + np.where(np.arange(len(ref_a)) >= step_edge, STEP, 0.0)
    # a quarter period from the reference edges, so every output has N edges in the window
    outputs_a = outputs(np.array([0.0, 1e-12, -2e-12, 3e-12]) + TREF / N / 4)
    outputs_b = []
    for edges, share in zip(outputs_a, shares):
        after = edges > ref_b[step_edge]
        later = edges > ref_b[step_edge + 1]
        outputs_b.append(edges + np.where(after, share * STEP, 0.0) + np.where(later, 0.5 * STEP, 0.0))
    return ref_a, ref_b, outputs_a, outputs_b


def test_beta_known_answer():
    assert beta(*stepped(), STEP, 12) == pytest.approx(0.25, abs=1e-6)
    assert beta(*stepped(shares=(0.1, 0.1, 0.1, 0.9)), STEP, 12) == pytest.approx(0.3, abs=1e-6)


def test_beta_other_step_edge():
    assert beta(*stepped(step_edge=5), STEP, 5) == pytest.approx(0.25, abs=1e-6)


def test_beta_refuses_swapped_runs():
    ref_a, ref_b, outputs_a, outputs_b = stepped()
    with pytest.raises(MeasureError, match="reference edge 12 of run B is -20.00 ps"):
        beta(ref_b, ref_a, outputs_b, outputs_a, STEP, 12)


def test_beta_refuses_wrong_step_or_edge():
    runs = stepped()
    with pytest.raises(MeasureError, match="reference edge 12"):
        beta(*runs, 2 * STEP, 12)
    with pytest.raises(MeasureError, match="reference edge 11"):
        beta(*runs, STEP, 11)
    with pytest.raises(MeasureError, match="not in both runs"):
        beta(*runs, STEP, 40)


def test_beta_refuses_missing_output_edges():
    ref_a, ref_b, outputs_a, outputs_b = stepped()
    window = (outputs_b[1] > ref_b[12]) & (outputs_b[1] < ref_b[13])
    outputs_b[1] = outputs_b[1][~window]
    with pytest.raises(MeasureError, match="output 2 has no edge"):
        beta(ref_a, ref_b, outputs_a, outputs_b, STEP, 12)
    with pytest.raises(MeasureError, match="outputs"):
        beta(ref_a, ref_b, outputs_a, outputs_b[:3], STEP, 12)


# ------------------------------------------------------------------------------
# Skew window of skew_beta.py
# ------------------------------------------------------------------------------

ROOT       = Path(__file__).resolve().parents[1]
VDD        = 1.8
TFIRST     = 2e-9
LAST_EDGE  = 10   # run A alone stops one ring period after this reference edge


def pulses(rises, time, width, ramp=50e-12):
    """Full-swing pulses with linear ramps centred on the rising edges."""
    points = [(time[0], 0.0)]
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, VDD),
                   (rise + width - ramp / 2, VDD), (rise + width + ramp / 2, 0.0)]
    points.append((time[-1], 0.0))
    corners, levels = zip(*points)
    return np.interp(time, corners, levels)


def write_run_a(path, offsets_in, offsets_out, last_edge=LAST_EDGE):
    """Run A up to the deck's stop, outputs at one set of offsets inside cycles 4 to 9 and another outside."""
    tring = TREF / N
    ref = TFIRST + TREF * np.arange(last_edge + 1)
    time = np.arange(0.0, ref[-1] + tring, 20e-12)
    base = TFIRST - 0.1 * tring + tring * np.arange(int((time[-1] - TFIRST) / tring) + 1)
    inside = (base >= TFIRST + 4 * TREF) & (base < TFIRST + 10 * TREF)
    columns = {"time": time, "ref_inj": pulses(ref, time, TREF / 2)}
    for number, (offset_in, offset_out) in enumerate(zip(offsets_in, offsets_out), start=1):
        edges = base + np.where(inside, offset_in, offset_out)
        columns[f"clk{number}"] = pulses(edges[edges < time[-1] - tring / 2], time, tring / 2)
    table = np.column_stack(list(columns.values()))
    header = " " + "".join(f"{name:<20}" for name in columns)
    np.savetxt(path, table, fmt="% .12e", header=header, comments="")


def post_skew(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "skew_beta.py"), "--dir", str(folder),
                             "--skew-only"], capture_output=True, text=True, cwd=ROOT, timeout=120)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("offsets_in, offsets_out, expected", [
    ((0.0, 3e-12, -4e-12, 1e-12), (0.0, 40e-12, -40e-12, 0.0), 7.0),    # outside spread larger
    ((0.0, 12e-12, 0.0, -5e-12), (0.0, 0.0, 0.0, 0.0), 17.0),          # outside spread smaller
])
def test_post_takes_cycles_4_to_9(tmp_path, offsets_in, offsets_out, expected):
    write_run_a(tmp_path / "array_a.txt", offsets_in, offsets_out)
    result, figures = post_skew(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["skew_ps"] == pytest.approx(expected, abs=0.3)


def test_post_refuses_run_a_short_of_edge_10(tmp_path):
    write_run_a(tmp_path / "array_a.txt", (0.0,) * 4, (0.0,) * 4, last_edge=LAST_EDGE - 1)
    result, figures = post_skew(tmp_path)
    assert result.returncode == 1
    assert "run A has 10 reference edges, 11 needed" in result.stderr
    assert "skew_ps" not in figures


def test_deck_and_post_agree_on_edges():
    import importlib.util
    import re
    spec = importlib.util.spec_from_file_location("skew_beta", ROOT / "benches" / "post" / "skew_beta.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    first, last = post.SKEW_CYCLES
    step_edge = post.options([]).step_edge
    deck = (ROOT / "benches" / "decks" / "array.sp").read_text()

    # run A alone stops one ring period after the edge that closes the window
    assert re.search(rf"^let tstop = tfirst \+ {last + 1} \* tref \+ tring$", deck, re.M)
    assert re.search(rf"^  let checked\[0\] = {first}$", deck, re.M)
    assert re.search(rf"^  let checked\[1\] = {last}$", deck, re.M)

    # run B's step, and both runs long enough for the edge after it
    assert re.search(rf"\{{tref/2-50p\}} \{{tref\}} {step_edge}\)", deck)
    assert f"{{tfirst+{step_edge}*tref+step}}" in deck
    assert f'echo "step_edge = {step_edge}"' in deck
    extra = int(re.search(r"^  let tstop = tstop \+ (\d+) \* tref$", deck, re.M).group(1))
    assert last + 1 + extra == step_edge + 1
