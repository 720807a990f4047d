# ------------------------------------------------------------------------------
# test_model_decks.py
# Block decks run through signoff's header and netlist
# ------------------------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "commands"))

from deck_runner import DeckError, faults, figures, prepare, simulate  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# The netlist's seltrim_outbuf is a 1k/3k divider, so the deck's own include of
# the real buffer must be dropped for the answer to come out.
NETLIST = """* cells
.subckt seltrim_outbuf in out vdd vss
rtop in out 1k
rbot out vss 3k
.ends seltrim_outbuf
"""

DECK = """tiny divider testbench
.include ../spice/seltrim_outbuf.spice
.param vin=1.0 rload = 1e12
vin a 0 {vin}
xbuf a b 0 0 seltrim_outbuf
rl b 0 {rload}
.control
op
let half = v(b)
echo "out_v = $&half"
echo "gain_x100 = 75"
.endc
.end
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 25\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def deck_file(folder, text=DECK):
    # the deck sits one level under the project so that ../spice resolves there
    path = ROOT / "build" / "model" / "test_decks" / folder.name / "tiny.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("../spice", os.path.relpath(ROOT / "spice", path.parent)))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@needs_ngspice
def test_divider_from_netlist(corner):
    found = simulate(deck_file(corner), corner / "run", expect=["out_v"])
    assert found["out_v"] == pytest.approx(0.75, rel=1e-6)
    assert found["gain_x100"] == 75

    written = (corner / "run" / "tiny.sp").read_text().splitlines()
    assert written[0] == "tiny divider testbench"
    assert written[1] == f".include {corner / 'header.spice'}"
    assert written[2] == f".include {corner / 'netlist.spice'}"
    assert not any("seltrim_outbuf.spice" in line for line in written)
    assert "set num_threads=1" in (corner / "run" / ".spiceinit").read_text()


@needs_ngspice
def test_params_replace_deck_values(corner):
    found = simulate(deck_file(corner), corner / "run", params={"vin": 2.0, "rload": "3k"})
    # 3k load in parallel with the 3k bottom: 2 V * 1.5k / 2.5k
    assert found["out_v"] == pytest.approx(1.2, rel=1e-6)


def test_top_level_stays_included(corner):
    deck = deck_file(corner, DECK.replace("seltrim_outbuf.spice", "seltrim_top.spice"))
    text = prepare(deck, corner / "run").read_text()
    assert f".include {ROOT / 'spice' / 'seltrim_top.spice'}" in text


def test_root_variable_is_expanded(corner):
    deck = deck_file(corner, DECK.replace(f"../spice/seltrim_outbuf.spice", "$ROOT/spice/seltrim_top.spice"))
    text = prepare(deck, corner / "run").read_text()
    assert "$ROOT" not in text
    assert str(ROOT / "spice" / "seltrim_top.spice") in text


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@needs_ngspice
def test_ngspice_error_raises_with_log(corner):
    deck = deck_file(corner, DECK.replace("xbuf a b 0 0 seltrim_outbuf", "xbuf a b 0 0 seltrim_nothing"))
    with pytest.raises(DeckError, match="seltrim_nothing|error|exited"):
        simulate(deck, corner / "run")


@needs_ngspice
def test_missing_figure_raises(corner):
    with pytest.raises(DeckError, match="figure settle_ns was not printed"):
        simulate(deck_file(corner), corner / "run", expect=["out_v", "settle_ns"])


@needs_ngspice
def test_quit_with_code_raises(corner):
    deck = deck_file(corner, DECK.replace("op\n", "op\nquit 3\n"))
    with pytest.raises(DeckError, match="exited with 3"):
        simulate(deck, corner / "run")


def test_unknown_param_raises(corner):
    with pytest.raises(DeckError, match="no .param line sets vbias"):
        prepare(deck_file(corner), corner / "run", params={"vbias": 1.0})


def test_missing_environment_raises(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(DeckError, match="SIGNOFF_NETLIST is not set"):
        prepare(deck_file(corner), corner / "run")


def test_missing_deck_and_include_raise(corner):
    with pytest.raises(DeckError, match="does not exist"):
        prepare(corner / "absent.sp", corner / "run")
    deck = deck_file(corner, DECK.replace("seltrim_outbuf.spice", "seltrim_absent.spice"))
    with pytest.raises(DeckError, match="seltrim_absent.spice does not exist"):
        prepare(deck, corner / "run")


def test_figure_lines_and_faults():
    text = "x_v = 1.5e-3\nnoise\n  y = -2\nz = nan\nlabel = a b\nx_v = 2\n"
    assert figures(text) == {"x_v": 2.0, "y": -2.0}
    assert faults("Error: measure tset (WHEN) : out of interval\nok = 1\n")
    assert not faults("Error: measure tset (WHEN) : out of interval\n", may_fail=["tset"])
    assert faults("doAnalyses: TRAN:  Timestep too small\n")
    assert faults("Error on line 12 : xbuf a b 0 0 seltrim_nothing\n")
    assert not faults("Circuit: pfd phase error sweep testbench\nerror -300.1 ps: up 182.7 ps\n")
