#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# write_datasheet.py
# Datasheet tables from a sign-off run's report
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
FIGURE  = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
NONE    = "no figure"


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ReportError(f"no report.json in {folder}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    for key in ("name", "verdict", "figures"):
        if key not in report:
            raise ReportError(f"{path} has no '{key}'")
    return report


def printed(path):
    """Figures a bench printed as 'name = number' in one run log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            figures[name] = float(text)
        except ValueError:
            raise ReportError(f"{path}: figure {name} = {text!r} is not a number") from None
    return figures


def bench_figures(folder, bench):
    """Printed figures of a bench at each corner that ran it; a corner that left no log is absent."""
    found = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / bench / corner / "command.log"
        if log.is_file():
            found[corner] = printed(log)
    return found


def rows(folder):
    """Row figures of the run as (row, where, value, unit), in the file's order."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"no spec/values.csv in {folder}")
    table = []
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ReportError(f"{path} lacks the columns row, where, value and unit")
        for entry in reader:
            try:
                table.append((entry["row"], entry["where"], float(entry["value"]), entry["unit"]))
            except ValueError:
                raise ReportError(f"{path}: row {entry['row']} has value {entry['value']!r}") from None
    return table


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def cell(figures, corner, names, digits):
    values = [figures.get(corner, {}).get(name) for name in names]
    if any(value is None for value in values):
        return NONE
    return " / ".join(f"{value:.{digits}f}" for value in values)


def corner_table(figures, lines):
    """Markdown table of (label, names, digits) lines across the corners."""
    out = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, names, digits in lines:
        out.append(f"| {label} | " + " | ".join(cell(figures, corner, names, digits) for corner in CORNERS) + " |")
    return "\n".join(out)


BLOCK_LINES = [
    ("Pump current up / down (uA)",                  ("icp_up_ua", "icp_dn_ua"),       2),
    ("Compliance range, low / high end (V)",         ("comp_lo_v", "comp_hi_v"),       3),
    ("Cf from the pump's slopes (pF)",               ("cf_pf",),                       3),
    ("PFD reset pulse (ps)",                         ("reset_ps",),                    1),
    ("PFD lock window (ps)",                         ("window_ps",),                   1),
    ("Trim step (ps)",                               ("trim_step_ps",),                2),
    ("Band 0 / band 7 at mid range (MHz)",           ("f0_mid_mhz", "f7_mid_mhz"),     1),
    ("Capture, ring early / late (ring periods)",    ("capture_early", "capture_late"), 3),
    ("Release of cores 2 to 4 after core 1 (ps)",    ("release_ps",),                  0),
    ("beta",                                         ("beta",),                        3),
]

MODEL_LINES = [
    ("600 MHz point, band",                          ("band_600",),                    0),
    ("600 MHz point, vctrl (V)",                     ("vctrl_600_v",),                 3),
    ("g at that point",                              ("g",),                           3),
    ("Injected edge's error at the middle trim code (ps)", ("trim_offset_ps",),        1),
    ("Relock, worst of 320 (us)",                    ("relock_us",),                   2),
    ("Cold start (us)",                              ("coldstart_us",),                2),
]

JITTER_LINES = [
    ("Ring cores",                                   ("jitter_ring_ps",),              2),
    ("V-to-I",                                       ("jitter_v2i_ps",),               2),
    ("Pump",                                         ("jitter_pump_ps",),              2),
    ("Reference path",                               ("jitter_ref_ps",),               2),
    ("Output buffer",                                ("jitter_buf_ps",),               2),
    ("Total, root sum of squares",                   ("jitter_ps",),                   2),
]

LOOP_LINES = [
    ("Start: band, tap, trim code",                  ("band", "tap", "trim"),          0),
    ("Largest error over the last 10 cycles (ps)",   ("hold_ps",),                     1),
    ("Lock declared",                                ("locked",),                      0),
    ("Reference spur, worst output (dBc)",           ("spur_dbc",),                    1),
    ("Supply power (mW)",                            ("power_mw",),                    2),
    ("Phase step, model against transistors (%)",    ("step_pct",),                    1),
    ("vctrl at the step (V)",                        ("vctrl_v",),                     3),
    ("Block steps / whole loop (minutes)",           ("wall_model_s", "wall_loop_s"),  1),
]


def minutes(figures):
    """The loop bench prints its wall times in seconds; the table gives minutes."""
    out = {}
    for corner, found in figures.items():
        out[corner] = dict(found)
        for name in ("wall_model_s", "wall_loop_s"):
            if name in found:
                out[corner][name] = found[name] / 60
    return out


ROW_NOTES = {
    "cold_start": "met on the model, whose ring count counts up; a part needs the count's reset (signoff/pending)",
}


def row_table(table):
    out = ["| Row | Where | Figure | Note |", "|---|---|---|---|"]
    for row, where, value, unit in table:
        figure = f"{value:.4g} {unit}".rstrip()
        out.append(f"| {row} | {where} | {figure} | {ROW_NOTES.get(row, '')} |".replace("  |", " |"))
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def power_fields(flow, loop_tt):
    """The logic's power, the loop's at tt, and their sum (mW), or NONE where one is missing."""
    logic = flow.get("power_mw")
    loop = loop_tt.get("power_mw")
    for name, value in (("the flow's power_mw", logic), ("the loop's power_mw at tt", loop)):
        if value is not None and not (isinstance(value, (int, float)) and value >= 0):
            raise ReportError(f"{name} is not a power: {value!r}")
    known = logic is not None and loop is not None
    return {
        "logic_power": f"{logic:.1f}" if logic is not None else NONE,
        "loop_power": f"{loop:.2f}" if loop is not None else NONE,
        "power_sum": f"{logic + loop:.1f}" if known else NONE,
    }


def datasheet(run, folder, array_folder):
    report = read_report(folder)
    array = read_report(array_folder)
    model = bench_figures(folder, "model")
    loop = minutes(bench_figures(folder, "loop"))
    # a bench with no corners runs once, in the folder of the first corner
    flow = bench_figures(folder, "flow").get(CORNERS[0], {})
    area = array["figures"].get("seltrim_array.area_um2")

    template = (Path(__file__).resolve().parent / "datasheet.in").read_text()
    fields = {
        "run": run,
        "verdict": report["verdict"],
        "array_verdict": array["verdict"],
        "array_area": f"{area:,.0f}" if isinstance(area, (int, float)) else NONE,
        "block_table": corner_table(model, BLOCK_LINES),
        "model_table": corner_table(model, MODEL_LINES),
        "jitter_table": corner_table(model, JITTER_LINES),
        "loop_table": corner_table(loop, LOOP_LINES),
        "row_table": row_table(rows(folder)),
        "flow_cells": f"{flow['cells']:.0f}" if "cells" in flow else NONE,
        "flow_area": f"{flow['area_um2']:,.0f}" if "area_um2" in flow else NONE,
        "flow_setup": f"{flow['setup_ns']:+.2f}" if "setup_ns" in flow else NONE,
        "flow_hold": f"{flow['hold_ns']:+.2f}" if "hold_ns" in flow else NONE,
        "flow_flip_flops": f"{flow['flip_flops']:.0f}" if "flip_flops" in flow else NONE,
    }
    fields.update(power_fields(flow, loop.get("tt", {})))
    try:
        return template.format(**fields)
    except KeyError as error:
        raise ReportError(f"doc/datasheet.in names a field {error} that the generator does not fill") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off run's report.")
    parser.add_argument("--run", required=True, help="the run's name as the datasheet cites it")
    parser.add_argument("--report", type=Path, default=ROOT / "build" / "signoff" / "seltrim",
                        help="signoff's output folder of signoff/seltrim.toml")
    parser.add_argument("--array", type=Path, default=ROOT / "build" / "signoff" / "array",
                        help="signoff's output folder of signoff/array.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    args = parser.parse_args(argv)
    try:
        text = datasheet(args.run, args.report, args.array)
    except (ReportError, OSError) as error:
        print(f"write_datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
