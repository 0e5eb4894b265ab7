"""brivane.measure: known answers (by hand and from ngspice runs on tests/cases), worst-case picks
in both orders, and garbled inputs that must fail."""

import math

import numpy as np
import pytest

from brivane import measure
from brivane.measure import MeasureError
from brivane.ngsession import Session
from conftest import CASES, ROOT

K = measure.BOLTZMANN

# ---------------------------------------------------------------- band statistics

F = np.array([3.0e9, 3.1e9, 6.0e9, 10.6e9, 10.7e9])


def test_band_edges_are_inclusive_and_outside_points_ignored():
    values = np.array([100.0, 1.0, 2.0, 3.0, -100.0])
    assert measure.band_max(F, values, 3.1e9, 10.6e9) == 3.0
    assert measure.band_min(F, values, 3.1e9, 10.6e9) == 1.0
    assert measure.band_mean(F, values, 3.1e9, 10.6e9) == pytest.approx(2.0)
    # a computed grid point (3.1000000000000005e9) still counts as the edge
    grid = np.linspace(0.1e9, 30e9, 300)
    assert measure.window(grid, np.arange(300.0), 3.1e9, 10.6e9).size == 76


@pytest.mark.parametrize("values", [[0.0, -3.0, -1.0, 5.0, 0.0], [0.0, 5.0, -1.0, -3.0, 0.0]])
def test_worst_in_both_orders(values):
    assert measure.band_max(F, values, 3.1e9, 10.6e9) == 5.0
    assert measure.band_min(F, values, 3.1e9, 10.6e9) == -3.0


@pytest.mark.parametrize("freq, values", [
    (F, [1.0, 2.0, float("nan"), 3.0, 4.0]),   # NaN in the window
    (F, [1.0, 2.0, 3.0]),                       # lengths differ
    (F, ["a", "b", "c", "d", "e"]),             # text
    ([], []),                                   # empty
])
def test_garbled_band_input_fails(freq, values):
    with pytest.raises(MeasureError):
        measure.band_max(freq, values, 3.1e9, 10.6e9)


def test_empty_window_fails():
    with pytest.raises(MeasureError, match="no point"):
        measure.band_mean(F, np.ones(5), 11e9, 12e9)
    with pytest.raises(MeasureError):
        measure.band_mean(F, np.ones(5), 10e9, 4e9)


def test_at_needs_a_sweep_point():
    assert measure.at(F, [1, 2, 3, 4, 5], 6e9) == 3
    with pytest.raises(MeasureError):
        measure.at(F, [1, 2, 3, 4, 5], 6.05e9)


# ---------------------------------------------------------------- S-parameters

def test_db_known_answers():
    assert measure.db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.db(2j) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.db(0.0)


def test_mu_of_matched_pad_is_4():
    one = np.ones(1)
    assert measure.mu(0 * one, 0.5 * one, 0.5 * one, 0 * one)[0] == pytest.approx(4.0)


def test_mu_is_not_symmetric_in_the_ports():
    # mu looks from the input: with S11 = 0.5 and S22 = 0 it differs from the swapped case.
    # By hand: D = -0.25; |S22 - D conj(S11)| = 0.125; mu = 0.75/(0.125+0.25) = 2.0;
    # swapped: mu = 1/(|0.5| + 0.25) = 4/3.
    one = np.ones(1)
    assert measure.mu(0.5 * one, 0.5 * one, 0.5 * one, 0 * one)[0] == pytest.approx(2.0)
    assert measure.mu(0 * one, 0.5 * one, 0.5 * one, 0.5 * one)[0] == pytest.approx(4 / 3)


def test_mu_of_an_active_unstable_two_port_is_below_one():
    one = np.ones(1)
    assert measure.mu(0.9 * one, 5.0 * one, 0.2 * one, 0.9 * one)[0] < 1


@pytest.mark.parametrize("order", [1, -1])
def test_mu_min_over_the_span_both_orders(order):
    s11 = np.array([0.0, 0.5, 0.0])[::order]
    half = 0.5 * np.ones(3)
    values = measure.mu(s11, half, half, np.zeros(3))
    assert measure.band_min(np.array([1e9, 2e9, 3e9]), values, 1e9, 3e9) == pytest.approx(2.0)


def test_mu_garbled_fails():
    with pytest.raises(MeasureError):
        measure.mu([0.1, 0.2], [1.0], [0.1], [0.1])
    with pytest.raises(MeasureError):
        measure.mu([float("nan")], [1.0], [0.1], [0.1])


# ---------------------------------------------------------------- noise figure by hand

def test_nf_by_hand_factor_2_and_source_convention():
    four_kt0r = 4 * K * 290 * 50
    assert measure.nf_db(math.sqrt(2 * four_kt0r))[0] == pytest.approx(3.0103, abs=1e-4)
    assert measure.nf_db(math.sqrt(four_kt0r), source_in_inoise=False)[0] == pytest.approx(3.0103, abs=1e-4)
    f = np.array([3.1e9, 6e9, 10.6e9])
    inoise = np.sqrt(four_kt0r * np.array([2.0, 4.0, 8.0]))  # 3.01, 6.02, 9.03 dB: mean of dB = 6.02
    assert measure.nf_mean_db(f, inoise, 3.1e9, 10.6e9) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.nf_db([0.0])
    with pytest.raises(MeasureError):
        measure.nf_db([float("nan")])


# ---------------------------------------------------------------- P1dB and tables

def compressing_table(p1, gain=10.0):
    """Pout of an amplifier whose gain falls by exactly 1 dB at Pin = p1 (gain drop grows as (Pin-p1+10)/10 squared)."""
    pin = np.arange(-40.0, -4.0, 1.0)
    drop = np.where(pin > p1 - 10, ((pin - (p1 - 10)) / 10) ** 2, 0.0)
    return pin, pin + gain - drop


@pytest.mark.parametrize("p1", [-20.0, -17.5, -12.3])
def test_p1db_known_answer(p1):
    pin, pout = compressing_table(p1)
    assert measure.p1db(pin, pout) == pytest.approx(p1, abs=0.05)


def test_p1db_sign_and_gain_do_not_matter():
    pin, pout = compressing_table(-15.0, gain=-6.0)  # a lossy stage compresses too
    assert measure.p1db(pin, pout) == pytest.approx(-15.0, abs=0.05)


def test_p1db_never_reached_fails():
    pin = np.arange(-40.0, -10.0, 1.0)
    with pytest.raises(MeasureError, match="never"):
        measure.p1db(pin, pin + 10 - 0.001 * (pin + 40))
    with pytest.raises(MeasureError, match="never"):
        measure.p1db(pin, pin + 10 + 0.1 * (pin + 40))  # expanding: a swapped sign must not pass


@pytest.mark.parametrize("text", [
    "-40 -30\n-39\n-38 -28\n",            # missing column
    "-40 -30\n-39 abc\n-38 -28\n",         # text
    "",                                     # empty
    "# only a comment\n",
    "-40 -30 1\n-39 -29 1\n",              # extra column
    "-40 nan\n-39 -29\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(MeasureError):
        measure.parse_table(text, 2)


def test_p1db_from_text_table_and_unsorted_fails():
    pin, pout = compressing_table(-20.0)
    table = measure.parse_table("\n".join(f"{a} {b}" for a, b in zip(pin, pout)), 2)
    assert measure.p1db(table[:, 0], table[:, 1]) == pytest.approx(-20.0, abs=0.05)
    with pytest.raises(MeasureError):
        measure.p1db(pin[::-1], pout[::-1])
    with pytest.raises(MeasureError):
        measure.p1db(pin[:3], pout[:3])


@pytest.mark.parametrize("readings, expected", [
    ({7: 9.7, 8: 10.2}, 8), ({8: 10.2, 7: 9.7}, 8),     # unequal, both orders
    ({7: 9.9, 8: 10.3}, 7), ({8: 10.3, 7: 9.9}, 7),
    ({3: 9.5, 4: 10.5}, 3), ({4: 10.5, 3: 9.5}, 3),     # exact tie -> lower code
])
def test_nearest_code(readings, expected):
    assert measure.nearest_code(readings, 10.0) == expected


@pytest.mark.parametrize("bad", [{}, {1: None}, {1: "10"}, {1: float("nan")}])
def test_nearest_code_garbled(bad):
    with pytest.raises(MeasureError):
        measure.nearest_code(bad, 10.0)


def test_q_factor_by_hand():
    assert measure.q_factor([1 + 8j])[0] == pytest.approx(8.0)
    with pytest.raises(MeasureError):
        measure.q_factor([-1 + 8j])


# ---------------------------------------------------------------- known answers from ngspice runs

def _pad_deck(extra):
    return ["* pad6db known answers", f".include {CASES / 'pad6db.spice'}", "Xpad A B 0 pad6db", *extra, ".end"]


def test_pad_sparameters_from_ngspice(tmp_path):
    with Session(tmp_path / "sp.log") as session:
        session.load_lines(_pad_deck(["Vp1 P1 0 dc 0 ac 1 portnum 1 z0 50", "Vp2 P2 0 dc 0 ac 0 portnum 2 z0 50",
                                      "Rw1 P1 A 1e-6", "Rw2 P2 B 1e-6"]))
        plot = session.pick(session.run("sp lin 5 1e9 30e9"), "S_2_1")
        s = {name: session.vector(name, plot, 5) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")}
    assert np.all(np.abs(measure.db(s["S_2_1"]) + 6.0206) < 1e-3)
    assert np.all(np.abs(s["S_1_1"]) < 1e-4) and np.all(np.abs(s["S_2_2"]) < 1e-4)
    assert np.all(np.abs(measure.mu(s["S_1_1"], s["S_2_1"], s["S_1_2"], s["S_2_2"]) - 4.0) < 1e-3)


NF_CASES = [(16.85, 6.02), (105.0, 6.91), (-40.0, 5.33)]


@pytest.mark.parametrize("temp, expected", NF_CASES)
def test_pad_nf_from_ngspice_source_at_290k(tmp_path, temp, expected):
    """Pad at `temp`, source resistor held at 290 K by dtemp, load noiseless: F = inoise^2/(4 k T0 Rs)."""
    exact = 10 * math.log10(1 + 3 * (temp + 273.15) / 290)
    assert exact == pytest.approx(expected, abs=0.005)
    deck = _pad_deck([f".temp {temp}", "Vns NS 0 dc 0 ac 1", f"Rns NS A 50 dtemp={16.85 - temp:.6f}", "Rnl B 0 50 noisy=0"])
    with Session(tmp_path / "nf.log") as session:
        session.load_lines(deck)
        plot = session.pick(session.run("noise v(b) vns lin 76 3.1e9 10.6e9"), "inoise_spectrum")
        freq, inoise = session.vector("frequency", plot, 76).real, session.vector("inoise_spectrum", plot, 76).real
    assert measure.nf_mean_db(freq, inoise, 3.1e9, 10.6e9) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("temp, expected", NF_CASES)
def test_pad_nf_from_ngspice_noiseless_source(tmp_path, temp, expected):
    """The rf bench's fixture: source resistor noisy=0, the measurement adds its 4 k T0 Rs."""
    deck = _pad_deck([f".temp {temp}", "Vns NS 0 dc 0 ac 1", "Rns NS A 50 noisy=0", "Rnl B 0 50 noisy=0"])
    with Session(tmp_path / "nf.log") as session:
        session.load_lines(deck)
        plot = session.pick(session.run("noise v(b) vns lin 76 3.1e9 10.6e9"), "inoise_spectrum")
        freq, inoise = session.vector("frequency", plot, 76).real, session.vector("inoise_spectrum", plot, 76).real
    assert measure.nf_mean_db(freq, inoise, 3.1e9, 10.6e9, source_in_inoise=False) == pytest.approx(expected, abs=0.02)
    assert measure.nf_mean_db(freq, inoise, 3.1e9, 10.6e9) < expected - 0.5  # the wrong convention is caught


def test_instance_temp_of_a_resistor_is_not_its_noise_temperature(tmp_path):
    """ngspice-45 trap: `temp=16.85` on the source resistor gives its noise at 27 + 16.85 C, not 16.85 C.
    The fixtures therefore use noisy=0 (or dtemp). If this test fails, ngspice was fixed: recheck both."""
    deck = _pad_deck([".temp 16.85", "Vns NS 0 dc 0 ac 1", "Rns NS A 50 temp=16.85", "Rnl B 0 50 noisy=0"])
    with Session(tmp_path / "trap.log") as session:
        session.load_lines(deck)
        plot = session.pick(session.run("noise v(b) vns lin 1 6e9 6e9"), "inoise_spectrum")
        f = measure.noise_factor(session.vector("inoise_spectrum", plot, 1).real)[0]
    assert f == pytest.approx(3 + (273.15 + 43.85) / 290, abs=1e-3)


def test_ind_q8_q_from_ngspice(tmp_path):
    """Q = Im Z / Re Z of circuits/ind_q8.spice: 8.0, 9.57, 8.0 at 3.1, 5.73, 10.6 GHz."""
    deck = ["* ind_q8 Q", f".include {ROOT / 'circuits' / 'ind_q8.spice'}", "XL A 0 ind_q8 l=1.3n",
            "Iin 0 A dc 0 ac 1", ".end"]
    with Session(tmp_path / "q.log") as session:
        session.load_lines(deck)
        plot = session.run("ac lin 3 3.1e9 10.6e9")[-1]  # 3.1, 6.85, 10.6
        z_edges = session.vector("v(a)", plot, 3)
        plot = session.run("ac lin 1 5.73e9 5.73e9")[-1]
        z_mid = session.vector("v(a)", plot, 1)
    q = measure.q_factor(z_edges)
    assert q[0] == pytest.approx(8.0, abs=0.05) and q[2] == pytest.approx(8.0, abs=0.05)
    assert measure.q_factor(z_mid)[0] == pytest.approx(9.57, abs=0.05)


# ---------------------------------------------------------------- group delay

TAU = 100e-12


def test_group_delay_of_a_pure_delay():
    """exp(-j w 100 ps) on the s2p bench's band grid: 100 ps at every point (a factor 2 or a swapped
    sign would read 200 or -100 ps)."""
    f = np.linspace(3.1e9, 10.6e9, 76)
    tau = measure.group_delay(f, 0.8 * np.exp(-2j * np.pi * f * TAU))
    assert np.all(np.abs(tau - TAU) < 0.1e-12)


def test_group_delay_on_an_uneven_grid_and_a_phase_offset():
    f = np.array([3.1e9, 3.15e9, 3.4e9, 4.0e9, 4.05e9, 5.0e9])  # phase steps up to 0.6 rad
    tau = measure.group_delay(f, np.exp(1j * (2.5 - 2 * np.pi * f * TAU)))
    assert np.all(np.abs(tau - TAU) < 0.1e-12)


def test_group_delay_follows_a_quadratic_phase():
    """phase = -w tau0 - w^2 b: tau = tau0 + 2 b w, exact by second-order differences, ends included
    (first-order ends would read b dw = 0.63 ps off, over the 0.1 ps bound)."""
    f = np.linspace(3.1e9, 10.6e9, 76)
    w = 2 * np.pi * f
    b = 1e-21
    tau = measure.group_delay(f, np.exp(-1j * (w * TAU + b * w ** 2)))
    assert np.all(np.abs(tau - (TAU + 2 * b * w)) < 0.1e-12)


@pytest.mark.parametrize("case", ["coarse", "unsorted", "zero", "nan", "length", "one"])
def test_group_delay_garbled_fails(case):
    f = np.linspace(3.1e9, 10.6e9, 76)
    s = np.exp(-2j * np.pi * f * TAU)
    args = {"coarse": (f, np.exp(-2j * np.pi * f * 2.6e-9)),   # 2.6 ns: over 90 degrees a 0.1 GHz step
            "unsorted": (f[::-1], s[::-1]), "zero": (f, np.where(f > 6e9, 0, s)),
            "nan": (f, np.where(f > 6e9, np.nan, s)), "length": (f, s[:-1]), "one": (f[:1], s[:1])}[case]
    with pytest.raises(MeasureError):
        measure.group_delay(*args)
