"""Production trim of Brivane's gain: binary search of the 4-bit code for S21(6 GHz) nearest 10 dB.

The search reads both end codes first, which gives the direction of the gain law (the DAC raises
the gain with the code on the silicon, but a swapped bit order or a future inverted DAC must not
make the search walk the wrong way), then halves the bracket [lo, hi] until the two codes are
neighbours and returns the nearer of the two. A target outside the reach returns the end code
nearest it. A missing (None, NaN) or non-numeric reading stops the trim with an error that names
the code: a tester must not ship a part on a reading it did not get. So does a flat table (both
ends read the same: no direction, the DAC does not reach the gain) and a set of readings that is
not monotonic in code order (a reading against the direction of the ends, as a swapped bit or a
DAC bit in triode gives): the binary search would then land on a wrong code without knowing it.
Equal neighbours inside the table are allowed (a gain that saturates toward one end).

Measurements: 2 ends + (bits - 1 or bits) halvings, at most bits + 2 (6 for 4 bits).
"""

import math
import numbers
from typing import NamedTuple


class TrimError(RuntimeError):
    """A reading that cannot be trusted, named by its code."""


class TrimResult(NamedTuple):
    code: int          # the chosen code
    reading: float     # its reading (dB)
    readings: dict     # every reading taken, {code: dB}, in the order taken


def _read(measure, code, readings):
    if code in readings:
        return readings[code]
    value = measure(code)
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code}: reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"code {code}: reading {value!r} is missing (not finite)")
    readings[code] = value
    return value


def _check_monotonic(readings, rising):
    """Raise TrimError naming the first pair of taken codes, in code order, read against the direction."""
    codes = sorted(readings)
    for low, high in zip(codes, codes[1:]):
        step = readings[high] - readings[low]
        if (step < 0) if rising else (step > 0):
            raise TrimError(
                f"codes {low} and {high}: readings {readings[low]:.3f} dB and {readings[high]:.3f} dB "
                f"are not monotonic in code order (the end codes read {'rising' if rising else 'falling'})")


def search(measure, target_db=10.0, bits=4):
    """Binary search over codes 0..2**bits-1 with measure(code) -> S21 in dB; returns TrimResult."""
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    readings = {}
    lo, hi = 0, 2 ** bits - 1
    at_lo, at_hi = _read(measure, lo, readings), _read(measure, hi, readings)
    if at_lo == at_hi:  # a flat table: no direction to follow, both ends read the same
        raise TrimError(f"codes {lo} and {hi}: both read {at_lo:.3f} dB, a flat table (no trim reach)")
    rising = at_hi > at_lo
    below = (lambda value: value < target_db) if rising else (lambda value: value > target_db)
    if not below(at_lo):  # the target is at or beyond the low-code end
        return TrimResult(lo, at_lo, readings)
    if below(at_hi):      # the target is beyond the high-code end
        return TrimResult(hi, at_hi, readings)
    # Invariant: reading(lo) is on the near side of the target, reading(hi) on the far side (or on it).
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if below(_read(measure, mid, readings)):
            lo = mid
        else:
            hi = mid
    _check_monotonic(readings, rising)
    # The bracketing neighbours: the nearer wins, the lower code on a tie.
    code = lo if abs(readings[lo] - target_db) <= abs(readings[hi] - target_db) else hi
    return TrimResult(code, readings[code], readings)
