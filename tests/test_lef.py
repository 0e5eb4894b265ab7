"""Known answers of layout/lef.py (a drawn cell's LEF abstract) on small cells drawn here with KLayout:
the size and origin, each pin on the labelled piece of metal with its direction and use, the rest of
the metal as OBS, and the inputs that must fail."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import lef  # noqa: E402
from lef import LefError  # noqa: E402

M1, M5, TM1 = (8, 0), (67, 0), (126, 0)


def draw(path, boxes, labels, cell="blk"):
    """A GDS with boxes {(layer, datatype): [(l, b, r, t) um]} and labels [(text, (layer, dt), x, y)]."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, dt), rects in boxes.items():
        index = layout.layer(layer, dt)
        for r in rects:
            top.shapes(index).insert(db.DBox(*r))
    for text, (layer, dt), x, y in labels:
        top.shapes(layout.layer(layer, dt)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def schematic(path, line=".subckt blk A Y VDD VSS"):
    path.write_text(f"* test cell\n{line}\nR1 A Y 1k\n.ends blk\n")
    return path


# A 20 x 10 um cell whose lower left corner is at (-2, -1): A on Metal5, Y on Metal5 (an L of two
# boxes), VDD on TopMetal1, VSS on Metal1 with a second Metal1 piece that is no pin (OBS).
BOXES = {M5: [(-2, -1, 0, 1), (10, 0, 12, 2), (10, 2, 18, 3)], TM1: [(0, 6, 18, 9)],
         M1: [(-1, 4, 5, 5), (6, 4, 8, 5)]}
LABELS = [("A", (67, 25), -1, 0), ("Y", (67, 25), 17, 2.5), ("VDD", (126, 25), 1, 7), ("VSS", (8, 25), 0, 4.5)]


@pytest.fixture
def cell(tmp_path):
    return draw(tmp_path / "blk.gds", BOXES, LABELS), schematic(tmp_path / "blk.spice")


def pin(macro, name):
    return next(p for p in macro["pins"] if p[0] == name)


def test_size_origin_and_pins(cell, tmp_path):
    gds, sch = cell
    pins = tmp_path / "blk.pins"
    pins.write_text("# test\nA INPUT ANALOG\nY output analog  # case is free\n")
    macro = lef.build("blk", str(gds), str(sch), str(pins))
    assert (macro["bbox"].left, macro["bbox"].bottom) == (-2, -1)
    assert (macro["bbox"].width(), macro["bbox"].height()) == (20, 10)
    assert [p[:3] for p in macro["pins"]] == [("A", "INPUT", "ANALOG"), ("Y", "OUTPUT", "ANALOG"),
                                              ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
    (layer, polys), = pin(macro, "Y")[3]
    assert layer == "Metal5" and len(polys) == 1 and polys[0].area() == (2 * 2 + 8 * 1) * 1000 ** 2
    assert pin(macro, "VDD")[3][0][0] == "TopMetal1" and pin(macro, "VSS")[3][0][0] == "Metal1"
    # the second Metal1 piece is OBS, the pins' pieces are not; nothing else on Metal5 or TopMetal1
    obs = macro["obs"]
    assert obs["Metal1"].area() == 2 * 1 * 1000 ** 2
    assert obs["Metal5"].is_empty() and obs["TopMetal1"].is_empty()

    text = lef.lef_text(macro)
    assert "MACRO blk\n  CLASS BLOCK ;" in text
    assert "  ORIGIN 2.000 1.000 ;\n  SIZE 20.000 BY 10.000 ;" in text
    assert "  PIN A\n    DIRECTION INPUT ;\n    USE ANALOG ;\n    PORT\n      LAYER Metal5 ;\n" \
           "        RECT -2.000 -1.000 0.000 1.000 ;\n    END\n  END A" in text
    assert "    LAYER Metal1 ;\n      RECT 6.000 4.000 8.000 5.000 ;\n  END\nEND blk" in text
    # every piece of metal is under a PIN or OBS: the RECT areas add up to the drawn metal
    area = sum((float(w[3]) - float(w[1])) * (float(w[4]) - float(w[2]))
               for w in (line.split() for line in text.splitlines()) if w and w[0] == "RECT")
    assert area == pytest.approx(4 + 4 + 8 + 54 + 6 + 2)


def test_defaults_without_a_pins_file(cell):
    macro = lef.build("blk", str(cell[0]), str(cell[1]))
    assert [p[1:3] for p in macro["pins"]] == [("INOUT", "SIGNAL")] * 2 + [("INOUT", "POWER"), ("INOUT", "GROUND")]


def test_two_labels_on_one_piece_give_one_port_and_two_pieces_two(tmp_path):
    boxes = dict(BOXES)
    boxes[M1] = [(-1, 4, 5, 5), (6, 4, 8, 5)]
    labels = LABELS + [("VSS", (8, 25), 4, 4.5), ("VSS", (8, 0), 7, 4.5)]
    macro = lef.build("blk", str(draw(tmp_path / "b.gds", boxes, labels)), str(schematic(tmp_path / "b.spice")))
    assert len(pin(macro, "VSS")[3]) == 2
    assert macro["obs"]["Metal1"].is_empty()


def test_label_in_a_subcell_is_no_port(tmp_path):
    gds = draw(tmp_path / "b.gds", BOXES, [l for l in LABELS if l[0] != "A"])
    layout = db.Layout()
    layout.read(str(gds))
    sub = layout.create_cell("sub")
    sub.shapes(layout.layer(67, 25)).insert(db.DText("A", -1, 0))
    layout.cell("blk").insert(db.DCellInstArray(sub.cell_index(), db.DTrans()))
    layout.write(str(gds))
    with pytest.raises(LefError, match="for the port"):
        lef.build("blk", str(gds), str(schematic(tmp_path / "b.spice")))


@pytest.mark.parametrize("labels, boxes, message", [
    ([l for l in LABELS if l[0] != "Y"], BOXES, "for the port"),                       # a port with no label
    (LABELS + [("Z", (67, 25), 11, 1)], BOXES, "is no port"),                           # a label with no port
    ([l if l[0] != "A" else ("A", (67, 25), 5, 5) for l in LABELS], BOXES, "stands on no Metal5"),
    ([l if l[0] != "A" else ("A", (63, 0), -1, 0) for l in LABELS], BOXES, "for the port"),  # text on no metal layer
])
def test_label_faults_fail(tmp_path, labels, boxes, message):
    gds = draw(tmp_path / "b.gds", boxes, labels)
    with pytest.raises(LefError, match=message):
        lef.build("blk", str(gds), str(schematic(tmp_path / "b.spice")))


@pytest.mark.parametrize("text, message", [
    ("B INPUT SIGNAL\n", "no port"), ("A INPUT\n", "expected PORT DIRECTION USE"),
    ("A SIDEWAYS SIGNAL\n", "direction"), ("A INPUT DIGITAL\n", "use"), ("A INPUT SIGNAL\nA OUTPUT SIGNAL\n", "twice"),
])
def test_garbled_pins_file_fails(cell, tmp_path, text, message):
    pins = tmp_path / "blk.pins"
    pins.write_text(text)
    with pytest.raises(LefError, match=message):
        lef.build("blk", str(cell[0]), str(cell[1]), str(pins))


def test_missing_inputs_fail(cell, tmp_path):
    gds, sch = cell
    for args, message in [(("blk", str(tmp_path / "none.gds"), str(sch)), "missing"),
                          (("other", str(gds), str(sch)), "no cell other"),
                          (("blk", str(gds), str(tmp_path / "none.spice")), "missing"),
                          (("blk", str(gds), str(sch), str(tmp_path / "none.pins")), "missing")]:
        with pytest.raises(LefError, match=message):
            lef.build(*args)
    wrong = schematic(tmp_path / "w.spice", ".subckt blk2 A Y VDD VSS")
    with pytest.raises(LefError, match="no .subckt blk"):
        lef.build("blk", str(gds), str(wrong))


def test_ports_with_continuations_and_parameters(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt blk A Y\n+ VDD VSS w=1u\n.ends\n")
    assert lef.schematic_ports(str(path), "blk") == ["A", "Y", "VDD", "VSS"]


def test_main_writes_the_file_and_fails_with_exit_1(cell, tmp_path, capsys):
    gds, sch = cell
    out = tmp_path / "lef" / "blk.lef"
    assert lef.main(["blk", str(gds), str(sch), str(out)]) == 0
    assert out.read_text().startswith("# ") and "END LIBRARY" in out.read_text()
    assert lef.main(["blk", str(tmp_path / "none.gds"), str(sch), str(tmp_path / "x.lef")]) == 1
    assert not (tmp_path / "x.lef").exists()
