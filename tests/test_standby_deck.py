"""Known answers of benches/standby_in.sp on a stand-in top level (tests/cases/standby_top.spice):
the gate's gain and its frequency, the choice of the larger of the gate and gate-source gains in
either order, the conversion from the 1.32 V peak to available power in dBm, and the transient
against the AC figure; a deck whose probe is missing must fail."""
import math
import subprocess

import pytest

from conftest import CASES, ROOT, header, value

TOP = CASES / "standby_top.spice"


def run(folder, ks=None, top=TOP):
    text = (ROOT / "benches" / "standby_in.sp").read_text()
    assert ".include circuits/brivane.spice" in text and "Cpad" not in text
    text = text.replace(".include circuits/brivane.spice", f".include {top}")
    if ks is not None:
        text = text.rstrip()[:-len(".end")] + f".param ks={ks}\n.end\n"
    lines = text.splitlines(True)
    lines.insert(1, f".include {header(folder)}\n")
    path = folder / "standby_in.sp"
    path.write_text("".join(lines))
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)


def dbm(gain):
    """Available power (dBm) of an EMF of peak 1.32 V / gain behind 50 ohm: E^2 / 400 ohm."""
    return 10 * math.log10((1.32 / gain) ** 2 / 400 / 1e-3)


@pytest.mark.parametrize("ks, worst", [(-0.5, 1.5), (0.5, 1.0)])
def test_standby_known_answers(tmp_path, ks, worst):
    done = run(tmp_path, ks)
    assert done.returncode == 0 and "rror" not in done.stdout, done.stdout + done.stderr
    log = done.stdout
    assert value(log, "gate_gain_max") == pytest.approx(0.5, rel=1e-3)
    assert value(log, "gate_gain_fmax_ghz") == pytest.approx(7.0, abs=0.011)
    assert value(log, "gs_gain_max") == pytest.approx(0.5 * (1 - ks), rel=1e-3)
    # the larger of the two gains sets the figure, whichever it is
    assert value(log, "standby_in_max_dbm") == pytest.approx(dbm(0.5 * worst), abs=0.01)
    assert value(log, "standby_in_gate_dbm") == pytest.approx(dbm(0.5), abs=0.01)
    # 1.32 V / 0.75 -> 1.76 V peak EMF -> 7.74e-3 W = 8.89 dBm (by hand, ks = -0.5)
    if ks == -0.5:
        assert value(log, "standby_in_max_dbm") == pytest.approx(8.888, abs=0.01)
    # the transient at that power and frequency: the larger swing peaks at 1.32 V in a linear circuit
    assert value(log, "tran_peak_v") == pytest.approx(1.32, rel=0.005)
    assert abs(value(log, "tran_vs_ac_db")) < 0.05
    assert value(log, "tran_gs_peak_v") == pytest.approx(1.32 * (1 - ks) * 0.5 / (0.5 * worst), rel=0.005)
    assert value(log, "tran_gate_peak_v") == pytest.approx(value(log, "ac_gate_peak_v"), rel=0.005)
    assert value(log, "ac_rfin_peak_v") == pytest.approx(1.32 / worst, rel=0.005)   # RFIN = EMF / 2


def test_standby_fails_without_gate(tmp_path):
    broken = tmp_path / "nogate.spice"
    broken.write_text(TOP.read_text().replace(" G ", " GX ").replace(" G\n", " GX\n"))
    done = run(tmp_path, top=broken)
    assert done.returncode != 0 or "rror" in done.stdout
