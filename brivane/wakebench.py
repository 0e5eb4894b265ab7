"""The wake bench of Brivane: standby supply current, wake and sleep times of the EN pin.

Run by signoff as `python3 -m brivane.wakebench` (command bench, like p1db) with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_DIR and a corner's SIGNOFF_LBOND / SIGNOFF_RBOND.
The circuit is the plain deck benches/wake.sp (the integrator's view of a duty-cycled frame), its
.include of the top level replaced by the header, the leaf cells and the top level, its bond wire
set from the corner, its .control section left out: the bench runs its `tran` line itself. One
ngspice session, so that one mismatch sample holds throughout:
  (a) the production trim at 27 C and 1.2 V (brivane.trim.search on S21 at 6 GHz, target 10 dB), each
      reading an AC point of the wake fixture with EN held high (en_hold = 1): S21 = 2 v(RFOUT) of the
      tone's EMF (ac 1) behind 50 ohm into 50 ohm, the pads the macro's own, as the rf bench's ports see it;
  (b) at the corner's VDD and temperature, at the held code and at code 15: S21 at 6 GHz with EN held
      high (the awake reference), then start A (from the DC point with EN low) at both codes and start
      B (power-up with EN low) at the held code (RUNS), each one transient of the deck's frame.
From each transient (brivane.measure): the standby supply current, the mean of -i(Vdd) over the 5 ns
(30 whole cycles of the tone) before EN rises and over the frame's last 5 ns; the tone's amplitude at
RFOUT over the awake period (sliding_tone, windows of 2 cycles a cycle apart: 0.33 ns resolution) and
its settled value, the mean over the awake period's last 5 ns; wake_ns from EN's rise (the 50 % point
of its source's edge) until the gain stays within 1 dB of the settled value (settle_time); sleep_ns
from EN's fall until the supply current, its tone's displacement current taken out (the level of
sliding_tone on -i(Vdd)), stays below 20 uA (falls_below).
A run fails (exit 2, no figure printed) when: its settled gain still moves by more than 0.2 dB over
those 5 ns, or lies more than 0.5 dB from the AC S21 with EN held high (it never woke, or had not
settled by the end of the awake period); the gain settles only inside the last 5 ns; the supply
current does not exceed 20 uA just before EN falls; or any simulation or measurement fails. A supply
current that does not fall below 20 uA before the frame's last 5 ns gives sleep_ns as a lower bound
(the frame's sleep less those 5 ns, 145 ns, over the sleep row's 100 ns), said in a note, and the
standby readings as measured.
Prints i_standby_ua (the worst of the settled readings: before EN rises in start A, and at the end of
every run; start B's before EN rises is 50 ns after the power-up ramp and printed alone), wake_ns and
sleep_ns (the worst of the three runs), held_code, and per run (a, b for the start; held, c15 for the
code) wake_<run>_ns, sleep_<run>_ns, i_standby_<run>_ua, i_standby_end_<run>_ua, gain_<run>_db (the
settled tone gain), and s21_ac_held_db, s21_ac_c15_db (the awake references at the corner).

For the project's tests only, BRIVANE_RF_TOP names a file that replaces circuits/brivane.spice; and
BRIVANE_WAKE_TRF, a max time step in place of the deck's t_rf (the step check).
"""

import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from brivane import measure, trim
from brivane.measure import MeasureError
from brivane.ngsession import NgspiceError, Session
from brivane.rfbench import (TARGET_DB, TRIM_TEMP, TRIM_VDD, BenchError, _environment, bench_tops,
                             bond_from_environment)
from brivane.trim import TrimError

DECK = Path("benches/wake.sp")
TOP_INCLUDE = ".include circuits/brivane.spice"
BOND_LINE = ".param lbond=0 rbond=0"
F_TONE = 6e9
WINDOW_CYCLES = 2         # the sliding window: 2 cycles of 6 GHz, 0.33 ns
AVERAGE = 5e-9            # standby and settled-gain windows: 30 whole cycles
EDGE = 50e-12             # half of EN's 100 ps source edge
SETTLE_DB = 1.0           # wake: the gain within 1 dB of its settled value
STEADY_DB = 0.2           # the settled window's largest spread
AWAKE_TOL_DB = 0.5        # the settled gain against the AC S21 with EN held high
SLEEP_A = 20e-6           # sleep: the supply current below 20 uA
SLEEP_ROW_NS = 100.0      # the sleep row's limit: a frame's sleep must be longer, so that a lower bound fails it
CODES = ("held", "c15")
STARTS = (("a", 0), ("b", 1))
# The runs: start A (from the DC point with EN low) at the held code and at code 15 (design review
# Z4: the DAC's reference and the bits' gate decaps settle differently), start B (a power-up with EN
# low, Z3) at the held code. Start B reaches the same standby state as start A before EN rises at any
# code (the code pins only steer the bits' gates, which sit at VDD in standby), so a B run at code 15
# would repeat A's wake from the same state at twice A's cost (its 150 ns ramp and wait at the tone's
# step): it is left out to keep the bench within CI's time.
RUNS = (("a", "held"), ("b", "held"), ("a", "c15"))


def deck_text(header, netlist, tops, lbond=0.0, rbond=0.0, deck=DECK):
    """(deck text, tran line): benches/wake.sp with the header, the leaf cells and `tops` in place of its
    .include of the top level, the bond wire set, its .control section left out; its tran line apart."""
    text = Path(deck).read_text()
    if text.count(TOP_INCLUDE) != 1 or text.count(BOND_LINE) != 1:
        raise BenchError(f"{deck}: expected one '{TOP_INCLUDE}' and one '{BOND_LINE}' line")
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        stop = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise BenchError(f"{deck}: no .control section") from None
    trans = [line.strip() for line in lines[start + 1:stop] if line.split()[:1] == ["tran"]]
    if len(trans) != 1:
        raise BenchError(f"{deck}: {len(trans)} tran lines in its .control section, not one")
    includes = [f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    includes += [f".include {top}" for top in tops]
    body = []
    for line in lines[1:start]:
        if line.strip() == TOP_INCLUDE:
            body += includes
        elif line.strip() == BOND_LINE:
            body.append(f".param lbond={lbond:.12g} rbond={rbond:.12g}")
        else:
            body.append(line)
    return "\n".join(["* brivane wake bench (brivane/wakebench.py from benches/wake.sp)"] + body + [".end"]) + "\n", trans[0]


def _gain_db(amplitude, emf):
    return 20 * math.log10(2 * amplitude / emf)


def _frame(frame):
    t_on, t_off, t_stop, emf, t_rf = (frame[key] for key in ("t_on", "t_off", "t_stop", "amp", "t_rf"))
    if not 1e9 * (t_stop - AVERAGE - t_off) > SLEEP_ROW_NS:
        raise MeasureError(f"the frame's sleep ({(t_stop - t_off) * 1e9:g} ns) leaves no lower bound above the "
                           f"sleep row's {SLEEP_ROW_NS:g} ns")
    if not (t_on - AVERAGE - EDGE > 0 and t_off - t_on > 2 * AVERAGE and t_stop - t_off > 2 * AVERAGE):
        raise MeasureError(f"frame {t_on:g} / {t_off:g} / {t_stop:g} s leaves no room for its windows")
    if not (emf > 0 and t_rf > 0):
        raise MeasureError(f"tone EMF {emf!r} V or max step {t_rf!r} s is not positive")
    return t_on, t_off, t_stop, emf, 1.01 * t_rf


def wake_figures(time, vout, frame, s21_ac_db):
    """{wake_ns, gain_db} of one transient: time and vout (v(RFOUT)) from one run; frame holds t_on,
    t_off, t_stop (s), amp (the tone's peak EMF, V) and t_rf (the max step, s); s21_ac_db is S21 at
    6 GHz with EN held high at the same point. Raises MeasureError on every failure the module names."""
    t_on, t_off, _, emf, gap = _frame(frame)
    centres, amplitude, _ = measure.sliding_tone(time, vout, F_TONE, t_on, t_off, WINDOW_CYCLES, gap)
    late = centres >= t_off - AVERAGE
    settled = float(np.mean(amplitude[late]))
    if not settled > 0:
        raise MeasureError("no tone at RFOUT at the end of the awake period")
    spread = 20 * math.log10(float(np.max(amplitude[late])) / float(np.min(amplitude[late])))
    if spread > STEADY_DB:
        raise MeasureError(f"the gain still moves by {spread:.2f} dB over the awake period's last "
                           f"{AVERAGE * 1e9:g} ns (at most {STEADY_DB} dB): it has not settled")
    gain = _gain_db(settled, emf)
    if abs(gain - s21_ac_db) > AWAKE_TOL_DB:
        raise MeasureError(f"the settled tone gain {gain:.2f} dB lies more than {AWAKE_TOL_DB} dB from "
                           f"S21 {s21_ac_db:.2f} dB with EN held high: the macro did not wake, or not by "
                           f"{(t_off - t_on) * 1e9:g} ns")
    band = 10 ** (SETTLE_DB / 20)
    woke = measure.settle_time(centres, amplitude, settled / band, settled * band)
    if woke >= centres[late][0]:
        raise MeasureError(f"the gain settles only at {woke * 1e9:.1f} ns, inside the last {AVERAGE * 1e9:g} ns "
                           "of the awake period that give its settled value")
    return {"wake_ns": 1e9 * (woke - t_on), "gain_db": gain}


def sleep_figures(time, idd, frame):
    """{sleep_ns, i_standby_ua, i_standby_end_ua} of one transient: time and idd (the supply current,
    -i(Vdd)) from one run, frame as wake_figures'. Raises MeasureError on every failure the module names."""
    t_on, t_off, t_stop, _, gap = _frame(frame)
    t = measure._real_array(time, "time")
    if abs(t[-1] - t_stop) > 1e-3 * gap:
        raise MeasureError(f"the record ends at {t[-1]:g} s, not at the frame's end {t_stop:g} s")
    out = {"i_standby_ua": 1e6 * measure.mean_over(t, idd, t_on - EDGE - AVERAGE, t_on - EDGE),
           "i_standby_end_ua": 1e6 * measure.mean_over(t, idd, t_stop - AVERAGE, t_stop)}
    centres, _, level = measure.sliding_tone(t, idd, F_TONE, t_off, t_stop, WINDOW_CYCLES, gap)
    if not level[0] > SLEEP_A:
        raise MeasureError(f"the supply current is {level[0] * 1e6:.2f} uA as EN falls, not above "
                           f"{SLEEP_A * 1e6:g} uA: nothing to sleep from (the macro never woke)")
    try:
        slept = measure.falls_below(centres, level, SLEEP_A)
    except MeasureError as error:
        if "never settle" not in str(error):
            raise
        slept = t_stop
    if slept >= t_stop - AVERAGE:
        # The current stays at or above 20 uA into the frame's last 5 ns: the sleep is longer than the frame
        # shows. Its figure is then the frame's sleep less that window, a lower bound over the row's limit
        # (_frame), marked so that the bench says so; the standby readings are still taken and judged.
        out["sleep_ns"], out["sleep_bound"] = 1e9 * (t_stop - AVERAGE - t_off), True
        return out
    out["sleep_ns"] = 1e9 * (slept - t_off)
    return out


def frame_figures(time, vout, idd, frame, s21_ac_db):
    """wake_figures and sleep_figures of one transient in one dict."""
    return {**wake_figures(time, vout, frame, s21_ac_db), **sleep_figures(time, idd, frame)}


def worst(runs):
    """The row figures from the runs' figures {run: {...}}: the largest settled standby current, the
    longest wake and the longest sleep. The settled standby readings are those before EN rises in the
    runs from the DC point with EN low (start A, runs named a_...: the state an unbounded sleep leaves)
    and at the end of every run (150 ns after EN falls); start B's reading before EN rises comes 50 ns
    after the supply's ramp, while the macro's capacitances still charge, and is printed on its own."""
    if not runs:
        raise MeasureError("no runs")
    if not any(name.startswith("a_") for name in runs):
        raise MeasureError("no run from the DC point with EN low (start A)")
    return {"i_standby_ua": max(max(r["i_standby_ua"] if name.startswith("a_") else 0.0, r["i_standby_end_ua"])
                                for name, r in runs.items()),
            "wake_ns": max(r["wake_ns"] for r in runs.values()),
            "sleep_ns": max(r["sleep_ns"] for r in runs.values())}


class WakeBench:
    """The wake fixture in one session: AC readings and the frame's transients."""

    def __init__(self, session, tran):
        self.s = session
        self.tran_line = tran
        self.state = {}

    def point(self, temp, **params):
        changed = {name: value for name, value in params.items() if self.state.get(name) != value}
        self.s.set_point(temp=temp, **changed)
        self.state.update(changed)

    def s21_ac(self, code, vdd, temp):
        """S21 at 6 GHz (dB) with EN held high: 2 v(RFOUT) of the tone's EMF (ac 1)."""
        self.point(temp, code=code, vdd=vdd, start=0, en_hold=1)
        made = self.s.run(f"ac lin 1 {F_TONE:g} {F_TONE:g}")
        plot = self.s.pick(made, "rfout")
        value = self.s.vector("rfout", plot, 1)[0]
        for name in made:
            self.s.command(f"destroy {name}")
        return measure.db(2 * value)

    def frame(self, code, start, vdd, temp):
        """(time, v(RFOUT), supply current, frame) of one transient of the deck's frame."""
        self.point(temp, code=code, vdd=vdd, start=start, en_hold=0)
        self.s.command("save rfout vdd#branch")   # lost at each reset: given again before each run
        made = self.s.run(self.tran_line)
        plot = self.s.pick(made, "rfout")
        kept = set(self.s.vectors(plot))
        if kept != {"time", "rfout", "vdd#branch"}:
            raise BenchError(f"the transient kept {sorted(kept)}, not time, rfout and vdd#branch")
        record = (self.s.vector("time", plot).real, self.s.vector("rfout", plot).real,
                  -self.s.vector("vdd#branch", plot).real)
        frame = {key: float(self.s.vector(key).real[0]) for key in ("t_on", "t_off", "t_stop", "amp", "t_rf")}
        for name in made:
            self.s.command(f"destroy {name}")
        return (*record, frame)


ORDER = ("wake_ns", "sleep_ns", "i_standby_ua", "i_standby_end_ua", "gain_db")


def main():
    try:
        header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
        tops = bench_tops(header, netlist, DECK)
        folder.mkdir(parents=True, exist_ok=True)
        text, tran = deck_text(header, netlist, tops, *bond_from_environment())
        deck = folder / "wake.sp"
        deck.write_text(text)
        notes, runs = [], {}
        with Session(folder / "wake.log") as session:
            session.load_file(deck)
            if os.environ.get("BRIVANE_WAKE_TRF"):
                step = float(os.environ["BRIVANE_WAKE_TRF"])
                session.set_point(t_rf=step)
                notes.append(f"note: max step t_rf = {step:g} s from BRIVANE_WAKE_TRF (not the deck's)")
            bench = WakeBench(session, tran)
            result = trim.search(lambda c: bench.s21_ac(c, TRIM_VDD, TRIM_TEMP), TARGET_DB, 4)
            held = result.code
            notes += [f"trim: code {c} -> {v:.3f} dB" for c, v in result.readings.items()]
            ac = {}
            for label, code in (("held", held), ("c15", 15)):
                if code in ac:
                    ac[label] = ac[code]
                    for name, wanted in RUNS:
                        if wanted == label:
                            runs[f"{name}_{label}"] = runs[f"{name}_held"]
                    continue
                ac[code] = ac[label] = bench.s21_ac(code, vdd, temp)
                for name, start in STARTS:
                    if (name, label) not in RUNS:
                        continue
                    began = clock.monotonic()
                    record = bench.frame(code, start, vdd, temp)
                    runs[f"{name}_{label}"] = frame_figures(*record, ac[label])
                    if runs[f"{name}_{label}"].get("sleep_bound"):
                        notes.append(f"note: run {name}_{label}: the supply current never fell below "
                                     f"{SLEEP_A * 1e6:g} uA after EN fell; its sleep figure is a lower bound")
                    notes.append(f"run {name}_{label}: code {code}, {len(record[0])} time points, "
                                 f"{clock.monotonic() - began:.0f} s")
        rows = worst(runs)
    except (NgspiceError, MeasureError, TrimError, BenchError, OSError, ValueError) as error:
        print(f"wake bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for line in notes:
        print(line)
    for name, value in rows.items():
        print(f"{name} = {value:.6g}")
    print(f"held_code = {held}")
    for label in CODES:
        print(f"s21_ac_{label}_db = {ac[label]:.6g}")
    for run in (f"{name}_{label}" for name, label in RUNS):
        for key in ORDER:
            stem, unit = key.rsplit("_", 1)
            print(f"{stem}_{run}_{unit} = {runs[run][key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
