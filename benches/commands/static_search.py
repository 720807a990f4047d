# ------------------------------------------------------------------------------
# static_search.py
# Logic's trim search around the model
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import os
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
HARNESS = ROOT / "benches" / "logic"
sys.path[:0] = [str(ROOT), str(HARNESS), str(ROOT / "benches" / "commands")]

from model.params import example  # noqa: E402
from runner import RunnerError, run_module  # noqa: E402

LOCK_LIMIT  = 1000
TRIM_CYCLES = 140
BUSY        = 0x08
LOCKED      = 0x01


class SearchError(RuntimeError):
    pass


def search_params(corner, offset_ps, step_ps):
    """Stand-in loop of the corner with the measured offset and step."""
    for name, value in (("offset_ps", offset_ps), ("step_ps", step_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"{name} must be a finite number, got {value!r}")
    if step_ps <= 0:
        raise SearchError(f"the trim step must be positive, got {step_ps} ps")
    try:
        params = example(corner)
    except ValueError as error:
        raise SearchError(str(error)) from None
    return dataclasses.replace(params, trim_offset_ps=float(offset_ps), trim_step_ps=float(step_ps))


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def run_search(corner, offset_ps, step_ps, folder):
    """The logic's code for a static offset and trim step; returns the result dict."""
    search_params(corner, offset_ps, step_ps)
    from logic_figures import FigureError, results

    folder = Path(folder).resolve()
    out = folder / "search.json"
    if out.exists():
        out.unlink()
    environment = {"STATIC_CORNER": corner, "STATIC_OFFSET_PS": repr(float(offset_ps)),
                   "STATIC_STEP_PS": repr(float(step_ps)), "STATIC_OUT": str(out)}
    try:
        run_module("static_search", folder, "search.log", environment)
    except RunnerError as error:
        raise SearchError(str(error)) from None

    try:
        _, failures, _ = results(folder / "results.xml")
    except FigureError as error:
        raise SearchError(str(error)) from None
    if failures or not out.exists():
        raise SearchError(f"the trim search failed; see {folder / 'search.log'}")
    result = json.loads(out.read_text())
    code = result.get("code")
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise SearchError(f"the search gave no code from 0 to 31: {result}")
    return result


# ------------------------------------------------------------------------------
# Search in Icarus
# ------------------------------------------------------------------------------

try:
    import cocotb
except ImportError:
    cocotb = None

if cocotb is not None:
    @cocotb.test()
    async def static_search(dut):
        """Cold start, lock and the whole trim search around the model."""
        from harness import STATUS, Bench

        params = search_params(os.environ["STATIC_CORNER"], float(os.environ["STATIC_OFFSET_PS"]),
                               float(os.environ["STATIC_STEP_PS"]))
        bench = Bench(dut, params)
        await bench.reset()
        locked = await bench.until(lambda record: record.locked, LOCK_LIMIT)
        if locked is None:
            raise AssertionError(f"no lock within {LOCK_LIMIT} cycles of the cold start")
        await bench.run(TRIM_CYCLES)
        status = await bench.read(STATUS)
        if status & BUSY:
            raise AssertionError(f"the logic is still busy {TRIM_CYCLES} cycles after lock (status {status:#04x})")
        if not status & LOCKED:
            raise AssertionError(f"lock lost during the trim search (status {status:#04x})")
        codes = [record.trim for record in bench.records[locked:]]
        result = dict(code=bench.records[-1].trim, lock_cycle=locked, cycles=bench.cycle,
                      codes_seen=sorted(set(codes)))
        Path(os.environ["STATIC_OUT"]).write_text(json.dumps(result, indent=1) + "\n")
