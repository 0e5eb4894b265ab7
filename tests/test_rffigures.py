"""The rf bench's supply fixture (brivane.rfbench: supply_fixture, bond_from_environment, build_deck),
by known answers and inputs that must fail."""

import pytest

from brivane import rfbench
from brivane.rfbench import BenchError


# ---- the supply fixture (design review Z1)

def test_supply_fixture_text():
    assert rfbench.supply_fixture() == rfbench.SUPPLY_IDEAL == "Vdd VDD 0 {vdd}\n"
    assert rfbench.supply_fixture(0, 0.0) == rfbench.SUPPLY_IDEAL
    both = rfbench.supply_fixture(1e-9, 0.3).splitlines()
    assert both[0].startswith("*") and both[1:] == ["Vdd VDDS 0 {vdd}", "Lbond VDDS VDDB 1e-09", "Rbond VDDB VDD 0.3"]
    # a zero element is left out, never written as 0 H or 0 ohm
    assert rfbench.supply_fixture(1e-9, 0).splitlines()[1:] == ["Vdd VDDS 0 {vdd}", "Lbond VDDS VDD 1e-09"]
    assert rfbench.supply_fixture(0, 0.3).splitlines()[1:] == ["Vdd VDDS 0 {vdd}", "Rbond VDDS VDD 0.3"]


@pytest.mark.parametrize("lbond, rbond", [(-1e-9, 0), (0, -0.3), (float("nan"), 0), (0, float("inf")), ("1n", 0), (None, 0)])
def test_supply_fixture_refuses_bad_values(lbond, rbond):
    with pytest.raises(BenchError):
        rfbench.supply_fixture(lbond, rbond)


def test_bond_from_environment():
    assert rfbench.bond_from_environment({}) == (0.0, 0.0)
    assert rfbench.bond_from_environment({"SIGNOFF_LBOND": "1e-09", "SIGNOFF_RBOND": "0.3"}) == (1e-9, 0.3)
    assert rfbench.bond_from_environment({"SIGNOFF_RBOND": "0.3"}) == (0.0, 0.3)
    for bad in ("", "1n", "nan", "-0.3", "abc"):
        with pytest.raises(BenchError):
            rfbench.bond_from_environment({"SIGNOFF_RBOND": bad})


def test_build_deck_with_and_without_the_bond(tmp_path):
    head, net = tmp_path / "h.spice", tmp_path / "n.spice"
    ideal = rfbench.build_deck(head, net)
    assert ideal == rfbench.build_deck(head, net, supply=rfbench.supply_fixture(0, 0))
    assert ideal.count("Vdd VDD 0 {vdd}\n") == 1 and "VDDS" not in ideal
    bonded = rfbench.build_deck(head, net, supply=rfbench.supply_fixture(1e-9, 0.3))
    assert "Vdd VDD 0 {vdd}" not in bonded and bonded.count("Lbond VDDS VDDB 1e-09\n") == 1
    assert bonded.replace(rfbench.supply_fixture(1e-9, 0.3), rfbench.SUPPLY_IDEAL) == ideal
