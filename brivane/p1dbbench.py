"""The p1db bench of Brivane: input 1-dB compression at 6 GHz, at mid-code and at the held code.

Run by signoff as `python3 -m brivane.p1dbbench` (command bench, like rf) with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_DIR. One ngspice session on the rf bench's
fixture (brivane.rfbench.FIXTURE), so that one mismatch sample holds throughout:
  (a) the production trim at 27 C and 1.2 V (brivane.trim.search on S21 at 6 GHz), as the rf bench
      does, which gives the held code (design review V1);
  (b) at the corner's VDD and temperature, for mid-code 8 (the row) and for the held code: a 6 GHz
      tone from the fixture's EMF behind a noiseless 50 ohm (peak EMF sqrt(8 P 50) for an available
      power P), RFOUT into a noiseless 50 ohm (the pads are the macro's own); input powers -40 dBm (the
      small-signal gain) and a bracket of -23 to -5 dBm in 3 dB steps around the -20 dBm limit,
      which stops at the first point compressed by 1 dB or more (the point before it and that
      point give the interpolated P1dB; a bracket whose first point is already compressed by
      1 dB fails rather than interpolate from -40 dBm). Each point: 3 ns to settle (the coupling capacitors' time
      constants are under 1 ns; 8 ns of settling gave the same P1dB within 0.01 dB at tt, schematic),
      then the fundamental at RFOUT over 12 whole cycles (3 to 5 ns).
Prints ip1db_dbm (mid-code: the row p1db), ip1db_held_dbm, held_code, gain_ss_db and
gain_ss_held_db. A sweep whose gain never falls by 1 dB prints its top input as a lower bound and
says so. Any simulation or measurement failure exits non-zero (status 2).

For the project's tests only, BRIVANE_RF_TOP names a file that replaces circuits/brivane.spice.
"""

import math
import sys
from pathlib import Path

from brivane import measure, trim
from brivane.measure import MeasureError
from brivane.ngsession import NgspiceError, Session
from brivane.rfbench import bench_tops, R_OFF, R_ON, TARGET_DB, Bench, BenchError, _environment, build_deck
from brivane.trim import TrimError

F_TONE = 6e9
MID_CODE = 8
PIN_DBM = (-40, -23, -20, -17, -14, -11, -8, -5)
TRAN = "tran 1p 5n 0 5p"
WINDOW = (3e-9, 5e-9)  # 12 whole cycles of 6 GHz after 3 ns of settling


def emf_peak(pin_dbm, rs=50.0):
    """Peak EMF (V) of a source behind rs whose available power is pin_dbm: sqrt(8 P rs)."""
    return math.sqrt(8 * 1e-3 * 10 ** (pin_dbm / 10) * rs)


def pout_dbm(amplitude, rl=50.0):
    """Power (dBm) of a sine of peak `amplitude` (V) in rl."""
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise MeasureError(f"output amplitude {amplitude!r} is not a positive number")
    return 10 * math.log10(amplitude ** 2 / (2 * rl) / 1e-3)


def sweep(bench, code, vdd, temp, levels=PIN_DBM, tran=TRAN, window=WINDOW):
    """(Pin list, Pout list) at one code, up to the first point compressed by 1 dB or more
    (levels: the small-signal level first, then rising)."""
    pin, pout = [], []
    for level in levels:
        bench.point(temp, code=code, vdd=vdd, r_sp=R_OFF, r_nz=R_ON, amp=emf_peak(level))
        time, vout = bench.tran(tran)
        pin.append(level)
        pout.append(pout_dbm(measure.fundamental(time, vout, F_TONE, *window)))
        if len(pin) > 2 and (pout[0] - pin[0]) - (pout[-1] - pin[-1]) >= 1.0:
            break
    return pin, pout


def check_bracket(pin, pout):
    """Fail when the bracket's first point (after the small-signal one) is already compressed by 1 dB:
    the interpolation would then run from the small-signal level and misplace P1dB."""
    if len(pin) > 1 and (pout[0] - pin[0]) - (pout[1] - pin[1]) >= 1.0:
        raise MeasureError(f"already compressed by 1 dB at {pin[1]} dBm: the bracket starts too high")


def compression(pin, pout):
    """(ip1db, lower_bound?) from a sweep."""
    check_bracket(pin, pout)
    try:
        return measure.p1db(pin, pout, small_signal_points=1), False
    except MeasureError as error:
        if "never fell" not in str(error):
            raise
        return pin[-1], True


def main():
    try:
        header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
        tops = bench_tops(header, netlist)
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "p1db.sp"
        deck.write_text(build_deck(header, netlist, tops))
        lines = []
        with Session(folder / "p1db.log") as session:
            session.load_file(deck)
            bench = Bench(session)
            held = trim.search(lambda c: bench.s21_6g(c), TARGET_DB, 4).code
            results = {}
            for code in dict.fromkeys((MID_CODE, held)):
                pin, pout = sweep(bench, code, vdd, temp)
                for a, b in zip(pin, pout):
                    lines.append(f"p1db point: code {code} pin_dbm {a} pout_dbm {b:.4f}")
                results[code] = (pout[0] - pin[0], *compression(pin, pout))
    except (NgspiceError, MeasureError, TrimError, BenchError, OSError, ValueError) as error:
        print(f"p1db bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    for code, suffix in ((MID_CODE, ""), (held, "_held")):
        gain, ip1db, bound = results[code]
        if bound:
            print(f"note: code {code}: the gain never fell by 1 dB up to {ip1db:g} dBm; ip1db{suffix}_dbm is a lower bound")
        print(f"gain_ss{suffix}_db = {gain:.4f}")
        print(f"ip1db{suffix}_dbm = {ip1db:.3f}")
    print(f"held_code = {held}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
