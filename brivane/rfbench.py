"""The rf bench of Brivane: trim, S-parameters, stability and noise in one ngspice session.

Run by signoff as `python3 -m brivane.rfbench` from the project root (command bench; its cells are ind_q8, ladder and core),
with SIGNOFF_HEADER (models, .option seed, .temp, .param vdd), SIGNOFF_NETLIST (the leaf cells),
SIGNOFF_VDD, SIGNOFF_TEMP (the measurement point) and SIGNOFF_DIR (where the deck and log go).

Sequence, in one circuit so that one mismatch sample holds throughout:
  (a) trim at 27 C and 1.2 V (same process and sample): brivane.trim.search over the code, each
      reading a one-point .sp at 6 GHz;
  (b) hold the code, move to SIGNOFF_VDD and SIGNOFF_TEMP: .sp 0.1 to 30 GHz (300 linear points,
      0.1 GHz apart, so 3.1, 6.0 and 10.6 GHz are sweep points) at the trimmed code, and for mu also
      at codes 0 and 15;
  (c) .noise 3.1 to 10.6 GHz, 76 linear points, at the trimmed code from a plain source: EMF plus
      a noiseless 50 ohm whose 290 K noise the measurement adds (F = 1 + inoise^2/(4 k T0 Rs)),
      RFOUT into a noiseless 50 ohm. Port sources hold their 50 ohm
      (at the circuit temperature) in every analysis, so the fixture switches between the port pair
      and the noise pair with selector resistors (1 mOhm on, 1 TOhm off, both noiseless): the
      off pair loads the ports by 1e-11 relative, the on pair adds 2e-5 of 50 ohm in series.
Prints the figures as `name = number` lines and nothing else in that form; the trim table as
"trim: code N -> X dB". Besides the rows' figures: the held code (code), mu_min_2g30 (mu's least
value from 2 to 30 GHz over the held code and codes 0 and 15, away from the AC-coupling edge that
sets mu_min at 0.1 GHz: design review V9), s11_lo_max_db (2.9 to 3.5 GHz, design review R4),
tilt_db = S21(10.6 GHz) - S21(6 GHz) (R5), s21_min_c15_db (the band minimum at code 15, R6), and the
supply current i_vdd_ma and M1's current i_m1_ma
at the measurement point (R11: printed for each mismatch sample), and on the product's top only
i_m1_ma (the DC current of Ls), i_rep_ma (the replica's source resistor) and mirror_ratio =
I(M1) / (18 I(replica)) (design review V5). From the held code's sweep (b) also s22_max_db (the worst
|S22| over 3.1-10.6 GHz, design review Y4), gd_pp_ps (the peak-to-peak group delay of S21 over the
band: band_group_delay_pp) and fidelity (the impulse-radio pulse's fidelity factor through S21:
impulse_fidelity). Any simulation or measurement failure exits non-zero (status 2).

Supply (design review Z1): a corner's params lbond (H) and rbond (ohm), which signoff passes as
SIGNOFF_LBOND and SIGNOFF_RBOND, go in series between the ideal VDD source and the macro's VDD pin
(supply_fixture); a corner without them, or with 0, keeps the ideal source's very line, so its deck
is the same text as before.

For the project's tests only, BRIVANE_RF_TOP names a file that replaces
circuits/brivane.spice (a stand-in `brivane`); the bench then says so on stdout.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from brivane import measure, trim
from brivane.measure import MeasureError
from brivane.ngsession import NgspiceError, Session
from brivane.trim import TrimError

BAND = (3.1e9, 10.6e9)
BAND_EDGE_LOW = (2.9e9, 3.5e9)  # design review R4: the ladder's low edge with the VB1 decap
TABLE_GHZ = (3.1, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 10.6)  # the band table printed as text
# M1's current is the DC current of Ls (series and shunt resistor of its ind_q8, outside the core), and
# the replica's current that of its source resistor at the top level (XRSR, beside Ls): probes outside
# the core, so that they read the same on the schematic and on the extracted core, whose devices are
# renumbered.
M1_CURRENT = "abs(@r.xdut.xls.r1[i] + @r.xdut.xls.r2[i])"
REPLICA_CURRENT = "abs(@n.xdut.xrsr.nr1[ibody])"
MIRROR_N = 18  # M1 has 18 RF cells, the replica one (circuits/bias.spice)
MU_SPAN = (0.1e9, 30e9)
MU_SPAN_RF = (2e9, 30e9)  # design review V9: away from the AC-coupling edge at 0.1 GHz
F_TRIM = 6e9
TARGET_DB = 10.0
WINDOW_DB = 0.5
TRIM_TEMP, TRIM_VDD = 27.0, 1.2
SP_SWEEP = "sp lin 300 0.1e9 30e9"      # 0.1 GHz steps
NOISE_SWEEP = "noise v(rfout) vns lin 76 3.1e9 10.6e9"  # 0.1 GHz steps; lower case: see ngsession
R_ON, R_OFF = 1e-3, 1e12
TOPS = ("circuits/brivane.spice",)  # the core comes from the configuration's cells

FIXTURE_DUT = """\
* ---- rf bench fixture ----
.param code=8 r_sp=1e-3 r_nz=1e12 amp=0
Xdut RFIN RFOUT IREF D3 D2 D1 D0 EN VDD VSS brivane
Vvss VSS 0 0
Vdd VDD 0 {vdd}
* IREF: 50 uA from VDD into the macro's IREF pin (an ideal bench reference)
Iref VDD IREF 50u
* Code pins: 0 or vdd by bit, each through 1 kOhm
Vd3 D3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd2 D2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd1 D1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd0 D0s 0 {vdd*(code-2*floor(code/2))}
Rd3 D3s D3 1k
Rd2 D2s D2 1k
Rd1 D1s D1 1k
Rd0 D0s D0 1k
* EN (1 = on): high, through 1 kOhm like the code pins
Ven ENs 0 {vdd}
Ren ENs EN 1k
* The pins' pads and ESD pairs are the macro's own (the drawn pad block rfpad in the top level)
"""

# The ports, the noise pair and the tone source, shared with the model bench's fixture (brivane/modelbench.py).
FIXTURE_PORTS = """\
* S-parameter ports (each holds its own 50 ohm; DC-free, the macro is AC-coupled)
Vp1 P1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 P2 0 dc 0 ac 0 portnum 2 z0 50
Rsel_p1 P1 RFIN {r_sp} noisy=0
Rsel_p2 P2 RFOUT {r_sp} noisy=0
* Noise and tone fixture: EMF with a noiseless 50 ohm, whose 4kT0Rs (290 K) the measurement adds
* (ngspice-45 puts a resistor's noise at 27 C + T for an instance temp=T, so temp=16.85 would
* read 317 K); RFOUT into a noiseless 50 ohm
* The same EMF carries the p1db bench's 6 GHz tone (peak amp; 0 in every other analysis).
Vns NS 0 dc 0 ac 1 sin(0 {amp} 6e9)
Rns NS NSR 50 noisy=0
Rsel_ns NSR RFIN {r_nz} noisy=0
Rnl NL 0 50 noisy=0
Rsel_nl RFOUT NL {r_nz} noisy=0
"""
FIXTURE = FIXTURE_DUT + FIXTURE_PORTS


SUPPLY_IDEAL = "Vdd VDD 0 {vdd}\n"  # FIXTURE_DUT's supply line
BOND_PARAMS = ("lbond", "rbond")


class BenchError(RuntimeError):
    pass


def supply_fixture(lbond=0.0, rbond=0.0):
    """The supply's lines: the ideal source Vdd, then lbond (H) and rbond (ohm) in series to the macro's VDD.

    An element whose value is 0 is left out (ngspice sets a 0 ohm resistor to 1e-12 ohm with a warning),
    and with both 0 the text is SUPPLY_IDEAL itself. The source keeps its name Vdd, so that vdd#branch
    still reads the supply current. A negative or non-finite value raises BenchError."""
    values = []
    for name, value in zip(BOND_PARAMS, (lbond, rbond)):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise BenchError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{name} = {value!r}: a bond wire's value must be finite and not negative")
        values.append(value)
    lbond, rbond = values
    if lbond == 0 and rbond == 0:
        return SUPPLY_IDEAL
    lines = [f"* supply bond wire (design review Z1): lbond {lbond:g} H, rbond {rbond:g} ohm from the corner",
             "Vdd VDDS 0 {vdd}"]
    node = "VDDS"
    if lbond > 0:
        after = "VDDB" if rbond > 0 else "VDD"
        lines.append(f"Lbond {node} {after} {lbond:.12g}")
        node = after
    if rbond > 0:
        lines.append(f"Rbond {node} VDD {rbond:.12g}")
    return "\n".join(lines) + "\n"


def bond_from_environment(environ=None):
    """(lbond, rbond) from SIGNOFF_LBOND and SIGNOFF_RBOND: 0 where the corner has none (the variable
    absent); a variable that is set but empty, not a number, negative or non-finite raises BenchError."""
    environ = os.environ if environ is None else environ
    out = []
    for name in BOND_PARAMS:
        key = f"SIGNOFF_{name.upper()}"
        if key not in environ:
            out.append(0.0)
            continue
        try:
            value = float(environ[key])
        except ValueError:
            raise BenchError(f"${key} = {environ[key]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"${key} = {environ[key]!r}: a bond wire's value must be finite and not negative")
        out.append(value)
    return tuple(out)


def bench_tops(*paths):
    """The top-level files (the product's, or BRIVANE_RF_TOP's stand-in for the tests, which is said
    on stdout), after checking that they and `paths` exist: a missing file raises BenchError."""
    tops = TOPS
    if os.environ.get("BRIVANE_RF_TOP"):
        tops = tuple(os.environ["BRIVANE_RF_TOP"].split(os.pathsep))
        print(f"stand-in top level for tests: {' '.join(tops)} (not the product)")
    for path in (*paths, *tops):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    return tops


def build_deck(header, netlist, tops=TOPS, supply=SUPPLY_IDEAL):
    """The deck's text: header, leaf cells, the levels above, the fixture with `supply`'s lines
    (supply_fixture) in place of the ideal source."""
    if FIXTURE.count(SUPPLY_IDEAL) != 1 or not supply.endswith("\n"):
        raise BenchError("the fixture's supply line is not where the bench expects it")
    lines = ["* brivane rf bench (brivane/rfbench.py)", f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"']
    lines += [f".include {top}" for top in tops]
    return "\n".join(lines) + "\n" + FIXTURE.replace(SUPPLY_IDEAL, supply) + ".end\n"


def band_group_delay_pp(freq, s21):
    """Peak-to-peak group delay (s) of S21 over the band 3.1-10.6 GHz, whose both ends must be sweep
    points (a sweep that misses part of the band fails). The delay is measure.group_delay's, read on
    the band and one sweep point beyond each edge, as the records bench reads it
    (records.group_delay_figures)."""
    from brivane import records  # here, not at the top: records imports this module

    f = measure._real_array(freq, "frequency")
    if f.size != np.size(s21):
        raise MeasureError(f"{f.size} frequencies but {np.size(s21)} S21 values")
    for edge in BAND:
        measure.at(f, f, edge)  # fails unless the edge is a sweep point
    return records.group_delay_figures(f, s21)[1]


FIDELITY_LEAD = 200e-12  # the output's slot opens this much before the input pulse's own slot (see below)
FIDELITY_OUTSIDE_MAX = 1e-3  # the largest share of the pulse's energy outside the sweep, or of the output's outside its slot


def impulse_fidelity(freq, s21):
    """Fidelity factor of the records bench's impulse-radio pulse through S21(f): the same source pulse
    (records.pulse: Gaussian-windowed 6.85 GHz carrier, 10 dB down at 3.1 and 10.6 GHz) and the same
    definition (measure.fidelity: the signed, normalised cross-correlation of source and output pulse,
    at its peak over the delay, within a slot of one pulse period, on the records' 1 ps grid).

    The sweep must be uniform, f_k = k df for whole k >= 1 (the rf bench's 0.1-30 GHz, df 0.1 GHz). The
    output is the periodic response on that grid: the pulse, sampled every 1 ps over 1/df (10 ns) and
    centred at records.PULSE_T0, is transformed (DFT), each bin k df inside the sweep multiplied by
    S21 there, and transformed back. S21 is taken as 0 outside the sweep: below its first point (the
    DC bin: the macro is AC-coupled) and above its last (30 GHz). The pulse's energy in those bins is
    computed and must stay under FIDELITY_OUTSIDE_MAX of its whole (2.1e-5 for 0.1-30 GHz), or the
    sweep is too short and the figure fails. S21 is b2/a1, so the output is the pulse's own shape
    through the two-port between 50 ohm ports; the factor is scale-free.
    The output's slot opens FIDELITY_LEAD (200 ps) before the input pulse's own slot, so that delays
    from -200 ps to 1.14 ns lie inside the lag range (the test's pad has a delay of a few ps, at the
    edge of the records' range from 0). The slot must hold all but FIDELITY_OUTSIDE_MAX of the output's
    energy over the period (in the records' train the rest would fall into the next pulse's slot), and
    the output's energy centre must lie two sigma (129 ps) inside the lag range at both ends, or the
    figure fails: a pulse delayed or ringing beyond its slot is not measured (measure.fidelity alone
    catches only a correlation peak at the range's very end, not a lower carrier peak inside it)."""
    from brivane import records  # here, not at the top: records imports this module

    f = measure._real_array(freq, "frequency")
    h = measure._complex_array(np.atleast_1d(s21), "S21")
    if f.size != h.size:
        raise MeasureError(f"{f.size} frequencies but {h.size} S21 values")
    if f.size < 3 or np.any(np.diff(f) <= 0):
        raise MeasureError("fidelity: the sweep must hold three points or more, rising")
    df = (f[-1] - f[0]) / (f.size - 1)
    first = f[0] / df
    if abs(first - round(first)) > 1e-6 or round(first) < 1 or np.any(np.abs(np.diff(f) - df) > 1e-6 * df):
        raise MeasureError("fidelity: the sweep must be uniform, at whole multiples of its step")
    points = 1 / (df * records.GRID)
    if abs(points - round(points)) > 1e-6:
        raise MeasureError(f"fidelity: the step {df:g} Hz does not give a whole number of {records.GRID:g} s samples")
    n = int(round(points))
    t = records.GRID * np.arange(n)
    x = np.fft.rfft(records.pulse(t - records.PULSE_T0))
    k = int(round(first)) + np.arange(f.size)
    if k[-1] >= x.size:
        raise MeasureError("fidelity: the sweep reaches beyond the 1 ps grid's Nyquist frequency")
    energy = np.abs(x) ** 2
    energy[1:] *= 2  # each bin above DC stands for its negative-frequency twin too
    outside = 1 - energy[k].sum() / energy.sum()
    if outside > FIDELITY_OUTSIDE_MAX:
        raise MeasureError(f"fidelity: {outside:.3g} of the pulse's energy lies outside the sweep "
                           f"{f[0]:g}..{f[-1]:g} Hz (at most {FIDELITY_OUTSIDE_MAX:g})")
    y = np.zeros_like(x)
    y[k] = x[k] * h
    out = np.fft.irfft(y, n)
    centre = records.PULSE_T0 - FIDELITY_LEAD
    start = centre - records.PULSE_HALF
    slot = (t >= start - 0.5 * records.GRID) & (t < start + records.PULSE_PERIOD - 0.5 * records.GRID)
    total = float(np.sum(out * out))
    if not total > 0:
        raise MeasureError("fidelity: the output is silent")
    inside = out[slot] ** 2
    left = 1 - float(np.sum(inside)) / total
    if left > FIDELITY_OUTSIDE_MAX:
        raise MeasureError(f"fidelity: {left:.3g} of the output pulse's energy lies outside its slot "
                           f"(at most {FIDELITY_OUTSIDE_MAX:g}): it rings or is delayed beyond the slot")
    centre_delay = float(np.sum(t[slot] * inside) / np.sum(inside)) - records.PULSE_T0
    reach = (-FIDELITY_LEAD + 2 * records.PULSE_SIGMA,
             records.PULSE_PERIOD - 2 * records.PULSE_HALF - FIDELITY_LEAD - 2 * records.PULSE_SIGMA)
    if not reach[0] <= centre_delay <= reach[1]:
        raise MeasureError(f"fidelity: the output pulse's energy centre is {centre_delay * 1e12:.0f} ps after the "
                           f"input's, outside {reach[0] * 1e12:.0f}..{reach[1] * 1e12:.0f} ps: it left its slot")
    fid, _ = measure.fidelity(t, out, records.pulse, records.PULSE_HALF, [centre], records.PULSE_PERIOD,
                              records.GRID, records.GRID)
    return float(fid[0])


class Bench:
    """The rf measurements on one loaded fixture."""

    def __init__(self, session):
        self.s = session
        self.state = {}

    def point(self, temp, **params):
        changed = {name: value for name, value in params.items() if self.state.get(name) != value}
        self.s.set_point(temp=temp, **changed)
        self.state.update(changed)

    def sparams(self, code, vdd, temp, sweep=SP_SWEEP, points=300):
        self.point(temp, code=code, vdd=vdd, r_sp=R_ON, r_nz=R_OFF)
        plot = self.s.pick(self.s.run(sweep), "S_2_1")
        freq = self.s.vector("frequency", plot, points).real
        return freq, {name: self.s.vector(name, plot, points) for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")}

    def s21_6g(self, code, vdd=TRIM_VDD, temp=TRIM_TEMP):
        _, s = self.sparams(code, vdd, temp, sweep=f"sp lin 1 {F_TRIM:g} {F_TRIM:g}", points=1)
        return measure.db(s["S_2_1"][0])

    def mu_min(self, code, vdd, temp):
        """(least mu over 0.1-30 GHz, frequencies, S-parameters, least mu over 2-30 GHz)."""
        freq, s = self.sparams(code, vdd, temp)
        values = measure.mu(s["S_1_1"], s["S_2_1"], s["S_1_2"], s["S_2_2"])
        return measure.band_min(freq, values, *MU_SPAN), freq, s, measure.band_min(freq, values, *MU_SPAN_RF)

    def supply(self, code, vdd, temp, product=True):
        """Operating point at the measurement point: supply current and (product top only) M1's current, mA."""
        self.point(temp, code=code, vdd=vdd, r_sp=R_ON, r_nz=R_OFF)
        plot = self.s.pick(self.s.run("op"), "vdd#branch")
        out = {"i_vdd_ma": -1e3 * float(self.s.vector("vdd#branch", plot, 1).real[0])}
        if product:
            self.s.command(f"let rf_im1 = {M1_CURRENT}")
            self.s.command(f"let rf_irep = {REPLICA_CURRENT}")
            out["i_m1_ma"] = 1e3 * float(self.s.vector("rf_im1", None, 1).real[0])
            out["i_rep_ma"] = 1e3 * float(self.s.vector("rf_irep", None, 1).real[0])
            out["mirror_ratio"] = out["i_m1_ma"] / (MIRROR_N * out["i_rep_ma"])
        return out

    def tran(self, analysis, name="rfout"):
        """(time, `name`) of one transient that keeps those two vectors alone; its plots are destroyed after.

        `save` is lost at every alterparam and reset (the circuit is parsed anew), so it is given again
        before each run: without it the extracted core's every node is kept (about 2.5 GB a p1db run)."""
        self.s.command(f"save {name}")
        made = self.s.run(analysis)
        plot = self.s.pick(made, name)
        kept = set(self.s.vectors(plot))
        if kept != {"time", name}:
            raise BenchError(f"the transient kept {len(kept)} vectors, not time and {name}")
        record = self.s.vector("time", plot).real, self.s.vector(name, plot).real
        for made_plot in made:
            self.s.command(f"destroy {made_plot}")
        return record

    def noise(self, code, vdd, temp):
        self.point(temp, code=code, vdd=vdd, r_sp=R_OFF, r_nz=R_ON)
        plot = self.s.pick(self.s.run(NOISE_SWEEP), "inoise_spectrum")
        return self.s.vector("frequency", plot, 76).real, self.s.vector("inoise_spectrum", plot, 76).real


def figures(session, meas_vdd, meas_temp, report=print, product=True):
    """Run the whole sequence on a loaded session; return {name: value} and report the trim table."""
    bench = Bench(session)
    result = trim.search(lambda code: bench.s21_6g(code), TARGET_DB, 4)
    for code, value in result.readings.items():
        report(f"trim: code {code} -> {value:.3f} dB")
    code = result.code
    out = {"code": code, "trim_err_db": result.reading - TARGET_DB}
    out["in_window"] = 1 if abs(out["trim_err_db"]) <= WINDOW_DB else 0
    out["trim_temp"], out["trim_vdd"] = TRIM_TEMP, TRIM_VDD
    out["meas_temp"], out["meas_vdd"] = meas_temp, meas_vdd

    mu_trim, freq, s, mu_rf_trim = bench.mu_min(code, meas_vdd, meas_temp)
    s11_db, s21_db = measure.db(s["S_1_1"]), measure.db(s["S_2_1"])
    out["s11_max_db"] = measure.band_max(freq, s11_db, *BAND)
    out["s21_min_db"] = measure.band_min(freq, s21_db, *BAND)
    out["s21_6g_db"] = measure.at(freq, s21_db, F_TRIM)
    out["s11_lo_max_db"] = measure.band_max(freq, s11_db, *BAND_EDGE_LOW)
    out["tilt_db"] = measure.at(freq, s21_db, BAND[1]) - out["s21_6g_db"]
    s22_db = measure.db(s["S_2_2"])
    out["s22_max_db"] = measure.band_max(freq, s22_db, *BAND)
    out["gd_pp_ps"] = band_group_delay_pp(freq, s["S_2_1"]) * 1e12
    out["fidelity"] = impulse_fidelity(freq, s["S_2_1"])
    nfreq, inoise = bench.noise(code, meas_vdd, meas_temp)
    out["nf_mean_db"] = measure.nf_mean_db(nfreq, inoise, *BAND, source_in_inoise=False)
    nf_db = measure.nf_db(inoise, source_in_inoise=False)
    report(f"band at code {code}, {meas_vdd:g} V, {meas_temp:g} C: f GHz, S11 dB, S21 dB, S22 dB, NF dB")
    for f0 in TABLE_GHZ:
        report(f"band: {f0:5.1f} {measure.at(freq, s11_db, f0 * 1e9):7.2f} {measure.at(freq, s21_db, f0 * 1e9):7.2f} "
               f"{measure.at(freq, s22_db, f0 * 1e9):7.2f} {measure.at(nfreq, nf_db, f0 * 1e9):6.2f}")
    out["nf_6g_db"] = measure.at(nfreq, measure.nf_db(inoise, source_in_inoise=False), F_TRIM)
    out["mu_min_trim"] = mu_trim
    if code == 0:
        out["mu_min_c0"], mu_rf_c0 = mu_trim, mu_rf_trim
    else:
        out["mu_min_c0"], _, _, mu_rf_c0 = bench.mu_min(0, meas_vdd, meas_temp)
    if code == 15:
        out["mu_min_c15"], s15, mu_rf_c15 = mu_trim, s, mu_rf_trim
    else:
        out["mu_min_c15"], _, s15, mu_rf_c15 = bench.mu_min(15, meas_vdd, meas_temp)
    out["s21_min_c15_db"] = measure.band_min(freq, measure.db(s15["S_2_1"]), *BAND)
    out["mu_min"] = min(out["mu_min_trim"], out["mu_min_c0"], out["mu_min_c15"])
    out["mu_min_2g30"] = min(mu_rf_trim, mu_rf_c0, mu_rf_c15)
    out.update(bench.supply(code, meas_vdd, meas_temp, product))
    return out


ORDER = ("s11_max_db", "s21_min_db", "s21_6g_db", "nf_mean_db", "nf_6g_db", "mu_min", "mu_min_trim", "mu_min_c0",
         "mu_min_c15", "mu_min_2g30", "code", "trim_err_db", "in_window", "trim_temp", "trim_vdd", "meas_temp", "meas_vdd",
         "s11_lo_max_db", "tilt_db", "s21_min_c15_db", "s22_max_db", "gd_pp_ps", "fidelity", "i_vdd_ma", "i_m1_ma",
         "i_rep_ma", "mirror_ratio")


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set (the bench is run by signoff, or by a test that sets it)")
    return value


def main():
    try:
        header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        meas_vdd, meas_temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        tops = TOPS
        if os.environ.get("BRIVANE_RF_TOP"):
            tops = tuple(os.environ["BRIVANE_RF_TOP"].split(os.pathsep))
            print(f"stand-in top level for tests: {' '.join(tops)} (not the product)")
        for top in tops:
            if not Path(top).is_file():
                raise BenchError(f"{top} is missing (run from the project root)")
        supply = supply_fixture(*bond_from_environment())
        deck = folder / "rf.sp"
        deck.write_text(build_deck(header, netlist, tops, supply))
        with Session(folder / "rf.log") as session:
            session.load_file(deck)
            out = figures(session, meas_vdd, meas_temp, product=tops == TOPS)
    except (NgspiceError, MeasureError, TrimError, BenchError, OSError, ValueError) as error:
        print(f"rf bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for name in ORDER:
        if name not in out:  # i_m1_ma: the stand-in top of the tests has no M1
            continue
        value = out[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
