# ------------------------------------------------------------------------------
# test_jitter_bench.py
# Kick, spectrum and edge measurements of the jitter bench
# ------------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "commands" / "jitter_budget.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

from measure import MeasureError  # noqa: E402

PERIOD = 1.6e-9


def edge_train(kicks, shifts, count=80):
    """Edges of period PERIOD that step by each shift once its kick has passed."""
    edges = np.arange(count) * PERIOD + 0.3e-9
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges


# ==============================================================================
# Kicks
# ==============================================================================

def test_kick_shifts_and_phases_are_recovered():
    kicks = np.array([10.25, 14.5, 18.75]) * PERIOD + 0.3e-9
    shifts = [2e-12, -1e-12, 0.5e-12]
    found, phases, period, residual = bench.kick_shifts(edge_train(kicks, shifts), kicks)
    assert found == pytest.approx(shifts, abs=1e-16)
    # each phase is read against the train as the earlier kicks left it
    assert phases == pytest.approx([0.25, 0.5 - 2e-12 / PERIOD, 0.75 - 1e-12 / PERIOD], abs=1e-6)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert residual < 1e-15


def test_unequal_shifts_in_both_orders():
    kicks = np.array([10.25, 14.5]) * PERIOD + 0.3e-9
    first, _, _, _ = bench.kick_shifts(edge_train(kicks, [3e-12, 1e-12]), kicks)
    second, _, _, _ = bench.kick_shifts(edge_train(kicks, [1e-12, 3e-12]), kicks)
    assert first == pytest.approx([3e-12, 1e-12], abs=1e-16)
    assert second == pytest.approx([1e-12, 3e-12], abs=1e-16)


def test_a_delay_gives_a_negative_gamma_sign():
    # a later edge is a phase lag: Gamma = -2 pi shift / T q_swing / q
    kicks = np.array([10.5]) * PERIOD + 0.3e-9
    shift, _, period, _ = bench.kick_shifts(edge_train(kicks, [2e-12]), kicks)
    assert -2 * math.pi * shift[0] / period < 0


def test_kicks_without_quiet_edges_are_refused():
    kicks = np.array([10.25, 10.75]) * PERIOD + 0.3e-9
    with pytest.raises(MeasureError, match="quiet edges"):
        bench.kick_shifts(edge_train(kicks, [1e-12, 1e-12]), kicks)
    with pytest.raises(MeasureError, match="increasing"):
        bench.kick_shifts(edge_train([], []), np.array([2e-9, 1e-9]))


def test_kick_times_alternate_over_the_nodes():
    times = bench.kick_times(40e-9, 30e-9, 2)
    assert np.diff(times) == pytest.approx([10e-9] * 5)
    assert times[0] == pytest.approx(40.01e-9)


def test_kick_count_from_the_printed_periods():
    figures = {"isf_kick_period": (12 + 1 / 12) * PERIOD, "isf_period_ring": PERIOD}
    assert bench.len_kicks(figures) == 12
    figures["isf_kick_period"] = 12.4 * PERIOD
    with pytest.raises(MeasureError, match="kicks a node"):
        bench.len_kicks(figures)


def test_in_phase_edges_average_the_cores():
    time = np.linspace(0, 20 * PERIOD, 20001)
    data = {"time": time}
    for core, delay in zip((1, 2, 3, 4), (0, 2e-12, 4e-12, 6e-12)):
        data[f"o{core}"] = 0.9 + 0.9 * np.sin(2 * math.pi * (time - delay) / PERIOD)
    edges = bench.in_phase_edges(data, 0.9)
    assert np.diff(edges) == pytest.approx([PERIOD] * (len(edges) - 1), rel=1e-4)
    assert math.remainder(edges[0] - 3e-12, PERIOD) == pytest.approx(0.0, abs=0.2e-12)
    data["o3"] = 0.9 + 0.9 * np.sin(2 * math.pi * (time - PERIOD / 2) / PERIOD)
    with pytest.raises(MeasureError, match="not in phase"):
        bench.in_phase_edges(data, 0.9)


# ==============================================================================
# Spectra and edges
# ==============================================================================

def write_spectrum(path, frequency, density):
    rows = "\n".join(f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, density))
    path.write_text(" frequency         onoise_spectrum\n" + rows + "\n")


def test_spectrum_splits_into_white_and_slow(tmp_path):
    frequency = np.geomspace(1e3, 1e9, 61)
    write_spectrum(tmp_path / "s", frequency, np.sqrt(1e-22 + 1e-17 / frequency))
    f, psd = bench.read_spectrum(tmp_path / "s")
    assert psd == pytest.approx(1e-22 + 1e-17 / frequency, rel=1e-8)
    white, slow = bench.split_spectrum(f, psd, 600e6, np.array([1e3, 1e5]))
    assert white == pytest.approx(1e-22 + 1e-17 / 600e6, rel=0.01)
    assert slow == pytest.approx([1e-20, 1e-22], rel=0.02)


@pytest.mark.parametrize("text, message", [
    ("", "not a frequency"),
    (" time  v(x)\n 1 2\n 2 3\n", "not a frequency"),
    (" frequency  onoise_spectrum\n 1e3 1e-12\n 1e4 abc\n", "non-numeric"),
    (" frequency  onoise_spectrum\n 1e3 1e-12\n 1e4 nan\n", "garbled"),
    (" frequency  onoise_spectrum\n 1e4 1e-12\n 1e3 1e-12\n", "do not increase"),
])
def test_garbled_spectra_are_refused(tmp_path, text, message):
    (tmp_path / "s").write_text(text)
    with pytest.raises(MeasureError, match=message):
        bench.read_spectrum(tmp_path / "s")


def test_missing_spectrum_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_spectrum(tmp_path / "none")


def write_raw(path, vectors):
    """An ngspice binary raw file of real vectors, in the layout that `write` gives."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage-density" for number, name in enumerate(names)]
    values = np.array([vectors[name] for name in names], dtype="<f8").T
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes())


def noise_summary(first, second):
    """Summary of two copies: xr1 with a MOSFET and a resistor, xb1 with a MOSFET (V/sqrt(Hz))."""
    frequency = np.array([1e4, 1e6, 1e8])
    mos = np.sqrt(first * 0.75)
    res = np.sqrt(first * 0.25)
    buf = np.sqrt(second)
    return {
        "frequency": frequency,
        "inoise_spectrum": np.ones(3),
        "onoise.m.xr1.xin.xp.msky130_fd_pr__pfet_01v8": mos,
        "onoise.m.xr1.xin.xp.msky130_fd_pr__pfet_01v8.id": mos * np.sqrt(0.5),
        "onoise.m.xr1.xin.xp.msky130_fd_pr__pfet_01v8.1overf": mos * np.sqrt(0.5),
        "onoise_r.xr1.xr1.rbody": res,
        "onoise_r.xr1.xr1.rbody_thermal": res,
        "onoise.m.xb1.xn1.msky130_fd_pr__nfet_01v8": buf,
        "onoise.m.xb1.xn1.msky130_fd_pr__nfet_01v8.id": buf,
        "onoise_spectrum": np.sqrt(first + second),
    }


@pytest.mark.parametrize("first, second", [
    (np.array([4e-20, 2e-22, 1e-22]), np.array([1e-21, 3e-23, 2e-23])),
    (np.array([1e-21, 3e-23, 2e-23]), np.array([4e-20, 2e-22, 1e-22])),
])
def test_stage_spectra_split_the_summed_noise_by_copy(tmp_path, first, second):
    write_raw(tmp_path / "noise.raw", noise_summary(first, second))
    frequency, spectra = bench.stage_spectra(tmp_path / "noise.raw", ["xr1", "xb1"])
    assert frequency == pytest.approx([1e4, 1e6, 1e8])
    assert spectra["xr1"] == pytest.approx(first, rel=1e-9)
    assert spectra["xb1"] == pytest.approx(second, rel=1e-9)


def test_stage_spectra_refuse_shares_that_do_not_add_up(tmp_path):
    first, second = np.array([4e-20, 2e-22, 1e-22]), np.array([1e-21, 3e-23, 2e-23])
    vectors = noise_summary(first, second)
    vectors["onoise_spectrum"] = np.sqrt(2 * (first + second))
    write_raw(tmp_path / "noise.raw", vectors)
    with pytest.raises(MeasureError, match="do not add up"):
        bench.stage_spectra(tmp_path / "noise.raw", ["xr1", "xb1"])

    # a device outside the copies, or a copy with no device
    write_raw(tmp_path / "noise.raw", noise_summary(first, second))
    with pytest.raises(MeasureError, match="outside the stage copies"):
        bench.stage_spectra(tmp_path / "noise.raw", ["xr1"])
    with pytest.raises(MeasureError, match="no noise from copy xr2"):
        bench.stage_spectra(tmp_path / "noise.raw", ["xr1", "xb1", "xr2"])


@pytest.mark.parametrize("change, message", [
    (lambda data: data.replace(b"Binary:", b"Values:"), "not a binary raw file"),
    (lambda data: data.replace(b"Variables:", b"Vectors:"), "no variable list"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "no real vectors"),
    (lambda data: data.replace(b"No. Points: 3", b"No. Points: x"), "no variable or point count"),
    (lambda data: data.replace(b"No. Points: 3", b"No. Points: 4"), "bytes of values for 4 points"),
    (lambda data: data.replace(b"\t1\tinoise_spectrum", b"\t1"), "garbled variable line"),
    (lambda data: data[:-8], "bytes of values for 3 points"),
    (lambda data: data[:-3], "bytes of values for 3 points"),
])
def test_garbled_raw_files_are_refused(tmp_path, change, message):
    write_raw(tmp_path / "noise.raw", noise_summary(np.array([4e-20, 2e-22, 1e-22]), np.array([1e-21, 3e-23, 2e-23])))
    (tmp_path / "noise.raw").write_bytes(change((tmp_path / "noise.raw").read_bytes()))
    with pytest.raises(MeasureError, match=message):
        bench.stage_spectra(tmp_path / "noise.raw", ["xr1", "xb1"])


@pytest.mark.parametrize("name, values, message", [
    ("frequency", [1e4, np.nan, 1e8], "frequencies are not positive"),
    ("frequency", [1e6, 1e4, 1e8], "frequencies are not positive"),
    ("onoise_spectrum", [1e-10, np.inf, 1e-11], "output noise is not positive"),
    ("onoise_spectrum", [1e-10, 0.0, 1e-11], "output noise is not positive"),
])
def test_bad_frequencies_or_output_are_refused(tmp_path, name, values, message):
    vectors = noise_summary(np.array([4e-20, 2e-22, 1e-22]), np.array([1e-21, 3e-23, 2e-23]))
    vectors[name] = np.array(values)
    write_raw(tmp_path / "noise.raw", vectors)
    with pytest.raises(MeasureError, match=message):
        bench.stage_spectra(tmp_path / "noise.raw", ["xr1", "xb1"])


def test_a_non_finite_device_share_is_refused_and_a_generator_is_not_used(tmp_path):
    first, second = np.array([4e-20, 2e-22, 1e-22]), np.array([1e-21, 3e-23, 2e-23])
    vectors = noise_summary(first, second)
    vectors["onoise.m.xb1.xn1.msky130_fd_pr__nfet_01v8.id"] = np.array([np.nan, 1e-11, 1e-11])
    write_raw(tmp_path / "noise.raw", vectors)
    _, spectra = bench.stage_spectra(tmp_path / "noise.raw", ["xr1", "xb1"])
    assert spectra["xb1"] == pytest.approx(second, rel=1e-9)
    vectors["onoise.m.xb1.xn1.msky130_fd_pr__nfet_01v8"] = np.array([np.nan, 1e-11, 1e-11])
    write_raw(tmp_path / "noise.raw", vectors)
    with pytest.raises(MeasureError, match="non-finite"):
        bench.stage_spectra(tmp_path / "noise.raw", ["xr1", "xb1"])


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_raw(tmp_path / "none.raw")


def test_transition_time_of_a_ramp():
    time = np.linspace(0, 2e-9, 2001)
    rising = np.clip((time - 0.5e-9) / 100e-12, 0, 1) * 1.8
    falling = 1.8 - np.clip((time - 0.5e-9) / 50e-12, 0, 1) * 1.8
    assert bench.transition_time(time, rising, "rising", 0.0, 1.8) == pytest.approx(100e-12, rel=0.01)
    assert bench.transition_time(time, falling, "falling", 0.0, 1.8) == pytest.approx(50e-12, rel=0.02)
    with pytest.raises(MeasureError, match="no rising edge"):
        bench.transition_time(time, falling, "rising", 0.0, 1.8)


# ==============================================================================
# Decks and params
# ==============================================================================

def test_params_are_replaced_and_unknown_ones_refused():
    text = "title\n.param band=1 vctrl=0.9\nx1 a b c\n"
    assert ".param band=3 vctrl=0.9" in bench.replace_params(text, {"band": 3})
    with pytest.raises(MeasureError, match="qkick"):
        bench.replace_params(text, {"qkick": 1e-15})


def test_measure_needs_the_loop_params(tmp_path):
    with pytest.raises(MeasureError, match="beta"):
        bench.measure(lambda deck, folder, params=None: {}, tmp_path, {"g": 0.17})


def test_every_deck_param_that_measure_sets_exists():
    decks = {name: (ROOT / "benches" / "decks" / name).read_text() for name in
             ("isf.sp", "noise_ring.sp", "noise_v2i.sp", "noise_cp.sp", "noise_path.sp")}
    bench.replace_params(decks["isf.sp"], {"band": 1, "vctrl": 0.9, "qkick": 8e-15, "tring": 1.6e-9,
                                           "dvctrl": 0.02, "steps": 300})
    ring = {"band": 1, "ib": 4e-5, "hold": 1, "vib": 0.8, "vpbias": 0.4}
    ring.update({f"{letter}{k}": 0.9 for letter in ("vm", "va", "vo") for k in range(bench.POINTS)})
    bench.replace_params(decks["noise_ring.sp"], ring)
    bench.replace_params(decks["noise_v2i.sp"], {"vctrl": 0.9, "band": 1})
    bench.replace_params(decks["noise_cp.sp"], {"vctrl": 0.9})
    bench.replace_params(decks["noise_path.sp"], {"tref": 13.3e-9})


def test_plot_refuses_a_missing_or_garbled_run(tmp_path):
    spec = importlib.util.spec_from_file_location("phase_noise", ROOT / "benches" / "plots" / "phase_noise.py")
    plot = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plot)
    with pytest.raises(ValueError, match="no such file"):
        plot.load(tmp_path)
    (tmp_path / "jitter_inputs.json").write_text("{not json")
    with pytest.raises(ValueError, match="not JSON"):
        plot.load(tmp_path)
    (tmp_path / "jitter_inputs.json").write_text('{"beta": 0.3}')
    with pytest.raises(ValueError, match="missing"):
        plot.load(tmp_path)
