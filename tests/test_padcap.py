"""Known answers of benches/padcap.sp: the deck as written, with a stand-in rfpad of ideal elements."""
import math
import re
import subprocess

import pytest

from conftest import ROOT, ngspice_ok, value

W6 = 2 * math.pi * 6e9


def run_deck(folder, cell):
    """benches/padcap.sp with `cell` (a .subckt rfpad PAD VDD VSS) and vdd 1.2 V in place of signoff's header."""
    lines = (ROOT / "benches" / "padcap.sp").read_text().splitlines(True)
    lines[1:1] = [".param vdd=1.2\n", ".temp 27\n", cell]
    path = folder / "padcap.sp"
    path.write_text("".join(lines))
    return ngspice_ok(path, folder, timeout=60)


def test_series_rc_to_vss(tmp_path):
    """100 fF in series with 2 ohm to VSS: Y = jwC / (1 + jwRC)."""
    log = run_deck(tmp_path, ".subckt rfpad PAD VDD VSS\nC1 PAD X 100f\nR1 X VSS 2\n.ends rfpad\n")
    wrc = W6 * 2 * 100e-15
    assert value(log, "c_pad_ff") == pytest.approx(100 / (1 + wrc ** 2), rel=1e-4)
    assert value(log, "r_pad_ohm") == pytest.approx(2.0, rel=1e-4)
    assert value(log, "q_pad") == pytest.approx(1 / wrc, rel=1e-4)
    assert value(log, "c_pad_ff_3g1") == pytest.approx(100, rel=1e-3)
    assert value(log, "c_pad_ff_10g6") == pytest.approx(100, rel=1e-3)


def test_capacitance_to_vdd_counts(tmp_path):
    """VDD is an AC ground: 30 fF to VDD and 20 fF to VSS read 50 fF; a resistor at VDD's pin
    (1 kohm to VSS) draws no current from PAD."""
    log = run_deck(tmp_path, ".subckt rfpad PAD VDD VSS\nC1 PAD VDD 30f\nC2 PAD VSS 20f\nR1 VDD VSS 1k\n"
                   ".ends rfpad\n")
    assert value(log, "c_pad_ff") == pytest.approx(50, rel=1e-6)


def test_a_failed_run_prints_no_figure(tmp_path):
    """A stand-in that leaves PAD's subcircuit undefined stops ngspice before any figure."""
    path = tmp_path / "padcap.sp"
    lines = (ROOT / "benches" / "padcap.sp").read_text().splitlines(True)
    lines[1:1] = [".param vdd=1.2\n"]
    path.write_text("".join(lines))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert not re.search(r"^c_pad_ff = ", done.stdout, flags=re.M)
