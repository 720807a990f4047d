# ------------------------------------------------------------------------------
# jitter_budget.py
# Noise sensitivities and device noise for the jitter budget
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from model import jitter as budget_model  # noqa: E402
from model.jitter import trapezoid  # noqa: E402

BENCHES = ROOT / "benches" / "decks"
NODES   = ("m", "a", "o")
CORES   = 4
POINTS  = 24
GRID    = 240

# Settling after a kick before edges count, in ring periods. The array's
# differential modes and the ring's amplitude have decayed below the fit's
# residual by then.
SETTLE  = 1.5


# ==============================================================================
# Impulse sensitivity
# ==============================================================================

def in_phase_edges(data, threshold):
    """Rising edges of the array's in-phase mode: each edge averaged over o1 to o4."""
    trains = [crossings(data["time"], data[f"o{core}"], "rising", threshold) for core in (1, 2, 3, 4)]
    first = max(train[0] for train in trains)
    aligned = []
    for train in trains:
        start = np.flatnonzero(train > first - 0.5 * np.median(np.diff(train)))[0]
        aligned.append(train[start:])
    count = min(len(train) for train in aligned)
    if count < 8:
        raise MeasureError(f"only {count} in-phase edges found")
    stack = np.array([train[:count] for train in aligned])
    if np.ptp(stack, axis=0).max() > 0.25 * np.median(np.diff(stack[0])):
        raise MeasureError("cores 1 to 4 are not in phase")
    return stack.mean(axis=0)


def kick_shifts(edges, kicks, settle=SETTLE):
    """Timing shift of the edge train at each kick and the kick's phase.

    Edges between two kicks (after settle periods) are fitted together with the
    edges after the next kick: one period, one start and one step at the kick.
    The phase is the kick's time after the last in-phase rising edge, in periods.
    Returns shifts (s, later is positive), phases in [0, 1), the period and the
    rms fit residual (s).
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 1 or np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times must be given and increasing")
    period = np.median(np.diff(edges))
    index = np.arange(len(edges))
    shifts, phases, residuals = [], [], []
    bounds = np.concatenate(([kicks[0] - 4 * period], kicks, [edges[-1] + period]))
    for number, kick in enumerate(kicks):
        before = (edges >= bounds[number] + settle * period) & (edges < kick)
        after = (edges >= kick + settle * period) & (edges < bounds[number + 2])
        if before.sum() < 2 or after.sum() < 2:
            raise MeasureError(f"kick {number} at {kick:.4e} s has too few quiet edges around it")
        chosen = before | after
        design = np.column_stack((np.ones(chosen.sum()), index[chosen], after[chosen].astype(float)))
        solution, _, _, _ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        start, fitted_period, shift = solution
        residuals.extend(edges[chosen] - design @ solution)
        last = index[before][-1]
        phases.append(((kick - (start + fitted_period * last)) / fitted_period) % 1.0)
        shifts.append(shift)
    rms = float(np.sqrt(np.mean(np.square(residuals))))
    return np.array(shifts), np.array(phases), period, rms


def kick_times(first, period, count):
    """Centres of the kick pulses: m, a, o in turn, a third of the kick period apart."""
    # 5 ps rise plus half the 10 ps top
    return first + 10e-12 + np.arange(3 * count) * period / 3


def isf_from_run(folder, figures, qkick, vdd):
    """ISF of nodes m, a and o, the quiet cycle's node voltages and the bias figures."""
    data = read_wrdata(Path(folder) / "isf_kicked.txt",
                       ["v(o1)", "v(o2)", "v(o3)", "v(o4)", "v(xarray.m1)", "v(xarray.a1)",
                        "i(vdda)", "i(vddv)"])
    data = {key.replace("xarray.", ""): value for key, value in data.items()}
    for key in ("isf_tfirst", "isf_kick_period", "isf_period_ring"):
        if key not in figures:
            raise MeasureError(f"the ISF run printed no {key}")
    edges = in_phase_edges(data, vdd / 2)
    kicks = kick_times(figures["isf_tfirst"], figures["isf_kick_period"], len_kicks(figures))
    if kicks[-1] > edges[-1]:
        raise MeasureError("the ISF run stopped before its last kick settled")
    shifts, phases, period, residual = kick_shifts(edges, kicks)

    # supply charge per node transition
    quiet = edges[(edges > edges[0] + 4 * period) & (edges < kicks[0])]
    if len(quiet) < 4:
        raise MeasureError("too few quiet cycles before the first kick")
    start, stop = quiet[0], quiet[-1]
    cycles = len(quiet) - 1
    frequency = cycles / (stop - start)
    array_current = -mean_over(data["time"], data["vdda#branch"], start, stop)
    v2i_current = -mean_over(data["time"], data["vddv#branch"], start, stop)
    ib = v2i_current / 5
    q_swing = (array_current - CORES * ib) / (3 * CORES * frequency)
    if not q_swing > 0:
        raise MeasureError(f"the array's supply charge per transition is {q_swing:.3e} C")

    # Gamma = delta phi q_swing / q, delta phi = -2 pi shift / T
    isf = {}
    for number, node in enumerate(NODES):
        mine = slice(number, None, 3)
        if np.max(np.abs(shifts[mine])) < 10 * residual:
            raise MeasureError(f"kicks on node {node} moved no edge beyond the fit's residual")
        isf[node] = (phases[mine], -2 * math.pi * shifts[mine] / period * q_swing / qkick)

    # one quiet cycle of the three nodes, phase 0 at the in-phase rising edge
    last = quiet[-2], quiet[-1]
    cycle = (data["time"] >= last[0]) & (data["time"] <= last[1])
    phase = (data["time"][cycle] - last[0]) / (last[1] - last[0])
    waves = {node: data[name][cycle] for node, name in zip(NODES, ("m1", "a1", "o1"))}
    return {"isf": isf, "phase": phase, "waves": waves, "f_ring": frequency, "ib": ib,
            "q_swing": q_swing, "residual": residual, "quiet": (start, stop)}


def len_kicks(figures):
    """Kicks per node, from the kick period and the ring period the run printed."""
    cycles = figures["isf_kick_period"] / figures["isf_period_ring"]
    kicks = 1 / (cycles - 3 * round(cycles / 3))
    if not 4 <= round(kicks) <= 40 or abs(kicks - round(kicks)) > 0.01:
        raise MeasureError(f"the kick period gives {kicks:.3f} kicks a node")
    return round(kicks)


def mean_over(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    if chosen.sum() < 3:
        raise MeasureError("averaging window holds fewer than three points")
    return trapezoid(time[chosen], values[chosen]) / (time[chosen][-1] - time[chosen][0])


def gain_from_runs(folder, vdd, dvctrl):
    """d ln f / d ln I of the array from the quiet run and the run at vctrl + dvctrl."""
    runs = []
    for name in ("isf_quiet.txt", "isf_gain.txt"):
        data = read_wrdata(Path(folder) / name, ["v(o1)", "v(o2)", "v(o3)", "v(o4)", "i(vddv)"])
        edges = in_phase_edges(data, vdd / 2)
        late = edges[len(edges) // 2:]
        frequency = (len(late) - 1) / (late[-1] - late[0])
        current = -mean_over(data["time"], data["vddv#branch"], late[0], late[-1]) / 5
        runs.append((frequency, current))
    (f_low, i_low), (f_high, i_high) = runs
    if not (f_high > f_low and i_high > i_low):
        raise MeasureError(f"raising vctrl by {dvctrl} V moved the ring from {f_low:.4e} to {f_high:.4e} Hz "
                           f"and ib from {i_low:.4e} to {i_high:.4e} A")
    return math.log(f_high / f_low) / math.log(i_high / i_low), (f_high - f_low) / dvctrl


# ==============================================================================
# Noise spectra
# ==============================================================================

def read_spectrum(path):
    """Frequencies and current PSD (A^2/Hz) of a wrdata noise file (1 ohm transresistance)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").strip().splitlines()
    if len(lines) < 3 or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise MeasureError(f"{path}: not a frequency and onoise_spectrum table")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: non-numeric field") from None
    if table.ndim != 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: garbled rows")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError(f"{path}: frequencies do not increase or a density is negative")
    return frequency, density ** 2


def split_spectrum(frequency, psd, f_white, f_grid):
    """White floor (the PSD at f_white) and the slow part above it on f_grid."""
    white = float(np.exp(np.interp(math.log(f_white), np.log(frequency), np.log(np.maximum(psd, 1e-300)))))
    slow = np.interp(np.log(f_grid), np.log(frequency), psd) - white
    return white, np.maximum(slow, 0.0)


def transition_time(time, values, direction, low, high, after=0.0):
    """Full-swing ramp time of the first edge after a time: 20 to 80 % time over 0.6."""
    span = high - low
    lower = crossings(time, values, direction, low + 0.2 * span, 0.05 * span)
    upper = crossings(time, values, direction, low + 0.8 * span, 0.05 * span)
    first = lower[lower > after] if direction == "rising" else upper[upper > after]
    if len(first) == 0:
        raise MeasureError(f"no {direction} edge after {after:.3e} s")
    start = first[0]
    end = upper[upper >= start] if direction == "rising" else lower[lower >= start]
    if len(end) == 0:
        raise MeasureError(f"{direction} edge at {start:.3e} s does not finish")
    return (end[0] - start) / 0.6


# ==============================================================================
# Bench
# ==============================================================================

def measure(simulate, folder, params):
    """Run the jitter decks at the corner and return the budget's inputs.

    params: beta, g, band and vctrl for 600 MHz, icp (or icp_up and icp_dn),
    reset_ps, and vdd (or $SIGNOFF_VDD); f_out and f_ref are optional.
    """
    params = dict(params)
    if "icp" not in params and "icp_up" in params and "icp_dn" in params:
        params["icp"] = 0.5 * (params["icp_up"] + params["icp_dn"])
    if "vdd" not in params and "SIGNOFF_VDD" in os.environ:
        params["vdd"] = float(os.environ["SIGNOFF_VDD"])
    for key in ("beta", "g", "band", "vctrl", "icp", "reset_ps", "vdd"):
        if key not in params:
            raise MeasureError(f"jitter bench needs params[{key!r}]")
    folder = Path(folder)
    vdd = float(params["vdd"])
    f_target = float(params.get("f_out", 600e6))
    f_ref = float(params.get("f_ref", 75e6))
    qkick = 8e-15
    dvctrl = 0.02
    f_grid = np.geomspace(1e3, 1e8, 51)

    # ISF
    isf_params = {"band": int(params["band"]), "vctrl": float(params["vctrl"]), "qkick": qkick,
                  "tring": 1 / f_target, "dvctrl": dvctrl}
    figures = simulate(BENCHES / "isf.sp", folder / "isf", isf_params)
    ring = isf_from_run(folder / "isf", figures, qkick, vdd)
    gain, kvco = gain_from_runs(folder / "isf", vdd, dvctrl)

    # stage noise at POINTS phases
    phases = np.arange(POINTS) / POINTS
    points = {node: np.interp(phases, ring["phase"], ring["waves"][node]) for node in NODES}
    ring_params = {"band": int(params["band"]), "ib": ring["ib"]}
    for node, letter in zip(NODES, ("vm", "va", "vo")):
        for k in range(POINTS):
            ring_params[f"{letter}{k}"] = round(float(points[node][k]), 5)
    free = simulate(BENCHES / "noise_ring.sp", folder / "ring", ring_params)
    for key in ("ring_vib", "ring_vpbias"):
        if key not in free:
            raise MeasureError(f"the ring noise run printed no {key}")
    ring_params.update({"hold": 1, "vib": free["ring_vib"], "vpbias": free["ring_vpbias"]})
    simulate(BENCHES / "noise_ring.sp", folder / "ring_held", ring_params)

    grid = np.arange(GRID) / GRID
    inputs = {"noise_f": f_grid.tolist()}
    for node in NODES:
        whites, slows, commons = [], [], []
        for k in range(POINTS):
            frequency, psd = read_spectrum(folder / "ring" / f"ring_{node}_{k}")
            white, slow = split_spectrum(frequency, psd, ring["f_ring"], f_grid)
            frequency, psd = read_spectrum(folder / "ring_held" / f"ring_{node}_{k}")
            _, own = split_spectrum(frequency, psd, ring["f_ring"], f_grid)
            whites.append(white)
            slows.append(own)
            commons.append(np.maximum(slow - own, 0.0))
        if not np.any(np.array(commons) > 0):
            raise MeasureError(f"holding the mirror gates left node {node}'s noise unchanged")
        isf_phase, isf_value = ring["isf"][node]
        inputs[f"isf_{node}"] = periodic(isf_phase, isf_value, grid).tolist()
        inputs[f"white_{node}"] = periodic(phases, np.array(whites), grid).tolist()
        inputs[f"slow_{node}"] = periodic(phases, np.array(slows), grid).tolist()
        inputs[f"common_{node}"] = periodic(phases, np.array(commons), grid).tolist()
        wave = periodic(ring["phase"], ring["waves"][node], grid)
        inputs[f"sense_{node}"] = np.sign(np.roll(wave, -1) - np.roll(wave, 1)).tolist()

    # V-to-I and pump
    figures_v2i = simulate(BENCHES / "noise_v2i.sp", folder / "v2i",
                           {"vctrl": float(params["vctrl"]), "band": int(params["band"])})
    if "v2i_ib" not in figures_v2i:
        raise MeasureError("the V-to-I noise run printed no v2i_ib")
    frequency, psd = read_spectrum(folder / "v2i" / "v2i_noise")
    inputs["v2i_noise"] = np.interp(np.log(f_grid), np.log(frequency), psd).tolist()
    simulate(BENCHES / "noise_cp.sp", folder / "cp", {"vctrl": float(params["vctrl"])})
    frequency, psd = read_spectrum(folder / "cp" / "cp_noise")
    inputs["cp_white"], cp_slow = split_spectrum(frequency, psd, ring["f_ring"], f_grid)
    inputs["cp_slow"] = cp_slow.tolist()

    # reference path and buffers
    figures_path = simulate(BENCHES / "noise_path.sp", folder / "path", {"tref": 1 / f_ref})
    stages = path_stages(folder, figures_path, ring, vdd, f_grid)

    inputs.update({
        "f_out": ring["f_ring"], "f_ref": f_ref, "beta": float(params["beta"]), "g": float(params["g"]),
        "icp": float(params["icp"]), "reset_ps": float(params["reset_ps"]), "q_swing": ring["q_swing"],
        "v2i_ib": figures_v2i["v2i_ib"], "v2i_gain": gain,
        **stages,
    })
    inputs["figures"] = {
        "f_ring_mhz": ring["f_ring"] / 1e6, "ib_ua": ring["ib"] * 1e6, "q_swing_fc": ring["q_swing"] * 1e15,
        "isf_fit_residual_ps": ring["residual"] * 1e12, "ring_current_gain": gain, "kvco_mhz_per_v": kvco / 1e6,
        **isf_figures(ring),
    }
    budget_model.check(inputs)
    (folder / "jitter_inputs.json").write_text(json.dumps(inputs))
    return inputs


def periodic(x, y, grid):
    """Linear interpolation over one period, y along the first axis."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    x = np.concatenate((x - 1, x, x + 1))
    y = np.concatenate((y, y, y))
    if y.ndim == 1:
        return np.interp(grid, x, y)
    return np.array([np.interp(grid, x, column) for column in y.T]).T


def isf_figures(ring):
    """Gamma_rms and Gamma_dc of each node, from the kicks alone."""
    figures = {}
    grid = np.arange(GRID) / GRID
    for node in NODES:
        gamma = periodic(*ring["isf"][node], grid)
        figures[f"isf_gamma_rms_{node}"] = float(np.sqrt(np.mean(gamma ** 2)))
        figures[f"isf_gamma_dc_{node}"] = float(np.mean(gamma))
    return figures


# stage: (figure number, copy in noise_path.sp, node in path_tran.txt or the ISF run, edge) in edge order
REF_COMMON = [(1, "xr1", "xrt.na", "falling")]
REF_INJ    = [(2, "xr2", "xrt.nb", "rising"), (3, "xr3", "xrt.ni1", "falling"), (4, "xr4", "xrt.ni2", "rising")]
REF_PFD    = [(5, "xr5", "xrt.nd1", "rising"), (6, "xr6", "xrt.nd2", "falling"), (7, "xr7", "xrt.np1", "rising"),
              (8, "xr8", "xrt.np2", "falling"), (9, "xr9", "ref_pfd", "rising")]
BUFFER     = [(10, "xb1", "xbuf1.n1", "falling"), (11, "xb2", "xbuf1.n2", "rising"),
              (12, "xb3", "xbuf1.n3", "falling"), (13, "xb4", "clk1", "rising")]


def path_stages(folder, figures, ring, vdd, f_grid):
    """Noise, transition time and current of every refin and outbuf stage."""
    tran = read_wrdata(folder / "path" / "path_tran.txt", ["v(ref)"])
    kicked = read_wrdata(folder / "isf" / "isf_kicked.txt", ["v(xbuf1.n1)", "v(xbuf1.n2)", "v(xbuf1.n3)", "v(clk1)"])
    tables = (("ref_common", REF_COMMON, tran, 0.0), ("ref_inj", REF_INJ, tran, 0.0),
              ("ref_pfd", REF_PFD, tran, 0.0), ("buf", BUFFER, kicked, ring["quiet"][0]))
    copies = [copy for _, table, _, _ in tables for _, copy, _, _ in table]
    frequency, spectra = stage_spectra(folder / "path" / "path_noise.raw", copies)
    result = {}
    for key, table, data, after in tables:
        stages = []
        for number, copy, node, edge in table:
            if node not in data:
                raise MeasureError(f"no waveform of {node}")
            name = f"path_current_{number}"
            if name not in figures:
                raise MeasureError(f"the path run printed no {name}")
            white, slow = split_spectrum(frequency, spectra[copy], ring["f_ring"], f_grid)
            if not white > 0:
                raise MeasureError(f"stage {number} ({copy}) shows no noise: is its copy name right?")
            stages.append({"node": node, "white": white, "slow": slow.tolist(),
                           "t_w": transition_time(data["time"], data[node], edge, 0.0, vdd, after),
                           "current": abs(figures[name])})
        result[key] = stages
    return result


def read_raw(path):
    """Vectors of an ngspice binary raw file of real values, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    lines = data[:marker].decode(errors="replace").splitlines()
    if "Variables:" not in lines:
        raise MeasureError(f"{path}: no variable list")
    start = lines.index("Variables:")

    # header
    header = {}
    for line in lines[:start]:
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: holds no real vectors (flags {header.get('Flags')!r})")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    names = []
    for number, line in enumerate(lines[start + 1:]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or len(set(names)) != count or points < 2:
        raise MeasureError(f"{path}: {len(names)} distinct variables listed for {count}, {points} points")

    # values: one double a variable, point after point
    body = data[marker + len(b"\nBinary:\n"):]
    if len(body) != 8 * points * count:
        raise MeasureError(f"{path}: {len(body)} bytes of values for {points} points of {count} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return dict(zip(names, table.T))


def stage_spectra(path, copies):
    """Frequencies and current PSD (A^2/Hz) of each stage copy from one .noise summary.

    Each copy's forcing current reaches the output through 1 ohm, and a device's
    noise reaches only its own copy's forcing source, so a copy's PSD is the sum
    of its devices' shares. ngspice names a device's share onoise.<device> or
    onoise_<device>, and each of its generators one more suffix, and <device>
    begins with its type and the copy's name (m.xr1.xin.xp...).
    """
    vectors = read_raw(path)
    for key in ("frequency", "onoise_spectrum"):
        if key not in vectors:
            raise MeasureError(f"{path}: no {key} vector")
    frequency, output = vectors["frequency"], vectors["onoise_spectrum"] ** 2
    if not (np.all(frequency > 0) and np.all(np.diff(frequency) > 0) and np.all(np.isfinite(frequency))):
        raise MeasureError(f"{path}: frequencies are not positive and increasing")
    if not (np.all(output > 0) and np.all(np.isfinite(output))):
        raise MeasureError(f"{path}: the output noise is not positive and finite")

    # Devices are the shares that are no other share's generator. Generators are not
    # used, because ngspice can write one as -nan while its device's share is finite.
    shares = {name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = [name for name in shares if name[:max(name.rfind("."), name.rfind("_"))] not in shares]
    for name in devices:
        if not np.all(np.isfinite(vectors[name])):
            raise MeasureError(f"{path}: {name} holds a non-finite value")
    spectra = {copy: np.zeros_like(frequency) for copy in copies}
    stray = np.zeros_like(frequency)
    for name in devices:
        place = name[len("onoise") + 1:].split(".")
        copy = place[1] if len(place) > 2 else None
        if copy in spectra:
            spectra[copy] = spectra[copy] + vectors[name] ** 2
        else:
            stray = stray + vectors[name] ** 2

    total = sum(spectra.values()) + stray
    if not np.all(np.abs(total / output - 1) <= 1e-6):
        raise MeasureError(f"{path}: the devices' shares do not add up to the output noise")
    if not np.all(stray / output <= 1e-9):
        raise MeasureError(f"{path}: noise from devices outside the stage copies reaches the output")
    for copy, psd in spectra.items():
        if not np.all(psd > 0):
            raise MeasureError(f"{path}: no noise from copy {copy}")
    return frequency, spectra


# ==============================================================================
# ISF checks
# ==============================================================================

# kick charge and steps a cycle: the bench's own, half the kick, twice the steps
ISF_CHECKS = [(8e-15, 150), (4e-15, 150), (8e-15, 300)]


def isf_check(simulate, folder, params):
    """Gamma_rms and Gamma_dc of each node at each kick size and step count."""
    vdd = float(params["vdd"])
    figures = {}
    for qkick, steps in ISF_CHECKS:
        name = f"q{qkick * 1e15:.0f}f_s{steps}"
        run = simulate(BENCHES / "isf.sp", Path(folder) / name,
                       {"band": int(params["band"]), "vctrl": float(params["vctrl"]), "qkick": qkick,
                        "tring": 1 / float(params.get("f_out", 600e6)), "steps": steps})
        ring = isf_from_run(Path(folder) / name, run, qkick, vdd)
        for key, value in isf_figures(ring).items():
            figures[f"{name}_{key}"] = value
        figures[f"{name}_residual_ps"] = ring["residual"] * 1e12
    return figures


# ==============================================================================
# Report
# ==============================================================================

def report(inputs):
    """Figures that the model bench prints: jitter by source and the sensitivities."""
    result = budget_model.budget(inputs)
    figures = {"jitter_ps": result["total"]}
    for source in budget_model.SOURCES:
        figures[f"jitter_{source}_ps"] = result[source]
    figures.update(inputs.get("figures", {}))
    return figures


# ==============================================================================
# Stand-alone run
# ==============================================================================

# The first loop's tt figures: beta from the array bench, g and Icp from the
# plan's section 4, the reset pulse from the pfd bench, band 1 and vctrl from
# the array bench's 600 MHz search.
TT = {"beta": 0.344, "g": 0.17, "icp": 25e-6, "reset_ps": 190.0, "band": 1, "vctrl": 0.90295}

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8,  "temp": 25,  "rescap": "res_typical__cap_typical",
           "res": "nom", "cap": "nom"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "res_high__cap_high",
           "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "res_low__cap_low",
           "res": "low", "cap": "low"},
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def header(corner):
    """Model includes, temperature and supply of a corner, in the shape signoff writes."""
    if corner not in CORNERS:
        raise MeasureError(f"unknown corner {corner!r}")
    setting = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise MeasureError(f"{kit}: no such folder (PDK_ROOT)")
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{setting['process']}", f"parameters_res_{setting['res']}",
                 f"parameters_cap_{setting['cap']}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {kit}/continuous/{name}.spice")
    lines.append(f".include {kit}/corners/{setting['process']}.spice")
    lines.append(f".include {kit}/corners/{setting['process']}/specialized_cells.spice")
    lines.append(f".include {kit}/rescap/{setting['rescap']}.spice")
    lines.append(f".include {kit}/rescap/{setting['rescap']}__lin.spice")
    lines += [".option seed=1", f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def replace_params(text, params):
    """Deck text with the values of the named .param entries replaced."""
    unused = set(params)
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            tokens = line.split()
            for index, token in enumerate(tokens[1:], start=1):
                name, equals, _ = token.partition("=")
                if equals and name in params:
                    tokens[index] = f"{name}={params[name]}"
                    unused.discard(name)
            line = " ".join(tokens)
        lines.append(line)
    if unused:
        raise MeasureError(f"deck has no .param {', '.join(sorted(unused))}")
    return "\n".join(lines) + "\n"


def local_simulate(corner):
    """A simulate(deck, folder, params) that runs plain ngspice with this file's own header."""
    def simulate(deck, folder, params=None):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        text = Path(deck).read_text()
        title, body = text.split("\n", 1)
        body = re.sub(r"(?m)^\.include\s+\.\./\.\./spice/", f".include {ROOT}/spice/", body)
        deck_text = title + "\n" + header(corner) + replace_params(body, params or {})
        (folder / "run.sp").write_text(deck_text)
        (folder / ".spiceinit").write_text(SPICEINIT)
        started = clock.time()
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(run.stdout + run.stderr)
        print(f"{Path(deck).name}: {clock.time() - started:.1f} s", file=sys.stderr)
        if run.returncode != 0:
            raise MeasureError(f"ngspice failed on {deck} (exit {run.returncode}), see {folder / 'run.log'}")
        figures = {}
        for line in run.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures
    return simulate


def main():
    parser = argparse.ArgumentParser(description="Jitter budget at one corner with this bench's own header")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "jitter" / "run"))
    parser.add_argument("--params", help="JSON with beta, g, icp, reset_ps, band and vctrl (default: tt figures)")
    parser.add_argument("--isf-check", action="store_true",
                        help="only the ISF, at half the kick and at twice the steps a cycle")
    arguments = parser.parse_args()

    params = dict(TT)
    if arguments.params:
        params.update(json.loads(Path(arguments.params).read_text()))
    params["vdd"] = CORNERS[arguments.corner]["vdd"]
    folder = Path(arguments.folder)
    started = clock.time()
    try:
        if arguments.isf_check:
            figures = isf_check(local_simulate(arguments.corner), folder, params)
        else:
            inputs = measure(local_simulate(arguments.corner), folder, params)
            figures = report(inputs)
    except (MeasureError, ValueError) as error:
        print(f"jitter_budget: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"jitter_budget: {arguments.corner}, {clock.time() - started:.0f} s, run in {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
