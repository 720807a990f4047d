# ------------------------------------------------------------------------------
# phase_noise.py
# Phase noise by source from a jitter run
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import jitter  # noqa: E402

LABELS = {"ring": "ring cores", "v2i": "V-to-I", "pump": "charge pump", "ref": "reference path",
          "buf": "output buffer"}


def load(folder):
    path = Path(folder) / "jitter_inputs.json"
    if not path.is_file():
        raise ValueError(f"{path}: no such file (run benches/commands/jitter_budget.py first)")
    try:
        inputs = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    jitter.check(inputs)
    return inputs


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source at 600 MHz from a jitter run")
    parser.add_argument("--folder", required=True, help="jitter run folder holding jitter_inputs.json")
    parser.add_argument("--run", required=True, help="caption text naming the run, e.g. 'tt, schematic'")
    parser.add_argument("--out", default=str(ROOT / "doc" / "phase_noise.png"))
    arguments = parser.parse_args()

    try:
        inputs = load(arguments.folder)
    except ValueError as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = jitter.offsets()
    spectra = jitter.spectra(inputs, f)
    result = jitter.budget(inputs)
    total = sum(spectra.values())

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for source in jitter.SOURCES:
        axes.semilogx(f, jitter.phase_noise_dbc(spectra[source], inputs["f_out"]),
                      label=f"{LABELS[source]}, {result[source]:.2f} ps")
    axes.semilogx(f, jitter.phase_noise_dbc(total, inputs["f_out"]), "k", linewidth=2,
                  label=f"total, {result['total']:.2f} ps rms")
    axes.set_xlim(f[0], f[-1])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {inputs['f_out'] / 1e6:.0f} MHz by source, "
                   f"estimate from simulated sensitivities and device noise\n{arguments.run}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(arguments.out)

    print(f"caption: {arguments.run}; run folder {arguments.folder}; "
          f"jitter {result['total']:.2f} ps rms, 10 kHz to 37.5 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
