"""Footprint of the Brivane macro outside the drawn core: each lumped inductor of the top level and
the ladder as the kit's inductor2 PCell, the ladder's cmim capacitors, the replica's source resistor,
the two RF pad blocks and the drawn core, each with its bounding box, and their sum.

Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/inductors.py
[--gds build/gds/inductors.gds] [--md doc/footprint.md] [--circuits circuits] [--core
build/gds/core.gds] [--pad build/gds/rfpad.gds] (`make footprint`, with its own TMPDIR). Reads
ladder.spice and brivane.spice for the values (a missing or garbled value fails), the core's GDS
(from `make layout`; the run fails without it) and the RF pad block's GDS where it exists (one
block a pin, two pins); writes each inductor as a cell of its own (named L1, L2, ...) into the GDS.

Inductors (values in nH from the netlists; their model is ind_q8, Q = 8, Rs = 1.88 ohm/nH, which
is also its DC resistance): for each, the geometry of least outer diameter over widths of 2 um (the
PCell's default and least) to 20 um in 1 um steps and 1 to 8 turns, at the PCell's default (least)
space of 2.1 um, whose inductance by the current-sheet expression (layout/spiral.py: Mohan,
Hershenson, Boyd and Lee, IEEE JSSC 1999, equation (2), octagon) is the netlist's value and whose
estimated DC resistance is at most the model's Rs: the drawn spiral then does not lose more at DC
than the model assumes. The skin effect (TopMetal2 is 3 um thick, the skin depth about 1.6 um at
3.1 GHz) and the substrate raise the loss at RF: Q = 8 stays the model's assumption until an EM run.

Keep-out ring: 30 um around the outer turn, the PCell's own IND and filler-exclusion octagon
(nofill on every metal, PWell:block), which it draws 30 um beyond the outer turn and through which
its leads reach their pins. The kit's layout rules (section 6.12) give no spacing for inductors:
only that an inductor lies inside IND and gets no filler there. The assumption is that two
neighbours may abut at their rings (60 um metal to metal); their coupling is not computed here.
The footprint of an inductor is its cell's bounding box, ring and pins included.
"""
import argparse
import math
import os
import sys

K = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path[0:0] = [K, K + '/pycell4klayout-api/source/python']
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)
from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import density  # noqa: E402  (the DC nets' currents, design review Y2)
import spiral  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTHS = range(2, 21)          # um: the PCell's default and least width (2 um) up to 20 um
TURNS = range(1, 9)
SPACE = 2.1                    # um: the PCell's default and least space
RING_UM = 30.0                 # the PCell's IND octagon beyond the outer turn (checked on each drawing)
RS_OHM_PER_NH = 1.88           # ind_q8's series (and DC) resistance
J_TM2 = 16.0                   # mA/um, TopMetal2 (process spec. 2.15); TopMetal1 from density.py
PAD_DEFAULT = (85.8, 78.1)     # um, one RF pad block, where build/gds/rfpad.gds is not there yet
# instance -> (name in the docs, the DC net it carries (density.py) or None when a capacitor blocks DC)
INDUCTORS = {'XL1': ('L1', None), 'XL2': ('L2', None), 'XLg': ('Lg', None), 'XLs': ('Ls', 'S'),
             'XLL': ('L_L', 'P'), 'XLx': ('L_x', None), 'XLf': ('Lf', None), 'XLo': ('Lo', None)}
CAPS = {'XC1': 'C1', 'XC2': 'C2', 'XCD': 'XCD (VB1 decap)'}

ly = pya.Layout()
ly.dbu = 0.001


def read(folder, name):
    with open(os.path.join(folder, name)) as f:
        return f.read()


def d_min(w, s, nr):
    """The PCell's least inner diameter (um), the kit's own function."""
    return float(inductor_minD(w, s, nr, 0.01))


def bbox_um(cell, layer=None):
    if layer is None:
        b = cell.dbbox()
    else:
        b = pya.Region(cell.begin_shapes_rec(ly.layer(*layer))).bbox().to_dtype(ly.dbu)
    if b.empty():
        raise RuntimeError('%s: nothing drawn on %s' % (cell.name, layer))
    return b


def draw_inductor(name, l_nh, net):
    r_max = RS_OHM_PER_NH * l_nh
    g = spiral.choose(l_nh, r_max, WIDTHS, TURNS, SPACE, d_min)
    cell = ly.create_cell('inductor2', 'SG13_dev', {'w': '%gu' % g['w'], 's': '%gu' % g['s'],
                                                     'd': '%gu' % g['d'], 'nr_r': g['nr']})
    tm2 = bbox_um(cell, (134, 0))
    ind = bbox_um(cell, (27, 0))
    box = bbox_um(cell)
    # the drawing must be the spiral the expression was given: outer diameter across the flats
    if abs(tm2.width() - g['d_out']) > 0.03:
        raise RuntimeError('%s: drawn outer diameter %.2f um, expected %.2f um (d clipped by the PCell?)'
                           % (name, tm2.width(), g['d_out']))
    ring = (ind.width() - tm2.width()) / 2
    if abs(ring - RING_UM) > 0.05:
        raise RuntimeError('%s: the PCell\'s IND ring is %.2f um, not %.0f um' % (name, ring, RING_UM))
    i_dc = density.current(net) if net else 0.0
    cap = min(J_TM2 * g['w'], density.capacity('TM1', g['w']) if g['nr'] > 1 else math.inf)
    if i_dc > cap:
        raise RuntimeError('%s: %.2f mA DC over the trace\'s %.2f mA' % (name, i_dc, cap))
    return cell, dict(g, value=l_nh, r_max=r_max, ring=ring, fx=box.width(), fy=box.height(),
                      i_dc=i_dc, i_cap=cap)


def gds_box(path, name):
    lay = pya.Layout()
    lay.read(path)
    tops = [c for c in lay.top_cells() if c.name == name] or list(lay.top_cells())
    if len(tops) != 1:
        raise RuntimeError('%s: no single top cell' % path)
    b = tops[0].dbbox()
    if b.empty():
        raise RuntimeError('%s: empty cell %s' % (path, tops[0].name))
    return b.width(), b.height()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--gds', default=os.path.join(ROOT, 'build', 'gds', 'inductors.gds'))
    ap.add_argument('--md', default='', help='also write the table as a generated Markdown file')
    ap.add_argument('--circuits', default=os.path.join(ROOT, 'circuits'), help='folder of ladder.spice and brivane.spice')
    ap.add_argument('--core', default=os.path.join(ROOT, 'build', 'gds', 'core.gds'))
    ap.add_argument('--pad', default=os.path.join(ROOT, 'build', 'gds', 'rfpad.gds'))
    args = ap.parse_args()

    ladder, top_level = read(args.circuits, 'ladder.spice'), read(args.circuits, 'brivane.spice')
    text = ladder + '\n' + top_level
    values = spiral.read_inductors(text)
    missing = [k for k in INDUCTORS if k not in values]
    if missing or len(values) != len(INDUCTORS):
        raise SystemExit('inductors.py: the netlists\' ind_q8 instances %s differ from %s'
                         % (sorted(values), sorted(INDUCTORS)))
    caps = spiral.read_cmim(ladder)
    if sorted(caps) != sorted(CAPS):
        raise SystemExit('inductors.py: the ladder\'s cmim instances %s differ from %s' % (sorted(caps), sorted(CAPS)))
    rsr = spiral.read_devices(top_level, 'rsil')
    if list(rsr) != ['XRSR']:
        raise SystemExit('inductors.py: expected one rsil XRSR in circuits/brivane.spice, found %s' % sorted(rsr))

    top = ly.create_cell('inductors')
    rows, notes = [], []
    x = 0.0
    for inst, (name, net) in INDUCTORS.items():
        cell, g = draw_inductor(name, values[inst], net)
        wrap = ly.create_cell(name)
        wrap.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, 0)))
        b = wrap.dbbox()
        top.insert(pya.DCellInstArray(wrap.cell_index(), pya.DTrans(x - b.left, -b.bottom)))
        x += b.width() + 10.0
        geo = 'inductor2 w %g s %g d %.1f nr %d; d_out %.2f' % (g['w'], g['s'], g['d'], g['nr'], g['d_out'])
        extra = 'L(eq. 2) %.4f nH (%+.2f %%); R_dc %.2f <= %.2f ohm' % (g['l_nh'], 100 * g['err'], g['r_dc'], g['r_max'])
        if g['i_dc']:
            extra += '; DC %.2f mA (trace %.0f mA)' % (g['i_dc'], g['i_cap'])
        rows.append((name, '%.4g nH' % g['value'], geo, g['fx'], g['fy'], extra))
    for inst, name in CAPS.items():
        w, l, m = caps[inst]
        cell = ly.create_cell('cmim', 'SG13_dev', {'w': '%gu' % w, 'l': '%gu' % l})
        b = bbox_um(cell)
        c_pf = m * (1.5e-3 * w * l + 0.04e-3 * 2 * (w + l))
        rows.append((name, '%.3g pF' % c_pf, 'cmim %g x %g um%s' % (w, l, ' x%d' % m if m > 1 else ''),
                     b.width(), b.height() * m, 'C from 1.5 fF/um2 + 0.04 fF/um (ladder.spice)'))
    p = rsr['XRSR']
    cell = ly.create_cell('rsil', 'SG13_dev', {'w': '%gu' % (p['w'] * 1e6), 'l': '%gu' % (p['l'] * 1e6), 'b': 0})
    b = bbox_um(cell)
    rows.append(('XRSR', 'rsil', 'rsil w %g l %g um' % (p['w'] * 1e6, p['l'] * 1e6), b.width(), b.height(),
                 'the replica\'s source resistor'))
    pad = os.path.relpath(args.pad, ROOT)
    if os.path.exists(args.pad):
        px, py = gds_box(args.pad, 'rfpad')
        src = pad
    else:
        px, py = PAD_DEFAULT
        src = '%s not there: %.1f x %.1f um taken' % ((pad,) + PAD_DEFAULT)
        notes.append('RF pad blocks: %s does not exist yet; each taken as %.1f x %.1f um.' % ((pad,) + PAD_DEFAULT))
    for pin in ('RFIN', 'RFOUT'):
        rows.append(('pad block %s' % pin, '-', 'RF pad block (rfpad)', px, py, src))
    if not os.path.exists(args.core):
        raise SystemExit('inductors.py: %s missing: run make layout first' % args.core)
    cx, cy = gds_box(args.core, 'core')
    rows.append(('core', '-', 'drawn core (make layout)', cx, cy, os.path.relpath(args.core, ROOT)))

    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    ly.write(args.gds)
    total = sum(r[3] * r[4] for r in rows)
    ind_total = sum(r[3] * r[4] for r in rows[:len(INDUCTORS)])
    lines = ['| part | value | geometry | footprint (um x um) | area (um2) | notes |', '|---|---|---|---|---|---|']
    for name, value, geo, fx, fy, extra in rows:
        lines.append('| %s | %s | %s | %.1f x %.1f | %.0f | %s |' % (name, value, geo, fx, fy, fx * fy, extra))
    lines.append('| sum | | | | %.0f | inductors %.0f (%.0f %%) |' % (total, ind_total, 100 * ind_total / total))
    notes.insert(0, 'Inductor footprints include a keep-out ring of %.0f um around the outer turn (the PCell\'s '
                 'IND and filler-exclusion octagon); capacitors, resistor, pads and core are their bounding boxes. '
                 'The sum is of the parts\' areas: no floorplan, routing or spacing between blocks.' % RING_UM)
    for line in lines:
        print(line)
    for n in notes:
        print('note: ' + n)
    print('total_area_um2 = %.0f' % total)
    print('wrote %s' % args.gds)
    if args.md:
        with open(args.md, 'w') as f:
            f.write('# Macro footprint (generated)\n\nGenerated by `make footprint` (layout/inductors.py with KLayout\'s '
                    'Python and the kit\'s PCells) from circuits/ladder.spice, circuits/brivane.spice, '
                    'build/gds/core.gds and the RF pad block; do not edit by hand. Method and assumptions: '
                    'the docstrings of layout/inductors.py and layout/spiral.py.\n\n')
            f.write('\n'.join(lines) + '\n\n' + '\n'.join('- ' + n for n in notes) + '\n')
        print('wrote %s' % args.md)


if __name__ == '__main__':
    main()
