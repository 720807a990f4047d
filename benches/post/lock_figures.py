#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_figures.py
# Lock, spur and power figures of the closed loop
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "plots")]

from model.phase import step_response  # noqa: E402

from measure import (MeasureError, average_power, crossings, detector_errors,  # noqa: E402
                     hold, read_wrdata, settle, start_error, worst_spur)
from measure.detector import window_edges  # noqa: E402

OUTPUTS    = ("clk1", "clk2", "clk3", "clk4")
COLUMNS    = ("ref_pfd", "fbn", *OUTPUTS, "vctrl", "i(vvdd)")
WINDOW     = 10     # reference cycles for hold, spur and power
MIN_CYCLES = 12     # detector comparisons a run must have
STEP_CYCLES = 10    # comparisons after a phase step
BASELINE   = 3      # comparisons before the step that give the static error


def options(argv):
    parser = argparse.ArgumentParser(description="Print the closed loop's figures from loop.txt.")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")),
                        help="run folder holding loop.txt, default $SIGNOFF_DIR or .")
    parser.add_argument("--n", type=int, default=8, help="output edges a reference cycle")
    parser.add_argument("--fref", type=float, default=75e6, help="reference frequency (Hz)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (V), default $SIGNOFF_VDD")
    parser.add_argument("--start", type=float, default=0.0,
                        help="ignore reference edges before this time (s)")
    parser.add_argument("--stop", type=float, default=None,
                        help="end the hold, spur and power window before this time (s)")
    parser.add_argument("--settle-ps", type=float, default=50.0, help="settling bound (ps)")
    parser.add_argument("--locked", action="store_true",
                        help="print the logic's lock flag at the end of the run (column locked)")
    parser.add_argument("--step-time", type=float, default=None,
                        help="time (s) after which the reference edges are delayed by --step-ps")
    parser.add_argument("--step-ps", type=float, default=None, help="reference phase step (ps)")
    parser.add_argument("--beta", type=float, default=None, help="model's beta for the step")
    parser.add_argument("--g", type=float, default=None, help="model's loop gain g for the step")
    parser.add_argument("--plot", type=Path, default=None, help="lock transient PNG")
    parser.add_argument("--errors", type=Path, default=None,
                        help="table of every comparison's reference edge and detector error")
    return parser.parse_args(argv)


def supply(args):
    if args.vdd is not None:
        vdd = args.vdd
    else:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise MeasureError("no supply: give --vdd or set SIGNOFF_VDD")
        try:
            vdd = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not 0.5 < vdd < 3.0:
        raise MeasureError(f"supply {vdd} V is not a plausible vdd")
    return vdd


def step_pct(ref, fb, args):
    """Largest difference between the measured and the model's step response, over the step."""
    t, error = detector_errors(ref, fb)
    before, after = error[t < args.step_time], error[t >= args.step_time]
    if len(before) < BASELINE or len(after) < STEP_CYCLES:
        raise MeasureError(f"{len(before)} comparisons before the step and {len(after)} after it, "
                           f"at least {BASELINE} and {STEP_CYCLES} needed")
    before, after = before[-BASELINE:], after[:STEP_CYCLES]
    if not (np.isfinite(before).all() and np.isfinite(after).all()):
        raise MeasureError("feedback slipped around the step")
    static = np.mean(before)
    step = args.step_ps * 1e-12
    try:
        model = step_response(args.beta, args.g, list(before[-2:] - static), step, STEP_CYCLES)
    except ValueError as problem:
        raise MeasureError(str(problem)) from None
    return np.max(np.abs((after - static) - np.array(model))) / step


def lock_time(time, locked, level):
    """Time of the lock flag's last rise, or None when it ends low or never rises."""
    rises = crossings(time, locked, "rising", **level)
    if locked[-1] <= level["threshold"] or len(rises) == 0:
        return None
    return rises[-1]


def write_errors(path, t, error):
    """One line a comparison: reference edge (ns) and detector error (ps), inf where the feedback slipped."""
    lines = ["ref_ns error_ps"] + [f"{when * 1e9:.4f} {value * 1e12:.3f}" for when, value in zip(t, error)]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    args = options(argv)
    figures = {}
    failures = []
    try:
        vdd = supply(args)
        if args.n < 2 or not args.fref > 0 or not args.settle_ps > 0:
            raise MeasureError("--n must be 2 or more, --fref and --settle-ps positive")
        stepped = [args.step_time, args.step_ps, args.beta, args.g]
        if any(value is not None for value in stepped) and None in stepped:
            raise MeasureError("a step needs --step-time, --step-ps, --beta and --g together")
        if args.step_ps is not None and not args.step_ps > 0:
            raise MeasureError("--step-ps must be positive")
        columns = COLUMNS + (("locked",) if args.locked else ())
        data = read_wrdata(args.dir / "loop.txt", columns)
        time = data["time"]
        tref = 1 / args.fref
        level = {"threshold": vdd / 2, "hysteresis": 0.1 * vdd}

        # detector comparisons
        ref = crossings(time, data["ref_pfd"], "rising", **level)
        fb = crossings(time, data["fbn"], "rising", **level)
        ref = ref[ref >= args.start]
        fb = fb[fb >= args.start - tref / 2]
        if len(ref) < 2:
            raise MeasureError(f"{len(ref)} reference edges after {args.start} s")
        measured = np.median(np.diff(ref))
        if abs(measured / tref - 1) > 0.01:
            raise MeasureError(f"reference period {measured * 1e9:.4f} ns does not match "
                               f"--fref {args.fref:.6g} Hz")
        t, error = detector_errors(ref, fb)
        t_all, error_all = t, error
        if len(error) < MIN_CYCLES:
            raise MeasureError(f"{len(error)} detector comparisons, at least {MIN_CYCLES} needed")

        # last whole reference cycles with data after them, before --stop
        usable = ref[ref <= time[-1] - tref / 2]
        if args.stop is not None:
            usable = usable[usable < args.stop]
            t, error = t[t < args.stop], error[t < args.stop]
        if len(usable) < WINDOW + 1:
            raise MeasureError(f"{len(usable)} reference edges, {WINDOW + 1} needed for the window")
        start, stop = usable[-WINDOW - 1], usable[-1]
    except MeasureError as problem:
        print(f"lock_figures: {problem}", file=sys.stderr)
        return 1

    # figures, each on its own so one failure loses none of the others
    def record(name, compute):
        try:
            figures[name] = compute()
        except MeasureError as problem:
            failures.append(f"{name}: {problem}")

    def spur_dbc():
        edge_sets = [window_edges(crossings(time, data[name], "rising", **level),
                                  start, stop, WINDOW * args.n) for name in OUTPUTS]
        return worst_spur(edge_sets, args.n)[0]

    record("hold_ps", lambda: hold(t, error, WINDOW) * 1e12)
    record("start_err_ps", lambda: start_error(error) * 1e12)

    # A run that never settles still has its hold, spur and step figures,
    # which the lock rows judge, so a missing settling time is only reported.
    notes = []
    try:
        figures["settle_ns"] = settle(t, error, args.settle_ps * 1e-12, WINDOW) * 1e9
    except MeasureError as problem:
        notes.append(f"settle_ns not measured: {problem}")
    record("spur_dbc", spur_dbc)
    record("power_mw", lambda: average_power(time, data["vvdd#branch"], vdd, start, stop) * 1e3)
    figures["cycles"] = len(error)
    if args.locked:
        figures["locked"] = int(data["locked"][-1] > vdd / 2)
        rise = lock_time(time, data["locked"], level)
        if rise is not None:
            figures["lock_ns"] = rise * 1e9
    if args.step_time is not None:
        record("step_pct", lambda: step_pct(ref, fb, args) * 100)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.errors is not None:
        try:
            write_errors(args.errors, t_all, error_all)
        except OSError as problem:
            failures.append(f"errors: {problem}")

    if args.plot is not None:
        try:
            from lock_transient import draw_lock
            draw_lock(args.plot, time, data["vctrl"], t_all, error_all, args.settle_ps * 1e-12,
                      step_time=args.step_time)
        except (ImportError, OSError, ValueError) as problem:
            failures.append(f"plot: {problem}")

    for note in notes:
        print(f"lock_figures: {note}", file=sys.stderr)
    for failure in failures:
        print(f"lock_figures: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
