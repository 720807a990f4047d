# ------------------------------------------------------------------------------
# deck_runner.py
# Block decks run at a corner for command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)

# Lines of an ngspice log that void a run. Decks echo their own words too, so
# only ngspice's own forms count. A failed measure is reported as an error
# unless the caller lets it fail.
FAULTS = re.compile(r"^\s*(\*+\s*)?error\s*(:|on line)|^\s*fatal|timestep too small|simulation\(s\) aborted"
                    r"|singular matrix|could not find|unable to find|unknown subckt|no such vector",
                    re.IGNORECASE)

# Same interpreter settings as signoff's own deck runs, so a deck behaves alike
# in both. The thread count is the one that matters for the machine.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

TAIL = 25


class DeckError(RuntimeError):
    """A deck that could not be prepared or whose run failed."""


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def _environment_file(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; run this through signoff or set it to a SPICE file")
    path = Path(value)
    if not path.is_file():
        raise DeckError(f"{name} names {path}, which does not exist")
    return path.resolve()


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def _include(line, deck_dir, netlist_cells):
    """The line that replaces one of the deck's includes, or None to drop it."""
    match = INCLUDE.match(line)
    target = match.group(1).strip("\"'").replace("$ROOT", str(ROOT))
    path = Path(target) if Path(target).is_absolute() else (deck_dir / target)
    path = path.resolve()
    if not path.is_file():
        raise DeckError(f"included file {target} does not exist ({path})")

    if path.parent == (ROOT / "spice").resolve():
        own = subcircuits(path.read_text())
        if own and own <= netlist_cells:
            return None
        if own & netlist_cells:
            missing = ", ".join(sorted(own - netlist_cells))
            raise DeckError(f"{path.name} is partly in the netlist; missing there: {missing}")
    return f".include {path}"


def _set_params(lines, params):
    left = dict(params)
    for i, line in enumerate(lines):
        if not line.lstrip().lower().startswith(".param"):
            continue
        for name in list(left):
            pattern = re.compile(rf"(?<![\w.])({re.escape(name)}\s*=\s*)(\{{[^}}]*\}}|[^\s{{}}]+)",
                                 re.IGNORECASE)
            new, count = pattern.subn(lambda m: m.group(1) + _format(left[name]), line)
            if count:
                line = new
                del left[name]
        lines[i] = line
    if left:
        raise DeckError(f"no .param line sets {', '.join(sorted(left))}")


def _format(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise DeckError(f"parameter value {value!r} is not a number or a SPICE expression")
    return repr(float(value)) if isinstance(value, float) else str(value)


def prepare(deck, folder, params=None):
    """Write folder/<deck stem>.sp with signoff's header and netlist; returns its path."""
    deck = Path(deck)
    if not deck.is_file():
        raise DeckError(f"deck {deck} does not exist")
    header = _environment_file("SIGNOFF_HEADER")
    netlist = _environment_file("SIGNOFF_NETLIST")
    netlist_cells = subcircuits(netlist.read_text())

    lines = deck.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise DeckError(f"deck {deck} has no title line")
    title, body = lines[0], lines[1:]

    kept = []
    for line in body:
        if INCLUDE.match(line):
            line = _include(line, deck.resolve().parent, netlist_cells)
            if line is None:
                continue
        kept.append(line.replace("$ROOT", str(ROOT)))
    if params:
        _set_params(kept, params)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{deck.stem}.sp"
    out.write_text("\n".join([title, f".include {header}", f".include {netlist}"] + kept) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return out


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def faults(text, may_fail=()):
    allowed = [name.lower() for name in may_fail]
    bad = []
    for line in text.splitlines():
        if FAULTS.search(line) and not any(name in line.lower() for name in allowed):
            bad.append(line.strip())
    return bad


def simulate(deck, folder, params=None, expect=(), may_fail=()):
    """Run one deck in batch in `folder` and return its printed figures.

    expect names figures that must be printed. may_fail names measures whose
    failure the deck handles itself.
    """
    path = prepare(deck, folder, params)
    log = path.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    text = result.stdout + result.stderr
    log.write_text(text)

    tail = "\n".join(text.splitlines()[-TAIL:])
    if result.returncode != 0:
        raise DeckError(f"{path.name}: ngspice exited with {result.returncode}; log {log}:\n{tail}")
    bad = faults(text, may_fail)
    if bad:
        raise DeckError(f"{path.name}: ngspice reported '{bad[0]}'; log {log}:\n{tail}")

    found = figures(result.stdout)
    missing = [name for name in expect if name not in found]
    if missing:
        raise DeckError(f"{path.name}: figure {missing[0]} was not printed; log {log}:\n{tail}")
    if not found:
        raise DeckError(f"{path.name}: no figure was printed; log {log}:\n{tail}")
    return found
