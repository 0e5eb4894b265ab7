"""Known-answer tests of the tran deck on the matched 6 dB pad stand-in (design-review R13):
the deck is run as written, with tests/cases/pad6db_top.spice in place of the macro's top level."""
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, header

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
    text = text.replace(".include circuits/brivane.spice", f".include {PAD_TOP}")
    if not pads:
        text, count = re.subn(r"^(Cpad_\w+ .*)$", r"* \1", text, flags=re.M)
        assert count == 2
    if params:
        assert text.rstrip().endswith(".end")
        text = text.rstrip()[:-len(".end")] + params + ".end\n"
    lines = text.splitlines(True)
    lines.insert(1, f".include {header(folder)}\n")
    path = folder / deck
    path.write_text("".join(lines))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "rror" not in done.stdout, done.stdout
    return done.stdout


def value(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, flags=re.M)
    assert len(found) == 1, f"{name}: {found}"
    return float(found[0])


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
