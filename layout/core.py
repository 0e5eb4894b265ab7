"""Brivane core layout: the kit's PCells placed and wired by explicit coordinates.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/core.py [OUT.gds]
[--cell lna_in] [--densities] (`make layout` writes build/gds/core.gds, top cell `core`;
--densities prints the DC paths drawn, each with its width or cuts and its current). The probe
cell `--cell lna_in` (M1 and M2 alone, the first extraction's) is no part of the build and now stops
on the density check: its straps run M1's current to 1.2 um lanes and risers.

Plan (y upwards, x to the right):
  * the supply decap at the bottom (design review Z1): XCdd's four 58 um cmim side by side under
    the RF rows, their TopMetal1 top plates (VDD) bridged, their Metal5 bottom plates (VSS) joined
    by a bar along their top edge; VDD's and VSS's ports are there, at the core's left edge beside
    P's port (R_L's bottom head) and under the RF column, where L_L's supply end, the DAC's
    sources (VDD's TopMetal1 spine comes down onto the plates right of the RF rows) and M3's
    source (VSS's TopMetal1 leg comes down left of R_L) meet;
  * the RF rows: M1 (rfnmos cells) with the replica M1R beside it and dummies, M2 (rfnmos cells)
    abutting M1's drain strap, then M3 (rfnmos cells); each row's source/drain strips join on
    Metal3 bars into Metal4 straps (G, S, cascode node N1, X, VCAS; M3's GM and VSS below it).
    S rises cell by cell to a TopMetal1 bar (its port at the bar's left end); X's strap (3.6 um)
    carries M1's current to its left end, on to R_L on a Metal5 bar (X's port); M3's source
    rises cell by cell to a TopMetal1 bar (VSS, on to its leg) and its drain bars straight to
    OD's TopMetal1 bar (no Metal4 strap). M3's gate strap (GM) lies below its source strap, so
    that VSS and the row stand between GM and OD;
  * the RF column left of the rows: OD's TopMetal1 spine (1.64 um) from M3's bar up past the
    DAC to R_B and C_f, GM's Metal5 riser beside M3's straps, a VSS Metal5 line between the two;
    C_c2 left of the spine, its top plate's TopMetal1 abutting it (RFOUT's port on its bottom
    plate), C_c1 above it (Y's port on its top plate, its bottom plate on GM's riser);
  * the trim DAC folded into two rows right above M3 (design review Y4): the common-centroid order
    cut at the centre B0 unit, the upper row the lower one read backwards (point symmetric: every
    bit's centroid is the array's), B0 as two halves of 5 fingers at the fold, dummies at both
    ends of both rows; both rows' drains on one OD TopMetal1 bar between them (the upper row's
    stubs drop into it), the sources on TopMetal1 VDD bars to VDD's spine and riser;
  * the feedback row (R_B and C_f at the RF column, on OD's spine on TopMetal1; XMU; Rf), then
    rows of plain MOS (switches, bias) and of decaps; every other pin of a row rises on a Metal3
    stub into a channel of Metal4 tracks, one per net; Metal5 risers on the right, one per bias
    or code net, join the rows' tracks and carry those nets' port labels.
Every device size comes from SIZES below, read off circuits/*.spice (core.spice's XCdd too);
check_sizes() compares the two and stops the run when a block was re-sized and this table was not.

Current densities (design review Y2): every DC strap, bar, stub, bus, via array and contact row is
drawn through dc_box()/dc_via() or checked in place (mos(), rf_row(), rsil()) against the current
that layout/density.py's table gives its net (the largest at any corner: ff_cold, code 15 where the
DAC and M3 apply), and the run stops with a DensityError naming the path, its width or cuts and
what the kit needs. The RF cells' own strips (Metal2, Via1) and the MOS fingers' contact rows are
checked where the straps join them. One device falls short and is reported, not drawn round (it
needs a schematic change): R_L's heads, one 4.86 um contact bar each (14 contacts' worth, 4.2 mA)
for M1's 7.05 mA.
"""
import math
import os
import re
import sys

K = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[0:0] = [K, K + '/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import density  # noqa: E402  (the DC nets' currents and the kit's limits, design review Y2)
from density import current as I  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
density.validate()

# ---------------------------------------------------------------------------------------------
# Device sizes (um), read off circuits/*.spice: block, instance -> (w, l, ng, m) for MOS,
# (w, l) for rsil and cmim. check_sizes() reads the circuits and refuses a difference.
SIZES = {
    ('lna_in', 'XM1'): (18.0, 0.13, 10, 18),
    ('lna_in', 'XM2'): (10.0, 0.13, 4, 14),
    ('load', 'XRL'): (9.0, 19.0),
    ('outstage', 'XCc1'): (36.51, 36.51),
    ('outstage', 'XM3'): (6.0, 0.13, 3, 14),
    ('outstage', 'XRf'): (1.0, 26.6),
    ('outstage', 'XCc2'): (51.64, 51.64),
    ('outstage', 'XCf'): (40.0, 40.0),
    ('outstage', 'XRB'): (0.5, 8.5),
    ('outstage', 'XMU'): (40.0, 2.0, 1, 1),
    ('trim_dac', 'XP0'): (30.0, 0.15, 20, 1),
    ('trim_dac', 'XPB0'): (15.0, 0.15, 10, 1),
    ('trim_dac', 'XPB1'): (30.0, 0.15, 20, 1),
    ('trim_dac', 'XPB2'): (60.0, 0.15, 40, 1),
    ('trim_dac', 'XPB3'): (120.0, 0.15, 80, 1),
    ('trim_dac', 'XCbp'): (20.0, 20.0),
    ('trim_dac', 'XI0N'): (0.5, 0.13, 1, 1),
    ('trim_dac', 'XI0P'): (1.0, 0.13, 1, 1),
    ('trim_dac', 'XT0N'): (1.0, 0.13, 1, 1),
    ('trim_dac', 'XT0P'): (1.0, 0.13, 1, 1),
    ('trim_dac', 'XU0'): (1.0, 0.13, 1, 1),
    ('trim_dac', 'XCg0'): (20.0, 20.0),
    ('bias', 'XMN0'): (10.0, 1.0, 2, 1),
    ('bias', 'XMN1'): (10.0, 1.0, 2, 1),
    ('bias', 'XMN2'): (40.0, 1.0, 8, 1),
    ('bias', 'XMN3'): (10.0, 1.0, 2, 1),
    ('bias', 'XMN4'): (5.0, 1.0, 1, 1),
    ('bias', 'XMPR'): (40.0, 1.0, 1, 1),
    ('bias', 'XMPD'): (6.0, 0.15, 4, 1),
    ('bias', 'XMP5'): (320.0, 1.0, 8, 1),
    ('bias', 'XRSH'): (1.0, 11.0),
    ('bias', 'XM2R'): (8.0, 0.13, 4, 1),
    ('bias', 'XM1R'): (18.0, 0.13, 10, 1),
    ('bias', 'XRC'): (1.0, 38.0),
    ('bias', 'XCCAS'): (40.0, 40.0),
    ('bias', 'XCBPI'): (28.0, 28.0),
    # standby (pin EN): the EN buffer and the switches
    ('bias', 'XIEN1'): (1.0, 0.13, 1, 1),
    ('bias', 'XIEP1'): (2.0, 0.13, 1, 1),
    ('bias', 'XIEN2'): (2.0, 0.13, 1, 1),
    ('bias', 'XIEP2'): (4.0, 0.13, 1, 1),
    ('bias', 'XPF'): (480.0, 0.13, 48, 1),
    ('bias', 'XSI'): (40.0, 0.13, 4, 1),
    ('bias', 'XPI'): (1.0, 0.13, 1, 1),
    ('bias', 'XNB'): (1.0, 0.13, 1, 1),
    ('bias', 'XPC'): (40.0, 0.13, 4, 1),
    ('bias', 'XNC'): (1.0, 0.13, 1, 1),
    ('bias', 'XNV2'): (2.0, 0.13, 1, 1),
    ('bias', 'XNV'): (2.0, 0.13, 1, 1),
    ('bias', 'XPD'): (2.0, 0.13, 1, 1),
    ('core', 'XCdd'): (58.0, 58.0, 4),
}
# The four DAC bits repeat the bit-0 switch devices and gate decap (checked per bit below).
DAC_UNIT_NG = 10          # fingers per drawn DAC unit (one LSB = 10 fingers of 1.5 um)


def check_sizes():
    """Compare SIZES with the devices in circuits/*.spice; exit non-zero on a difference."""
    bad = []
    seen = set()
    for blk in ('lna_in', 'load', 'outstage', 'trim_dac', 'bias', 'core'):
        for line in open(os.path.join(ROOT, 'circuits', blk + '.spice')):
            f = line.split('$')[0].split()
            if not f or not f[0].upper().startswith('X'):
                continue
            kv = dict(p.split('=', 1) for p in f if '=' in p)
            if blk == 'core' and not kv:
                continue          # the blocks' instances; the core's own devices carry sizes
            key = (blk, f[0])
            k0 = key
            if blk == 'trim_dac' and f[0] != 'XP0' and not f[0].startswith('XPB'):
                k0 = (blk, re.sub(r'^(X[A-Za-z]+?)[0-3]([A-Z]?)$', r'\g<1>0\2', f[0]))
            if k0 not in SIZES:
                bad.append('%s %s not in SIZES' % key)
                continue
            seen.add(key)
            um = lambda s: float(s.rstrip('u'))  # noqa: E731
            try:
                got = [um(kv['w']), um(kv['l'])]
                if any(t.startswith('sg13_lv') for t in f):
                    got += [int(kv.get('ng', 1)), int(kv.get('m', 1))]
                elif blk == 'core':
                    got += [int(kv.get('m', 1))]
            except (KeyError, ValueError) as e:
                bad.append('%s %s: unreadable size (%s)' % (blk, f[0], e))
                continue
            if tuple(got) != tuple(SIZES[k0]):
                bad.append('%s %s: circuit %s, SIZES %s' % (blk, f[0], got, SIZES[k0]))
    if ('core', 'XCdd') not in seen:
        bad.append('core XCdd (the supply decap) not in circuits/core.spice')
    if bad:
        sys.exit('layout/core.py: SIZES differ from circuits/:\n  ' + '\n  '.join(bad))


# ---------------------------------------------------------------------------------------------
L = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'M2': (10, 0),
     'M3': (30, 0), 'M4': (50, 0), 'M5': (67, 0), 'TM1': (126, 0), 'V1': (19, 0), 'V2': (29, 0),
     'V3': (49, 0), 'V4': (66, 0), 'TV1': (125, 0), 'NWell': (31, 0), 'pSD': (14, 0)}
TXT = {'M1': (8, 25), 'M3': (30, 25), 'M4': (50, 25), 'M5': (67, 25), 'TM1': (126, 25)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']
VIAS = ['V1', 'V2', 'V3', 'V4', 'TV1']

ly = pya.Layout()
ly.dbu = 0.001
top = None
_pc = {}


def li(name):
    return ly.layer(*L[name]) if name in L else ly.layer(*TXT[name[:-4]])


def g(v):
    """Snap to the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


def cut(layer, cx, cy, s=0.19):
    """One via or contact cut of size s centred near (cx, cy), on grid."""
    x1, y1 = g(cx - s / 2), g(cy - s / 2)
    box(layer, x1, y1, x1 + s, y1 + s)


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = g(x1), g(y1), g(x2), g(y2)
    top.shapes(ly.layer(*L[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, x, y, text):
    top.shapes(ly.layer(*TXT[layer])).insert(pya.DText(text, x, y))


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _pc:
        _pc[key] = ly.create_cell(name, 'SG13_dev', p)
    return _pc[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(g(x), g(y))))


def shapes_of(cell, layer):
    """Boxes of one layer in a PCell (its own coordinates), duplicates removed, sorted."""
    out = set()
    for s in cell.shapes(ly.layer(*L[layer])).each():
        b = s.dbbox()
        out.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(out)


def via(x, y, lo, hi, w=0.3, h=0.3):
    """Via stack from metal `lo` to `hi` centred at (x, y) over a w x h area; metal pads on each
    level cover the area (0.05 um beyond the cuts). Returns {cut layer: number of cuts}."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    counts = {}
    for k in range(i0, i1):
        v = VIAS[k]
        s, sp, enc = (0.42, 0.42, 0.42) if v == 'TV1' else (0.19, 0.22, 0.05)
        encb = 0.1 if v == 'TV1' else 0.05
        ww, hh = max(w, s + 2 * enc), max(h, s + 2 * enc)
        nx = max(1, int((ww - 2 * enc + sp + 1e-9) // (s + sp)))
        ny = max(1, int((hh - 2 * enc + sp + 1e-9) // (s + sp)))
        if v != 'TV1' and nx > 3 and ny > 3:    # Vn.b1: an array over 3 x 3 keeps 0.29 um between cuts
            sp = 0.29
            nx = max(1, int((ww - 2 * enc + sp + 1e-9) // (s + sp)))
            ny = max(1, int((hh - 2 * enc + sp + 1e-9) // (s + sp)))
        ax, ay = nx * s + (nx - 1) * sp, ny * s + (ny - 1) * sp
        bx, by = g(x - ax / 2), g(y - ay / 2)
        for a in range(nx):
            for b in range(ny):
                cx = bx + a * (s + sp)
                cy = by + b * (s + sp)
                box(v, cx, cy, cx + s, cy + s)
        counts[v] = nx * ny
        mb, mt = METALS[k], METALS[k + 1]
        eb = max(encb, 0.05)
        box(mb, x - max(w, ax + 2 * eb) / 2, y - max(h, ay + 2 * eb) / 2,
            x + max(w, ax + 2 * eb) / 2, y + max(h, ay + 2 * eb) / 2)
        et = enc if v == 'TV1' else 0.05
        tw, th = max(w, ax + 2 * et), max(h, ay + 2 * et)
        if mt == 'TM1':
            tw, th = max(tw, 1.64), max(th, 1.64)
        box(mt, x - tw / 2, y - th / 2, x + tw / 2, y + th / 2)
    return counts


def dc_via(net, i_ma, x, y, lo, hi, w=0.3, h=0.3):
    """A via stack on a DC path: refuses (DensityError) before drawing when any of its cut levels
    holds fewer cuts than i_ma needs."""
    n = via_counts(lo, hi, w, h)
    for v, k in n.items():
        density.check_cuts(net, v, k, i_ma, 'cuts in a %g x %g um via array' % (w, h))
    return via(x, y, lo, hi, w, h)


def via_counts(lo, hi, w, h):
    """The cuts per level that via() draws for a w x h stack (same arithmetic, nothing drawn)."""
    out = {}
    for k in range(METALS.index(lo), METALS.index(hi)):
        v = VIAS[k]
        s, sp, enc = (0.42, 0.42, 0.42) if v == 'TV1' else (0.19, 0.22, 0.05)
        ww, hh = max(w, s + 2 * enc), max(h, s + 2 * enc)
        nx = max(1, int((ww - 2 * enc + sp + 1e-9) // (s + sp)))
        ny = max(1, int((hh - 2 * enc + sp + 1e-9) // (s + sp)))
        if v != 'TV1' and nx > 3 and ny > 3:
            sp = 0.29
            nx = max(1, int((ww - 2 * enc + sp + 1e-9) // (s + sp)))
            ny = max(1, int((hh - 2 * enc + sp + 1e-9) // (s + sp)))
        out[v] = nx * ny
    return out


def dc_box(net, layer, x1, y1, x2, y2, i_ma, what='strap'):
    """A metal line on a DC path, its width the smaller side: refuses (DensityError) before drawing
    when it is narrower than i_ma needs."""
    density.check_width(net, layer, min(abs(x2 - x1), abs(y2 - y1)), i_ma, what)
    box(layer, x1, y1, x2, y2)


DC_LOG = []       # (net, what, layer, width or cuts, current): printed with --densities


def note(net, what, layer, amount, i_ma):
    DC_LOG.append((net, what, layer, amount, i_ma))


# ---------------------------------------------------------------------------------------------
RISER_W = 1.2
RISER_GAP = 1.5
STUB_W = 0.3
TRACK_W = 0.5
TRACK_P = 1.0
TM1_SLOT = 2.0            # a TopMetal1 bar's slot in a channel (the layer's least width is 1.64 um)
OD_W = 1.64               # OD's TopMetal1 (bars, spine): the least width, 24.6 mA against OD's 9.37 mA;
                          # a 2 um TopMetal1 bar measured 0.11 fF per um on OD (extraction, 95 um added)


class Row:
    """A row of devices whose pins rise on Metal3 stubs into a channel of Metal4 tracks; the nets in
    `tm1` get a TopMetal1 bar instead, which each stub joins through a via stack."""

    def __init__(self, name, y0):
        self.name, self.y0, self.x = name, y0, 0.0
        self.stubs = []          # (net, x, y_start, DC current in mA)
        self.top = y0            # top of the devices
        self.nwell = None
        self.tap_every, self.tap_y, self.last_tap = None, 0.0, 0.0
        self.track_p = TRACK_P
        self.tm1 = {}            # net -> (x1 or None, x2 or None): the bar's ends beyond its stubs
        self.tm1_y = {}
        self.shield = None       # (net a, net b): a VSS track between their tracks
        self.tm1_fill = []       # (net, x1, x2, y): a plate's TopMetal1 that rises into its net's bar

    def stub(self, net, x, y, i=0.0):
        self.stubs.append((net, x, y, i))

    def nets(self, nets_order=None):
        nets = []
        for n, _, _, _ in self.stubs:
            if n not in nets:
                nets.append(n)
        nets_order = getattr(self, 'order', None) or nets_order
        if nets_order:
            nets.sort(key=lambda n: nets_order.index(n) if n in nets_order else 99)
        if self.shield and all(n in nets for n in self.shield):
            a, b = sorted(self.shield, key=nets.index)
            nets.insert(nets.index(a) + 1, 'VSS/shield')
        return nets

    def height(self, nets_order=None):
        h = 1.0
        for n in self.nets(nets_order):
            h += self.width(n) + self.track_p - TRACK_W
        return h

    def width(self, n):
        if n in self.tm1:
            return OD_W if n == 'OD' else TM1_SLOT
        return TRACK_WIDE.get(n, TRACK_W)

    def channel(self, nets_order=None):
        """Draw the channel above the row: one Metal4 track per net, or a TopMetal1 bar; returns the
        channel's top. A track runs to its net's riser: the RF column left of the rows for GM
        (RFCOL), none for a net local to the row (LOCAL), else the bias risers right of the rows."""
        nets = self.nets(nets_order)
        y = self.top + 1.0
        self.tracks = {}
        for n in nets:
            tw = self.width(n)
            self.tracks[n] = y + tw / 2
            y += tw + self.track_p - TRACK_W
        xs, isum = {}, {}
        stacked = {}      # net -> x of its stacks: a stub within 1.3 um of one joins it on Metal3
        for n, x, y0, i in self.stubs:
            ty = self.tracks[n]
            tw = self.width(n)
            dc_box(n, 'M3', x - STUB_W / 2, min(y0, ty) - STUB_W / 2, x + STUB_W / 2, max(y0, ty) + STUB_W / 2,
                   i, 'stub')
            xs.setdefault(n, []).append(x)
            isum[n] = isum.get(n, 0.0) + i
            hi = 'TM1' if n in self.tm1 else 'M4'
            near = [xo for xo in stacked.get(n, []) if abs(xo - x) < 1.3]
            if near:
                # joins the stack beside it on a Metal3 bridge; that stack now carries both stubs
                xo = near[0]
                i0, vw0 = STACK_I[(n, xo)]
                if abs(x - xo) > 0.01:       # the bridge carries the joining stub's current
                    dc_box(n, 'M3', min(x, xo) - STUB_W / 2, ty - STUB_W / 2, max(x, xo) + STUB_W / 2,
                           ty + STUB_W / 2, i, 'stub bridge')
                for v, k in via_counts('M3', hi, vw0, tw).items():
                    density.check_cuts(n, v, k, i + i0, 'cuts in a shared stack')
                STACK_I[(n, xo)] = (i + i0, vw0)
                continue
            stacked.setdefault(n, []).append(x)
            vw = STUB_W           # a stub's via onto its track: wider (cuts side by side) for more current
            while any(k < density.min_cuts(v, i) for v, k in via_counts('M3', hi, vw, tw).items()):
                vw += 0.41
            STACK_I[(n, x)] = (i, vw)
            dc_via(n, i, x, ty, 'M3', hi, vw, tw)
        for n, ty in self.tracks.items():
            tw = self.width(n)
            if n == 'VSS/shield':
                a, b = self.shield
                x1 = min(xs[a] + xs[b]) - STUB_W / 2 - 0.05
                box('M4', x1, ty - tw / 2, RISERS.x_of('VSS') + RISER_W / 2, ty + tw / 2)
                RISERS.tap('VSS', ty, tw)
                continue
            i = isum[n]
            x1, x2 = min(xs[n]) - STUB_W / 2 - 0.05, max(xs[n]) + STUB_W / 2 + 0.05
            if n in self.tm1:
                e1, e2 = self.tm1[n]
                if e2 == 'riser':
                    # on to its bias riser (Metal5), which it feeds through TopVia1: the bias rows'
                    # VDD (VDD's current less the DAC's, i.e. less OD's without I_U)
                    e2 = RISERS.x_of(n) + RISER_W / 2
                    dc_via(n, I('VDD') - I('OD') + I('GM'), RISERS.x_of(n), ty, 'M5', 'TM1', RISER_W, tw)
                    RISERS.ys.setdefault(n, []).append(ty)
                x1, x2 = min(x1 - 0.7, e1 if e1 is not None else x1), max(x2 + 0.7, e2 if e2 is not None else x2)
                dc_box(n, 'TM1', x1, ty - tw / 2, x2, ty + tw / 2, i, 'bar')
                for nf, f1, f2, fy in self.tm1_fill:
                    if nf == n:           # no TopMetal1 notch under 1.64 um between plate and bar
                        box('TM1', f1, fy - 1.0, f2, ty)
                note(n, 'TopMetal1 bar over the %s row' % self.name, 'TM1', tw, i)
                self.tm1_y[n] = ty
            elif n in RFCOL.order:
                dc_box(n, 'M4', RFCOL.x_of(n) - RFCOL.w / 2, ty - tw / 2, x2, ty + tw / 2, i, 'track')
                RFCOL.tap(n, ty, tw, i)
            elif n in LOCAL:
                dc_box(n, 'M4', x1, ty - tw / 2, x2, ty + tw / 2, i, 'track')
            else:
                dc_box(n, 'M4', x1, ty - tw / 2, RISERS.x_of(n) + RISER_W / 2, ty + tw / 2, i, 'track')
                RISERS.tap(n, ty, tw, i)
        self.ytop = y
        return self.ytop


class Risers:
    """Metal5 verticals right of the rows, one per net; taps are via4 from Metal4 lines."""

    def __init__(self):
        self.order = []
        self.ys = {}
        self.i = {}
        self.x0 = None

    def x_of(self, net):
        if net not in self.order:
            self.order.append(net)
        return self.x0 + self.step * self.order.index(net)

    step = RISER_W + RISER_GAP
    w = RISER_W

    def tap(self, net, y, h, i=0.0):
        x = self.x_of(net)
        dc_via(net, i, x, y, 'M4', 'M5', self.w, h)
        self.ys.setdefault(net, []).append(y)
        self.i[net] = self.i.get(net, 0.0) + i

    def draw(self, ports):
        for net in self.order:
            if net not in self.ys:
                continue
            x = self.x_of(net)
            y1, y2 = min(self.ys[net]) - 0.6, max(self.ys[net]) + 0.6
            i = self.i.get(net, 0.0)
            dc_box(net, 'M5', x - self.w / 2, y1, x + self.w / 2, y2, i, 'riser')
            if i > 0:
                note(net, 'Metal5 riser (%s)' % ('RF column' if self is RFCOL else 'bias'), 'M5', self.w, i)
            if net in ports:
                label('M5', x, (y1 + y2) / 2 if len(self.ys[net]) > 1 else y1 + 0.6, net)


RISERS = Risers()
STACK_I = {}      # (net, x) -> the current of the stub whose stack sits at x
# The RF column: GM's Metal5 riser just left of the rows (x < 0), where M3's gate strap, C_c1 and
# the feedback row's GM track meet; OD runs on TopMetal1 (ODSPINE), a VSS Metal5 line between.
RFCOL = Risers()
RFCOL.order = ['GM']
RFCOL.w = 1.0             # GM carries I_U only (0.04 mA)
RFCOL.step = -(RFCOL.w + RISER_GAP)
RFCOL.x0 = -4.0
SHIELD_X = -6.0           # the VSS Metal5 line between GM's riser and OD's spine (0.62 um)
ODSPINE_X = -8.9          # OD's TopMetal1 spine (2 um wide, centre)
VSSLEG_X = -14.5          # VSS's TopMetal1 leg from M3's source bar down to the decaps (2 um, centre)
LOCAL = {'FC'}            # nets joined inside one row's channel: no riser
TRACK_WIDE = {'VDDF': 0.6}    # VDDF's track sums XPF's drain and the feed's sources (1.04 mA): 0.52 um at least


# ---------------------------------------------------------------------------------------------
def strip_cuts(cell, layer, cut):
    """Per Metal1 strip of a PCell: the number of `cut` shapes inside it (its contact row or vias)."""
    out = []
    cuts = shapes_of(cell, cut)
    for b in shapes_of(cell, layer):
        out.append(sum(1 for c in cuts if c[0] >= b[0] - 1e-6 and c[2] <= b[2] + 1e-6
                       and c[1] >= b[1] - 1e-6 and c[3] <= b[3] + 1e-6))
    return out


def mos(row, kind, w, l, ng, d, g, s, gap=1.0, dbus='top', i=0.0, cuts=1, far=False):
    """A plain nmos/pmos PCell at the row's next place; pins D, G, S rise as stubs. With ng > 1
    the drain strips join a Metal2 bus at the top (next to the gate bar) or, dbus='bottom', at
    the bottom (away from the gate: the DAC's OD). i: the device's largest DC current (mA, from the
    density table), which sizes its contact rows, vias, buses and stubs; cuts=2 (ng > 1) widens each
    bus where its stub rises into a pad of two Via2 cuts (0.8 mA), inward, over the fingers; far=True
    takes the drain's stub from the last drain strip (a short-channel device's strips sit 0.5 um apart,
    too close for two stubs with two-cut pads side by side: M3.b)."""
    if kind == 'pmos' and row.tap_every and row.x - row.last_tap > row.tap_every:
        tap(row, 'ntap1', 'VDD', row.tap_y)
    cell = pcell(kind, w='%gu' % w, l='%gu' % l, ng=ng)
    ws = w / ng
    x0, y0 = row.x + 0.4, row.y0
    place(cell, x0, y0)
    strips = [b for b in shapes_of(cell, 'M1')]
    polys = shapes_of(cell, 'GatPoly')
    cx = [x0 + (b[0] + b[2]) / 2 for b in strips]
    # the fingers' own strips (the PCell's Metal1 and contact rows): an inner strip carries two
    # fingers' current, a device of one finger its whole current on each strip
    i_strip = i if ng == 1 else i * 2.0 / ng
    if i > 0:
        for k, (n, b) in enumerate(zip(strip_cuts(cell, 'M1', 'Cont'), strips)):
            net = s if k % 2 == 0 else d
            density.check_cuts(net, 'Cont', n, i_strip, 'contacts on a finger strip of %s' % kind)
            density.check_width(net, 'M1', b[2] - b[0], i_strip, 'finger strip')
    # gate bar: poly over the fingers' top ends, contacts, Metal1 bar
    pb = [x0 + min(p[0] for p in polys), x0 + max(p[2] for p in polys)]
    pcx = [x0 + (p[0] + p[2]) / 2 for p in polys]
    yb = y0 + ws + 0.18
    box('GatPoly', min(pb[0], pcx[0] - 0.15), yb, max(pb[1], pcx[-1] + 0.15), yb + 0.30)
    for c in pcx:
        cut('Cont', c, yb + 0.15, 0.16)
    gx = cx[1] + 0.53 if ng == 1 else cx[2]
    box('M1', min(pcx[0] - 0.13, gx - 0.25), yb, max(pcx[-1] + 0.13, gx + 0.25), yb + 0.30)
    cut('V1', gx, yb + 0.15)
    box('M2', gx - 0.25, yb + 0.005, gx + 0.25, yb + 0.295)
    row.stub(g, gx, yb + 0.15)
    cut('V2', gx, yb + 0.15)
    if ng == 1:
        for c, n in ((cx[0], s), (cx[1], d)):
            ym = y0 + ws / 2
            box('M1', c - 0.105, ym + 0.145 - 0.45, c + 0.105, ym + 0.145)
            density.check_cuts(n, 'V1', 1, i, 'via on a strip')
            cut('V1', c, ym)
            dc_box(n, 'M2', c - 0.15, min(ym - 0.25, yb - 0.23 - 0.5), c + 0.15, min(ym + 0.25, yb - 0.23),
                   i, 'pad')
            density.check_cuts(n, 'V2', 1, i, 'via to the stub')
            cut('V2', c, ym)
            row.stub(n, c, ym, i)
    else:
        assert cuts in (1, 2) and ws >= 1.5
        ysb, ydb = y0 + 0.08, y0 + ws - 0.38      # S bus and D bus (Metal2, 0.30 tall)
        if dbus == 'bottom':
            ysb, ydb = ydb, ysb
        for k, c in enumerate(cx):
            yv = ysb if k % 2 == 0 else ydb
            box('M1', c - 0.105, yv + 0.005, c + 0.105, yv + 0.295)
            density.check_cuts(s if k % 2 == 0 else d, 'V1', 1, i_strip, 'via on a finger strip')
            cut('V1', c, yv + 0.15)
        cd = (cx[-1] if ng % 2 else cx[-2]) if far else cx[1]
        for yv, n, c in ((ysb, s, cx[0]), (ydb, d, cd)):
            dc_box(n, 'M2', cx[0] - 0.15, yv, cx[-1] + 0.15, yv + 0.30, i, 'bus')
            density.check_cuts(n, 'V2', cuts, i, 'via from the bus to its stub')
            ys = [yv + 0.15]
            if cuts == 2:
                inward = 1 if yv < y0 + ws / 2 else -1
                ys.append(yv + 0.15 + inward * 0.41)
                box('M2', c - 0.145, min(ys) - 0.15, c + 0.145, max(ys) + 0.15)
            for yc in ys:
                cut('V2', c, yc)
            box('M3', c - STUB_W / 2, min(ys) - 0.15, c + STUB_W / 2, max(ys) + 0.15)
            row.stub(n, c, min(ys), i)
    bb = cell.dbbox()
    row.x = x0 + bb.right + gap
    row.top = max(row.top, y0 + ws + 0.6)
    return x0, x0 + bb.right


def tap(row, kind, net, yoff=0.0):
    """A 1 um x 1 um ntap1/ptap1 (NBL.a wants 1 um); yoff lifts it inside a tall NWell so that
    the deck's generated buried layer covers the tap's own nBuLay. A list of offsets stacks taps
    in one column (LU.a: every P+ within 20 um of a tie in a tall row)."""
    cell = pcell(kind, w='1u', l='1u')
    x0 = row.x + 0.5
    for yo in (yoff if isinstance(yoff, (list, tuple)) else [yoff]):
        y0 = row.y0 + yo
        place(cell, x0, y0)
        via(x0 + 0.5, y0 + 0.5, 'M1', 'M2', 0.6, 0.8)
        cut('V2', x0 + 0.5, y0 + 0.5)
        row.stub(net, x0 + 0.5, y0 + 0.5)
        row.top = max(row.top, y0 + 1.3)
    row.x = x0 + 1.0 + 1.0
    row.last_tap = row.x


def cmim_draw(x0, y0, w, top_side='right'):
    """A cmim placed at (x0, y0); returns the Metal5 connection points of its bottom plate (a strip
    above the plate's edge, at the corner away from the top plate's) and of its top plate
    (TopMetal1 up and over the edge to a Metal5 island 1.0 um clear of the plate's Metal5)."""
    cell = pcell('cmim', w='%gu' % w, l='%gu' % w)
    place(cell, x0, y0)
    xb, xt = (x0 + 2.0, x0 + w - 3.0) if top_side == 'right' else (x0 + w - 2.0, x0 + 3.0)
    box('M5', xb - 1.5, y0 + w + 0.6, xb + 1.5, y0 + w + 2.2)
    box('TM1', xt - 1.5, y0 + w - 3.0, xt + 1.5, y0 + w + 4.5)
    box('M5', xt - 1.2, y0 + w + 2.6, xt + 1.2, y0 + w + 4.4)
    via(xt, y0 + w + 3.5, 'M5', 'TM1', 2.0, 1.6)
    return (xb, y0 + w + 1.5), (xt, y0 + w + 3.5)


def cmim(row, w, plus, minus, top_side='right'):
    """cmim in a row with its top plate (TopMetal1, the first terminal) on `plus`; both plates
    rise on stubs from the top edge."""
    x0, y0 = row.x + 1.0, row.y0 + 0.6
    (xb, yb), (xt, yt) = cmim_draw(x0, y0, w, top_side)
    via(xb, yb, 'M3', 'M5', 2.0, 1.0)
    row.stub(minus, xb, yb)
    via(xt, yt, 'M3', 'M5', 2.0, 1.0)
    row.stub(plus, xt, yt)
    if plus in row.tm1:
        row.tm1_fill.append((plus, xt - 1.5, xt + 1.5, y0 + w + 4.5))
    row.x = x0 + w + 2.0
    row.top = max(row.top, y0 + w + 4.6)


def head_contacts(net, cell, i):
    """The PCell's head contact (one bar on each head) against i: a bar counts as the minimum
    contacts its length holds (density.bar_contact_cuts)."""
    for c in shapes_of(cell, 'Cont'):
        density.check_cuts(net, 'Cont', density.bar_contact_cuts(c[2] - c[0]), i,
                           "contacts in the resistor's head (the PCell's bar, %.2f um)" % (c[2] - c[0]))


def rsil(row, w, l, a, b, kind='rsil', i=0.0):
    """rsil (or rppd) with b=0 and the PCell's own l (vertical body); a at the bottom head, b at
    the top; i its largest DC current (mA)."""
    cell = pcell(kind, w='%gu' % w, l='%gu' % l, b=0)
    if i > 0:
        head_contacts(a, cell, i)
    x0, y0 = row.x + 1.4, row.y0 + 0.6
    place(cell, x0, y0)
    hs = shapes_of(cell, 'M1')
    (x1, y1, x2, y2), (u1, v1, u2, v2) = hs[0], hs[1]
    # bottom head: Metal1 out to the left of the body, its stub rises beside the body
    dc_box(a, 'M1', x0 - 0.8, y0 + y1, x0 + x2, y0 + y2, i, 'head')
    dc_via(a, i, x0 - 0.55, y0 + (y1 + y2) / 2, 'M1', 'M3', 0.5, 0.29)
    row.stub(a, x0 - 0.55, y0 + (y1 + y2) / 2, i)
    dc_via(b, i, x0 + (u1 + u2) / 2, y0 + (v1 + v2) / 2, 'M1', 'M3', 0.5, 0.29)
    row.stub(b, x0 + (u1 + u2) / 2, y0 + (v1 + v2) / 2, i)
    row.x = x0 + w + 1.5
    row.top = max(row.top, y0 + l + 0.6)


# ---------------------------------------------------------------------------------------------
# RF rows: rfnmos cells side by side sharing their guard-ring bars (pitch = cell width - 0.38).
# Each cell's Metal2 source strips join a Metal3 bar on the strips' left half that runs down into
# the source strap, its drain strips a bar on the right half that runs up into the drain strap.
BANDS = []        # (net, y1, y2, x1, x2): Metal4 strap pieces, drawn to the risers at the end
BAND_EXTRA = {}   # net -> [(x, mA)]: currents that join or leave a strap other than its bars


def half(lane, which):
    """The upper or lower part of a strap lane, 0.15 um in from its edges and its middle."""
    y1, y2 = lane
    m = (y1 + y2) / 2
    return (m + 0.15, y2 - 0.15) if which == 'upper' else (y1 + 0.15, m - 0.15)


def rf_cell(kind, w, ng):
    return pcell('rfnmos', w='%gu' % w, l='0.13u', ng=ng, rfmode=1)


STRAP_TAPS = {}   # net -> [(x, mA into the Metal4 strap)]: the bars' and risers' currents along it


def rf_row(x0, y0, items, gate, sband, dband, gband, cur=None, tm1=None):
    """items: list of (cell, nets) where nets = (S, D, G) or None for a dummy (all on VSS).
    gate: 'bottom' (stub under the drain column, down) or 'top' (over the source column, up).
    sband/dband/gband: {net: (y1, y2)} strap pieces where each net's bars end.
    cur: {net: one cell's largest DC current (mA)}: sizes the Via2 cuts on each of the cell's strips
    (an inner strip carries two fingers), its bars and the bars' vias into the straps, and checks the
    PCell's own strips (Metal2 width, Via1 cuts); a bar's net in tm1 also rises from its strap
    to a TopMetal1 bar over it through a via stack sized for the cell.
    Returns (x_end, height, [x ranges per item])."""
    cur = cur or {}
    tm1 = tm1 or {}
    x = x0
    spans = []
    for cell, nets in items:
        bb = cell.dbbox()
        W, H = bb.right, bb.top
        place(cell, x, y0)
        strips = shapes_of(cell, 'M2')
        sx1, sx2 = strips[0][0], strips[0][2]
        # the source and drain bars side by side over the strips: wider than 0.39 um and side by
        # side over more than 1 um, they need 0.24 um between them (M3.e), not M3.b's 0.21; each a
        # multiple of 10 nm wide, so that the via stacks centred on it sit on the 5 nm grid (a
        # 1.64 um TopMetal1 pad snapped off its centre can lose 5 nm: TM1.a)
        bw = round(math.floor((sx2 - sx1 - 0.24) / 2 / 0.01 + 1e-6) * 0.01, 2)
        if nets is None:
            # dummy: strips, gate ring and guard ring joined on Metal1 (all VSS)
            for (a, b, c, d) in strips:
                box('M1', x + 0.72, y0 + b - 0.04, x + sx1 + 0.2, y0 + d + 0.04)
            box('M1', x + 1.2, y0 + 0.2, x + 1.8, y0 + 0.9)
        else:
            s, d, gn = nets
            ng = len(strips) - 1
            cols = {'S': (x + sx1, x + sx1 + bw), 'D': (x + sx2 - bw, x + sx2)}
            ys = {'S': [], 'D': []}
            v1 = strip_cuts(cell, 'M2', 'V1')
            for k, (a, b, c, e) in enumerate(strips):
                t = 'S' if k % 2 == 0 else 'D'
                net = s if t == 'S' else d
                i_strip = cur.get(net, 0.0) * min(2, ng) / ng
                c1, c2 = cols[t]
                n = max(1, int((bw - 0.1 + 0.22) // 0.41))
                if i_strip > 0:
                    density.check_width(net, 'M2', e - b, i_strip, "strip of the RF cell (PCell's)")
                    density.check_cuts(net, 'V1', v1[k], i_strip, "Via1 on an RF cell's strip (PCell's)")
                    density.check_cuts(net, 'V2', n, i_strip, "Via2 from an RF cell's strip to its bar")
                ax = n * 0.19 + (n - 1) * 0.22
                for j in range(n):
                    vx = g((c1 + c2) / 2 - ax / 2) + j * 0.41
                    box('V2', vx, y0 + b + 0.005, vx + 0.19, y0 + b + 0.195)
                ys[t].append((y0 + b, y0 + e))
            # source bar down into the upper half of its strap, drain bar up into the lower
            # half of its strap, so that bars from the rows on either side of a strap never
            # meet on Metal3
            (sy1, sy2), (dy1, dy2) = half(sband[s], 'upper'), half(dband[d], 'lower')
            for t, net, (y1, y2), lane, sign in (('S', s, (sy1, sy2), sband[s], 1), ('D', d, (dy1, dy2), dband[d], -1)):
                c1, c2 = cols[t]
                i = cur.get(net, 0.0)
                if t == 'S':
                    dc_box(net, 'M3', c1, y1, c2, ys['S'][-1][1], i, 'bar')
                else:
                    dc_box(net, 'M3', c1, ys['D'][0][0], c2, y2, i, 'bar')
                if net in tm1 and tm1[net] == 'direct':
                    # the bar rises through the whole lane straight to TopMetal1 (no Metal4 strap)
                    dc_via(net, i, (c1 + c2) / 2, (lane[0] + lane[1]) / 2, 'M3', 'TM1', bw, OD_W)
                    box('M3', c1, lane[0] + 0.15, c2, lane[1] - 0.15)
                    continue
                dc_via(net, i, (c1 + c2) / 2, (y1 + y2) / 2, 'M3', 'M4', bw, y2 - y1)
                if net in tm1:
                    dc_via(net, i, (c1 + c2) / 2, (lane[0] + lane[1]) / 2, 'M4', 'TM1', bw, lane[1] - lane[0] - 0.3)
                    STRAP_TAPS.setdefault(net, []).append(((c1 + c2) / 2 + 0.01, -sign * i))
                STRAP_TAPS.setdefault(net, []).append(((c1 + c2) / 2, sign * i))
            if gate == 'bottom':
                gy1, gy2 = half(gband[gn], 'upper')
                c1, c2 = cols['D']
                yg = y0 + 0.86
                via((c1 + c2) / 2, yg, 'M1', 'M3', bw, 0.29)
                box('M3', c1, gy1, c2, yg + 0.145)
            else:
                gy1, gy2 = half(gband[gn], 'lower')
                c1, c2 = cols['S']
                yg = y0 + H - 0.86
                via((c1 + c2) / 2, yg, 'M1', 'M3', bw, 0.29)
                box('M3', c1, yg - 0.145, c2, gy2)
            via((c1 + c2) / 2, (gy1 + gy2) / 2, 'M3', 'M4', bw, gy2 - gy1)
        spans.append((x, x + W))
        x += W - 0.38
    return x + 0.38, spans


def guard_tap(x, y, h, spine_x):
    """Guard-ring bar at x (Metal1) joined on Metal1 to the VSS spine (Metal3) at spine_x."""
    box('M1', spine_x - 0.3, y, x + 0.3, y + h)
    via(spine_x, y + h / 2, 'M1', 'M3', 0.6, h)


def band(y1, y2, main, x1, x2, mode, rep=None, x_rep=None):
    """One strap level (Metal4): `main` from x1 to x2, and `rep` (the replica's net) in a 1.4 um
    lane at the top from x_rep to its bias riser. mode: 'plain' (the strap alone), 'lane' (a 1.2
    um lane at the bottom on to its bias riser: the probe cell), 'bias' (the full strap on to its
    bias riser, x2 unused), 'rf' (from its riser in the RF column, x1 unused, to x2)."""
    BANDS.append((main, y1, y2, x1, x2, mode))
    d = {main: (y1, y2)}
    if rep:
        BANDS.append((rep, y2 - 1.4, y2, x_rep, None, 'bias'))
        d[rep] = (y2 - 1.4, y2)
    return d


def draw_bands():
    """The Metal4 straps, each checked against the largest current along it (density.lateral of its
    bars' taps and of the currents that leave or join it: BAND_EXTRA)."""
    for net, y1, y2, x1, x2, mode in BANDS:
        i = density.lateral(STRAP_TAPS.get(net, []) + BAND_EXTRA.get(net, []))
        if i > 0:
            density.check_width(net, 'M4', y2 - y1, i, 'strap')
            note(net, 'Metal4 strap (largest current along it)', 'M4', y2 - y1, i)
        if mode == 'none':
            continue          # a lane whose bars rise to TopMetal1 directly (no strap)
        if mode == 'plain':
            box('M4', x1, y1, x2, y2)
        elif mode == 'rf':
            box('M4', RFCOL.x_of(net) - RFCOL.w / 2, y1, x2, y2)
            RFCOL.tap(net, (y1 + y2) / 2, y2 - y1)
        elif mode == 'bias':
            box('M4', x1, y1, RISERS.x_of(net) + RISER_W / 2, y2)
            RISERS.tap(net, (y1 + y2) / 2, y2 - y1, i)
        else:
            box('M4', x1, y1, x2, y2)
            box('M4', x2 - 1.0, y1, RISERS.x_of(net) + RISER_W / 2, y1 + 1.2)
            RISERS.tap(net, y1 + 0.6, 1.2)


def rf_region(replica=True):
    """M1 row (A), M2 row (B) and, for the core, M3 row (C). Returns the top y, the rows' right end
    and, for the core, M3's strap lanes."""
    w1, _, ng1, m1 = SIZES[('lna_in', 'XM1')]
    w2, _, ng2, m2 = SIZES[('lna_in', 'XM2')]
    wr2, _, ngr2, _ = SIZES[('bias', 'XM2R')]
    c1, c2 = rf_cell('rfnmos', w1, ng1), rf_cell('rfnmos', w2, ng2)
    cr2 = rf_cell('rfnmos', wr2, ngr2)
    p1 = c1.dbbox().right - 0.38
    p2 = c2.dbbox().right - 0.38
    hA, hB = c1.dbbox().top, c2.dbbox().top
    # x plan: row A = [dummy] M1 x m1 [dummy] M1R [dummy]; row B = M2 x m2 [dummy] M2R [dummy]
    xA0 = 0.0
    nA = (m1 + 2) if replica else m1
    xrep = xA0 + nA * p1 if replica else None
    xB0 = (xrep - (m2 + 1) * p2) if replica else (xA0 + (m1 * p1 - m2 * p2) / 2)
    xsplit = (xrep - 0.6) if replica else None
    xl = min(xA0, xB0) - 0.5
    xr_main = max(xA0 + nA * p1 + 0.38, xB0 + (m2 + (1 if replica else 0)) * p2 + 0.38)
    xs = xsplit if replica else xr_main
    # y plan. X's strap carries M1's whole current to its left end (R_L): 3.6 um of Metal4 for
    # 7.05 mA (the density table); S's current rises cell by cell to a TopMetal1 bar over its strap.
    yAg, yAs, yA = (-7.0, -4.0), (-3.6, -0.6), 0.0
    yAB = (hA + 0.4, hA + 3.4)
    yB = yAB[1] + 0.4
    yBd = (yB + hB + 0.4, yB + hB + 4.0)
    yBg = (yBd[1] + 0.4, yBd[1] + 2.4)
    # the core: G, S, the cascode node and X end at the main devices (their ports at the straps'
    # left ends, R_L beside X's); the probe cell runs them to risers
    mode = 'plain' if replica else 'lane'
    gA = band(*yAg, 'G', xl, xs, mode, 'VB1' if replica else None, xrep)
    sA = band(*yAs, 'S', xl, xs, mode, 'SR' if replica else None, xrep)
    dAB = band(*yAB, 'N1', xl, xs, 'plain' if replica else 'lane', 'DR' if replica else None, xrep)
    dB = band(*yBd, 'X', xl, xs, mode, 'XR' if replica else None, xrep)
    gB = band(*yBg, 'VCAS', xl, None, 'bias')
    cur = {'S': I('S/M1 cell'), 'N1': I('X/M2 cell') * m2 / m1, 'X': I('X/M2 cell'),
           'SR': I('SR'), 'DR': I('DR'), 'XR': I('DR')}
    items = ([(c1, None)] if replica else []) + [(c1, ('S', 'N1', 'G'))] * m1
    if replica:
        items += [(c1, None), (c1, ('SR', 'DR', 'VB1')), (c1, None)]
    rf_row(xA0, yA, items, 'bottom', sA, dAB, gA, dict(cur, N1=I('S/M1 cell')), tm1={'S': 'strap'} if replica else {})
    items = [(c2, ('N1', 'X', 'VCAS'))] * m2
    if replica:
        items += [(c2, None), (cr2, ('DR', 'XR', 'VCAS')), (cr2, None)]
    rf_row(xB0, yB, items, 'top', dAB, dB, gB, dict(cur, N1=I('X/M2 cell')))
    # currents that leave the straps other than through the bars: X at its left end (into R_L),
    # the replica's source and drain lanes at their risers (right)
    BAND_EXTRA['X'] = [(xl, I('X'))]
    BAND_EXTRA['SR'] = [(1e6, -I('SR'))]
    BAND_EXTRA['XR'] = [(1e6, I('DR'))]
    spine = xl - 1.5
    guard_tap(xA0 + 0.03, yA + 2.0, 2.0, spine)
    guard_tap(xB0 + 0.03, yB + 1.5, 1.5, spine)
    ytop = yBg[1]
    lanes = None
    if replica:
        # S: a TopMetal1 bar over its strap, fed cell by cell; its port at the bar's left end
        dc_box('S', 'TM1', xl, yAs[0] + 0.2, xA0 + (m1 + 1) * p1 + 0.38, yAs[1] - 0.2, I('S'), 'bar')
        note('S', 'TopMetal1 bar over the M1 row', 'TM1', yAs[1] - yAs[0] - 0.4, I('S'))
        label('TM1', xl + 1.0, (yAs[0] + yAs[1]) / 2, 'S')
        w3, _, ng3, m3 = SIZES[('outstage', 'XM3')]
        c3 = rf_cell('rfnmos', w3, ng3)
        p3, hC = c3.dbbox().right - 0.38, c3.dbbox().top
        # M3: GM's strap below VSS's (the row's source strap), OD's above the row: VSS and the row
        # lie between GM and OD
        yCg = (ytop + 0.4, ytop + 2.0)
        yCs = (yCg[1] + 0.4, yCg[1] + 2.4)
        yC = yCs[1] + 0.4
        yCd = (yC + hC + 0.4, yC + hC + 2.4)
        xC0 = xA0 + p1
        xC1 = xC0 + (m3 + 2) * p3 + 0.38
        sC = band(*yCs, 'VSS', spine - 0.5, None, 'bias')
        dC = band(*yCd, 'OD', xC0, xC1, 'none')
        gC = band(*yCg, 'GM', None, xC1, 'rf')
        items = [(c3, None)] + [(c3, ('VSS', 'OD', 'GM'))] * m3 + [(c3, None)]
        rf_row(xC0, yC, items, 'bottom', sC, dC, gC, {'VSS': I('OD/M3 cell'), 'OD': I('OD/M3 cell')},
               tm1={'VSS': 'strap', 'OD': 'direct'})
        BAND_EXTRA['VSS'] = [(1e6, I('VSS') - I('OD'))]     # the bias rows' sinks, from the right
        guard_tap(xC0 + 0.03, yC + 1.5, 1.5, spine)
        box('M3', spine - 0.3, yA + 2.0, spine + 0.3, yCs[1] - 0.2)
        via(spine, (yCs[0] + yCs[1]) / 2, 'M3', 'M4', 0.6, yCs[1] - yCs[0] - 0.4)
        # TopMetal1 bars over M3's VSS and OD straps: VSS's runs left to its leg down to the decaps,
        # OD's to its spine in the RF column
        dc_box('VSS', 'TM1', VSSLEG_X - 1.0, yCs[0], xC1, yCs[1], I('VSS'), 'bar')
        note('VSS', 'TopMetal1 bar over the M3 row', 'TM1', yCs[1] - yCs[0], I('VSS'))
        ym = (yCd[0] + yCd[1]) / 2
        dc_box('OD', 'TM1', ODSPINE_X - OD_W / 2, ym - OD_W / 2, xC1, ym + OD_W / 2, I('OD'), 'bar')
        note('OD', 'TopMetal1 bar over the M3 row', 'TM1', OD_W, I('OD'))
        lanes = {'VSS': yCs, 'OD': yCd, 'GM': yCg, 'xC1': xC1}
        ytop = yCd[1]
    else:
        # probe: the spine joins a VSS strap above row B
        yv = (ytop + 0.4, ytop + 1.6)
        BANDS.append(('VSS', yv[0], yv[1], spine - 0.5, None, 'bias'))
        box('M3', spine - 0.3, yA + 2.0, spine + 0.3, yv[1] - 0.2)
        via(spine, (yv[0] + yv[1]) / 2, 'M3', 'M4', 0.6, yv[1] - yv[0] - 0.4)
        ytop = yv[1]
    if replica:
        rf_ports(xl, spine, yAg, yAs, yBd)
    return ytop, xr_main, lanes


def rf_ports(xl, spine, yAg, yAs, yBd):
    """The input stage's ports at the core's left edge: G on a Metal5 pad over its strap's left end
    (S's port is on its TopMetal1 bar); R_L (vertical) left of the VSS spine with its top head level
    with X's strap, joined to it by a Metal5 bar (X's port), its bottom head P's port. X and P carry
    M1's current: R_L's heads get Metal1 pads beyond the PCell's head for the via arrays' cuts."""
    y1, y2 = yAg
    via(xl + 1.0, (y1 + y2) / 2, 'M4', 'M5', 2.0, y2 - y1 - 0.2)
    label('M5', xl + 1.0, (y1 + y2) / 2, 'G')
    w, l = SIZES[('load', 'XRL')]
    cell = pcell('rsil', w='%gu' % w, l='%gu' % l, b=0)
    hs = shapes_of(cell, 'M1')
    (x1, y1, x2, y2), (u1, v1, u2, v2) = hs[0], hs[1]
    ymid = (yBd[0] + yBd[1]) / 2
    xr = spine - 0.3 - 1.2 - x2               # 1.2 um clear of the spine
    yr = ymid - (v1 + v2) / 2                 # top head level with X's strap
    place(cell, xr, yr)
    xc = xr + (x1 + x2) / 2
    try:
        head_contacts('X', cell, I('X'))
    except density.DensityError as e:
        DEVICE_LIMITS.append(str(e) + ': the PCell draws one contact bar per head; only a wider R_L '
                             '(a schematic change) holds more')
    pad = 1.4                                 # Metal1 beyond each head, away from the body
    box('M1', xr + x1, yr + v1, xr + x2, yr + v2 + pad)
    dc_via('X', I('X'), xc, yr + (v1 + v2 + pad) / 2, 'M1', 'M5', x2 - x1 - 0.1, v2 - v1 + pad)
    box('M1', xr + x1, yr + y1 - pad, xr + x2, yr + y2)
    dc_via('P', I('P'), xc, yr + (y1 + y2 - pad) / 2, 'M1', 'M5', x2 - x1 - 0.1, y2 - y1 + pad)
    note('X', "R_L's head: via arrays Metal1 to Metal5", 'V1-V4', via_counts('M1', 'M5', x2 - x1 - 0.1, v2 - v1 + pad), I('X'))
    # X: Metal5 from R_L's top head over the spine onto the strap's left end
    hx = yBd[1] - yBd[0]
    dc_box('X', 'M5', xr + x1, ymid - hx / 2, xl + 3.5, ymid + hx / 2, I('X'), 'bar to R_L')
    note('X', 'Metal5 bar from its strap to R_L', 'M5', hx, I('X'))
    dc_via('X', I('X'), xl + 2.0, ymid, 'M4', 'M5', 3.0, hx - 0.2)
    note('X', "strap's end: via array Metal4 to Metal5", 'V4', via_counts('M4', 'M5', 3.0, hx - 0.2), I('X'))
    label('M5', xc, ymid, 'X')
    dc_box('P', 'M5', xr + x1, yr + y1 - pad - 2.2, xr + x2, yr + y2, I('P'), 'port pad')
    note('P', "R_L's bottom head: Metal5 pad (port)", 'M5', x2 - x1, I('P'))
    label('M5', xc, yr + y2 - 0.8, 'P')


DEVICE_LIMITS = []    # the PCells' own contacts that fall short (only a schematic change mends them)


def cc2_draw(x_right, y0):
    """C_c2 with its top plate's TopMetal1 joined straight to OD's spine (its right edge at
    x_right), RFOUT's port on a Metal5 strip at its bottom plate's top-left corner. Returns its top."""
    w2 = SIZES[('outstage', 'XCc2')][0]
    x0 = x_right - w2
    cell = pcell('cmim', w='%gu' % w2, l='%gu' % w2)
    place(cell, x0, y0)
    box('M5', x0 + 0.5, y0 + w2 + 0.6, x0 + 3.5, y0 + w2 + 2.2)
    label('M5', x0 + 2.0, y0 + w2 + 1.4, 'RFOUT')
    box('TM1', x0 + w2 - 3.0, y0 + w2 / 2 - 4.0, ODSPINE_X, y0 + w2 / 2 + 4.0)
    return y0 + w2 + 2.2, y0 + w2 / 2


def cc1_draw(x_right, y0):
    """C_c1 above C_c2: its bottom plate joins GM's riser on Metal4 (under OD's spine), Y's port on
    its top plate's island, at the core's left edge. Returns its top."""
    w1 = SIZES[('outstage', 'XCc1')][0]
    x0 = x_right - w1
    (xb, yb), (xt, yt) = cmim_draw(x0, y0, w1, 'left')
    label('M5', xt, yt, 'Y')
    via(xb, yb, 'M4', 'M5', 2.0, 1.0)
    box('M4', xb - 1.0, yb - 0.5, RFCOL.x_of('GM'), yb + 0.5)
    RFCOL.tap('GM', yb, 1.0)
    return y0 + w1 + 4.6


def decap_row(y_top, x0):
    """The supply decap (design review Z1): the four cmim of XCdd side by side under the RF rows,
    their TopMetal1 (top plates, VDD) joined by bridges, their Metal5 (bottom plates, VSS) by a bar
    along their top edges. VDD's and VSS's ports are here, at the core's left edge beside P.
    Returns (bottom, x_right, VSS bar's y range)."""
    w, l, m = SIZES[('core', 'XCdd')]
    cell = pcell('cmim', w='%gu' % w, l='%gu' % l)
    pitch = w + 3.0                          # TopMetal1 plates 3 um apart (TM1.b 1.64), bridged
    yb = y_top - 5.2 - l                     # the Metal5 bar takes the 5.2 um above the plates
    for k in range(m):
        place(cell, x0 + k * pitch, yb)
        if k:
            dc_box('VDD', 'TM1', x0 + k * pitch - 4.0, yb + l / 2 - 10.0, x0 + k * pitch + 1.0, yb + l / 2 + 10.0,
                   I('VDD'), 'bridge between decap plates')
    xr = x0 + (m - 1) * pitch + w
    vss = (yb + l, y_top)
    dc_box('VSS', 'M5', x0 - 0.6, vss[0], xr + 0.6, vss[1], I('VSS'), 'bar over the decaps')
    note('VSS', 'Metal5 bar over the decaps (port)', 'M5', vss[1] - vss[0], I('VSS'))
    label('M5', x0 + 2.0, (vss[0] + vss[1]) / 2, 'VSS')
    label('TM1', x0 + 5.0, yb + l / 2, 'VDD')
    return yb - 0.6, xr, vss


# ---------------------------------------------------------------------------------------------
PORTS = 'G S X Y P OD RFOUT F GM VB1 SR IREF D3 D2 D1 D0 EN VDD VSS'.split()


def dac_rows(y0):
    """The trim DAC's PMOS units folded into two rows right above M3's OD strap. The row's
    common-centroid order (symmetric about the centre B0 unit) is cut at B0: the lower row holds
    its first half, the upper row the same units read backwards, so that every bit's units sit
    point-symmetric about the array's centre and each bit's centroid is the array's. B0's one unit
    is drawn as two halves of 5 fingers, one at the fold's end of each row (LVS merges parallel
    devices back into XPB0). Dummies at both ends of both rows. OD and VDD rise to TopMetal1 bars
    in each row's channel (OD's to its spine at the RF column, VDD's to its spine and riser)."""
    rows = []
    # unit order: symmetric about the centre B0 unit; P0 = fixed source (2 units), Bk = 2^k units
    half = ['B3', 'B2', 'B3', 'B1', 'B3', 'B2', 'B3', 'P0']
    order = ['DUM'] + half + ['B0'] + half[::-1] + ['DUM']
    gnet = {'P0': 'VBP', 'B0': 'G0', 'B1': 'G1', 'B2': 'G2', 'B3': 'G3', 'DUM': 'VDD'}
    wu, lu = SIZES[('trim_dac', 'XPB0')][0], SIZES[('trim_dac', 'XPB0')][1]
    for k, bits in ((0, 1), (1, 2), (2, 4), (3, 8)):
        assert SIZES[('trim_dac', 'XPB%d' % k)][2] == DAC_UNIT_NG * bits
    assert SIZES[('trim_dac', 'XP0')][2] == 2 * DAC_UNIT_NG
    c = order.index('B0')
    lower = order[:c] + ['B0/2', 'DUM']
    upper = lower[::-1]
    assert upper == ['DUM', 'B0/2'] + order[c + 1:]
    y = y0
    for name, units in (('dac1', lower), ('dac2', upper)):
        r = Row(name, y)
        r.order = ['VDD', 'VBP', 'G0', 'G1', 'G2', 'G3', 'OD']
        r.tm1 = {'OD': (ODSPINE_X - OD_W / 2, None), 'VDD': (None, 'riser')}
        tap(r, 'ntap1', 'VDD')
        x1 = r.x
        for k, u in enumerate(units):
            if k in (4, 7):          # ties placed symmetric in the row (LU.a)
                tap(r, 'ntap1', 'VDD')
            if u == 'DUM':
                mos(r, 'pmos', wu, lu, DAC_UNIT_NG, 'VDD', 'VDD', 'VDD', gap=0.8, dbus='bottom')
            elif u == 'B0/2':
                mos(r, 'pmos', wu / 2, lu, DAC_UNIT_NG // 2, 'OD', gnet['B0'], 'VDD', gap=0.8,
                    dbus='bottom', i=I('OD/unit', 0.5))
            else:
                mos(r, 'pmos', wu, lu, DAC_UNIT_NG, 'OD', gnet[u], 'VDD', gap=0.8, dbus='bottom',
                    i=I('OD/unit'), cuts=2)
        tap(r, 'ntap1', 'VDD')
        r.nwell = (x1 - 2.3, r.x)
        rows.append(r)
        y = r.top + r.height() + 1.5
    # one OD bar for both rows: at the top of the lower row's channel, into which the upper row's
    # drain stubs drop from its drain buses (at its bottom edge)
    low, up = rows
    low.stubs += [st for st in up.stubs if st[0] == 'OD']
    up.stubs = [st for st in up.stubs if st[0] != 'OD']
    del up.tm1['OD']
    return rows


def small_rows(y0):
    s = SIZES
    rp = Row('pmos', y0)
    rp.tap_every, rp.tap_y = 12.0, [1.0, 19.5, 38.0]
    tap(rp, 'ntap1', 'VDD', rp.tap_y)
    x1 = rp.x
    for k in range(4):
        w, l, ng, _ = s[('trim_dac', 'XI0P')]
        mos(rp, 'pmos', w, l, ng, 'DB%d' % k, 'D%d' % k, 'VDD')
        w, l, ng, _ = s[('trim_dac', 'XT0P')]
        mos(rp, 'pmos', w, l, ng, 'G%d' % k, 'DB%d' % k, 'VBP')
        w, l, ng, _ = s[('trim_dac', 'XU0')]
        mos(rp, 'pmos', w, l, ng, 'G%d' % k, 'D%d' % k, 'VDD')
    # the PMOS sources of the replica feed and its reference sit on VDDF, which XPF switches (EN)
    for blk, inst, d, g, src, i, taps in (('bias', 'XMPR', 'VBPI', 'VBPI', 'VDDF', I('VBPI'), 1),
                                          ('bias', 'XMPD', 'VBP', 'VBP', 'VDD', I('VBP'), 1),
                                          ('bias', 'XMP5', 'XR', 'VBPI', 'VDDF', I('XR'), 2),
                                          ('bias', 'XPF', 'VDDF', 'ENB', 'VDD', I('VDDF'), 2),  # far drain stub
                                          ('bias', 'XPI', 'IREF', 'ENI', 'VDD', 0.0, 1),
                                          ('bias', 'XPC', 'VDDC', 'ENB', 'VDD', I('VCAS'), 1),
                                          ('bias', 'XPD', 'VBP', 'ENI', 'VDD', 0.0, 1),
                                          ('bias', 'XIEP1', 'ENB', 'EN', 'VDD', 0.0, 1),
                                          ('bias', 'XIEP2', 'ENI', 'ENB', 'VDD', 0.0, 1)):
        w, l, ng, _ = s[(blk, inst)]
        mos(rp, 'pmos', w, l, ng, d, g, src, i=i, cuts=taps, far=(inst in ('XPF', 'XPC')))
    tap(rp, 'ntap1', 'VDD', rp.tap_y)
    rp.nwell = (x1 - 3.5, rp.x + 0.5)
    return rp


def nmos_row(y0):
    s = SIZES
    rn = Row('nmos', y0)
    tap(rn, 'ptap1', 'VSS')
    for k in range(4):
        w, l, ng, _ = s[('trim_dac', 'XI0N')]
        mos(rn, 'nmos', w, l, ng, 'DB%d' % k, 'D%d' % k, 'VSS')
        w, l, ng, _ = s[('trim_dac', 'XT0N')]
        mos(rn, 'nmos', w, l, ng, 'G%d' % k, 'D%d' % k, 'VBP')
    for inst, d, g in (('XMN0', 'NB', 'NB'), ('XMN1', 'VBPI', 'NB'), ('XMN2', 'VBP', 'NB'),
                       ('XMN3', 'VB1', 'NB'), ('XMN4', 'VCAS', 'NB')):
        if inst == 'XMN2':
            tap(rn, 'ptap1', 'VSS')       # LU.b: every N+ within 20 um of a tie (the row is 65 um long)
        w, l, ng, _ = s[('bias', inst)]
        mos(rn, 'nmos', w, l, ng, d, g, 'VSS', i=I(d))
    tap(rn, 'ptap1', 'VSS')
    # standby: IREF's series switch, the pull-downs and the EN buffer's NMOS
    w, l, ng, _ = s[('bias', 'XSI')]
    mos(rn, 'nmos', w, l, ng, 'IREF', 'ENI', 'NB', i=I('IREF'), far=True)
    for inst, d, g in (('XNB', 'NB', 'ENB'), ('XNC', 'VCAS', 'ENB'), ('XNV2', 'VBPI', 'ENB'),
                       ('XNV', 'VB1', 'ENB'), ('XIEN1', 'ENB', 'EN'), ('XIEN2', 'ENI', 'ENB')):
        w, l, ng, _ = s[('bias', inst)]
        mos(rn, 'nmos', w, l, ng, d, g, 'VSS')
    tap(rn, 'ptap1', 'VSS')
    return rn


OD_UP = []        # tops of OD's TopMetal1 joins outside the rows' bars (OD's spine reaches them)


def passive_rows(y0):
    """The output stage's feedback parts in one row just above the DAC, at the RF column: R_B, C_f,
    XMU (in its own NWell between stacked ties) and Rf. OD reaches R_B and C_f on TopMetal1 straight
    from its spine: R_B's bottom head (OD) rises on a via stack to a TopMetal1 stub into the spine,
    and C_f's top plate (OD, TopMetal1) joins the spine through a TopMetal1 bridge above R_B; no OD
    track runs in the row's channel. GM's track goes to its riser in the RF column, F stays in the
    row (between Rf and C_f's bottom plate FC)."""
    s = SIZES
    ra = Row('signal', y0)
    ra.track_p = 2.0      # wider track pitch: less coupling between GM and F
    # R_B: OD's head at the bottom, GM's at the top (a stub to the channel)
    w, l = s[('outstage', 'XRB')]
    cell = pcell('rppd', w='%gu' % w, l='%gu' % l, b=0)
    head_contacts('OD', cell, I('GM'))
    x0, yr = ra.x + 1.4, ra.y0 + 0.6
    place(cell, x0, yr)
    (hx1, hy1, hx2, hy2), (u1, v1, u2, v2) = shapes_of(cell, 'M1')[:2]
    yh = yr + (hy1 + hy2) / 2
    # the pads 0.5 um tall (M2.d-M4.d: 0.144 um2), grown away from the body
    dc_via('OD', I('GM'), x0 + (hx1 + hx2) / 2, yr + hy2 - 0.25, 'M1', 'TM1', hx2 - hx1, 0.5)
    box('TM1', ODSPINE_X, yh - OD_W / 2, x0 + (hx1 + hx2) / 2 + 0.82, yh + OD_W / 2)
    OD_UP.append(yh + OD_W / 2)
    dc_via('GM', I('GM'), x0 + (u1 + u2) / 2, yr + (v1 + v2) / 2, 'M1', 'M3', 0.5, 0.29)
    ra.stub('GM', x0 + (u1 + u2) / 2, yr + (v1 + v2) / 2, I('GM'))
    ra.x = x0 + w + 1.5
    ra.top = max(ra.top, yr + l + 0.6)
    # C_f: its top plate's TopMetal1 bridged left to the spine above R_B; FC from its bottom plate
    # at the top right corner, next to Rf
    wf = s[('outstage', 'XCf')][0]
    xf, yf = ra.x + 1.0, ra.y0 + 0.6
    place(pcell('cmim', w='%gu' % wf, l='%gu' % wf), xf, yf)
    ym = yr + l + 0.6 + 1.64 + 4.0        # the bridge low on the plate: the spine stays short
    box('TM1', ODSPINE_X, ym - 4.0, xf + 3.0, ym + 4.0)
    OD_UP.append(ym + 4.0)
    xb = xf + wf - 2.0
    box('M5', xb - 1.5, yf + wf + 0.6, xb + 1.5, yf + wf + 2.2)
    via(xb, yf + wf + 1.5, 'M3', 'M5', 2.0, 1.0)
    ra.stub('FC', xb, yf + wf + 1.5)
    ra.x = xf + wf + 2.0
    ra.top = max(ra.top, yf + wf + 2.4)
    x1 = ra.x
    tap(ra, 'ntap1', 'VDD', [1.0, 19.5, 38.0])
    w, l, ng, _ = s[('outstage', 'XMU')]
    mos(ra, 'pmos', w, l, ng, 'GM', 'VBPI', 'VDDF', i=I('GM'))
    tap(ra, 'ntap1', 'VDD', [1.0, 19.5, 38.0])
    ra.nwell = (x1 - 0.5, ra.x + 0.5)
    ra.x += 2.0
    rsil(ra, *s[('outstage', 'XRf')], 'FC', 'F')
    return ra


def decap_rows(y0):
    """The bias and DAC decaps (VBP, VCAS, VBPI, the bits' gates) in two rows."""
    s = SIZES
    rb = Row('decap1', y0)
    cmim(rb, s[('trim_dac', 'XCbp')][0], 'VBP', 'VDD')
    cmim(rb, s[('bias', 'XCCAS')][0], 'VCAS', 'VSS')
    rsil(rb, *s[('bias', 'XRC')], 'VDDC', 'VCAS', i=I('VCAS'))
    rsil(rb, *s[('bias', 'XRSH')], 'XR', 'VB1', kind='rppd', i=I('VB1'))
    return rb


def decap_rows2(y0):
    s = SIZES
    rc = Row('decap2', y0)
    cmim(rc, s[('bias', 'XCBPI')][0], 'VBPI', 'VDD')
    for k in range(4):
        cmim(rc, s[('trim_dac', 'XCg0')][0], 'G%d' % k, 'VDD')
    return rc


def build(name):
    global top
    top = ly.create_cell(name)
    if name == 'lna_in':
        ytop, xr, _ = rf_region(replica=False)
        RISERS.x0 = xr + 3.0
        draw_bands()
        RISERS.draw(['G', 'S', 'X', 'VCAS', 'VSS'])
        return
    # Bias and code nets rise right of the rows on Metal5; OD and the DAC's VDD run on TopMetal1;
    # the RF nets never leave the RF column (left).
    RISERS.order = ['VSS', 'VDD']
    ytop, xr, lanes = rf_region(replica=True)
    yCs, yCd = lanes['VSS'], lanes['OD']
    # C_c2 left of OD's spine, level with the DAC; C_c1 above it
    cc2_top, _ = cc2_draw(ODSPINE_X - OD_W / 2 + 0.05, yCd[0])
    cc1_draw(ODSPINE_X - OD_W / 2 - 3.5, cc2_top + 4.5)
    rows = []
    y = ytop + 1.0
    for make in (dac_rows, passive_rows, small_rows, nmos_row, decap_rows, decap_rows2):
        got = make(y)
        for r in (got if isinstance(got, list) else [got]):
            rows.append(r)
            y = r.top + r.height(PORTS) + 1.5
            if r.nwell:
                box('NWell', r.nwell[0], r.y0 - 0.6, r.nwell[1], r.top - 0.1)
    RISERS.x0 = max([xr] + [r.x for r in rows]) + 3.0
    for r in rows:
        r.channel(PORTS)
    # OD's spine (TopMetal1): M3's OD bar, both DAC rows' bars, the feedback row's bar, C_c2's plate
    od_ys = [r.tm1_y['OD'] for r in rows if 'OD' in r.tm1_y]
    y_od_top = max([y + OD_W / 2 for y in od_ys] + OD_UP)
    dc_box('OD', 'TM1', ODSPINE_X - OD_W / 2, (yCd[0] + yCd[1] - OD_W) / 2, ODSPINE_X + OD_W / 2, y_od_top,
           I('OD'), 'spine')
    note('OD', 'TopMetal1 spine (RF column): M3, the DAC rows, R_B and C_f, C_c2', 'TM1', OD_W, I('OD'))
    label('TM1', ODSPINE_X, yCd[0] + 1.0, 'OD')
    # the VSS Metal5 line between OD's spine and GM's riser, tied to VSS's TopMetal1 bar over M3
    box('M5', SHIELD_X - 0.31, (yCs[0] + yCs[1]) / 2 - 0.82, SHIELD_X + 0.31, y_od_top)
    via(SHIELD_X, (yCs[0] + yCs[1]) / 2, 'M5', 'TM1', 0.62, yCs[1] - yCs[0])
    # the supply decap under the RF rows; VSS's TopMetal1 leg from M3's source bar down to its
    # Metal5 bar (TopVia1 array there), VDD's TopMetal1 spine from the DAC rows' bars down onto the
    # decaps' top plates, right of the RF rows and the DAC
    x_dec = ODSPINE_X - OD_W / 2 + 0.05 - SIZES[('outstage', 'XCc2')][0]
    y_dec_bot, x_dec_r, vss = decap_row(-8.0, x_dec)
    dc_box('VSS', 'TM1', VSSLEG_X - 1.0, vss[1] - 2.5, VSSLEG_X + 1.0, yCs[1], I('VSS'), 'leg')
    note('VSS', 'TopMetal1 leg from M3 to the decaps', 'TM1', 2.0, I('VSS'))
    dc_via('VSS', I('VSS'), VSSLEG_X, vss[1] - 1.3, 'M5', 'TM1', 4.0, 2.4)
    note('VSS', 'TopVia1 array onto the decaps\' Metal5 bar', 'TV1', via_counts('M5', 'TM1', 4.0, 2.4)['TV1'], I('VSS'))
    vdd_ys = [r.tm1_y['VDD'] for r in rows if 'VDD' in r.tm1_y]
    x_vdd = max([lanes['xC1'], xr] + [r.x for r in rows if 'VDD' in r.tm1_y]) + 3.5
    assert x_dec + 58.0 < x_vdd < x_dec_r, 'VDD spine must land on a decap'
    dc_box('VDD', 'TM1', x_vdd - 1.0, y_dec_bot + 20.0, x_vdd + 1.0, max(vdd_ys) + TM1_SLOT / 2, I('VDD'), 'spine')
    note('VDD', 'TopMetal1 spine from the DAC rows to the decaps', 'TM1', 2.0, I('VDD'))
    draw_bands()
    RISERS.draw([p for p in PORTS if p not in ('VDD', 'VSS')])
    RFCOL.draw(PORTS)


def main():
    args = sys.argv[1:]
    name = 'core'
    if '--cell' in args:
        i = args.index('--cell')
        name = args[i + 1]
        del args[i:i + 2]
    out = args[0] if args else os.path.join(ROOT, 'build', 'gds', name + '.gds')
    densities = '--densities' in args
    if densities:
        args.remove('--densities')
    check_sizes()
    build(name)
    if densities:
        print('%-5s %-62s %-6s %-12s %s' % ('net', 'path', 'layer', 'width/cuts', 'mA'))
        for net, what, layer, amount, i in DC_LOG:
            a = ('%.2f um' % amount) if isinstance(amount, float) else str(amount)
            print('%-5s %-62s %-6s %-12s %.3f' % (net, what, layer, a, i))
    for msg in DEVICE_LIMITS:
        print('DEVICE LIMIT (not drawn by this script): ' + msg, file=sys.stderr)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print('wrote %s: cell %s, %.1f x %.1f um' % (out, name, b.width(), b.height()))


if __name__ == '__main__':
    main()
