"""The rf bench end to end on the 6 dB pad stand-in: figures against the analytic answer (pad plus
the bench's 50 fF pads), the output form, and a non-zero exit on every failure."""

import math

import numpy as np
import pytest

from conftest import CASES, figures, header, run_bench

EXPECTED_NAMES = {"s11_max_db", "s21_min_db", "s21_6g_db", "nf_mean_db", "nf_6g_db", "mu_min", "mu_min_trim", "mu_min_c0",
                  "mu_min_c15", "mu_min_2g30", "code", "trim_err_db", "in_window", "trim_temp", "trim_vdd", "meas_temp", "meas_vdd",
                  "s11_lo_max_db", "tilt_db", "s21_min_c15_db", "s22_max_db", "gd_pp_ps", "fidelity", "i_vdd_ma"}


def pad_s21_s22(freq):
    """Complex S21 and S22 of the stand-in at code 15 (shunt 50 fF, pi pad, shunt 50 fF in 50 ohm)."""
    out = []
    for omega in 2 * np.pi * np.asarray(freq, float):
        shunt = lambda y: np.array([[1, 0], [y, 1]], complex)
        series = lambda z: np.array([[1, z], [0, 1]], complex)
        a, b, c, d = (shunt(1j * omega * 50e-15) @ shunt(1 / 150) @ series(37.5) @ shunt(1 / 150)
                      @ shunt(1j * omega * 50e-15)).ravel()
        den = a + b / 50 + c * 50 + d
        out.append((2 / den, (-a + b / 50 - c * 50 + d) / den))
    return np.array(out).T


def analytic(freq, temp, rcode=0.0):
    """S-parameters, mu and NF of shunt 50 fF, pi pad 150/37.5/150, the stand-in's series code
    resistor rcode (0 at code 15, 150 ohm at code 0), shunt 50 fF in 50 ohm (ABCD);
    NF of a passive network at uniform T from a matched source: F = 1 + (T/290)(1/Ga - 1)."""
    w = 2 * np.pi * np.asarray(freq, float)
    out = []
    for omega in w:
        shunt = lambda y: np.array([[1, 0], [y, 1]], complex)
        series = lambda z: np.array([[1, z], [0, 1]], complex)
        abcd = shunt(1j * omega * 50e-15) @ shunt(1 / 150) @ series(37.5) @ shunt(1 / 150) @ series(rcode) @ shunt(1j * omega * 50e-15)
        a, b, c, d = abcd.ravel()
        den = a + b / 50 + c * 50 + d
        s11, s21 = (a + b / 50 - c * 50 - d) / den, 2 / den
        s22, s12 = (-a + b / 50 - c * 50 + d) / den, 2 * (a * d - b * c) / den
        delta = s11 * s22 - s12 * s21
        mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
        ga = abs(s21) ** 2 / (1 - abs(s22) ** 2)
        f = 1 + (temp + 273.15) / 290 * (1 / ga - 1)
        out.append((20 * np.log10(abs(s11)), 20 * np.log10(abs(s21)), mu, 10 * np.log10(f)))
    return np.array(out)


@pytest.mark.parametrize("temp, vdd", [(27.0, 1.2), (105.0, 1.08)])
def test_pad_end_to_end(tmp_path, temp, vdd):
    done = run_bench(tmp_path, header(tmp_path, temp=temp, vdd=vdd), temp=temp, vdd=vdd)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert set(got) == EXPECTED_NAMES
    band = np.linspace(3.1e9, 10.6e9, 76)
    span = np.linspace(0.1e9, 30e9, 300)
    exact = analytic(band, temp)
    assert got["s11_max_db"] == pytest.approx(exact[:, 0].max(), abs=0.05)
    assert got["s21_min_db"] == pytest.approx(exact[:, 1].min(), abs=0.002)
    assert got["s21_min_c15_db"] == pytest.approx(exact[:, 1].min(), abs=0.002)
    assert got["s21_6g_db"] == pytest.approx(analytic([6e9], temp)[0, 1], abs=0.002)
    low = analytic(np.linspace(2.9e9, 3.5e9, 7), temp)
    assert got["s11_lo_max_db"] == pytest.approx(low[:, 0].max(), abs=0.05)
    assert got["tilt_db"] == pytest.approx(analytic([10.6e9], temp)[0, 1] - analytic([6e9], temp)[0, 1], abs=0.002)
    # The stand-in's supply: 10 kOhm with tc1 = 0.01/K from 27 C, plus the bench's 50 uA IREF
    assert got["i_vdd_ma"] == pytest.approx(1e3 * vdd / (10e3 * (1 + 0.01 * (temp - 27))) + 0.05, rel=2e-3)
    # mu at the held code 15 (the plain pad) and at code 0 (150 ohm more in series): the least of both
    mu15, mu0 = analytic(span, temp)[:, 2], analytic(span, temp, rcode=150.0)[:, 2]
    assert got["mu_min_c15"] == pytest.approx(mu15.min(), abs=0.002)
    assert got["mu_min_c0"] == pytest.approx(mu0.min(), abs=0.002)
    assert got["mu_min"] == pytest.approx(min(mu15.min(), mu0.min()), abs=0.002)
    rf = span >= 2e9
    assert got["mu_min_2g30"] == pytest.approx(min(mu15[rf].min(), mu0[rf].min()), abs=0.002)
    assert got["nf_mean_db"] == pytest.approx(exact[:, 3].mean(), abs=0.02)
    # S22 (the pad is symmetric at code 15), the group delay's spread (0.027 ps about 2.5 ps: the pads' 50 fF
    # against 37.5 ohm, from the phase's analytic derivative) and the pulse through it (all but whole)
    s21, s22 = pad_s21_s22(band)
    assert got["s22_max_db"] == pytest.approx(20 * np.log10(np.abs(s22)).max(), abs=0.05)
    fine = np.linspace(3.1e9, 10.6e9, 7501)
    phase = np.unwrap(np.angle(pad_s21_s22(fine)[0]))
    delay = -np.gradient(phase, 2 * np.pi * fine)
    assert 0.01e-12 < delay.max() - delay.min() < 0.1e-12
    assert got["gd_pp_ps"] == pytest.approx((delay.max() - delay.min()) * 1e12, abs=0.003)
    assert 0.9999 < got["fidelity"] <= 1
    assert got["nf_6g_db"] == pytest.approx(analytic([6e9], temp)[0, 3], abs=0.02)
    # The stand-in's S21 rises with the code but stays a passive pad: the trim ends at code 15, 16 dB
    # short of the target, where the stand-in is the plain 6 dB pad.
    assert got["code"] == 15 and got["in_window"] == 0
    assert got["trim_err_db"] == pytest.approx(analytic([6e9], 27.0)[0, 1] - 10, abs=0.002)
    assert (got["trim_temp"], got["trim_vdd"], got["meas_temp"], got["meas_vdd"]) == (27.0, 1.2, temp, vdd)
    assert "trim: code 0 -> " in done.stdout and "trim: code 15 -> " in done.stdout


def test_nf_is_the_pad_at_its_temperature(tmp_path):
    """At -40 C the pad's NF falls to about 5.33 dB (F = 1 + 3*233.15/290), not the 27 C value."""
    done = run_bench(tmp_path, header(tmp_path, temp=-40, vdd=1.32), temp=-40, vdd=1.32)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["nf_6g_db"] == pytest.approx(10 * math.log10(1 + 3 * 233.15 / 290), abs=0.03)


def test_failing_simulation_exits_nonzero(tmp_path):
    done = run_bench(tmp_path, header(tmp_path), top=CASES / "brivane_broken.spice")
    assert done.returncode != 0
    assert "rf bench failed" in done.stderr
    assert not [line for line in done.stdout.splitlines() if " = " in line]


@pytest.mark.parametrize("what", ["header", "netlist", "top"])
def test_missing_input_exits_nonzero(tmp_path, what):
    head = header(tmp_path)
    kwargs = {"header": dict(head=tmp_path / "absent.spice"), "netlist": dict(netlist=tmp_path / "absent.spice"),
              "top": dict(top=tmp_path / "absent.spice")}[what]
    done = run_bench(tmp_path, **({"head": head} | kwargs))
    assert done.returncode != 0 and "rf bench failed" in done.stderr


def test_missing_subcircuit_exits_nonzero(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    done = run_bench(tmp_path, header(tmp_path), netlist=empty)  # pad6db undefined
    assert done.returncode != 0 and "rf bench failed" in done.stderr


def test_bond_wire_from_the_corner(tmp_path, monkeypatch):
    """rbond 10 kOhm and lbond 1 nH in series with the stand-in's 10 kOhm supply load and the bench's 50 uA
    IREF (both on the macro's pin): V(VDD) = (1.2 - 10k x 50u) / 2 = 0.35 V, I(VDD) = 35 + 50 uA."""
    monkeypatch.setenv("SIGNOFF_LBOND", "1e-09")
    monkeypatch.setenv("SIGNOFF_RBOND", "10000")
    done = run_bench(tmp_path, header(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["i_vdd_ma"] == pytest.approx(0.085, rel=2e-3)
    deck = (tmp_path / "rf.sp").read_text()
    assert "Vdd VDDS 0 {vdd}\nLbond VDDS VDDB 1e-09\nRbond VDDB VDD 10000\n" in deck
    monkeypatch.setenv("SIGNOFF_RBOND", "0.3 ohm")
    done = run_bench(tmp_path, header(tmp_path))
    assert done.returncode != 0 and "rf bench failed" in done.stderr and "SIGNOFF_RBOND" in done.stderr
