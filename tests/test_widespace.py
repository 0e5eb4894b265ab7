"""Known answers of layout/widespace.py (the kit's wide-line spacing rules M1.e/f, Mn.e/f) on small
layouts drawn here with KLayout, its rule table against the kit's, and the inputs that must fail."""
import json
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import widespace  # noqa: E402
from widespace import WideSpaceError  # noqa: E402

M1, M2, M3, M4 = 8, 10, 30, 50


def draw(path, boxes, sub=None):
    """A GDS with top cell 'top': boxes {layer: [(l, b, r, t) um]} on datatype 0, and `sub` the same
    for a subcell placed once at (0, 0)."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("top")
    for cell, spec in ((top, boxes), (ly.create_cell("sub") if sub else None, sub)):
        if cell is None:
            continue
        for layer, rects in spec.items():
            for r in rects:
                cell.shapes(ly.layer(layer, 0)).insert(db.DBox(*r))
        if cell is not top:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, 0)))
    ly.write(str(path))
    return str(path)


def bars(gap, w_left=0.835, w_right=0.835, y_left=(26.63, 30.42), y_right=(24.43, 28.885), x=39.99):
    """Two vertical bars side by side: the left one from x, the right one gap um to its right."""
    return [(x, y_left[0], x + w_left, y_left[1]),
            (x + w_left + gap, y_right[0], x + w_left + gap + w_right, y_right[1])]


def found(tmp_path, boxes, **kw):
    return widespace.places(draw(tmp_path / "t.gds", boxes, **kw))


def only(result, rule):
    """The places of `rule`, after checking that every other rule has none."""
    assert all(not v for k, v in result.items() if k != rule), result
    return result[rule]


def test_core_bars_0p23_apart(tmp_path):
    # two Metal3 bars 0.835 um wide, 0.23 um apart (above M3.b's 0.21 um), 2.255 um side by side
    pts = only(found(tmp_path, {M3: bars(0.23)}), "M3.e")
    assert pts == [(40.94, 27.757)]


def test_space_at_the_rule_passes(tmp_path):
    assert not any(found(tmp_path, {M3: bars(0.24)}).values())
    # half the rule's space is a place too
    assert only(found(tmp_path, {M3: bars(0.12)}), "M3.e") == [(40.885, 27.757)]


def test_width_must_exceed_the_rule(tmp_path):
    # both lines exactly 0.39 um wide are not wider than 0.39 um; 0.40 um is
    assert not any(found(tmp_path, {M3: bars(0.22, 0.39, 0.39)}).values())
    assert len(only(found(tmp_path, {M3: bars(0.22, 0.40, 0.39)}), "M3.e")) == 1


@pytest.mark.parametrize("w_left, w_right", [(0.8, 0.3), (0.3, 0.8)])
def test_wide_line_on_either_side(tmp_path, w_left, w_right):
    # a wide and a narrow line: a place whichever of the two is the wide one
    assert len(only(found(tmp_path, {M3: bars(0.22, w_left, w_right)}), "M3.e")) == 1
    # and none when both are narrow
    assert not any(found(tmp_path, {M3: bars(0.22, 0.3, 0.3)}).values())


def test_parallel_run_must_exceed_the_rule(tmp_path):
    run = {1.0: (0.0, 1.0), 1.1: (0.0, 1.1)}
    for length, n in ((1.0, 0), (1.1, 1)):
        y = run[length]
        got = found(tmp_path, {M3: bars(0.22, y_left=y, y_right=y)})
        assert len(got["M3.e"]) == n, (length, got)


def test_each_metal_its_own_rule(tmp_path):
    # 0.31 um lines 0.21 um apart: wider than M1.e's 0.3 um, not than Mn.e's 0.39 um
    geom = bars(0.21, 0.31, 0.31)
    assert len(only(found(tmp_path, {M1: geom}), "M1.e")) == 1
    assert not any(found(tmp_path, {M2: geom}).values())
    # M1 at 0.23 um: M1.e's space is 0.22 um, Metal2's 0.24 um
    wide = bars(0.23, 0.8, 0.8)
    assert not any(found(tmp_path, {M1: wide}).values())
    assert len(only(found(tmp_path, {M2: wide}), "M2.e")) == 1


def test_f_rule_wide_plate(tmp_path):
    # a plate 10.5 um wide and a line 0.5 um from it: Mn.f (0.6 um over more than 10 um), not Mn.e
    plate = (0.0, 0.0, 10.5, 12.0)
    assert len(only(found(tmp_path, {M4: [plate, (11.0, 0.0, 11.3, 12.0)]}), "M4.f")) == 1
    assert not any(found(tmp_path, {M4: [plate, (11.0, 0.0, 11.3, 9.0)]}).values())
    assert not any(found(tmp_path, {M4: [(0.0, 0.0, 10.0, 12.0), (10.5, 0.0, 10.8, 12.0)]}).values())


def test_subcells_are_read(tmp_path):
    # one bar in the top cell, the other in a placed subcell (as the kit's PCells are)
    b = bars(0.23)
    assert only(found(tmp_path, {M3: b[:1]}, sub={M3: b[1:]}), "M3.e") == [(40.94, 27.757)]


def test_main_exit_codes(tmp_path, capsys):
    good = draw(tmp_path / "good.gds", {M3: bars(0.24)})
    bad = draw(tmp_path / "bad.gds", {M3: bars(0.23)})
    assert widespace.main([good]) == 0
    assert widespace.main([good, bad]) == 1
    out = capsys.readouterr().out
    assert "bad.gds M3.e: 1 places" in out and "(40.94, 27.757)" in out
    assert widespace.main([]) == 2


def test_missing_file(tmp_path):
    with pytest.raises(WideSpaceError, match="no such file"):
        widespace.places(str(tmp_path / "none.gds"))
    assert widespace.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file(tmp_path):
    p = tmp_path / "garbled.gds"
    p.write_text("this is no layout\n")
    with pytest.raises(WideSpaceError, match="not a readable layout"):
        widespace.places(str(p))


def test_no_metal_fails(tmp_path):
    with pytest.raises(WideSpaceError, match="no shape on Metal1 to Metal5"):
        widespace.places(draw(tmp_path / "t.gds", {1: [(0, 0, 5, 5)]}))


def test_two_top_cells_fail(tmp_path):
    ly = db.Layout()
    for name in ("a", "b"):
        ly.create_cell(name).shapes(ly.layer(M3, 0)).insert(db.DBox(0, 0, 1, 1))
    p = str(tmp_path / "two.gds")
    ly.write(p)
    with pytest.raises(WideSpaceError, match="2 top cells"):
        widespace.places(p)


def test_table_is_the_kits():
    # the rule values as the kit's DRC deck reads them (its technology JSON)
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    rules = json.loads(path.read_text())
    flat = {}

    def walk(d):
        for k, v in d.items():
            if isinstance(v, dict):
                walk(v)
            else:
                flat[k] = v
    walk(rules)
    table = {r: (w, run, s) for r, _, w, run, s in widespace.RULES}
    for rule, key in (("M1.e", "M1_e"), ("M1.f", "M1_f"), ("M3.e", "Mn_e"), ("M5.f", "Mn_f")):
        assert table[rule] == (flat[key + "_w"], flat[key + "_cr"], flat[key]), rule
    for n in (2, 3, 4, 5):
        assert table["M%d.e" % n] == table["M3.e"] and table["M%d.f" % n] == table["M5.f"]
    layers = {r: layer for r, layer, _, _, _ in widespace.RULES}
    assert [layers["M%d.e" % n] for n in range(1, 6)] == [8, 10, 30, 50, 67]
