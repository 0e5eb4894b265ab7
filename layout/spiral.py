"""Inductance of the kit's octagonal spiral (PCell inductor2) by a closed-form expression, the choice
of its geometry for a given inductance, and the netlist values it is chosen for. Pure Python (no
pya), so that tests/test_spiral.py runs it under plain python3; layout/inductors.py draws the result.

Inductance: the current-sheet expression of S. S. Mohan, M. del Mar Hershenson, S. P. Boyd and
T. H. Lee, "Simple Accurate Expressions for Planar Spiral Inductances", IEEE J. Solid-State
Circuits 34(10), 1999, equation (2) with the octagon's coefficients of its Table II:

    L = mu0 n^2 d_avg c1 / 2 * (ln(c2 / rho) + c3 rho + c4 rho^2),   c1..c4 = 1.07, 2.29, 0, 0.19
    d_avg = (d_out + d_in) / 2,   rho = (d_out - d_in) / (d_out + d_in)   (the fill ratio)

with n the turns and d_in, d_out the inner and outer diameters across the octagon's flats. The
paper quotes errors of a few per cent against field solvers for spacing up to about 3 widths; the
PCell's leads (30 um each way through its keep-out ring) are not in it.

The PCell's geometry (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/inductors_code.py): `d` is
the inner turn's inner diameter across the flats; each further turn is drawn d + 2 (s + w + 10 nm)
wider, so d_out = d + 2 nr w + 2 (nr - 1)(s + 0.01 um). The spiral is on TopMetal2; with nr >= 2
its crossings and both leads are on TopMetal1. A `d` under the PCell's least diameter (the kit's
inductor_minD) is drawn at that least diameter instead: the drawing script refuses any difference
between the outer diameter drawn and the one predicted here.

DC resistance (an estimate, for the choice of width; not an EM figure): the centre-line length of
each turn's octagon (8 tan(pi/8) (d_i + w)) on TopMetal2 at 11 mOhm/sq, and the two 30 um leads on
TopMetal2 (nr = 1) or TopMetal1 at 18 mOhm/sq (nr >= 2): the targets of RSTM2 and RSTM1 in the kit's
"SG13G2 Process Specification" Rev. 1.2, section 2.13, at 27 C. Crossings and vias are left out.
"""
import math
import re

MU0 = 4e-7 * math.pi
OCTAGON = (1.07, 2.29, 0.0, 0.19)       # Mohan et al., Table II, octagonal: c1, c2, c3, c4
GRID_STEP = 0.01                        # um the PCell adds to each turn's step (its drawing grid)
RSH_TM2 = 0.011                         # ohm/sq, TopMetal2 (RSTM2 target, process spec. 2.13)
RSH_TM1 = 0.018                         # ohm/sq, TopMetal1 (RSTM1 target)
LEAD_UM = 30.0                          # the PCell's lead from the outer turn to its pin (each)
D_STEP = 0.1                            # um: the inner diameter is chosen on this grid


def _number(value, what):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise ValueError('%s: not a number: %r' % (what, value))
    if not math.isfinite(x):
        raise ValueError('%s: not finite: %r' % (what, value))
    return x


def current_sheet_nh(n, d_in_um, d_out_um, coeffs=OCTAGON):
    """Inductance in nH of an n-turn planar spiral with inner and outer diameters in um (Mohan et
    al. 1999, equation (2)); octagonal coefficients by default."""
    n = _number(n, 'turns')
    d_in = _number(d_in_um, 'd_in')
    d_out = _number(d_out_um, 'd_out')
    if n < 1 or n != int(n):
        raise ValueError('turns must be a whole number >= 1: %r' % n)
    if not 0 < d_in < d_out:
        raise ValueError('need 0 < d_in < d_out (um): %r, %r' % (d_in, d_out))
    c1, c2, c3, c4 = coeffs
    d_avg = 0.5 * (d_out + d_in) * 1e-6
    rho = (d_out - d_in) / (d_out + d_in)
    return MU0 * n * n * d_avg * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho * rho) * 1e9


def inductor2_diameters(w, s, d, nr):
    """(d_in, d_out) in um of the PCell inductor2 drawn with width w, space s, inner diameter d
    (at least the PCell's least diameter) and nr turns."""
    w, s, d = (_number(x, name) for x, name in ((w, 'w'), (s, 's'), (d, 'd')))
    if w <= 0 or s <= 0 or d <= 0 or nr < 1 or nr != int(nr):
        raise ValueError('bad geometry: w %r, s %r, d %r, nr %r' % (w, s, d, nr))
    return d, d + 2 * nr * w + 2 * (nr - 1) * (s + GRID_STEP)


def inductance_nh(w, s, d, nr):
    """L (nH) of the PCell's spiral by the current-sheet expression."""
    return current_sheet_nh(nr, *inductor2_diameters(w, s, d, nr))


def dc_resistance(w, s, d, nr):
    """Estimated DC resistance (ohm) at 27 C: spiral on TopMetal2 plus both leads (see the module's
    notes)."""
    d_in, _ = inductor2_diameters(w, s, d, nr)
    side = 8 * math.tan(math.pi / 8)
    length = sum(side * (d_in + i * 2 * (s + w + GRID_STEP) + w) for i in range(int(nr)))
    lead = RSH_TM2 if nr == 1 else RSH_TM1
    return RSH_TM2 * length / w + lead * 2 * LEAD_UM / w


def fit_diameter(l_nh, w, s, nr, d_min):
    """The inner diameter (um, on D_STEP) at which the spiral has l_nh, or None when even d_min
    gives more. L rises with d at fixed w, s and nr."""
    l_nh = _number(l_nh, 'inductance')
    if l_nh <= 0:
        raise ValueError('inductance must be positive: %r' % l_nh)
    lo = math.ceil(_number(d_min, 'd_min') / D_STEP - 1e-9) * D_STEP
    if inductance_nh(w, s, lo, nr) > l_nh:
        return None
    hi = 2 * lo + 10.0
    while inductance_nh(w, s, hi, nr) < l_nh:
        hi *= 2
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if inductance_nh(w, s, mid, nr) < l_nh:
            lo = mid
        else:
            hi = mid
    best = min((round(k * D_STEP, 6) for k in (math.floor(lo / D_STEP), math.ceil(lo / D_STEP))),
               key=lambda x: abs(inductance_nh(w, s, x, nr) - l_nh))
    return max(best, math.ceil(d_min / D_STEP - 1e-9) * D_STEP)


def choose(l_nh, r_max, widths, turns, s, d_min):
    """The geometry of least outer diameter whose inductance is l_nh and whose estimated DC
    resistance is at most r_max, over the given widths and turn counts; d_min(w, s, nr) is the
    PCell's least inner diameter. Returns a dict (w, s, d, nr, d_in, d_out, l_nh, err, r_dc), or
    raises ValueError when none qualifies. Ties go to the wider trace, then fewer turns."""
    found = []
    for w in widths:
        for nr in turns:
            d = fit_diameter(l_nh, w, s, nr, d_min(w, s, nr))
            if d is None:
                continue
            r = dc_resistance(w, s, d, nr)
            if r > r_max:
                continue
            d_in, d_out = inductor2_diameters(w, s, d, nr)
            l = inductance_nh(w, s, d, nr)
            found.append(dict(w=w, s=s, d=d, nr=nr, d_in=d_in, d_out=d_out, l_nh=l,
                              err=l / l_nh - 1, r_dc=r))
    if not found:
        raise ValueError('no geometry reaches %.4g nH within %.4g ohm' % (l_nh, r_max))
    return min(found, key=lambda c: (round(c['d_out'], 6), -c['w'], c['nr']))


# ---- netlist values -------------------------------------------------------------------------
_SCALE = {'': 1.0, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9}


def spice_number(text):
    """A SPICE number with an optional scale suffix ('0.244n', '32.75u', '1.5'); anything else fails."""
    m = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?', text.strip(), re.I)
    if not m:
        raise ValueError('not a SPICE number: %r' % text)
    return float(m.group(1)) * _SCALE[(m.group(2) or '').lower()]


def read_devices(text, model):
    out = {}
    for line in text.splitlines():
        words = line.split('$')[0].split()
        if len(words) < 3 or not words[0].upper().startswith('X') or model not in words:
            continue
        params = {}
        for word in words[words.index(model) + 1:]:
            if '=' not in word:
                raise ValueError('%s: garbled parameter %r' % (words[0], word))
            key, value = word.split('=', 1)
            params[key.lower()] = spice_number(value)
        out[words[0]] = params
    return out


def read_inductors(text):
    """{instance: inductance in nH} of every ind_q8 in a netlist's text; fails on a value that is
    missing or not a number."""
    out = {}
    for name, p in read_devices(text, 'ind_q8').items():
        if 'l' not in p or p['l'] <= 0:
            raise ValueError('%s: ind_q8 with no positive l' % name)
        out[name] = p['l'] * 1e9
    return out


def read_cmim(text):
    """{instance: (w_um, l_um, m)} of every cap_cmim in a netlist's text."""
    out = {}
    for name, p in read_devices(text, 'cap_cmim').items():
        if p.get('w', 0) <= 0 or p.get('l', 0) <= 0:
            raise ValueError('%s: cap_cmim with no positive w and l' % name)
        out[name] = (p['w'] * 1e6, p['l'] * 1e6, int(p.get('m', 1)))
    return out
