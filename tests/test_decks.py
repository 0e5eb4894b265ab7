"""Known-answer tests of the tran deck on the matched 6 dB pad stand-in (design-review R13):
the deck is run as written, with tests/cases/pad6db_top.spice in place of the macro's top level; and
the wake deck's text (its reference a transistor, EN and the code pins through 1 kOhm, num_threads=1)
and a run of it by hand on the EN stand-in tests/cases/brivane_en.spice."""
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from brivane import measure, wakebench
from conftest import CASES, ROOT, header, ngspice_ok, value

PAD_TOP = CASES / "pad6db_top.spice"


def pad_s21_db(freq, cpad=50e-15):
    """S21 of shunt Cpad, T pad 16.667/66.667/16.667 ohm, shunt Cpad, in 50 ohm (ABCD)."""
    w = 2 * math.pi * freq
    shunt = lambda y: np.array([[1, 0], [y, 1]], complex)
    series = lambda z: np.array([[1, z], [0, 1]], complex)
    a, b, c, d = (shunt(1j * w * cpad) @ series(50 / 3) @ shunt(3 / 200) @ series(50 / 3) @ shunt(1j * w * cpad)).ravel()
    return 20 * math.log10(abs(2 / (a + b / 50 + c * 50 + d)))


def run_deck(folder, deck, pads=True, params=""):
    """The deck on the pad stand-in; `params` (.param lines) go after the deck's own lines, where
    signoff writes a corner's params."""
    text = (ROOT / "benches" / deck).read_text()
    assert ".include circuits/brivane.spice" in text and ".include circuits/core.spice" not in text
    top = PAD_TOP
    if not pads:
        # the stand-in without its pins' 50 fF pads (the top level holds them, as the product's does)
        stand_in, count = re.subn(r"^(Cp(in|out) .*)$", r"* \1", PAD_TOP.read_text(), flags=re.M)
        assert count == 2
        top = folder / "pad6db_nopads.spice"
        top.write_text(stand_in)
    text = text.replace(".include circuits/brivane.spice", f".include {top}")
    if params:
        assert text.rstrip().endswith(".end")
        text = text.rstrip()[:-len(".end")] + params + ".end\n"
    lines = text.splitlines(True)
    lines.insert(1, f".include {header(folder)}\n")
    path = folder / deck
    path.write_text("".join(lines))
    return ngspice_ok(path, folder)


def test_tran_on_pad_with_pads(tmp_path):
    log = run_deck(tmp_path, "tran.sp")
    assert value(log, "gain_db") == pytest.approx(pad_s21_db(6e9), abs=0.005)
    # 1.2 V * (1.2 V / 1.2 kOhm + 50 uA of IREF) = 1.26 mW
    assert value(log, "pdc_mw") == pytest.approx(1.26, rel=1e-3)
    # The pad's current follows the ramp: within 2% from 98% of the supply, 3 ns after the 95% point.
    assert 2.0 < value(log, "settle_ns") < 4.0
    assert value(log, "ring_db") < -100


def test_tran_on_pad_without_pads_reads_6_02_db(tmp_path):
    assert value(run_deck(tmp_path, "tran.sp", pads=False), "gain_db") == pytest.approx(-6.0206, abs=0.01)


def test_tran_bond_wire_from_corner_params(tmp_path):
    """rbond 1.2 kOhm in series with the pad stand-in's 1.2 kOhm supply load and its 50 uA IREF (both on
    the pin): V(VDD) = (1.2 - 1.2k x 50u) / 2 = 0.57 V, supply current 0.57/1.2k + 50u = 0.525 mA, and
    pdc (the pin's power, as the deck reads it) 0.525 mA x 0.57 V = 0.29925 mW; the same with rbond
    0 is the ideal supply's 1.26 mW, with 1 nH of lbond too."""
    log = run_deck(tmp_path, "tran.sp", params=".param lbond=1e-9 rbond=1200\n")
    assert value(log, "pdc_mw") == pytest.approx(0.29925, rel=1e-3)
    log = run_deck(tmp_path, "tran.sp", params=".param lbond=1e-9 rbond=0\n")
    assert value(log, "pdc_mw") == pytest.approx(1.26, rel=1e-3)
    assert value(log, "gain_db") == pytest.approx(pad_s21_db(6e9), abs=0.005)


# ---- the wake deck (benches/wake.sp): its text, and a run by hand on the EN stand-in

def deck_elements(text):
    """{name: (words after the name)} of the deck's element lines (continuations joined, comments dropped)."""
    lines = []
    for line in text.split(".control")[0].splitlines()[1:]:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith(("*", ".")):
            lines.append(line)
    return {line.split()[0].lower(): line.split()[1:] for line in lines}


def test_wake_deck_text():
    text = (ROOT / "benches" / "wake.sp").read_text()
    elements = deck_elements(text)
    dut = elements["xdut"]
    assert dut[-1] == "brivane" and dut[:-1] == ["RFIN", "RFOUT", "IREF", "D3", "D2", "D1", "D0", "EN", "VDD", "0"]
    # The reference is a transistor: the one element on IREF besides the macro is a PMOS (l of 1 um) from
    # the macro's VDD, whose gate is a diode-connected PMOS fed by an ideal sink, on a supply of its own.
    on_iref = [name for name, words in elements.items() if "IREF" in words and name != "xdut"]
    assert len(on_iref) == 1
    out = elements[on_iref[0]]
    assert out[4] == "sg13_lv_pmos" and out[0] == "IREF" and out[2] == "VDD" and "l=1u" in out
    gate = out[1]
    diodes = [words for words in elements.values() if words[4:5] == ["sg13_lv_pmos"] and words[0] == words[1] == gate]
    assert len(diodes) == 1 and diodes[0][2] not in ("VDD", "VDDS", "VDDB") and "l=1u" in diodes[0]
    sinks = [name for name, words in elements.items() if name.startswith("i") and gate in words[:2]]
    assert len(sinks) == 1 and "50u" in " ".join(elements[sinks[0]])
    supply = [name for name, words in elements.items() if name[0] in "ve" and words[0] == diodes[0][2]]
    assert supply and supply[0] != "vdd"            # not the macro's supply source
    assert not [name for name, words in elements.items() if name.startswith("i") and "IREF" in words]
    # EN and the code pins: each through 1 kOhm from a source at 0 or {vdd} with 100 ps edges
    for pin in ("D3", "D2", "D1", "D0", "EN"):
        users = [name for name, words in elements.items() if pin in words and name != "xdut"]
        assert len(users) == 1 and users[0].startswith("r") and elements[users[0]][2] == "1k", pin
        node = [word for word in elements[users[0]][:2] if word != pin][0]
        source = [words for name, words in elements.items() if name.startswith("v") and words[0] == node]
        assert len(source) == 1 and "vdd" in " ".join(source[0]).lower(), pin
    assert "100n {vdd*b3*(1-start)} 100.1n {vdd*b3}" in " ".join(elements["vd3s"])
    assert "{t_on-50p}" in " ".join(elements["vens"]) and "{t_on+50p}" in " ".join(elements["vens"])
    # the supply: one ideal source (with the bond wire), no pad estimate (the pads are the macro's own),
    # the tone's EMF, num_threads=1
    assert not [name for name in elements if name.startswith("cpad")]
    assert ".param amp = {sqrt(8*1e-6*50)}" in text and "SIN(0 {amp} 6e9 0)" in " ".join(elements["vt"])
    assert "Hbond VDD VDDB Vdd {rbond}" in text and "Lbond VDDS VDDB {lbond}" in text
    control = text.split(".control")[1]
    assert "set num_threads=1" in control.splitlines()[1]


def test_wake_deck_by_hand_on_the_en_stand_in(tmp_path):
    """The deck as written (start A, mid-code), the EN stand-in in place of the macro: its waveform gives the
    stand-in's known standby current (1.2 V / 1.2 MOhm) before EN rises, and the bench's figures."""
    text = (ROOT / "benches" / "wake.sp").read_text()
    text = text.replace(".include circuits/brivane.spice", f".include {CASES / 'brivane_en.spice'}")
    lines = text.splitlines(True)
    lines.insert(1, f".include {header(tmp_path)}\n")
    (tmp_path / "wake.sp").write_text("".join(lines))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")   # the kit's OSDI models
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {kit / 'osdi' / name}.osdi\n"
                                                 for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    ngspice_ok("wake.sp", tmp_path)
    data = np.loadtxt(tmp_path / "wake.dat")
    time, vout, idd = data[:, 0], data[:, 1], -data[:, 3]
    keep = np.concatenate((np.diff(time) > 0, [True]))   # wrdata's digits can print two steps alike
    assert measure.mean_over(time[keep], idd[keep], 4.95e-9, 9.95e-9) == pytest.approx(1e-6, abs=1e-8)
    frame = {"t_on": 10e-9, "t_off": 160e-9, "t_stop": 310e-9, "amp": 0.02, "t_rf": 1 / 48e9}
    got = wakebench.wake_figures(time[keep], vout[keep], frame, 10.0)
    assert got["wake_ns"] == pytest.approx(20 * math.log(1 / (1 - 10 ** (-1 / 20))), abs=0.4)
