"""The model's fitting (brivane.modelfit) by known answers, garbled inputs that must fail, and the
compiled Verilog-A model against the same equations in ngspice.

The known model is tests/cases/model_known.json: a parameter set of the fitted form (typed in,
rounded, from a fit of the core at tt), from which modelfit.response() makes exact synthetic
S-parameters and noise to be fitted back."""

import json
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from brivane import measure, modelbench, modelfit
from brivane.measure import BOLTZMANN, T0
from brivane.modelfit import ModelFitError
from brivane.ngsession import Session
from conftest import CASES, ROOT

FREQ = np.linspace(0.1e9, 30e9, 300)          # the rf bench's sweep
NFREQ = np.linspace(3.1e9, 10.6e9, 76)        # the rf bench's noise sweep


@pytest.fixture
def known():
    return json.loads((CASES / "model_known.json").read_text())


def gain_at_6g(params):
    """The known model's a0 once its sections are scaled to unit magnitude at 6 GHz, as the fit
    scales them: a0 |H1 H2 H3 H4| at 6 GHz (the typed-in sections are rounded, so not exactly 1 there)."""
    return params["a0"] * float(np.prod([abs(modelfit.section_response(6e9, *(params[f"{n}{k}"] for n in ("f", "q", "n0", "n1", "n2"))))
                                          for k in range(1, 5)]))


def synthetic(params, freq=FREQ, nfreq=NFREQ):
    s11, s21, s22, _ = modelfit.response(freq, params)
    factor = modelfit.response(nfreq, params)[3]
    inoise = np.sqrt((factor - 1) * 4 * BOLTZMANN * T0 * 50)   # the source resistor noiseless
    return s11, s21, s22, inoise


def test_band_edges_known_crossings():
    # |S11| linear in dB: -30 dB at 6 GHz, rising 5 dB per GHz on both sides: -10 dB at 2 and 10 GHz
    f = np.linspace(0.5e9, 12e9, 116)
    s11 = 10 ** ((-30 + 5 * np.abs(f - 6e9) / 1e9) / 20)
    fl, fh = modelfit.band_edges(f, s11)
    assert fl == pytest.approx(2e9, rel=1e-9) and fh == pytest.approx(10e9, rel=1e-9)
    # unequal sides, in both orders
    s11b = 10 ** ((-30 + np.where(f < 6e9, 10, 4) * np.abs(f - 6e9) / 1e9) / 20)
    assert modelfit.band_edges(f, s11b) == pytest.approx((4e9, 11e9), rel=1e-9)
    s11c = 10 ** ((-30 + np.where(f < 6e9, 4, 10) * np.abs(f - 6e9) / 1e9) / 20)
    assert modelfit.band_edges(f, s11c) == pytest.approx((1e9, 8e9), rel=1e-9)


def test_input_resonator_meets_its_level_at_the_edges():
    s11, transfer = modelfit.input_transfer(np.array([2.8e9, math.sqrt(2.8e9 * 15e9), 15e9]), 2.8e9, 15e9)
    assert measure.db(s11[0]) == pytest.approx(-10, abs=1e-9) and measure.db(s11[2]) == pytest.approx(-10, abs=1e-9)
    assert abs(s11[1]) < 1e-9 and transfer[1] == pytest.approx(1.0)


def test_resonator_edges_invert_input_resonator():
    lin, cin = modelfit.input_resonator(2.8e9, 15e9, -10)
    assert modelfit.resonator_edges(lin, cin, -10) == pytest.approx((2.8e9, 15e9), rel=1e-12)
    # the same resonator's -8 dB points lie outside its -10 dB points, and its S11 reads -8 dB there
    fl8, fh8 = modelfit.resonator_edges(lin, cin, -8)
    assert fl8 < 2.8e9 < 15e9 < fh8
    s11, _ = modelfit.input_transfer(np.array([fl8, fh8]), 2.8e9, 15e9, -10)
    assert measure.db(s11) == pytest.approx([-8, -8], abs=1e-9)
    with pytest.raises(ModelFitError):
        modelfit.resonator_edges(-lin, cin)


def resistive_s11(known, r, freq=FREQ):
    """S11 of the known model's input resonator with a resistance r in place of 50 ohm."""
    lin, cin = modelfit.input_resonator(known["fl"], known["fh"])
    w = 2 * np.pi * freq
    z = r + 1j * (w * lin - 1 / (w * cin))
    return (z - 50) / (z + 50)


def test_fit_within_the_row_at_minus_9_db(known):
    """|S11| of -9 dB at 6 GHz and under -8 dB across the band meets the S11 row: it fits (at -10 dB
    it had no matched band), and the model's S21 at 6 GHz is the core's."""
    g = 10 ** (-9 / 20)
    s11 = resistive_s11(known, 50 * (1 + g) / (1 - g))
    s11_db = measure.db(s11)
    assert measure.at(FREQ, s11_db, 6e9) == pytest.approx(-9, abs=0.05)
    assert measure.band_max(FREQ, s11_db, 3.1e9, 10.6e9) < -8
    with pytest.raises(ModelFitError, match="no matched band"):
        modelfit.band_edges(FREQ, s11, -10)
    _, s21, s22, inoise = synthetic(known)
    params, errors = modelfit.fit(FREQ, s11, s21, s22, NFREQ, inoise, -19.0, known["idd"])
    assert params["s11_edge_db"] == -10.0
    # the -8 dB points of this resonator (the crossings read) are those of the card's resonator
    lin, cin = modelfit.input_resonator(params["fl"], params["fh"])
    fl8, fh8 = modelfit.band_edges(FREQ, s11, -8)
    assert modelfit.resonator_edges(lin, cin, -8) == pytest.approx((fl8, fh8), rel=1e-9)
    assert errors["fit_err_db"] < 0.02
    model_s21 = modelfit.response(np.array([6e9]), params)[1][0]
    assert measure.db(model_s21) == pytest.approx(measure.at(FREQ, measure.db(s21), 6e9), abs=0.02)


@pytest.mark.parametrize("level_db, message", [(-7.0, "not below -8 dB: no matched band"),
                                               (-9.0, "stays below -8 dB up to the first sweep point")])
def test_fit_fails_clearly_where_s11_never_crosses_the_row(known, level_db, message):
    """Flat |S11|: above the row everywhere (no band), or below it everywhere (no edge)."""
    _, s21, s22, inoise = synthetic(known)
    s11 = np.full(FREQ.size, 10 ** (level_db / 20), dtype=complex)
    with pytest.raises(ModelFitError, match=message):
        modelfit.fit(FREQ, s11, s21, s22, NFREQ, inoise, -19.0, known["idd"])


def test_fit_gain_recovers_known_sections(known):
    _, s21, _, _ = synthetic(known)
    got = modelfit.fit_gain(FREQ, s21, known["fl"], known["fh"], known["rout"])
    assert got["a0"] == pytest.approx(gain_at_6g(known), rel=1e-6)
    assert got["fit_err_db"] < 1e-6
    for k, (fk, qk, *_n) in enumerate(got["sections"], start=1):
        assert fk == pytest.approx(known[f"f{k}"], rel=1e-6)
        assert qk == pytest.approx(known[f"q{k}"], rel=1e-6)


def test_fit_recovers_every_parameter(known):
    s11, s21, s22, inoise = synthetic(known)
    params, errors = modelfit.fit(FREQ, s11, s21, s22, NFREQ, inoise, -19.0, known["idd"])
    # the band edges come from a 0.1 GHz grid, interpolated in dB: within 0.5 %
    assert params["fl"] == pytest.approx(known["fl"], rel=5e-3)
    assert params["fh"] == pytest.approx(known["fh"], rel=5e-3)
    assert params["rout"] == pytest.approx(known["rout"], rel=1e-9)
    assert params["a0"] == pytest.approx(gain_at_6g(known), rel=5e-3)
    assert errors["fit_err_db"] < 0.02
    assert params["en_white"] == pytest.approx(known["en_white"], rel=2e-2)
    assert params["en_f2"] == pytest.approx(known["en_f2"], rel=2e-2)
    assert params["idd"] == known["idd"]


def test_fit_keeps_the_gain_sign(known):
    flipped = dict(known, a0=-known["a0"])
    _, s21, _, _ = synthetic(flipped)
    assert modelfit.fit_gain(FREQ, s21, known["fl"], known["fh"], known["rout"])["a0"] == pytest.approx(-gain_at_6g(known), rel=1e-6)


def test_fit_noise_known_terms_both_ways(known):
    for white, f2 in ((2e-19, 5e-20), (5e-20, 2e-19), (3e-19, 0.0)):
        params = dict(known, en_white=white, en_f2=f2)
        _, _, _, inoise = synthetic(params)
        got = modelfit.fit_noise(NFREQ, inoise, known["fl"], known["fh"])
        assert got[0] == pytest.approx(white, rel=1e-6, abs=1e-25)
        assert got[1] == pytest.approx(f2, rel=1e-6, abs=1e-25)


def test_tanh_describing_function():
    assert modelfit.tanh_gain(1e-3) == pytest.approx(1.0, rel=1e-6)
    a = modelfit.tanh_p1db_amplitude()
    assert modelfit.tanh_gain(a) == pytest.approx(10 ** (-1 / 20), rel=1e-9)
    # against a plain FFT of tanh(a sin t) over one period
    t = np.arange(1 << 14) * 2 * np.pi / (1 << 14)
    first = 2 * abs(np.fft.rfft(np.tanh(a * np.sin(t)))[1]) / t.size
    assert first / a == pytest.approx(10 ** (-1 / 20), rel=1e-6)
    # the cubic term alone would put it at sqrt(0.145 * 3) = 0.66; tanh's fifth-order term lifts it
    assert 0.68 < a < 0.75


def test_fit_compression_known_answer(known):
    gain = {"a0": known["a0"], "sections": []}
    vsat = modelfit.fit_compression(-19.0, known["fl"], known["fh"], gain)
    emf = math.sqrt(8e-3 * 10 ** (-1.9) * 50)
    _, transfer = modelfit.input_transfer(np.array([6e9]), known["fl"], known["fh"])
    assert vsat == pytest.approx(abs(known["a0"]) * abs(transfer[0]) * emf / 2 / modelfit.tanh_p1db_amplitude(), rel=1e-12)
    # 6 dB more P1dB is twice the vsat; the gain's sign does not matter
    assert modelfit.fit_compression(-13.0, known["fl"], known["fh"], gain) == pytest.approx(2 * vsat, rel=3e-3)
    assert modelfit.fit_compression(-19.0, known["fl"], known["fh"], {"a0": -known["a0"]}) == pytest.approx(vsat)


def garble(case, s11, s21, s22, inoise, freq=FREQ):
    s11, s21, s22, inoise, freq = s11.copy(), s21.copy(), s22.copy(), inoise.copy(), freq.copy()
    if case == "nan_s21":
        s21[100] = np.nan
    elif case == "unsorted":
        freq = freq[::-1]
    elif case == "short_s22":
        s22 = s22[:-1]
    elif case == "no_match":
        s11 = np.full_like(s11, 0.5)
    elif case == "match_to_the_end":
        s11 = np.full_like(s11, 0.01)
    elif case == "noise_negative":
        inoise[3] = -inoise[3]
    elif case == "noise_text":
        inoise = np.array(["x"] * inoise.size)
    elif case == "zero_s21":
        s21 = np.zeros_like(s21)
    return freq, s11, s21, s22, inoise


@pytest.mark.parametrize("case", ["nan_s21", "unsorted", "short_s22", "no_match", "match_to_the_end", "noise_negative",
                                  "noise_text", "zero_s21"])
def test_garbled_inputs_fail(known, case):
    freq, s11, s21, s22, inoise = garble(case, *synthetic(known))
    with pytest.raises(ModelFitError):
        modelfit.fit(freq, s11, s21, s22, NFREQ, inoise, -19.0, known["idd"])


@pytest.mark.parametrize("p1db, idd", [(float("nan"), 0.01), (-19.0, 0.0), (-19.0, float("nan")), (120.0, 0.01)])
def test_garbled_scalars_fail(known, p1db, idd):
    s11, s21, s22, inoise = synthetic(known)
    with pytest.raises(ModelFitError):
        modelfit.fit(FREQ, s11, s21, s22, NFREQ, inoise, p1db, idd)


def test_missing_input_fails(known):
    s11, s21, s22, inoise = synthetic(known)
    with pytest.raises(ModelFitError):
        modelfit.fit(FREQ, s11, None, s22, NFREQ, inoise, -19.0, known["idd"])


def va_parameters():
    text = (ROOT / "model" / "brivane.va").read_text()
    return re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=", text, re.M)


def test_card_names_every_parameter_of_the_verilog_a(known):
    assert tuple(va_parameters()) == modelfit.PARAMETERS
    assert re.search(rf"^module\s+{modelfit.MODULE}\s*\(", (ROOT / "model" / "brivane.va").read_text(), re.M)
    card = modelfit.model_card(known)
    assert card.split()[:3] == [".model", "brivane_fit", modelfit.MODULE]
    with pytest.raises(ModelFitError):
        modelfit.model_card(dict(known, a00=1.0))
    with pytest.raises(ModelFitError):
        modelfit.model_card({k: v for k, v in known.items() if k != "vsat"})
    with pytest.raises(ModelFitError):
        modelfit.model_card(dict(known, a0=float("nan")))


@pytest.mark.skipif(shutil.which("openvaf") is None, reason="openvaf is needed (CI installs and checks it)")
def test_compiled_model_follows_its_equations(known, tmp_path):
    """The Verilog-A model compiled by OpenVAF, simulated by ngspice in the model bench's fixture,
    against modelfit.response: S-parameters and noise figure, and the P1dB that vsat was fitted for."""
    osdi = tmp_path / "brivane.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "brivane.va"), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    params = dict(known)
    params["vsat"] = modelfit.fit_compression(-19.0, known["fl"], known["fh"], {"a0": known["a0"]})
    deck = tmp_path / "model.sp"
    deck.write_text(modelbench.model_deck(modelfit.model_card(params), 1.2))
    with Session(tmp_path / "model.log") as session:
        session.command(f"osdi {osdi}")
        session.load_file(deck)
        got = modelbench.model_runs(session, 1.2, 27.0)
        supply = modelbench.Bench(session).supply(0, 1.2, 27.0, product=False)
    assert supply["i_vdd_ma"] == pytest.approx(known["idd"] * 1e3, rel=1e-6)
    s11, s21, s22, factor = modelfit.response(got["freq"], params)
    assert np.max(np.abs(measure.db(got["s"]["S_2_1"]) - measure.db(s21))) < 1e-3
    assert np.max(np.abs(np.angle(got["s"]["S_2_1"] / s21, deg=True))) < 1e-2
    assert np.max(np.abs(got["s"]["S_1_1"] - s11)) < 1e-4
    assert np.max(np.abs(got["s"]["S_2_2"] - s22)) < 1e-4
    model_factor = measure.noise_factor(got["inoise"], source_in_inoise=False)
    assert np.max(np.abs(10 * np.log10(model_factor / modelfit.response(got["nfreq"], params)[3]))) < 1e-3
    # P1dB from the model's own 1 dB-step tone sweep, linear interpolation: within 0.15 dB of -19 dBm
    assert got["ip1db_dbm"] == pytest.approx(-19.0, abs=0.15)
