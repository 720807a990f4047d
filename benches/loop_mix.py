#!/usr/bin/env python3
#------------------------------------------------------------------------------
# loop_mix.py
# Loop deck with chosen blocks behavioural
#------------------------------------------------------------------------------
"""Write and run benches/loop.sp outside signoff, with some blocks taken from
benches/behav/ in place of their transistors.

    python3 benches/loop_mix.py --behav core,array,counter,cp --corner tt --dir build/mix/all
"""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["core", "array", "counter", "refin", "pfd", "cp", "v2i", "outbuf"]
KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
SUPPLY = {"tt": (1.8, 25), "ss": (1.71, 125), "ff": (1.89, -40)}


def build_deck(behav, corner, params):
    deck = (ROOT / "benches" / "loop.sp").read_text()
    vdd, temp = SUPPLY[corner]
    lines = [f".lib {KIT} {corner}", f".temp {temp}", f".param vdd = {vdd}"]
    for block in BLOCKS:
        folder = "benches/behav" if block in behav else "spice"
        source = ROOT / folder / f"seltrim_{block}.spice"
        if not source.exists():
            sys.exit(f"loop_mix: {source} is missing")
        lines.append(f".include {source}")
    deck = deck.replace("$ROOT", str(ROOT))
    for name, value in params.items():
        deck, count = re.subn(rf"(\.param {name} = )\S+", rf"\g<1>{value}", deck)
        if count != 1:
            sys.exit(f"loop_mix: no single .param {name} in loop.sp")
    title, rest = deck.split("\n", 1)
    return title + "\n" + "\n".join(lines) + "\n" + rest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behav", default="", help="comma-separated blocks to take behavioural")
    parser.add_argument("--corner", default="tt", choices=sorted(SUPPLY))
    parser.add_argument("--dir", required=True)
    parser.add_argument("--set", action="append", default=[], help="NAME=VALUE for a .param of loop.sp")
    args = parser.parse_args()

    behav = [b for b in args.behav.split(",") if b]
    unknown = set(behav) - set(BLOCKS)
    if unknown:
        sys.exit(f"loop_mix: unknown blocks {sorted(unknown)}")
    params = {}
    for item in args.set:
        name, _, value = item.partition("=")
        if not name or not value:
            sys.exit(f"loop_mix: --set wants NAME=VALUE, got {item!r}")
        params[name] = value

    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.sp").write_text(build_deck(behav, args.corner, params))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "loop.txt").exists():
        sys.exit(f"loop_mix: ngspice failed, see {folder / 'run.log'}")


if __name__ == "__main__":
    main()
