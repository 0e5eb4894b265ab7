"""Touchstone v1 two-port files (.s2p) of Brivane's S-parameters: writer and reader.

The file: comment lines (`! ...`), the option line `# Hz S RI R 50` (frequency in Hz, scattering
parameters, real and imaginary parts, 50 ohm reference), then one data line a frequency:

    f  Re S11 Im S11  Re S21 Im S21  Re S12 Im S12  Re S22 Im S22

Touchstone v1 orders a two-port's data N11 N21 N12 N22 (unlike the row order of larger networks).
Numbers are written with Python's shortest round-trip form, so a file read back gives the same
floats bit for bit. The reader reads this form only and fails (TouchstoneError) on anything else:
another option line, a second option line, data before it, a line that is not nine numbers, a
value that is not finite, frequencies that do not rise strictly, or no data at all.
"""

import math
from pathlib import Path

import numpy as np

OPTION = "# Hz S RI R 50"
ORDER = ("S11", "S21", "S12", "S22")  # Touchstone v1 two-port order


class TouchstoneError(ValueError):
    """A two-port that cannot be written or a file that is not a Touchstone v1 two-port of this form."""


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise TouchstoneError(f"value {value!r} is not finite")
    return repr(value)


def format_s2p(freq, s, comments=()):
    """The file's text. freq: Hz, rising strictly; s: {"S11": complex array, ...} of freq's length."""
    f = np.asarray(freq, dtype=float)
    if f.ndim != 1 or f.size == 0:
        raise TouchstoneError("frequency: expected a non-empty 1-D array")
    if not np.all(np.isfinite(f)) or np.any(f < 0) or np.any(np.diff(f) <= 0):
        raise TouchstoneError("frequency: must be finite, not negative and rise strictly")
    missing = [name for name in ORDER if name not in s]
    if missing:
        raise TouchstoneError(f"missing {', '.join(missing)}")
    columns = []
    for name in ORDER:
        values = np.asarray(s[name], dtype=complex)
        if values.shape != f.shape:
            raise TouchstoneError(f"{name}: {values.size} values for {f.size} frequencies")
        columns.append(values)
    lines = []
    for comment in comments:
        for part in str(comment).splitlines() or [""]:
            lines.append(f"! {part}".rstrip())
    lines.append(OPTION)
    for index, frequency in enumerate(f):
        words = [_number(frequency)]
        for values in columns:
            words += [_number(values[index].real), _number(values[index].imag)]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def write_s2p(path, freq, s, comments=()):
    """Write freq (Hz) and s ({"S11": ..., "S21": ..., "S12": ..., "S22": ...}) to path."""
    text = format_s2p(freq, s, comments)
    Path(path).write_text(text)
    return Path(path)


def parse_s2p(text, what="s2p"):
    """(frequencies in Hz, {"S11": complex array, ...}, [comment lines]) from a file's text."""
    comments, rows, option_seen = [], [], False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("!"):
            comments.append(line[1:].strip())
            continue
        line = line.split("!")[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option_seen:
                raise TouchstoneError(f"{what} line {number}: a second option line")
            if rows:
                raise TouchstoneError(f"{what} line {number}: the option line comes after data")
            if line.lower().split() != OPTION.lower().split():
                raise TouchstoneError(f"{what} line {number}: option line {line!r}, only {OPTION!r} is read")
            option_seen = True
            continue
        if not option_seen:
            raise TouchstoneError(f"{what} line {number}: data before the option line {OPTION!r}")
        words = line.split()
        if len(words) != 9:
            raise TouchstoneError(f"{what} line {number}: {len(words)} numbers, a two-port line has 9")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TouchstoneError(f"{what} line {number}: not a number: {line!r}") from None
        if not all(map(math.isfinite, row)):
            raise TouchstoneError(f"{what} line {number}: a value is not finite")
        rows.append(row)
    if not option_seen:
        raise TouchstoneError(f"{what}: no option line {OPTION!r}")
    if not rows:
        raise TouchstoneError(f"{what}: no data lines")
    table = np.array(rows)
    freq = table[:, 0]
    if np.any(freq < 0) or np.any(np.diff(freq) <= 0):
        raise TouchstoneError(f"{what}: frequencies must not be negative and must rise strictly")
    s = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(ORDER)}
    return freq, s, comments


def read_s2p(path):
    """Read a file written by write_s2p (or any Touchstone v1 two-port with `# Hz S RI R 50`)."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot be read ({error})") from None
    return parse_s2p(text, str(path))
