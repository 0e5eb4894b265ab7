"""Measurements of the Brivane benches: band statistics, S-parameter figures, noise figure, P1dB.

Product code: every function fails loudly (MeasureError) on an input it cannot read, an empty
window or a value that is not finite, rather than return a figure that looks like a pass.
Frequencies are in Hz, powers in dBm, noise densities in V/sqrt(Hz).
"""

import math
import numbers

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K (exact, SI 2019)
T0 = 290.0                # K, the IEEE noise-figure reference temperature
RS = 50.0                 # ohm, the system impedance
_EDGE = 1e-9              # relative tolerance on window edges: 3.1e9 on a computed grid is 3.1000000000000005e9


class MeasureError(ValueError):
    """An input that cannot give a trustworthy figure."""


def _real_array(values, what):
    try:
        array = np.asarray(values)
    except Exception as error:  # ragged input
        raise MeasureError(f"{what}: not an array ({error})") from None
    if array.dtype.kind not in "iufc" or array.ndim != 1:
        raise MeasureError(f"{what}: expected a 1-D numeric array, got dtype {array.dtype} ndim {array.ndim}")
    if array.size == 0:
        raise MeasureError(f"{what}: empty")
    if array.dtype.kind == "c":
        if np.any(np.abs(array.imag) > 1e-12 * np.maximum(1.0, np.abs(array.real))):
            raise MeasureError(f"{what}: complex values where real ones are expected")
        array = array.real
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: holds NaN or infinite values")
    return array


def _complex_array(values, what):
    try:
        array = np.asarray(values)
    except Exception as error:
        raise MeasureError(f"{what}: not an array ({error})") from None
    if array.dtype.kind not in "iufc" or array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{what}: expected a non-empty 1-D numeric array")
    array = array.astype(complex)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: holds NaN or infinite values")
    return array


def window(freq, values, lo, hi):
    """The values at lo <= f <= hi (edges inclusive). Fails on an empty window, a length mismatch or NaN."""
    f = _real_array(freq, "frequency")
    v = _real_array(values, "values")
    if f.size != v.size:
        raise MeasureError(f"{f.size} frequencies but {v.size} values")
    if not lo <= hi:
        raise MeasureError(f"window {lo:g}..{hi:g} is reversed")
    inside = (f >= lo * (1 - _EDGE)) & (f <= hi * (1 + _EDGE))
    if not inside.any():
        raise MeasureError(f"no point of the sweep ({f.min():g}..{f.max():g} Hz) lies in {lo:g}..{hi:g} Hz")
    return v[inside]


def band_max(freq, values, lo, hi):
    return float(np.max(window(freq, values, lo, hi)))


def band_min(freq, values, lo, hi):
    return float(np.min(window(freq, values, lo, hi)))


def band_mean(freq, values, lo, hi):
    return float(np.mean(window(freq, values, lo, hi)))


def at(freq, values, f0):
    """The value at the sweep point f0 (within 1e-9 relative). Fails if the sweep has no such point."""
    points = window(freq, values, f0, f0)
    if points.size != 1:
        raise MeasureError(f"{points.size} sweep points at {f0:g} Hz")
    return float(points[0])


def db(x):
    """20*log10|x| of a voltage or S-parameter ratio (array or scalar). Zero fails."""
    magnitude = np.abs(_complex_array(np.atleast_1d(x), "ratio"))
    if np.any(magnitude == 0):
        raise MeasureError("dB of zero")
    result = 20 * np.log10(magnitude)
    return float(result[0]) if np.ndim(x) == 0 else result


def mu(s11, s21, s12, s22):
    """Edwards-Sinsky stability factor mu = (1-|S11|^2)/(|S22 - D*conj(S11)| + |S12*S21|), D = S11*S22 - S12*S21."""
    s11, s21, s12, s22 = (_complex_array(np.atleast_1d(s), name) for s, name in ((s11, "S11"), (s21, "S21"), (s12, "S12"), (s22, "S22")))
    if not s11.size == s21.size == s12.size == s22.size:
        raise MeasureError("S-parameter arrays of unequal length")
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise MeasureError("mu: zero denominator (a unilateral, perfectly matched output)")
    return (1 - np.abs(s11) ** 2) / denominator


def noise_factor(inoise, rs=RS, t0=T0, source_in_inoise=True):
    """Noise factor from ngspice's inoise, the input-referred noise density at the source EMF (V/rtHz),
    with the load noiseless.
    source_in_inoise=True: the source resistor is noisy and held at T0: F = inoise^2 / (4 k T0 Rs).
    source_in_inoise=False: the source resistor is noiseless (noisy=0): F = 1 + inoise^2 / (4 k T0 Rs).
    """
    v = _real_array(np.atleast_1d(inoise), "inoise")
    if np.any(v < 0) or (source_in_inoise and np.any(v == 0)):
        raise MeasureError("inoise must be positive")
    return (0.0 if source_in_inoise else 1.0) + v ** 2 / (4 * BOLTZMANN * t0 * rs)


def nf_db(inoise, rs=RS, t0=T0, source_in_inoise=True):
    return 10 * np.log10(noise_factor(inoise, rs, t0, source_in_inoise))


def nf_mean_db(freq, inoise, lo, hi, rs=RS, t0=T0, source_in_inoise=True):
    """Mean over lo..hi of NF in dB (the mean of the dB values, as the specification's row)."""
    return band_mean(freq, nf_db(inoise, rs, t0, source_in_inoise), lo, hi)


def q_factor(z):
    """Q = Im Z / Re Z of an impedance (array). Re Z <= 0 fails."""
    z = _complex_array(np.atleast_1d(z), "impedance")
    if np.any(z.real <= 0):
        raise MeasureError("Q of an impedance with no positive real part")
    return z.imag / z.real


def parse_table(text, columns):
    """Rows of `columns` numbers from text (whitespace-separated; '#' and '*' start comments).
    A short row, a word, a NaN or an empty table fails."""
    if not isinstance(text, str):
        raise MeasureError("table: not text")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"table line {number}: {len(words)} columns, expected {columns}: {line!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"table line {number}: not a number: {line!r}") from None
        if not all(map(math.isfinite, row)):
            raise MeasureError(f"table line {number}: not finite: {line!r}")
        rows.append(row)
    if not rows:
        raise MeasureError("table: empty")
    return np.array(rows)


def p1db(pin_dbm, pout_dbm, small_signal_points=3):
    """Input 1-dB compression point (dBm) from a swept table.

    The small-signal gain is the mean gain of the `small_signal_points` lowest inputs; the answer is
    the input at which the gain first falls to that minus 1 dB, interpolated linearly in dB between
    the two sweep points around it. Fails if the table is garbled (unsorted, repeated or too short)
    or if compression never reaches 1 dB.
    """
    pin = _real_array(pin_dbm, "Pin")
    pout = _real_array(pout_dbm, "Pout")
    if pin.size != pout.size:
        raise MeasureError(f"{pin.size} input powers but {pout.size} output powers")
    if pin.size < small_signal_points + 1:
        raise MeasureError(f"P1dB needs more than {small_signal_points} rows, got {pin.size}")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("P1dB: input powers must rise strictly")
    gain = pout - pin
    reference = float(np.mean(gain[:small_signal_points]))
    drop = reference - 1.0 - gain  # > 0 once compressed by more than 1 dB
    for index in range(small_signal_points, pin.size):
        if drop[index] >= 0:
            before, after = drop[index - 1], drop[index]
            if before >= 0:  # compressed already among the small-signal rows
                raise MeasureError("P1dB: the gain is already 1 dB down at the lowest inputs; extend the sweep down")
            share = -before / (after - before)
            return float(pin[index - 1] + share * (pin[index] - pin[index - 1]))
    raise MeasureError(f"P1dB: gain never fell by 1 dB up to {pin[-1]:g} dBm (least {float(gain.min()):.3f} dB, small-signal {reference:.3f} dB)")


def nearest_code(readings, target):
    """The code whose reading is nearest the target; on a tie, the lower code. readings: {code: value}."""
    if not readings:
        raise MeasureError("nearest_code: no readings")
    checked = {}
    for code, value in readings.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise MeasureError(f"code {code}: reading {value!r} is not a finite number")
        checked[code] = float(value)
    return min(sorted(checked), key=lambda code: abs(checked[code] - target))


def fundamental(time, values, f0, start, stop):
    """Peak amplitude of the f0 component of values(time) over [start, stop], by the Fourier integrals
    (trapezoidal on the simulator's own time points). The window must hold whole cycles of f0 and lie
    inside the record; a garbled record (unsorted time, NaN, too few points) fails."""
    t = _real_array(time, "time")
    v = _real_array(values, "values")
    if t.size != v.size:
        raise MeasureError(f"{t.size} time points but {v.size} values")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    if not (f0 > 0 and stop > start):
        raise MeasureError(f"bad frequency or window: f0 {f0!r}, {start!r}..{stop!r}")
    cycles = (stop - start) * f0
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:g} cycles of {f0:g} Hz, not a whole number")
    if start < t[0] * (1 - 1e-12) - 1e-18 or stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t >= start * (1 - 1e-9)) & (t <= stop * (1 + 1e-9))
    if inside.sum() < 8 * round(cycles):
        raise MeasureError(f"{int(inside.sum())} points over {round(cycles)} cycles: too few")
    tw, vw = t[inside], v[inside]
    phase = 2 * np.pi * f0 * tw
    width = tw[-1] - tw[0]
    c = np.trapezoid(vw * np.cos(phase), tw) * 2 / width
    s = np.trapezoid(vw * np.sin(phase), tw) * 2 / width
    return float(math.hypot(c, s))


def group_delay(freq, s21, max_step=math.pi / 2):
    """Group delay tau(f) = -d(arg S21)/d(omega) in s, from S21's phase over a sweep.

    The phase is unwrapped by the phase of S21(k+1)/S21(k) between neighbours, which must stay
    under max_step in magnitude (pi/2: a sweep too coarse for the phase to be unwrapped without
    doubt fails rather than gain or lose a turn); the derivative is taken by central differences
    on the sweep's own points (second-order one-sided at the ends), so a linear or quadratic phase
    gives its delay exactly.
    Frequencies must rise strictly; fewer than two points, a zero S21 or NaN fail."""
    f = _real_array(freq, "frequency")
    s = _complex_array(np.atleast_1d(s21), "S21")
    if f.size != s.size:
        raise MeasureError(f"{f.size} frequencies but {s.size} S21 values")
    if f.size < 2:
        raise MeasureError("group delay needs two sweep points or more")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("group delay: frequencies must rise strictly")
    if np.any(np.abs(s) == 0):
        raise MeasureError("group delay: S21 is zero at a sweep point (no phase)")
    step = np.angle(s[1:] / s[:-1])
    if np.any(np.abs(step) >= max_step):
        worst = int(np.argmax(np.abs(step)))
        raise MeasureError(f"group delay: S21's phase moves {np.degrees(step[worst]):.1f} degrees between "
                           f"{f[worst]:g} and {f[worst + 1]:g} Hz; the sweep is too coarse to unwrap it")
    phase = np.angle(s[0]) + np.concatenate(([0.0], np.cumsum(step)))
    return -np.gradient(phase, 2 * np.pi * f, edge_order=2 if f.size > 2 else 1)
