"""Reading SPICE text for the layout scripts (cellform.py, padform.py, lef.py): numbers with SPICE's
scale suffixes and a file's logical lines. Each caller passes the exception it raises, so that a
missing file or a garbled number fails in that script's own terms."""
import os
import re

SCALE = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12,
         'f': 1e-15, 'a': 1e-18}


def number(text, error=ValueError):
    """A SPICE number ('1.8u', '0.35007n', '2e-6', '15.4f', '18') as a float; garbled text raises `error`."""
    m = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*', text.strip().lower())
    if not m:
        raise error(f'not a number: {text!r}')
    return float(m.group(1)) * SCALE.get(m.group(2) or '', 1.0)


def logical_lines(path, error=ValueError):
    """The file's lines with '+' continuations joined; a missing file raises `error`."""
    if not os.path.isfile(path):
        raise error(f'{path} is missing')
    out = []
    for raw in open(path):
        line = raw.rstrip('\n')
        if line.startswith('+') and out:
            out[-1] += ' ' + line[1:]
        else:
            out.append(line)
    return out
