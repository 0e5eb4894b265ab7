"""The records bench (brivane/records.py) and its measurements (measure.uniform, tones, iip3,
iip3_two_tone, group_delay, fidelity): known answers by hand, through ngspice on the 6 dB pad
stand-in and through the compiled model against its own equations; worst-case picks in both orders;
garbled and missing inputs that must fail. Tables are in tests/cases/iip3_*.txt."""

import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from brivane import measure, modelbench, modelfit, records
from brivane.measure import MeasureError
from brivane.ngsession import Session
from brivane.rfbench import build_deck
from conftest import CASES, ROOT, header

RNG = np.random.default_rng(11)


def ragged_time(stop, largest, start=0.0):
    """Simulator-like time points: uneven steps between largest/3 and largest."""
    steps = RNG.uniform(largest / 3, largest, int(3 * (stop - start) / largest) + 10)
    t = start + np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop + largest]


# ---------------------------------------------------------------- uniform grid and tones

def test_uniform_cubic_is_accurate_on_uneven_steps():
    t = ragged_time(4e-9, 2.5e-12)
    v = np.sin(2 * np.pi * 6e9 * t + 0.3)
    grid, u = measure.uniform(t, v, 1e-9, 3e-9, 1e-12, 2.5e-12)
    assert grid.size == 2000 and grid[0] == 1e-9 and grid[-1] == pytest.approx(3e-9 - 1e-12)
    assert np.max(np.abs(u - np.sin(2 * np.pi * 6e9 * grid + 0.3))) < 2e-5   # a straight line: ~1e-3


@pytest.mark.parametrize("case", ["unsorted", "nan", "outside", "gap", "step", "length", "short"])
def test_uniform_garbled_fails(case):
    t = np.linspace(0, 4e-9, 2001)
    v = np.sin(2 * np.pi * 6e9 * t)
    args = {"unsorted": (t[::-1], v, 1e-9, 3e-9, 1e-12, 3e-12), "nan": (t, np.where(t > 2e-9, np.nan, v), 1e-9, 3e-9, 1e-12, 3e-12),
            "outside": (t, v, 3e-9, 5e-9, 1e-12, 3e-12), "gap": (t, v, 1e-9, 3e-9, 1e-12, 1e-12),
            "step": (t, v, 1e-9, 3e-9, 0.7e-12, 3e-12), "length": (t, v[:-1], 1e-9, 3e-9, 1e-12, 3e-12),
            "short": (t[:3], v[:3], 0, 1e-9, 1e-12, 3e-12)}[case]
    with pytest.raises(MeasureError):
        measure.uniform(*args)


def test_tones_separate_a_product_70_db_below_two_tones():
    t = ragged_time(13e-9, 2.5e-12)
    f1, f2 = 6e9, 6.1e9
    weak = 3e-4 * 0.5   # -70 dB of 0.5 V
    v = 0.5 * np.cos(2 * np.pi * f1 * t) + 0.25 * np.sin(2 * np.pi * f2 * t + 1) + weak * np.cos(2 * np.pi * 5.9e9 * t)
    got = measure.tones(t, v, [f1, f2, 5.9e9, 6.2e9], 3e-9, 13e-9, 2.5e-12, 2.5e-12)
    assert got[0] == pytest.approx(0.5, rel=1e-5) and got[1] == pytest.approx(0.25, rel=1e-5)
    assert 20 * math.log10(got[2] / weak) == pytest.approx(0.0, abs=0.05)     # the product, not leakage
    assert got[3] < weak / 100                                                 # an empty bin stays empty
    assert measure.tones(t, 2 * v, [f1], 3e-9, 13e-9, 2.5e-12, 2.5e-12)[0] == pytest.approx(1.0, rel=1e-5)


def test_tones_refuse_part_cycles_and_fast_tones():
    t = np.linspace(0, 13e-9, 13001)
    v = np.sin(2 * np.pi * 6e9 * t)
    with pytest.raises(MeasureError, match="whole"):
        measure.tones(t, v, [6.05e9], 3e-9, 13e-9, 1e-12, 1e-12)
    with pytest.raises(MeasureError, match="quarter"):
        measure.tones(t, v, [300e9], 3e-9, 13e-9, 1e-12, 1e-12)


# ---------------------------------------------------------------- IIP3

def cubic_sweep(a1, a3, levels, f1=6e9, f2=6.1e9):
    """(Pin, [P(f1), P(f2), P(2f1-f2), P(2f2-f1)]) of y = a1 x + a3 x^3 for two tones of peak A per tone,
    Pin = A^2 / (2 * 50) and every output into 50 ohm, each taken by measure.tones from a ragged record."""
    t = ragged_time(13e-9, 2.5e-12)
    rows = []
    for level in levels:
        amp = math.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
        x = amp * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t + 0.7))
        y = a1 * x + a3 * x ** 3
        got = measure.tones(t, y, [f1, f2, 2 * f1 - f2, 2 * f2 - f1], 3e-9, 13e-9, 2.5e-12, 2.5e-12)
        rows.append([10 * math.log10(a * a / 100 / 1e-3) for a in got])
    return list(levels), np.array(rows)


def cubic_iip3_dbm(a1, a3):
    """A_IP3^2 = (4/3) |a1 / a3| per tone, as power A^2 / (2 * 50)."""
    return 10 * math.log10(4 / 3 * abs(a1 / a3) / 100 / 1e-3)


@pytest.mark.parametrize("a1, a3", [(1.0, -1 / 3), (1.0, +1 / 3), (3.0, -2 / 3), (1.0, -2 / 3)])
def test_iip3_of_a_cubic_from_its_coefficients(a1, a3):
    """y = x - x^3/3: IIP3 = 10 log10(4 / 0.1) = 16.02 dBm; the sign of a3 does not matter, a3 doubled
    lowers it by 3.01 dB, a1 raised by 3 raises it by 4.77 dB (with a3 doubled: 1.76 dB)."""
    expected = cubic_iip3_dbm(a1, a3)
    pin, rows = cubic_sweep(a1, a3, range(-36, -20, 3))
    got = measure.iip3_two_tone(pin, rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3])
    assert got["low"]["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert got["high"]["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert got["low"]["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert got["low"]["gain_db"] == pytest.approx(20 * math.log10(a1), abs=0.01)
    assert got["low"]["oip3_dbm"] == pytest.approx(expected + 20 * math.log10(a1), abs=0.02)
    assert got["low"]["spread_db"] < 0.03        # level-independent in the low-level region
    assert cubic_iip3_dbm(1.0, -1 / 3) == pytest.approx(16.0206, abs=1e-4)


def test_iip3_above_the_low_level_region_fails():
    """Near the cubic's own compression the tone no longer rises 1:1: the extraction refuses."""
    pin, rows = cubic_sweep(1.0, -1 / 3, range(6, 19, 3))
    with pytest.raises(MeasureError, match="slopes"):
        measure.iip3(pin, rows[:, 0], rows[:, 2])


def table(name):
    return measure.parse_table((CASES / name).read_text(), 5)


def test_iip3_table_known_answers_and_the_worse_sideband_in_both_orders():
    rows = table("iip3_table.txt")
    pin, f1, f2, low, high = rows.T
    got = measure.iip3_two_tone(pin, f1, f2, low, high)
    assert got["low"]["iip3_dbm"] == pytest.approx(-8.0, abs=1e-9)
    assert got["high"]["iip3_dbm"] == pytest.approx(-9.0, abs=1e-9)
    assert got["iip3_dbm"] == pytest.approx(-9.0, abs=1e-9)
    assert got["low"]["gain_db"] == pytest.approx(10.0) and got["low"]["oip3_dbm"] == pytest.approx(2.0)
    swapped = measure.iip3_two_tone(pin, f2, f1, high, low)
    assert swapped["low"]["iip3_dbm"] == pytest.approx(-9.0) and swapped["iip3_dbm"] == pytest.approx(-9.0)


def test_iip3_on_a_floor_fails():
    pin, f1, _, low, _ = table("iip3_floor.txt").T
    with pytest.raises(MeasureError, match="slopes"):
        measure.iip3(pin, f1, low)


def test_iip3_garbled_table_fails():
    with pytest.raises(MeasureError):
        table("iip3_garbled.txt")


@pytest.mark.parametrize("case", ["two_levels", "unsorted", "nan", "length"])
def test_iip3_garbled_arrays_fail(case):
    pin, f1, _, low, _ = [list(c) for c in table("iip3_table.txt").T]
    args = {"two_levels": (pin[:2], f1[:2], low[:2]), "unsorted": (pin[::-1], f1, low),
            "nan": (pin, f1[:-1] + [float("nan")], low), "length": (pin, f1, low[:-1])}[case]
    with pytest.raises(MeasureError):
        measure.iip3(*args)


# ---------------------------------------------------------------- group delay

F = np.linspace(0.1e9, 30e9, 300)


def test_group_delay_of_a_pure_delay_and_its_double():
    assert np.allclose(measure.group_delay(F, np.exp(-2j * np.pi * F * 250e-12)), 250e-12, rtol=1e-9)
    assert np.allclose(measure.group_delay(F, 0.3 * np.exp(-2j * np.pi * F * 500e-12)), 500e-12, rtol=1e-9)
    # an advance reads negative: the sign is not lost
    assert np.allclose(measure.group_delay(F, np.exp(+2j * np.pi * F * 250e-12)), -250e-12, rtol=1e-9)


def test_group_delay_of_a_first_order_low_pass():
    """1/(1 + j w tau): group delay tau / (1 + (w tau)^2); 20 ps at 0, 10 ps at w tau = 1 (7.96 GHz)."""
    tau = 20e-12
    w = 2 * np.pi * F
    got = measure.group_delay(F, 1 / (1 + 1j * w * tau))
    assert np.allclose(got[1:-1], tau / (1 + (w[1:-1] * tau) ** 2), rtol=1e-3)
    mean, pp, _, _ = records.group_delay_figures(F, 1 / (1 + 1j * w * tau))
    band = (F >= 3.1e9 - 1) & (F <= 10.6e9 + 1)
    exact = tau / (1 + (w[band] * tau) ** 2)
    assert mean == pytest.approx(exact.mean(), rel=1e-3)
    assert pp == pytest.approx(exact.max() - exact.min(), rel=1e-2)


def test_band_group_delay_ignores_a_fast_phase_outside_the_band():
    """A 3 ns delay term above 20 GHz turns the phase by more than pi/2 a point there (as at ff_cold,
    where the whole-sweep group delay failed): the band's figures read the 250 ps delay alone; the
    same turn inside the band still fails."""
    fast = np.where(F > 20e9, np.exp(-2j * np.pi * (F - 20e9) * 3e-9), 1.0)
    mean, pp, band, delay = records.group_delay_figures(F, np.exp(-2j * np.pi * F * 250e-12) * fast)
    assert mean == pytest.approx(250e-12, rel=1e-9) and pp == pytest.approx(0.0, abs=1e-15)
    assert band[0] == pytest.approx(3.1e9) and band[-1] == pytest.approx(10.6e9) and band.size == 76
    inband = np.where(F > 8e9, np.exp(-2j * np.pi * (F - 8e9) * 3e-9), 1.0)
    with pytest.raises(MeasureError):
        records.group_delay_figures(F, inband)


@pytest.mark.parametrize("case", ["coarse", "zero", "unsorted", "length", "nan", "short"])
def test_group_delay_garbled_fails(case):
    s = np.exp(-2j * np.pi * F * 250e-12)
    args = {"coarse": (F, np.exp(-2j * np.pi * F * 3e-9)), "zero": (F, np.where(F > 5e9, 0, s)),
            "unsorted": (F[::-1], s), "length": (F, s[:-1]), "nan": (F, np.where(F > 5e9, np.nan, s)),
            "short": (F[:2], s[:2])}[case]
    with pytest.raises(MeasureError):
        measure.group_delay(*args)


# ---------------------------------------------------------------- fidelity factor

SIGMA, FC, PERIOD, HALF = records.PULSE_SIGMA, records.PULSE_FC, records.PULSE_PERIOD, records.PULSE_HALF


def shaped(sigma):
    return lambda t: np.exp(-0.5 * (np.asarray(t) / sigma) ** 2) * np.cos(2 * np.pi * FC * np.asarray(t))


def train(shapes, delay, scale=1.0, echo=0.0, echo_after=600e-12):
    """A record of pulses (one shape per pulse) delayed and scaled, with an optional echo."""
    centres = 1e-9 + PERIOD * np.arange(len(shapes))
    t = ragged_time(centres[-1] + PERIOD, 2.5e-12)
    v = np.zeros_like(t)
    for c, shape in zip(centres, shapes):
        v += scale * shape(t - c - delay) + scale * echo * shape(t - c - delay - echo_after)
    return t, v, centres


def fidelity(t, v, centres):
    return measure.fidelity(t, v, records.pulse, HALF, centres, PERIOD, 1e-12, 2.5e-12)


def test_a_delayed_scaled_pulse_has_fidelity_1_and_its_delay():
    t, v, c = train([records.pulse] * 3, 123.4e-12, scale=-0.0 + 3.0)
    fid, delay = fidelity(t, v, c)
    assert np.allclose(fid, 1.0, atol=1e-5)
    assert np.allclose(delay, 123.4e-12, atol=0.2e-12)
    t, v, c = train([records.pulse] * 3, 246.8e-12, scale=0.01)     # twice the delay reads twice
    assert np.allclose(fidelity(t, v, c)[1], 246.8e-12, atol=0.2e-12)


def wider_fidelity():
    """A pulse of twice the sigma against the source pulse, same carrier: the envelopes' sqrt(2 s1 s2 /
    (s1^2 + s2^2)) = sqrt(0.8), times the carrier's image terms: (1 + exp(-w^2/a)) / sqrt((1 + exp(-w^2
    s1^2)) (1 + exp(-w^2 s2^2))), a = (1/s1^2 + 1/s2^2) / 2 (4.6e-4 of a pulse's energy at 64.4 ps)."""
    w, s1, s2 = 2 * math.pi * FC, SIGMA, 2 * SIGMA
    a = (1 / s1 ** 2 + 1 / s2 ** 2) / 2
    return math.sqrt(0.8) * (1 + math.exp(-w * w / a)) / math.sqrt((1 + math.exp(-(w * s1) ** 2)) * (1 + math.exp(-(w * s2) ** 2)))


def test_known_lower_fidelities():
    """An echo of half the pulse 600 ps later: 1/sqrt(1.25) = 0.8944 at the pulse's own delay; a pulse
    twice as long: 0.89422 (wider_fidelity); an inverted pulse peaks half a carrier period away, at the
    envelope's overlap there, well below 1; an output ahead of its source reads low too (the lags
    searched are the causal ones)."""
    assert wider_fidelity() == pytest.approx(0.894225, abs=2e-6)
    t, v, c = train([records.pulse] * 2, 150e-12, echo=0.5)
    fid, delay = fidelity(t, v, c)
    assert np.allclose(fid, 1 / math.sqrt(1.25), atol=2e-5) and np.allclose(delay, 150e-12, atol=0.2e-12)
    t, v, c = train([shaped(2 * SIGMA)] * 2, 150e-12)
    assert np.allclose(fidelity(t, v, c)[0], wider_fidelity(), atol=2e-5)
    t, v, c = train([records.pulse] * 2, -100e-12)
    assert np.all(fidelity(t, v, c)[0] < 0.3)
    t, v, c = train([records.pulse] * 2, 150e-12, scale=-1.0)
    fid, delay = fidelity(t, v, c)
    half = 0.5 / FC
    # the envelopes' overlap half a carrier period apart, exp(-(T/2)^2 / (4 sigma^2)) = 0.725, a little
    # more where the peak trades some carrier alignment for more overlap
    assert np.all((fid > 0.72) & (fid < 0.76))
    assert np.allclose(np.abs(delay - 150e-12), half, atol=6e-12)


@pytest.mark.parametrize("order", ["distorted_first", "distorted_last"])
def test_least_fidelity_is_the_distorted_pulse_in_both_orders(order):
    shapes = [records.pulse] * 4
    shapes[0 if order == "distorted_first" else 3] = shaped(2 * SIGMA)
    t, v, c = train(shapes, 100e-12)
    fid, _ = fidelity(t, v, c)
    worst = 0 if order == "distorted_first" else 3
    assert int(np.argmin(fid)) == worst and fid.min() == pytest.approx(wider_fidelity(), abs=2e-5)
    assert np.delete(fid, worst).min() > 0.9999


@pytest.mark.parametrize("case", ["left_slot", "silent", "nan", "overlap", "missing"])
def test_fidelity_failures(case):
    t, v, c = train([records.pulse] * 3, 100e-12)
    if case == "left_slot":                     # delayed past the lag range (0 to 1.34 ns): the peak is at its edge
        t, v, c = train([records.pulse] * 3, 1.36e-9)
    elif case == "silent":
        v = np.zeros_like(v)
    elif case == "nan":
        v = np.where(t > 2e-9, np.nan, v)
    elif case == "overlap":                     # centres closer than a period
        c = c + np.array([0, -0.5e-9, 0])
    elif case == "missing":                     # a centre beyond the record
        c = np.append(c, c[-1] + 5 * PERIOD)
    with pytest.raises(MeasureError):
        fidelity(t, v, c)


# ---------------------------------------------------------------- the bench's stimulus

def test_pulse_spectrum_is_10_db_down_at_the_band_edges():
    t = np.arange(-1e-9, 1e-9, 0.1e-12)
    x = records.pulse(t)
    spectrum = lambda f: abs(np.sum(x * np.exp(-2j * np.pi * f * t)))
    peak = spectrum(FC)
    for edge in records.PULSE_EDGES:
        assert 20 * math.log10(spectrum(edge) / peak) == pytest.approx(-10.0, abs=0.05)
    assert records.PULSE_SIGMA == pytest.approx(64.4e-12, abs=0.1e-12)
    assert abs(records.pulse(HALF)) < 3e-6     # the support's end


def test_whole_window_holds_whole_cycles():
    for f in records.P1DB_GHZ:
        window, steps = records.whole_window(f * 1e9, records.STEP_CORE)
        assert abs(window * f * 1e9 - round(window * f * 1e9)) < 1e-9 and window / steps <= records.STEP_CORE * (1 + 1e-9)
        assert 1.8e-9 < window < 2.2e-9


def test_records_deck_needs_the_fixture_emf():
    deck = modelbench.model_deck(".model m brivane_lna a0=1\n", 1.2)
    text = records.records_deck(deck)
    assert "Bnp NSP 0" in text and "Vnb NSB NSP" in text and "sin(0 {amp} {fa})" in text
    with pytest.raises(records.BenchError):
        records.records_deck(deck.replace("sin(0 {amp} 6e9)", "sin(0 {amp} 5e9)"))


# ---------------------------------------------------------------- through ngspice: the pad stand-in

def pad_s21(freq, rcode=1e-3):
    """S21 of shunt 50 fF, pi pad 150/37.5/150, series rcode, shunt 50 fF in 50 ohm (ABCD)."""
    out = []
    for f in np.atleast_1d(freq):
        y = 2j * np.pi * f * 50e-15
        shunt = lambda g: np.array([[1, 0], [g, 1]], complex)
        series = lambda z: np.array([[1, z], [0, 1]], complex)
        a, b, c, d = (shunt(y) @ shunt(1 / 150) @ series(37.5) @ shunt(1 / 150) @ series(rcode) @ shunt(y)).ravel()
        out.append(2 / (a + b / 50 + c * 50 + d))
    return np.array(out)


def steady_output(s21, emf=records.PULSE_EMF):
    """One period of the periodic train's output v = S21 E / 2 around a pulse centre (Fourier series)."""
    dt = 0.25e-12
    t = np.arange(-PERIOD / 2, PERIOD / 2, dt)
    x = emf * records.pulse(t)
    k = np.arange(1, 80)                       # up to 40 GHz
    coeff = np.array([np.sum(x * np.exp(-2j * np.pi * n * t / PERIOD)) * dt / PERIOD for n in k])
    dc = np.sum(x) * dt / PERIOD
    h = s21(k / PERIOD)
    h0 = s21(np.array([1.0]))[0]
    def out(time):
        time = np.asarray(time)
        phase = np.exp(2j * np.pi * np.outer(time, k) / PERIOD)
        return (h0 * dc).real / 2 + (phase @ (h * coeff)).real
    return out


def predicted_fidelity(s21):
    y = steady_output(s21)
    t = np.arange(-HALF - 5e-12, PERIOD - HALF + 5e-12, 1e-12)
    return measure.fidelity(t, y(t), records.pulse, HALF, [0.0], PERIOD, 1e-12, 1.01e-12)


@pytest.fixture
def pad_session(tmp_path):
    deck = tmp_path / "records_pad.sp"
    deck.write_text(records.records_deck(build_deck(header(tmp_path), CASES / "pad6db.spice", (CASES / "brivane_pad.spice",))))
    with Session(tmp_path / "records_pad.log") as session:
        session.load_file(deck)
        yield session


def test_pad_tones_and_pulses_through_ngspice(pad_session):
    """The pad at code 15 (plain pad, 50 fF each side): each tone at Pin + |S21| dB (the EMF's peak is
    sqrt(8 P 50), the second tone as strong as the first), no product; the fidelity and delay of
    pulse 4 of 4 as the pad's S21 predicts them."""
    rec = records.Recorder(pad_session, 15, 1.2, 27.0, records.STEP_CORE)
    pin, rows = rec.two_tone(6e9, [-30, -20])
    for level, row in zip(pin, rows):
        assert row[0] == pytest.approx(level + 20 * math.log10(abs(pad_s21(6e9)[0])), abs=0.005)
        assert row[1] == pytest.approx(level + 20 * math.log10(abs(pad_s21(6.1e9)[0])), abs=0.005)
        assert max(row[2], row[3]) < row[0] - 100
    pin, pout = rec.compression(10e9, [-40, -20, -10])
    assert pin == [-40, -20, -10]      # a pad never compresses: the whole bracket
    assert np.allclose(np.array(pout) - pin, 20 * math.log10(abs(pad_s21(10e9)[0])), atol=0.005)
    fid, delay = rec.pulses(4, 1)
    want_fid, want_delay = predicted_fidelity(pad_s21)
    assert fid[0] == pytest.approx(want_fid[0], abs=2e-4) and fid[0] > 0.99
    assert delay[0] == pytest.approx(want_delay[0], abs=0.3e-12)


# ---------------------------------------------------------------- through ngspice: the compiled model

@pytest.fixture
def known():
    return json.loads((CASES / "model_known.json").read_text())


@pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf is needed (CI installs and checks it)")
def test_model_records_follow_the_model_equations(known, tmp_path):
    """The compiled model in the records' fixture. IIP3 at 6 GHz: tanh(u/vsat) vsat = u - u^3/(3 vsat^2) + ...
    has its IP3 where u1 u2 = (2 vsat)^2 for the tones' amplitudes at u, u_k = |a0 H T|(f_k) E / 2 (H the
    sections, T the input transfer v_r/(E/2)): IIP3 = 10 log10(E^2 / (8 * 50) / 1 mW). The
    pulses and the group delay against the model's S21 from modelfit.response."""
    osdi = tmp_path / "brivane.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "brivane.va"), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    params = dict(known, vsat=0.3)
    deck = tmp_path / "model.sp"
    deck.write_text(records.records_deck(modelbench.model_deck(modelfit.model_card(params), 1.2)))
    sections = [tuple(params[f"{n}{k}"] for n in ("f", "q", "n0", "n1", "n2")) for k in range(1, 5)]
    tones = np.array([6e9, 6.1e9])
    _, transfer = modelfit.input_transfer(tones, params["fl"], params["fh"])
    g = np.abs(modelfit.gain_response(tones, {"a0": params["a0"], "sections": sections}) * transfer)
    # u1 u2 = 4 vsat^2 at the IP3 of either product, u_k = g_k E / 2
    emf = 4 * params["vsat"] / math.sqrt(g[0] * g[1])
    expected = 10 * math.log10(emf ** 2 / 400 / 1e-3)
    with Session(tmp_path / "model.log") as session:
        session.command(f"osdi {osdi}")
        session.load_file(deck)
        model = records.Recorder(session, 0, 1.2, 27.0, records.STEP_MODEL)
        got = records.iip3_record(model, 6e9, records.IIP3_LEVELS_MODEL)
        fid, delay = model.pulses(12, 12)
        freq, s = records.Bench(session).sparams(0, 1.2, 27.0)
    assert got["low"]["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert got["high"]["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert got["low"]["im3_slope"] == pytest.approx(3.0, abs=0.05)
    s21 = lambda f: modelfit.response(f, params)[1]
    want_fid, want_delay = predicted_fidelity(s21)
    assert fid[-1] == pytest.approx(want_fid[0], abs=2e-4)
    assert delay[-1] == pytest.approx(want_delay[0], abs=0.3e-12)
    mean, pp, _, _ = records.group_delay_figures(freq, s["S_2_1"])
    want_mean, want_pp, _, _ = records.group_delay_figures(freq, s21(freq))
    assert mean == pytest.approx(want_mean, abs=0.2e-12) and pp == pytest.approx(want_pp, abs=0.5e-12)


# ---------------------------------------------------------------- the bench end to end: failures

def run(folder, cwd=ROOT, top=CASES / "brivane_pad.spice", netlist=CASES / "pad6db.spice"):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder)), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", SIGNOFF_CORNER="test", BRIVANE_RF_TOP=str(top), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "brivane.records"], cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=300)


def test_a_pad_gives_no_records(tmp_path):
    """The pad stand-in neither compresses nor has a band edge: no model, no figure, exit 2."""
    done = run(tmp_path)
    assert done.returncode == 2, done.stdout + done.stderr
    assert "records bench failed" in done.stderr
    assert " = " not in done.stdout and not list(tmp_path.glob("records_*.md"))


def test_missing_compiled_model_fails(tmp_path):
    done = run(tmp_path, cwd=tmp_path)
    assert done.returncode == 2 and "brivane.osdi is missing" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, netlist=tmp_path / "nothing.spice")
    assert done.returncode == 2 and "is missing" in done.stderr


# ---------------------------------------------------------------- the generated document

def run_output(code=7, iip3=-9.1):
    """A run's output as signoff sim prints it: every figure of the table."""
    names = {name for row in records.TABLE for name in row[1:4] if name}
    lines = ["two-tone model 6 GHz: pin_dbm -48 1 2 3 4  (dBm: f1 f2 2f1-f2 2f2-f1)", "model card: .model x y a=1"]
    lines += [f"{name} = {code if name == 'code' else iip3 if name == 'iip3_6g_dbm_model' else 1.5}" for name in sorted(names)]
    return "\n".join(lines) + "\n"


def test_collect_writes_the_table_and_names_run_and_corners(tmp_path):
    for corner, iip3 in (("tt", -9.1), ("ss_hot", -11.3)):
        (tmp_path / f"{corner}.log").write_text(run_output(iip3=iip3))
        (tmp_path / f"records_{corner}.md").write_text(f"# Records at {corner}\n\nbody {corner}\n")
    (tmp_path / "tt.seconds").write_text("907\n")
    out = tmp_path / "records.md"
    records.collect(tmp_path, out, ["tt", "ss_hot"], today="2030-01-02")
    text = out.read_text()
    first = text.splitlines()[0]
    assert "make records" in first and "brivane/records.py" in first and "2030-01-02" in first and "tt, ss_hot" in first
    row = next(line for line in text.splitlines() if line.startswith("| IIP3 at 6 GHz"))
    assert "-9.10 / 1.50 (1.50)" in row and "-11.30 / 1.50 (1.50)" in row
    assert row.index("-9.10") < row.index("-11.30")           # the corners in the order given
    row = next(line for line in text.splitlines() if line.startswith("| group delay, largest"))
    assert row.endswith("| 1.5 | 1.5 |")                       # a difference alone: no dash before it
    assert "## Records at tt" in text and "body ss_hot" in text
    assert next(line for line in text.splitlines() if line.startswith("| wall time")).endswith("| 907 | - |")


@pytest.mark.parametrize("case", ["missing_corner", "missing_figure", "garbled"])
def test_collect_fails_on_a_missing_or_garbled_run(tmp_path, case):
    (tmp_path / "tt.log").write_text(run_output())
    (tmp_path / "records_tt.md").write_text("# Records at tt\n")
    corners = ["tt"]
    if case == "missing_corner":
        corners.append("ss_hot")
    elif case == "missing_figure":
        (tmp_path / "tt.log").write_text(run_output().replace("iip3_err_db = ", "other = "))
    else:
        (tmp_path / "tt.log").write_text(run_output().replace("gd_err_ps = 1.5", "gd_err_ps = nan ps"))
    with pytest.raises(measure.MeasureError):
        records.collect(tmp_path, tmp_path / "records.md", corners)
    assert not (tmp_path / "records.md").exists()


# ---------------------------------------------------------------- the printed figures and the summary

def synthetic_runs():
    """Core and model results of the shapes core_records and model_records return, with known figures."""
    rows = table("iip3_table.txt")
    pin, f1, f2, low, high = rows.T
    iip3 = dict(measure.iip3_two_tone(pin, f1, f2, low, high), rows=[(p, list(r[1:])) for p, r in zip(pin, rows)])
    model_iip3 = dict(measure.iip3_two_tone(pin, f1, f2, low + 1, high + 1), rows=iip3["rows"])   # 0.5 dB lower IIP3
    fid = np.full(records.PULSES_MODEL, 0.92)
    fid[36] = 0.90
    core = {"code": 7, "freq": F, "s": {"S_2_1": 3.0 * np.exp(-2j * np.pi * F * 300e-12)}, "iip3": iip3,
            "ip1db_dbm": -18.2, "p1db": -17.0, "p1db_points": [(-40, -31.0), (-24, -15.3)],
            "fidelity": np.array([0.915]), "delay": np.array([91e-12])}
    model = {"freq": F, "s": {"S_2_1": 3.1 * np.exp(-2j * np.pi * F * 310e-12)},
             "iip3": {f: model_iip3 for f in records.IIP3_GHZ}, "p1db": {f: -18.0 + f / 10 for f in records.P1DB_GHZ},
             "p1db_points": {}, "fidelity": fid, "delay": np.full(records.PULSES_MODEL, 90e-12)}
    return core, model


def test_figures_side_by_side_and_the_summary():
    core, model = synthetic_runs()
    out = records.figures(core, model, {"vsat": 0.3})
    assert out["iip3_6g_dbm_core"] == pytest.approx(-9.0) and out["iip3_6g_dbm_model"] == pytest.approx(-9.5)
    assert out["iip3_err_db"] == pytest.approx(-0.5)                       # model - core, its sign kept
    assert out["ip1db_10g_dbm_model"] == pytest.approx(-17.0) and out["ip1db_err_db"] == pytest.approx(0.0)
    assert out["ip1db_min_dbm_model"] == pytest.approx(-18 + 0.31) and out["ip1db_min_ghz_model"] == 3.1
    assert out["fidelity_min_model"] == pytest.approx(0.90) and out["fidelity_min_pulse_model"] == 37
    assert out["fidelity_p5_model"] == pytest.approx(0.92) and out["fidelity_err"] == pytest.approx(0.005)
    assert out["gd_mean_ps_core"] == pytest.approx(300) and out["gd_mean_ps_model"] == pytest.approx(310)
    assert out["gd_err_ps"] == pytest.approx(10) and out["gd_pp_ps_model"] == pytest.approx(0, abs=1e-6)
    assert out["im3_slope_6g_low_core"] == pytest.approx(3.0)
    assert all(name in out for row in records.TABLE for name in row[1:4] if name)
    text = records.summary(out, core, model, "tt", 1.2, 27.0, 12.0)
    assert text.startswith("# Records at tt (1.2 V, 27 C), held code 7")
    assert "| IIP3 at 6 GHz (dBm), two tones 6 / 6.1 GHz, worse sideband | -9.50 | -9.00 | -0.50 |" in text
    assert "least of 100 pulses (pulse 37) | 0.9000 |" in text


def test_figures_refuse_unequal_sweeps():
    core, model = synthetic_runs()
    model["freq"] = F * 1.01
    with pytest.raises(MeasureError):
        records.figures(core, model, {"vsat": 0.3})


def test_save_is_lost_at_reset_so_each_record_gives_it_again(pad_session):
    """ngspice forgets `save` when alterparam and reset parse the circuit anew: a transient after a
    reset keeps every vector unless `save` is given again, as Recorder.transient does."""
    pad_session.command("save rfout")
    records.Bench(pad_session).point(27.0, code=15, amp=0.01)
    made = pad_session.run("tran 5p 1n 0 5p")
    assert len(pad_session.vectors(made[0])) > 2
    rec = records.Recorder(pad_session, 15, 1.2, 27.0, records.STEP_CORE)
    t, v = rec.transient(1e-9, 2e-9, amp=0.02)
    assert t.size == v.size > 100


def test_bench_tran_keeps_rfout_alone_and_frees_its_plot(pad_session):
    """Bench.tran (the p1db, model, s2p and records transients): after a reset it keeps time and rfout
    alone, twice at one point too (no reset between: `save` given twice), and destroys its plot."""
    bench = records.Bench(pad_session)
    bench.point(27.0, code=15, amp=0.01)
    before = set(pad_session.plots())
    for _ in range(2):
        t, v = bench.tran("tran 5p 1n 0 5p")
        assert t.size == v.size > 100
        assert set(pad_session.plots()) == before
    bench.point(27.0, code=15, amp=0.02)
    t2, v2 = bench.tran("tran 5p 1n 0 5p")
    assert np.max(np.abs(v2)) == pytest.approx(2 * np.max(np.abs(v)), rel=1e-3)
