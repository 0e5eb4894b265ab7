"""The wake bench's measurements by known answers: the sliding tone amplitude and level, settling of a
rising and a falling envelope, a current falling below 20 uA, averages, the worst of the runs, and
missing, empty or garbled input failing."""
import math

import numpy as np
import pytest

from brivane import measure, wakebench
from brivane.measure import MeasureError

F = 6e9
T = 1 / F
DB1 = 10 ** (1 / 20)


def record(envelope, stop=200e-9, step=2e-12, level=None, phase=0.3):
    t = np.arange(0, stop + step / 2, step)
    v = envelope(t) * np.sin(2 * np.pi * F * t + phase)
    if level is not None:
        v = v + level(t)
    return t, v


def wake_time(t, v, start, stop, settled_from):
    centres, amplitude, _ = measure.sliding_tone(t, v, F, start, stop, 2, 2.1e-12)
    settled = amplitude[centres >= settled_from].mean()
    return measure.settle_time(centres, amplitude, settled / DB1, settled * DB1), settled


def test_sliding_tone_reads_a_step_and_its_level():
    # 10 mV up to 20 mV at 50 ns, riding on a level that drifts by 0.5 V over 200 ns
    t, v = record(lambda t: np.where(t < 50e-9, 0.01, 0.02), level=lambda t: 0.1 + 2.5e6 * t)
    centres, amplitude, level = measure.sliding_tone(t, v, F, 0, 200e-9, 2, 2.1e-12)
    assert centres[0] == pytest.approx(T) and np.allclose(np.diff(centres), T)
    assert amplitude[centres < 49e-9] == pytest.approx(0.01, rel=1e-3)
    assert amplitude[centres > 51e-9] == pytest.approx(0.02, rel=1e-3)       # a factor 2 shows
    assert level == pytest.approx(0.1 + 2.5e6 * centres, abs=1e-5)
    _, flipped, _ = measure.sliding_tone(t, -v, F, 0, 200e-9, 2, 2.1e-12)
    assert flipped == pytest.approx(amplitude, rel=1e-9)                       # the amplitude, not its sign


@pytest.mark.parametrize("t0", [50e-9, 51e-9, 49.3e-9])
def test_a_step_gives_its_wake_time_within_the_resolution(t0):
    # 1 mV to 20 mV at t0: within 1 dB of 20 mV once the 2-cycle window holds 89 % of the new level
    t, v = record(lambda t: np.where(t < t0, 0.001, 0.02))
    woke, settled = wake_time(t, v, 0, 200e-9, 195e-9)
    assert settled == pytest.approx(0.02, rel=1e-3)
    assert abs(woke - t0) <= T      # the window's half-width (2 cycles / 2)


def test_a_late_or_early_edge_is_caught():
    t, v = record(lambda t: np.where(t < 50e-9, 0.001, 0.02))
    base, _ = wake_time(t, v, 0, 200e-9, 195e-9)
    late_t, late_v = record(lambda t: np.where(t < 52e-9, 0.001, 0.02))
    late, _ = wake_time(late_t, late_v, 0, 200e-9, 195e-9)
    assert late - base == pytest.approx(2e-9, abs=0.05e-9)


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_rising_envelope_known_wake(tau):
    # 20 mV (1 - exp(-(t - 10 ns)/tau)): within 1 dB at tau ln(1/(1 - 10^(-1/20))) = 2.2186 tau
    t, v = record(lambda t: 0.02 * np.clip(1 - np.exp(-(t - 10e-9) / tau), 0, None))
    woke, _ = wake_time(t, v, 10e-9, 200e-9, 195e-9)
    assert woke - 10e-9 == pytest.approx(tau * math.log(1 / (1 - 1 / DB1)), abs=0.2e-9)


def test_falling_envelope_known_settling():
    # 20 mV (1 + exp(-(t - 10 ns)/tau)) falling to 20 mV: within 1 dB at tau ln(1/(10^(1/20) - 1))
    tau = 15e-9
    t, v = record(lambda t: 0.02 * (1 + np.exp(-np.clip(t - 10e-9, 0, None) / tau)))
    woke, settled = wake_time(t, v, 10e-9, 200e-9, 195e-9)
    assert settled == pytest.approx(0.02, rel=1e-3)
    assert woke - 10e-9 == pytest.approx(tau * math.log(1 / (DB1 - 1)), abs=0.2e-9)


def test_settle_time_both_ways_and_its_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert measure.settle_time(t, [0.0, 0.5, 0.9, 1.0, 1.0], 0.8, 1.2) == pytest.approx(1.75)   # rising
    assert measure.settle_time(t, [2.0, 1.5, 1.1, 1.0, 1.0], 0.8, 1.2) == pytest.approx(1.75)   # falling
    assert measure.settle_time(t, [1.0, 1.5, 1.0, 1.0, 1.0], 0.8, 1.2) == pytest.approx(1.6)    # leaves, returns
    assert measure.settle_time(t, [1.0, 1.0, 1.0, 1.0, 1.0], 0.8, 1.2) == 0.0                   # settled throughout


def test_a_current_falls_below_20_ua_at_its_known_time():
    # 1 mA exp(-(t - 10 ns)/20 ns) + 1 uA, with a tone's displacement current of 11 uA on it
    tau, t = 20e-9, np.arange(0, 200e-9 + 1e-12, 2e-12)
    dc = 1e-3 * np.exp(-np.clip(t - 10e-9, 0, None) / tau) + 1e-6
    known = 10e-9 + tau * math.log(1e-3 / 19e-6)
    assert measure.falls_below(t, dc, 20e-6) == pytest.approx(known, abs=1e-12)
    centres, _, level = measure.sliding_tone(t, dc + 11e-6 * np.sin(2 * np.pi * F * t), F, 10e-9, 200e-9, 2, 2.1e-12)
    assert measure.falls_below(centres, level, 20e-6) == pytest.approx(known, abs=0.05e-9)
    # twice the current (2 mA exp + 2 uA) falls below 20 uA tau ln((2000/18) / (1000/19)) = 14.94 ns later
    assert measure.falls_below(t, 2 * dc, 20e-6) - known == pytest.approx(tau * math.log(2000 / 18 * 19 / 1000), abs=1e-12)


def test_mean_over_known_averages():
    t = np.linspace(0, 10e-9, 1201)
    assert measure.mean_over(t, 3e6 * t, 2e-9, 6e-9) == pytest.approx(3e6 * 4e-9, rel=1e-9)   # a ramp, mid-window
    assert measure.mean_over(t, 1e-6 + 11e-6 * np.sin(2 * np.pi * F * t), 1e-9, 6e-9) == pytest.approx(1e-6, abs=2e-9)
    assert measure.mean_over(t, 2e-6 + 0 * t, 0.05e-9, 0.06e-9) == pytest.approx(2e-6)     # inside one step


@pytest.mark.parametrize("case", ["empty", "nan", "unsorted", "repeated", "length", "never", "band"])
def test_settle_time_garbled_fails(case):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.9, 1.0, 1.0])
    args = {"empty": ([], [], 0.8, 1.2), "nan": (t, [0.0, np.nan, 1.0, 1.0], 0.8, 1.2),
            "unsorted": (t[::-1], v, 0.8, 1.2), "repeated": ([0.0, 1.0, 1.0, 2.0], v, 0.8, 1.2),
            "length": (t, v[:-1], 0.8, 1.2), "never": (t, [0.0, 0.9, 1.0, 1.5], 0.8, 1.2),
            "band": (t, v, 1.2, 0.8)}[case]
    with pytest.raises(MeasureError):
        measure.settle_time(*args)


def test_falls_below_needs_something_to_fall():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="nothing falls"):
        measure.falls_below(t, [1e-6, 1e-6, 1e-6], 20e-6)
    with pytest.raises(MeasureError, match="never settle"):
        measure.falls_below(t, [1e-3, 5e-4, 1e-4], 20e-6)


@pytest.mark.parametrize("case", ["outside", "reversed", "nan", "unsorted", "empty", "missing"])
def test_mean_over_garbled_fails(case):
    t = np.linspace(0, 10e-9, 11)
    args = {"outside": (t, t, 5e-9, 11e-9), "reversed": (t, t, 6e-9, 5e-9),
            "nan": (t, np.where(t > 4e-9, np.nan, t), 1e-9, 6e-9), "unsorted": (t[::-1], t, 1e-9, 6e-9),
            "empty": ([], [], 1e-9, 6e-9), "missing": (t, None, 1e-9, 6e-9)}[case]
    with pytest.raises(MeasureError):
        measure.mean_over(*args)


@pytest.mark.parametrize("case", ["part_cycle", "sparse", "nan", "unsorted", "outside", "cycles", "empty"])
def test_sliding_tone_garbled_fails(case):
    t, v = record(lambda t: 0.02 + 0 * t, stop=20e-9)
    args = {"part_cycle": (t, v, 0, 19.9e-9, 2), "sparse": (t[::10], v[::10], 0, 18e-9, 2),
            "nan": (t, np.where(t > 5e-9, np.nan, v), 0, 18e-9, 2), "unsorted": (t[::-1], v, 0, 18e-9, 2),
            "outside": (t, v, 0, 30e-9, 2), "cycles": (t, v, 0, 18e-9, 1.5), "empty": ([], [], 0, 18e-9, 2)}[case]
    with pytest.raises(MeasureError):
        measure.sliding_tone(args[0], args[1], F, args[2], args[3], args[4], 2.1e-12)


# ---- the bench's figures of one frame, on synthetic records

FRAME = {"t_on": 10e-9, "t_off": 160e-9, "t_stop": 310e-9, "amp": 0.02, "t_rf": 2e-12}


def frame_record(tau_on=20e-9, tau_off=20e-9, gain=3.0, i_on=1e-3, leak=1e-6):
    t = np.arange(0, 310e-9 + 1e-12, 2e-12)
    on = np.clip(1 - np.exp(-np.clip(t - 10e-9, 0, None) / tau_on), 0, None)
    on = np.where(t < 160e-9, on, on[np.searchsorted(t, 160e-9)] * np.exp(-(t - 160e-9) / tau_off))
    vout = gain * 0.01 * on * np.sin(2 * np.pi * F * t)
    idd = i_on * on + leak + 11e-6 * np.sin(2 * np.pi * F * t)
    return t, vout, idd


def test_frame_figures_known_answers():
    t, vout, idd = frame_record()
    got = wakebench.frame_figures(t, vout, idd, FRAME, 20 * math.log10(3.0))
    assert got["wake_ns"] == pytest.approx(20 * math.log(1 / (1 - 1 / DB1)), abs=0.2)
    assert got["sleep_ns"] == pytest.approx(20 * math.log(1e-3 / 19e-6), abs=0.1)
    assert got["i_standby_ua"] == pytest.approx(1.0, abs=1e-3)
    # the end: 1 mA exp(-t/20 ns) averaged over 145..150 ns after the fall, plus 1 uA
    assert got["i_standby_end_ua"] == pytest.approx(1 + 1e3 * 20 / 5 * (math.exp(-7.25) - math.exp(-7.5)), abs=2e-3)
    assert got["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)


def test_frame_failures_are_loud():
    ac = 20 * math.log10(3.0)
    t, vout, idd = frame_record(tau_on=200e-9)                      # still rising at the end
    with pytest.raises(MeasureError, match="not settled|did not wake"):
        wakebench.wake_figures(t, vout, FRAME, ac)
    t, vout, idd = frame_record()
    with pytest.raises(MeasureError, match="did not wake"):         # settled, but 6 dB below EN held high
        wakebench.wake_figures(t, vout, FRAME, ac + 6)
    t, vout, idd = frame_record(tau_off=200e-9)                     # the current does not fall in time:
    got = wakebench.sleep_figures(t, idd, FRAME)                    # a lower bound over the row's 100 ns
    assert got["sleep_bound"] and got["sleep_ns"] == pytest.approx(1e9 * (FRAME["t_stop"] - 5e-9 - FRAME["t_off"]))
    assert got["sleep_ns"] > wakebench.SLEEP_ROW_NS and got["i_standby_end_ua"] > 20
    t, vout, idd = frame_record(i_on=5e-6)                          # never above 20 uA: nothing to sleep from
    with pytest.raises(MeasureError, match="never woke"):
        wakebench.sleep_figures(t, idd, FRAME)
    with pytest.raises(MeasureError, match="not at the frame's end"):
        wakebench.sleep_figures(t[:-100], idd[:-100], FRAME)
    with pytest.raises(MeasureError):
        wakebench.wake_figures(t, np.zeros_like(t), FRAME, ac)     # no tone at all


def test_a_gain_that_settles_only_in_the_settled_window_fails():
    t, vout, idd = frame_record()
    late = np.where(t < 157e-9, 0.1, 1.0) * vout                    # the step lands in the last 5 ns
    with pytest.raises(MeasureError):
        wakebench.wake_figures(t, late, FRAME, 20 * math.log10(3.0))


def test_worst_picks_the_largest_in_both_orders():
    a = {"wake_ns": 30.0, "sleep_ns": 80.0, "i_standby_ua": 1.0, "i_standby_end_ua": 3.0}
    b = {"wake_ns": 50.0, "sleep_ns": 60.0, "i_standby_ua": 2.0, "i_standby_end_ua": 1.5}
    for runs in ({"a_x": a, "a_y": b}, {"a_y": b, "a_x": a}):
        assert wakebench.worst(runs) == {"i_standby_ua": 3.0, "wake_ns": 50.0, "sleep_ns": 80.0}
    with pytest.raises(MeasureError):
        wakebench.worst({})


def test_worst_standby_takes_start_b_only_at_its_end():
    """Start B's reading before EN rises (50 ns after the power-up ramp) is not a settled standby
    current; its reading at the end is; a set with no start A fails."""
    a = {"wake_ns": 30.0, "sleep_ns": 20.0, "i_standby_ua": 0.04, "i_standby_end_ua": 0.16}
    b = {"wake_ns": 31.0, "sleep_ns": 21.0, "i_standby_ua": 1.5, "i_standby_end_ua": 0.2}
    for runs in ({"a_held": a, "b_held": b}, {"b_held": b, "a_held": a}):
        assert wakebench.worst(runs)["i_standby_ua"] == 0.2
    b_end = dict(b, i_standby_end_ua=5.0)
    assert wakebench.worst({"a_held": a, "b_held": b_end})["i_standby_ua"] == 5.0
    a_high = dict(a, i_standby_ua=7.0)
    assert wakebench.worst({"a_held": a_high, "b_held": b})["i_standby_ua"] == 7.0
    with pytest.raises(MeasureError):
        wakebench.worst({"b_held": b})
