#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fet_count.py
# Transistor count of one subcircuit, hierarchy expanded
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

KIT_FET = re.compile(r"^sky130_fd_pr__[np]fet", re.IGNORECASE)
KIT_OTHER = re.compile(r"^sky130_fd_pr__", re.IGNORECASE)
MULTIPLIER = re.compile(r"^m=(\d+)$", re.IGNORECASE)


class CountError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CountError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Instance lines of every subcircuit, nested definitions kept apart."""
    bodies, stack = {}, []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CountError(f"unnamed subcircuit: {line}")
            name = words[1].lower()
            if name in bodies:
                raise CountError(f"subcircuit {name} is defined twice")
            bodies[name] = []
            stack.append(name)
        elif keyword == ".ends":
            if not stack:
                raise CountError(f".ends without .subckt: {line}")
            stack.pop()
        elif stack and keyword[0] in "xm":
            bodies[stack[-1]].append(words)
    if stack:
        raise CountError(f"subcircuit {stack[-1]} has no .ends")
    return bodies


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def instance(words):
    """Model or subcircuit name and multiplier of an instance line."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise CountError(f"instance without a model: {' '.join(words)}")
    multiplier = 1
    for word in words:
        match = MULTIPLIER.match(word)
        if match:
            multiplier = int(match.group(1))
    return names[-1].lower(), multiplier


def count(bodies, name, path=()):
    name = name.lower()
    if name not in bodies:
        raise CountError(f"subcircuit {name} is not in the netlist")
    if name in path:
        raise CountError(f"subcircuit {name} instantiates itself")
    total = 0
    for words in bodies[name]:
        if words[0][0].lower() == "m":
            total += 1
            continue
        model, multiplier = instance(words)
        if KIT_FET.match(model):
            total += multiplier
        elif KIT_OTHER.match(model):
            continue
        else:
            total += multiplier * count(bodies, model, path + (name,))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the FET count of a subcircuit.")
    parser.add_argument("cell", help="subcircuit name, such as seltrim_pfd")
    parser.add_argument("--netlist", type=Path,
                        help="SPICE file, default cells.spice in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    netlist = args.netlist
    if netlist is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("fet_count: no --netlist and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        netlist = Path(folder) / "cells.spice"
    if not netlist.is_file():
        print(f"fet_count: {netlist} does not exist", file=sys.stderr)
        return 2

    try:
        fets = count(subcircuits(netlist.read_text()), args.cell)
    except CountError as error:
        print(f"fet_count: {netlist}: {error}", file=sys.stderr)
        return 1
    if fets == 0:
        print(f"fet_count: {args.cell} holds no transistor", file=sys.stderr)
        return 1
    print(f"fet_count = {fets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
