"""Post script of the p1db deck: reads the deck's points from run.log and prints ip1db_dbm.

The deck (benches/p1db.sp) prints one line per input power,
    p1db point: pin_dbm -20 pout_dbm -9.51
at 6 GHz, mid-code. The lowest input (-40 dBm) sets the small-signal gain. A sweep whose gain never
falls by 1 dB prints its top input as a lower bound and says so. A missing log, a garbled point line,
too few points or a non-finite value fails (exit 2).
"""
import math
import os
import re
import sys

from brivane import measure

POINT = re.compile(r"^p1db point:\s*(.*)$")
FIELDS = re.compile(r"^pin_dbm\s+(\S+)\s+pout_dbm\s+(\S+)\s*$")
EXPECTED_POINTS = 9


def parse(text):
    """(pin, pout) lists from the deck's log text; every 'p1db point:' line must parse."""
    pin, pout = [], []
    for line in text.splitlines():
        head = POINT.match(line.strip())
        if not head:
            continue
        fields = FIELDS.match(head.group(1))
        if not fields:
            raise measure.MeasureError(f"unparsed p1db point line: {line!r}")
        try:
            a, b = float(fields.group(1)), float(fields.group(2))
        except ValueError:
            raise measure.MeasureError(f"non-numeric p1db point line: {line!r}") from None
        if not (math.isfinite(a) and math.isfinite(b)):
            raise measure.MeasureError(f"non-finite p1db point line: {line!r}")
        pin.append(a)
        pout.append(b)
    if len(pin) != EXPECTED_POINTS:
        raise measure.MeasureError(f"{len(pin)} p1db points in the log, expected {EXPECTED_POINTS}")
    return pin, pout


def figures(pin, pout):
    """Lines to print: the small-signal gain and the input 1-dB compression point."""
    lines = [f"gain_ss_db = {pout[0] - pin[0]:.4f}"]
    try:
        lines.append(f"ip1db_dbm = {measure.p1db(pin, pout, small_signal_points=1):.3f}")
    except measure.MeasureError as error:
        if "never fell" not in str(error):
            raise
        lines.append(f"note: {error}; ip1db_dbm is the sweep's top input, a lower bound")
        lines.append(f"ip1db_dbm = {pin[-1]:.3f}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        pin, pout = parse(text)
        for line in figures(pin, pout):
            print(line)
    except (OSError, measure.MeasureError) as error:
        print(f"p1db_post: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
