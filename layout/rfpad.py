"""RF pad block `rfpad`: the kit's bond pad and its 2 kV ESD diode pair, drawn from the kit's PCells.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/rfpad.py [OUT.gds]
(`make layout-rfpad` writes build/gds/rfpad.gds, top cell `rfpad`, with a temporary folder of its own).
It prints each ESD and DC path with its width and its cuts per level.

Plan (x to the right, y upwards, um; circuits/rfpad.spice says why one port PAD):
  * the pad on the left: the kit's `bondpad` PCell, octagon, PAD_D across, TopMetal2 alone (no ring of
    lower metals: the least capacitance to the substrate), centred on the origin;
  * the diode pair right of the pad, one above the other, each as the kit's `esd` PCell draws it (R0),
    their PAD terminals (Metal2 strips, 3.6 um x 21.56 um, on the cells' left side) facing the pad:
    diodevss_2kv below, diodevdd_2kv above, GAP apart; their active areas 11.2 um from the pad's
    passivation opening (the kit's recommended Pad.d1R);
  * PAD: a TopMetal2 plate from the pad over both PAD strips, a via stack (TopMetal2 down to Metal2)
    over the whole of each strip;
  * VSS on Metal3, VDD on Metal4: each a plate over its diode's rail terminal (the Metal2 strip on the
    cell's right side, 3.6 um x 29.6 um, Via2 and Via3 under its whole area) that leaves to the block's
    right edge as a strap as wide as the strip is long (29.6 um); the two guard rings (diodevss's outer
    NWell ring on VDD, diodevdd's outer substrate tap ring on VSS, Metal1, 1.35 um wide) are tied to
    Metal2 along their whole inner strip in the gap between the cells and rise to their rails there;
  * the core side's end of PAD: a TopMetal2 strap to the right edge, between the two rails;
  * ports labelled on their metal in the top cell: PAD on the pad and at the core side's end (one net),
    VDD and VSS at the right edge.

ESD and DC paths, as drawn (the printout of a run): each diode's PAD strip (3.6 um, the terminal's
width) under a stack of its own size, 315 cuts on each of Via2 to Via4, 75 TopVia1, 11 TopVia2 (the
kit's cell has 72 Via1 cuts on its PAD fingers); the PAD plate leaves the pad 24.9 um wide and is
62.6 um tall over the strips; each rail terminal (3.6 um x 29.6 um) under 434 Via2 (and 434 Via3 for
VDD), its strap 29.6 um wide; each guard ring's strip on 69 Via1 cuts, its link to the rail 4.3 um
wide on 30 to 33 cuts a level (the rings carry the NWell-substrate diode's current, not the pad's).
In operation the diodes carry leakage only; the core side's strap carries the RF signal alone.
"""
import os
import sys

K = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[0:0] = [K, K + '/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

L = {'M1': (8, 0), 'M2': (10, 0), 'M3': (30, 0), 'M4': (50, 0), 'M5': (67, 0), 'TM1': (126, 0),
     'TM2': (134, 0), 'V1': (19, 0), 'V2': (29, 0), 'V3': (49, 0), 'V4': (66, 0), 'TV1': (125, 0),
     'TV2': (133, 0)}
TXT = {'M3': (30, 25), 'M4': (50, 25), 'TM2': (134, 25)}
PIN = {'M1': (8, 2), 'M2': (10, 2)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1', 'TM2']
VIAS = ['V1', 'V2', 'V3', 'V4', 'TV1', 'TV2']
# cut layer between METALS[k] and METALS[k+1]: size, space, space in arrays over 3 x 3 cuts, and the
# enclosure kept on every side (the kit's V1/Vn, TV1 and TV2 rules, at least 0.05 um)
CUTS = {'V1': (0.19, 0.22, 0.29, 0.05), 'V2': (0.19, 0.22, 0.29, 0.05), 'V3': (0.19, 0.22, 0.29, 0.05),
        'V4': (0.19, 0.22, 0.29, 0.05), 'TV1': (0.42, 0.42, 0.42, 0.42), 'TV2': (0.9, 1.06, 1.06, 0.5)}

PAD_D = 60.0        # pad across: 55.8 um passivation opening (the kit's default is 80 um)
GAP = 4.0           # between the two diode cells, whose outer rings are VSS (below) and VDD (above)
PAD_TO_ESD = 6.7    # pad metal to the diodes' PAD strips: their active areas 11.26 um from the opening
CORE_W = 5.0        # the core side's PAD strap (TopMetal2): signal only, no ESD current
RAIL_X = 6.0        # the rails' straps reach this far right of the diodes' rail strips
CELL_W, CELL_H = 9.72, 37.05    # both diode cells' outline (Recog.esd), from the kit's esd_code.py

ly = pya.Layout()
ly.dbu = 0.001
top = None
PATHS = []          # (net, what, layer, width um, {cut layer: count}) for the printout


def g(v):
    """Snap to the kit's 5 nm grid."""
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = g(x1), g(y1), g(x2), g(y2)
    top.shapes(ly.layer(*L[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def poly(layer, points):
    top.shapes(ly.layer(*L[layer])).insert(pya.DPolygon([pya.DPoint(g(x), g(y)) for x, y in points]))


def label(layer, x, y, text):
    top.shapes(ly.layer(*TXT[layer])).insert(pya.DText(text, g(x), g(y)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(g(x), g(y))))


def pin_boxes(cell, layer):
    """The PCell's pin rectangles on Metal1 or Metal2, in its own coordinates, left to right."""
    return sorted((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                  for b in (s.dbbox() for s in cell.shapes(ly.layer(*PIN[layer])).each()))


def octagon_right_side(pad):
    """The y span of the pad's straight right side (TopMetal2), from the PCell's polygon."""
    b = pad.dbbox_per_layer(ly.layer(*L['TM2']))
    ys = sorted(round(p.y, 3) for s in pad.shapes(ly.layer(*L['TM2'])).each()
                for p in s.dpolygon.each_point_hull() if abs(p.x - b.right) < 1e-6)
    if len(ys) != 2:
        sys.exit('layout/rfpad.py: the pad is not an octagon with a straight right side')
    return ys[0], ys[1]


def cut_array(v, x1, y1, x2, y2):
    """Cuts of layer v filling the rectangle inside its enclosure; returns the number drawn."""
    s, sp, sp_big, e = CUTS[v]
    w, h = x2 - x1 - 2 * e, y2 - y1 - 2 * e
    n = [max(1, int((d + sp + 1e-9) // (s + sp))) for d in (w, h)]
    if n[0] > 3 and n[1] > 3 and sp_big > sp:     # Vn.b1: arrays over 3 x 3 keep 0.29 um between cuts
        sp = sp_big
        n = [max(1, int((d + sp + 1e-9) // (s + sp))) for d in (w, h)]
    ax, ay = n[0] * s + (n[0] - 1) * sp, n[1] * s + (n[1] - 1) * sp
    bx, by = g((x1 + x2 - ax) / 2), g((y1 + y2 - ay) / 2)
    for a in range(n[0]):
        for b in range(n[1]):
            cx, cy = bx + a * (s + sp), by + b * (s + sp)
            box(v, cx, cy, cx + s, cy + s)
    return n[0] * n[1]


def stack(lo, hi, x1, y1, x2, y2):
    """Metal on every level from lo to hi over the rectangle, cuts between each pair; {cut: count}."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for k in range(i0, i1 + 1):
        box(METALS[k], x1, y1, x2, y2)
    return {VIAS[k]: cut_array(VIAS[k], x1, y1, x2, y2) for k in range(i0, i1)}


def build():
    global top
    top = ly.create_cell('rfpad')
    r = PAD_D / 2
    pad = ly.create_cell('bondpad', 'SG13_dev', {'shape': 'octagon', 'diameter': '%gu' % PAD_D,
                                                 'topMetal': 'TM2', 'stack': 'nil', 'fill': 'nil',
                                                 'padType': 'bondpad'})
    dvdd = ly.create_cell('esd', 'SG13_dev', {'model': 'diodevdd_2kv'})
    dvss = ly.create_cell('esd', 'SG13_dev', {'model': 'diodevss_2kv'})
    place(pad, 0, 0)

    # the cells' terminals (own coordinates): PAD strip left, rail strip right (Metal2), guard ring (Metal1)
    pv_pad, pv_vdd = pin_boxes(dvdd, 'M2')
    ps_pad, ps_vss = pin_boxes(dvss, 'M2')
    (ring_vss,) = pin_boxes(dvdd, 'M1')        # diodevdd's outer ring: substrate tap, VSS (bottom strip)
    (ring_vdd,) = pin_boxes(dvss, 'M1')        # diodevss's outer ring: NWell guard ring, VDD (top strip)
    x0 = r + PAD_TO_ESD - min(pv_pad[0], ps_pad[0])
    yb = -(2 * CELL_H + GAP) / 2               # diodevss below, diodevdd above, centred on the pad
    yt = yb + CELL_H + GAP
    place(dvss, x0, yb)
    place(dvdd, x0, yt)

    def at(b, y0):
        return (x0 + b[0], y0 + b[1], x0 + b[2], y0 + b[3])

    s_pad, v_pad = at(ps_pad, yb), at(pv_pad, yt)
    s_rail, v_rail = at(ps_vss, yb), at(pv_vdd, yt)
    ring_s, ring_v = at(ring_vdd, yb), at(ring_vss, yt)   # both strips face the gap between the cells

    # PAD. The plate leaves the pad along the octagon's straight right side (the kit's Pad.fR wants
    # 7 um of metal beyond the pad where it exits) and rises to full height 3 um out, 2.1 um clear of
    # the octagon's diagonals (TM2.b: 2 um; edges at 0, 45 and 90 degrees only)
    xr_pad = max(s_pad[2], v_pad[2])
    e_lo, e_hi = octagon_right_side(pad)
    y0, y1 = s_pad[1], v_pad[3]
    poly('TM2', [(r, e_lo), (r + 3.0, e_lo), (r + 3.0, y0), (xr_pad, y0), (xr_pad, y1), (r + 3.0, y1),
                 (r + 3.0, e_hi), (r, e_hi)])
    PATHS.append(('PAD', 'plate leaving the pad (its straight side)', 'TM2', e_hi - e_lo, {}))
    for name, p in (('diodevss', s_pad), ('diodevdd', v_pad)):
        PATHS.append(('PAD', 'stack onto %s\'s PAD strip (%.2f um long)' % (name, p[3] - p[1]), 'M2-TM2',
                      p[2] - p[0], stack('M2', 'TM2', *p)))

    x_edge = max(s_rail[2], v_rail[2]) + RAIL_X
    # VSS (Metal3): plate over diodevss's rail strip, strap to the right edge as wide as the strip is long
    PATHS.append(('VSS', 'plate on diodevss\'s rail strip', 'M2-M3', s_rail[2] - s_rail[0],
                  stack('M2', 'M3', *s_rail)))
    box('M3', s_rail[0], s_rail[1], x_edge, s_rail[3])
    PATHS.append(('VSS', 'strap to the right edge', 'M3', s_rail[3] - s_rail[1], {}))
    # VDD (Metal4): the same on diodevdd's rail strip
    PATHS.append(('VDD', 'plate on diodevdd\'s rail strip', 'M2-M4', v_rail[2] - v_rail[0],
                  stack('M2', 'M4', *v_rail)))
    box('M4', v_rail[0], v_rail[1], x_edge, v_rail[3])
    PATHS.append(('VDD', 'strap to the right edge', 'M4', v_rail[3] - v_rail[1], {}))

    # Guard rings: each ring's inner strip tied to Metal2 along its whole length; diodevdd's VSS ring
    # then drops on Metal3 (right half) to VSS's strap, diodevss's VDD ring rises on Metal4 (left half)
    # to VDD's strap; the two never share a level in the gap.
    xm = x0 + CELL_W / 2
    rv = (x0 + 0.1, ring_v[1] + 0.1, x0 + CELL_W - 0.1, ring_v[3] - 0.1)
    PATHS.append(('VSS', 'diodevdd\'s ring strip to Metal2', 'M1-M2', rv[2] - rv[0], stack('M1', 'M2', *rv)))
    x1v = (xm + 0.3, x0 + CELL_W - 0.1)
    PATHS.append(('VSS', 'ring drop to VSS\'s strap', 'M2-M3', x1v[1] - x1v[0],
                  stack('M2', 'M3', x1v[0], rv[1], x1v[1], rv[3])))
    box('M3', x1v[0], s_rail[3] - 1.0, x1v[1], rv[3])
    rs = (x0 + 0.1, ring_s[1] + 0.1, x0 + CELL_W - 0.1, ring_s[3] - 0.1)
    PATHS.append(('VDD', 'diodevss\'s ring strip to Metal2', 'M1-M2', rs[2] - rs[0], stack('M1', 'M2', *rs)))
    x2v = (x0 + 0.3, xm - 0.3)
    PATHS.append(('VDD', 'ring rise to VDD\'s strap', 'M2-M4', x2v[1] - x2v[0],
                  stack('M2', 'M4', x2v[0], rs[1], x2v[1], rs[3])))
    box('M4', x2v[0], rs[1], x2v[1], v_rail[1] + 1.0)
    box('M4', x2v[0], v_rail[1] - 1.0, v_rail[2], v_rail[1] + 1.0)

    # the core side's end of PAD: a TopMetal2 strap from the plate to the right edge, between the rails
    yc = (yb + CELL_H + yt) / 2
    box('TM2', xr_pad, yc - CORE_W / 2, x_edge, yc + CORE_W / 2)
    PATHS.append(('PAD', 'core side\'s strap (signal only)', 'TM2', CORE_W, {}))

    label('TM2', 0, 0, 'PAD')
    label('TM2', x_edge - 1.0, yc, 'PAD')
    label('M4', x_edge - 1.0, (v_rail[1] + v_rail[3]) / 2, 'VDD')
    label('M3', x_edge - 1.0, (s_rail[1] + s_rail[3]) / 2, 'VSS')


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build', 'gds', 'rfpad.gds')
    build()
    for net, what, layer, width, cuts in PATHS:
        print('%-4s %-50s %-7s %6.2f um  %s' % (net, what, layer, width,
                                                 ' '.join('%s %d' % kv for kv in cuts.items())))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print('wrote %s: cell rfpad, %.2f x %.2f um' % (out, b.width(), b.height()))


if __name__ == '__main__':
    main()
