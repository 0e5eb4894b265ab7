"""The kit's wide-line spacing rules on a drawn cell: M1.e, M1.f and Mn.e, Mn.f (n = 2 to 5).

A line wider than W (the rule's width) needs the space S to every other metal edge that runs beside
it over more than R (the parallel run), on the same metal:

    rule   W (um)   R (um)   S (um)        rule   W (um)   R (um)   S (um)
    M1.e    0.30     1.0     0.22          Mn.e    0.39     1.0     0.24
    M1.f   10.0     10.0     0.60          Mn.f   10.0     10.0     0.60

(SG13G2 layout rules 5.16 and 5.17, as the kit's KLayout deck lists them in
libs.tech/klayout/tech/drc/docs/main_rules.md and reads them from sg13g2_tech_mod.json; the test
compares this table with that file.) The wide part of a metal is the metal opened by W/2 (shrunk by
W/2, then grown back), which keeps what is wider than W; a line exactly W wide is not wider. A place
is an edge pair from the metal to its wide part closer than S whose projection on each other is
longer than R, no edge shielded by another. The kit's deck checks these rules as a separation
between the metal and its wide part with KLayout's default shielding, which reports no pair where
the wide line's own edge in the metal lies on the edge it would be measured from (two Metal3 bars
0.835 um wide, 0.23 um apart and 2.255 um side by side give it none, and this check one), so
signoff's drc, which runs that deck, does not show them. Each place is the centre of its edge
pair's box; the two orders of one pair are one place.

The drawing datatype (0) of Metal1 to Metal5 is read, through the whole hierarchy of the one top
cell (the kit's PCells too). It stops with an error (exit 2) when a GDS is missing or unreadable,
when it has no top cell or more than one, or when it has no shape on Metal1 to Metal5.

Usage: python3 layout/widespace.py GDS [GDS ...]   (`make widespace`: the drawn core and RF pad block)
Prints each rule's count and its first places, and exits 1 when any rule has a place.
"""
import os
import sys

import klayout.db as db

# (rule, GDS layer, width W, parallel run R, space S), um
RULES = [('M1.e', 8, 0.30, 1.0, 0.22), ('M1.f', 8, 10.0, 10.0, 0.60)]
for _n, _layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [('M%d.e' % _n, _layer, 0.39, 1.0, 0.24), ('M%d.f' % _n, _layer, 10.0, 10.0, 0.60)]
SHOWN = 3       # places printed for each rule


class WideSpaceError(RuntimeError):
    pass


def read(path):
    """The layout and its one top cell."""
    if not os.path.isfile(path):
        raise WideSpaceError('%s: no such file' % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise WideSpaceError('%s: not a readable layout (%s)' % (path, str(e).splitlines()[0]))
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise WideSpaceError('%s: %d top cells (%s), need one' % (path, len(tops), ', '.join(c.name for c in tops)))
    return ly, tops[0]


def places(path):
    """{rule: sorted [(x, y) um]} for every rule of RULES on the GDS at path."""
    ly, top = read(path)
    metal = {}
    for _, layer, _, _, _ in RULES:
        if layer not in metal:
            i = ly.find_layer(layer, 0)
            metal[layer] = db.Region() if i is None else db.Region(top.begin_shapes_rec(i)).merged()
    if all(r.is_empty() for r in metal.values()):
        raise WideSpaceError('%s: no shape on Metal1 to Metal5 (datatype 0) in top cell %s' % (path, top.name))
    dbu = ly.dbu
    out = {}
    for rule, layer, w, run, s in RULES:
        m = metal[layer]
        half = int(round(w / 2 / dbu))
        wide = m.sized(-half).sized(half)
        pairs = m.separation_check(wide, int(round(s / dbu)), False, db.Region.Projection, None,
                                   int(round(run / dbu)) + 1, None, False)
        pts = set()
        for p in pairs.each():
            c = p.bbox().center()
            pts.add((round(c.x * dbu, 3), round(c.y * dbu, 3)))
        out[rule] = sorted(pts)
    return out


def main(argv):
    if not argv:
        print(__doc__.split('Usage:')[1].strip(), file=sys.stderr)
        return 2
    bad = 0
    for path in argv:
        try:
            found = places(path)
        except WideSpaceError as e:
            print('widespace: %s' % e, file=sys.stderr)
            return 2
        for rule, _, w, run, s in RULES:
            pts = found[rule]
            line = '%s %s: %d' % (path, rule, len(pts))
            if pts:
                bad += len(pts)
                more = ' and %d more' % (len(pts) - SHOWN) if len(pts) > SHOWN else ''
                line += ' places under %g um beside a line wider than %g um over more than %g um, at %s%s' % (
                    s, w, run, ', '.join('(%g, %g)' % p for p in pts[:SHOWN]), more)
            print(line)
    print('widespace: %d places on %d layout(s)' % (bad, len(argv)))
    return 1 if bad else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
