"""layout/padform.py: the RF pad block's extracted netlist (Magic's wiring with the kit's ESD instances)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "padform"
spec = importlib.util.spec_from_file_location("padform", ROOT / "layout" / "padform.py")
padform = importlib.util.module_from_spec(spec)
spec.loader.exec_module(padform)


def merged(magic="magic.spice", schematic="schematic.spice"):
    return padform.merge(str(CASES / magic), str(CASES / schematic))


def caps(text):
    return sum(padform.number(line.split("$")[0].split()[3]) for line in text.splitlines()
               if line.startswith(("C", "c")))


def test_esd_instances_added_on_the_schematic_nets():
    text, summary = merged()
    devices = [line.split() for line in text.splitlines() if line.startswith(("X", "x"))]
    assert devices == [["XDp", "VDD", "PAD", "VSS", "diodevdd_2kv"],
                       ["XDn", "VDD", "PAD", "VSS", "diodevss_2kv", "m=1"]]
    assert summary["esd"] == 2
    lines = text.splitlines()
    assert lines[0] == ".subckt rfpad PAD VDD VSS" and lines[-1] == ".ends rfpad"


def test_every_capacitor_kept():
    text, summary = merged()
    # 15 + 45 + 30 fF: a factor of 2 or a lost capacitor shows here
    assert summary["caps"] == 3 and summary["cap_sum"] == pytest.approx(90e-15)
    assert caps(text) == pytest.approx(90e-15)
    assert caps((CASES / "magic.spice").read_text()) == pytest.approx(caps(text))


def test_main_writes_the_netlist(tmp_path):
    out = tmp_path / "rfpad_cells.spice"
    assert padform.main([str(CASES / "magic.spice"), str(CASES / "schematic.spice"), str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* rfpad, written by layout/padform.py") and "90.00 fF" in text.splitlines()[0]
    assert caps(text) == pytest.approx(90e-15)


def test_wiring_leaves_out_the_esd_instances(tmp_path):
    out = tmp_path / "wiring.spice"
    assert padform.main(["--wiring", str(CASES / "schematic.spice"), str(out)]) == 0
    lines = out.read_text().splitlines()
    assert ".subckt rfpad PAD VDD VSS" in lines and lines[-1] == ".ends rfpad"
    assert not [line for line in lines if line.startswith(("X", "x", "+"))]


def test_missing_input_fails(tmp_path):
    with pytest.raises(padform.PadFormError, match="missing"):
        merged(magic="no_such_file.spice")
    with pytest.raises(padform.PadFormError, match="missing"):
        merged(schematic="no_such_file.spice")
    assert padform.main([str(CASES / "no_such_file.spice"), str(CASES / "schematic.spice"),
                         str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_garbled_value_fails():
    with pytest.raises(padform.PadFormError, match="not a number"):
        merged(magic="magic_garbled.spice")


def test_unreadable_line_fails():
    with pytest.raises(padform.PadFormError, match="cannot read device line"):
        merged(magic="magic_no_value.spice")


def test_truncated_netlist_fails():
    with pytest.raises(padform.PadFormError, match="no .subckt rfpad"):
        merged(magic="magic_truncated.spice")


def test_nets_that_do_not_match_fail():
    with pytest.raises(padform.PadFormError, match="nets do not match"):
        merged(magic="magic_other_nets.spice")
    with pytest.raises(padform.PadFormError, match="nets do not match"):
        merged(schematic="schematic_loose_net.spice")


def test_already_merged_netlist_fails():
    with pytest.raises(padform.PadFormError, match="already holds diodevdd_2kv"):
        merged(magic="magic_merged.spice")


def test_schematic_without_esd_fails(tmp_path):
    with pytest.raises(padform.PadFormError, match="no ESD instance"):
        merged(schematic="schematic_no_esd.spice")
    assert padform.main(["--wiring", str(CASES / "schematic_no_esd.spice"), str(tmp_path / "w.spice")]) == 1
