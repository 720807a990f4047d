#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# node_caps.py
# Extracted wire capacitance on named nets
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(text):
    """(net, net, farads) of every C element, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        if not line[:1].lower() == "c":
            continue
        words = line.split()
        if len(words) < 4:
            raise NetlistError(f"capacitor line '{line}' has no value")
        found.append((words[1], words[2], value(words[3])))
    return found


def node_caps(text, nets, grounds=("vss", "0")):
    """Per net: capacitance to the grounds, to every other net, and the sum, in fF."""
    table = {net: {"ground": 0.0, "other": 0.0} for net in nets}
    elements = capacitors(text)
    if not elements:
        raise NetlistError("the netlist holds no capacitor")
    for a, b, farads in elements:
        for net, far in ((a, b), (b, a)):
            if net in table and far != net:
                table[net]["ground" if far in grounds else "other"] += farads * 1e15
    for net, row in table.items():
        if not re.search(rf"\s{re.escape(net)}(\s|$)", text):
            raise NetlistError(f"net {net} is not in the netlist")
        row["total"] = row["ground"] + row["other"]
    return table


def options(argv):
    parser = argparse.ArgumentParser(description="Sum the extracted capacitance on named nets.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    return parser.parse_args(argv)


def main(argv=None):
    args = options(argv)
    if not args.netlist.is_file():
        print(f"node_caps: {args.netlist} does not exist", file=sys.stderr)
        return 1
    try:
        table = node_caps(args.netlist.read_text(), args.nets)
    except NetlistError as error:
        print(f"node_caps: {args.netlist}: {error}", file=sys.stderr)
        return 1
    for net, row in table.items():
        print(f"{net}_ground_ff = {row['ground']:.2f}")
        print(f"{net}_other_ff = {row['other']:.2f}")
        print(f"{net}_total_ff = {row['total']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
