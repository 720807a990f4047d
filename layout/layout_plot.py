#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_plot.py
# PNG of the drawn array from its GDS
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# drawn layers and their colours, lowest first
LAYERS = [
    ((64, 20), 0xC8E6C9, "nwell"),
    ((65, 20), 0x2E7D32, "diff"),
    ((66, 20), 0xD32F2F, "poly"),
    ((67, 20), 0x8E24AA, "li"),
    ((68, 20), 0x1E88E5, "met1"),
    ((69, 20), 0xF9A825, "met2"),
    ((70, 20), 0x6D4C41, "met3"),
    ((71, 20), 0x5E35B1, "met4"),
    ((89, 44), 0x00ACC1, "capm"),
]


def options(argv):
    parser = argparse.ArgumentParser(description="Draw the array's GDS as a PNG.")
    parser.add_argument("gds", type=Path, nargs="?", default=ROOT / "build/layout/seltrim_array.gds")
    parser.add_argument("png", type=Path, nargs="?", default=ROOT / "build/layout/seltrim_array.png")
    parser.add_argument("--width", type=int, default=800)
    return parser.parse_args(argv)


def main(argv=None):
    args = options(argv)
    if not args.gds.is_file():
        print(f"layout_plot: {args.gds} does not exist; run layout/seltrim_array.py first", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(str(args.gds))
    except RuntimeError as error:
        print(f"layout_plot: {args.gds} is not a readable GDS: {error}", file=sys.stderr)
        return 1
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        print(f"layout_plot: {args.gds} holds no drawn top cell", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(args.gds), True)
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
