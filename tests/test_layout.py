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


def test_tracks_draw_one_wire_a_net_over_its_vias():
    canvas = drawing.Canvas(db.Layout(), "t")
    tracks = drawing.Tracks(canvas, {"a": 1.0, "b": 1.9})
    tracks.via1("a", 0.0)
    tracks.via1("a", 5.0)
    tracks.via2("b", 2.0)
    tracks.draw()
    assert shapes_box(canvas, drawing.MET2) == db.DBox(-0.2, 0.8, 5.2, 2.1)
    assert tracks.pins == {"a": [0.0, 5.0], "b": [2.0]}


def test_stub_reaches_past_the_track_from_either_side():
    canvas = drawing.Canvas(db.Layout(), "t")
    tracks = drawing.Tracks(canvas, {"a": 2.0})
    tracks.stub("a", 0.0, 0.0)
    assert shapes_box(canvas, drawing.MET1) == db.DBox(-0.13, 0.0, 0.13, 2.16)
    canvas = drawing.Canvas(db.Layout(), "t")
    tracks = drawing.Tracks(canvas, {"a": 2.0})
    tracks.stub("a", 0.0, 4.0)
    assert shapes_box(canvas, drawing.MET1) == db.DBox(-0.13, 1.84, 0.13, 4.0)


def test_tracks_refuse_a_net_without_a_track():
    canvas = drawing.Canvas(db.Layout(), "t")
    tracks = drawing.Tracks(canvas, {"a": 1.0})
    with pytest.raises(KeyError, match="net b has no track"):
        tracks.via1("b", 0.0)


def test_light_strip_meets_metal1_at_one_contact_only():
    canvas = drawing.Canvas(db.Layout(), "t")
    tracks = drawing.Tracks(canvas, {"d": 8.0, "g": 9.0, "s": 10.0})
    drawing.fet(canvas, tracks, ("d", "g", "s", 7, 0.3, 1, "n", 0.0), 0.0, True, light=True)
    source_x = drawing.SD / 2
    drain_x = source_x + drawing.SD + 0.3
    cuts = Counter(round(shape.dbox.center().x, 3) for shape in canvas.cell.shapes(canvas.layer(drawing.MCON)).each())
    assert cuts[round(source_x, 3)] == 1
    assert cuts[round(drain_x, 3)] > 10
    assert tracks.pins["s"] == [pytest.approx(source_x)]


# ------------------------------------------------------------------------------
# Drawn array against the schematics
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def array():
    layout = db.Layout()
    layout.dbu = 0.001
    core, _ = drawing.draw_core(layout)
    top = drawing.draw_array(layout, core)
    return layout, core.cell, top.cell


@pytest.fixture(scope="module")
def channels():
    layout = db.Layout()
    layout.dbu = 0.001
    _, channels = drawing.draw_core(layout)
    return channels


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


def test_band_switches_take_the_schematic_bits_and_widths():
    body = subcircuit((ROOT / "spice/seltrim_core.spice").read_text(), "seltrim_core_bank")
    for bit, (gate, width) in drawing.SWITCH.items():
        line = re.search(rf"^xs{bit} s{bit} (\S+) vss vss \S+ w=([\d.]+)", body, re.M)
        assert line, f"no switch xs{bit} in the bank"
        assert (gate, width) == (line.group(1), float(line.group(2)))


def test_nets_sharing_a_track_keep_their_pins_apart(channels):
    for tracks in channels:
        spans = sorted((tracks.rows[net], min(xs), max(xs), net) for net, xs in tracks.pins.items())
        for (y1, _, high, net1), (y2, low, _, net2) in zip(spans, spans[1:]):
            if y1 == y2:
                assert low - high >= 1.2 - 1e-9, f"{net1} and {net2} share a track {low - high:.3f} um apart"


def test_every_track_holds_pins(channels):
    for tracks in channels:
        assert set(tracks.pins) == set(tracks.rows)


def test_metal3_columns_keep_a_slot_apart():
    columns = list(drawing.RING.values()) + list(drawing.INNER.values()) + list(drawing.JUMPERS.values())
    columns += [lead for *_, lead in drawing.BANKS.values()]
    columns.sort()
    gaps = [b - a for a, b in zip(columns, columns[1:])]
    assert min(gaps) >= 1.0 - 1e-9


def test_core_and_tile_sizes(array):
    _, core, top = array
    for cell, size in ((core, (68.4, 82.3)), (top, (318.4, 332.3))):
        box = cell.dbbox()
        assert (box.width(), box.height()) == pytest.approx(size)


def test_twelve_coupling_resistors_of_the_schematic_size(array):
    layout, _, top = array
    expected = sizes((ROOT / "spice/seltrim_array.spice").read_text(), "res_high_po")
    assert len(expected) == 12
    # bodies lie either way, and each is longer than wide
    drawn = [tuple(sorted(size)) for size in boxes(layout, top, drawing.RPOLY)]
    assert all(w < l for w, l in expected)
    assert Counter(drawn) == Counter(expected)


def test_every_port_and_probed_ring_node_is_labelled_once_in_the_top_cell(array):
    layout, _, top = array
    header = re.search(r"^\.subckt seltrim_array (.*)$", (ROOT / "spice/seltrim_array.spice").read_text(), re.M)
    probed = [f"{node}{core}" for node in "ma" for core in range(1, 5)]
    labels = []
    for pair in drawing.LABEL.values():
        labels += [shape.text.string for shape in top.shapes(layout.layer(*pair)).each() if shape.is_text()]
    assert sorted(labels) == sorted(header.group(1).split() + probed)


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


# ------------------------------------------------------------------------------
# Extracted node capacitance
# ------------------------------------------------------------------------------
import node_caps  # noqa: E402

NETLIST = """* seltrim_core, extracted by Magic
.subckt seltrim_core m a vss
X0 a m vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.3
C0 m vss 2.0f
C1 m a
+ 1.5e-15
C2 vss a 3.25f
C3 a b0 0.25f
.ends seltrim_core
"""


def test_node_caps_splits_ground_from_coupling():
    table = node_caps.node_caps(NETLIST, ["m", "a"])
    assert table["m"] == pytest.approx({"ground": 2.0, "other": 1.5, "total": 3.5})
    assert table["a"] == pytest.approx({"ground": 3.25, "other": 1.75, "total": 5.0})


def test_node_caps_refuses_a_net_that_is_not_there():
    with pytest.raises(node_caps.NetlistError, match="net o1 is not in the netlist"):
        node_caps.node_caps(NETLIST, ["o1"])


def test_node_caps_refuses_a_garbled_value():
    with pytest.raises(node_caps.NetlistError, match="not a capacitance"):
        node_caps.node_caps(NETLIST.replace("2.0f", "2.0q"), ["m"])


def test_node_caps_refuses_a_netlist_without_capacitors(tmp_path, capsys):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith(("C", "+"))))
    assert node_caps.main([str(bare), "m"]) == 1
    assert "holds no capacitor" in capsys.readouterr().err


def test_node_caps_refuses_a_missing_file(tmp_path, capsys):
    assert node_caps.main([str(tmp_path / "none.spice"), "m"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_node_caps_prints_figures(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    assert node_caps.main([str(netlist), "m"]) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["m_ground_ff = 2.00", "m_other_ff = 1.50",
                                                       "m_total_ff = 3.50"]

