#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_relock.py
# Relock sweep and cold start of the logic around the model
# ------------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
HARNESS = ROOT / "benches" / "logic"
KEYS  = ("relock_us", "relock_case", "relock_all", "coldstart_us", "cal_fail", "cycles")


def fail(message):
    print(f"logic_relock: {message}", file=sys.stderr)
    sys.exit(1)


sys.path[:0] = [str(ROOT), str(HARNESS)]
from logic_figures import FigureError, results  # noqa: E402
from runner import RunnerError, in_venv, run_module  # noqa: E402
from model.params import load  # noqa: E402


def main():
    try:
        in_venv(__file__, "logic")
    except RunnerError as error:
        fail(str(error))
    parser = argparse.ArgumentParser(description="logic around the model: relock sweep and cold start")
    parser.add_argument("--params", required=True, help="parameters of the corner (JSON)")
    parser.add_argument("--opposite", required=True, help="parameters at the opposite temperature and supply end")
    parser.add_argument("--out", required=True, help="result file (JSON)")
    parser.add_argument("--dir", help="run folder (default: beside --out)")
    args = parser.parse_args()

    # refuse bad parameters before any simulation
    for path in (args.params, args.opposite):
        try:
            load(path)
        except ValueError as error:
            fail(str(error))

    out = Path(args.out).resolve()
    folder = Path(args.dir).resolve() if args.dir else out.parent / "logic_relock"
    folder.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    environment = {"LOGIC_PARAMS": str(Path(args.params).resolve()),
                   "LOGIC_OPPOSITE": str(Path(args.opposite).resolve()), "LOGIC_OUT": str(out)}
    try:
        run_module("model_runs", folder, "runs.log", environment)
    except RunnerError as error:
        fail(str(error))

    try:
        cases, failures, _ = results(folder / "results.xml")
    except FigureError as error:
        fail(str(error))
    if failures or not out.exists():
        fail(f"the model runs failed; see {folder / 'runs.log'}")
    data = json.loads(out.read_text())
    missing = [key for key in KEYS if key not in data]
    if missing:
        fail(f"result {out} lacks {', '.join(missing)}")
    print(f"relock_us = {data['relock_us']}")
    print(f"coldstart_us = {data['coldstart_us']}")
    print(f"cal_fail = {data['cal_fail']}")


if __name__ == "__main__":
    main()
