"""The s2p bench end to end on the 6 dB pad stand-in: the Touchstone file against the analytic pad
(plus the fixture's 50 fF pads), the trim table, NF, group delay and the JSON, and failures that must
exit non-zero and write no file."""

import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from brivane import s2pbench, touchstone
from brivane.rfbench import BenchError
from conftest import CASES, ROOT, figures, header
from test_rfbench import analytic

NAMES = {"held_code", "s21_6g_db", "s11_max_db", "s21_min_db", "s22_max_db", "s12_max_db", "nf_mean_db", "gd_mean_ps",
         "gd_spread_ps", "gain_ss_held_db", "ip1db_held_dbm"}


def pad_s(freq, rcode=0.0):
    """Complex S-parameters of 50 fF, the pi pad 150/37.5/150, the stand-in's code resistor, 50 fF (ABCD, 50 ohm)."""
    out = {name: [] for name in touchstone.ORDER}
    for omega in 2 * np.pi * np.asarray(freq, float):
        shunt = lambda y: np.array([[1, 0], [y, 1]], complex)
        series = lambda z: np.array([[1, z], [0, 1]], complex)
        abcd = shunt(1j * omega * 50e-15) @ shunt(1 / 150) @ series(37.5) @ shunt(1 / 150) @ series(rcode) @ shunt(1j * omega * 50e-15)
        a, b, c, d = abcd.ravel()
        den = a + b / 50 + c * 50 + d
        out["S11"].append((a + b / 50 - c * 50 - d) / den)
        out["S21"].append(2 / den)
        out["S12"].append(2 * (a * d - b * c) / den)
        out["S22"].append((-a + b / 50 - c * 50 + d) / den)
    return {name: np.array(values) for name, values in out.items()}


def run(folder, temp=27, vdd=1.2, top=CASES / "brivane_pad.spice", netlist=CASES / "pad6db.spice", corner="test"):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder, temp=temp, vdd=vdd)), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp), SIGNOFF_CORNER=corner,
               SIGNOFF_PROCESS="tt", SIGNOFF_SEED="", BRIVANE_RF_TOP=str(top))
    return subprocess.run([sys.executable, "-m", "brivane.s2pbench"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=300)


@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    """One run at 105 C, 1.08 V (the trim stays at 27 C, 1.2 V)."""
    folder = tmp_path_factory.mktemp("s2p_hot")
    done = run(folder, temp=105, vdd=1.08, corner="hot")
    assert done.returncode == 0, done.stderr
    return folder, done


def test_figures_and_files(hot):
    folder, done = hot
    got = figures("\n".join(line for line in done.stdout.splitlines() if " = " in line))
    assert set(got) == NAMES
    assert got["held_code"] == 15  # the stand-in's S21 rises with the code and never reaches 10 dB
    band = np.linspace(3.1e9, 10.6e9, 76)
    exact = pad_s(band)
    db = {name: 20 * np.log10(np.abs(values)) for name, values in exact.items()}
    assert got["s21_6g_db"] == pytest.approx(20 * math.log10(abs(pad_s([6e9])["S21"][0])), abs=0.002)
    assert got["s21_min_db"] == pytest.approx(db["S21"].min(), abs=0.002)
    assert got["s22_max_db"] == pytest.approx(db["S22"].max(), abs=0.05)
    assert got["s12_max_db"] == pytest.approx(db["S12"].max(), abs=0.002)
    assert got["s11_max_db"] == pytest.approx(db["S11"].max(), abs=0.05)
    assert got["nf_mean_db"] == pytest.approx(analytic(band, 105.0)[:, 3].mean(), abs=0.02)
    # a pad does not compress: the top input is printed as a lower bound and said so
    assert got["ip1db_held_dbm"] == -5 and "lower bound" in done.stdout
    assert got["gain_ss_held_db"] == pytest.approx(got["s21_6g_db"], abs=0.01)
    assert (folder / "brivane_hot.s2p").is_file() and (folder / "brivane_hot.json").is_file()


def test_touchstone_against_the_analytic_pad(hot):
    folder, _ = hot
    freq, s, comments = touchstone.read_s2p(folder / "brivane_hot.s2p")
    assert np.allclose(freq, np.linspace(0.1e9, 30e9, 300), rtol=1e-12, atol=0)
    exact = pad_s(freq)
    for name in touchstone.ORDER:  # the column order itself: tests/test_touchstone.py
        assert np.all(np.abs(s[name] - exact[name]) < 2e-4), name
    text = "\n".join(comments)
    for piece in ("corner hot", "VDD 1.08 V", "temperature 105 C", "held code 15 ", f"source: {s2pbench.SOURCE_STAND_IN}",
                  "generator: brivane/s2pbench.py", "models: mos_tt res_typ cap_typ"):
        assert piece in text, piece
    assert (folder / "brivane_hot.s2p").read_text().splitlines()[len(comments)] == "# Hz S RI R 50"


def test_json_trim_table_noise_group_delay(hot):
    folder, _ = hot
    data = json.loads((folder / "brivane_hot.json").read_text())
    assert (data["corner"], data["vdd"], data["temp"], data["held_code"]) == ("hot", 1.08, 105.0, 15)
    trim = data["trim"]
    assert trim["codes"] == list(range(16)) and (trim["vdd"], trim["temp"]) == (1.2, 27.0)
    # the stand-in: 10 ohm more in series per code below 15
    exact = [20 * math.log10(abs(pad_s([6e9], 10.0 * (15 - code))["S21"][0])) for code in range(16)]
    assert np.allclose(trim["s21_db"], exact, atol=0.002)
    nf = data["noise"]
    assert len(nf["freq_hz"]) == 76
    assert np.allclose(nf["nf_db"], analytic(np.array(nf["freq_hz"]), 105.0)[:, 3], atol=0.03)
    # group delay of the pad's 50 fF: d(phase)/d(omega) of the analytic S21, by a fine difference
    gd = data["group_delay"]
    f = np.array(gd["freq_hz"])
    step = 1e6
    exact_gd = -(np.angle(pad_s(f + step)["S21"] / pad_s(f - step)["S21"])) / (2 * np.pi * 2 * step)
    assert exact_gd.mean() > 2e-12  # a few ps: a factor 2 or a sign would show
    assert np.all(np.abs(np.array(gd["tau_s"]) - exact_gd) < 0.05e-12)
    comp = data["compression"]
    assert comp["code"] == 15 and comp["lower_bound"] is True and comp["pin_dbm"][0] == -40


def test_failing_simulation_exits_nonzero_and_writes_nothing(tmp_path):
    done = run(tmp_path, top=CASES / "brivane_broken.spice")
    assert done.returncode != 0 and "s2p bench failed" in done.stderr
    assert not [line for line in done.stdout.splitlines() if " = " in line]
    assert not list(tmp_path.glob("brivane_*.s2p")) and not list(tmp_path.glob("brivane_*.json"))


def test_missing_netlist_exits_nonzero(tmp_path):
    done = run(tmp_path, netlist=tmp_path / "absent.spice")
    assert done.returncode != 0 and "s2p bench failed" in done.stderr


def test_source_of_the_netlist():
    extracted = "* core, extracted by Magic\n.subckt core G S\n.ends core\n.subckt ladder A B\n.ends\n"
    schematic = ".subckt lna_in G S\n.ends lna_in\n.subckt core G S\nXin G S lna_in\n.ends core\n"
    assert s2pbench.source_of(extracted) == s2pbench.SOURCE_SPLIT
    cellform = extracted.replace("by Magic", "by the project")
    assert s2pbench.source_of(cellform) == s2pbench.SOURCE_EXTRACTED
    assert s2pbench.source_of(schematic) == s2pbench.SOURCE_SCHEMATIC
    assert s2pbench.source_of("", stand_in=True) == s2pbench.SOURCE_STAND_IN
    for text in ("", extracted + schematic, cellform + schematic):
        with pytest.raises(BenchError):
            s2pbench.source_of(text)


def test_model_sections():
    text = ".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n.LIB /k/cornerRES.lib res_wcs\n.temp 27\n"
    assert s2pbench.model_sections(text) == ["mos_ss", "res_wcs"]
    with pytest.raises(BenchError):
        s2pbench.model_sections(".temp 27\n")
