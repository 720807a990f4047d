#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuning_curves.py
# Tuning curves from oscillator bench point files
# ------------------------------------------------------------------------------
"""Draw f(vctrl) for every band from one or more osc_points.txt files.

usage: tuning_curves.py OUTPUT.png POINTS.txt [POINTS.txt ...]
Each points file may be given as LABEL=PATH to name its curves in the legend.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["band", "vctrl_v", "f_mhz"]
BANDS = range(8)


def read_points(path):
    """Return {band: [(vctrl, f_mhz), ...]} from one points file, or raise ValueError."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: first line must be '{' '.join(HEADER)}'")

    curves = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 3 columns, got {len(fields)}")
        try:
            band = int(float(fields[0]))
            vctrl = float(fields[1])
            freq = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if band not in BANDS or not freq > 0:
            raise ValueError(f"{path}:{number}: band {band} or frequency {freq} out of range")
        curves.setdefault(band, []).append((vctrl, freq))

    if not curves:
        raise ValueError(f"{path}: no points")
    return {band: sorted(points) for band, points in curves.items()}


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__.strip())
    output = Path(argv[1])
    if output.suffix.lower() != ".png":
        sys.exit(f"{output}: output must be a .png file")

    sets = []
    for argument in argv[2:]:
        label, _, name = argument.rpartition("=")
        path = Path(name)
        try:
            sets.append((label or path.parent.name or path.stem, read_points(path)))
        except ValueError as error:
            sys.exit(f"tuning_curves: {error}")

    # one colour per band, one line style per file
    styles = ["-", "--", ":", "-."]
    colours = plt.get_cmap("viridis")
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=120)
    for index, (label, curves) in enumerate(sets):
        for band, points in sorted(curves.items()):
            vctrl, freq = zip(*points)
            axes.plot(vctrl, freq, styles[index % len(styles)], marker=".",
                      color=colours(band / 7), label=f"band {band}" if index == 0 else None)
        axes.plot([], [], styles[index % len(styles)], color="grey", label=label)

    axes.axhspan(300, 600, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv)
