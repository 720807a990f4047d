# ------------------------------------------------------------------------------
# test_outbuf_bench.py
# Output buffer bench on stand-in buffers
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_block_benches import run_bench  # noqa: E402

MEASURE = re.compile(r"^(d[rf]\d+)\s*=\s*([-+]?\d\S*)", re.MULTILINE)

# Stand-in buffer: a comparator at THRESHOLD into 1 kohm and the bench's 100 fF,
# with CIN on its input and a fixed supply current. The source ramps are 1.8 V
# in 520 ps rising and 580 ps falling, so a threshold 0.3 V above mid swing
# adds 86.7 ps to the rising delay and takes 96.7 ps off the falling one. The
# RC adds ln 2 x 100 ps to both, and settles within each half period.
BUFFER = """
.subckt seltrim_outbuf in out vdd vss
.param thr = {THRESHOLD}
cin  in  vss {CIN}
bcmp cmp vss v = 0.9 * (1 + tanh((v(in) - thr) / 0.005))
rout cmp out 1k
bsup vdd vss i = {SUPPLY}
.ends seltrim_outbuf
"""

RC_PS = np.log(2) * 100.0


def stand_in(threshold="1.2", cin="20f", supply="50u"):
    return BUFFER.replace("{THRESHOLD}", threshold).replace("{CIN}", cin).replace("{SUPPLY}", supply)


def lane_delays(log):
    found = {name: float(value) for name, value in MEASURE.findall(log)}
    rises = np.array([found[f"dr{lane}"] for lane in range(1, 17)])
    falls = np.array([found[f"df{lane}"] for lane in range(1, 17)])
    return rises * 1e12, falls * 1e12


def test_outbuf_known_buffer(tmp_path):
    code, figures, log = run_bench("outbuf.sp", stand_in(), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["delay_rise_ps"] == pytest.approx(86.7 + RC_PS, abs=1)
    assert figures["delay_fall_ps"] == pytest.approx(-96.7 + RC_PS, abs=1)
    assert figures["sigma_rise_ps"] == pytest.approx(0, abs=0.05)
    assert figures["sigma_fall_ps"] == pytest.approx(0, abs=0.05)
    assert figures["power_uw"] == pytest.approx(90, rel=0.01)
    assert figures["cin_ff"] == pytest.approx(20, abs=0.5)


def test_outbuf_low_threshold_swaps_edges(tmp_path):
    code, figures, log = run_bench("outbuf.sp", stand_in("0.6", "10f", "100u"), tmp_path)
    assert code == 0, log[-2000:]
    assert figures["delay_rise_ps"] == pytest.approx(-86.7 + RC_PS, abs=1)
    assert figures["delay_fall_ps"] == pytest.approx(96.7 + RC_PS, abs=1)
    assert figures["power_uw"] == pytest.approx(180, rel=0.01)
    assert figures["cin_ff"] == pytest.approx(10, abs=0.5)


def test_outbuf_spread_is_sample_deviation(tmp_path):
    # every instance draws its own threshold, about 9 ps of delay a 30 mV
    code, figures, log = run_bench("outbuf.sp", stand_in("{0.9 + agauss(0, 0.03, 1)}"), tmp_path)
    assert code == 0, log[-2000:]
    rises, falls = lane_delays(log)
    assert np.std(rises, ddof=1) > 4
    assert figures["delay_rise_ps"] == pytest.approx(np.mean(rises), abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(np.mean(falls), abs=0.01)
    assert figures["sigma_rise_ps"] == pytest.approx(np.std(rises, ddof=1), abs=0.01)
    assert figures["sigma_fall_ps"] == pytest.approx(np.std(falls, ddof=1), abs=0.01)


def test_outbuf_dead_buffer_fails(tmp_path):
    dead = stand_in().replace("0.9 * (1 + tanh((v(in) - thr) / 0.005))", "0")
    code, figures, log = run_bench("outbuf.sp", dead, tmp_path)
    assert code != 0
    assert "outbuf: lane 1 has no output edge" in log
    assert "delay_rise_ps" not in figures
