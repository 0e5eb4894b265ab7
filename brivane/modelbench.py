"""The model bench of Brivane: block runs of the core, the model's fit, and the model simulated.

Run by signoff as `python3 -m brivane.modelbench` (command bench; its cells are the top level's:
ind_q8, ladder and the core, extracted) with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD,
SIGNOFF_TEMP and SIGNOFF_DIR. At one corner, in one run:
  (a) block runs of the core in the rf bench's fixture (brivane.rfbench), one ngspice session so
      that one mismatch sample holds: the production trim at 1.2 V and 27 C (the held code, as the
      rf bench finds it); then at the corner's supply and temperature and the held code,
      S-parameters 0.1 to 30 GHz, .noise 3.1 to 10.6 GHz, the supply current, and compression at
      6 GHz (a 6 GHz tone at -40 dBm for the small-signal gain, then -23, -20, -17 ... dBm up to
      the first point compressed by 1 dB: brivane.p1dbbench.sweep);
  (b) the model's parameters fitted from them (brivane.modelfit.fit), its .model card written to
      brivane_fit.mod in SIGNOFF_DIR;
  (c) the model (model/brivane.va, compiled by `make model` into build/model/brivane.osdi)
      simulated in the same fixture without the core (the pads are part of the fitted model):
      S-parameters, .noise, and compression from a 6 GHz tone in 1 dB steps.
Prints s21_err_db = |S21 of the model - S21 of the core| at 6 GHz in dB (the row model_s21), the
model's and the core's S21 at 6 GHz, band-mean NF and input P1dB, the worst S21 difference across
the band, the fitted parameters that a fault would move (a0_db, en_white, en_f2, vsat, idd_ma ...)
and the fit's own band error. Any simulation, measurement or fit failure exits non-zero (status 2).

For the project's tests only, BRIVANE_RF_TOP names a file that replaces circuits/brivane.spice
(as in the rf bench); the bench then says so on stdout.
"""

import math
import sys
from pathlib import Path

import numpy as np

from brivane import measure, modelfit, p1dbbench, trim
from brivane.measure import MeasureError
from brivane.ngsession import NgspiceError, Session
from brivane.rfbench import (bench_tops, BAND, F_TRIM, FIXTURE_PORTS, NOISE_SWEEP, TARGET_DB, Bench, BenchError,
                             _environment, build_deck)
from brivane.trim import TrimError

OSDI = Path("build/model/brivane.osdi")
CARD_NAME = "brivane_fit"
# Core compression: the p1db bench's levels (the small-signal level, then a bracket from -23 dBm).
CORE_LEVELS = p1dbbench.PIN_DBM
# Model compression: the model is cheap, so 1 dB steps.
MODEL_LEVELS = (-40, *range(-30, 1))

MODEL_FIXTURE = """\
* ---- the model in the rf bench's fixture, without the core and its pads ----
.param code=0 r_sp=1e-3 r_nz=1e12 amp=0
N1 RFIN RFOUT VDD VSS {card}
Vvss VSS 0 0
Vdd VDD 0 {{vdd}}
"""


def model_deck(card_text, vdd):
    name = card_text.split()[1]
    return ("* brivane behavioural model (brivane/modelbench.py)\n" + f".param vdd={vdd:.12g}\n" + card_text +
            MODEL_FIXTURE.format(card=name) + FIXTURE_PORTS + ".end\n")


def compression(bench, code, vdd, temp, levels):
    """(small-signal gain dB, input P1dB dBm) from a tone sweep; a sweep that never compresses fails."""
    pin, pout = p1dbbench.sweep(bench, code, vdd, temp, levels=levels)
    p1dbbench.check_bracket(pin, pout)
    return pout[0] - pin[0], measure.p1db(pin, pout, small_signal_points=1), list(zip(pin, pout))


def core_runs(session, vdd, temp):
    bench = Bench(session)
    held = trim.search(lambda c: bench.s21_6g(c), TARGET_DB, 4).code
    freq, s = bench.sparams(held, vdd, temp)
    nfreq, inoise = bench.noise(held, vdd, temp)
    idd = bench.supply(held, vdd, temp, product=False)["i_vdd_ma"] * 1e-3
    gain, ip1db, points = compression(bench, held, vdd, temp, CORE_LEVELS)
    return {"code": held, "freq": freq, "s": s, "nfreq": nfreq, "inoise": inoise.real, "idd": idd,
            "gain_ss_db": gain, "ip1db_dbm": ip1db, "points": points}


def model_runs(session, vdd, temp):
    bench = Bench(session)
    freq, s = bench.sparams(0, vdd, temp)
    nfreq, inoise = bench.noise(0, vdd, temp)
    gain, ip1db, points = compression(bench, 0, vdd, temp, MODEL_LEVELS)
    return {"freq": freq, "s": s, "nfreq": nfreq, "inoise": inoise.real, "gain_ss_db": gain, "ip1db_dbm": ip1db,
            "points": points}


def figures(core, model, params, fit_errors):
    """The printed figures: the row's s21_err_db, the model's and the core's figures, the parameters."""
    out = {}
    c21, m21 = measure.db(core["s"]["S_2_1"]), measure.db(model["s"]["S_2_1"])
    out["core_s21_6g_db"] = measure.at(core["freq"], c21, F_TRIM)
    out["model_s21_6g_db"] = measure.at(model["freq"], m21, F_TRIM)
    out["s21_err_db"] = abs(out["model_s21_6g_db"] - out["core_s21_6g_db"])
    if not np.allclose(core["freq"], model["freq"], rtol=1e-9):
        raise MeasureError("the model's and the core's sweeps differ")
    out["s21_band_err_db"] = measure.band_max(core["freq"], np.abs(m21 - c21), *BAND)
    out["core_nf_mean_db"] = measure.nf_mean_db(core["nfreq"], core["inoise"], *BAND, source_in_inoise=False)
    out["model_nf_mean_db"] = measure.nf_mean_db(model["nfreq"], model["inoise"], *BAND, source_in_inoise=False)
    out["core_ip1db_dbm"], out["model_ip1db_dbm"] = core["ip1db_dbm"], model["ip1db_dbm"]
    out["core_gain_ss_db"], out["model_gain_ss_db"] = core["gain_ss_db"], model["gain_ss_db"]
    out["code"] = core["code"]
    out["fit_err_db"], out["fit_err_deg"] = fit_errors["fit_err_db"], fit_errors["fit_err_deg"]
    out["a0_db"] = 20 * math.log10(abs(params["a0"]))
    out["fl_ghz"], out["fh_ghz"] = params["fl"] / 1e9, params["fh"] / 1e9
    out["rout_ohm"], out["vsat_v"] = params["rout"], params["vsat"]
    out["en_white"], out["en_f2"] = params["en_white"], params["en_f2"]
    out["idd_ma"] = params["idd"] * 1e3
    return out


ORDER = ("s21_err_db", "model_s21_6g_db", "core_s21_6g_db", "s21_band_err_db", "model_nf_mean_db", "core_nf_mean_db",
         "model_ip1db_dbm", "core_ip1db_dbm", "model_gain_ss_db", "core_gain_ss_db", "code", "fit_err_db",
         "fit_err_deg", "a0_db", "fl_ghz", "fh_ghz", "rout_ohm", "vsat_v", "en_white", "en_f2", "idd_ma")


def main():
    try:
        header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
        tops = bench_tops(header, netlist)
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing: `make model` compiles model/brivane.va")
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "core.sp"
        deck.write_text(build_deck(header, netlist, tops))
        with Session(folder / "core.log") as session:
            session.load_file(deck)
            core = core_runs(session, vdd, temp)
        params, fit_errors = modelfit.fit(core["freq"], core["s"]["S_1_1"], core["s"]["S_2_1"], core["s"]["S_2_2"],
                                          core["nfreq"], core["inoise"], core["ip1db_dbm"], core["idd"])
        card = modelfit.model_card(params, CARD_NAME)
        (folder / f"{CARD_NAME}.mod").write_text(
            f"* {CARD_NAME}: fitted by brivane/modelbench.py at {vdd:g} V, {temp:g} C, held code {core['code']}\n" + card)
        deck = folder / "model.sp"
        deck.write_text(model_deck(card, vdd))
        with Session(folder / "model.log") as session:
            session.command(f"osdi {OSDI.resolve()}")
            session.load_file(deck)
            model = model_runs(session, vdd, temp)
        out = figures(core, model, params, fit_errors)
    except (NgspiceError, MeasureError, TrimError, BenchError, OSError, ValueError) as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    for pin, pout in core["points"]:
        print(f"core compression: pin_dbm {pin} pout_dbm {pout:.4f}")
    print(f"model card: {card.strip()}")
    for name in ORDER:
        value = out[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
