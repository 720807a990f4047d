# ------------------------------------------------------------------------------
# model_runs.py
# Relock sweep and cold start of the logic around the model
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from logic_figures import ratio_walk, settle
from harness import RATIO, STATUS, Bench
from model.params import load

PHASES        = 16
RELOCK_LIMIT  = 300
COLD_LIMIT    = 1000
TRIM_CYCLES   = 140
TAIL          = 40


async def cold(bench):
    """Reset and run to lock, the trim search and a tail; returns (us, ended, cal_fail)."""
    await bench.reset()
    locked = await bench.until(lambda record: record.locked, COLD_LIMIT)
    await bench.run(TRIM_CYCLES + TAIL)
    taken, ended = settle(bench.errors(), 0)
    cal_fail = any(record.cal_fail for record in bench.records)
    return bench.microseconds(taken), ended and locked is not None, cal_fail


async def change(bench, ratio):
    start = bench.cycle
    bench.write(RATIO, ratio - 1)
    await bench.until(lambda record: record.locked and record.cycle > start + 10, RELOCK_LIMIT)
    await bench.run(TAIL)
    taken, ended = settle(bench.errors(), start)
    return bench.microseconds(taken), ended


@cocotb.test()
async def model_runs(dut):
    near = load(os.environ["LOGIC_PARAMS"])
    opposite = load(os.environ["LOGIC_OPPOSITE"])
    result = dict(relock_all=[], cycles=0)
    cal_fail = False

    # table taken at the opposite end, relocks at this one
    bench = Bench(dut, opposite)
    _, _, failed = await cold(bench)
    cal_fail |= failed
    bench.plant.retune(near)
    await bench.run(TAIL)

    walk = ratio_walk(8)
    for phase in range(PHASES):
        for before, after in zip(walk, walk[1:]):
            bench.plant.nudge(phase / PHASES)
            microseconds, ended = await change(bench, after)
            result["relock_all"].append({"from": before, "to": after, "phase": phase,
                                         "us": round(microseconds, 4), "ended": ended})
    cal_fail |= any(record.cal_fail for record in bench.records)
    result["cycles"] += bench.cycle

    # cold start at this end alone
    bench = Bench(dut, near)
    coldstart_us, cold_ended, failed = await cold(bench)
    cal_fail |= failed
    result["cycles"] += bench.cycle

    worst = max(result["relock_all"], key=lambda run: (not run["ended"], run["us"]))
    result.update(relock_us=worst["us"], relock_case=worst, coldstart_us=round(coldstart_us, 4),
                  coldstart_ended=cold_ended, cal_fail=int(cal_fail))
    status = await bench.read(STATUS)
    result["status"] = status
    with open(os.environ["LOGIC_OUT"], "w") as handle:
        json.dump(result, handle, indent=1)
