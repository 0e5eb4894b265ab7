"""The datasheet's plots of Brivane, from the s2p bench's files at the five corners.

    python3 -m brivane.plots [S2P_FOLDER] [DOC_FOLDER]      (make plots: build/s2p doc)

Reads brivane_<corner>.s2p and brivane_<corner>.json for tt, ss_hot, ss_drop, ss_cold and ff_cold
from S2P_FOLDER (written by `make s2p`: brivane/s2pbench.py through signoff at each corner) and
writes into DOC_FOLDER, 6 x 4 in at 100 dpi (Agg):
  s11.png, s21.png, s22.png  |S11|, |S21|, |S22| 0.1 to 20 GHz at the held code, the corner's VDD and
                             temperature; the band 3.1 to 10.6 GHz shaded, the limits S11 -8 dB and
                             S21 5 dB drawn over the band
  nf.png                     NF 3.1 to 10.6 GHz at the held code; the limit 6 dB (on the band mean)
  trim.png                   the trim table: S21 at 6 GHz against the code at 1.2 V, 27 C for each
                             corner's process (corners that load the same model sections share a
                             curve), with the 10 dB target, the 0.5 dB window and the held codes
  compression.png            Pout against Pin at 6 GHz at the held code, with each corner's P1dB
  group-delay.png            S21's group delay 3.1 to 10.6 GHz at the held code
The PNGs in doc/ are generated files (this script), committed for the datasheet: regenerate them
with `make s2p` and then `make plots` rather than edit them. Every figure names its source (the
drawn core as extracted, capacitance only, in the kit's cell form, in the schematic top level) and its run.

A missing folder or file, a garbled file, files of one corner that disagree (corner, held code),
or a run whose source is not the extracted core fail with a message and exit status 2: no figure
is drawn from what could not be read, and none is left out in silence.
"""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
import numpy as np  # noqa: E402

from brivane import measure, touchstone  # noqa: E402
from brivane.s2pbench import SOURCE_EXTRACTED  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_drop", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_drop": "tab:orange", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
BAND_GHZ = (3.1, 10.6)
S11_LIMIT_DB, S21_LIMIT_DB, NF_LIMIT_DB = -8.0, 5.0, 6.0
P1DB_ROW_DBM = -20.0
SOURCE_LINE = "source: extracted core (cell form, C only) in the schematic top level; run: make s2p"
SIZE_IN, DPI = (6.0, 4.0), 100
OUTPUTS = ("s11.png", "s21.png", "s22.png", "nf.png", "trim.png", "compression.png", "group-delay.png")


class PlotError(RuntimeError):
    """An input that cannot be plotted with confidence."""


# ---------------------------------------------------------------- reading and checking

def _get(data, key, what):
    if not isinstance(data, dict) or key not in data:
        raise PlotError(f"{what}: no '{key}'")
    return data[key]


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{what}: {value!r} is not a finite number")
    return float(value)


def _numbers(value, what, length=None, least=2):
    if not isinstance(value, list) or len(value) < least:
        raise PlotError(f"{what}: expected a list of {least} numbers or more")
    array = np.array([_number(item, what) for item in value])
    if length is not None and array.size != length:
        raise PlotError(f"{what}: {array.size} values, expected {length}")
    return array


def _rising(array, what):
    if np.any(np.diff(array) <= 0):
        raise PlotError(f"{what}: must rise strictly")
    return array


def load_corner(folder, corner):
    """The s2p bench's results at one corner, checked: {"freq", "s", "json"...}."""
    s2p_path, json_path = folder / f"brivane_{corner}.s2p", folder / f"brivane_{corner}.json"
    for path in (s2p_path, json_path):
        if not path.is_file():
            raise PlotError(f"{path} is missing (run make s2p)")
    try:
        freq, s, comments = touchstone.read_s2p(s2p_path)
    except touchstone.TouchstoneError as error:
        raise PlotError(str(error)) from None
    try:
        data = json.loads(json_path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PlotError(f"{json_path}: not readable JSON ({error})") from None
    what = str(json_path)
    if _get(data, "corner", what) != corner:
        raise PlotError(f"{what}: holds corner {data['corner']!r}, not {corner!r}")
    source = _get(data, "source", what)
    if source != SOURCE_EXTRACTED:
        raise PlotError(f"{what}: source {source!r}, the plots say {SOURCE_EXTRACTED!r}")
    if f"source: {SOURCE_EXTRACTED}" not in comments:
        raise PlotError(f"{s2p_path}: no comment line 'source: {SOURCE_EXTRACTED}'")
    held = _get(data, "held_code", what)
    if isinstance(held, bool) or not isinstance(held, int) or not 0 <= held <= 15:
        raise PlotError(f"{what}: held code {held!r} is not a code 0..15")
    if not any(line.startswith(f"held code {held} ") for line in comments):
        raise PlotError(f"{s2p_path}: its held code is not the JSON's {held}")
    if freq[0] > BAND_GHZ[0] * 1e9 or freq[-1] < BAND_GHZ[1] * 1e9:
        raise PlotError(f"{s2p_path}: the sweep {freq[0]:g}..{freq[-1]:g} Hz does not cover the band")

    out = {"corner": corner, "freq": freq, "s": s, "held": held,
           "vdd": _number(_get(data, "vdd", what), f"{what} vdd"), "temp": _number(_get(data, "temp", what), f"{what} temp"),
           "models": tuple(str(m) for m in _get(data, "models", what))}
    noise = _get(data, "noise", what)
    out["nf_freq"] = _rising(_numbers(_get(noise, "freq_hz", f"{what} noise"), f"{what} noise freq_hz"), f"{what} noise freq_hz")
    out["nf_db"] = _numbers(_get(noise, "nf_db", f"{what} noise"), f"{what} noise nf_db", out["nf_freq"].size)

    trim = _get(data, "trim", what)
    codes = _numbers(_get(trim, "codes", f"{what} trim"), f"{what} trim codes", 16)
    if not np.array_equal(codes, np.arange(16)):
        raise PlotError(f"{what}: the trim table's codes are not 0..15")
    out["trim_db"] = _numbers(_get(trim, "s21_db", f"{what} trim"), f"{what} trim s21_db", 16)
    out["trim_target"] = _number(_get(trim, "target_db", f"{what} trim"), f"{what} trim target_db")
    out["trim_window"] = _number(_get(trim, "window_db", f"{what} trim"), f"{what} trim window_db")
    if _get(trim, "held_code", f"{what} trim") != held:
        raise PlotError(f"{what}: the trim table's held code is not {held}")

    comp = _get(data, "compression", what)
    out["pin"] = _rising(_numbers(_get(comp, "pin_dbm", f"{what} compression"), f"{what} compression pin_dbm", least=3),
                         f"{what} compression pin_dbm")
    out["pout"] = _numbers(_get(comp, "pout_dbm", f"{what} compression"), f"{what} compression pout_dbm", out["pin"].size)
    out["ip1db"] = _number(_get(comp, "ip1db_dbm", f"{what} compression"), f"{what} compression ip1db_dbm")
    bound = _get(comp, "lower_bound", f"{what} compression")
    if not isinstance(bound, bool):
        raise PlotError(f"{what}: compression lower_bound {bound!r} is not true or false")
    out["p1db_bound"] = bound
    if _get(comp, "code", f"{what} compression") != held:
        raise PlotError(f"{what}: the compression sweep is not at the held code {held}")

    gd = _get(data, "group_delay", what)
    out["gd_freq"] = _rising(_numbers(_get(gd, "freq_hz", f"{what} group_delay"), f"{what} group_delay freq_hz"),
                             f"{what} group_delay freq_hz")
    out["gd"] = _numbers(_get(gd, "tau_s", f"{what} group_delay"), f"{what} group_delay tau_s", out["gd_freq"].size)
    return out


def load(folder):
    """Every corner's results from folder, checked."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder} is not a folder (run make s2p first)")
    return [load_corner(folder, corner) for corner in CORNERS]


# ---------------------------------------------------------------- figures

def _figure(title):
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    fig.suptitle(title, fontsize=11, y=0.985)
    fig.text(0.5, 0.915, SOURCE_LINE, ha="center", fontsize=7.5, color="0.3")
    ax.grid(True, color="0.88", linewidth=0.6)
    return fig, ax


def _band(ax):
    ax.axvspan(*BAND_GHZ, color="tab:blue", alpha=0.07, linewidth=0, label="band 3.1-10.6 GHz")


def _save(fig, path):
    fig.subplots_adjust(left=0.11, right=0.97, bottom=0.12, top=0.89)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def _label(run):
    return f"{run['corner']} (code {run['held']}, {run['vdd']:g} V, {run['temp']:g} C)"


def plot_sparameter(runs, name, path, limit=None, ylim=None):
    fig, ax = _figure(f"Brivane |{name}| at the held code, five corners")
    _band(ax)
    for run in runs:
        ax.plot(run["freq"] / 1e9, measure.db(run["s"][name]), color=COLOURS[run["corner"]], linewidth=1.2, label=_label(run))
    if limit is not None:
        ax.hlines(limit, *BAND_GHZ, colors="red", linestyles="--", linewidth=1.4,
                  label=f"limit {limit:g} dB ({'max' if name == 'S11' else 'min'}, in band)")
    ax.set_xlim(0, 20)
    if ylim:
        ax.set_ylim(*ylim)
    ax.set_xlabel("frequency (GHz); the .s2p files run from 0.1 to 30 GHz")
    ax.set_ylabel(f"|{name}| (dB)")
    ax.legend(fontsize=7, loc="best")
    return _save(fig, path)


def plot_nf(runs, path):
    fig, ax = _figure("Brivane noise figure at the held code, five corners")
    _band(ax)
    for run in runs:
        mean = measure.band_mean(run["nf_freq"], run["nf_db"], BAND_GHZ[0] * 1e9, BAND_GHZ[1] * 1e9)
        ax.plot(run["nf_freq"] / 1e9, run["nf_db"], color=COLOURS[run["corner"]], linewidth=1.2,
                label=f"{_label(run)}: mean {mean:.2f} dB")
    ax.axhline(NF_LIMIT_DB, color="red", linestyle="--", linewidth=1.4, label=f"limit {NF_LIMIT_DB:g} dB (band mean)")
    ax.set_xlim(2.9, 10.8)
    ax.set_ylim(0, 8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("NF (dB)")
    ax.legend(fontsize=7, loc="lower right")
    return _save(fig, path)


def trim_groups(runs, tolerance_db=1e-6):
    """[(label, table, [(corner, held code)])]: corners that load the same model sections and read the same
    table share one curve (the trim runs at 1.2 V, 27 C whatever the corner's VDD and temperature)."""
    groups = []
    for run in runs:
        for group in groups:
            if group["models"] == run["models"] and np.all(np.abs(group["table"] - run["trim_db"]) <= tolerance_db):
                group["corners"].append((run["corner"], run["held"]))
                break
        else:
            groups.append({"models": run["models"], "table": run["trim_db"], "corners": [(run["corner"], run["held"])]})
    out = []
    for group in groups:
        sections = " ".join(m for m in group["models"] if m.split("_")[0] in ("mos", "res", "cap"))
        names = ", ".join(corner for corner, _ in group["corners"])
        out.append((f"{names} ({sections})", group["table"], group["corners"]))
    return out


def plot_trim(runs, path):
    target, window = runs[0]["trim_target"], runs[0]["trim_window"]
    if any(run["trim_target"] != target or run["trim_window"] != window for run in runs):
        raise PlotError("the corners' trim tables have different targets or windows")
    fig, ax = _figure("Brivane trim table: S21 at 6 GHz against the code, 1.2 V, 27 C")
    ax.axhspan(target - window, target + window, color="tab:green", alpha=0.15, linewidth=0,
               label=f"window {target:g} +/- {window:g} dB")
    ax.axhline(target, color="tab:green", linestyle="--", linewidth=1.2, label=f"target {target:g} dB")
    codes = np.arange(16)
    for label, table, corners in trim_groups(runs):
        colour = COLOURS[corners[0][0]]
        ax.plot(codes, table, marker="o", markersize=3, color=colour, linewidth=1.1, label=label)
        held = corners[0][1]
        if any(code != held for _, code in corners):
            raise PlotError(f"{label}: one table, different held codes")
        ax.plot([held], [table[held]], marker="s", markersize=9, markerfacecolor="none", markeredgecolor=colour,
                linestyle="none")
    ax.plot([], [], marker="s", markersize=9, markerfacecolor="none", markeredgecolor="0.3", linestyle="none",
            label="held code")
    ax.set_xticks(codes)
    ax.set_xlabel("code D3..D0")
    ax.set_ylabel("S21 at 6 GHz (dB)")
    ax.legend(fontsize=7, loc="lower right")
    return _save(fig, path)


def plot_compression(runs, path):
    fig, ax = _figure("Brivane compression at 6 GHz at the held code, five corners")
    for run in runs:
        colour = COLOURS[run["corner"]]
        gain = run["pout"][0] - run["pin"][0]
        p1 = run["ip1db"]
        text = f"> {p1:.1f} dBm (no 1 dB drop)" if run["p1db_bound"] else f"{p1:.1f} dBm"
        ax.plot(run["pin"], run["pout"], marker="o", markersize=3.5, color=colour, linewidth=1.2,
                label=f"{_label(run)}: P1dB {text}")
        line = np.array([run["pin"][0], max(run["pin"][-1], p1)])
        ax.plot(line, line + gain, color=colour, linewidth=0.7, linestyle=":")
        if not run["p1db_bound"]:
            ax.plot([p1], [np.interp(p1, run["pin"], run["pout"])], marker="x", markersize=9, color=colour,
                    linestyle="none")
    ax.axvline(P1DB_ROW_DBM, color="red", linestyle="--", linewidth=1.2,
               label=f"row p1db: input P1dB >= {P1DB_ROW_DBM:g} dBm (at mid-code)")
    ax.plot([], [], marker="x", markersize=9, color="0.3", linestyle="none", label="input P1dB (x); dotted: small-signal gain")
    ax.set_xlabel("available input power Pin (dBm)")
    ax.set_ylabel("output power Pout into 50 ohm (dBm)")
    ax.legend(fontsize=6.5, loc="lower right")
    return _save(fig, path)


def plot_group_delay(runs, path):
    fig, ax = _figure("Brivane S21 group delay at the held code, five corners")
    for run in runs:
        tau = run["gd"] * 1e12
        ax.plot(run["gd_freq"] / 1e9, tau, color=COLOURS[run["corner"]], linewidth=1.2,
                label=f"{_label(run)}: mean {tau.mean():.0f} ps, spread {tau.max() - tau.min():.0f} ps")
    ax.set_xlim(*BAND_GHZ)
    ax.set_xlabel("frequency (GHz), band 3.1-10.6 GHz")
    ax.set_ylabel("group delay (ps)")
    ax.legend(fontsize=7, loc="upper center")
    return _save(fig, path)


def plot_all(runs, doc):
    doc = Path(doc)
    if not doc.is_dir():
        raise PlotError(f"{doc} is not a folder")
    return [
        plot_sparameter(runs, "S11", doc / "s11.png", S11_LIMIT_DB, (-30, 0)),
        plot_sparameter(runs, "S21", doc / "s21.png", S21_LIMIT_DB, (-30, 15)),
        plot_sparameter(runs, "S22", doc / "s22.png", None, (-30, 0)),
        plot_nf(runs, doc / "nf.png"),
        plot_trim(runs, doc / "trim.png"),
        plot_compression(runs, doc / "compression.png"),
        plot_group_delay(runs, doc / "group-delay.png"),
    ]


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 2:
        print("usage: python3 -m brivane.plots [S2P_FOLDER] [DOC_FOLDER]", file=sys.stderr)
        return 2
    source = Path(args[0] if args else "build/s2p")
    doc = Path(args[1] if len(args) > 1 else "doc")
    try:
        written = plot_all(load(source), doc)
    except (PlotError, measure.MeasureError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
