"""The s2p bench of Brivane: the Touchstone file and the datasheet's curves at one corner.

Run by signoff as `python3 -m brivane.s2pbench` (command bench, like rf; `make s2p` runs it at the
five corners) with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP and
SIGNOFF_DIR. One ngspice session on the rf bench's fixture (brivane.rfbench.build_deck), so that
one mismatch sample holds throughout:
  (a) the production trim at 27 C and 1.2 V (brivane.trim.search on S21 at 6 GHz), as the rf
      bench does: the held code;
  (b) the trim table: S21 at 6 GHz for every code 0 to 15 at 1.2 V, 27 C (the corner's process,
      resistor and capacitor corners); the codes that (a) read must read the same again;
  (c) at SIGNOFF_VDD and SIGNOFF_TEMP and the held code: S-parameters 0.1 to 30 GHz (the rf
      bench's sweep, 300 points 0.1 GHz apart), .noise 3.1 to 10.6 GHz (the rf bench's
      Bench.noise; NF by measure.nf_db with the 290 K source noise added), and the group delay
      of S21 over 3.1 to 10.6 GHz from its phase (measure.group_delay);
  (d) compression at 6 GHz at the held code (brivane.p1dbbench.sweep and compression: -40 dBm,
      then -26 dBm up in 3 dB steps to the first point compressed by 1 dB or more).
Reference planes are the RF pins, outside the drawn pad blocks (rfpad), in 50 ohm.

Writes into SIGNOFF_DIR:
  brivane_<corner>.s2p   Touchstone v1 (`# Hz S RI R 50`, order S11 S21 S12 S22), 0.1 to 30 GHz,
                         with comment lines: corner, VDD, temperature, held code, source, generator;
  brivane_<corner>.json  the corner, the held code, the source, NF(f), the trim table, the
                         compression sweep and the group delay, and the printed figures.
Prints `name = number`: held_code, s21_6g_db, s11_max_db, s21_min_db, s22_max_db and s12_max_db
(the worst output match and the worst reverse isolation, 3.1 to 10.6 GHz), nf_mean_db, gd_mean_ps
and gd_spread_ps (mean and max - min of the group delay, 3.1 to 10.6 GHz), gain_ss_held_db and
ip1db_held_dbm (a sweep that never compresses prints its top input as a lower bound and says so).
No row judges them (like the noise bench). Any simulation or measurement failure exits non-zero
(status 2) and writes no .s2p or JSON file (the deck s2p.sp and the log s2p.log stay).

The source line says what SIGNOFF_NETLIST held: the extracted core in the kit's cell form (the
sign-off configuration's `extracted` key), Magic's split form, or the schematic (`signoff sim
--schematic`). For the project's tests
only, BRIVANE_RF_TOP names a file that replaces circuits/brivane.spice, and the source says so.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from brivane import measure, p1dbbench, touchstone, trim
from brivane.measure import MeasureError
from brivane.ngsession import NgspiceError, Session
from brivane.rfbench import (bench_tops, BAND, F_TRIM, SP_SWEEP, TARGET_DB, TOPS, TRIM_TEMP, TRIM_VDD, WINDOW_DB, Bench,
                             BenchError, _environment, build_deck)
from brivane.touchstone import TouchstoneError
from brivane.trim import TrimError

CODES = range(16)
GENERATOR = "brivane/s2pbench.py (make s2p: signoff sim signoff/brivane.toml s2p --corner C --samples 0)"
SOURCE_EXTRACTED = "extracted core in the kit's cell form inside the schematic top level"
SOURCE_SPLIT = "extracted core in Magic's split form (a finger an instance) inside the schematic top level"
SOURCE_SCHEMATIC = "schematic core inside the schematic top level"
SOURCE_STAND_IN = "stand-in top level for tests (not the product)"
# The extracted core opens with this line: "by the project" for the configuration's own netlist (the
# kit's cell form, layout/cellform.py, its `extracted` key), "by Magic" for Magic's split form
EXTRACTED_MARK = re.compile(r"^\*\s*core, extracted by (Magic|the project)", re.M)
SCHEMATIC_MARK = re.compile(r"^\s*\.subckt\s+lna_in\b", re.M | re.I)  # a block that only the schematic core holds
SP_POINTS = 300
NOISE_POINTS = 76
REPEAT_DB = 1e-6  # the trim table's codes read twice in one circuit must agree


def source_of(netlist_text, stand_in=False):
    """What the simulated netlist held: the extracted core, the schematic core or a test's stand-in."""
    if stand_in:
        return SOURCE_STAND_IN
    mark = EXTRACTED_MARK.search(netlist_text)
    schematic = bool(SCHEMATIC_MARK.search(netlist_text))
    if bool(mark) == schematic:
        raise BenchError("SIGNOFF_NETLIST holds " + ("both an extracted and a schematic core" if mark else
                                                      "neither an extracted nor a schematic core"))
    if not mark:
        return SOURCE_SCHEMATIC
    return SOURCE_EXTRACTED if mark.group(1) == "the project" else SOURCE_SPLIT


def model_sections(header_text):
    """The kit's library sections that the header loads (mos_ss, res_wcs, ...): the corner's process,
    resistor and capacitor corners as simulated."""
    sections = re.findall(r"^\s*\.lib\s+\S+\s+(\S+)", header_text, re.M | re.I)
    if not sections:
        raise BenchError("the header loads no model library section (.lib FILE SECTION)")
    return list(dict.fromkeys(sections))


def trim_table(bench, readings):
    """{code: S21 at 6 GHz in dB} for every code at 1.2 V, 27 C; the search's readings must repeat."""
    table = {code: bench.s21_6g(code) for code in CODES}
    for code, value in readings.items():
        if abs(table[code] - value) > REPEAT_DB:
            raise BenchError(f"code {code}: the trim table reads {table[code]:.6f} dB, the search read {value:.6f} dB")
    return table


def run(session, vdd, temp):
    """The whole sequence on a loaded session; returns the bench's results as a dict."""
    bench = Bench(session)
    result = trim.search(lambda code: bench.s21_6g(code), TARGET_DB, 4)
    held = result.code
    table = trim_table(bench, result.readings)

    freq, s = bench.sparams(held, vdd, temp, SP_SWEEP, SP_POINTS)
    s = {"S11": s["S_1_1"], "S21": s["S_2_1"], "S12": s["S_1_2"], "S22": s["S_2_2"]}
    db = {name: measure.db(values) for name, values in s.items()}
    nfreq, inoise = bench.noise(held, vdd, temp)
    if nfreq.size != NOISE_POINTS:
        raise BenchError(f"{nfreq.size} noise points, not {NOISE_POINTS}")
    nf = measure.nf_db(inoise, source_in_inoise=False)
    inside = (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))
    gfreq = freq[inside]
    gd = measure.group_delay(gfreq, s["S21"][inside])

    pin, pout = p1dbbench.sweep(bench, held, vdd, temp)
    ip1db, bound = p1dbbench.compression(pin, pout)

    figures = {
        "held_code": held,
        "s21_6g_db": measure.at(freq, db["S21"], F_TRIM),
        "s11_max_db": measure.band_max(freq, db["S11"], *BAND),
        "s21_min_db": measure.band_min(freq, db["S21"], *BAND),
        "s22_max_db": measure.band_max(freq, db["S22"], *BAND),
        "s12_max_db": measure.band_max(freq, db["S12"], *BAND),
        "nf_mean_db": measure.nf_mean_db(nfreq, inoise, *BAND, source_in_inoise=False),
        "gd_mean_ps": 1e12 * float(np.mean(gd)),
        "gd_spread_ps": 1e12 * float(np.max(gd) - np.min(gd)),
        "gain_ss_held_db": pout[0] - pin[0],
        "ip1db_held_dbm": ip1db,
    }
    return {
        "freq": freq, "s": s, "figures": figures,
        "trim": {"vdd": TRIM_VDD, "temp": TRIM_TEMP, "freq_hz": F_TRIM, "target_db": TARGET_DB, "window_db": WINDOW_DB,
                 "held_code": held, "searched": sorted(result.readings),
                 "codes": list(CODES), "s21_db": [table[code] for code in CODES]},
        "noise": {"freq_hz": nfreq.tolist(), "nf_db": nf.tolist()},
        "group_delay": {"freq_hz": gfreq.tolist(), "tau_s": gd.tolist()},
        "compression": {"code": held, "freq_hz": p1dbbench.F_TONE, "pin_dbm": list(pin), "pout_dbm": list(pout),
                        "gain_ss_db": pout[0] - pin[0], "ip1db_dbm": ip1db, "lower_bound": bound},
    }


def outputs(out, corner, vdd, temp, source, models, environment):
    """(Touchstone text, JSON text) of one run."""
    held = out["figures"]["held_code"]
    comments = [
        f"Brivane 3.1-10.6 GHz UWB LNA, IHP SG13G2: S-parameters at corner {corner}",
        f"corner {corner}: process {environment.get('SIGNOFF_PROCESS', '?')}, VDD {vdd:g} V, temperature {temp:g} C",
        f"models: {' '.join(models)}",
        f"held code {held} (trim: S21 at 6 GHz nearest {TARGET_DB:g} dB at {TRIM_VDD:g} V, {TRIM_TEMP:g} C)",
        f"source: {source}",
        "reference planes: the RFIN and RFOUT pins (drawn pad blocks inside), 50 ohm; IREF 50 uA; mismatch sample: nominal"
        if not environment.get("SIGNOFF_SEED") else
        f"reference planes: the RFIN and RFOUT pins (drawn pad blocks inside), 50 ohm; IREF 50 uA; mismatch seed {environment['SIGNOFF_SEED']}",
        f"generator: {GENERATOR}",
    ]
    s2p = touchstone.format_s2p(out["freq"], out["s"], comments)
    data = {
        "corner": corner, "process": environment.get("SIGNOFF_PROCESS", ""), "seed": environment.get("SIGNOFF_SEED", ""),
        "models": list(models), "vdd": vdd, "temp": temp, "held_code": held, "source": source, "generator": GENERATOR,
        "figures": out["figures"], "trim": out["trim"], "noise": out["noise"],
        "group_delay": out["group_delay"], "compression": out["compression"],
    }
    return s2p, json.dumps(data, indent=1, allow_nan=False) + "\n"


ORDER = ("held_code", "s21_6g_db", "s11_max_db", "s21_min_db", "s22_max_db", "s12_max_db", "nf_mean_db", "gd_mean_ps",
         "gd_spread_ps", "gain_ss_held_db", "ip1db_held_dbm")


def main():
    try:
        header, netlist = Path(_environment("SIGNOFF_HEADER")), Path(_environment("SIGNOFF_NETLIST"))
        folder = Path(_environment("SIGNOFF_DIR"))
        corner = _environment("SIGNOFF_CORNER")
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", corner):
            raise BenchError(f"corner name {corner!r} cannot name a file")
        vdd, temp = float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_TEMP"))
        tops = bench_tops(header, netlist)
        source = source_of(netlist.read_text(errors="replace"), stand_in=tops != TOPS)
        models = model_sections(header.read_text(errors="replace"))
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "s2p.sp"
        deck.write_text(build_deck(header, netlist, tops))
        with Session(folder / "s2p.log") as session:
            session.load_file(deck)
            out = run(session, vdd, temp)
        s2p, data = outputs(out, corner, vdd, temp, source, models, os.environ)
        (folder / f"brivane_{corner}.s2p").write_text(s2p)
        (folder / f"brivane_{corner}.json").write_text(data)
    except (NgspiceError, MeasureError, TrimError, TouchstoneError, BenchError, OSError, ValueError) as error:
        print(f"s2p bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print(f"source: {source}")
    print(f"wrote {folder / f'brivane_{corner}.s2p'} and brivane_{corner}.json")
    trim_line = " ".join(f"{value:.2f}" for value in out["trim"]["s21_db"])
    print(f"trim table at {TRIM_VDD:g} V, {TRIM_TEMP:g} C, codes 0..15, S21(6 GHz) dB: {trim_line}")
    for a, b in zip(out["compression"]["pin_dbm"], out["compression"]["pout_dbm"]):
        print(f"compression point: code {out['figures']['held_code']} pin_dbm {a} pout_dbm {b:.4f}")
    if out["compression"]["lower_bound"]:
        print(f"note: the gain never fell by 1 dB up to {out['compression']['ip1db_dbm']:g} dBm; "
              "ip1db_held_dbm is a lower bound")
    for name in ORDER:
        value = out["figures"][name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
