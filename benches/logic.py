#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py
# Logic bench: cocotb cases and the reset test
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
TESTS   = ROOT / "tests" / "logic"
TOP     = "seltrim_logic"
POINTS  = 4
VENV    = ROOT / "build" / "venv" / "bin" / "python"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Interpreter with cocotb
# ------------------------------------------------------------------------------
try:
    from cocotb_tools.runner import get_runner
except ImportError:
    in_venv = Path(sys.prefix).resolve() == VENV.parent.parent.resolve()
    if VENV.exists() and not in_venv and "LOGIC_REEXEC" not in os.environ:
        os.environ["LOGIC_REEXEC"] = "1"
        os.execv(str(VENV), [str(VENV), __file__, *sys.argv[1:]])
    fail(f"cocotb is not importable by {sys.executable}, and {VENV} has none either; "
         "make the venv with `make venv`")

sys.path[:0] = [str(ROOT), str(TESTS)]
from figures import FigureError, results, unknown_bits  # noqa: E402


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        fail(f"no SystemVerilog under {ROOT / 'rtl'}")
    return files


# ------------------------------------------------------------------------------
# Cases around the model
# ------------------------------------------------------------------------------
def run_cases(folder):
    build = folder / "sim"
    xml = folder / "results.xml"
    if xml.exists():
        xml.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ps", "1ps"), build_args=["-g2012"],
                     log_file=folder / "build.log")
        runner.test(hdl_toplevel=TOP, test_module="logic_cases", build_dir=build, test_dir=folder,
                    results_xml=str(xml), log_file=folder / "cases.log")
    except SystemExit as error:
        fail(f"the cocotb run stopped with code {error.code}; see {folder / 'cases.log'}")
    except Exception as error:  # noqa: BLE001 - any runner failure voids the run
        fail(f"the cocotb run could not be made: {error}")
    return results(xml)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def run_reset(folder):
    image = folder / "reset.vvp"
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *map(str, sources()),
         str(TESTS / "reset_tb.sv")], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compile_log.stdout + compile_log.stderr)
    if compile_log.returncode != 0:
        fail(f"iverilog failed on the reset test; see {folder / 'reset_build.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp failed on the reset test; see {folder / 'reset.log'}")
    return unknown_bits(run.stdout, POINTS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases, failures, missed = run_cases(folder)
        reset_x = run_reset(folder)
    except (FigureError, OSError, subprocess.TimeoutExpired) as error:
        fail(str(error))

    for name in missed:
        print(f"missed case: {name}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"reset_x = {reset_x}")


if __name__ == "__main__":
    main()
