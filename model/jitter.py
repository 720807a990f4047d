# ------------------------------------------------------------------------------
# jitter.py
# Random jitter budget of the multiplying DLL
# ------------------------------------------------------------------------------
# An estimate from simulated sensitivities and device noise. ngspice has no
# periodic noise analysis, so the ring's noise comes from its impulse
# sensitivity function and .noise at points of its cycle.
#
# Noise PSDs are one-sided: current in A^2/Hz, fractional frequency in 1/Hz,
# timing in s^2/Hz. Frequencies in Hz, times in s.

import math

import numpy as np

BAND    = (10e3, 37.5e6)
SOURCES = ("ring", "pump", "v2i", "ref", "buf")
NODES   = ("m", "a", "o")
CORES   = 4
POINTS  = 4000

SCALARS = ("f_out", "f_ref", "beta", "g", "icp", "reset_ps", "q_swing", "v2i_ib", "v2i_gain", "cp_white")
VECTORS = ("noise_f", "v2i_noise", "cp_slow") + tuple(f"{kind}_{node}" for kind in ("isf", "white", "sense")
                                                    for node in NODES)
MATRICES = tuple(f"{kind}_{node}" for kind in ("slow", "common") for node in NODES)
STAGES  = ("ref_common", "ref_inj", "ref_pfd", "buf")


# ==============================================================================
# Inputs
# ==============================================================================

def check(inputs):
    """Refuse a missing, non-finite or misshapen input, naming it."""
    for key in SCALARS + VECTORS + MATRICES + STAGES:
        if key not in inputs:
            raise ValueError(f"jitter input {key!r} is missing")
    for key in SCALARS:
        value = inputs[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"jitter input {key!r} is not a finite number: {value!r}")
    for key in ("f_out", "f_ref", "icp", "reset_ps", "q_swing", "v2i_ib"):
        if inputs[key] <= 0:
            raise ValueError(f"jitter input {key!r} must be positive, not {inputs[key]}")
    if not 0 < inputs["beta"] <= 1:
        raise ValueError(f"jitter input 'beta' must lie in (0, 1], not {inputs['beta']}")

    frequencies = vector(inputs, "noise_f")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("jitter input 'noise_f' must be positive and increasing")
    points = len(vector(inputs, "isf_m"))
    for key in VECTORS:
        length = len(frequencies) if key in ("noise_f", "v2i_noise", "cp_slow") else points
        if len(vector(inputs, key)) != length:
            raise ValueError(f"jitter input {key!r} has {len(vector(inputs, key))} values, not {length}")
    for key in MATRICES:
        if np.shape(inputs[key]) != (points, len(frequencies)):
            raise ValueError(f"jitter input {key!r} is not {points} phases by {len(frequencies)} frequencies")
        vector(inputs, key)
    for key in STAGES:
        if not inputs[key]:
            raise ValueError(f"jitter input {key!r} lists no stage")
        for number, stage in enumerate(inputs[key]):
            for field in ("white", "slow", "t_w", "current"):
                if field not in stage:
                    raise ValueError(f"jitter input {key!r} stage {number} has no {field!r}")
            numbers = np.asarray([stage["white"], stage["t_w"], stage["current"]] + list(stage["slow"]), dtype=float)
            if not np.all(np.isfinite(numbers)) or np.any(numbers < 0):
                raise ValueError(f"jitter input {key!r} stage {number} holds a negative or non-finite value")
            if stage["t_w"] <= 0 or stage["current"] <= 0:
                raise ValueError(f"jitter input {key!r} stage {number} needs a positive t_w and current")
            if len(stage["slow"]) != len(frequencies):
                raise ValueError(f"jitter input {key!r} stage {number} slow spectrum has the wrong length")


def vector(inputs, key):
    values = np.asarray(inputs[key], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"jitter input {key!r} holds a non-finite value")
    return values


def at(frequencies, spectrum, f):
    """Spectrum interpolated log-log at f (held flat beyond its ends)."""
    spectrum = np.maximum(np.asarray(spectrum, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(frequencies), np.log(spectrum)))


# ==============================================================================
# Ring: impulse sensitivity and device noise
# ==============================================================================

def ring_phase_rate(inputs, f):
    """PSD of the array's phase rate d(phi)/dt from the noise of all four cores (rad^2/s^2/Hz).

    White noise W(phi) converts through the whole ISF, Gamma_eff = Gamma sqrt(W)
    (Hajimiri's cyclostationary form), so its rate noise is mean(Gamma^2 W) / q^2.
    Slow noise F(phi, f), flicker and the band-limited noise of the starving
    devices, converts through the ISF's mean. It modulates the current that
    conducts, so it carries the sign of the node's slope. A stage's own slow
    noise is independent from node to node. The core's mirror is common to its
    three stages, so its part adds in amplitude over the nodes. Cores add in
    power. Gamma is the measured in-phase shift of the array per unit of q_swing
    on one core's node, so the four cores' averaging is already in it.
    """
    q = inputs["q_swing"]
    frequencies = vector(inputs, "noise_f")
    white = 0.0
    own = np.zeros_like(f)
    common = np.zeros_like(f)
    for node in NODES:
        gamma = vector(inputs, f"isf_{node}")
        sense = np.sign(vector(inputs, f"sense_{node}"))
        white += np.mean(gamma ** 2 * vector(inputs, f"white_{node}")) / q ** 2
        own += gamma_dc(gamma * sense, vector(inputs, f"slow_{node}"), frequencies, f) ** 2 / q ** 2
        common += gamma_dc(gamma * sense, vector(inputs, f"common_{node}"), frequencies, f) / q
    return CORES * (white + own + common ** 2)


def gamma_dc(gamma, slow, frequencies, f):
    """Mean over the cycle of Gamma sqrt(F(phi, f)), at each offset f (A)."""
    density = np.array([at(frequencies, row, f) for row in slow])
    return np.mean(gamma[:, None] * np.sqrt(density), axis=0)


def ring_fractional(inputs, f):
    """Fractional frequency noise of the free-running array, S_y = S_phidot / (2 pi f_out)^2."""
    return ring_phase_rate(inputs, f) / (2 * math.pi * inputs["f_out"]) ** 2


def v2i_fractional(inputs, f):
    """Fractional frequency noise from the V-to-I: (d ln f / d ln I)^2 S_I / I^2."""
    frequencies = vector(inputs, "noise_f")
    current = at(frequencies, inputs["v2i_noise"], f)
    return inputs["v2i_gain"] ** 2 * current / inputs["v2i_ib"] ** 2


# ==============================================================================
# Pump, reference path and buffers
# ==============================================================================

def pump_increment(inputs, f):
    """PSD of the pump's per-cycle step of u (s^2/Hz).

    The pump is on for the reset pulse only, a duty d of the reference period:
    white noise scales by d and slow noise, being steady over the pulse, by d^2.
    A charge q on Cf steps u by (g / Icp) q, and q is T_ref times the mean current.
    """
    t_ref = 1 / inputs["f_ref"]
    duty = inputs["reset_ps"] * 1e-12 / t_ref
    frequencies = vector(inputs, "noise_f")
    current = duty * inputs["cp_white"] + duty ** 2 * at(frequencies, inputs["cp_slow"], f)
    return (inputs["g"] / inputs["icp"]) ** 2 * t_ref ** 2 * current


def stage_timing(stage, frequencies, f, edge_rate):
    """Timing PSD of one inverter edge (s^2/Hz over 0 to edge_rate / 2).

    Noise current integrates on the output for the transition time t_w and is
    read against the stage's current I: an edge moves by dq / I. White noise
    gives sigma^2 = S t_w / (2 I^2) on each edge, spread flat over 0 to
    edge_rate / 2. Slow noise moves the edge by i t_w / I.
    """
    per_edge = stage["white"] * stage["t_w"] / (2 * stage["current"] ** 2)
    slow = at(frequencies, stage["slow"], f) * (stage["t_w"] / stage["current"]) ** 2
    return 2 * per_edge / edge_rate + slow


def path_timing(inputs, key, f, edge_rate):
    frequencies = vector(inputs, "noise_f")
    total = np.zeros_like(f)
    for stage in inputs[key]:
        total = total + stage_timing(stage, frequencies, f, edge_rate)
    return total


# ==============================================================================
# Loop
# ==============================================================================

def loop_transfer(f, f_ref, beta, g):
    """Transfer of each per-cycle input to the edge error e just before injection.

        e  = x + u + w
        x' = (1 - beta) e + beta r_inj
        u' = u - g (e - r_pfd) + p

    w is the ring's timing step over one reference period, p the pump's step of
    u, r_inj and r_pfd the reference edge's error on its two branches.
    """
    z = np.exp(2j * math.pi * f / f_ref)
    a11, a12, a21, a22 = 1 - beta, 1 - beta, -g, 1 - g
    det = (z - a11) * (z - a22) - a12 * a21

    def through(b1, b2, direct):
        x = ((z - a22) * b1 + a12 * b2) / det
        u = (a21 * b1 + (z - a11) * b2) / det
        return x + u + direct

    return {
        "w":     through(1 - beta, -g, 1.0),
        "p":     through(0.0, 1.0, 0.0),
        "r_inj": through(beta, 0.0, 0.0),
        "r_pfd": through(0.0, g, 0.0),
    }


# ==============================================================================
# Budget
# ==============================================================================

def spectra(inputs, f):
    """Output timing PSD of each source at 600 MHz (s^2/Hz) at offsets f."""
    check(inputs)
    f = np.asarray(f, dtype=float)
    t_ref = 1 / inputs["f_ref"]
    h = loop_transfer(f, inputs["f_ref"], inputs["beta"], inputs["g"])
    gain = {key: np.abs(value) ** 2 for key, value in h.items()}

    common = path_timing(inputs, "ref_common", f, inputs["f_ref"])
    return {
        "ring": gain["w"] * t_ref ** 2 * ring_fractional(inputs, f),
        "v2i":  gain["w"] * t_ref ** 2 * v2i_fractional(inputs, f),
        "pump": gain["p"] * pump_increment(inputs, f),
        "ref":  (np.abs(h["r_inj"] + h["r_pfd"]) ** 2 * common
                 + gain["r_inj"] * path_timing(inputs, "ref_inj", f, inputs["f_ref"])
                 + gain["r_pfd"] * path_timing(inputs, "ref_pfd", f, inputs["f_ref"])),
        "buf":  path_timing(inputs, "buf", f, inputs["f_out"]),
    }


def integrate(f, timing_psd):
    """rms of a timing PSD over f (trapezoid rule), in s."""
    return math.sqrt(trapezoid(f, timing_psd))


def trapezoid(x, y):
    """Area under y(x), trapezoid rule."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def offsets(band=BAND, points=POINTS):
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"band {band} must be two increasing positive frequencies")
    return np.geomspace(low, high, points)


def budget(inputs, band=BAND):
    """rms jitter by source and their root sum of squares, in ps."""
    f = offsets(band)
    result = {source: integrate(f, psd) * 1e12 for source, psd in spectra(inputs, f).items()}
    result["total"] = math.sqrt(sum(result[source] ** 2 for source in SOURCES))
    return result


def phase_noise_dbc(timing_psd, f_out):
    """L(f) in dBc/Hz of a timing PSD at carrier f_out."""
    return 10 * np.log10((2 * math.pi * f_out) ** 2 * np.asarray(timing_psd) / 2)
