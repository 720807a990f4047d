#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_bench.py
# Logic bench: cocotb cases and the reset test
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
HARNESS = ROOT / "benches" / "logic"
POINTS  = 4
SEEDS   = 8


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


sys.path[:0] = [str(ROOT), str(HARNESS)]
from logic_figures import FigureError, results, unknown_bits  # noqa: E402
from runner import RunnerError, in_venv, run_module, sources as rtl_sources  # noqa: E402


# ------------------------------------------------------------------------------
# Cases around the model
# ------------------------------------------------------------------------------
def run_cases(folder):
    try:
        xml = run_module("logic_cases", folder, "cases.log")
    except RunnerError as error:
        fail(str(error))
    return results(xml)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def run_reset(folder):
    """Unknown output bits and runs that never started, over reset released at seeded phases."""
    image = folder / "reset.vvp"
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *map(str, rtl_sources()),
         str(HARNESS / "reset_tb.sv")], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compile_log.stdout + compile_log.stderr)
    if compile_log.returncode != 0:
        fail(f"iverilog failed on the reset test; see {folder / 'reset_build.log'}")
    unknown, stuck = 0, 0
    for seed in range(1, SEEDS + 1):
        log = folder / f"reset_{seed}.log"
        run = subprocess.run(["vvp", "-n", str(image), f"+seed={seed}"], capture_output=True, text=True,
                             timeout=120)
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            fail(f"vvp failed on the reset test; see {log}")
        unknown += unknown_bits(run.stdout, POINTS)
        started = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("started ")]
        if len(started) != 1 or started[0] not in ("0", "1"):
            fail(f"the reset test printed no start flag; see {log}")
        stuck += started[0] != "1"
    return unknown, stuck


def main():
    try:
        in_venv(__file__, "logic")
    except RunnerError as error:
        fail(str(error))
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases, failures, missed = run_cases(folder)
        reset_x, reset_stuck = run_reset(folder)
    except (FigureError, OSError, subprocess.TimeoutExpired) as error:
        fail(str(error))

    for name in missed:
        print(f"missed case: {name}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"reset_x = {reset_x}")
    print(f"reset_stuck = {reset_stuck}")


if __name__ == "__main__":
    main()
