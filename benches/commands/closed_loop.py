#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# closed_loop.py
# Loop bench: whole transistor loop with the logic
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "commands"), str(ROOT / "benches" / "cosim")]

import build as cosim  # noqa: E402
from deck_runner import DeckError, faults, figures as printed, prepare  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from model.fit import FitError  # noqa: E402
from model.phase import release_run, worst_phase  # noqa: E402
from model.start import table, trim_code  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "commands" / "relock_jitter.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

DECK          = ROOT / "benches" / "decks" / "loop.sp"
RATIO         = 8
STEPS         = ["cp", "pfd", "refin", "osc_points", "array", "counter"]
TEDGE         = 30e-9     # release edge before the starting phase offset
EARLY         = 2         # reference edges ahead of the release edge
STEP_CYCLE    = 32        # reference edge that the phase step first delays
STEP_COMPARED = 10        # comparisons after the step that step_pct reads
STEP_RING     = 0.1       # phase step in ring periods at N f_ref
PHASES        = 16        # starting phases over one ring period
PLANT_CYCLES  = 40        # plant cycles after each release of the sweep
PROGRESS_S    = 60

# The run ends half a reference cycle after the last compared reference edge,
# which leaves room for its feedback edge and none for a comparison that no
# figure reads.
CYCLES = STEP_CYCLE + STEP_COMPARED - 0.5


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Start from the model
# ------------------------------------------------------------------------------

def logic_start(params, ratio=RATIO):
    """Band table, band, tap and trim code of a start at ratio, from the model."""
    entries, band_counts, shape = table(params)
    band, tap, holds = entries[ratio - 4]
    if not holds:
        raise BenchError(f"the model holds N = {ratio} in no band inside the ladder")
    if not shape[0] < shape[1] < shape[2]:
        raise BenchError(f"band 3's counts {shape} do not rise with the tap")
    return cosim.Start(ratio=ratio, band=band, tap=tap, trim=trim_code(params), table=entries,
                       band_counts=band_counts, shape=shape)


def ring_start(params, band, tap, tedge=TEDGE):
    """Plant time of the deck ring's first edge against its first reference edge.

    The deck's rings start from their initial conditions at time 0, with
    their first edge taken half a ring period later.
    """
    period = 1.0 / params.frequency(band, params.tap_voltage(tap))
    return period / 2 - tedge


def check_ladder(netlist):
    """Refuse a seltrim_cp without the six ladder bits that the logic drives."""
    match = re.search(r"(?im)^\.subckt\s+seltrim_cp\s+(.*(?:\n\+.*)*)", Path(netlist).read_text())
    if not match:
        raise BenchError(f"{netlist} holds no seltrim_cp")
    ports = [port.lower() for port in match.group(1).replace("\n+", " ").split()]
    if not all(f"p{k}" in ports for k in range(6)):
        raise BenchError(f"seltrim_cp lacks ladder bits p0 to p5: {' '.join(ports)}")


# ------------------------------------------------------------------------------
# Whole loop
# ------------------------------------------------------------------------------

def run_deck(folder, params):
    deck = prepare(DECK, folder, params)
    log = deck.with_suffix(".log")
    begun = time.time()
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, text=True)
        report = begun + PROGRESS_S
        while process.poll() is None:
            time.sleep(1)
            if time.time() >= report:
                say(f"whole loop running, {(time.time() - begun) / 60:.0f} min")
                report += PROGRESS_S
    text = log.read_text()
    tail = "\n".join(text.splitlines()[-20:])
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}; log {log}:\n{tail}")
    bad = faults(text)
    if bad:
        raise BenchError(f"ngspice reported '{bad[0]}'; log {log}:\n{tail}")
    if "points" not in printed(text):
        raise BenchError(f"the whole-loop run printed no point count; log {log}:\n{tail}")
    return time.time() - begun


def vctrl_at(folder, when):
    data = read_wrdata(Path(folder) / "loop.txt", ("vctrl",))
    if not data["time"][0] <= when <= data["time"][-1]:
        raise BenchError(f"loop.txt does not reach {when * 1e9:.2f} ns")
    return float(np.interp(when, data["time"], data["vctrl"]))


def post(folder, vdd, settings, beta, g):
    command = [sys.executable, str(ROOT / "benches" / "post" / "lock_figures.py"), "--dir", str(folder),
               "--vdd", str(vdd), "--start", repr(settings["first_compared"]),
               "--stop", repr(settings["tstep"]), "--locked",
               "--step-time", repr(settings["tstep"]), "--step-ps", repr(settings["step_s"] * 1e12),
               "--beta", repr(beta), "--g", repr(g), "--plot", str(Path(folder) / "lock_transient.png"),
               "--errors", str(Path(folder) / "detector_errors.txt")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "lock_figures.log").write_text(result.stdout + result.stderr)
    messages = result.stderr.strip().splitlines()
    if not result.returncode:
        for message in messages:
            say(message)
    return printed(result.stdout), messages if result.returncode else []


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run():
    wall = time.time()
    corner, vdd, temp, folder = model_bench.environment()
    netlist = os.environ["SIGNOFF_NETLIST"]
    say(f"{corner} at {vdd:g} V, {temp:g} C")

    # model steps that the loop needs, and the fit
    steps = model_bench.Steps(folder)
    model_bench.block_steps(steps, STEPS)
    _, hold = model_bench.start_steps(steps, STEPS + ["release"])
    fitted = model_bench.fit_steps(steps, corner, vdd, temp, hold)
    if steps.errors or not fitted:
        raise BenchError("model steps failed:\n  " + "\n  ".join(steps.errors or ["no fit"]))
    params = fitted[0]
    model_seconds = time.time() - wall

    # start and its worst phase in the plant
    check_ladder(netlist)
    start = logic_start(params)
    tap_v = params.tap_voltage(start.tap)
    base = ring_start(params, start.band, start.tap)
    offset, peak, sweep = worst_phase(params, start.band, start.tap, start.trim, base, PHASES, PLANT_CYCLES)
    say("starting phase sweep (offset ps, peak error ps): "
        + ", ".join(f"{o * 1e12:.0f} {p:.0f}" for o, p in sweep))
    model_first = release_run(params, start.band, start.tap, start.trim, base - offset, 1)[0]

    # whole loop from that start
    t_ring = 1.0 / (RATIO * params.f_ref)
    tedge = TEDGE + offset
    settings = dict(tap_v=round(tap_v, 5), tref=params.t_ref, tedge=tedge,
                    cycles=CYCLES, step_cycle=STEP_CYCLE, step_s=STEP_RING * t_ring)
    settings["tstep"] = tedge + (STEP_CYCLE - 0.25) * params.t_ref
    settings["first_compared"] = tedge + 1.75 * params.t_ref

    run_folder = folder / "loop"
    cosim.build(run_folder, start, wait=EARLY)
    deck_params = {name: settings[name] for name in ("tap_v", "tref", "tedge", "cycles", "step_cycle", "step_s")}
    deck_params.update({f"bb{k}": (start.band >> k) & 1 for k in range(3)})
    say(f"whole loop: band {start.band}, tap {start.tap}, trim {start.trim}, tedge {tedge * 1e9:.3f} ns, "
        f"{CYCLES} cycles")
    loop_seconds = run_deck(run_folder, deck_params)

    # figures of the run and the model's step
    vctrl = vctrl_at(run_folder, settings["tstep"])
    g = params.loop_gain(vctrl)
    found, failures = post(run_folder, vdd, settings, params.beta, g)

    out = {name: found[name] for name in ("hold_ps", "locked", "spur_dbc", "power_mw", "step_pct",
                                          "start_err_ps", "settle_ns", "lock_ns", "cycles") if name in found}
    if "locked" in out:
        out["locked"] = int(out["locked"])
    out.update(band=start.band, tap=start.tap, trim=start.trim,
               phase_offset_ps=offset * 1e12, phase_peak_ps=peak, start_model_ps=model_first,
               beta=params.beta, g=g, vctrl_v=vctrl,
               wall_model_s=model_seconds, wall_loop_s=loop_seconds, wall_bench_s=time.time() - wall)
    return out, failures


def main():
    try:
        out, failures = run()
    except (BenchError, DeckError, FitError, MeasureError, cosim.BuildError, ValueError, OSError,
            model_bench.BenchError) as error:
        say(str(error))
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for failure in failures:
        say(failure)
    missing = [name for name in ("hold_ps", "locked", "spur_dbc", "power_mw", "step_pct") if name not in out]
    if failures or missing:
        say("missing or failed, so the bench fails: " + ", ".join(missing or ["see above"]))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
