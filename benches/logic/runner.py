# ------------------------------------------------------------------------------
# runner.py
# Logic in Icarus under cocotb, and the venv
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VENV = ROOT / "build" / "venv" / "bin" / "python"
TOP  = "seltrim_logic"


class RunnerError(RuntimeError):
    pass


def in_venv(script, tag):
    """Run script again in the project's venv where this Python has no cocotb.

    Returns where cocotb is importable. The tag names the environment flag
    that stops a second re-run, and a Python without cocotb and without the
    venv raises RunnerError.
    """
    try:
        import cocotb_tools.runner  # noqa: F401
        return
    except ImportError:
        pass
    here = Path(sys.prefix).resolve() == VENV.parent.parent.resolve()
    flag = f"{tag.upper()}_REEXEC"
    if VENV.exists() and not here and flag not in os.environ:
        os.environ[flag] = "1"
        os.execv(str(VENV), [str(VENV), str(script), *sys.argv[1:]])
    raise RunnerError(f"cocotb is not importable by {sys.executable}, and {VENV} has none either; "
                      "make the venv with `make venv`")


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RunnerError(f"no SystemVerilog under {ROOT / 'rtl'}")
    return files


def run_module(module, folder, log_name, environment=None):
    """Build the logic and run one cocotb test module in folder; returns results.xml's path."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    xml = folder / "results.xml"
    if xml.exists():
        xml.unlink()
    log = folder / log_name
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim", always=True,
                     timescale=("1ps", "1ps"), build_args=["-g2012"], log_file=folder / "build.log")
        runner.test(hdl_toplevel=TOP, test_module=module, build_dir=folder / "sim", test_dir=folder,
                    results_xml=str(xml), extra_env=environment or {}, log_file=log)
    except SystemExit as error:
        raise RunnerError(f"the cocotb run stopped with code {error.code}; see {log}") from None
    except Exception as error:  # noqa: BLE001 - any runner failure voids the run
        raise RunnerError(f"the cocotb run could not be made: {error}; see {log}") from None
    return xml
