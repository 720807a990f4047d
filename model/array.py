# ------------------------------------------------------------------------------
# array.py
# Four coupled ring cores, one ring edge a step
# ------------------------------------------------------------------------------
# Phases are edge times in seconds against the ideal edge (positive: late).

import math

import numpy as np

CORES = 4


def laplacian():
    """Ring of four cores, each tied to its two neighbours."""
    matrix = 2.0 * np.eye(CORES)
    for i in range(CORES):
        matrix[i, (i + 1) % CORES] = matrix[i, (i - 1) % CORES] = -1.0
    return matrix


def mode_conductance(r, k):
    """Extra conductance of mode k on each coupled node: (2/R)(1 - cos(pi k / 2))."""
    return (2.0 / r) * (1.0 - math.cos(math.pi * k / 2))


def mode_rates(r, c):
    """Decay rate (1/s) of modes k = 0 to 3 for coupling R and node capacitance C."""
    return [mode_conductance(r, k) / c for k in range(CORES)]


def start_margin(r, gm):
    """Mode conductance over the stage's gm for k = 1 to 3; above 1 the mode cannot start."""
    return [mode_conductance(r, k) / gm for k in range(1, CORES)]


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

class Array:
    """Core phases under coupling, core frequency offsets and injection on core 1.

    offsets are fractional period errors of the four cores (0.01 is a core 1 %
    slow). drive is the fraction of its error that core 1's own edge takes at
    an injection, 1 for a mux that passes the reference edge whole.
    """

    def __init__(self, r, c, period, count=8, offsets=(0, 0, 0, 0), drive=1.0):
        # count 0 runs the array without injection
        if r <= 0 or c <= 0 or period <= 0:
            raise ValueError("R, C and the ring period must be positive")
        if len(offsets) != CORES:
            raise ValueError(f"offsets must hold {CORES} values, got {len(offsets)}")
        if not 0 <= drive <= 1:
            raise ValueError(f"drive must lie in [0, 1], got {drive}")
        self.period = period
        self.count = count
        self.drive = drive
        self.offsets = np.array(offsets, dtype=float)
        self.phase = np.zeros(CORES)
        self.edges = 0

        # exact update over one period in the eigenbasis of the coupling
        rates, self.basis = np.linalg.eigh(laplacian() / (r * c))
        self.rates = np.where(rates < 1e-9 * rates.max(), 0.0, rates)
        self.decay = np.exp(-self.rates * period)
        self.gain = np.where(self.rates > 0, (1 - self.decay) / np.where(self.rates > 0, self.rates, 1), period)

    def edge(self, reference=None):
        """Advance one ring period; inject core 1 towards `reference` when given."""
        modes = self.basis.T @ self.phase
        drift = self.basis.T @ self.offsets
        self.phase = self.basis @ (self.decay * modes + self.gain * drift)
        if reference is not None:
            self.phase[0] += self.drive * (reference - self.phase[0])
        self.edges += 1
        return self.phase.copy()

    def run(self, edges, reference=0.0):
        """Edges with core 1 injected every count-th edge; returns the phase history."""
        history = np.empty((edges, CORES))
        for i in range(edges):
            inject = self.count > 0 and (self.edges + 1) % self.count == 0
            history[i] = self.edge(reference if inject else None)
        return history

    @property
    def mean(self):
        return float(self.phase.mean())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def beta(r, c, period, count=8, drive=1.0, step=1e-12):
    """Fraction of a reference step that one injection removes from core 1's next slot.

    Identical cores start in phase, late by `step`. Core 1 is injected, and
    the array runs count ring periods to the next slot, where the detector
    sees core 1's own edge. Once the coupling has equalised the cores this
    falls to drive / 4, because the coupling keeps the four cores' mean.
    """
    array = Array(r, c, period, count=0, drive=drive)
    array.phase[:] = step
    array.phase[0] = (1 - drive) * step
    for _ in range(count):
        array.edge()
    return 1.0 - array.phase[0] / step


def skew(r, c, period, offsets, count=8, drive=1.0, settle=400, average=64):
    """Spread of the four cores' mean edge times in steady state (s).

    The loop trims the common period, so the mean offset is removed first.
    count 0 leaves core 1 uninjected.
    """
    offsets = np.asarray(offsets, dtype=float)
    array = Array(r, c, period, count, offsets - offsets.mean(), drive)
    block = max(count, 1)
    array.run(settle * block)
    history = array.run(average * block)
    means = history.mean(axis=0)
    return float(means.max() - means.min())


def mode_decay(r, c, period, k, edges=8):
    """Per-edge decay factor of mode k found by running the array from that mode alone."""
    array = Array(r, c, period, count=edges + 1)
    pattern = np.cos(math.pi * k * np.arange(CORES) / 2)
    if k in (1, 3):
        pattern = np.sin(math.pi * k * np.arange(CORES) / 2) + pattern
    array.phase[:] = 1e-12 * pattern
    start = array.phase @ pattern
    for _ in range(edges):
        array.edge()
    return float((array.phase @ pattern) / start) ** (1.0 / edges)
