# ------------------------------------------------------------------------------
# test_flow.py
# Flow bench report parsing on typed excerpts
# ------------------------------------------------------------------------------
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "commands" / "logic_flow.py"
CASES  = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def reversed_paths(body):
    starts = [i for i, line in enumerate(body) if line.startswith("Startpoint:")]
    blocks = [body[a:b] for a, b in zip(starts, starts[1:] + [len(body)])]
    return [line for block in reversed(blocks) for line in block]


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def test_setup_and_hold_known():
    finish = case("finish.rpt")
    assert flow.worst_slack(finish, "max") == (-0.42, "slow")
    assert flow.worst_slack(finish, "min") == (0.08, "fast")


@pytest.mark.parametrize("kind", ["max", "min"])
def test_worst_in_both_orders(kind):
    body = flow.section(case("finish.rpt"), f"report_checks -path_delay {kind}")
    forward = flow.path_slacks(body)
    backward = flow.path_slacks(reversed_paths(body))
    assert len(forward) == 2
    assert forward[0] != forward[1]
    assert min(forward) == min(backward)
    assert backward == list(reversed(forward))


def test_corners_named():
    assert {"slow", "fast"} <= flow.corners_named(case("finish.rpt"))
    with pytest.raises(flow.ReportError, match="fast"):
        flow.corners_named(case("finish.rpt").replace("Corner: fast", "Corner: slow"))


def test_missing_section():
    text = case("finish.rpt").replace("report_checks -path_delay min", "report_checks -path_delay mid")
    with pytest.raises(flow.ReportError, match="no section"):
        flow.worst_slack(text, "min")


def test_empty_report():
    with pytest.raises(flow.ReportError):
        flow.worst_slack("", "max")


def test_garbled_slack():
    text = case("finish.rpt").replace("0.08   slack (MET)", "0.O8   slack (MET)")
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.worst_slack(text, "min")


def test_sign_against_verdict():
    text = case("finish.rpt").replace("-0.42   slack (VIOLATED)", "-0.42   slack (MET)")
    with pytest.raises(flow.ReportError, match="marked"):
        flow.worst_slack(text, "max")


def test_path_without_slack():
    text = case("finish.rpt").replace("0.31   slack (MET)", "")
    with pytest.raises(flow.ReportError, match="without its slack"):
        flow.worst_slack(text, "min")


def test_path_without_corner():
    text = case("finish.rpt").replace("Corner: slow\n", "", 1)
    with pytest.raises(flow.ReportError, match="corner"):
        flow.worst_slack(text, "min")


def test_no_paths():
    text = "finish report_checks -path_delay max\n" + "-" * 74 + "\nNo paths found.\n"
    with pytest.raises(flow.ReportError, match="no timed path"):
        flow.worst_slack(text, "max")


# ------------------------------------------------------------------------------
# Routing checks
# ------------------------------------------------------------------------------
def test_drc_known():
    assert flow.drc_count(case("drc.rpt"), case("route.log")) == 2


def test_drc_clean():
    assert flow.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_drc_disagrees():
    log = case("route.log").replace("Number of violations = 2.", "Number of violations = 3.")
    with pytest.raises(flow.ReportError, match="counts 3"):
        flow.drc_count(case("drc.rpt"), log)


def test_drc_without_log():
    with pytest.raises(flow.ReportError, match="no count"):
        flow.drc_count("", "")


def test_antenna_takes_last_check():
    log = case("route.log")
    assert flow.antenna_count(log) == 1
    lines = log.splitlines()
    first = [i for i, line in enumerate(lines) if "ANT-0002" in line]
    lines[first[0]], lines[first[1]] = lines[first[1]], lines[first[0]]
    assert flow.antenna_count("\n".join(lines)) == 3


def test_antenna_missing():
    with pytest.raises(flow.ReportError, match="no antenna"):
        flow.antenna_count("[INFO DRT-0199]   Number of violations = 0.\n")


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------
def test_size_known():
    log = case("report.log")
    assert flow.cell_count(log) == 6263
    assert flow.design_area(log) == 62117.0


def test_flip_flops_known():
    assert flow.flip_flops(case("report.log")) == 603


def test_flip_flops_missing_or_twice():
    log = case("report.log")
    with pytest.raises(flow.ReportError, match="sequential"):
        flow.flip_flops(log.replace("Sequential cell", "Sequence cell"))
    with pytest.raises(flow.ReportError, match="found 2"):
        flow.flip_flops(log + "  Sequential cell                          12     200.00\n")


def test_size_missing():
    with pytest.raises(flow.ReportError):
        flow.cell_count("Design area 62117 um^2 46% utilization.\n")
    with pytest.raises(flow.ReportError):
        flow.design_area("  Total                                  8961   65513.02\n")


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_power_known():
    totals = flow.power(case("finish.rpt"))
    assert totals == {"slow": pytest.approx(3.67e-4), "fast": pytest.approx(5.25e-4)}


def test_power_corners_in_both_orders():
    text = case("finish.rpt")
    body = text[text.index("Corner: slow\nGroup"):]
    slow, fast = body.split("Corner: fast\n")
    swapped = text.replace(body, "Corner: fast\n" + fast.rstrip("\n") + "\n" + slow.replace("Corner: slow", "Corner: slow", 1))
    assert flow.power(swapped) == flow.power(text)
    assert max(flow.power(text), key=flow.power(text).get) == "fast"


def test_power_garbled():
    text = case("finish.rpt")
    with pytest.raises(flow.ReportError, match="unparsed"):
        flow.power(text.replace("Total                  3.22e-04", "Total                  3.2x-04"))
    with pytest.raises(flow.ReportError, match="sum of its parts"):
        flow.power(text.replace("5.25e-04 100.0%", "1.05e-03 100.0%"))


def test_power_missing():
    text = case("finish.rpt")
    with pytest.raises(flow.ReportError, match="report_power"):
        flow.power(text.replace("finish report_power", "finish report_energy"))
    with pytest.raises(flow.ReportError, match="fast"):
        flow.power(text[:text.index("Corner: fast\nGroup")])


# ------------------------------------------------------------------------------
# Whole run folder
# ------------------------------------------------------------------------------
def run_folder(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / "seltrim_logic" / "base"
    reports = tmp_path / "reports" / "sky130hd" / "seltrim_logic" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "drc.rpt", reports / "5_route_drc.rpt")
    (reports / "drt_antennas.log").write_text("")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.log", logs / "6_report.log")
    return logs, reports


def test_figures_of_a_run(tmp_path):
    run_folder(tmp_path)
    result = flow.figures(tmp_path)
    assert result["setup_ns"] == -0.42
    assert result["hold_ns"] == 0.08
    assert (result["drc"], result["antenna"], result["cells"]) == (2, 1, 6263)
    assert result["flip_flops"] == 603
    assert (result["power_mw"], result["power_corner"]) == (pytest.approx(0.525), "fast")


@pytest.mark.parametrize("name", ["6_finish.rpt", "5_route_drc.rpt", "drt_antennas.log"])
def test_figures_missing_report(tmp_path, name):
    _, reports = run_folder(tmp_path)
    (reports / name).unlink()
    with pytest.raises(flow.ReportError, match=name):
        flow.figures(tmp_path)


def test_bench_refuses_missing_flow(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "none"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert " = " not in result.stdout
