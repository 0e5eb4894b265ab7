"""Known answers for the ladder synthesis's own arithmetic (brivane/ladder_synth.py)."""
import math

import numpy as np
import pytest

from brivane import ladder_synth as L

F = np.array([3.1e9, 6.0e9, 10.6e9])
# a ladder that is a through line: series arms of ~0 H (ind_q8 loss ~0) and 1 F, shunt arm open
THROUGH = np.array([1e-18, 1.0, 1.0, 1e-24, 1e-18])


def amp(s11=0.0, nf_db=0.0, sopt=0.0, rn=0.0):
    one = np.ones_like(F)
    return (s11 * one + 0j, nf_db * one, sopt * one + 0j, rn * one)


@pytest.fixture
def no_pad(monkeypatch):
    monkeypatch.setattr(L, "CPAD", 0.0)


def test_through_ladder_matched_amplifier(no_pad):
    gamma, nf = L.response(F, amp(nf_db=10 * math.log10(2)), THROUGH, temp=16.85)
    assert np.all(gamma < 1e-6)
    assert np.allclose(nf, 10 * math.log10(2), atol=1e-4)


def test_noise_referred_to_290_k(no_pad):
    # ngspice's sp reads F against a source at the circuit's temperature: F - 1 scales by T/290 K
    _, hot = L.response(F, amp(nf_db=10 * math.log10(2)), THROUGH, temp=105.0)
    assert np.allclose(hot, 10 * math.log10(1 + 378.15 / 290), atol=1e-4)
    _, cold = L.response(F, amp(nf_db=10 * math.log10(2)), THROUGH, temp=-40.0)
    assert np.allclose(cold, 10 * math.log10(1 + 233.15 / 290), atol=1e-4)


def test_mismatch_and_source_noise_term(no_pad):
    # S11 = 0.5 (150 ohm) behind a through line reads |Gamma| = 0.5, not -0.5 or 0.25
    gamma, _ = L.response(F, amp(s11=0.5), THROUGH, temp=16.85)
    assert np.allclose(gamma, 0.5, atol=1e-6)
    # Rn = 50 ohm with Yopt = 1/150 S against Ys = 1/50 S: F = 1 + Rn/Gs |Ys - Yopt|^2 = 1 + 4/9
    _, nf = L.response(F, amp(sopt=0.5, rn=50.0), THROUGH, temp=16.85)
    assert np.allclose(nf, 10 * math.log10(1 + 4 / 9), atol=1e-4)


def test_lossy_ladder_at_290_k_reads_its_loss(no_pad):
    # a noiseless amplifier behind a lossy series arm (1 nH ind_q8 at 0 Hz-like values): F = 1/Ga
    lossy = np.array([1e-9, 1.0, 1.0, 1e-24, 1e-18])
    _, nf = L.response(F, amp(), lossy, temp=16.85)
    m = L.abcd_ladder(F, lossy)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    zout = (d * 50 + b) / (a + c * 50)
    ga = 50 * np.abs(1 / (a + c * 50)) ** 2 / zout.real
    assert np.all(ga < 1)
    assert np.allclose(nf, -10 * np.log10(ga), atol=1e-6)


def test_corners_from_the_limits_file():
    table = {name: (text, temp, cap) for name, text, temp, cap in L.corners()}
    assert set(table) == {"tt", "ss_hot", "ss_drop", "ss_cold", "ff_cold"}
    assert "mos_tt" in table["tt"][0] and "res_typ" in table["tt"][0] and table["tt"][2] == 1.0
    assert "res_bcs" in table["ss_hot"][0] and table["ss_hot"][2] == 1.1 and table["ss_hot"][1] == 105
    assert table["ff_cold"][2] == 0.9 and ".param vdd=1.32" in table["ff_cold"][0]
    with pytest.raises(SystemExit):
        L.corners(["tt", "nope"])


def test_amplifier_without_its_ladder(tmp_path):
    text = L.amp_subckt(0.55)
    assert ".subckt amp G RFOUT IREF VDD VSS" in text
    assert not any(line.split()[:1] == ["Xlad"] for line in text.splitlines())
    xls = [line for line in text.splitlines() if line.split()[:1] == ["XLs"]]
    assert len(xls) == 1 and "l=0.55n" in xls[0]
    broken = tmp_path / "top.spice"
    broken.write_text(".subckt brivane RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS\nXlad RFIN G VB1 VSS ladder\n.ends\n")
    with pytest.raises(RuntimeError):
        L.amp_subckt(0.55, top=str(broken))


def test_drawn_pad_admittance_is_used_as_given():
    y = np.array([1e-3j, 2e-3j, 3e-3j])
    assert L.pad_admittance(F, y) is y
    with pytest.raises(ValueError):
        L.pad_admittance(F, y[:2])
    # the estimate: 50 fF alone at 6 GHz reads j 1.885 mS; the ESD pair adds to it
    assert abs(L.pad_admittance(F)[1] - 2j * math.pi * 6e9 * 50e-15) < 1e-9
    assert L.pad_admittance(F, 1.2)[1].imag > L.pad_admittance(F)[1].imag
