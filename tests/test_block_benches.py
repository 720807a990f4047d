# ------------------------------------------------------------------------------
# test_block_benches.py
# Block bench measurements on stand-in cells
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
FIGURE  = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+\S*spice/seltrim_\w+\.spice\s*$", re.IGNORECASE)

# The benches' own drivers and loads are kit devices, so the stand-ins run
# with the kit's typical models, as signoff's header gives them.
HEADER = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
          ".param process_mc_factor=1", ".param mismatch_factor=1"]
HEADER += [f".include {KIT}/{name}" for name in (
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice")]
HEADER += [".temp 25", ".param vdd=1.8"]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def run_bench(deck, cells, folder, params=None):
    """Run benches/decks/DECK with the stand-in CELLS in place of spice/; returns (exit code, figures, log)."""
    assert (KIT / "corners" / "tt.spice").is_file(), f"no SKY130 combined models under {KIT}"
    lines = (ROOT / "benches" / "decks" / deck).read_text().splitlines()
    body = [line for line in lines[1:] if not INCLUDE.match(line)]
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$")
        hits = [i for i, line in enumerate(body) if pattern.match(line)]
        assert hits, f"{deck} has no .param line for {name}"
        for i in hits:
            body[i] = f".param {name} = {value}"

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text("\n".join([lines[0]] + HEADER + [cells] + body) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    log = done.stdout + done.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures, log


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

# Ideal pump: up and down currents full inside their own windows and half
# outside, the up current rising by RISE per volt above 0.85 V and by FALL
# per volt below it, a ladder of 0.4 V + STEP a tap (plus BUMP from tap 32
# up) through 1 kohm, a known leak and 2 pF. The bench adds 38 fF of vctrl wire and the stand-in V-to-I
# adds none.
PUMP = """
.subckt seltrim_cp up upb dn dnb en preset p0 p1 p2 p3 p4 p5 vctrl vdd vss
bup  vdd vctrl i = (v(up) > 0.9 && v(en) > 0.9 && v(preset) < 0.9) ? {IUP} * (1 + {RISE} * max(v(vctrl) - 0.85, 0) + {FALL} * max(0.85 - v(vctrl), 0)) * ((v(vctrl) > {ULO} && v(vctrl) < {UHI}) ? 1 : 0.5) : 0
bdn  vctrl vss i = (v(dn) > 0.9 && v(en) > 0.9 && v(preset) < 0.9) ? {IDN} * ((v(vctrl) > {DLO} && v(vctrl) < {DHI}) ? 1 : 0.5) : 0
bpre vdd vctrl i = v(preset) > 0.9 ? (0.4 + {STEP} * ((v(p0) > 0.9) + 2 * (v(p1) > 0.9) + 4 * (v(p2) > 0.9) + 8 * (v(p3) > 0.9) + 16 * (v(p4) > 0.9) + 32 * (v(p5) > 0.9)) + {BUMP} * (v(p5) > 0.9) - v(vctrl)) / 1k : 0
ileak vdd vctrl 1n
cf   vctrl vss 2p
.ends seltrim_cp

.subckt seltrim_v2i vctrl en ib1 ib2 ib3 ib4 vdd vss
r1 ib1 vdd 100k
r2 ib2 vdd 100k
r3 ib3 vdd 100k
r4 ib4 vdd 100k
.ends seltrim_v2i
"""


def pump(iup=25e-6, idn=27.5e-6, up=(0.3025, 1.4975), dn=(0.3525, 1.4475), rise=0.0, fall=0.0, bump=0.0, step=0.015):
    return (PUMP.replace("{IUP}", repr(iup)).replace("{IDN}", repr(idn))
            .replace("{ULO}", repr(up[0])).replace("{UHI}", repr(up[1]))
            .replace("{DLO}", repr(dn[0])).replace("{DHI}", repr(dn[1]))
            .replace("{RISE}", repr(rise)).replace("{FALL}", repr(fall))
            .replace("{STEP}", repr(step)).replace("{BUMP}", repr(bump)))


def mismatch_pct(volts, rise, fall):
    up = 1 + rise * max(volts - 0.85, 0) + fall * max(0.85 - volts, 0)
    return 200 * abs(up - 1) / (up + 1)


def test_cp_known_pump(tmp_path):
    code, figures, log = run_bench("cp.sp", pump(), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["icp_up_ua"] == pytest.approx(25.0, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(27.5, rel=1e-3)

    # the range is where both currents hold, on the ramp's 0.9 mV grid
    assert figures["comp_lo_v"] == pytest.approx(0.3530, abs=1e-3)
    assert figures["comp_hi_v"] == pytest.approx(1.4470, abs=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(200 * 2.5 / 52.5, abs=0.01)
    assert figures["mismatch_taps_pct"] == pytest.approx(200 * 2.5 / 52.5, abs=0.01)

    # Down is the larger current, so the lock pulses lower vctrl. The ideal
    # pump switches within one time step, so its charge is good to a few %.
    q = 0.5 * (figures["q_up_fc"] + figures["q_dn_fc"])
    assert figures["q_up_fc"] == pytest.approx(25e-6 * figures["up_width_ps"] * 1e-12 * 1e15, rel=0.05)
    assert figures["q_dn_fc"] == pytest.approx(27.5e-6 * figures["dn_width_ps"] * 1e-12 * 1e15, rel=0.05)
    assert figures["balance_pct"] == pytest.approx(100 * (25 - 27.5) / 26.25, abs=2)
    assert figures["q_lock_fc"] == pytest.approx(figures["balance_pct"] / 100 * q, abs=0.01)

    assert figures["cf_pf"] == pytest.approx(2.038, rel=0.01)
    assert figures["up_slope_v_per_us"] == pytest.approx(25 / 2.038, rel=0.01)
    assert figures["dn_slope_v_per_us"] == pytest.approx(27.5 / 2.038, rel=0.01)
    assert figures["leak_na"] == pytest.approx(1.0, rel=0.01)

    assert figures["tap0_v"] == pytest.approx(0.400, abs=2e-3)
    assert figures["tap32_v"] == pytest.approx(0.880, abs=2e-3)
    assert figures["tap63_v"] == pytest.approx(1.345, abs=2e-3)
    assert figures["tap_step_mv"] == pytest.approx(15.0, abs=0.05)
    assert figures["tap_step_err_lsb"] < 0.02
    assert figures["tap_monotonic"] == 1


def test_cp_swapped_currents_and_windows(tmp_path):
    code, figures, log = run_bench("cp.sp", pump(iup=27.5e-6, idn=25e-6, up=(0.3525, 1.4475),
                                                 dn=(0.3025, 1.4975)), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["icp_up_ua"] == pytest.approx(27.5, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(25.0, rel=1e-3)
    assert figures["comp_lo_v"] == pytest.approx(0.3530, abs=1e-3)
    assert figures["comp_hi_v"] == pytest.approx(1.4470, abs=1e-3)
    assert figures["balance_pct"] == pytest.approx(100 * (27.5 - 25) / 26.25, abs=2)


@pytest.mark.parametrize("rise, fall, worst, worst_taps", [
    # worst at the top of the range and of the taps
    (0.05, 0.02, 1.4470, 1.345),
    # worst at the bottom of each
    (0.02, 0.05, 0.3530, 0.400),
])
def test_cp_worst_mismatch_either_end(tmp_path, rise, fall, worst, worst_taps):
    code, figures, log = run_bench("cp.sp", pump(idn=25e-6, rise=rise, fall=fall), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["mismatch_pct"] == pytest.approx(mismatch_pct(worst, rise, fall), abs=0.02)
    assert figures["mismatch_taps_pct"] == pytest.approx(mismatch_pct(worst_taps, rise, fall), abs=0.02)


def test_cp_ladder_step_errors(tmp_path):
    # a half-step jump at tap 32 moves the line through taps 0 and 63 too
    code, figures, log = run_bench("cp.sp", pump(bump=0.0075), tmp_path)
    assert code == 0, log[-2000:]
    lsb = (63 * 0.015 + 0.0075) / 63
    assert figures["tap_step_mv"] == pytest.approx(1e3 * lsb, abs=0.05)
    assert figures["tap_step_err_lsb"] == pytest.approx(0.0225 / lsb - 1, abs=0.01)
    assert figures["tap_monotonic"] == 1

    code, figures, log = run_bench("cp.sp", pump(bump=-0.02), tmp_path / "falling")
    assert code == 0, log[-2000:]
    assert figures["tap_monotonic"] == 0


def test_cp_flat_ladder_fails(tmp_path):
    code, figures, log = run_bench("cp.sp", pump(step=0.0), tmp_path)
    assert code != 0
    assert "cp: tap 63 is not above tap 0" in log
    assert "tap_step_mv" not in figures


def test_cp_dead_down_current_fails(tmp_path):
    code, figures, log = run_bench("cp.sp", pump(idn=0.0), tmp_path)
    assert code != 0
    assert "cp: no up or no down current at vmid" in log
    assert "icp_up_ua" not in figures


# The model bench's runs: no balance pulses, the ladder at codes 0, 62 and 63
MODEL_CP = {"sweep_all": 0}


@pytest.mark.parametrize("iup, idn", [(25e-6, 27.5e-6), (27.5e-6, 25e-6)])
def test_cp_model_runs_keep_the_model_figures(tmp_path, iup, idn):
    cells = pump(iup=iup, idn=idn, bump=0.0075)
    code, figures, log = run_bench("cp.sp", cells, tmp_path, params=MODEL_CP)
    assert code == 0, log[-2000:]
    assert figures["icp_up_ua"] == pytest.approx(iup * 1e6, rel=1e-3)
    assert figures["icp_dn_ua"] == pytest.approx(idn * 1e6, rel=1e-3)
    assert figures["cf_pf"] == pytest.approx(2.038, rel=0.01)
    assert figures["leak_na"] == pytest.approx(1.0, rel=0.01)

    # tap 63 carries the jump of bit 5, so a code short of 63 shows
    assert figures["tap0_v"] == pytest.approx(0.400, abs=2e-3)
    assert figures["tap63_v"] == pytest.approx(0.400 + 63 * 0.015 + 0.0075, abs=2e-3)
    for name in ("q_up_fc", "balance_pct", "tap32_v", "tap_step_err_lsb", "idd_preset_ua"):
        assert name not in figures

    full_code, full, full_log = run_bench("cp.sp", cells, tmp_path / "full")
    assert full_code == 0, full_log[-2000:]
    for name in ("icp_up_ua", "icp_dn_ua", "comp_lo_v", "comp_hi_v", "cf_pf", "leak_na", "tap0_v", "tap63_v"):
        assert figures[name] == pytest.approx(full[name], rel=1e-3, abs=1e-4), name


def test_cp_refuses_a_garbled_sweep_setting(tmp_path):
    code, figures, log = run_bench("cp.sp", pump(), tmp_path, params={"sweep_all": 2})
    assert code != 0
    assert "cp: sweep_all must be 0 or 1" in log
    assert "icp_up_ua" not in figures


# ------------------------------------------------------------------------------
# Reference input
# ------------------------------------------------------------------------------

# Ideal delays from matched lossless lines: 150 ps (plus SHIFT at bit 4) to
# ref_inj, 100 ps to ref_clk, and BASE + STEP times the weighted code to
# ref_pfd. The code is read from the bench's own trim parameters.
REFIN = """
.subckt seltrim_refin ref t0 t1 t2 t3 t4 ref_inj ref_pfd ref_clk vdd vss
bin  a vss v = v(ref)
rsi  a si 50
tinj si vss so vss z0=50 td={(150 + SHIFT * b4) * 1p}
rli  so vss 50
binj ref_inj vss v = {INJGAIN} * v(so)
rsc  a sc 50
tclk sc vss co vss z0=50 td=100p
rlc  co vss 50
bclk ref_clk vss v = 2 * v(co)
rsp  a sp 50
tpfd sp vss po vss z0=50 td={(BASE + STEP * (W0 * b0 + W1 * b1 + W2 * b2 + W3 * b3 + W4 * b4)) * 1p}
rlp  po vss 50
bpfd ref_pfd vss v = {GAIN} * v(po)
.ends seltrim_refin

.subckt seltrim_pfd ref fb en miss up upb dn dnb inwin vdd vss
rin ref vss 1meg
.ends seltrim_pfd
"""

BINARY = (1, 2, 4, 8, 16)


def refin(base=300, step=10, weights=BINARY, shift=0, gain=2, inj_gain=2):
    text = REFIN.replace("BASE", str(base)).replace("STEP", str(step)).replace("SHIFT", str(shift))
    for bit, weight in enumerate(weights):
        text = text.replace(f"W{bit}", str(weight))
    return text.replace("{GAIN}", str(gain)).replace("{INJGAIN}", str(inj_gain))


def trim_answer(base, step, weights):
    """Mean step, largest step and largest departure from the mean (ps) of the ideal stand-in."""
    delay = [base + step * sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(32)]
    steps = [delay[k + 1] - delay[k] for k in range(31)]
    mean = (delay[31] - delay[0]) / 31
    return mean, max(steps), max(abs(s - mean) for s in steps), int(min(steps) > 0)


def test_refin_known_delays(tmp_path):
    code, figures, log = run_bench("refin.sp", refin(), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["trim_step_ps"] == pytest.approx(10.0, abs=0.05)
    assert figures["trim_range_ps"] == pytest.approx(310.0, abs=1.0)
    assert figures["trim_step_max_ps"] == pytest.approx(10.0, abs=0.5)
    assert figures["trim_step_error_ps"] < 0.5
    assert figures["inj_delay_ps"] == pytest.approx(150.0, abs=1.0)
    assert figures["inj_shift_ps"] < 0.5
    assert figures["clk_delay_ps"] == pytest.approx(100.0, abs=1.0)
    assert figures["pfd_delay0_ps"] == pytest.approx(300.0, abs=1.0)
    assert figures["pfd_delay16_ps"] == pytest.approx(460.0, abs=1.0)
    assert figures["pfd_delay31_ps"] == pytest.approx(610.0, abs=1.0)

    # positive: ref_pfd later than ref_inj
    assert figures["offset_code16_ps"] == pytest.approx(310.0, abs=1.0)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("weights", [(1, 2, 4, 8, 17), (1, 2.6, 4, 8, 16)])
def test_refin_step_error_late_and_early(tmp_path, weights):
    # a heavy MSB puts the worst step at 15 to 16, a heavy bit 1 at 1 to 2
    code, figures, log = run_bench("refin.sp", refin(weights=weights), tmp_path)
    assert code == 0, log[-2000:]
    mean, largest, error, monotonic = trim_answer(300, 10, weights)
    assert figures["trim_step_ps"] == pytest.approx(mean, abs=0.05)
    assert figures["trim_step_max_ps"] == pytest.approx(largest, abs=0.5)
    assert figures["trim_step_error_ps"] == pytest.approx(error, abs=0.5)
    assert figures["monotonic"] == monotonic == 1


def test_refin_light_msb_is_not_monotonic(tmp_path):
    code, figures, log = run_bench("refin.sp", refin(weights=(1, 2, 4, 8, 14)), tmp_path)
    assert code == 0, log[-2000:]
    mean, largest, error, monotonic = trim_answer(300, 10, (1, 2, 4, 8, 14))
    assert figures["trim_step_error_ps"] == pytest.approx(error, abs=0.5)
    assert figures["monotonic"] == monotonic == 0


def test_refin_falling_trim_is_negative(tmp_path):
    code, figures, log = run_bench("refin.sp", refin(base=400, step=-10), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["trim_step_ps"] == pytest.approx(-10.0, abs=0.05)
    assert figures["offset_code16_ps"] == pytest.approx(400 - 160 - 150, abs=1.0)
    assert figures["monotonic"] == 0


def test_refin_injection_moving_with_code(tmp_path):
    code, figures, log = run_bench("refin.sp", refin(shift=3), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["inj_shift_ps"] == pytest.approx(3.0, abs=0.5)
    assert figures["inj_delay_ps"] == pytest.approx(153.0, abs=1.0)
    assert figures["offset_code16_ps"] == pytest.approx(307.0, abs=1.0)


@pytest.mark.parametrize("gains, message", [((0, 2), "refin: no ref_pfd edge at code 0"),
                                            ((2, 0), "refin: no ref_inj edge at code 0")])
def test_refin_missing_edge_fails(tmp_path, gains, message):
    code, figures, log = run_bench("refin.sp", refin(gain=gains[0], inj_gain=gains[1]), tmp_path)
    assert code != 0
    assert message in log
    assert "trim_step_ps" not in figures


@pytest.mark.parametrize("step", [10, -10])
def test_refin_model_codes_keep_the_step_and_offset(tmp_path, step):
    # a heavy MSB, so a mean step taken from codes other than 0 and 31 would show
    weights = (1, 2, 4, 8, 17)
    code, figures, log = run_bench("refin.sp", refin(base=400, step=step, weights=weights), tmp_path,
                                   params={"sweep_all": 0})
    assert code == 0, log[-2000:]
    mean, _, _, _ = trim_answer(400, step, weights)
    assert figures["trim_step_ps"] == pytest.approx(mean, abs=0.05)
    assert figures["offset_code16_ps"] == pytest.approx(400 + 17 * step - 150, abs=1.0)
    assert figures["clk_delay_ps"] == pytest.approx(100.0, abs=1.0)
    for name in ("trim_step_error_ps", "trim_step_max_ps", "monotonic", "inj_shift_ps"):
        assert name not in figures


def test_refin_refuses_a_garbled_sweep_setting(tmp_path):
    code, figures, log = run_bench("refin.sp", refin(), tmp_path, params={"sweep_all": 0.5})
    assert code != 0
    assert "refin: sweep_all must be 0 or 1" in log
    assert "trim_step_ps" not in figures


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

# Continuous logic on the inputs' own ramps (min for AND, max for OR), so the
# outputs cross at exactly the times the inputs set. Both outputs clear RESET
# after the later edge. The window flag falls, and stays down, once one edge
# leads the other by more than LATE (feedback late) or EARLY (feedback early).
# Miss and en low clear the outputs.
DETECTOR = """
.subckt seltrim_pfd ref fb en miss up upb dn dnb inwin vdd vss
bboth a vss v = min(v(ref), v(fb))
rsb  a sb 50
tclr sb vss cb vss z0=50 td={RESET}p
rlb  cb vss 50
brl  b vss v = v(ref)
rsr  b sr 50
tref sr vss cr vss z0=50 td={LATE}p
rlr  cr vss 50
bfl  c vss v = v(fb)
rsf  c sf 50
tfb  sf vss cf vss z0=50 td={EARLY}p
rlf  cf vss 50

* latches: miss seen, an edge outside the window
bml  vss ml i = (v(miss) > 0.9 && v(ml) < 1.8) ? 1m : 0
cml  ml vss 1f
bwl  vss wl i = ((min(2 * v(cr), 1.8 - v(fb)) > 0.9 || min(2 * v(cf), 1.8 - v(ref)) > 0.9) && v(wl) < 1.8) ? 1m : 0
cwl  wl vss 1f

bclr clr vss v = max(2 * v(cb), max(v(ml), 1.8 - v(en)))
bup  up  vss v = min(v(ref), 1.8 - v(clr))
bupb upb vss v = 1.8 - v(up)
bdn  dn  vss v = min(v(fb), 1.8 - v(clr))
bdnb dnb vss v = 1.8 - v(dn)
bwin inwin vss v = (v(en) > 0.9 && v(wl) < 0.9) ? 1.8 : 0
.ends seltrim_pfd
"""


def detector(reset=200, late=120, early=80):
    return (DETECTOR.replace("{RESET}", str(reset)).replace("{LATE}", str(late))
            .replace("{EARLY}", str(early)))


def test_pfd_known_detector(tmp_path):
    code, figures, log = run_bench("pfd.sp", detector(), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["reset_ps"] == pytest.approx(200.0, abs=0.5)
    assert figures["net0_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["gain"] == pytest.approx(1.0, abs=0.01)
    assert figures["gain_5ps"] == pytest.approx(1.0, abs=0.05)

    # Feedback late: up leads, window 120 ps. Feedback early: 80 ps. The
    # stand-in's window latch is sampled at the bench's 5 ps steps, so an
    # error within about 7 ps of its edge can land on either side.
    assert figures["window_late_ps"] == pytest.approx(120.0, abs=8.0)
    assert figures["window_early_ps"] == pytest.approx(80.0, abs=8.0)
    assert figures["window_ps"] == figures["window_early_ps"]
    assert figures["en_off_ok"] == 1
    assert figures["miss_ok"] == 1


def test_pfd_swapped_window(tmp_path):
    code, figures, log = run_bench("pfd.sp", detector(late=80, early=120), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["window_late_ps"] == pytest.approx(80.0, abs=8.0)
    assert figures["window_early_ps"] == pytest.approx(120.0, abs=8.0)
    assert figures["window_ps"] == figures["window_late_ps"]


def test_pfd_wide_window_fails(tmp_path):
    code, figures, log = run_bench("pfd.sp", detector(late=400, early=400), tmp_path)
    assert code != 0
    assert "pfd: the lock window reaches past 300 ps" in log
    assert "window_ps" not in figures


@pytest.mark.parametrize("late, early", [(120, 80), (80, 120)])
def test_pfd_model_runs_keep_the_reset_and_window(tmp_path, late, early):
    code, figures, log = run_bench("pfd.sp", detector(late=late, early=early), tmp_path,
                                   params={"sweep_all": 0})
    assert code == 0, log[-2000:]
    assert figures["reset_ps"] == pytest.approx(200.0, abs=0.5)
    assert figures["window_late_ps"] == pytest.approx(late, abs=8.0)
    assert figures["window_early_ps"] == pytest.approx(early, abs=8.0)
    assert figures["window_ps"] == min(figures["window_late_ps"], figures["window_early_ps"])
    for name in ("gain", "gain_5ps", "en_off_ok", "miss_ok", "skew_ps"):
        assert name not in figures

    full_code, full, full_log = run_bench("pfd.sp", detector(late=late, early=early), tmp_path / "full")
    assert full_code == 0, full_log[-2000:]
    for name in ("reset_ps", "window_late_ps", "window_early_ps", "window_ps"):
        assert figures[name] == pytest.approx(full[name], abs=0.01), name


def test_pfd_model_runs_refuse_a_wide_window(tmp_path):
    code, figures, log = run_bench("pfd.sp", detector(late=400, early=400), tmp_path, params={"sweep_all": 0})
    assert code != 0
    assert "pfd: the lock window reaches past 300 ps" in log
    assert "window_ps" not in figures


# ------------------------------------------------------------------------------
# Oscillator points
# ------------------------------------------------------------------------------

# A sine at f = (200 + 400 vctrl) MHz / (1 + 0.2 band) on every tap, with
# vctrl passed through the V-to-I's first output. The V-to-I off stops it,
# or the ramps would run at the sine's time step.
# The pump is the ideal one above, so the range is 0.3525 to 1.4475 V on
# the ramp's 0.9 mV grid.
RING = """
.subckt seltrim_v2i vctrl en ib1 ib2 ib3 ib4 vdd vss
bout ib1 vss v = v(en) > 0.9 ? v(vctrl) : 0
r2 ib2 vss 1k
r3 ib3 vss 1k
r4 ib4 vss 1k
.ends seltrim_v2i

.subckt seltrim_array ref sel hold b0 b1 b2 ib1 ib2 ib3 ib4 o1 o2 o3 o4 vdd vss
bf  f vss v = v(ib1) > 0.01 ? (200e6 + 400e6 * v(ib1)) / (1 + 0.2 * ((v(b0) > 0.9) + 2 * (v(b1) > 0.9) + 4 * (v(b2) > 0.9))) : 0
bo1 o1 vss v = 0.9 * (1 + sin(6.283185307179586 * v(f) * time))
bo2 o2 vss v = v(o1)
bo3 o3 vss v = v(o1)
bo4 o4 vss v = v(o1)
rm1 m1 vss 1k
ra1 a1 vss 1k
rc1 oc1 vss 1k
rm2 m2 vss 1k
ra2 a2 vss 1k
rc2 oc2 vss 1k
rm3 m3 vss 1k
ra3 a3 vss 1k
rc3 oc3 vss 1k
rm4 m4 vss 1k
ra4 a4 vss 1k
rc4 oc4 vss 1k
.ends seltrim_array

.subckt seltrim_outbuf in out vdd vss
bout out vss v = v(in)
.ends seltrim_outbuf
"""


def ring_mhz(vctrl, band):
    return (200 + 400 * vctrl) / (1 + 0.2 * band)


# A range that the ideal pump would not give, so an echo of its own is caught
RANGE = {"comp_lo": 0.4125, "comp_hi": 1.3875}


def test_osc_points_known_ring(tmp_path):
    code, figures, log = run_bench("osc_points.sp", RING, tmp_path, params=RANGE)
    assert code == 0, log[-2000:]
    assert figures["comp_lo_v"] == pytest.approx(0.4125, abs=1e-6)
    assert figures["comp_hi_v"] == pytest.approx(1.3875, abs=1e-6)
    assert figures["vmid_v"] == pytest.approx(0.9, abs=1e-6)
    for band in range(8):
        assert figures[f"f{band}_mhz"] == pytest.approx(ring_mhz(0.9, band), rel=1e-3)

    # shape band 3 from comp_lo_v to comp_hi_v, rising with vctrl
    assert figures["shape_band"] == 3
    for k in range(5):
        volts = 0.4125 + k * 0.24375
        assert figures[f"v{k}_v"] == pytest.approx(volts, abs=1e-6)
        assert figures[f"fs{k}_mhz"] == pytest.approx(ring_mhz(volts, 3), rel=1e-3)
    assert figures["temp_used_c"] == 25
    assert figures["vsup_v"] == 1.8


def test_osc_points_overrides(tmp_path):
    code, figures, log = run_bench("osc_points.sp", RING, tmp_path,
                                   params=dict(RANGE, vsup=1.7, temp_c=60, shape_band=5))
    assert code == 0, log[-2000:]
    assert figures["temp_used_c"] == pytest.approx(60)
    assert figures["vsup_v"] == pytest.approx(1.7)
    assert figures["shape_band"] == 5
    assert figures["fs0_mhz"] == pytest.approx(ring_mhz(0.4125, 5), rel=1e-3)
    assert figures["fs2_mhz"] == pytest.approx(figures["f5_mhz"], rel=1e-9)


@pytest.mark.parametrize("params", [{}, {"comp_lo": 0.4125}, {"comp_lo": 1.3875, "comp_hi": 0.4125},
                                    {"comp_lo": 0.4125, "comp_hi": 1.9}],
                         ids=["none", "low_end_only", "swapped", "above_supply"])
@pytest.mark.parametrize("deck, first", [("osc_points", "f0_mhz"), ("osc", "f_low_mhz")])
def test_rings_refuse_a_missing_range(tmp_path, deck, first, params):
    code, figures, log = run_bench(f"{deck}.sp", RING, tmp_path, params=params)
    assert code != 0
    assert f"{deck}: comp_lo and comp_hi must give the compliance range" in log
    assert first not in figures
    assert "No. of Data Rows" not in log


def test_compliance_known_pump(tmp_path):
    code, figures, log = run_bench("compliance.sp", pump(), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["comp_lo_v"] == pytest.approx(0.3525, abs=2e-3)
    assert figures["comp_hi_v"] == pytest.approx(1.4475, abs=2e-3)
    assert figures["temp_used_c"] == 25
    assert figures["vsup_v"] == 1.8
    assert log.count("No. of Data Rows") == 2


@pytest.mark.parametrize("up, down", [((0.40, 1.50), (0.30, 1.40)), ((0.30, 1.40), (0.40, 1.50))],
                         ids=["up_low_down_high", "down_low_up_high"])
def test_compliance_inner_end_of_each_current(tmp_path, up, down):
    code, figures, log = run_bench("compliance.sp", pump(up=up, dn=down), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["comp_lo_v"] == pytest.approx(0.40, abs=2e-3)
    assert figures["comp_hi_v"] == pytest.approx(1.40, abs=2e-3)


def test_compliance_overrides(tmp_path):
    code, figures, log = run_bench("compliance.sp", pump(), tmp_path, params={"vsup": 1.7, "temp_c": 60})
    assert code == 0, log[-2000:]
    assert figures["temp_used_c"] == pytest.approx(60)
    assert figures["vsup_v"] == pytest.approx(1.7)
    assert figures["comp_lo_v"] == pytest.approx(0.3525, abs=2e-3)
    assert figures["comp_hi_v"] == pytest.approx(1.4475, abs=2e-3)


def test_compliance_dead_pump_fails(tmp_path):
    code, figures, log = run_bench("compliance.sp", pump(iup=0.0), tmp_path)
    assert code != 0
    assert "compliance: no pump current at vnom" in log
    assert "comp_lo_v" not in figures


def test_compliance_range_between_samples(tmp_path):
    # The up current leaves 10 % at 0.85 V + 0.1 / slope, less the share of
    # Cf, the leak and the 38 fF wire (36.4 nA in 25 uA). Each second run
    # moves both ends out by half of the ramp's 1.8 mV step, which an end
    # taken on a sample would show as 0 or 1.8 mV.
    share = 1 - 36.4e-9 / 25e-6
    ends = []
    for shift in (0.0, 0.9e-3):
        rise = 0.1 * share / (0.2 + shift)
        fall = 0.1 * share / (0.25 + shift)
        code, figures, log = run_bench("compliance.sp", pump(rise=rise, fall=fall), tmp_path / f"run{len(ends)}")
        assert code == 0, log[-2000:]
        assert figures["comp_lo_v"] == pytest.approx(0.85 - 0.25 - shift, abs=6e-4)
        assert figures["comp_hi_v"] == pytest.approx(0.85 + 0.2 + shift, abs=6e-4)
        ends.append((figures["comp_lo_v"], figures["comp_hi_v"]))
    assert ends[0][0] - ends[1][0] == pytest.approx(0.9e-3, abs=2e-4)
    assert ends[1][1] - ends[0][1] == pytest.approx(0.9e-3, abs=2e-4)


def test_osc_known_ring(tmp_path):
    code, figures, log = run_bench("osc.sp", RING, tmp_path, params=RANGE)
    assert code == 0, log[-2000:]
    lo, hi = figures["comp_lo_v"], figures["comp_hi_v"]
    assert lo == pytest.approx(0.4125, abs=1e-6)
    assert hi == pytest.approx(1.3875, abs=1e-6)
    assert figures["f_low_mhz"] == pytest.approx(ring_mhz(lo, 7), rel=1e-3)
    assert figures["f_high_mhz"] == pytest.approx(ring_mhz(hi, 0), rel=1e-3)
    assert figures["temp_used_c"] == 25
    assert figures["vsup_v"] == 1.8

    # worst overlap of consecutive bands, top of the slower over bottom of the faster
    overlaps = [ring_mhz(hi, band + 1) / ring_mhz(lo, band) - 1 for band in range(7)]
    assert figures["overlap_pct"] == pytest.approx(100 * min(overlaps), abs=0.2)
    points = (tmp_path / "osc_points.txt").read_text().split("\n")
    assert points[0] == "band vctrl_v f_mhz"
    assert len([line for line in points[1:] if line.strip()]) == 24

    # no ramps, and every point inside its expected window in one run
    assert log.count("No. of Data Rows") == 24


def test_osc_slow_ring_repeats_band_0_top(tmp_path):
    # At half speed band 0's top (2.65 ns) lies past its window, so that run
    # is repeated once, sized from its rises, and the later bands follow.
    slow = RING.replace("(200e6 + 400e6 * v(ib1))", "(100e6 + 200e6 * v(ib1))")
    code, figures, log = run_bench("osc.sp", slow, tmp_path, params=RANGE)
    assert code == 0, log[-2000:]
    lo, hi = figures["comp_lo_v"], figures["comp_hi_v"]
    assert figures["f_low_mhz"] == pytest.approx(ring_mhz(lo, 7) / 2, rel=1e-3)
    assert figures["f_high_mhz"] == pytest.approx(ring_mhz(hi, 0) / 2, rel=1e-3)
    assert log.count("No. of Data Rows") == 24 + 1


def test_osc_refuses_a_band_that_stops(tmp_path):
    # bands 5 and 7 (b0 and b2 set) stand still, so band 5's top never gives a period
    stopped = RING.replace("bf  f vss v = v(ib1) > 0.01 ?",
                           "bf  f vss v = v(ib1) > 0.01 && !(v(b0) > 0.9 && v(b2) > 0.9) ?")
    assert stopped != RING
    code, figures, log = run_bench("osc.sp", stopped, tmp_path, params=RANGE)
    assert code != 0
    assert "osc: band 5 at" in log and "gave no clean period in three runs" in log
    assert "f_low_mhz" not in figures and "overlap_pct" not in figures
    points = (tmp_path / "osc_points.txt").read_text().split("\n")
    assert len([line for line in points[1:] if line.strip()]) == 15


# ------------------------------------------------------------------------------
# Oscillator bench script
# ------------------------------------------------------------------------------

def osc_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "commands" / "band_range.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def osc_corner(monkeypatch, tmp_path, vdd="1.71", temp="125"):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", vdd), ("SIGNOFF_TEMP", temp)):
        monkeypatch.setenv(name, str(value))


class FakeDecks:
    """Records the decks that band_range.py runs and answers with known figures."""

    def __init__(self, pump=None, rings=None, fail=()):
        self.calls, self.fail = [], fail
        self.pump = pump or dict(comp_lo_v=0.21, comp_hi_v=1.63, vsup_v=1.71, temp_used_c=125.0)
        self.rings = rings or {}

    def __call__(self, deck, folder, params=None, expect=(), may_fail=()):
        self.calls.append((Path(deck).name, Path(folder), dict(params or {})))
        if Path(deck).name in self.fail:
            raise RuntimeError("unexpected deck")
        if Path(deck).name == "compliance.sp":
            return dict(self.pump)
        found = dict(comp_lo_v=params["comp_lo"], comp_hi_v=params["comp_hi"], f_low_mhz=251.5,
                     f_high_mhz=612.25, overlap_pct=13.75, vsup_v=1.71, temp_used_c=125.0)
        found.update(self.rings)
        return found


def test_osc_bench_runs_the_pump_then_the_rings(monkeypatch, tmp_path):
    osc = osc_bench()
    osc_corner(monkeypatch, tmp_path)
    fake = FakeDecks()
    monkeypatch.setattr(osc, "simulate", fake)
    figures = osc.run()
    run = (tmp_path / "run").resolve()
    assert fake.calls == [("compliance.sp", run / "compliance", {"vsup": 1.71, "temp_c": 125.0}),
                          ("osc.sp", run, {"comp_lo": 0.21, "comp_hi": 1.63})]
    assert figures == dict(comp_lo_v=0.21, comp_hi_v=1.63, f_low_mhz=251.5, f_high_mhz=612.25,
                           overlap_pct=13.75, temp_used_c=125.0, vsup_v=1.71)


def test_osc_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    osc = osc_bench()
    osc_corner(monkeypatch, tmp_path)
    monkeypatch.setattr(osc, "simulate", FakeDecks())
    monkeypatch.setattr(osc.sys, "argv", ["band_range.py"])
    assert osc.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["comp_lo_v = 0.21", "comp_hi_v = 1.63", "f_low_mhz = 251.5", "f_high_mhz = 612.25",
                     "overlap_pct = 13.75", "temp_used_c = 125", "vsup_v = 1.71"]


@pytest.mark.parametrize("pump, message", [
    ({"comp_lo_v": 0.21, "vsup_v": 1.71, "temp_used_c": 125.0}, "compliance deck printed no comp_hi_v"),
    (dict(comp_lo_v=1.63, comp_hi_v=0.21, vsup_v=1.71, temp_used_c=125.0), "does not lie inside"),
    (dict(comp_lo_v=0.21, comp_hi_v=1.75, vsup_v=1.71, temp_used_c=125.0), "does not lie inside"),
    (dict(comp_lo_v=-0.1, comp_hi_v=1.63, vsup_v=1.71, temp_used_c=125.0), "does not lie inside"),
    (dict(comp_lo_v=0.21, comp_hi_v=1.63, vsup_v=1.8, temp_used_c=125.0), "compliance deck ran at 1.8 V"),
    (dict(comp_lo_v=0.21, comp_hi_v=1.63, vsup_v=1.71, temp_used_c=25.0), "compliance deck ran at 1.71 V, 25"),
], ids=["no_high_end", "swapped", "above_supply", "negative", "other_supply", "other_temperature"])
def test_osc_bench_refuses_a_bad_range(monkeypatch, tmp_path, pump, message):
    osc = osc_bench()
    osc_corner(monkeypatch, tmp_path)
    fake = FakeDecks(pump=pump, fail=("osc.sp",))
    monkeypatch.setattr(osc, "simulate", fake)
    with pytest.raises(osc.BenchError, match=message):
        osc.run()
    assert [deck for deck, _, _ in fake.calls] == ["compliance.sp"]


@pytest.mark.parametrize("rings, message", [
    ({"temp_used_c": -40.0}, "ring deck ran at 1.71 V, -40"),
    ({"vsup_v": 1.89}, "ring deck ran at 1.89 V"),
    ({"comp_hi_v": 1.5}, "ring deck used comp_hi_v = 1.5 instead of 1.63"),
], ids=["other_temperature", "other_supply", "other_range"])
def test_osc_bench_refuses_rings_of_another_end(monkeypatch, tmp_path, rings, message):
    osc = osc_bench()
    osc_corner(monkeypatch, tmp_path)
    monkeypatch.setattr(osc, "simulate", FakeDecks(rings=rings))
    with pytest.raises(osc.BenchError, match=message):
        osc.run()


def test_osc_bench_needs_its_corner(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run(["python3", str(ROOT / "benches" / "commands" / "band_range.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP not set" in done.stderr
    assert done.stdout == ""


def test_osc_bench_refuses_a_garbled_supply(monkeypatch, tmp_path):
    osc = osc_bench()
    osc_corner(monkeypatch, tmp_path, vdd="1.8V")
    monkeypatch.setattr(osc, "simulate", FakeDecks(fail=("compliance.sp", "osc.sp")))
    with pytest.raises(osc.BenchError, match="SIGNOFF_VDD or SIGNOFF_TEMP is not a number"):
        osc.run()


def test_osc_bench_sets_the_ring_range(monkeypatch, tmp_path):
    # the real deck, prepared as band_range.py prepares it, carries the range exactly
    osc = osc_bench()
    osc_corner(monkeypatch, tmp_path)
    import deck_runner as decks
    deck = decks.prepare(osc.RING_DECK, tmp_path / "run", {"comp_lo": 0.201303, "comp_hi": 1.66383})
    lines = deck.read_text().splitlines()
    assert ".param comp_lo = 0.201303" in lines
    assert ".param comp_hi = 1.66383" in lines
    assert not [line for line in lines if "seltrim_cp" in line]
