#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# skew_beta.py
# Skew and beta of the injected array
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, beta, crossings, read_wrdata, skew  # noqa: E402

OUTPUTS     = ("clk1", "clk2", "clk3", "clk4")
COLUMNS     = ("ref_inj", *OUTPUTS)
# first and last reference cycle, counted from 0; run A ends one ring period
# after edge 10, or after edge 13 when run B is made
SKEW_CYCLES = (4, 9)


def options(argv):
    parser = argparse.ArgumentParser(description="Print skew and beta from array_a.txt and array_b.txt.")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")),
                        help="run folder holding both files, default $SIGNOFF_DIR or .")
    parser.add_argument("--step-ps", type=float, default=20.0, help="reference step of run B (ps)")
    parser.add_argument("--step-edge", type=int, default=12,
                        help="first delayed reference edge of run B, counted from 0")
    parser.add_argument("--skew-only", action="store_true",
                        help="run A alone (the deck's runs=1): skew, and no beta")
    return parser.parse_args(argv)


def rising_edges(path):
    """Rising edges of ref_inj and of each output, thresholds at mid swing."""
    data = read_wrdata(path, COLUMNS)
    time = data["time"]
    ref = crossings(time, data["ref_inj"], "rising")
    outputs = [crossings(time, data[name], "rising") for name in OUTPUTS]
    return ref, outputs


def main(argv=None):
    args = options(argv)
    try:
        ref_a, outputs_a = rising_edges(args.dir / "array_a.txt")
        if not args.skew_only:
            ref_b, outputs_b = rising_edges(args.dir / "array_b.txt")
    except MeasureError as problem:
        print(f"skew_beta: {problem}", file=sys.stderr)
        return 1

    # reference cycle k runs from rising edge k of ref_inj to edge k + 1
    figures = {}
    failures = []
    first, last = SKEW_CYCLES
    try:
        if len(ref_a) < last + 2:
            raise MeasureError(f"run A has {len(ref_a)} reference edges, {last + 2} needed")
        figures["skew_ps"] = skew(outputs_a, ref_a[first], ref_a[last + 1]) * 1e12
    except MeasureError as problem:
        failures.append(f"skew_ps: {problem}")
    if args.skew_only:
        print("skew_beta: run B was not made, so beta is not measured", file=sys.stderr)
    else:
        try:
            figures["beta"] = beta(ref_a, ref_b, outputs_a, outputs_b,
                                   args.step_ps * 1e-12, args.step_edge)
        except MeasureError as problem:
            failures.append(f"beta: {problem}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"skew_beta: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
