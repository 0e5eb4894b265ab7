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



def _record(time, values, least=2):
    """(t, v) of a record: both real 1-D arrays of one length, at least `least` points, time rising
    strictly; anything else fails."""
    t = _real_array(time, "time")
    v = _real_array(values, "values")
    if t.size != v.size:
        raise MeasureError(f"{t.size} time points but {v.size} values")
    if t.size < least:
        raise MeasureError(f"a record needs at least {least} points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v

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
    t, v = _record(time, values)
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
    Frequencies must be positive and rise strictly; fewer than three points (the second-order
    ends need three), a zero S21 or NaN fail. Used by the s2p bench and the records bench."""
    f = _real_array(freq, "frequency")
    s = _complex_array(np.atleast_1d(s21), "S21")
    if f.size != s.size:
        raise MeasureError(f"{f.size} frequencies but {s.size} S21 values")
    if f.size < 3:
        raise MeasureError("group delay needs three sweep points or more")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("group delay: frequencies must be positive and rise strictly")
    if np.any(np.abs(s) == 0):
        raise MeasureError("group delay: S21 is zero at a sweep point (no phase)")
    step = np.angle(s[1:] / s[:-1])
    if np.any(np.abs(step) >= max_step):
        worst = int(np.argmax(np.abs(step)))
        raise MeasureError(f"group delay: S21's phase moves {np.degrees(step[worst]):.1f} degrees between "
                           f"{f[worst]:g} and {f[worst + 1]:g} Hz; the sweep is too coarse to unwrap it")
    phase = np.angle(s[0]) + np.concatenate(([0.0], np.cumsum(step)))
    return -np.gradient(phase, 2 * np.pi * f, edge_order=2)

# ---------------------------------------------------------------- two-tone, pulse and delay records
# Used by the records bench (brivane/records.py) on the behavioural model and the extracted core.

def uniform(time, values, start, stop, step, max_gap):
    """The record resampled at start + k*step, k = 0 .. N-1, N*step = stop - start (the window
    [start, stop) with its end left out, so that a tone of whole cycles in it is periodic on the grid).
    Each grid value is the cubic through the four simulator points around it (two on each side),
    whose error falls as the fourth power of the simulator's step: 2e-6 of a 6 GHz tone's amplitude
    at 2.5 ps, where a straight line would leave 1e-3 and spread a strong tone into its neighbours'
    bins. Fails on a garbled record, a window outside it, a step that does not divide the window, or a
    simulator step above max_gap inside the window."""
    t, v = _record(time, values, least=4)
    if not (step > 0 and stop > start and max_gap > 0):
        raise MeasureError(f"bad window {start!r}..{stop!r}, step {step!r} or largest gap {max_gap!r}")
    count = (stop - start) / step
    if abs(count - round(count)) > 1e-6 or round(count) < 8:
        raise MeasureError(f"the step {step:g} s does not divide the window {start:g}..{stop:g} s into whole steps")
    count = int(round(count))
    if start < t[0] - 1e-6 * step or stop > t[-1] + 1e-6 * step:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")), t.size - 1)
    gap = float(np.max(np.diff(t[first:last + 1])))
    if gap > max_gap * (1 + 1e-6):
        raise MeasureError(f"a simulator step of {gap:g} s inside the window, above {max_gap:g} s: the record is too sparse")
    grid = start + step * np.arange(count)
    base = np.clip(np.searchsorted(t, grid, side="right") - 2, 0, t.size - 4)
    nodes = t[base[:, None] + np.arange(4)]
    known = v[base[:, None] + np.arange(4)]
    out = np.zeros(count)
    for k in range(4):
        weight = np.ones(count)
        for m in range(4):
            if m != k:
                weight *= (grid - nodes[:, m]) / (nodes[:, k] - nodes[:, m])
        out += weight * known[:, k]
    return grid, out


def tones(time, values, freqs, start, stop, step, max_gap):
    """Peak amplitudes of the components at `freqs` over [start, stop), by the discrete Fourier sum of
    the record resampled on the uniform grid of `step` (uniform(), simulator steps up to max_gap).
    Every frequency must hold whole cycles in the window and lie below a quarter of the grid's rate:
    the tones are then orthogonal on the grid, so a strong tone leaks nothing into a weak one 60 dB
    below it (an intermodulation product) beyond the interpolation's own error."""
    grid, v = uniform(time, values, start, stop, step, max_gap)
    width = stop - start
    out = []
    for f0 in np.atleast_1d(np.asarray(freqs, dtype=float)):
        cycles = f0 * width
        if not (f0 > 0 and abs(cycles - round(cycles)) <= 1e-6 and round(cycles) >= 1):
            raise MeasureError(f"{f0:g} Hz holds {cycles:g} cycles in the {width:g} s window, not a whole number")
        if f0 * step > 0.25:
            raise MeasureError(f"{f0:g} Hz is above a quarter of the grid's rate (step {step:g} s)")
        out.append(2 * abs(np.sum(v * np.exp(-2j * np.pi * f0 * (grid - start)))) / grid.size)
    return np.array(out)


def iip3(pin_dbm, pfund_dbm, pim3_dbm, fund_slope_tol=0.1, im3_slope_tol=0.3):
    """Input IP3 (dBm) of one sideband from a two-tone sweep at levels where the IM3 product rises 3:1.

    pin_dbm: available power per tone; pfund_dbm: the output tone next to the product; pim3_dbm: the
    product (2f1-f2 beside f1, or 2f2-f1 beside f2). The slopes of both lines are fitted by least
    squares and must be 1 and 3 within the tolerances, or the sweep is not in the low-level region and
    the extraction fails. With the slopes held at 1 and 3, the least-squares intercepts give
    IIP3 = mean over the points of Pin + (Pfund - Pim3)/2: per_point lists those values, spread_db
    their range (level-independence). Returns {"iip3_dbm", "oip3_dbm", "gain_db", "fund_slope",
    "im3_slope", "per_point", "spread_db"}."""
    pin = _real_array(pin_dbm, "Pin")
    fund = _real_array(pfund_dbm, "Pout of the tone")
    im3 = _real_array(pim3_dbm, "Pout of the IM3 product")
    if not pin.size == fund.size == im3.size:
        raise MeasureError(f"{pin.size} input powers, {fund.size} tone and {im3.size} product powers")
    if pin.size < 3:
        raise MeasureError(f"IIP3 needs at least 3 levels, got {pin.size}")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("IIP3: input powers must rise strictly")
    fund_slope = float(np.polyfit(pin, fund, 1)[0])
    im3_slope = float(np.polyfit(pin, im3, 1)[0])
    if abs(fund_slope - 1) > fund_slope_tol or abs(im3_slope - 3) > im3_slope_tol:
        raise MeasureError(f"IIP3: slopes {fund_slope:.3f} (tone) and {im3_slope:.3f} (IM3), not 1 and 3: "
                           "the sweep is not in the low-level region")
    per_point = pin + (fund - im3) / 2
    value = float(np.mean(per_point))
    gain = float(np.mean(fund - pin))
    return {"iip3_dbm": value, "oip3_dbm": value + gain, "gain_db": gain, "fund_slope": fund_slope,
            "im3_slope": im3_slope, "per_point": [float(x) for x in per_point],
            "spread_db": float(np.max(per_point) - np.min(per_point))}


def iip3_two_tone(pin_dbm, pf1_dbm, pf2_dbm, plow_dbm, phigh_dbm, **tolerances):
    """Both sidebands of a two-tone sweep (tones f1 < f2; products 2f1-f2 below f1 and 2f2-f1 above
    f2): {"low": iip3() of f1 with 2f1-f2, "high": iip3() of f2 with 2f2-f1, "iip3_dbm": the lower
    (worse) of the two}."""
    low = iip3(pin_dbm, pf1_dbm, plow_dbm, **tolerances)
    high = iip3(pin_dbm, pf2_dbm, phigh_dbm, **tolerances)
    return {"low": low, "high": high, "iip3_dbm": min(low["iip3_dbm"], high["iip3_dbm"])}


def fidelity(time, values, template, half_width, centres, period, step, max_gap):
    """Fidelity factor and delay of each pulse of a train against its source pulse.

    template(t) is the source pulse around its centre, zero beyond +-half_width; centres are the
    source pulses' centres, `period` apart or more. Pulse n's slot is [c_n - half_width,
    c_n - half_width + period): the output there, resampled at `step` (uniform(), simulator steps up
    to max_gap), is pulse n's output with its whole energy. F_n = max over tau of sum x(t) y(t + tau) / sqrt(sum x^2 sum y^2), tau from
    0 to period - 2 half_width, signed (an inverted pulse does not read as a faithful one); the delay
    is tau at that peak, refined by a parabola through the three samples around it. A peak at either
    end of the lag range fails (the pulse left its slot), as do a silent slot and a garbled record.
    Returns (fidelities, delays) as arrays, one entry per pulse."""
    centres = _real_array(np.atleast_1d(centres), "pulse centres")
    if not (half_width > 0 and period > 2 * half_width and step > 0):
        raise MeasureError(f"bad pulse geometry: half width {half_width!r}, period {period!r}, step {step!r}")
    if np.any(np.diff(centres) < period * (1 - 1e-9)):
        raise MeasureError("pulse centres must rise by at least one period")
    span = int(round(2 * half_width / step))
    width = int(round(period / step))
    if span < 8 or abs(period / step - width) > 1e-6:
        raise MeasureError("the step must divide the period and resolve the pulse")
    x = np.asarray(template(step * np.arange(span + 1) - half_width), dtype=float)
    if x.shape != (span + 1,) or not np.all(np.isfinite(x)) or not np.any(x):
        raise MeasureError("the template gives no finite, non-zero pulse")
    ex = float(np.sum(x * x))
    fid, delay = [], []
    for c in centres:
        start = c - half_width
        _, y = uniform(time, values, start, start + width * step, step, max_gap)
        ey = float(np.sum(y * y))
        if not ey > 0:
            raise MeasureError(f"the slot of the pulse at {c:g} s is silent")
        r = np.correlate(y, x, mode="valid") / math.sqrt(ex * ey)   # r[k] = sum x[i] y[i + k]
        k = int(np.argmax(r))
        if k == 0 or k == r.size - 1:
            raise MeasureError(f"the pulse at {c:g} s peaks at the edge of its lag range: it left its slot")
        a, b, d = r[k - 1], r[k], r[k + 1]
        bend = a - 2 * b + d
        shift = 0.5 * (a - d) / bend if bend < 0 else 0.0
        fid.append(float(b - 0.25 * (a - d) * shift))
        delay.append(float((k + shift) * step))
    return np.array(fid), np.array(delay)

# ---------------------------------------------------------------- wake and sleep of the EN pin
# Used by the wake bench (brivane/wakebench.py) on one transient of the duty-cycled frame.

def sliding_tone(time, values, f0, start, stop, cycles, max_gap, points_per_cycle=16):
    """Amplitude of the f0 tone over time: (centres, amplitudes, levels) of windows of `cycles` whole
    cycles, one cycle apart, from `start` to `stop` (a whole number of cycles, at least `cycles`).

    The record is resampled on a uniform grid of points_per_cycle points a cycle (uniform(), simulator
    steps up to max_gap), and each window is fitted by least squares with a constant, a straight line
    and the tone's cosine and sine: the amplitude is the peak hypot(c, s), and the level the fitted line
    at the window's centre (the record's mean with the tone taken out: a supply current without the
    tone's displacement current).
    The line takes a drifting level (a coupling capacitor charging at the output while the bias wakes)
    out of the tone, which a plain Fourier sum over one cycle would add to it (a level moving by a
    over one cycle adds about a/pi). The time resolution is the window, cycles/f0: a step in amplitude
    at t0 reads as a ramp from t0 - cycles/(2 f0) to t0 + cycles/(2 f0)."""
    if not (f0 > 0 and stop > start):
        raise MeasureError(f"bad frequency or span: f0 {f0!r}, {start!r}..{stop!r}")
    if not (isinstance(cycles, numbers.Integral) and cycles >= 1):
        raise MeasureError(f"the window must hold a whole number of cycles, not {cycles!r}")
    if not (isinstance(points_per_cycle, numbers.Integral) and points_per_cycle >= 8):
        raise MeasureError(f"at least 8 points a cycle, not {points_per_cycle!r}")
    total = (stop - start) * f0
    if abs(total - round(total)) > 1e-6 or round(total) < cycles:
        raise MeasureError(f"the span {start:g}..{stop:g} s holds {total:g} cycles of {f0:g} Hz: "
                           f"not a whole number, or fewer than the window's {cycles}")
    step = 1 / (f0 * points_per_cycle)
    _, v = uniform(time, values, start, stop, step, max_gap)
    width = cycles * points_per_cycle
    count = int(round(total)) - cycles + 1
    local = step * np.arange(width) - cycles / (2 * f0)       # time from the window's centre
    design = np.column_stack([np.ones(width), local * f0, np.cos(2 * np.pi * f0 * local),
                              np.sin(2 * np.pi * f0 * local)])
    solve = np.linalg.pinv(design)                              # the same for every window
    windows = np.lib.stride_tricks.sliding_window_view(v, width)[::points_per_cycle][:count]
    fit = windows @ solve.T
    centres = start + (np.arange(count) * points_per_cycle + width / 2) * step
    return centres, np.hypot(fit[:, 2], fit[:, 3]), fit[:, 0]


def settle_time(time, values, lo, hi):
    """The time from which values(time) stay within [lo, hi] to the end of the record: the crossing of
    the bound last left, interpolated linearly between the last sample outside and the first inside
    after it; the first time point when every sample is inside. Fails (MeasureError) when the last
    sample is outside (it never settles), on a garbled record (unsorted time, NaN, unequal lengths) and
    on a band with lo > hi. lo may be -inf (a level to fall below), hi +inf (a level to rise above)."""
    t, v = _record(time, values)
    if math.isnan(lo) or math.isnan(hi) or not lo <= hi:
        raise MeasureError(f"bad band {lo!r}..{hi!r}")
    inside = (v >= lo) & (v <= hi)
    if not inside[-1]:
        raise MeasureError(f"the values never settle within {lo:g}..{hi:g}: the last one, at {t[-1]:g} s, is {v[-1]:g}")
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return float(t[0])
    k = int(outside[-1])
    bound = hi if v[k] > hi else lo
    share = (bound - v[k]) / (v[k + 1] - v[k])
    return float(t[k] + share * (t[k + 1] - t[k]))


def falls_below(time, values, level):
    """The time from which values(time) stay below `level` to the end of the record (settle_time with
    no lower bound). A record whose first value is already below the level fails: nothing fell."""
    v = _real_array(values, "values")
    if not v[0] > level:
        raise MeasureError(f"the first value {v[0]:g} is not above {level:g}: nothing falls")
    return settle_time(time, v, -math.inf, level)


def mean_over(time, values, start, stop):
    """Time average of values(time) over [start, stop] (trapezoidal, the ends interpolated linearly),
    which must lie inside the record. Fails on a garbled record or an empty or reversed window."""
    t, v = _record(time, values)
    if not stop > start:
        raise MeasureError(f"window {start!r}..{stop!r} is empty or reversed")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vw, tw) / (stop - start))
