#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# static_error.py
# Static error of the injected edge, before and after trim
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "commands"), str(ROOT / "benches" / "post")]

from deck_runner import DeckError, faults, prepare  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.params import example, shape_ratio  # noqa: E402
from static_figures import (balance, delay, detector_errors, injections, latch_bracket, latch_readings,  # noqa: E402
                            load, pump_steps, rising, settled, settled_error, slot_delay)
from static_search import SearchError, run_search  # noqa: E402
from runner import RunnerError, in_venv  # noqa: E402

# ------------------------------------------------------------------------------
# Loop and runs
# ------------------------------------------------------------------------------
F_REF     = 75e6
T_REF     = 1 / F_REF
RATIO     = 8
TARGET    = RATIO * F_REF
CYCLES    = 8
LOGIC_MID = 16

# free-running points: first reference edge, run length, start-up left out,
# smallest secant step
# The stand-in's first point can run 10 % slow, so the run leaves room for
# RATIO + 1 ring edges at 540 MHz after the start-up.
FREE_EDGE   = 3e-9
FREE_STOP   = 26e-9
FREE_SETTLE = 9e-9
MIN_DV      = 0.015

# the locked runs put their first reference edge in this cycle
LOCK_EDGE = 3e-9

# The trim run starts cold, as the middle one does. Going on from the end of
# the middle-code run at the new code moved err_ps by 19.5 ps at ss, because
# the balance fit moves with the range of detector errors that it is given.
DECK    = ROOT / "benches" / "decks" / "static.sp"
RUNS    = ("free0", "free1", "mid", "trim")
STAGES  = len(RUNS)


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"static: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Counter start
# ------------------------------------------------------------------------------
# The state of the counter at time zero, by counter. The counter without a
# hold output leaves its TSPC outputs floating and its latches holding either
# level, so every one is pinned (count 0, latches cleared, miss, skip and lost
# rise set, as the loop bench has them). The counter with a hold gets the
# counter bench's start (count 2, window closed, inj low, no release, ring
# count 0) with its band latches at the run's band, and it holds and releases
# the array in phase once inj_en rises.
COUNTER_START = {
    "no hold": [
        ".ic v(xtop.xcounter.s0n) = {vdd} v(xtop.xcounter.s0) = 0",
        ".ic v(xtop.xcounter.s1n) = {vdd} v(xtop.xcounter.s1) = 0",
        ".ic v(xtop.xcounter.s2n) = {vdd} v(xtop.xcounter.s2) = 0",
        ".ic v(xtop.xcounter.waitn) = {vdd} v(xtop.xcounter.wait) = 0",
        ".ic v(xtop.xcounter.gon) = {vdd} v(xtop.xcounter.go) = 0",
        ".ic v(xtop.xcounter.armn) = {vdd} v(xtop.xcounter.arm) = 0",
        ".ic v(xtop.xcounter.xl0.x) = {vdd} v(xtop.xcounter.l0) = 0",
        ".ic v(xtop.xcounter.xl1.x) = {vdd} v(xtop.xcounter.l1) = 0",
        ".ic v(xtop.xcounter.xl2.x) = {vdd} v(xtop.xcounter.l2) = 0",
        ".ic v(xtop.xcounter.xlb0.x) = {vdd} v(xtop.b0) = 0",
        ".ic v(xtop.xcounter.xlb1.x) = {vdd} v(xtop.b1) = 0",
        ".ic v(xtop.xcounter.xlb2.x) = {vdd} v(xtop.b2) = 0",
        ".ic v(xtop.xcounter.xli.x) = {vdd} v(xtop.xcounter.inj) = 0",
        ".ic v(xtop.xcounter.seen) = 0 v(xtop.xcounter.seenb) = {vdd}",
        ".ic v(xtop.xcounter.divq) = 0 v(xtop.xcounter.divqb) = {vdd}",
        ".ic v(xtop.xcounter.riseq) = {vdd} v(xtop.xcounter.riseqb) = 0",
        ".ic v(xtop.xcounter.skip) = {vdd} v(xtop.xcounter.skipqb) = 0",
        ".ic v(xtop.sel) = 0 v(xtop.xcounter.selqb) = {vdd}",
        ".ic v(xtop.xcounter.missq) = {vdd} v(xtop.xcounter.missqb) = 0",
    ],
    "hold": [
        ".ic v(xtop.xcounter.s0) = 0 v(xtop.xcounter.s0b) = {vdd} v(xtop.xcounter.s1) = {vdd}",
        ".ic v(xtop.xcounter.s1b) = 0 v(xtop.xcounter.s2) = 0 v(xtop.xcounter.s2b) = {vdd}",
        ".ic v(xtop.xcounter.injn) = {vdd} v(xtop.xcounter.runq) = 0",
        ".ic v(xtop.miss) = 0 v(xtop.xcounter.missqb) = {vdd}",
        ".ic v(xtop.sel) = 0 v(xtop.xcounter.selqb) = {vdd}",
        ".ic v(xtop.b0) = {vdd * bb0} v(xtop.xcounter.b0x) = {vdd * (1 - bb0)}",
        ".ic v(xtop.b1) = {vdd * bb1} v(xtop.xcounter.b1x) = {vdd * (1 - bb1)}",
        ".ic v(xtop.b2) = {vdd * bb2} v(xtop.xcounter.b2x) = {vdd * (1 - bb2)}",
        ".ic v(xtop.xcounter.gan) = {vdd} v(rc0) = 0 v(xtop.xcounter.gxn) = {vdd}",
        ".ic v(xtop.xcounter.gx) = 0 v(xtop.xcounter.g1n) = {vdd}",
        ".ic v(rc1) = 0 v(xtop.xcounter.gcn) = {vdd} v(rc2) = 0 v(xtop.xcounter.gdn) = {vdd} v(rc3) = 0",
        ".ic v(xtop.xcounter.xgc.xff.a) = {vdd} v(xtop.xcounter.xgc.xff.b) = 0",
        ".ic v(xtop.xcounter.xgd.xff.a) = {vdd} v(xtop.xcounter.xgd.xff.b) = 0",
        ".ic v(xtop.xcounter.xh0.a) = 0 v(xtop.xcounter.xh0.b) = {vdd}",
    ],
}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def ports(text, cell):
    """Port list of a subcircuit, continuation lines included."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    words = match.group(1).replace("\n+", " ").split()
    return [word.lower() for word in words if "=" not in word]


def trim_bits(refin_ports):
    """Width of refin's trim code, from t0, t1, ... in its port list."""
    taps = sorted(int(port[1:]) for port in refin_ports if re.fullmatch(r"t\d+", port))
    if not taps or taps != list(range(len(taps))):
        raise BenchError(f"seltrim_refin has no trim ports t0, t1, ... in order: {' '.join(refin_ports)}")
    if not 4 <= len(taps) <= 5:
        raise BenchError(f"seltrim_refin has a {len(taps)}-bit trim; the logic's code has 5 bits")
    return len(taps)


def instance(text, cell):
    """Words of the one instance line of a cell in a subcircuit's text."""
    joined = text.replace("\n+", " ")
    found = [line.split() for line in joined.splitlines()
             if line.strip() and not line.lstrip().startswith("*") and line.split()[-1].lower() == cell]
    if len(found) != 1:
        raise BenchError(f"{len(found)} instances of {cell} in seltrim_top, expected one")
    return [word.lower() for word in found[0]]


def latch_wired(counter_ports, top_text):
    """True when the top takes late from the counter rather than a placeholder."""
    if "late" not in counter_ports:
        return False
    words = instance(top_text, "seltrim_counter")
    if len(words) - 2 != len(counter_ports):
        raise BenchError(f"seltrim_top's counter instance has {len(words) - 2} nets, the counter "
                         f"{len(counter_ports)} ports")
    if words[1 + counter_ports.index("late")] != "late":
        return False
    placeholders = re.findall(r"(?im)^\s*r\S*\s+late\s+\S+\s", top_text)
    return not placeholders


def code_for_refin(logic_code, bits):
    """The refin code with the logic's offset from the middle, saturated."""
    middle = 1 << (bits - 1)
    return min((1 << bits) - 1, max(0, logic_code - LOGIC_MID + middle))


# ------------------------------------------------------------------------------
# Lock voltage
# ------------------------------------------------------------------------------

def stand_in(process):
    """Band frequencies, tuning shape, compliance and beta of the model's stand-in at a corner.

    They choose the band and the first free-running point only. The lock
    voltage comes from the two measured free-running points.
    """
    try:
        params = example(process)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return dict(band_f_mid=list(params.band_f_mid), shape_v=list(params.shape_v),
                shape_ratio=list(params.shape_ratio), comp_lo=params.comp_lo, comp_hi=params.comp_hi,
                beta=params.beta)


def operating_point(tune, target=TARGET):
    """Band whose target vctrl is most central, that vctrl and d ln f / d vctrl there."""
    missing = [name for name in ("band_f_mid", "shape_v", "shape_ratio", "comp_lo", "comp_hi") if name not in tune]
    if missing:
        raise BenchError(f"tuning lacks {', '.join(missing)}")
    v, ratio = tune["shape_v"], tune["shape_ratio"]
    if len(v) < 2 or len(v) != len(ratio) or min(ratio) <= 0:
        raise BenchError(f"tuning shape of {len(v)} voltages and {len(ratio)} ratios cannot be used")
    logs = [math.log(r) for r in ratio]
    middle = 0.5 * (tune["comp_lo"] + tune["comp_hi"])
    best = None
    for band, f_mid in enumerate(tune["band_f_mid"]):
        want = math.log(target / f_mid)
        for i in range(len(v) - 1):
            if logs[i] <= want <= logs[i + 1]:
                vctrl = v[i] + (v[i + 1] - v[i]) * (want - logs[i]) / (logs[i + 1] - logs[i])
                if best is None or abs(vctrl - middle) < abs(best[1] - middle):
                    best = (band, vctrl)
                break
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz inside the measured tuning range")
    band, vctrl = best
    dv = 1e-3
    gain = (math.log(shape_ratio(v, ratio, vctrl + dv)) - math.log(shape_ratio(v, ratio, vctrl - dv))) / (2 * dv)
    if not gain > 0:
        raise BenchError(f"the tuning shape does not rise at {vctrl:.3f} V")
    return dict(band=band, vctrl=vctrl, gain=gain, comp_lo=tune["comp_lo"], comp_hi=tune["comp_hi"])


def second_point(v0, f0, gain, target=TARGET, min_dv=MIN_DV):
    """Next free-running point, a Newton step on ln f at least min_dv away."""
    dv = math.log(target / f0) / gain
    if abs(dv) < min_dv:
        dv = math.copysign(min_dv, dv)
    return v0 + dv


def secant(v0, f0, v1, f1, target=TARGET):
    """vctrl where ln f meets the target on the line through two points."""
    if v0 == v1 or f0 <= 0 or f1 <= 0:
        raise BenchError(f"points ({v0} V, {f0} Hz) and ({v1} V, {f1} Hz) give no secant")
    slope = (math.log(f1) - math.log(f0)) / (v1 - v0)
    if not slope > 0:
        raise BenchError(f"frequency falls with vctrl between {v0:.3f} and {v1:.3f} V")
    return v1 + (math.log(target) - math.log(f1)) / slope


def pulled_target(error, beta, target=TARGET, t_ref=T_REF):
    """Free-running frequency that holds a static error.

    Each injection moves the array later by beta times the error, so in lock
    the ring's own N periods fall short of the reference period by that much.
    """
    return target / (1 - beta * error / t_ref)


def first_edge(slot, error, inj_delay, earliest=LOCK_EDGE, t_ref=T_REF):
    """Reference edge time that puts ref_inj error after a slot edge, in [earliest, earliest + t_ref)."""
    edge = slot + error - inj_delay
    return earliest + (edge - earliest) % t_ref


# ------------------------------------------------------------------------------
# Settings of one run
# ------------------------------------------------------------------------------

def code_bits(code, bits):
    if not 0 <= code < (1 << bits):
        raise BenchError(f"code {code} does not fit {bits} bits")
    return {f"tc{i}": float((code >> i) & 1) for i in range(5)}


def band_bits(band):
    return {f"bb{i}": float((band >> i) & 1) for i in range(3)}


def free_settings(state, vctrl, code):
    return dict(band_bits(state["band"]), **code_bits(code, state["bits"]), vic=vctrl, tedge=FREE_EDGE,
                tinj=1.0, tcpen=1.0, tstop=FREE_STOP)


def lock_start(state, error):
    """vctrl and first reference edge of a locked run whose static error is expected near error (s)."""
    free0, free1 = state["free0"], state["free1"]
    target = pulled_target(error, state["beta"])
    vctrl = secant(state["v0"], free0["f"], state["v1"], free1["f"], target)
    if not state["comp_lo"] <= vctrl <= state["comp_hi"]:
        raise BenchError(f"lock needs {vctrl:.3f} V, outside the compliance range "
                         f"{state['comp_lo']:.3f} to {state['comp_hi']:.3f} V")
    if state["counter"] == "hold":
        return vctrl, LOCK_EDGE
    if "slot" not in free1:
        raise BenchError("fbn did not toggle in the free-running run, so no start phase can be set for "
                         "a counter without a hold")

    # the slot edge of the second point, moved to the lock frequency
    slot = free1["slot"] * free1["f"] / target
    return vctrl, first_edge(slot, error, free1["inj_delay"])


def lock_settings(state, code, error):
    vctrl, tedge = lock_start(state, error)
    tinj = tedge + T_REF / 2
    return dict(band_bits(state["band"]), **code_bits(code, state["bits"]), vic=vctrl, tedge=tedge,
                tinj=tinj, tcpen=tinj + T_REF, tstop=tedge + (CYCLES + 0.6) * T_REF)


def write_raw(path, values):
    """ASCII rawfile of one point, which ngspice's load reads as vectors."""
    names = ["index", "ok"] + list(values)
    numbers = [0.0, 1.0] + [float(values[name]) for name in values]
    if not all(math.isfinite(number) for number in numbers):
        raise BenchError(f"settings hold a non-finite number: {values}")
    lines = ["Title: static bench settings", "Date: none", "Plotname: settings", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{name}\tnotype" for i, name in enumerate(names)]
    lines += ["Values:", f" 0\t{numbers[0]:.12e}"] + [f"\t{number:.12e}" for number in numbers[1:]]
    Path(path).write_text("\n".join(lines) + "\n\n")


# ------------------------------------------------------------------------------
# Steps, called by the deck between its runs
# ------------------------------------------------------------------------------

def free_point(path, vdd, tedge, settle=FREE_SETTLE):
    """Frequency, refin delays and counter timing of a free-running point.

    The ring's period takes about 8 ns to settle from its start, so the
    frequency and the slot edge come from the edges after settle. The
    reference and the counter modulate the period by about 1 % within a
    cycle, so the frequency is taken over exactly RATIO periods.
    """
    data = load(path)
    natural = rising(data, "natural", vdd)
    reference = rising(data, "ref_inj", vdd)
    settled = natural[natural > settle]
    if len(settled) < RATIO + 1:
        raise BenchError(f"{path.name}: {len(settled)} ring edges after {settle * 1e9:.0f} ns, "
                         f"{RATIO + 1} needed")
    point = dict(f=RATIO / (settled[RATIO] - settled[0]), inj_delay=delay([tedge], reference),
                 pfd_delay=delay(reference, rising(data, "ref_pfd", vdd)))
    fbn = rising(data, "fbn", vdd)
    if len(fbn):
        point["counter_delay"], slots = slot_delay(natural, fbn)
        point["slot"] = slots[-1]
    return point


def locked_run(path, vdd):
    """Errors of one locked run and the static error it settles to (ps)."""
    data = load(path)
    found = injections(data, vdd)
    detector = detector_errors(data, found, vdd, T_REF)
    steps = pump_steps(data, found, T_REF)
    error, method = settled(found, detector, steps)
    _, worst = settled_error(found)
    result = dict(errors_ps=[e * 1e12 for _, e in found], detector_ps=[p * 1e12 for p in detector],
                  settled_ps=error * 1e12, method=method, last_worst_ps=worst * 1e12)
    if method == "balance":
        offset, slope = balance(detector, steps)
        result.update(balance_ps=offset * 1e12, pump_mv_per_ns=slope * 1e-6)
    return result


def step(folder):
    folder = Path(folder)
    state_file = folder / "state.json"
    state = json.loads(state_file.read_text())
    settings_file = folder / "next.raw"
    if settings_file.exists():
        settings_file.unlink()
    stage = state["stage"]
    if not 0 <= stage < STAGES:
        raise BenchError(f"stage {stage} lies past the last run")
    if stage > 0:
        (folder / "run.txt").replace(folder / f"{RUNS[stage - 1]}.txt")
    vdd = state["vdd"]
    middle = 1 << (state["bits"] - 1)
    top = (1 << state["bits"]) - 1

    if stage == 0:
        settings = free_settings(state, state["v0"], 0)

    elif stage == 1:
        state["free0"] = free_point(folder / "free0.txt", vdd, FREE_EDGE)
        state["v1"] = second_point(state["v0"], state["free0"]["f"], state["gain"])
        settings = free_settings(state, state["v1"], top)

    elif stage == 2:
        state["free1"] = point = free_point(folder / "free1.txt", vdd, FREE_EDGE)
        state["step_ps"] = (point["pfd_delay"] - state["free0"]["pfd_delay"]) / top * 1e12
        if not state["step_ps"] > 0:
            raise BenchError(f"the trim step is {state['step_ps']:.2f} ps; ref_pfd does not lag more at code {top}")

        # the detector balances fbn against ref_pfd, which predicts the error
        pfd_middle = 0.5 * (point["pfd_delay"] + state["free0"]["pfd_delay"])
        state["predicted_ps"] = (point["counter_delay"] - pfd_middle) * 1e12 if "counter_delay" in point else 0.0
        settings = lock_settings(state, middle, state["predicted_ps"] * 1e-12)
        state["vlock"] = settings["vic"]

    else:
        result = locked_run(folder / "mid.txt", vdd)
        state["mid"] = result
        state["err_mid_ps"] = result["settled_ps"]
        say(f"error at code {middle}: {state['err_mid_ps']:.1f} ps; trim step {state['step_ps']:.2f} ps; "
            f"logic search around the model")
        result = run_search(state["process"], state["err_mid_ps"], state["step_ps"], folder / "search")
        state["search"] = result
        state["code"] = code_for_refin(result["code"], state["bits"])
        expected = state["err_mid_ps"] - state["step_ps"] * (state["code"] - middle)
        settings = lock_settings(state, state["code"], expected * 1e-12)
        state["vlock_trim"] = settings["vic"]

    state["stage"] = stage + 1
    state_file.write_text(json.dumps(state, indent=1) + "\n")
    write_raw(settings_file, settings)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    process = os.environ.get("SIGNOFF_PROCESS") or os.environ["SIGNOFF_CORNER"]
    return process, vdd, Path(os.environ["SIGNOFF_DIR"]).resolve()


def deck(folder, counter):
    """The static deck with signoff's files, the counter's start and the step command."""
    path = prepare(DECK, folder)
    text = path.read_text()
    lines = COUNTER_START[counter]
    marker = "\n.control\n"
    if text.count(marker) != 1:
        raise BenchError(f"{DECK.name} must hold one .control section")
    text = text.replace(marker, "\n" + "\n".join(lines) + marker)
    text = text.replace("$PYTHON", sys.executable).replace("$SCRIPT", str(Path(__file__).resolve()))
    path.write_text(text)
    return path


def bench():
    started = time.time()
    process, vdd, folder = environment()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top_text = (ROOT / "spice" / "seltrim_top.spice").read_text()
    bits = trim_bits(ports(netlist, "seltrim_refin"))
    counter_ports = ports(netlist, "seltrim_counter")
    counter = "hold" if "hold" in counter_ports else "no hold"
    wired = latch_wired(counter_ports, top_text)
    say(f"{process} at {vdd} V: {bits}-bit trim, counter with{'out' if counter == 'no hold' else ''} a hold, "
        f"late {'from the counter' if wired else 'not driven by the counter'}")

    # band and first vctrl
    # The stand-in's beta only sets the start frequency (see pulled_target),
    # so an error in it, or in its tuning, costs settling, not accuracy.
    tune = stand_in(process)
    point = operating_point(tune)
    say(f"stand-in tuning: band {point['band']}, {point['vctrl']:.3f} V for {TARGET / 1e6:.0f} MHz")

    # four runs in one ngspice session
    run_folder = folder / "loop"
    run_folder.mkdir(parents=True, exist_ok=True)
    state = dict(stage=0, process=process, vdd=vdd, bits=bits, counter=counter, band=point["band"],
                 v0=point["vctrl"], gain=point["gain"], comp_lo=point["comp_lo"], comp_hi=point["comp_hi"],
                 beta=tune["beta"])
    (run_folder / "state.json").write_text(json.dumps(state, indent=1) + "\n")
    path = deck(run_folder, counter)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run_folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (run_folder / "static.log").write_text(text)
    state = json.loads((run_folder / "state.json").read_text())
    if result.returncode != 0 or state["stage"] != STAGES:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"ngspice stopped after run {state['stage']} of {STAGES} with code "
                         f"{result.returncode}; log {run_folder / 'static.log'}:\n{tail}")
    bad = faults(text)
    if bad:
        raise BenchError(f"ngspice reported '{bad[0]}'; log {run_folder / 'static.log'}")
    (run_folder / "run.txt").replace(run_folder / "trim.txt")

    # figures
    middle = 1 << (bits - 1)
    mid, trim = state["mid"], locked_run(run_folder / "trim.txt", vdd)
    for code, run in ((middle, mid), (state["code"], trim)):
        say(f"code {code}: injected-edge errors (ps) {' '.join(f'{e:.1f}' for e in run['errors_ps'])}")
        say(f"code {code}: detector errors (ps) {' '.join(f'{p:.1f}' for p in run['detector_ps'])}")
        say(f"code {code}: settles to {run['settled_ps']:.1f} ps ({run['method']})")
    print(f"err_ps = {abs(trim['settled_ps']):.3f}")
    print(f"err_signed_ps = {trim['settled_ps']:.3f}")
    print(f"err_last_ps = {trim['last_worst_ps']:.3f}")
    print(f"err_mid_ps = {mid['settled_ps']:.3f}")
    print(f"err_mid_last_ps = {mid['last_worst_ps']:.3f}")
    if "predicted_ps" in state:
        print(f"err_mid_predicted_ps = {state['predicted_ps']:.3f}")
    for name in ("balance_ps", "pump_mv_per_ns"):
        if name in trim:
            print(f"{name} = {trim[name]:.4f}")
    print(f"code = {state['code']}")
    print(f"code_logic = {state['search']['code']}")
    print(f"code_mid = {middle}")
    print(f"trim_bits = {bits}")
    print(f"step_ps = {state['step_ps']:.3f}")
    print(f"band = {state['band']}")
    print(f"vctrl_v = {state['vlock']:.4f}")
    print(f"injections_mid = {len(mid['errors_ps'])}")
    print(f"injections = {len(trim['errors_ps'])}")
    say(f"wall {time.time() - started:.0f} s")

    # latch readings, only where the circuit gives them
    if not wired:
        raise BenchError("late is not driven by seltrim_counter in seltrim_top (a placeholder holds the pin), "
                         "so the bench gives no latch readings")
    readings, errors, every = {}, [], []
    for name, code in (("mid", middle), ("trim", state["code"])):
        data = load(run_folder / f"{name}.txt")
        found = [(edge, error) for edge, error in injections(data, vdd) if np.isfinite(error)]
        readings[name] = latch_readings(data, found, vdd, T_REF)
        errors += [error for _, error in found]
        every += latch_readings(data, found, vdd, T_REF, count=len(found))
        say(f"late readings at code {code}: {readings[name]}")
    print(f"late_mid = {sum(readings['mid'])}")
    print(f"late = {sum(readings['trim'])}")

    # where the latch switches, from every injection of both runs
    low, high = latch_bracket(errors, every)
    if low is not None:
        print(f"late_low_ps = {low * 1e12:.3f}")
    if high is not None:
        print(f"late_high_ps = {high * 1e12:.3f}")
    if low is not None and high is not None and low > high:
        say(f"the latch read late at {high * 1e12:.1f} ps but early at {low * 1e12:.1f} ps")


def main():
    try:
        in_venv(__file__, "static")
    except RunnerError as error:
        say(str(error))
        sys.exit(1)
    parser = argparse.ArgumentParser(description="static error of the injected edge (command bench)")
    parser.add_argument("action", nargs="?", default="bench", choices=["bench", "step"],
                        help="bench (default) or step, which the deck calls between its runs")
    args = parser.parse_args()
    if args.action == "step":
        # the deck stops on the missing settings file, and step.log says why
        try:
            step(Path.cwd())
        except (BenchError, MeasureError, SearchError, OSError, KeyError, ValueError) as error:
            (Path.cwd() / "step.log").write_text(f"{type(error).__name__}: {error}\n")
            say(f"step: {error}")
            sys.exit(1)
        return
    try:
        bench()
    except (BenchError, DeckError, MeasureError, SearchError, OSError) as error:
        say(str(error))
        sys.exit(1)


if __name__ == "__main__":
    main()
