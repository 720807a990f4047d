# ------------------------------------------------------------------------------
# lock_transient.py
# Lock transient plot of the closed-loop run
# ------------------------------------------------------------------------------

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def draw_lock(path, time, vctrl, t_ref, error, bound=50e-12, step_time=None):
    """Control voltage and detector error against time, two panels, one PNG.

    A reference phase step at step_time is marked in both panels.
    """
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    if step_time is not None:
        for axis in (upper, lower):
            axis.axvline(step_time * 1e9, color="tab:orange", linewidth=0.8, linestyle=":",
                         label="phase step")
        upper.legend(loc="lower right", fontsize=7)

    upper.plot(np.asarray(time) * 1e9, vctrl, linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, linewidth=0.3)

    # slipped comparisons have no finite error and are marked on the axis
    error = np.asarray(error)
    t_ref = np.asarray(t_ref) * 1e9
    finite = np.isfinite(error)
    lower.plot(t_ref[finite], error[finite] * 1e12, ".-", markersize=3, linewidth=0.8)
    lower.plot(t_ref[~finite], np.zeros(np.count_nonzero(~finite)), "rx", label="slip")
    for level in (-bound, bound):
        lower.axhline(level * 1e12, color="grey", linewidth=0.6, linestyle="--")
    lower.set_ylabel("t_fb - t_ref (ps)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, linewidth=0.3)
    if not finite.all():
        lower.legend(loc="upper right", fontsize=7)

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
