"""layout/cellform.py: the extracted core in the kit's cell form (fingers merged into drawn cells)."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cellform"
spec = importlib.util.spec_from_file_location("cellform", ROOT / "layout" / "cellform.py")
cellform = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cellform)


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "Xx"]


def caps(text):
    return sum(cellform.number(line.split()[3]) for line in text.splitlines() if line[:1] in "Cc")


def test_fingers_merged_into_cells_as_in_the_schematic():
    text, summary = cellform.merge(str(CASES / "magic.spice"), str(CASES / "schematic.spice"))
    rf = [line for line in devices(text) if "rfmode=1" in line]
    assert len(rf) == 1
    words = rf[0].split()
    # drain, gate, source, bulk as in the schematic (Xa's XM1: D on OUT), not as finger X2 was written
    assert words[:6] == ["Xxa_xm1", "OUT", "G", "S", "VSS", "sg13_lv_nmos"]
    params = dict(w.split("=") for w in words[6:])
    assert (params["w"], params["l"], params["ng"], params["m"]) == ("4u", "0.13u", "2", "2")
    assert params["pre_layout"] == "0"
    # junction areas summed on the schematic's drain and source sides, per cell (m multiplies them):
    # drain 0.2 + 0.1 (X2 turned round) + 0.2 + 0.2 = 0.7 pm2 over 2 cells
    got = {k: cellform.number(params[k]) for k in ("ad", "as", "pd", "ps")}
    assert got["ad"] == pytest.approx(0.35e-12) and got["as"] == pytest.approx(0.70e-12)
    assert got["pd"] == pytest.approx(4.35e-6) and got["ps"] == pytest.approx(5.40e-6)
    assert summary["fingers"] == 4 and summary["cells"] == 1


def test_every_capacitor_and_other_device_kept():
    source = (CASES / "magic.spice").read_text()
    text, summary = cellform.merge(str(CASES / "magic.spice"), str(CASES / "schematic.spice"))
    assert caps(text) == pytest.approx(caps(source)) == pytest.approx(4.0e-15)
    assert summary["caps"] == 3 and summary["cap_sum"] == pytest.approx(4.0e-15)
    others = [line for line in devices(text) if "rfmode=1" not in line]
    assert [line.split()[0] for line in others] == ["X0", "X5", "X6"]     # dummy, plain pmos, cmim
    assert re.search(r"^\.subckt core G S OUT VSS$", text, re.M) and text.rstrip().endswith(".ends core")


def test_group_that_does_not_divide_into_cells_fails():
    with pytest.raises(cellform.CellFormError, match="do not divide"):
        cellform.merge(str(CASES / "magic_three_fingers.spice"), str(CASES / "schematic.spice"))


def test_unknown_cell_size_fails():
    with pytest.raises(cellform.CellFormError, match="no RF cell of that size"):
        cellform.merge(str(CASES / "magic_unknown_size.spice"), str(CASES / "schematic.spice"))


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(cellform.CellFormError, match="missing"):
        cellform.merge(str(tmp_path / "nothing.spice"), str(CASES / "schematic.spice"))
    with pytest.raises(cellform.CellFormError, match="missing"):
        cellform.merge(str(CASES / "magic.spice"), str(tmp_path / "nothing.spice"))
    with pytest.raises(cellform.CellFormError, match="not a number"):
        cellform.merge(str(CASES / "magic_garbled.spice"), str(CASES / "schematic.spice"))
    # the command says so and exits 1, writing nothing
    out = tmp_path / "out.spice"
    assert cellform.main([str(CASES / "magic_three_fingers.spice"), str(CASES / "schematic.spice"), str(out)]) == 1
    assert not out.exists()


def test_already_merged_netlist_is_refused(tmp_path):
    merged = tmp_path / "merged.spice"
    assert cellform.main([str(CASES / "magic.spice"), str(CASES / "schematic.spice"), str(merged)]) == 0
    with pytest.raises(cellform.CellFormError, match="already merged"):
        cellform.merge(str(merged), str(CASES / "schematic.spice"))
