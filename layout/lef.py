"""The LEF abstract of a drawn cell (MACRO CELL, CLASS BLOCK) from its GDS and its schematic's ports.

SIZE is the top cell's bounding box, with ORIGIN set so that the box's lower left corner is the
placement point (the GDS and the LEF keep one coordinate system, as Magic's `lef write` does).
Each port of the schematic's `.subckt CELL` line is a PIN: the piece of metal (one merged polygon,
in rectangles) that carries the port's label in the top cell, on the layer of that label. A port
labelled on two pieces gets a PORT for each. Every other piece of metal, on Metal1 to TopMetal2, is
OBS. The labels are texts on a metal's drawing (0), pin (2) or text (25) datatype.

DIRECTION and USE come from an optional pins file (`layout/CELL.pins`: one `PORT DIRECTION USE` a
line, `#` comments); a port it does not name is INOUT, with USE POWER for VDD* and VCC*, GROUND for
VSS* and GND*, SIGNAL otherwise. It stops with an error (exit 1) when the GDS, the top cell, the
schematic or its subcircuit is missing, when a port has no label on metal, when a label stands on
no metal of its layer, when a metal label names no port, or when the pins file names no port or
a direction or use that LEF does not have.

Usage: python3 layout/lef.py CELL GDS SCHEMATIC OUT.lef [PINS]
(`make lef` runs it with KLayout's Python: build/lef/CELL.lef from build/gds/CELL.gds and
circuits/CELL.spice.)
"""
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicetext  # noqa: E402

# IHP SG13G2 GDS layer numbers and the LEF names of the kit's technology LEF, bottom to top.
METALS = [('Metal1', 8), ('Metal2', 10), ('Metal3', 30), ('Metal4', 50), ('Metal5', 67),
          ('TopMetal1', 126), ('TopMetal2', 134)]
DRAWN = (0, 2, 22)      # drawing, pin and filler shapes are metal
SLIT = 24               # slits are holes in the metal
LABELS = (0, 2, 25)     # a text on these datatypes of a metal is a port label
DIRECTIONS = ('INPUT', 'OUTPUT', 'INOUT')
USES = ('SIGNAL', 'ANALOG', 'POWER', 'GROUND', 'CLOCK')


class LefError(RuntimeError):
    pass


def schematic_ports(path, cell):
    """The ports of `.subckt CELL` in a SPICE file, in order ('+' continuations joined)."""
    lines = spicetext.logical_lines(path, LefError)
    for line in lines:
        words = line.split('$')[0].split()
        if len(words) >= 2 and words[0].lower() == '.subckt' and words[1] == cell:
            ports = [w for w in words[2:] if '=' not in w and w.lower() != 'params:']
            if not ports:
                raise LefError(f'.subckt {cell} in {path} has no ports')
            return ports
    raise LefError(f'{path} holds no .subckt {cell}')


def default_pin(name):
    upper = name.upper()
    if upper.startswith(('VDD', 'VCC')):
        return ('INOUT', 'POWER')
    if upper.startswith(('VSS', 'GND')):
        return ('INOUT', 'GROUND')
    return ('INOUT', 'SIGNAL')


def read_pins(path, ports):
    """{port: (DIRECTION, USE)} for every port: the pins file's lines, defaults for the rest."""
    table = {p: default_pin(p) for p in ports}
    if not path:
        return table
    if not os.path.isfile(path):
        raise LefError(f'{path} is missing')
    seen = set()
    for number, raw in enumerate(open(path), 1):
        words = raw.split('#')[0].split()
        if not words:
            continue
        if len(words) != 3:
            raise LefError(f'{path}:{number}: expected PORT DIRECTION USE, read {raw.strip()!r}')
        name, direction, use = words[0], words[1].upper(), words[2].upper()
        if name not in table:
            raise LefError(f'{path}:{number}: {name} is no port of the schematic ({" ".join(ports)})')
        if name in seen:
            raise LefError(f'{path}:{number}: {name} is given twice')
        if direction not in DIRECTIONS:
            raise LefError(f'{path}:{number}: direction {words[1]} is not one of {", ".join(DIRECTIONS)}')
        if use not in USES:
            raise LefError(f'{path}:{number}: use {words[2]} is not one of {", ".join(USES)}')
        seen.add(name)
        table[name] = (direction, use)
    return table


def metal_regions(layout, top):
    """{LEF layer name: merged Region of the cell's metal on it, flattened, slits cut out}."""
    regions = {}
    for name, number in METALS:
        region = db.Region()
        for datatype in DRAWN:
            index = layout.find_layer(number, datatype)
            if index is not None:
                region.insert(top.begin_shapes_rec(index))
        index = layout.find_layer(number, SLIT)
        if index is not None:
            region -= db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def top_labels(layout, top):
    """[(text, LEF layer name, Point in database units)] of the labels on metal in the top cell only."""
    labels = []
    for name, number in METALS:
        for datatype in LABELS:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                labels.append((text.string, name, text.trans.disp.to_p()))
    return labels


def build(cell, gds, schematic, pins_path=None):
    """The macro's parts: {'cell', 'bbox' (DBox), 'dbu', 'pins': [(name, dir, use, [(layer, [Polygon])])],
    'obs': {layer: Region}}."""
    if not os.path.isfile(gds):
        raise LefError(f'{gds} is missing')
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(cell):
        raise LefError(f'{gds} has no cell {cell}')
    top = layout.cell(cell)
    ports = schematic_ports(schematic, cell)
    table = read_pins(pins_path, ports)
    metal = metal_regions(layout, top)
    pinned = {name: db.Region() for name, _ in METALS}
    found = {p: [] for p in ports}
    for text, layer, point in top_labels(layout, top):
        if text not in found:
            raise LefError(f'the label {text} on {layer} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) '
                           f'is no port of .subckt {cell} ({" ".join(ports)})')
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        piece = metal[layer].interacting(probe)
        if piece.is_empty():
            raise LefError(f'the label {text} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) stands on '
                           f'no {layer}')
        polygons = sorted(piece.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        if any(layer == l and polygons == p for l, p in found[text]):
            continue      # a second label on the same piece
        found[text].append((layer, polygons))
        pinned[layer] += piece
    missing = [p for p in ports if not found[p]]
    if missing:
        raise LefError(f'no label on metal in the top cell {cell} for the port(s) {" ".join(missing)}')
    obs = {name: metal[name] - pinned[name] for name, _ in METALS}
    pins = [(p, table[p][0], table[p][1], found[p]) for p in ports]
    return {'cell': cell, 'bbox': top.dbbox(), 'dbu': layout.dbu, 'pins': pins, 'obs': obs}


def shapes_text(polygons, dbu, digits, indent):
    """LEF RECT lines (POLYGON where a piece is not Manhattan) for a list of polygons."""
    def um(v):
        return f'{v * dbu:.{digits}f}'
    lines = []
    for polygon in polygons:
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if part.is_box() or db.Polygon(part).area() == box.area():
                lines.append(f'{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;')
            else:
                points = ' '.join(f'{um(p.x)} {um(p.y)}' for p in part.each_point())
                lines.append(f'{indent}POLYGON {points} ;')
    return lines


def lef_text(macro, note=''):
    dbu, box, cell = macro['dbu'], macro['bbox'], macro['cell']
    digits = max(3, len(f'{dbu:.10f}'.rstrip('0').split('.')[1]))

    def um(v):
        return f'{v:.{digits}f}'
    out = []
    if note:
        out += [f'# {line}' for line in note.splitlines()]
    out += ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
            f'MACRO {cell}', '  CLASS BLOCK ;', f'  FOREIGN {cell} ;',
            f'  ORIGIN {um(-box.left)} {um(-box.bottom)} ;',
            f'  SIZE {um(box.width())} BY {um(box.height())} ;', '  SYMMETRY X Y ;']
    for name, direction, use, pieces in macro['pins']:
        out += [f'  PIN {name}', f'    DIRECTION {direction} ;', f'    USE {use} ;']
        for layer, polygons in pieces:
            out += ['    PORT', f'      LAYER {layer} ;']
            out += shapes_text(polygons, dbu, digits, '        ')
            out += ['    END']
        out += [f'  END {name}']
    out += ['  OBS']
    for name, _ in METALS:
        region = macro['obs'][name]
        if region.is_empty():
            continue
        out += [f'    LAYER {name} ;']
        out += shapes_text(sorted(region.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)), dbu, digits,
                           '      ')
    out += ['  END', f'END {cell}', '', 'END LIBRARY', '']
    return '\n'.join(out)


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.split('Usage: ')[1].splitlines()[0], file=sys.stderr)
        return 2
    cell, gds, schematic, out = argv[:4]
    pins_path = argv[4] if len(argv) == 5 and argv[4] else None
    try:
        macro = build(cell, gds, schematic, pins_path)
    except LefError as error:
        print(f'lef.py: {error}', file=sys.stderr)
        return 1
    note = (f'{out}: written by layout/lef.py from {gds} (top cell {cell}), the ports of {schematic}'
            + (f' and {pins_path}' if pins_path else '') + '; build output, not committed.')
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + '.tmp', 'w') as f:
        f.write(lef_text(macro, note))
    os.replace(out + '.tmp', out)
    box = macro['bbox']
    print(f'wrote {out}: MACRO {cell}, {box.width():.2f} x {box.height():.2f} um, '
          f'{len(macro["pins"])} pins ({sum(len(p[3]) for p in macro["pins"])} ports)')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
