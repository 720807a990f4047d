# ------------------------------------------------------------------------------
# test_loop_bench.py
# Logic image, bench preload and loop bench helpers
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "commands"), str(ROOT / "benches" / "cosim")]

import build as cosim  # noqa: E402
import closed_loop as bench  # noqa: E402
from deck_runner import figures  # noqa: E402
from model.params import example  # noqa: E402

TREF = 1 / 75e6
FIRST_RISE = 5e-9


def start(**changes):
    base = dict(ratio=8, band=1, tap=30, trim=21,
                table=[(5, 28, True), (4, 36, True), (2, 27, True), (1, 25, True), (1, 30, True)],
                band_counts=[309, 248, 206, 176, 153, 136, 121, 110], shape=(106, 176, 244))
    base.update(changes)
    return cosim.Start(**base)


# ------------------------------------------------------------------------------
# Preload
# ------------------------------------------------------------------------------

def test_preload_lines_known_values():
    lines = cosim.preload_lines(start())
    assert "logic_block.sequencer.k_down_q = 8'd80;" in lines                # 32 * 176 // 70
    assert "logic_block.sequencer.k_up_q = 8'd80;" in lines                  # 31 * 176 // 68
    assert "logic_block.sequencer.entry_q[0] = 8'd156;" in lines             # accepted, tap 28
    assert "logic_block.sequencer.entry_q[4] = 8'd222;" in lines             # accepted, confirmed, tap 30
    assert "logic_block.sequencer.tap_q = 6'd30;" in lines
    assert "logic_block.trim_search.code_q = 5'd21;" in lines
    assert "logic_block.reset_ref_sync.sync_q = 1'd0;" in lines
    assert "logic_block.sequencer.state_q = logic_block.sequencer.START_SETTLE;" in lines


@pytest.mark.parametrize("changes, message", [
    (dict(tap=64), "tap must be"),
    (dict(band=True), "band must be"),
    (dict(trim=32), "trim must be"),
    (dict(tap=31), "differ from the table"),
    (dict(shape=(106, 170, 244)), "differs from band 3"),
    (dict(shape=(180, 176, 244)), "do not rise"),
    (dict(band_counts=[309] * 7), "8 band counts"),
])
def test_start_refuses(changes, message):
    with pytest.raises(cosim.BuildError, match=message):
        start(**changes)


def test_register_writes_in_order():
    lines = cosim.write_lines([(100e-9, 1, 3), (40e-9, 3, 16)])
    assert lines[1] == "    #40000 reg_address = 3'd3;"
    assert "    #46667 reg_address = 3'd1;" in lines
    with pytest.raises(cosim.BuildError, match="not after"):
        cosim.write_lines([(10e-9, 1, 3), (15e-9, 1, 4)])
    with pytest.raises(cosim.BuildError, match="register data"):
        cosim.write_lines([(10e-9, 1, 256)])


# ------------------------------------------------------------------------------
# Image in d_cosim
# ------------------------------------------------------------------------------

DECK = """logic release in d_cosim
.model logic_model d_cosim simulation="ivlng" sim_args=["seltrim_cosim.vvp"] delay=10p
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
vref ref 0 pulse(0 1.8 {first} 50p 50p {half} {period})
vlow low 0 0
asense [ref low low low low low low low] [d_ref d_div d3 d2 d1 d0 d_late d_inwin] sense
alogic [d_ref d_div d3 d2 d1 d0 d_late d_inwin]
+ [b2 b1 b0 n2 n1 n0 inj cp preset p5 p4 p3 p2 p1 p0 bias t4 t3 t2 t1 t0 locked lor fail] logic_model
adrive [inj cp preset bias p5 p0 t4 t0] [a_inj a_cp a_preset a_bias a_p5 a_p0 a_t4 a_t0] drive
rinj a_inj 0 1k
rcp a_cp 0 1k
rpreset a_preset 0 1k
rbias a_bias 0 1k
rp5 a_p5 0 1k
rp0 a_p0 0 1k
rt4 a_t4 0 1k
rt0 a_t0 0 1k
.control
tran 10p 50n
meas tran inj_rise when v(a_inj)=0.9 rise=1
meas tran cp_rise when v(a_cp)=0.9 rise=1
meas tran preset_fall when v(a_preset)=0.9 fall=1
meas tran bias_end find v(a_bias) at=49n
meas tran p5_end find v(a_p5) at=49n
meas tran p0_end find v(a_p0) at=49n
meas tran t4_end find v(a_t4) at=49n
meas tran t0_end find v(a_t0) at=49n
.endc
.end
"""


@pytest.fixture(scope="module")
def released(tmp_path_factory):
    if not shutil.which("ngspice") or not shutil.which("iverilog"):
        pytest.fail("ngspice and iverilog are needed for the d_cosim test")
    folder = tmp_path_factory.mktemp("cosim")
    cosim.build(folder, start(tap=30, trim=21))
    deck = DECK.replace("{first}", repr(FIRST_RISE)).replace("{half}", repr(TREF / 2 - 50e-12)) \
               .replace("{period}", repr(TREF))
    (folder / "release.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "release.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return figures(result.stdout)


def test_release_edges(released):
    # inj_en on the first falling edge, cp_en and preset one cycle later
    first_fall = FIRST_RISE + TREF / 2
    assert released["inj_rise"] == pytest.approx(first_fall, abs=0.2e-9)
    assert released["cp_rise"] == pytest.approx(first_fall + TREF, abs=0.2e-9)
    assert released["preset_fall"] == pytest.approx(first_fall + TREF, abs=0.2e-9)


def test_release_keeps_band_tap_and_trim(released):
    # tap 30 = 0b011110, trim 21 = 0b10101
    assert released["bias_end"] == pytest.approx(1.8, abs=0.01)
    assert released["p5_end"] == pytest.approx(0.0, abs=0.01)
    assert released["p0_end"] == pytest.approx(0.0, abs=0.01)
    assert released["t4_end"] == pytest.approx(1.8, abs=0.01)
    assert released["t0_end"] == pytest.approx(1.8, abs=0.01)


def test_build_fails_clearly_on_bad_source(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module seltrim_cosim (input logic a; endmodule\n")
    monkeypatch.setattr(cosim, "WRAPPER", broken)
    with pytest.raises(cosim.BuildError, match="iverilog failed"):
        cosim.build(tmp_path / "run")
    monkeypatch.setattr(cosim, "WRAPPER", tmp_path / "missing.sv")
    with pytest.raises(cosim.BuildError, match="no wrapper"):
        cosim.build(tmp_path / "run")


# ------------------------------------------------------------------------------
# Bench helpers
# ------------------------------------------------------------------------------

def test_logic_start_from_the_model():
    params = example("tt")
    chosen = bench.logic_start(params)
    assert (chosen.band, chosen.tap) == chosen.table[4][:2]
    assert chosen.trim == 16 + round(params.trim_offset_ps / params.trim_step_ps)
    with pytest.raises(bench.BenchError, match="no band"):
        bench.logic_start(replace(params, band_f_mid=[200e6 - 10e6 * b for b in range(8)]))


def test_ring_start_half_a_period_after_zero():
    params = example("tt")
    chosen = bench.logic_start(params)
    period = 1 / params.frequency(chosen.band, params.tap_voltage(chosen.tap))
    assert bench.ring_start(params, chosen.band, chosen.tap, tedge=16e-9) == pytest.approx(period / 2 - 16e-9)


def test_check_ladder(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt seltrim_cp up upb dn dnb en preset p0 p1 p2 p3 p4\n+ p5 vctrl vdd vss\n.ends\n")
    bench.check_ladder(netlist)
    netlist.write_text(".subckt seltrim_cp up upb dn dnb en preset p0 p1 p2 vctrl vdd vss\n.ends\n")
    with pytest.raises(bench.BenchError, match="lacks ladder bits"):
        bench.check_ladder(netlist)
    netlist.write_text(".subckt seltrim_pfd a b\n.ends\n")
    with pytest.raises(bench.BenchError, match="no seltrim_cp"):
        bench.check_ladder(netlist)


RATIO_DECK = DECK.replace("adrive [inj cp preset bias p5 p0 t4 t0] [a_inj a_cp a_preset a_bias a_p5 a_p0 a_t4 a_t0] drive",
                          "adrive [inj cp preset bias n2 n0 t4 t0] [a_inj a_cp a_preset a_bias a_p5 a_p0 a_t4 a_t0] drive") \
                 .replace("meas tran inj_rise when v(a_inj)=0.9 rise=1", "meas tran inj_fall when v(a_inj)=0.9 fall=1") \
                 .replace("meas tran cp_rise when v(a_cp)=0.9 rise=1", "meas tran n2_fall when v(a_p5)=0.9 fall=1") \
                 .replace("meas tran preset_fall when v(a_preset)=0.9 fall=1",
                          "meas tran preset_rise when v(a_preset)=0.9 rise=1") \
                 .replace("tran 10p 50n", "tran 10p 80n").replace("at=49n", "at=79n")


def test_ratio_write_from_lock(tmp_path):
    # A RATIO write of 3 in lock is taken at a rising edge, and the sequencer
    # answers at the falling edge of the same cycle: enables off, N - 1 = 3
    # and preset on.
    write_at = FIRST_RISE + 2.5 * TREF
    cosim.build(tmp_path, start(), writes=[(write_at, 1, 3)], locked=True)
    deck = RATIO_DECK.replace("{first}", repr(FIRST_RISE)).replace("{half}", repr(TREF / 2 - 50e-12)) \
                     .replace("{period}", repr(TREF))
    (tmp_path / "ratio.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = figures(result.stdout)
    taken = FIRST_RISE + 3 * TREF
    for name in ("inj_fall", "n2_fall", "preset_rise"):
        assert found[name] == pytest.approx(taken + 0.5 * TREF, abs=0.2e-9), name
    assert found["p0_end"] == pytest.approx(1.8, abs=0.01)


def test_preload_wait_and_lock():
    assert "logic_block.sequencer.timer_q = 6'd2;" in cosim.preload_lines(start(), wait=2)
    locked = cosim.preload_lines(start(), locked=True)
    assert "logic_block.sequencer.state_q = logic_block.sequencer.LOCKED;" in locked
    assert "logic_block.sequencer.inj_en_q = 1'd1;" in locked and "logic_block.sequencer.preset_q = 1'd0;" in locked
    assert not any("timer" in line for line in locked)


def test_run_ends_after_the_last_compared_edge():
    sys.path.insert(0, str(ROOT / "benches" / "post"))
    import lock_figures
    assert bench.STEP_COMPARED == lock_figures.STEP_CYCLES
    last = bench.STEP_CYCLE + bench.STEP_COMPARED - 1
    assert last + 0.25 < bench.CYCLES < last + 0.75


def test_ratio_schedule_ends_just_after_its_last_window():
    import ratio_change as ratio
    (first, second), windows, cycles = ratio.schedule(TREF, tedge=30e-9)
    assert first == pytest.approx(30e-9 + 2.5 * TREF) and second == pytest.approx(first + 11 * TREF)
    assert windows == [pytest.approx((first, first + 10.5 * TREF)), pytest.approx((second, second + 10.5 * TREF))]
    end = 30e-9 + cycles * TREF
    assert windows[-1][1] + 0.2 * TREF < end < windows[-1][1] + 0.5 * TREF
    assert cycles == pytest.approx(24.25)
