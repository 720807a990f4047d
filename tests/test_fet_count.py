# ------------------------------------------------------------------------------
# test_fet_count.py
# Transistor count of a subcircuit from its netlist
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

from fet_count import CountError, count, subcircuits  # noqa: E402

# Two inverters and a NAND2 with its own nested cell, a resistor and a
# capacitor that are not counted, and a continued line.
NETLIST = """
* gates
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv

.subckt top a b y vdd vss
.subckt half a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29
xn y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends half
x1 a n1 vdd vss inv
x2 n1 n2 vdd vss inv
xh1 n2 y vdd vss half
xh2 b y vdd vss half
xr y n3 vss sky130_fd_pr__res_high_po w=1 l=10
xc n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends top
"""


def test_known_hierarchy():
    bodies = subcircuits(NETLIST)
    assert count(bodies, "inv") == 2
    assert count(bodies, "half") == 2
    assert count(bodies, "top") == 8


def test_multiplier_counts():
    text = NETLIST.replace("x2 n1 n2 vdd vss inv", "x2 n1 n2 vdd vss inv m=3")
    assert count(subcircuits(text), "top") == 12


def test_missing_subcircuit_fails():
    text = NETLIST.replace("x1 a n1 vdd vss inv", "x1 a n1 vdd vss buffer")
    with pytest.raises(CountError, match="buffer is not in the netlist"):
        count(subcircuits(text), "top")


def test_open_subcircuit_fails():
    with pytest.raises(CountError, match="has no .ends"):
        subcircuits(NETLIST.replace(".ends top", ""))


def test_script_prints_and_refuses(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    script = [sys.executable, str(ROOT / "benches" / "post" / "fet_count.py")]

    done = subprocess.run(script + ["top", "--netlist", str(netlist)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "fet_count = 8"

    done = subprocess.run(script + ["top", "--netlist", str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "does not exist" in done.stderr

    done = subprocess.run(script + ["nothing", "--netlist", str(netlist)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "nothing is not in the netlist" in done.stderr
