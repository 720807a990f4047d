#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_flow.py
# Logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
CONFIG    = ROOT / "flow" / "config.mk"
DESIGN    = "seltrim_logic"
PLATFORM  = "sky130hd"
CORNERS   = ("slow", "fast")

SLACK_LINE     = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER_LINE    = re.compile(r"^Corner:\s*(\S+)\s*$")
DRC_TOTAL      = re.compile(r"Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS   = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
AREA_LINE      = re.compile(r"^Design area (\d+(?:\.\d+)?) (?:u\^2|um\^2) (\d+(?:\.\d+)?)% utilization\.\s*$")
CELL_TOTAL     = re.compile(r"^\s*Total\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")
FLIPFLOP_LINE  = re.compile(r"^\s*Sequential cell\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")
POWER_TOTAL    = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$")
NUMBER         = re.compile(r"^-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?$")
PHYSICAL_CELLS = re.compile(r"^\s*(Fill cell|Tap cell|Endcap cell|Antenna cell)\s+(\d+)\s+(\d+(?:\.\d+)?)\s*$")


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def section(text, title):
    """Body of the report section whose title line ends with title."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if line.strip().endswith(title) and i + 1 < len(lines) and lines[i + 1].startswith("-----"):
            body = []
            for later in lines[i + 2:]:
                if later.startswith("====="):
                    break
                body.append(later)
            return body
    raise ReportError(f"no section '{title}' in the report")


def path_slacks(body):
    """(slack, corner) of every path in a report_checks section."""
    paths = []
    corner = None
    open_path = False
    for line in body:
        if line.startswith("Startpoint:"):
            if open_path:
                raise ReportError("a path ends without its slack")
            open_path = True
            corner = None
            continue
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            continue
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unparsed slack line: {line.strip()}")
        if not open_path:
            raise ReportError("a slack without its path")
        slack = float(match.group(1))
        if (match.group(2) == "MET") != (slack >= 0):
            raise ReportError(f"slack {slack} marked {match.group(2)}")
        if corner is None:
            raise ReportError("a path names no corner")
        paths.append((slack, corner))
        open_path = False
    if open_path:
        raise ReportError("the last path ends without its slack")
    if not paths:
        raise ReportError("no timed path in the section")
    return paths


def worst_slack(text, kind):
    """Worst slack and its corner, kind 'max' for setup or 'min' for hold."""
    if kind not in ("max", "min"):
        raise ValueError(f"kind must be max or min, not {kind}")
    paths = path_slacks(section(text, f"report_checks -path_delay {kind}"))
    return min(paths)


def corners_named(text):
    names = set()
    for line in text.splitlines():
        match = CORNER_LINE.match(line)
        if match:
            names.add(match.group(1))
    missing = [name for name in CORNERS if name not in names]
    if missing:
        raise ReportError(f"the report never names corner {', '.join(missing)}")
    return names


# ------------------------------------------------------------------------------
# Routing checks
# ------------------------------------------------------------------------------
def drc_count(report, log):
    """Violations in the router's DRC report, which must agree with its log."""
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    totals = [int(m.group(1)) for m in map(DRC_TOTAL.search, log.splitlines()) if m]
    if not totals:
        raise ReportError("the route log gives no count of violations")
    if totals[-1] != listed:
        raise ReportError(f"the route log counts {totals[-1]} violations, the DRC report lists {listed}")
    return listed


def antenna_count(log):
    """Nets that break the antenna rule at the router's last check."""
    counts = [int(m.group(1)) for m in map(ANTENNA_NETS.search, log.splitlines()) if m]
    if not counts:
        raise ReportError("the route log has no antenna check")
    return counts[-1]


# ------------------------------------------------------------------------------
# Size
# ------------------------------------------------------------------------------
def design_area(log):
    areas = [float(m.group(1)) for m in map(AREA_LINE.match, log.splitlines()) if m]
    if len(areas) != 1:
        raise ReportError(f"expected one design area line, found {len(areas)}")
    return areas[0]


def cell_count(log):
    """Cells of the netlist, leaving out fill, tap and antenna cells."""
    totals = [int(m.group(1)) for m in map(CELL_TOTAL.match, log.splitlines()) if m]
    if len(totals) != 1:
        raise ReportError(f"expected one cell total, found {len(totals)}")
    physical = sum(int(m.group(2)) for m in map(PHYSICAL_CELLS.match, log.splitlines()) if m)
    if physical > totals[0]:
        raise ReportError(f"{physical} physical cells in a total of {totals[0]}")
    return totals[0] - physical


def flip_flops(log):
    """Sequential cells of the netlist, from the cell usage report."""
    counts = [int(m.group(1)) for m in map(FLIPFLOP_LINE.match, log.splitlines()) if m]
    if len(counts) != 1:
        raise ReportError(f"expected one sequential cell count, found {len(counts)}")
    return counts[0]


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def power(text):
    """Total power in watts at each corner of the report_power section.

    The activity is the one the timer assumes with no activity file: every
    clock toggles at its frequency, the other inputs at 0.1 of it, and the
    nets inside are propagated through the cells' functions.
    """
    totals = {}
    corner = None
    for line in section(text, "report_power"):
        match = CORNER_LINE.match(line)
        if match:
            if corner is not None:
                raise ReportError(f"corner {corner} has no total power")
            corner = match.group(1)
            continue
        if not line.startswith("Total"):
            continue
        match = POWER_TOTAL.match(line.strip())
        if not match or not all(NUMBER.match(group) for group in match.groups()):
            raise ReportError(f"unparsed power total: {line.strip()}")
        if corner is None:
            raise ReportError("a power total names no corner")
        internal, switching, leakage, total = (float(group) for group in match.groups())
        if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
            raise ReportError(f"power total {total} is not the sum of its parts at {corner}")
        totals[corner] = total
        corner = None
    if corner is not None:
        raise ReportError(f"corner {corner} has no total power")
    missing = [name for name in CORNERS if name not in totals]
    if missing:
        raise ReportError(f"no total power at corner {', '.join(missing)}")
    return totals


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work):
    environment = dict(os.environ)
    environment.pop("MAKEFLAGS", None)
    environment.pop("MFLAGS", None)
    flow_home = environment.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at the OpenROAD flow")
    # signoff starts this bench only after every corner run, so the flow's
    # tools take all of the machine's cores
    command = ["make", "-j", "1", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={len(os.sched_getaffinity(0))}", "finish"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        fail(f"the flow stopped with exit code {result.returncode}; see {work / 'make.log'}")


def figures(work):
    """Figures of a finished flow run under work."""
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    finish = read(reports / "6_finish.rpt")
    route_log = read(logs / "5_2_route.log")
    final_log = read(logs / "6_report.log")
    read(reports / "drt_antennas.log")

    corners_named(finish)
    setup, setup_corner = worst_slack(finish, "max")
    hold, hold_corner = worst_slack(finish, "min")
    totals = power(finish)
    power_corner = max(totals, key=totals.get)
    return {
        "drc":          drc_count(read(reports / "5_route_drc.rpt"), route_log),
        "antenna":      antenna_count(route_log),
        "setup_ns":     setup,
        "hold_ns":      hold,
        "cells":        cell_count(final_log),
        "flip_flops":   flip_flops(final_log),
        "power_mw":     1e3 * totals[power_corner],
        "power_corner": power_corner,
        "area_um2":     design_area(final_log),
        "setup_corner": setup_corner,
        "hold_corner":  hold_corner,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"

    # make would take the steps of an earlier run as done, whatever changed since
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run_flow(work)
    try:
        result = figures(work)
    except ReportError as error:
        fail(str(error))

    print(f"worst setup at {result['setup_corner']}, worst hold at {result['hold_corner']}, "
          f"most power at {result['power_corner']}")
    print(f"drc = {result['drc']}")
    print(f"antenna = {result['antenna']}")
    print(f"setup_ns = {result['setup_ns']:.3f}")
    print(f"hold_ns = {result['hold_ns']:.3f}")
    print(f"cells = {result['cells']}")
    print(f"flip_flops = {result['flip_flops']}")
    print(f"area_um2 = {result['area_um2']:.1f}")
    print(f"power_mw = {result['power_mw']:.3f}")


if __name__ == "__main__":
    main()
