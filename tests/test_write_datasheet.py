# ------------------------------------------------------------------------------
# test_write_datasheet.py
# Datasheet generator on a synthetic sign-off run
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from write_datasheet import ReportError, datasheet, main, printed  # noqa: E402


def make_run(folder, model_tt="icp_up_ua = 29.466\nicp_dn_ua = 29.425\nbeta = 0.393155\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(
        {"name": "seltrim", "verdict": "OPEN", "figures": {"seltrim_array.area_um2": 105804.32}}))
    spec = folder / "spec"
    (spec / "model" / "tt").mkdir(parents=True)
    (spec / "model" / "tt" / "command.log").write_text("model: cp: 86 s\n" + model_tt)
    (spec / "model" / "ff").mkdir(parents=True)
    (spec / "model" / "ff" / "command.log").write_text("icp_up_ua = 36.4\nicp_dn_ua = 36.39\nbeta = 0.304\n")
    (spec / "flow" / "tt").mkdir(parents=True)
    (spec / "flow" / "tt" / "command.log").write_text("drc = 0\ncells = 4003\narea_um2 = 32836.0\n"
                                                     "setup_ns = 0.070\nhold_ns = 0.130\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nrelock,tt,1.2933,us,schematic\n"
                                     "relock,ff,1.44,us,schematic\n"
                                     'skew,"tt, 3sigma of 10 samples",-0.89,ps,schematic\n'
                                     'skew,"tt, 3sigma of 10 samples",7.95,ps,schematic\n')
    return folder


def table_line(text, label):
    return next(line for line in text.splitlines() if line.startswith(f"| {label} |"))


def test_known_figures_in_their_corners(tmp_path):
    run = make_run(tmp_path / "seltrim")
    array = make_run(tmp_path / "array")
    text = datasheet("the run of abc1234", run, array)
    assert table_line(text, "Pump current up / down (uA)") == "| Pump current up / down (uA) | 29.47 / 29.43 | no figure | 36.40 / 36.39 |"
    assert table_line(text, "beta") == "| beta | 0.393 | no figure | 0.304 |"
    assert "| relock | ff | 1.44 us |" in text
    assert "| skew | tt, 3sigma of 10 samples | -0.89 ps |" in text
    assert "| skew | tt, 3sigma of 10 samples | 7.95 ps |" in text
    assert "area of 105,804 um2" in text
    assert "placed 4003 cells in" in text and "32,836 um2, with setup slack +0.07 ns" in text
    assert "the run of abc1234" in text and "{" not in text


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path / "seltrim")
    (run / "report.json").unlink()
    with pytest.raises(ReportError, match="no report.json"):
        datasheet("run", run, make_run(tmp_path / "array"))


def test_garbled_figure_fails(tmp_path):
    run = make_run(tmp_path / "seltrim", model_tt="icp_up_ua = 29.4x\n")
    with pytest.raises(ReportError, match="is not a number"):
        datasheet("run", run, make_run(tmp_path / "array"))


def test_garbled_values_fail(tmp_path):
    run = make_run(tmp_path / "seltrim")
    (run / "spec" / "values.csv").write_text("row,where,value,unit\nrelock,tt,fast,us\n")
    with pytest.raises(ReportError, match="has value 'fast'"):
        datasheet("run", run, make_run(tmp_path / "array"))


def test_command_line_writes_nothing_on_error(tmp_path, capsys):
    out = tmp_path / "datasheet.md"
    status = main(["--run", "run", "--report", str(tmp_path / "none"), "--array", str(tmp_path / "none"),
                   "--out", str(out)])
    assert status == 1 and not out.exists()
    assert "no report.json" in capsys.readouterr().err


def test_printed_reads_only_figure_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: cp: 86 s\nrelock_us = 1.2933\nnot = a figure line\n")
    assert printed(log) == {"relock_us": 1.2933}


def test_power_of_logic_and_loop_and_their_sum(tmp_path):
    run = make_run(tmp_path / "seltrim")
    (run / "spec" / "flow" / "tt" / "command.log").write_text("cells = 4304\nflip_flops = 229\npower_mw = 17.900\n")
    (run / "spec" / "loop" / "tt").mkdir(parents=True)
    (run / "spec" / "loop" / "tt" / "command.log").write_text("power_mw = 7.69281\nhold_ps = 16.3\n")
    text = datasheet("run", run, make_run(tmp_path / "array"))
    assert table_line(text, "Cells, flip-flops") == "| Cells, flip-flops | 4304, 229 |"
    assert table_line(text, "Logic at 75 MHz, upper bound (mW)") == "| Logic at 75 MHz, upper bound (mW) | 17.9 |"
    assert table_line(text, "Loop at 600 MHz, tt (mW)") == "| Loop at 600 MHz, tt (mW) | 7.69 |"
    assert table_line(text, "Sum (mW)") == "| Sum (mW) | 25.6 |"


def test_power_sum_needs_both_figures(tmp_path):
    run = make_run(tmp_path / "seltrim")
    (run / "spec" / "flow" / "tt" / "command.log").write_text("power_mw = 17.900\n")
    text = datasheet("run", run, make_run(tmp_path / "array"))
    assert table_line(text, "Loop at 600 MHz, tt (mW)") == "| Loop at 600 MHz, tt (mW) | no figure |"
    assert table_line(text, "Sum (mW)") == "| Sum (mW) | no figure |"


def test_negative_power_fails(tmp_path):
    run = make_run(tmp_path / "seltrim")
    (run / "spec" / "flow" / "tt" / "command.log").write_text("power_mw = -17.9\n")
    with pytest.raises(ReportError, match="not a power"):
        datasheet("run", run, make_run(tmp_path / "array"))


def test_cold_start_rows_carry_the_ring_count_note(tmp_path):
    run = make_run(tmp_path / "seltrim")
    (run / "spec" / "values.csv").write_text("row,where,value,unit\nrelock,tt,1.2533,us\ncold_start,ss,8.1467,us\n"
                                             "lock_detect,tt,1,\n")
    text = datasheet("run", run, make_run(tmp_path / "array"))
    assert table_line(text, "cold_start") == ("| cold_start | ss | 8.147 us | met on the model, whose ring count counts "
                                              "up; a part needs the count's reset (signoff/pending) |")
    assert table_line(text, "relock") == "| relock | tt | 1.253 us | |"
    assert table_line(text, "lock_detect") == "| lock_detect | tt | 1 | |"
