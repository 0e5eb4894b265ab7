"""Fitting of the behavioural model (model/brivane.va) from block runs of the core at one corner.

The model's equations are in the header of model/brivane.va; this module finds its parameters:
  - the input resonator from the band edges where the core's |S11| rises through S11_ROW_DB (the
    specification's S11 row, -8 dB) on either side of 6 GHz (band_edges, input_resonator), written
    on the card as that resonator's S11_EDGE_DB (-10 dB) points fl, fh (resonator_edges);
  - rout, the real part of the core's Z22 at 6 GHz (output_resistance);
  - the gain a0 and the four second-order sections from the core's S21 over FIT_SPAN, once the
    input resonator's and the output divider's shares are divided out (fit_gain): a rational fit
    of 8 zeros over 8 poles by Sanathanan-Koerner iteration (linear least squares on
    N(s) - T(s) D(s), re-weighted by 1/|D| of the previous pass, a fixed count of passes), poles
    kept in the left half-plane, then factored into second-order sections ordered by frequency,
    each scaled to unit magnitude at 6 GHz;
  - the input noise e_n^2 = en_white + en_f2 (f / 6 GHz)^2 from the core's input-referred noise
    across the band (fit_noise), as a least-squares fit of two non-negative terms;
  - vsat from the core's input P1dB at 6 GHz and the model's small-signal gain there
    (fit_compression), through tanh's describing function.
response() evaluates the model's small-signal S-parameters and noise figure from the same
equations, so that a fit can be checked before it is simulated.

Any input that cannot give a trustworthy parameter (missing, non-finite, unsorted, a band with no
match, a fit that did not converge) raises ModelFitError.
"""

import math

import numpy as np

from brivane.measure import BOLTZMANN, RS, T0, MeasureError

F_REF = 6e9                 # Hz: the sections' unit-magnitude frequency and the row's frequency
# The level at which the core's band edges are read: the specification's S11 row (at most -8 dB over
# 3.1-10.6 GHz). Any design that meets the rows is matched below it across the band, so both crossings
# lie at or beyond the band's edges and the fit stands; at -10 dB (the level used before) a design with
# -9 dB at 6 GHz, within the row, had no band to fit. The resonator fitted at this level is the same
# series resonator whichever level it is written at (|Gamma| is a function of its reactance alone), so
# the card keeps its convention: fl, fh are the resonator's S11_EDGE_DB points.
S11_ROW_DB = -8.0
S11_EDGE_DB = -10.0         # the card's level (model/brivane.va's s11_edge_db) at which fl, fh are written
FIT_SPAN = (1e9, 18e9)      # Hz: the gain fit's span (the band and both skirts)
BAND = (3.1e9, 10.6e9)
ORDER = 8                   # poles (and zeros) of the gain fit: four second-order sections
PASSES = 40                 # Sanathanan-Koerner passes (a fixed count)
SECTIONS = 4
P1DB_RATIO = 10 ** (-1 / 20)  # 1 dB of compression


class ModelFitError(MeasureError):
    """An input or a fit that cannot give a trustworthy model parameter."""


def _grid(freq, *columns):
    """Check a frequency grid and its complex columns: finite, 1-D, equal length, rising."""
    try:
        f = np.asarray(freq, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelFitError(f"frequency: not numeric ({error})") from None
    if f.ndim != 1 or f.size < 8:
        raise ModelFitError(f"frequency: expected at least 8 points, got shape {f.shape}")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelFitError("frequency: not finite, positive and strictly rising")
    out = [f]
    for index, column in enumerate(columns):
        try:
            c = np.asarray(column, dtype=complex)
        except (TypeError, ValueError) as error:
            raise ModelFitError(f"column {index}: not numeric ({error})") from None
        if c.shape != f.shape:
            raise ModelFitError(f"column {index}: {c.size} values for {f.size} frequencies")
        if not np.all(np.isfinite(c)):
            raise ModelFitError(f"column {index}: holds NaN or infinite values")
        out.append(c)
    return out


def _db(x):
    return 20 * np.log10(np.abs(x))


def band_edges(freq, s11, level_db=S11_EDGE_DB, centre=F_REF):
    """(fl, fh): where |S11| rises through level_db below and above `centre`, interpolated in dB.

    S11 at `centre` must be below the level, and both crossings must lie inside the data."""
    f, s11 = _grid(freq, s11)
    if np.any(np.abs(s11) == 0):
        raise ModelFitError("|S11| is exactly 0 at a sweep point: no level in dB")
    db = _db(s11)
    i = int(np.argmin(np.abs(f - centre)))
    if not db[i] < level_db:
        raise ModelFitError(f"|S11| at {f[i]:.4g} Hz is {db[i]:.2f} dB, not below {level_db:g} dB: no matched band")
    lo = i
    while lo > 0 and db[lo - 1] < level_db:
        lo -= 1
    hi = i
    while hi < f.size - 1 and db[hi + 1] < level_db:
        hi += 1
    if lo == 0 or hi == f.size - 1:
        raise ModelFitError(f"|S11| stays below {level_db:g} dB up to the {'first' if lo == 0 else 'last'} sweep "
                            f"point: the match does not end inside the data, no band edge")
    fl = f[lo - 1] + (level_db - db[lo - 1]) * (f[lo] - f[lo - 1]) / (db[lo] - db[lo - 1])
    fh = f[hi] + (level_db - db[hi]) * (f[hi + 1] - f[hi]) / (db[hi + 1] - db[hi])
    return float(fl), float(fh)


def input_resonator(fl, fh, level_db=S11_EDGE_DB, rin=RS):
    """(lin, cin): the series resonator whose reflection against 50 ohm reaches level_db at fl, fh.

    With rin = 50 ohm, |Gamma| = |X| / sqrt(100^2 + X^2), so the edge reactance is
    xe = 2*50*g/sqrt(1-g^2), g = 10^(level_db/20); X(w) = w lin - 1/(w cin) is +-xe at the edges."""
    if not (0 < fl < fh) or not all(map(math.isfinite, (fl, fh, level_db))) or level_db >= 0:
        raise ModelFitError(f"band edges {fl!r}, {fh!r} or level {level_db!r} unusable")
    g = 10 ** (level_db / 20)
    xe = 2 * RS * g / math.sqrt(1 - g * g)
    lin = xe / (2 * math.pi * (fh - fl))
    cin = 1 / (4 * math.pi ** 2 * fl * fh * lin)
    return lin, cin


def resonator_edges(lin, cin, level_db=S11_EDGE_DB):
    """(fl, fh): where the series resonator lin, cin against 50 ohm reaches level_db (input_resonator's
    inverse): w lin - 1/(w cin) = -+xe, so w = (-+xe + sqrt(xe^2 + 4 lin/cin)) / (2 lin)."""
    if not (lin > 0 and cin > 0) or not all(map(math.isfinite, (lin, cin, level_db))) or level_db >= 0:
        raise ModelFitError(f"resonator {lin!r} H, {cin!r} F or level {level_db!r} unusable")
    g = 10 ** (level_db / 20)
    xe = 2 * RS * g / math.sqrt(1 - g * g)
    root = math.sqrt(xe * xe + 4 * lin / cin)
    return (root - xe) / (4 * math.pi * lin), (root + xe) / (4 * math.pi * lin)


def input_transfer(freq, fl, fh, level_db=S11_EDGE_DB, rin=RS):
    """(S11, v_r / (E/2)) of the input port driven from E behind 50 ohm."""
    lin, cin = input_resonator(fl, fh, level_db, rin)
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    zin = rin + 1j * (w * lin - 1 / (w * cin))
    return (zin - RS) / (zin + RS), 2 * rin / (RS + zin)


def output_resistance(freq, s22, at=F_REF):
    """Re Z22 at the sweep point nearest `at` (ohm); it must be positive."""
    f, s22 = _grid(freq, s22)
    i = int(np.argmin(np.abs(f - at)))
    if abs(f[i] - at) > 1e-6 * at:
        raise ModelFitError(f"no sweep point at {at:g} Hz")
    if abs(1 - s22[i]) < 1e-12:
        raise ModelFitError("S22 = 1: no finite output impedance")
    rout = (RS * (1 + s22[i]) / (1 - s22[i])).real
    if not rout > 0:
        raise ModelFitError(f"Re Z22 = {rout:.4g} ohm at {at:g} Hz: not a passive output")
    return float(rout)


def _sk_fit(s, target, passes=PASSES, order=ORDER):
    """Numerator and denominator coefficients (rising powers of s, den[0] = 1) of target ~ N/D."""
    weight = np.ones(s.size)
    powers = s[:, None] ** np.arange(order + 1)
    scale = 1 / np.abs(target)
    for _ in range(passes):
        a = np.hstack([powers, -target[:, None] * powers[:, 1:]]) * (weight * scale)[:, None]
        b = target * weight * scale
        x = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)[0]
        den = np.concatenate([[1.0], x[order + 1:]])
        roots = np.roots(den[::-1])
        roots = np.where(roots.real > 0, -roots.conj(), roots)   # keep the poles stable
        den = np.real(np.poly(roots))[::-1]
        den = den / den[0]
        weight = 1 / np.abs(np.polyval(den[::-1], s))
    # the numerator once more against the final denominator
    d = np.polyval(den[::-1], s)
    a = powers / d[:, None] * scale[:, None]
    b = target * scale
    num = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)[0]
    return num, den


def _pairs(roots, what):
    """Group roots into conjugate pairs and pairs of real roots; a lone real root is returned alone."""
    roots = list(np.asarray(roots, dtype=complex))
    complex_roots = sorted((r for r in roots if r.imag > 1e-9 * max(1.0, abs(r))), key=abs)
    real_roots = sorted((r.real for r in roots if abs(r.imag) <= 1e-9 * max(1.0, abs(r))), key=abs)
    lower = [r for r in roots if r.imag < -1e-9 * max(1.0, abs(r))]
    if len(lower) != len(complex_roots):
        raise ModelFitError(f"{what}: complex roots without their conjugates")
    groups = [(r, r.conjugate()) for r in complex_roots]
    groups += [tuple(real_roots[i:i + 2]) for i in range(0, len(real_roots), 2)]
    return sorted(groups, key=lambda g: abs(np.prod(g)) ** (1 / len(g)))


def _quadratic(group):
    """Coefficients (c0, c1, c2) of prod (1 - s/r) over a group of one or two roots (rad/s)."""
    poly = np.array([1.0 + 0j])
    for r in group:
        if r == 0:
            raise ModelFitError("a root at s = 0")
        poly = np.convolve(poly, np.array([1.0, -1.0 / r]))
    poly = np.real_if_close(poly, tol=1e6).real
    return tuple(poly) + (0.0,) * (3 - len(poly))


def section_response(freq, f0, q, n0, n1, n2):
    x = 1j * np.asarray(freq, dtype=float) / f0
    return (n0 + n1 * x + n2 * x * x) / (1 + x / q + x * x)


def fit_gain(freq, s21, fl, fh, rout, span=FIT_SPAN, level_db=S11_EDGE_DB):
    """The gain a0 and four sections, fitted to S21 / (input transfer * output divider) over span.

    Returns {"a0", "sections": [(fk, qk, n0k, n1k, n2k)] * 4, "fit_err_db": worst |dB| error
    in the band, "fit_err_deg": worst phase error in the band}."""
    f, s21 = _grid(freq, s21)
    sel = (f >= span[0]) & (f <= span[1])
    if np.count_nonzero(sel) < 4 * ORDER:
        raise ModelFitError(f"only {np.count_nonzero(sel)} points in the fit span")
    if np.any(np.abs(s21[sel]) == 0):
        raise ModelFitError("S21 is zero in the fit span")
    _, transfer = input_transfer(f, fl, fh, level_db)
    divider = RS / (RS + rout)
    target = s21 / (transfer * divider)
    w_ref = 2 * np.pi * F_REF
    s = 1j * 2 * np.pi * f[sel] / w_ref          # s normalised to 6 GHz
    num, den = _sk_fit(s, target[sel])
    if not (np.all(np.isfinite(num)) and np.all(np.isfinite(den))):
        raise ModelFitError("the gain fit did not converge (non-finite coefficients)")
    poles = np.roots(den[::-1]) * w_ref
    zeros = np.roots(num[::-1]) * w_ref
    if poles.size != ORDER or np.any(poles.real >= 0):
        raise ModelFitError(f"the gain fit gave {poles.size} poles, not {ORDER} stable ones")
    pole_groups = _pairs(poles, "poles")
    zero_groups = _pairs(zeros, "zeros")
    if len(pole_groups) != SECTIONS or any(len(g) != 2 for g in pole_groups):
        raise ModelFitError(f"the poles do not form {SECTIONS} second-order sections")
    if len(zero_groups) > SECTIONS:
        raise ModelFitError("more zero groups than sections")
    zero_groups += [()] * (SECTIONS - len(zero_groups))
    sections = []
    for poles_k, zeros_k in zip(pole_groups, zero_groups):
        d0, d1, d2 = _quadratic(poles_k)
        wk = 1 / math.sqrt(d2)
        qk = 1 / (wk * d1)
        c0, c1, c2 = _quadratic(zeros_k) if zeros_k else (1.0, 0.0, 0.0)
        n = np.array([c0, c1 * wk, c2 * wk * wk])
        fk = wk / (2 * math.pi)
        n = n / abs(section_response(F_REF, fk, qk, *n))
        sections.append((fk, qk, *map(float, n)))
    product = np.prod([section_response(F_REF, *sec) for sec in sections])
    fitted_ref = np.polyval(num[::-1], 1j) / np.polyval(den[::-1], 1j)
    a0 = fitted_ref / product
    if abs(a0.imag) > 1e-6 * abs(a0):
        raise ModelFitError("the fitted gain is not real at 6 GHz: the sections do not match the fit")
    result = {"a0": float(a0.real), "sections": sections}
    model = gain_response(f, result) * transfer * divider
    band = (f >= BAND[0]) & (f <= BAND[1])
    result["fit_err_db"] = float(np.max(np.abs(_db(model[band]) - _db(s21[band]))))
    result["fit_err_deg"] = float(np.max(np.abs(np.angle(model[band] / s21[band], deg=True))))
    return result


def gain_response(freq, gain):
    """a0 * H1 H2 H3 H4 at freq."""
    h = np.full(np.shape(freq), gain["a0"], dtype=complex)
    for sec in gain["sections"]:
        h = h * section_response(freq, *sec)
    return h


def fit_noise(freq, inoise, fl, fh, level_db=S11_EDGE_DB, band=BAND):
    """(en_white, en_f2) in V^2/Hz from the core's input-referred noise (V/rtHz at the source EMF,
    source resistor noiseless) over the band: e_n^2 = inoise^2 |v_r/(E/2)|^2 / 4 at v_r, fitted as
    en_white + en_f2 (f / 6 GHz)^2 by least squares on the relative error, both terms >= 0."""
    try:
        f = np.asarray(freq, dtype=float)
        v = np.asarray(inoise, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelFitError(f"noise: not numeric ({error})") from None
    if f.ndim != 1 or f.shape != v.shape or f.size < 3:
        raise ModelFitError("noise: frequency and density of unequal or too short length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(v))) or np.any(v <= 0) or np.any(np.diff(f) <= 0):
        raise ModelFitError("noise: non-finite, non-positive or unsorted values")
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(sel) < 3:
        raise ModelFitError("noise: fewer than 3 points in the band")
    _, transfer = input_transfer(f[sel], fl, fh, level_db)
    en2 = v[sel] ** 2 * np.abs(transfer) ** 2 / 4
    x = (f[sel] / F_REF) ** 2
    a = np.column_stack([np.ones_like(x), x]) / en2[:, None]
    white, f2 = np.linalg.lstsq(a, np.ones_like(x), rcond=None)[0]
    if white < 0:
        white, f2 = 0.0, float(np.sum(x / en2) / np.sum((x / en2) ** 2))
    elif f2 < 0:
        white, f2 = float(np.sum(1 / en2) / np.sum(1 / en2 ** 2)), 0.0
    return float(white), float(f2)


def tanh_gain(amplitude, points=4096):
    """Describing-function gain of tanh: fundamental of tanh(A sin t) over A (1 at small A)."""
    t = (np.arange(points) + 0.5) * 2 * np.pi / points
    return float(2 * np.mean(np.tanh(amplitude * np.sin(t)) * np.sin(t)) / amplitude)


def tanh_p1db_amplitude():
    """The amplitude A (in units of vsat) at which tanh's gain is 1 dB down: bisection, 60 passes."""
    lo, hi = 1e-3, 10.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if tanh_gain(mid) > P1DB_RATIO else (lo, mid)
    return 0.5 * (lo + hi)


def fit_compression(ip1db_dbm, fl, fh, gain, level_db=S11_EDGE_DB):
    """vsat (V) such that the model's input P1dB at 6 GHz is ip1db_dbm.

    At an available input power P the EMF's peak is sqrt(8 P 50); the tanh's input u then has the
    peak |a0| |v_r / (E/2)| E / 2 (|H1..H4| = 1 at 6 GHz), and is 1 dB compressed at
    tanh_p1db_amplitude() * vsat."""
    if not math.isfinite(ip1db_dbm) or not -60 < ip1db_dbm < 30:
        raise ModelFitError(f"input P1dB {ip1db_dbm!r} dBm is not a usable figure")
    emf = math.sqrt(8 * 1e-3 * 10 ** (ip1db_dbm / 10) * RS)
    _, transfer = input_transfer(np.array([F_REF]), fl, fh, level_db)
    u_peak = abs(gain["a0"]) * abs(transfer[0]) * emf / 2
    if not u_peak > 0:
        raise ModelFitError("zero gain: no compression to fit")
    return u_peak / tanh_p1db_amplitude()


def response(freq, params):
    """The model's small-signal S11, S21, S22 and noise factor F at freq (the equations of model/brivane.va)."""
    f = np.asarray(freq, dtype=float)
    s11, transfer = input_transfer(f, params["fl"], params["fh"], params["s11_edge_db"], params["rin"])
    gain = {"a0": params["a0"], "sections": [tuple(params[f"{name}{k}"] for name in ("f", "q", "n0", "n1", "n2"))
                                              for k in range(1, SECTIONS + 1)]}
    s21 = gain_response(f, gain) * transfer * RS / (RS + params["rout"])
    s22 = np.full(f.shape, (params["rout"] - RS) / (params["rout"] + RS), dtype=complex)
    en2 = params["en_white"] + params["en_f2"] * (f / F_REF) ** 2
    factor = 1 + en2 / (BOLTZMANN * T0 * RS * np.abs(transfer) ** 2)
    return s11, s21, s22, factor


def fit(freq, s11, s21, s22, noise_freq, inoise, ip1db_dbm, idd_a):
    """Every parameter of the model from one corner's block runs, as {name: value} for the .model card,
    plus the fit's own errors under "fit_err_db" and "fit_err_deg"."""
    f, s11, s21, s22 = _grid(freq, s11, s21, s22)
    if not (math.isfinite(idd_a) and idd_a > 0):
        raise ModelFitError(f"supply current {idd_a!r} A is not a positive figure")
    fl, fh = resonator_edges(*input_resonator(*band_edges(f, s11, S11_ROW_DB), S11_ROW_DB), S11_EDGE_DB)
    rout = output_resistance(f, s22)
    gain = fit_gain(f, s21, fl, fh, rout)
    white, f2 = fit_noise(noise_freq, inoise, fl, fh)
    params = {"rin": RS, "fl": fl, "fh": fh, "s11_edge_db": S11_EDGE_DB, "a0": gain["a0"]}
    for k, (fk, qk, n0, n1, n2) in enumerate(gain["sections"], start=1):
        params.update({f"f{k}": fk, f"q{k}": qk, f"n0{k}": n0, f"n1{k}": n1, f"n2{k}": n2})
    params.update({"vsat": fit_compression(ip1db_dbm, fl, fh, gain), "rout": rout,
                   "en_white": white, "en_f2": f2, "idd": float(idd_a)})
    return params, {"fit_err_db": gain["fit_err_db"], "fit_err_deg": gain["fit_err_deg"]}


MODULE = "brivane_lna"
PARAMETERS = ("rin", "fl", "fh", "s11_edge_db", "a0",
              *(f"{name}{k}" for k in range(1, SECTIONS + 1) for name in ("f", "q", "n0", "n1", "n2")),
              "vsat", "rout", "en_white", "en_f2", "idd")


def model_card(params, name="brivane_fit"):
    """The .model card of the fitted model: every parameter of PARAMETERS, none other."""
    missing = [p for p in PARAMETERS if p not in params]
    extra = [p for p in params if p not in PARAMETERS]
    if missing or extra:
        raise ModelFitError(f"model card: missing {missing}, unknown {extra}")
    for p in PARAMETERS:
        if not math.isfinite(params[p]):
            raise ModelFitError(f"model card: {p} = {params[p]!r}")
    body = " ".join(f"{p}={params[p]:.12g}" for p in PARAMETERS)
    return f".model {name} {MODULE} {body}\n"
