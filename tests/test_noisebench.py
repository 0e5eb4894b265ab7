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
    assert group_of("n.xdut.xcore.xdac.xpb3.nsg13_lv_pmos") == "backend"
    assert group_of("n.xdut.xcore.xout.xrf.nr1") == "backend"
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


@pytest.mark.parametrize("bad", [{}, {"rd3": np.array([np.nan])}, {"rd3": np.array([-1e-18])}, {"rd3": np.array([0.0])}])
def test_shares_garbled_fail(bad):
    with pytest.raises(MeasureError):
        shares(bad)
