# ------------------------------------------------------------------------------
# logic_figures.py
# Figures of the logic bench from its records
# ------------------------------------------------------------------------------

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

LOCK_PS  = 50.0
HOLD     = 32
RATIOS   = (4, 5, 6, 7, 8)
UNKNOWN  = set("xXzZ")


class FigureError(Exception):
    pass


def gray(value):
    """4-bit Gray code of a running count."""
    value %= 16
    return value ^ (value >> 1)


def settle(errors, start, limit_ps=LOCK_PS, hold=HOLD):
    """Cycles from start to the first cycle after which |error| stays within limit_ps.

    Returns (cycles, ended). A cycle without a comparison (nan) counts as
    outside. ended is False when fewer than hold cycles follow, and cycles is
    then the length of the record after start.
    """
    if not 0 <= start < len(errors):
        raise FigureError(f"start {start} lies outside a record of {len(errors)} cycles")
    last_bad = start - 1
    for index in range(start, len(errors)):
        value = errors[index]
        if value is None or not isinstance(value, (int, float)):
            raise FigureError(f"error of cycle {index} is not a number: {value!r}")
        if math.isnan(value) or abs(value) > limit_ps:
            last_bad = index
    first_good = last_bad + 1
    if len(errors) - first_good < hold:
        return len(errors) - start, False
    return first_good - start, True


def ratio_walk(first=8):
    """Ratios visiting every ordered pair of different ratios exactly once."""
    if first not in RATIOS:
        raise FigureError(f"ratio {first} is not one of {RATIOS}")
    unused = {ratio: [other for other in RATIOS if other != ratio] for ratio in RATIOS}

    # Hierholzer on the complete directed graph
    stack, walk = [first], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def results(path):
    """(cases, failures, failed names) from a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"results file {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FigureError(f"results file {path} is garbled: {error}") from None

    cases, failed = 0, []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise FigureError(f"results file {path} holds a test case without a name")
        cases += 1
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
        elif case.find("skipped") is not None:
            raise FigureError(f"test case {name} was skipped, which is no pass")
    if cases == 0:
        raise FigureError(f"results file {path} holds no test case")
    return cases, len(failed), failed


OUTPUT_LINE = re.compile(r"^outputs\s+(\d+)\s+([01xXzZ]+)\s*$")


def unknown_bits(text, points):
    """Count of unknown output bits over the reset test's sample points.

    Every line 'outputs TIME BITS' is one sample; exactly `points` samples
    must be present, all of the same width.
    """
    samples = []
    for line in text.splitlines():
        if line.startswith("outputs"):
            match = OUTPUT_LINE.match(line)
            if not match:
                raise FigureError(f"unreadable output line: {line!r}")
            samples.append(match.group(2))
    if len(samples) != points:
        raise FigureError(f"reset test printed {len(samples)} samples, expected {points}")
    if len({len(sample) for sample in samples}) != 1:
        raise FigureError("reset test samples differ in width")
    return sum(bit in UNKNOWN for sample in samples for bit in sample)
