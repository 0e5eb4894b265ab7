"""Tests of the noise contributors' grouping and shares (brivane.noisebench)."""
import numpy as np
import pytest

from brivane.measure import MeasureError
from brivane.noisebench import device_totals, group_of, shares


def test_device_totals_leave_components_out():
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xcore.xin.xm1.nsg13_lv_nmos",
             "onoise_n.xdut.xcore.xin.xm1.nsg13_lv_nmos_idid", "onoise_r.xdut.xll.r1", "onoise_r.xdut.xll.r1_thermal",
             "onoise_n.xdut.xcore.xload.xrl.nr1", "onoise_n.xdut.xcore.xload.xrl.nr1_body thermal noise"]
    assert device_totals(names) == ["n.xdut.xcore.xin.xm1.nsg13_lv_nmos", "r.xdut.xll.r1", "n.xdut.xcore.xload.xrl.nr1"]
    with pytest.raises(MeasureError):
        device_totals(["frequency", "onoise_spectrum"])


def test_groups():
    assert group_of("n.xdut.xcore.xin.xm1.nsg13_lv_nmos") == "m1"
    assert group_of("n.xdut.xcore.xin.xm2.nsg13_lv_nmos") == "m2"
    assert group_of("n.xdut.xcore.xout.xm3.nsg13_lv_nmos") == "m3"
    assert group_of("n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos") == "dac"
    assert group_of("n.xdut.xcore.xdac.xp0.nsg13_lv_pmos") == "dac"
    assert group_of("n.xdut.xcore.xout.xrf.nr1") == "rf_lf"
    assert group_of("r.xdut.xcore.xout.xcf.r1") == "rf_lf"
    assert group_of("r.xdut.xlf.r2") == "rf_lf"
    assert group_of("n.xdut.xcore.xout.xrb.nr1") == "rb_xmu"
    assert group_of("n.xdut.xcore.xout.xmu.nsg13_lv_pmos") == "rb_xmu"
    # the coupling capacitors' series resistance (cmim's R1) is in no group of its own
    assert group_of("r.xdut.xcore.xout.xcc2.r1") == "other"
    assert group_of("r.xdut.xll.r2") == "load"
    # no group's key is a prefix of another's: XM3 is not XM30, XRB not XRBx (the keys end with a dot)
    assert group_of("n.xdut.xcore.xout.xm30.nsg13_lv_nmos") == "other"
    assert group_of("r.xdut.xll.r2") == "load"
    assert group_of("r.xdut.xlad.xl1.r1") == "input"
    assert group_of("r.xdut.xlx.r1") == "interstage"
    assert group_of("rd3") == "other"


def test_shares_known_answer_both_orders():
    # 3 : 1 at the first point, 1 : 3 at the second: the shares follow each point, not the sum
    a = {"n.xdut.xcore.xin.xm1.nsg13_lv_nmos": np.array([3e-18, 1e-18]), "r.xdut.xll.r1": np.array([1e-18, 3e-18])}
    got = shares(a)
    assert got["m1"] == pytest.approx([75, 25]) and got["load"] == pytest.approx([25, 75])
    b = dict(reversed(list(a.items())))
    assert shares(b)["m1"] == pytest.approx([75, 25])


def test_shares_split_output_stage():
    # 1 : 2 : 3 : 4 among M3, DAC, Rf/Lf and R_B/XMU (per point), the second point in the reverse order
    p = {"n.xdut.xcore.xout.xm3.nsg13_lv_nmos": [1e-18, 4e-18], "n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos": [2e-18, 3e-18],
         "n.xdut.xcore.xout.xrf.nr1": [1e-18, 1e-18], "r.xdut.xlf.r1": [2e-18, 1e-18],
         "n.xdut.xcore.xout.xrb.nr1": [1e-18, 0.5e-18], "n.xdut.xcore.xout.xmu.nsg13_lv_pmos": [3e-18, 0.5e-18]}
    got = shares({k: np.array(v) for k, v in p.items()})
    assert got["m3"] == pytest.approx([10, 40]) and got["dac"] == pytest.approx([20, 30])
    assert got["rf_lf"] == pytest.approx([30, 20]) and got["rb_xmu"] == pytest.approx([40, 10])
    assert "backend" not in got


@pytest.mark.parametrize("bad", [{}, {"rd3": np.array([np.nan])}, {"rd3": np.array([-1e-18])}, {"rd3": np.array([0.0])}])
def test_shares_garbled_fail(bad):
    with pytest.raises(MeasureError):
        shares(bad)
