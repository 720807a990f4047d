# ------------------------------------------------------------------------------
# test_layout.py
# Geometry helpers and drawn sizes of the array
# ------------------------------------------------------------------------------

import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import seltrim_array as drawing  # noqa: E402


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def test_contacts_fill_a_strip():
    assert drawing.contacts(0.0, 1.0, 0.17, 0.17, 0.06) == pytest.approx([0.16, 0.50, 0.84])


def test_contacts_centre_a_single_cut():
    assert drawing.contacts(2.0, 2.42, 0.17, 0.17, 0.06) == pytest.approx([2.21])


def test_snap_rounds_to_the_grid_both_ways():
    assert drawing.snap(0.0126) == pytest.approx(0.015)
    assert drawing.snap(-0.0126) == pytest.approx(-0.015)
    assert drawing.snap(0.0124) == pytest.approx(0.010)


def shapes_box(canvas, pair):
    region = db.Region(canvas.cell.begin_shapes_rec(canvas.layer(pair)))
    return region.bbox().to_dtype(canvas.layout.dbu)


def test_wire_covers_its_path():
    layout = db.Layout()
    canvas = drawing.Canvas(layout, "t")
    drawing.wire(canvas, drawing.MET3, [(0.0, 0.0), (10.0, 0.0), (10.0, 5.0)])
    assert shapes_box(canvas, drawing.MET3) == db.DBox(-0.2, -0.2, 10.2, 5.2)


def test_wire_refuses_a_diagonal():
    canvas = drawing.Canvas(db.Layout(), "t")
    with pytest.raises(ValueError, match="diagonal"):
        drawing.wire(canvas, drawing.MET3, [(0.0, 0.0), (1.0, 1.0)])


def test_empty_box_is_refused():
    canvas = drawing.Canvas(db.Layout(), "t")
    with pytest.raises(ValueError, match="empty box"):
        canvas.box(drawing.MET1, 1.0, 0.0, 1.0, 2.0)


def test_channel_stacks_tracks_and_refuses_a_net_without_pins():
    canvas = drawing.Canvas(db.Layout(), "t")
    channel = drawing.Channel(canvas, ["a", "b", "c"], 1.0)
    assert [channel.y[net] for net in "abc"] == pytest.approx([1.0, 1.9, 2.8])
    assert channel.bottom == pytest.approx(0.8)
    assert channel.top == pytest.approx(3.0)
    channel.via1("a", 0.0)
    channel.via1("b", 0.0)
    with pytest.raises(ValueError, match="track c has no pin"):
        channel.draw()


# ------------------------------------------------------------------------------
# Drawn array against the schematics
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def array():
    layout = db.Layout()
    layout.dbu = 0.001
    core, pins = drawing.draw_core(layout)
    top = drawing.draw_array(layout, core, pins)
    return layout, core.cell, top.cell


def boxes(layout, cell, pair):
    """Sizes (x, y) of the merged shapes of one layer, hierarchy flattened."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()
    return [(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
            for box in (polygon.bbox() for polygon in region.each())]


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(0)


def sizes(body, model):
    """(w, l) of each finger of every device of one model kind in a subcircuit body."""
    found = []
    for line in body.splitlines():
        if not line.startswith("x") or model not in line:
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        fingers = int(values.get("nf", 1))
        found += [(round(float(values["w"]) / fingers, 3), float(values["l"]))] * fingers
    return found


def test_gates_are_the_schematic_sizes(array):
    layout, core, _ = array
    text = (ROOT / "spice/seltrim_core.spice").read_text()
    body = subcircuit(text, "seltrim_core")
    banks = len(re.findall(r"^x\S+ .* seltrim_core_bank$", body, re.M))
    assert banks == 3
    expected = sizes(body, "fet_01v8") + sizes(subcircuit(text, "seltrim_core_bank"), "fet_01v8") * banks

    gate = db.Region(core.begin_shapes_rec(layout.layer(*drawing.POLY))) & \
        db.Region(core.begin_shapes_rec(layout.layer(*drawing.DIFF)))
    drawn = [(round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))
             for box in (polygon.bbox() for polygon in gate.each())]
    assert Counter(drawn) == Counter(expected)


def test_capacitors_are_the_schematic_sizes(array):
    layout, core, _ = array
    body = subcircuit((ROOT / "spice/seltrim_core.spice").read_text(), "seltrim_core_bank")
    expected = [(w, w) for w, _ in sizes(body, "cap_mim")] * 3
    assert Counter(boxes(layout, core, drawing.CAPM)) == Counter(expected)


def test_twelve_coupling_resistors_of_the_schematic_size(array):
    layout, _, top = array
    expected = sizes((ROOT / "spice/seltrim_array.spice").read_text(), "res_high_po")
    assert len(expected) == 12
    # bodies lie either way, and each is longer than wide
    drawn = [tuple(sorted(size)) for size in boxes(layout, top, drawing.RPOLY)]
    assert all(w < l for w, l in expected)
    assert Counter(drawn) == Counter(expected)


def test_every_port_is_labelled_once_in_the_top_cell(array):
    layout, _, top = array
    header = re.search(r"^\.subckt seltrim_array (.*)$", (ROOT / "spice/seltrim_array.spice").read_text(), re.M)
    labels = []
    for pair in drawing.LABEL.values():
        labels += [shape.text.string for shape in top.shapes(layout.layer(*pair)).each() if shape.is_text()]
    assert sorted(labels) == sorted(header.group(1).split())


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
import layout_plot  # noqa: E402


def test_picture_refuses_a_missing_gds(tmp_path, capsys):
    assert layout_plot.main([str(tmp_path / "none.gds"), str(tmp_path / "out.png")]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()


def test_picture_refuses_a_garbled_gds(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    assert layout_plot.main([str(garbled), str(tmp_path / "out.png")]) == 1
    assert "not a readable GDS" in capsys.readouterr().err


def test_picture_of_a_drawn_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("box")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 10000))
    gds = tmp_path / "box.gds"
    layout.write(str(gds))
    png = tmp_path / "box.png"
    assert layout_plot.main([str(gds), str(png), "--width", "200"]) == 0
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    # the picture keeps the cell's 2:1 aspect
    assert int.from_bytes(data[16:20], "big") == 200
    assert int.from_bytes(data[20:24], "big") == 100
