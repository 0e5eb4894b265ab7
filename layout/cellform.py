"""The drawn core's extracted netlist in the kit's cell form.

Magic writes every finger of a drawn rfnmos cell as its own instance (w of one finger, ng=1,
rfmode=1, pre_layout=0). The kit's RF model is per instance and per ng (gate resistance RGO per
instance, the ng-dependent terms of sg13g2_moslv_parm.lib), so that split form carries about 37 %
more gate capacitance on M1 than its drawn cells. This script writes the netlist that the rows sign
off on (`extracted =` in the configurations): Magic's, with the fingers of each drawn RF cell merged
back into one instance of that cell as the circuits give it (w, ng, rfmode=1, pre_layout=0, and `m`
for the number of cells), its drain and source as in the schematic, its junction areas and
perimeters kept per cell (the fingers' ad, as, pd, ps summed on the schematic's drain and source
side, then divided by the cell count, since `m` multiplies them). Every capacitor and every other
device (plain MOS, dummies, resistors, cmim) is copied unchanged.

A group of fingers is one schematic RF device: the same gate and bulk, the same pair of drain and
source nets, the same finger width and length. It stops with an error (exit 1) when a group does not
divide into whole cells, when its cell count is not the schematic's, when no RF device of the
circuits has that finger size (an unknown cell size), when a group's nets are not those of an RF
device of that size, or when a file is missing or a device line cannot be read.

Usage: python3 layout/cellform.py [MAGIC.spice [SCHEMATIC.spice [OUT.spice]]]
defaults: build/extracted/magic/core.spice circuits/core.spice build/extracted/core_cells.spice
(`make extract` runs it after `make layout` and `signoff extract -D cellform= --to build/extracted/magic`).
"""
import os
import re
import sys
from collections import OrderedDict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicetext  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MOS = ('sg13_lv_nmos', 'sg13_lv_pmos')


class CellFormError(RuntimeError):
    pass


def number(text):
    """A SPICE number as a float (spicetext.number); garbled text raises CellFormError."""
    return spicetext.number(text, CellFormError)


def logical_lines(path):
    """The file's lines with '+' continuations joined (spicetext.logical_lines); a missing file raises."""
    return spicetext.logical_lines(path, CellFormError)


def split_device(line):
    """(name, nets, model, params) of an X line; params keep their text values."""
    body = line.split('$')[0].split()
    params = OrderedDict()
    words = []
    for w in body:
        if '=' in w:
            k, v = w.split('=', 1)
            params[k.lower()] = v
        else:
            words.append(w)
    if len(words) < 2:
        raise CellFormError(f'cannot read device line: {line!r}')
    return words[0], words[1:-1], words[-1], params


def read_subckts(path, found=None):
    """{name: (ports, [device lines])} from a schematic file and the files it .includes."""
    found = {} if found is None else found
    here = os.path.dirname(os.path.abspath(path))
    current = None
    for line in logical_lines(path):
        f = line.split()
        if not f or f[0].startswith('*'):
            continue
        key = f[0].lower()
        if key == '.include':
            read_subckts(os.path.join(here, f[1].strip('"\'')), found)
        elif key == '.subckt':
            current = f[1].lower()
            found[current] = ([p for p in f[2:] if '=' not in p], [])
        elif key == '.ends':
            current = None
        elif current and key[0] == 'x':
            found[current][1].append(line)
    return found


def schematic_rf_devices(path, top='core'):
    """The schematic's RF MOS devices (rfmode=1), flattened as Magic names nets (x<inst>_<net>,
    lower case): a list of dicts with d, g, s, b, model, w (of one finger), l, ng, m, name."""
    subckts = read_subckts(path)
    if top not in subckts:
        raise CellFormError(f'{path}: no .subckt {top}')
    out = []

    def walk(name, netmap, prefix):
        ports, lines = subckts[name]
        for line in lines:
            inst, nets, model, params = split_device(line)
            mapped = [netmap.get(n.lower(), prefix + n.lower()) for n in nets]
            if model.lower() in subckts:
                sub_ports = subckts[model.lower()][0]
                walk(model.lower(), {p.lower(): n for p, n in zip(sub_ports, mapped)},
                     prefix + inst.lower() + '_')
            elif model in MOS and params.get('rfmode', '0') == '1':
                ng = int(number(params.get('ng', '1')))
                out.append(dict(name=prefix + inst.lower(), d=mapped[0], g=mapped[1], s=mapped[2], b=mapped[3],
                                model=model, w=number(params['w']) / ng, l=number(params['l']), ng=ng,
                                m=int(number(params.get('m', '1')))))

    walk(top, {p.lower(): p.lower() for p in subckts[top][0]}, '')
    return out


def same(a, b):
    return abs(a - b) <= 1e-3 * max(abs(a), abs(b))


def fmt(value, unit):
    """value in metres (unit 'u') or square metres (unit 'p'), printed like Magic's netlist."""
    return f'{value / (1e-6 if unit == "u" else 1e-12):.6g}{unit}'


def merge(magic_path, schematic_path):
    """(text of the cell-form netlist, summary dict)."""
    rf = schematic_rf_devices(schematic_path)
    lines = logical_lines(magic_path)
    case = {}       # net names as the extracted netlist writes them (ports upper case, inner nets lower)
    for line in lines:
        f = line.split('$')[0].split()
        if f and f[0].lower() == '.subckt':
            case.update({n.lower(): n for n in f[2:] if '=' not in n})
        elif f and f[0][0] in 'Xx':
            for n in f[1:]:
                if '=' not in n:
                    case.setdefault(n.lower(), n)
    groups = OrderedDict()      # key -> list of (nets, params)
    kept = []
    header_done = False
    n_caps = 0
    cap_sum = 0.0
    for line in lines:
        f = line.split()
        if f and f[0][0] in 'Cc' and not line.startswith('*'):
            n_caps += 1
            cap_sum += number(f[3])
        if not f or not f[0][0] in 'Xx':
            kept.append(line)
            continue
        name, nets, model, params = split_device(line)
        if model not in MOS or params.get('rfmode', '0') != '1':
            kept.append(line)
            continue
        if len(nets) != 4:
            raise CellFormError(f'cannot read device line: {line!r}')
        try:
            w, l = number(params['w']), number(params['l'])
            ng = int(number(params.get('ng', '1')))
        except KeyError as missing:
            raise CellFormError(f'{name}: no {missing} in {line!r}') from None
        if ng != 1:
            raise CellFormError(f'{name}: ng={ng}, not one finger: is {magic_path} already merged?')
        d, g, s, b = (n.lower() for n in nets)
        key = (model, frozenset((d, s)), g, b, round(w * 1e9), round(l * 1e9))
        groups.setdefault(key, []).append(((d, g, s, b), params, name))
        if not header_done:
            kept.append('@RF@')
            header_done = True
    cells_of = {}
    for key, members in groups.items():    # every group's cell size first, then the counts
        model, ds, g, b, wn, ln = key
        w, l = wn * 1e-9, ln * 1e-9
        sizes = [r for r in rf if r['model'] == model and same(r['w'], w) and same(r['l'], l)]
        if not sizes:
            raise CellFormError(f'{members[0][2]} ({model} finger w={w * 1e6:g}u l={l * 1e6:g}u): '
                                'no RF cell of that size in the circuits')
        match = [r for r in sizes if {r['d'], r['s']} == set(ds) and r['g'] == g and r['b'] == b]
        if not match:
            raise CellFormError(f'fingers of w={w * 1e6:g}u on gate {g}, drain/source {sorted(ds)}: '
                                'no RF device of the circuits on those nets')
        if len(match) > 1:
            raise CellFormError(f'fingers on gate {g}, drain/source {sorted(ds)}: more than one schematic device '
                                f'({", ".join(r["name"] for r in match)})')
        cells_of[key] = match[0]
    merged = []
    fingers = 0
    for key, members in groups.items():
        cell = cells_of[key]
        count = len(members)
        if count % cell['ng']:
            raise CellFormError(f'{cell["name"]}: {count} fingers do not divide into whole cells of ng={cell["ng"]}')
        cells = count // cell['ng']
        if cells != cell['m']:
            raise CellFormError(f'{cell["name"]}: {cells} cells drawn, {cell["m"]} in the circuits')
        ad = as_ = pd = ps = 0.0
        for (d, _, s, _), params, _ in members:
            a_d, a_s = number(params.get('ad', '0')), number(params.get('as', '0'))
            p_d, p_s = number(params.get('pd', '0')), number(params.get('ps', '0'))
            if d == cell['d']:
                ad, as_, pd, ps = ad + a_d, as_ + a_s, pd + p_d, ps + p_s
            else:       # the finger is written the other way round: its drain is the schematic's source
                ad, as_, pd, ps = ad + a_s, as_ + a_d, pd + p_s, ps + p_d
        fingers += count
        nets = ' '.join(case.get(n, n) for n in (cell['d'], cell['g'], cell['s'], cell['b']))
        merged.append(f'X{cell["name"]} {nets} {model} w={cell["w"] * cell["ng"] * 1e6:.6g}u '
                      f'l={cell["l"] * 1e6:.6g}u ng={cell["ng"]} m={cells} rfmode=1 pre_layout=0 '
                      f'ad={fmt(ad / cells, "p")} as={fmt(as_ / cells, "p")} '
                      f'pd={fmt(pd / cells, "u")} ps={fmt(ps / cells, "u")}')
    missing = {r['name'] for r in rf} - {m.split()[0][1:] for m in merged}
    if missing:
        raise CellFormError(f'RF devices of the circuits not found in {magic_path}: {", ".join(sorted(missing))}')
    out = []
    for line in kept:
        if line == '@RF@':
            out += merged
        else:
            out.append(line)
    summary = dict(fingers=fingers, cells=len(merged), devices=sum(1 for x in out if x[:1] in 'Xx'),
                   caps=n_caps, cap_sum=cap_sum)
    return '\n'.join(out) + '\n', summary


def main(argv):
    magic = argv[0] if len(argv) > 0 else os.path.join(ROOT, 'build/extracted/magic/core.spice')
    schematic = argv[1] if len(argv) > 1 else os.path.join(ROOT, 'circuits/core.spice')
    out = argv[2] if len(argv) > 2 else os.path.join(ROOT, 'build/extracted/core_cells.spice')
    try:
        text, summary = merge(magic, schematic)
    except CellFormError as error:
        print(f'cellform: {error}', file=sys.stderr)
        return 1
    note = (f'* core in the kit\'s cell form, written by layout/cellform.py from {os.path.relpath(magic, ROOT)}: '
            f'{summary["fingers"]} RF fingers merged into {summary["cells"]} cell instances; '
            f'{summary["caps"]} capacitors ({summary["cap_sum"] * 1e15:.1f} fF) copied unchanged\n')
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, 'w') as fh:
        fh.write(note + text)
    print(f'wrote {out}: {summary["devices"]} devices, {summary["fingers"]} RF fingers as {summary["cells"]} '
          f'cell instances, {summary["caps"]} capacitors, {summary["cap_sum"] * 1e15:.1f} fF')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
