"""The rf bench's band figures from its S-parameter sweep (brivane.rfbench: band_group_delay_pp,
impulse_fidelity) and its supply fixture (supply_fixture, bond_from_environment, build_deck), by known
answers and inputs that must fail. The fidelity's known answers are computed here in the time domain,
on a 0.1 ps grid from the pulse's closed form, apart from the bench's frequency-domain route."""

import math

import numpy as np
import pytest

from brivane import records, rfbench
from brivane.measure import MeasureError
from brivane.rfbench import BenchError

FREQ = np.arange(1, 301) * 0.1e9  # the rf bench's sweep: 0.1 to 30 GHz in 0.1 GHz steps
FINE = 0.1e-12


def delay(tau, freq=FREQ):
    return np.exp(-2j * np.pi * freq * tau)


def best_correlation(x, y, lags):
    """max over the lags (in samples, y later than x) of sum x y(+lag) / sqrt(sum x^2 sum y^2)."""
    norm = math.sqrt(np.sum(x * x) * np.sum(y * y))
    return max(float(np.sum(x[:x.size - k] * y[k:]) if k >= 0 else np.sum(x[-k:] * y[:k])) / norm for k in lags)


def time_domain():
    t = np.arange(-2e-9, 2e-9, FINE)
    return t, records.pulse(t)


@pytest.mark.parametrize("tau", [0.0, 3e-12, 123.4e-12, 600e-12])
def test_fidelity_of_a_pure_delay_is_one(tau):
    assert rfbench.impulse_fidelity(FREQ, delay(tau)) == pytest.approx(1.0, abs=1e-5)
    assert rfbench.impulse_fidelity(FREQ, 3.0 * delay(tau)) == pytest.approx(1.0, abs=1e-5)  # scale-free


def test_fidelity_of_an_inverted_pulse():
    """-x: the signed definition reads the best match of x with -x shifted, about half a carrier period
    (73 ps) off: 0.739, not 1."""
    t, x = time_domain()
    expected = best_correlation(x, -x, range(0, 1500))
    assert 0.7 < expected < 0.78
    assert rfbench.impulse_fidelity(FREQ, -delay(200e-12)) == pytest.approx(expected, abs=1e-3)


def test_fidelity_of_a_differentiator():
    """H = j f / fc (and 200 ps of delay): the output is x'(t) / (2 pi fc), from the closed form."""
    t, x = time_domain()
    s, w = records.PULSE_SIGMA, 2 * math.pi * records.PULSE_FC
    dx = np.exp(-0.5 * (t / s) ** 2) * (-t / s ** 2 * np.cos(w * t) - w * np.sin(w * t))
    expected = best_correlation(x, dx, range(-1000, 1000))
    assert 0.85 < expected < 0.95
    h = 1j * FREQ / records.PULSE_FC * delay(200e-12)
    assert rfbench.impulse_fidelity(FREQ, h) == pytest.approx(expected, abs=1e-3)


def test_fidelity_of_a_first_order_lowpass():
    """H = 1 / (1 + j f / 5 GHz): the output is x convolved with wp exp(-wp t), here step by step."""
    t, x = time_domain()
    wp = 2 * math.pi * 5e9
    h = wp * np.exp(-wp * np.arange(0, 1e-9, FINE)) * FINE
    y = np.convolve(x, h)[:x.size]
    expected = best_correlation(x, y, range(0, 2000))
    assert 0.95 < expected < 0.995
    assert rfbench.impulse_fidelity(FREQ, 1 / (1 + 1j * FREQ / 5e9)) == pytest.approx(expected, abs=1e-3)


def lowpass2_delay(freq, f0, q):
    """Group delay of 1 / (1 - (f/f0)^2 + j f / (q f0)) in closed form (s)."""
    w, w0 = 2 * np.pi * np.asarray(freq), 2 * np.pi * f0
    return (w0 / q) * (w0 ** 2 + w ** 2) / ((w0 ** 2 - w ** 2) ** 2 + (w * w0 / q) ** 2)


def test_group_delay_spread_known_answers_both_ways():
    # a pure delay: no spread
    assert rfbench.band_group_delay_pp(FREQ, delay(250e-12)) == pytest.approx(0.0, abs=1e-16)
    # first-order low-pass at 5 GHz: tau = 1/(2 pi fp) / (1 + (f/fp)^2), falling across the band
    fp = 5e9
    expected = 1 / (2 * math.pi * fp) * (1 / (1 + (3.1 / 5) ** 2) - 1 / (1 + (10.6 / 5) ** 2))
    assert expected * 1e12 == pytest.approx(17.199, abs=1e-3)
    assert rfbench.band_group_delay_pp(FREQ, 1 / (1 + 1j * FREQ / fp)) == pytest.approx(expected, abs=0.01e-12)
    # second-order low-pass at 20 GHz, Q 0.9: the delay rises across the band
    h = 1 / (1 - (FREQ / 20e9) ** 2 + 1j * FREQ / (0.9 * 20e9))
    band = FREQ[(FREQ > 3.05e9) & (FREQ < 10.65e9)]
    tau = lowpass2_delay(band, 20e9, 0.9)
    assert tau[-1] > tau[0]
    assert rfbench.band_group_delay_pp(FREQ, h) == pytest.approx(tau.max() - tau.min(), abs=0.01e-12)


@pytest.mark.parametrize("case", ["short_top", "short_bottom", "nan", "unequal", "coarse", "zero", "text", "uneven"])
def test_garbled_sweeps_fail(case):
    freq, s21 = FREQ.copy(), 1 / (1 + 1j * FREQ / 5e9) * delay(200e-12)
    if case == "short_top":       # 0.1 to 9 GHz: the band's top and most of the pulse above 9 GHz missing
        freq, s21 = freq[:90], s21[:90]
    elif case == "short_bottom":  # 3.5 to 30 GHz
        freq, s21 = freq[34:], s21[34:]
    elif case == "nan":
        s21[50] = np.nan
    elif case == "unequal":
        s21 = s21[:-1]
    elif case == "coarse":        # 3 ns of delay: 108 degrees a step, too coarse to unwrap
        s21 = delay(3e-9)
    elif case == "zero":
        s21[60] = 0
    elif case == "text":
        s21 = np.array(["x"] * freq.size)
    elif case == "uneven":
        freq = freq.copy()
        freq[100] += 0.03e9
    # the group delay takes an uneven sweep; the fidelity takes a zero (a notch) and needs no unwrapping
    if case != "uneven":
        with pytest.raises((MeasureError, ValueError)):
            rfbench.band_group_delay_pp(freq, s21)
    if case not in ("zero", "coarse"):
        with pytest.raises((MeasureError, ValueError)):
            rfbench.impulse_fidelity(freq, s21)


@pytest.mark.parametrize("tau", [-0.1e-9, 1.05e-9, 1.3e-9, 1.5e-9, 3e-9])
def test_fidelity_fails_when_the_pulse_leaves_its_slot(tau):
    for inside in (-0.05e-9, 1e-9):
        assert rfbench.impulse_fidelity(FREQ, delay(inside)) == pytest.approx(1.0, abs=1e-5)
    with pytest.raises(MeasureError, match="slot"):  # its energy outside, or its peak at the lag range's end
        rfbench.impulse_fidelity(FREQ, delay(tau))


def test_fidelity_fails_on_a_sweep_that_misses_the_pulse():
    band_only = (FREQ >= 3.1e9 * (1 - 1e-9)) & (FREQ <= 10.6e9 * (1 + 1e-9))
    with pytest.raises(MeasureError, match="energy lies outside the sweep"):
        rfbench.impulse_fidelity(FREQ[band_only], delay(200e-12)[band_only])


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
