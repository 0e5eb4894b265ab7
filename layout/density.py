"""Current densities of the drawn core (design review Y2): the kit's limits, the core's DC nets with
their largest current, and the checks that layout/core.py runs on every DC strap, via array and
contact row before it draws one. Pure Python (no pya), so that tests/test_density.py runs it under
plain python3.

Limits: the kit's maximum DC current for 11 years at 105 C (SG13G2 process specification, section
2.15, as quoted in shared/tool-notes.md "Current densities"; the PDF was not read here: the machine has
no PDF reader). A metal line carries J x w, and a line in the narrow range (Metal1 0.16-0.36 um, Metal2
to Metal5 0.2-0.3 um) the range's fixed figure, which is J at the range's top width; a cut carries a
fixed current. A bar contact (the rsil and rppd heads' one long contact) counts as the cuts of
minimum size that its length holds at the minimum contact pitch (0.16 + 0.18 um): a conservative
reading, since the specification gives the figure per contact only.

Currents: the largest DC current of each net at any corner, in mA. ff_cold (1.32 V, -40 C) gives the
most everywhere: M1's current is set by the replica (ff_cold the highest, op bench), and the DAC and M3
carry the most at code 15. Source of every figure, the run named in each entry:
  [op]   `signoff sim signoff/brivane.toml op --corner ff_cold --schematic --samples 0 --out build/h1op`
         (2026-12-23): i_m1_ma = 7.0544, i_rep_ma = 0.38935, i_dac_c8_ma = 5.6521,
         i_dac_c15_ma = 9.3697 (M3's current at code 15: the DAC's plus I_U through R_B).
  [dev]  that run's own deck (build/h1op/spec/op/ff_cold/run.sp, its header and cells.spice) run again
         by hand with ngspice, its .control replaced by `op` at codes 8 and 15 and a print of every
         core device's ids and i(vdd) (the op bench prints none of the bias branches):
         code 15: i(vdd) = 17.0614 mA; XP0 1.0977, XPB0 0.5489, XPB1 1.0977, XPB2 2.1954,
         XPB3 4.3908 mA (DAC 9.3305); XMPR 0.05591, XMPD 0.05478, XMP5 0.44384, XM1R = XM2R 0.38935,
         XMU 0.03914, XMN0 0.05000, XMN1 0.05591, XMN2 0.05478, XMN3 0.05449, XMN4 0.03278 mA;
         code 8: XP0 1.1226, XPB3 4.4903 mA (a unit's most: at code 8, where OD sits higher), XMU 0.03930.
  [dev2] the same op at code 15, ff_cold, on the circuits with the standby switches (pin EN high) and the
         DAC's reference at four units, by hand with ngspice (schematic, 2026-12-24): i(vdd) = 17.2164 mA,
         I(Ls) 7.0457 mA; XP0 1.0977, XPB0 0.5488, XPB1 1.0977, XPB2 2.1954, XPB3 4.3908 (DAC 9.3304),
         M3 9.3695, XMPD = XMN2 0.2191, XMPR 0.0559, XMP5 0.4435, XMU 0.0391, XPF 0.5385, XPC = XMN4
         0.0327, XMN0 0.0500, XMN1 0.0559, XMN3 0.0545, XM1R 0.3890 mA.
"""
import math

# Metal: (J in mA per um, least drawn width (DRC), top of the narrow range, the narrow range's mA).
METAL = {
    'M1': (1.0, 0.16, 0.36, 0.36),
    'M2': (2.0, 0.20, 0.30, 0.60),
    'M3': (2.0, 0.20, 0.30, 0.60),
    'M4': (2.0, 0.20, 0.30, 0.60),
    'M5': (2.0, 0.20, 0.30, 0.60),
    'TM1': (15.0, 1.64, 1.64, 24.6),
}
# Cuts: mA each.
CUT = {'Cont': 0.3, 'V1': 0.4, 'V2': 0.4, 'V3': 0.4, 'V4': 0.4, 'TV1': 1.4}
CONT_PITCH = 0.34          # minimum contact (0.16 um) plus its minimum space (0.18 um)

# The core's DC nets: largest DC current (mA), corner and code, and the run it comes from (see above).
CURRENTS = {
    'VDD':  (10.1207, 'ff_cold, code 15', '[dev2] DAC 9.3304 + XMPD 0.2191 + XPF 0.5385 (VDDF: XMPR, XMP5, '
                                           'XMU) + XPC 0.0327 (R_C, XMN4); = i(vdd) 17.2164 less L_L\'s '
                                           '7.0457 (P, outside) and the bench IREF 0.05'),
    'VSS':  (9.7817, 'ff_cold, code 15', '[dev2] M3 9.3695 + XMN0 0.0500 + XMN1 0.0559 + XMN2 0.2191 + '
                                          'XMN3 0.0545 + XMN4 0.0327 (M1 and the replica return through S '
                                          'and SR, outside)'),
    'OD':   (9.3697, 'ff_cold, code 15', '[op] i_dac_c15_ma: the DAC 9.3305 + I_U 0.0391 through R_B, '
                                          'all into M3\'s drain'),
    'S':    (7.0544, 'ff_cold', '[op] i_m1_ma (Ls\'s current)'),
    'N1':   (7.0544, 'ff_cold', '[op] i_m1_ma: M1 drain = M2 source'),
    'X':    (7.0544, 'ff_cold', '[op] i_m1_ma: M2 drain into R_L'),
    'P':    (7.0544, 'ff_cold', '[op] i_m1_ma: R_L into L_L'),
    'XR':   (0.4438, 'ff_cold', '[dev] XMP5: the replica 0.3894 + the level shift 0.0545'),
    'DR':   (0.3894, 'ff_cold', '[op] i_rep_ma: the replica\'s cascode node'),
    'SR':   (0.3894, 'ff_cold', '[op] i_rep_ma: the replica\'s source'),
    'VB1':  (0.0545, 'ff_cold', '[dev] XMN3: the level shift XR - R_SH - VB1 (VB1 takes no other DC)'),
    'VBPI': (0.0559, 'ff_cold', '[dev] XMPR = XMN1'),
    'VBP':  (0.2191, 'ff_cold', '[dev2] XMPD = XMN2 (four units)'),
    'IREF': (0.0500, 'every corner', 'the bench\'s IREF source (50 uA) through XSI into XMN0'),
    'NB':   (0.0500, 'every corner', 'IREF through XSI into XMN0\'s drain'),
    'VDDF': (0.5385, 'ff_cold', '[dev2] XPF: XMPR 0.0559 + XMP5 0.4435 + XMU 0.0391'),
    'VDDC': (0.0327, 'ff_cold', '[dev2] XPC into R_C: XMN4\'s current'),
    'VCAS': (0.0328, 'ff_cold', '[dev] XMN4 through R_C'),
    'GM':   (0.0393, 'ff_cold, code 8', '[dev] XMU: I_U into GM, out through R_B'),
    # Branches of a net that the drawing sizes on their own (one cell or unit of a row):
    'OD/unit':    (0.5613, 'ff_cold, code 8', '[dev] one DAC unit of 10 fingers: XP0 1.1226 / 2 and '
                                               'XPB3 4.4903 / 8 (code 15: 0.5489)'),
    'OD/M3 cell': (0.6693, 'ff_cold, code 15', '[op] i_dac_c15_ma 9.3697 / 14 cells of M3'),
    'S/M1 cell':  (0.3919, 'ff_cold', '[op] i_m1_ma 7.0544 / 18 cells of M1'),
    'X/M2 cell':  (0.5039, 'ff_cold', '[op] i_m1_ma 7.0544 / 14 cells of M2'),
}
NETS = ('VDD', 'VSS', 'OD', 'X', 'S', 'P', 'N1', 'XR', 'VB1', 'VBPI', 'VBP', 'IREF', 'NB', 'VDDF', 'VDDC', 'VCAS',
        'GM')


class DensityError(ValueError):
    """A path narrower, or with fewer cuts, than its current needs; or an unknown net or value."""


def validate(table=None):
    """Every entry a positive finite current with its corner and its source; every net of NETS there."""
    table = CURRENTS if table is None else table
    for net in NETS:
        if net not in table:
            raise DensityError('density table: net %s missing' % net)
    for net, entry in table.items():
        if not isinstance(entry, tuple) or len(entry) != 3:
            raise DensityError('density table: entry %s is not (mA, corner, source): %r' % (net, entry))
        i, corner, source = entry
        if isinstance(i, bool) or not isinstance(i, (int, float)) or not math.isfinite(i) or i <= 0 \
                or not str(corner or '').strip() or not str(source or '').strip():
            raise DensityError('density table: entry %s has a bad current or no corner/source: %r'
                               % (net, entry))
    return True


def current(net, share=1.0, table=None):
    """The largest DC current (mA) of `net`, times `share` (a path that carries part of it)."""
    table = CURRENTS if table is None else table
    if net not in table:
        raise DensityError('density table: unknown net %r (add it with its current and source)' % (net,))
    i = table[net][0]
    if isinstance(i, bool) or not isinstance(i, (int, float)) or not math.isfinite(i) or i <= 0:
        raise DensityError('density table: net %s has no valid current: %r' % (net, i))
    if not isinstance(share, (int, float)) or not 0 < share <= 1:
        raise DensityError('density: share of %s must be in (0, 1], got %r' % (net, share))
    return i * share


def _amps(i_ma):
    if isinstance(i_ma, bool) or not isinstance(i_ma, (int, float)) or not math.isfinite(i_ma) or i_ma < 0:
        raise DensityError('density: current must be a number of mA >= 0, got %r' % (i_ma,))
    return float(i_ma)


def capacity(layer, width):
    """Largest DC current (mA) of a `layer` line `width` um wide; 0 under the layer's least width."""
    if layer not in METAL:
        raise DensityError('density: unknown metal %r' % (layer,))
    j, wmin, wn, _ = METAL[layer]
    if width < wmin - 1e-9:
        return 0.0
    return j * max(width, wn)


def min_width(layer, i_ma):
    """Least width (um) of a `layer` line carrying i_ma (never under the layer's least width)."""
    i = _amps(i_ma)
    if layer not in METAL:
        raise DensityError('density: unknown metal %r' % (layer,))
    j, wmin, wn, inarrow = METAL[layer]
    if i <= inarrow + 1e-12:
        return wmin
    return max(wmin, i / j)


def min_cuts(layer, i_ma):
    """Least number of `layer` cuts (contacts or vias) for i_ma (at least one)."""
    i = _amps(i_ma)
    if layer not in CUT:
        raise DensityError('density: unknown cut layer %r' % (layer,))
    return max(1, math.ceil(i / CUT[layer] - 1e-9))


def bar_contact_cuts(length):
    """The contacts of minimum size that a bar contact `length` um long counts for."""
    return max(1, int((length + CONT_PITCH - 0.16 + 1e-9) // CONT_PITCH))


def check_width(net, layer, width, i_ma, what='path'):
    """Raise DensityError if a `layer` line `width` um wide cannot carry i_ma of `net`."""
    need = min_width(layer, i_ma)
    if width < need - 1e-6:
        raise DensityError('%s: %s %s %.3f um wide for %.3f mA; the kit needs %.3f um (%s)'
                           % (net, layer, what, width, i_ma, need, _rule(layer)))
    return need


def check_cuts(net, layer, n, i_ma, what='cuts'):
    """Raise DensityError if n cuts of `layer` cannot carry i_ma of `net`."""
    need = min_cuts(layer, i_ma)
    if int(n) != n or n < need:
        raise DensityError('%s: %d %s %s for %.3f mA; the kit needs %d (%.1f mA each)'
                           % (net, n, layer, what, i_ma, need, CUT[layer]))
    return need


def lateral(taps):
    """Largest current (mA) along a strap fed and drained at points: taps = [(x, +mA in / -mA out)].
    Sums from the left; the strap between two taps carries the running sum."""
    run, most = 0.0, 0.0
    for _, i in sorted(taps):
        run += i
        most = max(most, abs(run))
    return most


def _rule(layer):
    j, wmin, wn, inarrow = METAL[layer]
    return '%g mA/um, %g mA up to %g um' % (j, inarrow, wn)
