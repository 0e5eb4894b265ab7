"""The records bench of Brivane: long records with the behavioural model, each beside one point of the
extracted core at the same corner and held code (`make records`, outside CI; no row uses it).

Run by signoff as `python3 -m brivane.records` (command bench; cells ind_q8, ladder and the core,
extracted) with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER and
SIGNOFF_DIR. At one corner:
  (a) the core in the rf bench's fixture, one ngspice session (one mismatch sample): the model
      bench's block runs (brivane.modelbench.core_runs: trim at 1.2 V, 27 C to the held code, then at
      the corner S-parameters, .noise, supply current and compression at 6 GHz), then in the same
      circuit the comparison points: a two-tone IIP3 at 6 GHz at a few levels, P1dB at 10 GHz, and a
      short pulse train (PULSES_CORE pulses, the last one measured); the group delay comes from the
      S-parameters of the block runs;
  (b) the model's parameters fitted from the block runs exactly as the model bench fits them
      (brivane.modelfit.fit, .model card written to brivane_fit.mod);
  (c) the model (build/model/brivane.osdi, `make model`) in the same fixture: S-parameters (group
      delay), two-tone IIP3 at 3.5, 6 and 10 GHz, input P1dB at P1DB_GHZ, and a train of
      PULSES_MODEL pulses, every one measured.
The fixture is the rf bench's (brivane.rfbench) with two more sources in series with its EMF, both
0 V until a record sets them: the second tone, and the impulse-radio pulse train (a B-source). Both
pads (the drawn pad blocks) are in the core's top level; the model holds them in its fit. Every tone and product is
taken by a discrete Fourier sum over whole cycles of a uniform grid, onto which the record is
resampled by cubic interpolation (measure.uniform); the pulses are correlated on the same kind of grid.
Steps: the simulator's own (gear, reltol 1e-4), capped for the whole run at STEP_CORE (tones) and
STEP_CORE_PULSE (pulses) on the core and STEP_MODEL on the model. On the model's pulse train against its
own equations (tests/test_records.py), gear's error put the fidelity 4.9e-4 low at a 2 ps cap, 1.0e-4
at 1 ps and 3e-7 at 0.5 ps; at tt the core's 6 GHz tone at -39 dBm per tone (2.5 ps) read a gain 0.05 dB
under its .sp S21, some compression included. No stretch of these records is without RF (the tones run from t = 0 and their
3 ns of settling carry them; the pulse trains start at once), so no coarse stretch is left: on the
core at 10 GHz, -24 dBm, a 5 ns run capped at 10 ps took 50 s (the simulator chose 2.3 ps steps
anyway), capped at 2.5 ps 45 s, and forced onto a 2.5 ps grid by breakpoints (as benches/tran.sp
does) 81 s, since ngspice cuts the step to a tenth after every breakpoint; the 2.5 ps cap and the
forced grid gave the same amplitude within 0.001 dB.

Stimuli:
  two-tone   f and f + 100 MHz, equal available power per tone (peak EMF sqrt(8 P 50) each), so
             every tone and IM3 product (2f1 - f2, 2f2 - f1) is a multiple of 100 MHz and the
             10 ns window holds whole cycles of each; 3 ns to settle (the coupling time constants are
             under 1 ns; the p1db bench's 3 ns gave its P1dB within 0.01 dB of 8 ns).
  P1dB       one tone; -40 dBm for the small-signal gain, then a rising bracket up to the first point
             compressed by 1 dB (measure.p1db interpolates); about 2 ns of whole cycles after 3 ns.
  pulses     a Gaussian-windowed 6.85 GHz carrier, x(t) = exp(-t^2 / (2 sigma^2)) cos(2 pi fc t), whose
             spectrum is 10 dB down at 3.1 and 10.6 GHz (sigma_f = 3.75 GHz / sqrt(ln 10),
             sigma = 1 / (2 pi sigma_f) = 64.4 ps), one pulse every 2 ns (500 MHz), PULSE_EMF peak
             (-36 dBm available at the envelope's peak: small-signal), from the fixture's 50 ohm
             source; the fidelity factor of each pulse against the source pulse (measure.fidelity).
Prints every figure as `name = number`, model and core side by side (..._model, ..._core, ..._err),
writes records_<corner>.md in SIGNOFF_DIR, and exits 2 on any failure.

`python3 -m brivane.records --collect FOLDER OUTPUT CORNER...` writes the generated document
(doc/records.md) from the outputs FOLDER/<corner>.log and summaries FOLDER/records_<corner>.md of one
`make records` run.

For the project's tests only, BRIVANE_RF_TOP names a file that replaces circuits/brivane.spice
(as in the rf bench); the bench then says so on stdout.
"""

import datetime
import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

from brivane import measure, modelbench, modelfit
from brivane.measure import MeasureError
from brivane.ngsession import Session
from brivane.p1dbbench import emf_peak, pout_dbm
from brivane.rfbench import bench_tops, BAND, R_OFF, R_ON, TOPS, Bench, BenchError, _environment, build_deck

# ---- two-tone IIP3
IIP3_GHZ = (3.5, 6.0, 10.0)         # the model's frequencies (lower tone)
IIP3_CORE_GHZ = 6.0                 # the core's comparison point
SPACING = 100e6                     # tone spacing; the window holds whole cycles of every product
IIP3_WINDOW = 10e-9                 # 1 / SPACING
SETTLE = 3e-9
# Per-tone levels: the low-level region, where IM3 rises 3:1. The top level (-30 dBm per tone,
# -24 dBm peak envelope) stays 6 dB or more below every corner's P1dB (-18.5 dBm worst, CI); the
# bottom keeps IM3 above the Fourier sum's floor. The core: three of them.
IIP3_LEVELS_MODEL = (-48, -45, -42, -39, -36, -33, -30)
IIP3_LEVELS_CORE = (-39, -35, -31)
# ---- input P1dB across the band
P1DB_GHZ = (3.1, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 10.6)
P1DB_CORE_GHZ = 10.0
P1DB_LEVELS_MODEL = (-40, *range(-30, 1))               # 1 dB steps, as the model bench
P1DB_LEVELS_CORE = (-40, *range(-24, -1, 2))            # 2 dB steps
P1DB_WINDOW = 2e-9                                      # about: whole cycles nearest 2 ns
# ---- impulse-radio pulse train
PULSE_FC = 6.85e9
PULSE_EDGES = (3.1e9, 10.6e9)                           # the spectrum's -10 dB points
PULSE_SIGMA = 1 / (2 * math.pi * (PULSE_EDGES[1] - PULSE_EDGES[0]) / 2 / math.sqrt(math.log(10)))
PULSE_PERIOD = 2e-9                                     # 500 MHz repetition
PULSE_HALF = 330e-12                                    # the pulse's support, +-5.1 sigma (x < 2e-6 beyond)
PULSE_T0 = 1e-9                                         # first pulse's centre
PULSE_EMF = 0.01                                        # V peak EMF
PULSES_MODEL = 100
PULSES_CORE = 5
# ---- steps: the cap on the simulator's steps for a whole run (and the tone records' grid)
STEP_MODEL = 1e-12      # the model, every record (it is cheap)
STEP_CORE = 2.5e-12     # the core's tones
STEP_CORE_PULSE = 1e-12  # the core's pulses: at 2 ps, gear's own error read the model's fidelity 5e-4 low
GRID = 1e-12            # the pulses' correlation grid

SIGNAL = ".param fa=6e9 ampb=0 fb=6.1e9 pamp=0 pn=0\n"
EMF_LINE = "Vns NS 0 dc 0 ac 1 sin(0 {amp} 6e9)\n"
EMF_RECORDS = """\
Vns NS NSB dc 0 ac 1 sin(0 {{amp}} {{fa}})
* records (brivane/records.py): the second tone and the pulse train in series with the same EMF,
* 0 V in every other analysis. Pulses centred at t0 + n/prf, n = 0 .. pn-1.
Vnb NSB NSP dc 0 sin(0 {{ampb}} {{fb}})
Bnp NSP 0 V = (time > {lo:.12g} && time < {lo:.12g} + {{pn}}*{period:.12g}) ? {{pamp}}*exp(-0.5*((time - {t0:.12g} - {period:.12g}*floor((time - {lo:.12g})/{period:.12g}))/{sigma:.12g})^2)*cos({w:.12g}*(time - {t0:.12g} - {period:.12g}*floor((time - {lo:.12g})/{period:.12g}))) : 0
"""
QUIET = {"amp": 0.0, "fa": 6e9, "ampb": 0.0, "fb": 6.1e9, "pamp": 0.0, "pn": 0}


class RecordsError(MeasureError):
    """A record that cannot give a trustworthy figure."""


def records_deck(text):
    """A fixture's deck (brivane.rfbench.build_deck or modelbench.model_deck) with the records' sources."""
    if text.count(EMF_LINE) != 1 or not text.rstrip().endswith(".end"):
        raise BenchError("the fixture's EMF line is not where the records bench expects it")
    lo = PULSE_T0 - PULSE_PERIOD / 2
    sources = EMF_RECORDS.format(lo=lo, period=PULSE_PERIOD, t0=PULSE_T0, sigma=PULSE_SIGMA, w=2 * math.pi * PULSE_FC)
    return text.replace(EMF_LINE, SIGNAL + sources)


def pulse(t):
    """The source pulse (unit peak) around its centre: exp(-t^2 / (2 sigma^2)) cos(2 pi fc t)."""
    t = np.asarray(t, dtype=float)
    return np.exp(-0.5 * (t / PULSE_SIGMA) ** 2) * np.cos(2 * math.pi * PULSE_FC * t)


def whole_window(f0, step, about=P1DB_WINDOW):
    """(window, grid steps): whole cycles of f0 nearest `about`, cut into grid steps of at most `step`."""
    cycles = max(1, round(about * f0))
    window = cycles / f0
    return window, math.ceil(window / step - 1e-9)


class Recorder:
    """The records' transients on one loaded fixture (core or model) at one corner and code."""

    def __init__(self, session, code, vdd, temp, step):
        self.bench = Bench(session)
        self.code, self.vdd, self.temp, self.step = code, vdd, temp, step

    def transient(self, start, stop, **signal):
        """RFOUT from a little before `start` to `stop`, steps capped at self.step: (time, values)."""
        self.bench.point(self.temp, code=self.code, vdd=self.vdd, r_sp=R_OFF, r_nz=R_ON, **dict(QUIET, **signal))
        # saved from 2 steps before the window: the interpolation needs points on both sides of its edge
        return self.bench.tran(f"tran {self.step:.12g} {stop:.12g} {max(start - 2 * self.step, 0):.12g} {self.step:.12g}")

    def amplitudes(self, freqs, window, steps, **signal):
        """Peak amplitudes at RFOUT of `freqs` over [SETTLE, SETTLE + window) on `steps` grid steps."""
        t, v = self.transient(SETTLE, SETTLE + window, **signal)
        return measure.tones(t, v, freqs, SETTLE, SETTLE + window, window / steps, self.step)

    def two_tone(self, f1, levels):
        """A two-tone sweep at f1, f1 + 100 MHz: (pin, [P(f1), P(f2), P(2f1-f2), P(2f2-f1)] per level) in dBm."""
        f2 = f1 + SPACING
        freqs = (f1, f2, 2 * f1 - f2, 2 * f2 - f1)
        steps = int(round(IIP3_WINDOW / self.step))
        rows = []
        for level in levels:
            emf = emf_peak(level)
            amplitudes = self.amplitudes(freqs, IIP3_WINDOW, steps, amp=emf, fa=f1, ampb=emf, fb=f2)
            rows.append([pout_dbm(a) for a in amplitudes])
        return list(levels), np.array(rows)

    def compression(self, f0, levels):
        """A tone sweep at f0 up to the first point compressed by 1 dB: (pin list, pout list)."""
        window, steps = whole_window(f0, self.step)
        pin, pout = [], []
        for level in levels:
            pin.append(level)
            pout.append(pout_dbm(float(self.amplitudes([f0], window, steps, amp=emf_peak(level), fa=f0)[0])))
            if len(pin) > 2 and (pout[0] - pin[0]) - (pout[-1] - pin[-1]) >= 1.0:
                break
        if len(pin) > 1 and (pout[0] - pin[0]) - (pout[1] - pin[1]) >= 1.0:
            raise RecordsError(f"already compressed by 1 dB at {pin[1]} dBm at {f0:g} Hz: the bracket starts too high")
        return pin, pout

    def pulses(self, count, measured):
        """A train of `count` pulses, the last `measured` ones measured: (fidelities, delays) of those."""
        first = count - measured
        start = PULSE_T0 + first * PULSE_PERIOD - PULSE_HALF
        t, v = self.transient(start, start + measured * PULSE_PERIOD, pamp=PULSE_EMF, pn=count)
        centres = PULSE_T0 + PULSE_PERIOD * np.arange(first, count)
        return measure.fidelity(t, v, pulse, PULSE_HALF, centres, PULSE_PERIOD, GRID, self.step)


def iip3_record(recorder, f1, levels):
    pin, rows = recorder.two_tone(f1, levels)
    result = measure.iip3_two_tone(pin, rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3])
    result["rows"] = list(zip(pin, rows.tolist()))
    return result


def group_delay_figures(freq, s21):
    """(mean, peak-to-peak, band frequencies, delays there) of the group delay over 3.1-10.6 GHz (s).
    Only the band and one sweep point beyond each edge (the central differences' neighbours) are
    read: outside the band the phase may turn faster than the sweep resolves (near the AC coupling's
    zero, or past 20 GHz), which says nothing of the band."""
    f = np.asarray(freq, dtype=float)
    inside = np.flatnonzero((f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9)))
    if inside.size < 3:
        raise RecordsError("fewer than 3 sweep points in the band")
    lo, hi = max(inside[0] - 1, 0), min(inside[-1] + 1, f.size - 1)
    delay = measure.group_delay(f[lo:hi + 1], np.asarray(s21)[lo:hi + 1])[inside - lo]
    return float(np.mean(delay)), float(np.max(delay) - np.min(delay)), f[inside], delay


def ghz(value):
    """3.5 -> '3p5', 6.0 -> '6', for figure names."""
    return f"{value:g}".replace(".", "p")


def core_records(session, vdd, temp):
    """The model bench's block runs, then the core's comparison points in the same circuit."""
    core = modelbench.core_runs(session, vdd, temp)
    # its results are copied out: free the plots (the S-parameter and noise sweeps keep every node)
    session.command("destroy all")
    rec = Recorder(session, core["code"], vdd, temp, STEP_CORE)
    core["iip3"] = iip3_record(rec, IIP3_CORE_GHZ * 1e9, IIP3_LEVELS_CORE)
    pin, pout = rec.compression(P1DB_CORE_GHZ * 1e9, P1DB_LEVELS_CORE)
    core["p1db_points"] = list(zip(pin, pout))
    core["p1db"] = measure.p1db(pin, pout, small_signal_points=1)
    rec = Recorder(session, core["code"], vdd, temp, STEP_CORE_PULSE)
    core["fidelity"], core["delay"] = rec.pulses(PULSES_CORE, 1)
    return core


def model_records(session, vdd, temp):
    bench = Bench(session)
    freq, s = bench.sparams(0, vdd, temp)
    rec = Recorder(session, 0, vdd, temp, STEP_MODEL)
    model = {"freq": freq, "s": s, "iip3": {}, "p1db": {}, "p1db_points": {}}
    for f in IIP3_GHZ:
        model["iip3"][f] = iip3_record(rec, f * 1e9, IIP3_LEVELS_MODEL)
    for f in P1DB_GHZ:
        pin, pout = rec.compression(f * 1e9, P1DB_LEVELS_MODEL)
        model["p1db_points"][f] = list(zip(pin, pout))
        model["p1db"][f] = measure.p1db(pin, pout, small_signal_points=1)
    model["fidelity"], model["delay"] = rec.pulses(PULSES_MODEL, PULSES_MODEL)
    return model


def figures(core, model, params):
    """{name: value} of every printed figure, model and core side by side."""
    out = {"code": core["code"]}
    c21, m21 = core["s"]["S_2_1"], model["s"]["S_2_1"]
    if not np.allclose(core["freq"], model["freq"], rtol=1e-9):
        raise RecordsError("the model's and the core's sweeps differ")
    out["s21_6g_db_model"] = measure.at(model["freq"], measure.db(m21), 6e9)
    out["s21_6g_db_core"] = measure.at(core["freq"], measure.db(c21), 6e9)
    for f in IIP3_GHZ:
        r = model["iip3"][f]
        name = ghz(f)
        out[f"iip3_{name}g_dbm_model"] = r["iip3_dbm"]
        out[f"oip3_{name}g_dbm_model"] = r["iip3_dbm"] + r["low"]["gain_db"]
        for side in ("low", "high"):
            out[f"iip3_{name}g_{side}_dbm_model"] = r[side]["iip3_dbm"]
            out[f"im3_slope_{name}g_{side}_model"] = r[side]["im3_slope"]
            out[f"fund_slope_{name}g_{side}_model"] = r[side]["fund_slope"]
            out[f"iip3_spread_{name}g_{side}_db_model"] = r[side]["spread_db"]
    r = core["iip3"]
    name = ghz(IIP3_CORE_GHZ)
    out[f"iip3_{name}g_dbm_core"] = r["iip3_dbm"]
    for side in ("low", "high"):
        out[f"iip3_{name}g_{side}_dbm_core"] = r[side]["iip3_dbm"]
        out[f"im3_slope_{name}g_{side}_core"] = r[side]["im3_slope"]
        out[f"fund_slope_{name}g_{side}_core"] = r[side]["fund_slope"]
        out[f"iip3_spread_{name}g_{side}_db_core"] = r[side]["spread_db"]
    out["iip3_err_db"] = out[f"iip3_{name}g_dbm_model"] - out[f"iip3_{name}g_dbm_core"]
    for f in P1DB_GHZ:
        out[f"ip1db_{ghz(f)}g_dbm_model"] = model["p1db"][f]
    out["ip1db_min_dbm_model"] = min(model["p1db"].values())
    out["ip1db_min_ghz_model"] = min(model["p1db"], key=model["p1db"].get)
    out["ip1db_6g_dbm_core"] = core["ip1db_dbm"]                # the fit's input (3 dB steps)
    out["ip1db_6g_err_db"] = model["p1db"][6.0] - core["ip1db_dbm"]
    name = ghz(P1DB_CORE_GHZ)
    out[f"ip1db_{name}g_dbm_core"] = core["p1db"]
    out["ip1db_err_db"] = model["p1db"][P1DB_CORE_GHZ] - core["p1db"]
    fid, delay = model["fidelity"], model["delay"]
    out["fidelity_min_model"] = float(np.min(fid))
    out["fidelity_mean_model"] = float(np.mean(fid))
    out["fidelity_min_pulse_model"] = int(np.argmin(fid)) + 1
    out["pulses_model"] = int(fid.size)
    out["pulse_delay_ps_model"] = float(np.mean(delay)) * 1e12
    out["pulse_delay_pp_ps_model"] = float(np.max(delay) - np.min(delay)) * 1e12
    last = PULSES_CORE - 1
    out[f"fidelity_p{PULSES_CORE}_model"] = float(fid[last])
    out[f"fidelity_p{PULSES_CORE}_core"] = float(core["fidelity"][-1])
    out["fidelity_err"] = out[f"fidelity_p{PULSES_CORE}_model"] - out[f"fidelity_p{PULSES_CORE}_core"]
    out[f"pulse_delay_p{PULSES_CORE}_ps_model"] = float(delay[last]) * 1e12
    out[f"pulse_delay_p{PULSES_CORE}_ps_core"] = float(core["delay"][-1]) * 1e12
    out["pulse_delay_err_ps"] = out[f"pulse_delay_p{PULSES_CORE}_ps_model"] - out[f"pulse_delay_p{PULSES_CORE}_ps_core"]
    gm, gpp, _, gd_m = group_delay_figures(model["freq"], m21)
    gc, gcpp, _, gd_c = group_delay_figures(core["freq"], c21)
    out["gd_mean_ps_model"], out["gd_pp_ps_model"] = gm * 1e12, gpp * 1e12
    out["gd_mean_ps_core"], out["gd_pp_ps_core"] = gc * 1e12, gcpp * 1e12
    out["gd_err_ps"] = float(np.max(np.abs(gd_m - gd_c))) * 1e12
    out["vsat_v"] = params["vsat"]
    return out


def summary(out, core, model, corner, vdd, temp, seconds):
    """records_<corner>.md: each figure with its source."""
    code = out["code"]
    lines = [f"# Records at {corner} ({vdd:g} V, {temp:g} C), held code {code}", "",
             f"Model: model/brivane.va fitted at {corner} from block runs of the extracted core at code {code} "
             "(brivane/modelfit.py, as the model bench fits it). Core: the extracted core (capacitance only, kit's cell form) "
             f"in the schematic top level at code {code}. Run time {seconds:.0f} s (brivane/records.py).", "",
             "| record | model | extracted core | model - core |", "|---|---|---|---|"]

    def row(what, m, c=None, err=None, fmt="{:.2f}"):
        cells = [fmt.format(m) if m is not None else "-", fmt.format(c) if c is not None else "-",
                 fmt.format(err) if err is not None else "-"]
        lines.append(f"| {what} | " + " | ".join(cells) + " |")

    row("S21 at 6 GHz (dB)", out["s21_6g_db_model"], out["s21_6g_db_core"],
        out["s21_6g_db_model"] - out["s21_6g_db_core"], "{:.3f}")
    for f in IIP3_GHZ:
        n = ghz(f)
        c = out.get(f"iip3_{n}g_dbm_core")
        row(f"IIP3 at {f:g} GHz (dBm), two tones {f:g} / {f + 0.1:g} GHz, worse sideband", out[f"iip3_{n}g_dbm_model"],
            c, out["iip3_err_db"] if c is not None else None)
    for f in P1DB_GHZ:
        n = ghz(f)
        if f == 6.0:
            row("input P1dB at 6 GHz (dBm); core: the fit's input, 3 dB steps", out["ip1db_6g_dbm_model"],
                out["ip1db_6g_dbm_core"], out["ip1db_6g_err_db"])
        elif f == P1DB_CORE_GHZ:
            row(f"input P1dB at {f:g} GHz (dBm)", out[f"ip1db_{n}g_dbm_model"], out[f"ip1db_{n}g_dbm_core"],
                out["ip1db_err_db"])
        else:
            row(f"input P1dB at {f:g} GHz (dBm)", out[f"ip1db_{n}g_dbm_model"])
    row(f"fidelity factor, least of {out['pulses_model']} pulses (pulse {out['fidelity_min_pulse_model']})",
        out["fidelity_min_model"], fmt="{:.4f}")
    row(f"fidelity factor, mean of {out['pulses_model']} pulses", out["fidelity_mean_model"], fmt="{:.4f}")
    p = PULSES_CORE
    row(f"fidelity factor of pulse {p} (core: a {p}-pulse train)", out[f"fidelity_p{p}_model"], out[f"fidelity_p{p}_core"],
        out["fidelity_err"], "{:.4f}")
    row(f"pulse delay, mean of {out['pulses_model']} pulses (ps)", out["pulse_delay_ps_model"], fmt="{:.1f}")
    row(f"pulse delay of pulse {p} (ps)", out[f"pulse_delay_p{p}_ps_model"], out[f"pulse_delay_p{p}_ps_core"],
        out["pulse_delay_err_ps"], "{:.1f}")
    row("group delay, mean over 3.1-10.6 GHz (ps)", out["gd_mean_ps_model"], out["gd_mean_ps_core"],
        out["gd_mean_ps_model"] - out["gd_mean_ps_core"], "{:.1f}")
    row("group delay, peak-to-peak over 3.1-10.6 GHz (ps)", out["gd_pp_ps_model"], out["gd_pp_ps_core"],
        out["gd_pp_ps_model"] - out["gd_pp_ps_core"], "{:.1f}")
    lines.append(f"| group delay, largest model - core difference in the band (ps) | - | - | {out['gd_err_ps']:.1f} |")
    lines += ["", "IM3 slopes (least-squares, per tone: 1:1 and 3:1 expected) and the spread of "
              "Pin + (Pfund - PIM3)/2 over the levels:", ""]
    for f in IIP3_GHZ:
        n = ghz(f)
        for source in ("model", "core"):
            if f"im3_slope_{n}g_low_{source}" not in out:
                continue
            lines.append(f"- {f:g} GHz, {source}: IM3 slopes {out[f'im3_slope_{n}g_low_{source}']:.3f} (2f1-f2) / "
                         f"{out[f'im3_slope_{n}g_high_{source}']:.3f} (2f2-f1), tone slopes "
                         f"{out[f'fund_slope_{n}g_low_{source}']:.3f} / {out[f'fund_slope_{n}g_high_{source}']:.3f}, "
                         f"spread {out[f'iip3_spread_{n}g_low_db_{source}']:.3f} / "
                         f"{out[f'iip3_spread_{n}g_high_db_{source}']:.3f} dB")
    levels = ", ".join(f"{x:g}" for x in IIP3_LEVELS_MODEL)
    lines += ["", f"Levels per tone: model {levels} dBm; core {', '.join(f'{x:g}' for x in IIP3_LEVELS_CORE)} dBm. "
              f"Pulses: Gaussian-windowed {PULSE_FC / 1e9:g} GHz carrier, sigma {PULSE_SIGMA * 1e12:.1f} ps "
              f"(spectrum 10 dB down at 3.1 and 10.6 GHz), every {PULSE_PERIOD * 1e9:g} ns, "
              f"{PULSE_EMF * 1e3:g} mV peak EMF behind 50 ohm.", ""]
    return "\n".join(lines)


# The cross-corner table of doc/records.md: (figure's label, model's name, core's name, error's name, format).
TABLE = (
    ("held code", "code", None, None, "{:.0f}"),
    ("S21 at 6 GHz (dB)", "s21_6g_db_model", "s21_6g_db_core", None, "{:.2f}"),
    ("IIP3 at 3.5 GHz (dBm, worse sideband)", "iip3_3p5g_dbm_model", None, None, "{:.2f}"),
    ("IIP3 at 6 GHz (dBm, worse sideband)", "iip3_6g_dbm_model", "iip3_6g_dbm_core", "iip3_err_db", "{:.2f}"),
    ("IIP3 at 10 GHz (dBm, worse sideband)", "iip3_10g_dbm_model", None, None, "{:.2f}"),
    *((f"input P1dB at {f:g} GHz (dBm)", f"ip1db_{ghz(f)}g_dbm_model",
       {6.0: "ip1db_6g_dbm_core", P1DB_CORE_GHZ: f"ip1db_{ghz(P1DB_CORE_GHZ)}g_dbm_core"}.get(f),
       {6.0: "ip1db_6g_err_db", P1DB_CORE_GHZ: "ip1db_err_db"}.get(f), "{:.2f}") for f in P1DB_GHZ),
    ("input P1dB, least over the band (dBm)", "ip1db_min_dbm_model", None, None, "{:.2f}"),
    (f"fidelity factor, least of {PULSES_MODEL} pulses", "fidelity_min_model", None, None, "{:.4f}"),
    (f"fidelity factor, mean of {PULSES_MODEL} pulses", "fidelity_mean_model", None, None, "{:.4f}"),
    (f"fidelity factor of pulse {PULSES_CORE}", f"fidelity_p{PULSES_CORE}_model", f"fidelity_p{PULSES_CORE}_core",
     "fidelity_err", "{:.4f}"),
    (f"pulse delay, mean of {PULSES_MODEL} pulses (ps)", "pulse_delay_ps_model", None, None, "{:.1f}"),
    (f"pulse delay of pulse {PULSES_CORE} (ps)", f"pulse_delay_p{PULSES_CORE}_ps_model",
     f"pulse_delay_p{PULSES_CORE}_ps_core", "pulse_delay_err_ps", "{:.1f}"),
    ("group delay, mean 3.1-10.6 GHz (ps)", "gd_mean_ps_model", "gd_mean_ps_core", None, "{:.1f}"),
    ("group delay, peak-to-peak 3.1-10.6 GHz (ps)", "gd_pp_ps_model", "gd_pp_ps_core", None, "{:.1f}"),
    ("group delay, largest difference of model and core over the band (ps)", None, None, "gd_err_ps", "{:.1f}"),
)


def read_figures(text):
    """{name: float} of the `name = number` lines of a run's output; a garbled number fails."""
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith(("model card", "two-tone", "p1db")):
            name, _, value = line.partition(" = ")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise RecordsError(f"not a figure: {line!r}") from None
            if not math.isfinite(found[name.strip()]):
                raise RecordsError(f"not a finite figure: {line!r}")
    return found


def collect(folder, output, corners, today=None):
    """doc/records.md from one `make records` run: FOLDER/<corner>.log (the bench's own output, its
    command.log: signoff sim prints only a digest of it) and FOLDER/records_<corner>.md (its summary)
    for each corner; a missing or short one fails."""
    folder = Path(folder)
    runs, summaries = {}, {}
    for corner in corners:
        text, md = folder / f"{corner}.log", folder / f"records_{corner}.md"
        if not text.is_file() or not md.is_file():
            raise RecordsError(f"corner {corner}: {text} or {md} is missing (did its run fail?)")
        runs[corner] = read_figures(text.read_text())
        missing = [name for row in TABLE for name in row[1:4] if name and name not in runs[corner]]
        if missing:
            raise RecordsError(f"corner {corner}: no figure {', '.join(missing)} in {text}")
        summaries[corner] = md.read_text()
        seconds = folder / f"{corner}.seconds"
        runs[corner]["wall_s"] = float(seconds.read_text()) if seconds.is_file() else float("nan")
    today = today or datetime.date.today().isoformat()
    lines = [f"Generated by `make records` from brivane/records.py on {today}, corners {', '.join(corners)}: "
             "do not edit; every figure below comes from that run.", "", "# Records with the behavioural model", "",
             "The long records run on the behavioural model (model/brivane.va), fitted at each corner from block "
             "runs of the extracted core at that corner's held code, as the model bench fits it; one point of each "
             "record runs on the extracted core itself at the same corner and code, so that the model's error stands "
             "beside every record. In the table, each cell is model / extracted core (model - core); a figure with no "
             "core point is the model's alone. No row of the specification uses these figures.", ""]
    lines += ["| record | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, model, core, err, fmt in TABLE:
        cells = []
        for corner in corners:
            got = runs[corner]
            if not model:                       # a difference alone
                cells.append(fmt.format(got[err]))
                continue
            text = " / ".join([fmt.format(got[model])] + ([fmt.format(got[core])] if core else []))
            if err:
                text += f" ({fmt.format(got[err])})"
            cells.append(text)
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    walls = [f"{runs[c]['wall_s']:.0f}" if math.isfinite(runs[c]["wall_s"]) else "-" for c in corners]
    lines.append("| wall time of the corner's run (s, two corners at a time on shared cores) | " + " | ".join(walls) + " |")
    lines += ["", "Not run here: the model's records at other supplies and temperatures than the corners', "
              "mismatch samples (--samples 0), and the core's own long records (the model stands in for them).", ""]
    for corner in corners:
        lines += [summaries[corner].replace("# Records at", "## Records at", 1).rstrip(), ""]
    Path(output).write_text("\n".join(lines))


def main():
    if sys.argv[1:2] == ["--collect"]:
        try:
            folder, output, *corners = sys.argv[2:]
            if not corners:
                raise RecordsError("usage: python3 -m brivane.records --collect FOLDER OUTPUT CORNER...")
            collect(folder, output, corners)
        except (RecordsError, OSError, ValueError) as error:
            print(f"records collection failed: {error}", file=sys.stderr)
            return 2
        return 0
    started = clock.monotonic()
    try:
        header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
        corner = os.environ.get("SIGNOFF_CORNER") or "unnamed"
        tops = bench_tops(header, netlist)
        if not modelbench.OSDI.is_file():
            raise BenchError(f"{modelbench.OSDI} is missing: `make model` compiles model/brivane.va")
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "records_core.sp"
        deck.write_text(records_deck(build_deck(header, netlist, tops)))
        with Session(folder / "records_core.log") as session:
            session.load_file(deck)
            core = core_records(session, vdd, temp)
        params, _ = modelfit.fit(core["freq"], core["s"]["S_1_1"], core["s"]["S_2_1"], core["s"]["S_2_2"],
                                 core["nfreq"], core["inoise"], core["ip1db_dbm"], core["idd"])
        card = modelfit.model_card(params, modelbench.CARD_NAME)
        (folder / f"{modelbench.CARD_NAME}.mod").write_text(
            f"* {modelbench.CARD_NAME}: fitted by brivane/records.py at {corner}, {vdd:g} V, {temp:g} C, "
            f"held code {core['code']}\n" + card)
        deck = folder / "records_model.sp"
        deck.write_text(records_deck(modelbench.model_deck(card, vdd)))
        with Session(folder / "records_model.log") as session:
            session.command(f"osdi {modelbench.OSDI.resolve()}")
            session.load_file(deck)
            model = model_records(session, vdd, temp)
        out = figures(core, model, params)
        seconds = clock.monotonic() - started
        (folder / f"records_{corner}.md").write_text(summary(out, core, model, corner, vdd, temp, seconds))
        lines = []
        for source, f, r in [("core", IIP3_CORE_GHZ, core["iip3"])] + [("model", f, model["iip3"][f]) for f in IIP3_GHZ]:
            for pin, row in r["rows"]:
                lines.append(f"two-tone {source} {f:g} GHz: pin_dbm {pin} " + " ".join(f"{x:.3f}" for x in row)
                             + "  (dBm: f1 f2 2f1-f2 2f2-f1)")
        for pin, pout in core["p1db_points"]:
            lines.append(f"p1db core {P1DB_CORE_GHZ:g} GHz: pin_dbm {pin} pout_dbm {pout:.4f}")
        lines += [f"model card: {card.strip()}", f"run time: {seconds:.0f} s"]
        lines += [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}" for name, value in out.items()]
    except Exception as error:  # noqa: BLE001 - any failure, a slip of this script's own included, exits 2
        print(f"records bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
