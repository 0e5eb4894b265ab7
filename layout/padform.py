"""The RF pad block's extracted netlist: Magic's wiring with the kit's ESD diode instances.

Magic extracts no device of the kit's ESD cells (diodevdd_2kv, diodevss_2kv, and the 4 kV pair): its
netlist of the block holds the nets and the wiring capacitance alone. signoff's lvs runs the kit's
KLayout deck on this cell, which extracts the diodes and matches them with circuits/rfpad.spice. This
script writes the netlist the block signs off on (`extracted =` in signoff/rfpad.toml): Magic's, every
capacitor and every other line copied unchanged, with the schematic's ESD instances added as the
schematic writes them (instance, nets, model, parameters). `signoff extract signoff/rfpad.toml rfpad`
then matches the result with the schematic.

It stops with an error (exit 1) when a file is missing, when a file holds no `.subckt rfpad` ... `.ends`
or a line it cannot read (a capacitor whose value is not a number, an instance with no nets), when the
schematic holds no ESD instance, when Magic's netlist already holds one, or when the nets do not match:
Magic's ports against the schematic's (names and order), and every net of an ESD instance a port.

Usage:
  python3 layout/padform.py --wiring SCHEMATIC OUT   the schematic's rfpad without its ESD instances: the
                                                     schematic of Magic's pass (`make extract-rfpad`)
  python3 layout/padform.py [MAGIC [SCHEMATIC [OUT]]]
defaults: build/extracted/magic_rfpad/rfpad.spice circuits/rfpad.spice build/extracted/rfpad_cells.spice
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicetext  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = 'rfpad'
ESD = ('diodevdd_2kv', 'diodevss_2kv', 'diodevdd_4kv', 'diodevss_4kv')


class PadFormError(RuntimeError):
    pass


def number(text):
    """A SPICE number as a float (spicetext.number); garbled text raises PadFormError."""
    return spicetext.number(text, PadFormError)


def read_cell(path):
    """(ports, body lines) of `.subckt rfpad` in the file; '+' continuations joined, comments kept."""
    lines = spicetext.logical_lines(path, PadFormError)
    ports, body, inside, closed = None, [], False, False
    for line in lines:
        f = line.split()
        key = f[0].lower() if f else ''
        if key == '.subckt' and len(f) > 1 and f[1].lower() == CELL:
            ports = [p for p in f[2:] if '=' not in p]
            inside = True
        elif inside and key == '.ends':
            inside, closed = False, True
        elif inside:
            body.append(line)
    if ports is None or not closed:
        raise PadFormError(f'{path}: no .subckt {CELL} ... .ends')
    if not ports:
        raise PadFormError(f'{path}: .subckt {CELL} has no ports')
    return ports, body


def instance(line):
    """(name, nets, model) of a device line, or None for a blank or comment line; garbled lines raise."""
    text = line.split('$')[0].strip() if not line.lstrip().startswith('*') else ''
    if not text:
        return None
    words = [w for w in text.split() if '=' not in w]
    kind = words[0][0].lower()
    if kind == 'c' or kind == 'r':
        if len(words) != 4:
            raise PadFormError(f'cannot read device line: {line!r}')
        number(words[3])
        return words[0], words[1:3], None
    if kind == 'x':
        if len(words) < 3:
            raise PadFormError(f'cannot read device line: {line!r}')
        return words[0], words[1:-1], words[-1]
    raise PadFormError(f'cannot read device line: {line!r}')


def esd_lines(schematic):
    """(ports, ESD instance lines, the other body lines) of the schematic's rfpad."""
    ports, body = read_cell(schematic)
    esd, other = [], []
    for line in body:
        dev = instance(line)
        if dev and dev[2] in ESD:
            esd.append(line.split('$')[0].rstrip())
        else:
            other.append(line)
    if not esd:
        raise PadFormError(f'{schematic}: no ESD instance ({", ".join(ESD)}) in {CELL}')
    return ports, esd, other


def wiring(schematic):
    """Text of the schematic's rfpad without its ESD instances (the schematic of Magic's pass)."""
    ports, esd, other = esd_lines(schematic)
    note = (f'* {CELL} without its ESD instances ({len(esd)} left out), written by layout/padform.py from '
            f'{schematic}: the schematic of Magic\'s pass, which extracts no ESD device\n')
    return note + '\n'.join([f'.subckt {CELL} ' + ' '.join(ports)] + other + [f'.ends {CELL}']) + '\n'


def merge(magic, schematic):
    """(text of the sign-off netlist, summary dict)."""
    ports, esd, _ = esd_lines(schematic)
    m_ports, body = read_cell(magic)
    if m_ports != ports:
        raise PadFormError(f'nets do not match: {magic} has ports {" ".join(m_ports)}, '
                           f'{schematic} has {" ".join(ports)}')
    caps, cap_sum = 0, 0.0
    for line in body:
        dev = instance(line)
        if dev is None:
            continue
        if dev[2] in ESD:
            raise PadFormError(f'{magic} already holds {dev[2]} ({dev[0]}): is it already merged?')
        if dev[0][0].lower() == 'c':
            caps += 1
            cap_sum += number(line.split('$')[0].split()[3])
    for line in esd:
        name, nets, model = instance(line)
        loose = [n for n in nets if n not in ports]
        if len(nets) != 3 or loose:
            raise PadFormError(f'nets do not match: {name} ({model}) on {" ".join(nets)}, '
                               f'the block\'s ports are {" ".join(ports)}')
    text = '\n'.join([f'.subckt {CELL} ' + ' '.join(ports)] + esd + body + [f'.ends {CELL}']) + '\n'
    return text, dict(esd=len(esd), caps=caps, cap_sum=cap_sum)


def main(argv):
    try:
        if argv[:1] == ['--wiring']:
            if len(argv) != 3:
                raise PadFormError('usage: padform.py --wiring SCHEMATIC OUT')
            text, out = wiring(argv[1]), argv[2]
            summary = None
        else:
            magic = argv[0] if len(argv) > 0 else os.path.join(ROOT, 'build/extracted/magic_rfpad/rfpad.spice')
            schematic = argv[1] if len(argv) > 1 else os.path.join(ROOT, 'circuits/rfpad.spice')
            out = argv[2] if len(argv) > 2 else os.path.join(ROOT, 'build/extracted/rfpad_cells.spice')
            text, summary = merge(magic, schematic)
            text = (f'* {CELL}, written by layout/padform.py: Magic\'s netlist {os.path.relpath(magic, ROOT)} '
                    f'({summary["caps"]} capacitors, {summary["cap_sum"] * 1e15:.2f} fF, copied unchanged) with '
                    f'the {summary["esd"]} ESD instances of {os.path.relpath(schematic, ROOT)}\n') + text
    except PadFormError as error:
        print(f'padform: {error}', file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, 'w') as fh:
        fh.write(text)
    if summary:
        print(f'wrote {out}: {summary["esd"]} ESD instances, {summary["caps"]} capacitors, '
              f'{summary["cap_sum"] * 1e15:.2f} fF')
    else:
        print(f'wrote {out}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
