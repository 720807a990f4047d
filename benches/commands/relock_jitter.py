#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# relock_jitter.py
# Model bench: block decks, fit, logic and jitter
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

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "commands")]

from deck_runner import DeckError, figures as printed, simulate  # noqa: E402
from model.fit import F_REF, FitError, fit, opposite, pump, tuning  # noqa: E402
from model.params import save, shape_ratio  # noqa: E402
from model.release import feedback_figures  # noqa: E402
from pump_range import RangeError, check_end, ring_params  # noqa: E402

TARGET = 600e6

# Opposite temperature and supply end of each corner. At tt the cold, high
# supply end is taken because a table made fast leaves the ring slow, which is
# the narrow side of capture.
OPPOSITE = {
    "tt": (1.89, -40.0),
    "ss": (1.89, -40.0),
    "ff": (1.71, 125.0),
}

# name, deck, post script and its arguments ({dir} is the run folder), figures the step must give
STEPS = [
    ("cp",         "benches/decks/cp.sp",         None,                              ["icp_up_ua", "icp_dn_ua",
                                                                                      "comp_lo_v", "comp_hi_v"]),
    ("pfd",        "benches/decks/pfd.sp",        None,                              ["reset_ps", "window_ps"]),
    ("refin",      "benches/decks/refin.sp",      None,                              ["trim_step_ps"]),
    ("compliance", "benches/decks/compliance.sp", None,                              ["comp_lo_v", "comp_hi_v",
                                                                                      "temp_used_c", "vsup_v"]),
    ("osc_points", "benches/decks/osc_points.sp", None,                              ["comp_lo_v", "comp_hi_v",
                                                                                      "f0_mhz", "f7_mhz",
                                                                                      "temp_used_c", "vsup_v"]),
    ("array",      "benches/decks/array.sp",      ["benches/post/skew_beta.py"],     ["beta"]),
    ("counter",    "benches/decks/counter.sp",    ["benches/post/counter_capture.py", "--no-stop"],
                                                                                     ["capture_early", "capture_late"]),
    ("release",    "model/release.sp",            ["model/release.py", "{dir}/release.txt"],
                                                                                     ["release_ps", "fbn_delay_ps"]),
]

# deck parameters of the model's own runs: run B of the array for beta, the
# counter's capture at 0.1 ring period without its stopped-reference run, and
# the pump, detector and trim decks without the runs that give no model figure
DECK_PARAMS = {
    "cp":      {"sweep_all": 0},
    "pfd":     {"sweep_all": 0},
    "refin":   {"sweep_all": 0},
    "array":   {"runs": 2},
    "counter": {"capture_steps": 2, "stop_run": 0},
}

# A step that feeds another step's deck parameters runs whenever that one is
# chosen. The ring runs take their compliance range from the pump's own deck.
NEEDS = {"osc_points": "compliance"}

PIECES = [deck for _, deck, _, _ in STEPS] + [post[0] for _, _, post, _ in STEPS if post] + [
    "benches/commands/jitter_budget.py", "model/jitter.py", "benches/commands/logic_relock.py"]


class BenchError(RuntimeError):
    pass


def say(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    corner = os.environ.get("SIGNOFF_PROCESS") or os.environ["SIGNOFF_CORNER"]
    if corner not in OPPOSITE:
        raise BenchError(f"no opposite end is defined for process {corner!r}")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return corner, vdd, temp, Path(os.environ["SIGNOFF_DIR"]).resolve()


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def post(script, arguments, folder):
    """A post script run in the project root on one run folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(ROOT / script)] + [argument.format(dir=folder) for argument in arguments]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (Path(folder) / f"{Path(script).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"{script} exited with {result.returncode}:\n{tail}")
    return printed(result.stdout)


def step(name, deck, script, expect, folder, params=None):
    start = time.time()
    found = simulate(ROOT / deck, folder, params, expect=[] if script else expect)
    if script:
        found.update(post(script[0], script[1:], folder))
        missing = [figure for figure in expect if figure not in found]
        if missing:
            raise BenchError(f"the {name} step printed no {missing[0]}")
    seconds = time.time() - start
    say(f"{name}: {seconds:.0f} s")
    return found, seconds


def compliance_range(found):
    """Deck parameters of the ring runs from the compliance step's figures."""
    try:
        return ring_params(found)
    except RangeError as error:
        raise BenchError(str(error)) from None


def same_end(rings, pump):
    """Refuses ring runs made at another supply or temperature than their compliance range."""
    try:
        check_end(rings, pump["vsup_v"], pump["temp_used_c"], "osc_points")
    except RangeError as error:
        raise BenchError(str(error)) from None
    return True


def operating_point(figures, target=TARGET):
    """Band with the most central vctrl for the target, and that vctrl."""
    tune = tuning(figures)
    v, ratio = tune["shape_v"], tune["shape_ratio"]
    best = None
    for band, f_mid in enumerate(tune["band_f_mid"]):
        want = math.log(target / f_mid)
        logs = [math.log(r) for r in ratio]
        if not logs[0] <= want <= logs[-1]:
            continue
        vctrl = _interpolate(want, logs, v)
        distance = abs(vctrl - 0.5 * (tune["comp_lo"] + tune["comp_hi"]))
        if best is None or distance < best[2]:
            best = (band, vctrl, distance)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz inside the measured tuning range")
    return best[0], best[1]


def _interpolate(x, xs, ys):
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    raise BenchError(f"{x} lies outside {xs[0]} to {xs[-1]}")


def cf_from_netlist(netlist, folder):
    """Capacitance of the MIM capacitors on vctrl in seltrim_cp, from an AC run on the kit's model."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+seltrim_cp\s.*?^\.ends", text)
    if not match:
        raise BenchError(f"{netlist} holds no seltrim_cp")
    caps = [line for line in match.group(0).splitlines()
            if re.match(r"(?i)^x\S*\s+vctrl\s+\S+\s+sky130_fd_pr__cap_mim", line.strip())]
    if not caps:
        raise BenchError("seltrim_cp has no MIM capacitor on vctrl")
    deck = Path(folder) / "cf.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Cf of seltrim_cp from its MIM capacitors", f".include {os.environ['SIGNOFF_HEADER']}",
             "vtest vctrl 0 dc 0.85 ac 1"]
    lines += [re.sub(r"(?i)^(x\S*\s+vctrl\s+)\S+", r"\g<1>0", line.strip()) for line in caps]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg",
              "let cf_f = mag(i(vtest)) / (2 * 3.14159265358979 * 1e6)", "print cf_f", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    found = printed(result.stdout)
    if result.returncode != 0 or "cf_f" not in found or not found["cf_f"] > 0:
        raise BenchError("the Cf run failed:\n" + "\n".join((result.stdout + result.stderr).splitlines()[-10:]))
    return found["cf_f"]


# ------------------------------------------------------------------------------
# Logic and jitter
# ------------------------------------------------------------------------------

def logic(p_path, q_path, folder):
    out = Path(folder) / "logic_result.json"
    command = [sys.executable, str(ROOT / "benches" / "commands" / "logic_relock.py"), "--params", str(p_path),
               "--opposite", str(q_path), "--out", str(out), "--dir", str(Path(folder) / "logic")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "logic_relock.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"benches/commands/logic_relock.py exited with {result.returncode}:\n{tail}")
    try:
        data = json.loads(out.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"benches/commands/logic_relock.py left no readable {out.name}: {error}") from None
    for key in ("relock_us", "coldstart_us", "cal_fail"):
        if not isinstance(data.get(key), (int, float)) or isinstance(data.get(key), bool):
            raise BenchError(f"{out.name} has no number {key}")
    return data


def loop_gain(figures, vctrl):
    """g = Icp T_ref s / Cf at vctrl from the cp and osc_points figures, with the mean current."""
    pumped, _ = pump(figures)
    tune = tuning(figures)
    icp = 0.5 * (pumped["icp_up"] + pumped["icp_dn"])
    dv = 1e-3
    s = (math.log(shape_ratio(tune["shape_v"], tune["shape_ratio"], vctrl + dv))
         - math.log(shape_ratio(tune["shape_v"], tune["shape_ratio"], vctrl - dv))) / (2 * dv)
    return icp * s / (F_REF * pumped["cf"]), icp


def jitter_from_figures(figures, point, vdd, folder):
    """Jitter budget at the 600 MHz point from the pump, detector, array and tuning figures."""
    import jitter_budget as bench

    band, vctrl = point
    g, icp = loop_gain(figures, vctrl)
    point = dict(beta=figures["array"]["beta"], g=g, band=band, vctrl=vctrl, icp=icp,
                 reset_ps=figures["pfd"]["reset_ps"], vdd=vdd, f_out=TARGET, f_ref=F_REF)
    inputs = bench.measure(simulate, folder, point)
    return bench.report(inputs)


def parameter_figures(figures, point, fitted):
    """Measured parameters that exist, whether or not the whole fit succeeded."""
    out = {}
    if "cp" in figures:
        try:
            pumped, _ = pump(figures)
            out.update(icp_up_ua=pumped["icp_up"] * 1e6, icp_dn_ua=pumped["icp_dn"] * 1e6,
                       cf_pf=pumped["cf"] * 1e12, leak_pa=pumped["leak"] * 1e12,
                       comp_lo_v=pumped["comp_lo"], comp_hi_v=pumped["comp_hi"])
        except FitError:
            pass
    if point:
        out.update(band_600=point[0], vctrl_600_v=point[1])
        try:
            out["g"] = loop_gain(figures, point[1])[0]
        except FitError:
            pass
    if "osc_points" in figures:
        out.update({f"f{b}_mid_mhz": figures["osc_points"][f"f{b}_mhz"] for b in range(8)
                    if f"f{b}_mhz" in figures["osc_points"]})
    for bench, names in (("array", ["beta"]), ("counter", ["capture_early", "capture_late"]),
                         ("pfd", ["reset_ps", "window_ps"]), ("refin", ["trim_step_ps"])):
        out.update({name: figures[bench][name] for name in names if name in figures.get(bench, {})})
    if fitted:
        out.update(counter_hold=int(fitted[0].hold), trim_offset_ps=fitted[0].trim_offset_ps)
        if fitted[0].hold:
            out["release_ps"] = fitted[0].release_ps
    return out


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def counter_holds(netlist):
    """True when seltrim_counter in the netlist has a hold output."""
    match = re.search(r"(?im)^\.subckt\s+seltrim_counter\s+(.*(?:\n\+.*)*)", Path(netlist).read_text())
    if not match:
        raise BenchError(f"{netlist} holds no seltrim_counter")
    ports = match.group(1).replace("\n+", " ").split()
    return "hold" in [port.lower() for port in ports]


class Steps:
    """Figures, wall times and failures of one bench's steps at one corner."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.figures, self.seconds, self.errors = {}, {}, []

    def attempt(self, label, function, *args, **keywords):
        try:
            return function(*args, **keywords)
        except (BenchError, DeckError, FitError, ValueError, OSError) as error:
            self.errors.append(f"{label}: {error}")
            say(f"{label} failed: {error}")
            return None


def chosen_steps(only=None):
    """Names of the block steps to run: all, or those in only and the steps that they need."""
    names = set(only) if only else {name for name, _, _, _ in STEPS}
    return names | {NEEDS[name] for name in names if name in NEEDS}


def block_steps(steps, only=None):
    """The block decks at the corner, all or those named in only."""
    chosen = chosen_steps(only)
    for name, deck, script, expect in STEPS:
        if name == "release" or name not in chosen:
            continue
        if not (ROOT / deck).is_file():
            steps.errors.append(f"{name}: {deck} does not exist")
            continue
        params = dict(DECK_PARAMS.get(name, {}))
        if name in NEEDS:
            ranged = steps.attempt(name, compliance_range, steps.figures.get(NEEDS[name]))
            if not ranged:
                continue
            params.update(ranged)
        done = steps.attempt(name, step, name, deck, script, expect, steps.folder / name, params or None)
        if done and name in NEEDS and not steps.attempt(name, same_end, done[0], steps.figures[NEEDS[name]]):
            continue
        if done:
            steps.figures[name], steps.seconds[name] = done


def far_steps(steps, vsup, temp):
    """Compliance range and ring runs at the opposite end; returns the ring figures, or None."""
    end = {"vsup": vsup, "temp_c": temp}
    found = {}
    for name, deck, script, expect in STEPS:
        if name not in ("compliance", "osc_points"):
            continue
        label = f"{name}_far"
        if not (ROOT / deck).is_file():
            steps.errors.append(f"{label}: {deck} does not exist")
            return None
        params = dict(end)
        if name in NEEDS:
            ranged = steps.attempt(label, compliance_range, found.get(NEEDS[name]))
            if not ranged:
                return None
            params.update(ranged)
        done = steps.attempt(label, step, label, deck, script, expect, steps.folder / label, params)
        if not done:
            return None
        found[name], steps.seconds[label] = done
        try:
            check_end(found[name], vsup, temp, label)
        except RangeError as error:
            steps.errors.append(f"{label}: {error}")
            return None
    return found["osc_points"]


def start_steps(steps, only=None):
    """Release and feedback delay at the corner's 600 MHz point; returns (point, hold)."""
    figures, errors, attempt, folder = steps.figures, steps.errors, steps.attempt, steps.folder
    point = attempt("operating point", operating_point, figures) if "osc_points" in figures else None
    name, deck, script, expect = STEPS[-1]
    from_counter = all(figure in figures.get("counter", {}) for figure in expect)
    hold = attempt("hold", counter_holds, os.environ["SIGNOFF_NETLIST"])
    if from_counter:
        say("release: taken from the counter bench")
    elif hold is None:
        pass
    elif not hold:
        # Without a hold a start realigns core 1 alone, which the model takes
        # from beta and the starting phase; the feedback delay comes from the
        # counter bench's own waveforms.
        say("release: seltrim_counter has no hold, so the model starts each ratio from core 1's realignment")
        if "counter" in figures:
            runs = sorted((folder / "counter").glob("counter_point*.txt"))
            if not runs:
                errors.append("feedback delay: the counter bench saved no counter_point*.txt")
            else:
                delay = attempt("feedback delay", feedback_figures, runs[0])
                if delay:
                    figures["counter"].update(delay)
    elif point and (not only or name in only):
        bits = {f"bb{k}": (point[0] >> k) & 1 for k in range(3)}
        done = attempt(name, step, name, deck, script, expect, folder / name, dict(vc=round(point[1], 4), **bits))
        if done:
            figures[name], steps.seconds[name] = done
    return point, hold


def fit_steps(steps, corner, vdd, temp, hold):
    """Params of the corner from the steps' figures, or None with the failure recorded."""
    figures, attempt = steps.figures, steps.attempt
    cf = None
    if "cp" in figures and not ({"cf_pf", "icp_over_cf_v_per_us"} & set(figures["cp"])):
        cf = attempt("cf", cf_from_netlist, os.environ["SIGNOFF_NETLIST"], steps.folder / "cf")
    return attempt("fit", fit, figures, corner, vdd, temp, cf_netlist=cf, hold=bool(hold))


def run(partial=False, only=None):
    wall = time.time()
    corner, vdd, temp, folder = environment()
    missing = [piece for piece in PIECES if not (ROOT / piece).is_file()]
    if missing and not partial:
        raise BenchError("not built yet: " + ", ".join(missing))

    far_vdd, far_temp = OPPOSITE[corner]
    say(f"{corner} at {vdd:g} V, {temp:g} C; opposite end {far_vdd:g} V, {far_temp:g} C")
    steps = Steps(folder)
    figures, seconds, errors, attempt = steps.figures, steps.seconds, steps.errors, steps.attempt

    # block decks, then release and feedback delay at the corner's 600 MHz point
    block_steps(steps, only)
    point, hold = start_steps(steps, only)

    # tuning at the opposite end, through the decks' own supply and temperature
    far = None
    if "osc_points" in chosen_steps(only):
        far = far_steps(steps, far_vdd, far_temp)

    # jitter from the measured parts that it needs
    noise = None
    if point and all(bench in figures for bench in ("cp", "pfd", "array", "osc_points")):
        start = time.time()
        noise = attempt("jitter", jitter_from_figures, figures, point, vdd, folder / "jitter")
        seconds["jitter"] = time.time() - start

    # fit, then the logic around the model
    fitted = fit_steps(steps, corner, vdd, temp, hold)
    result = None
    if fitted and far:
        params, notes = fitted
        far_params = attempt("fit far", opposite, params, {"osc_points": far}, far_vdd, far_temp)
        if far_params:
            p_path, q_path = folder / "params.json", folder / "params_far.json"
            save(params, p_path)
            save(far_params, q_path)
            (folder / "fit_notes.json").write_text(json.dumps(notes, indent=2) + "\n")
            start = time.time()
            result = attempt("logic", logic, p_path, q_path, folder)
            seconds["logic"] = time.time() - start

    for label, value in (("jitter budget", noise), ("logic around the model", result)):
        if value is None and not errors:
            errors.append(f"{label}: not run")
    for name, value in seconds.items():
        say(f"wall {name}: {value:.0f} s")

    # measured figures only; a missing piece leaves its figures out
    out = {}
    if result:
        out.update(relock_us=result["relock_us"], coldstart_us=result["coldstart_us"], cal_fail=result["cal_fail"])
    if noise:
        out.update(noise)
    out.update(parameter_figures(figures, point, fitted))
    if far:
        out.update({f"far_f{b}_mhz": far[f"f{b}_mhz"] for b in range(8) if f"f{b}_mhz" in far})
    out.update({f"wall_{name}_s": value for name, value in seconds.items()})
    out["wall_model_s"] = time.time() - wall
    return out, errors


def main():
    parser = argparse.ArgumentParser(description="Model bench at signoff's corner")
    parser.add_argument("--partial", action="store_true",
                        help="run the pieces that exist, for work on the bench itself")
    parser.add_argument("--only", help="comma-separated block steps to run, with --partial")
    args = parser.parse_args()
    if args.only and not args.partial:
        parser.error("--only needs --partial")
    try:
        out, errors = run(args.partial, args.only.split(",") if args.only else None)
    except (BenchError, DeckError, FitError, ValueError, OSError) as error:
        say(str(error))
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if errors:
        say("missing or failed, so the bench fails:\n  " + "\n  ".join(errors))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
