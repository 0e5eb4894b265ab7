"""The p1db bench: its Fourier measurement and power conversions by known answers, and the bench end
to end on the 6 dB pad stand-in (no compression: the top input is a lower bound), with failures."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from brivane import measure, p1dbbench
from brivane.measure import MeasureError
from conftest import CASES, ROOT, figures, header
from test_rfbench import analytic


def test_emf_and_power_known_answers():
    assert p1dbbench.emf_peak(-30) == pytest.approx(0.02, rel=1e-9)        # 1 uW available: 20 mV peak
    assert p1dbbench.pout_dbm(0.2) == pytest.approx(10 * math.log10(0.4), abs=1e-9)  # 0.4 mW in 50 ohm
    with pytest.raises(MeasureError):
        p1dbbench.pout_dbm(0.0)


def test_fundamental_known_amplitude_on_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([[0.0, 10e-9], rng.uniform(0, 10e-9, 6000)]))
    v = 0.3 * np.sin(2 * np.pi * 6e9 * t + 0.4) + 0.05 * np.sin(2 * np.pi * 12e9 * t) + 0.1
    assert measure.fundamental(t, v, 6e9, 8e-9, 10e-9) == pytest.approx(0.3, rel=2e-3)
    assert measure.fundamental(t, 2 * v, 6e9, 8e-9, 10e-9) == pytest.approx(0.6, rel=2e-3)   # a factor 2 shows
    assert measure.fundamental(t, -v, 6e9, 8e-9, 10e-9) == pytest.approx(0.3, rel=2e-3)    # the amplitude, not its sign


@pytest.mark.parametrize("case", ["unsorted", "nan", "part_cycle", "outside", "sparse", "length"])
def test_fundamental_garbled_fails(case):
    t = np.linspace(0, 10e-9, 4001)
    v = np.sin(2 * np.pi * 6e9 * t)
    args = {"unsorted": (t[::-1], v, 8e-9, 10e-9), "nan": (t, np.where(t > 9e-9, np.nan, v), 8e-9, 10e-9),
            "part_cycle": (t, v, 8e-9, 9.9e-9), "outside": (t, v, 9e-9, 11e-9),
            "sparse": (t[::200], v[::200], 8e-9, 10e-9), "length": (t, v[:-1], 8e-9, 10e-9)}[case]
    with pytest.raises(MeasureError):
        measure.fundamental(args[0], args[1], 6e9, args[2], args[3])


def run(folder, top=CASES / "brivane_pad.spice", netlist=CASES / "pad6db.spice"):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder)), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27", BRIVANE_RF_TOP=str(top))
    return subprocess.run([sys.executable, "-m", "brivane.p1dbbench"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=300)


def test_pad_end_to_end(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures("\n".join(line for line in done.stdout.splitlines() if not line.startswith("p1db point")))
    # held code 15: the plain pad; mid-code 8: 70 ohm more in series (the stand-in's code resistor)
    assert got["held_code"] == 15
    assert got["gain_ss_held_db"] == pytest.approx(analytic([6e9], 27.0)[0, 1], abs=0.01)
    assert got["gain_ss_db"] == pytest.approx(analytic([6e9], 27.0, rcode=70.0)[0, 1], abs=0.01)
    assert got["gain_ss_db"] < got["gain_ss_held_db"] - 1       # the two sweeps are not the same one
    # a pad does not compress: both figures are the top input, printed as lower bounds
    assert got["ip1db_dbm"] == -5 and got["ip1db_held_dbm"] == -5
    assert done.stdout.count("lower bound") == 2


def test_failing_simulation_exits_nonzero(tmp_path):
    done = run(tmp_path, top=CASES / "brivane_broken.spice")
    assert done.returncode != 0 and "p1db bench failed" in done.stderr
    assert not [line for line in done.stdout.splitlines() if " = " in line]


def test_missing_netlist_exits_nonzero(tmp_path):
    done = run(tmp_path, netlist=tmp_path / "absent.spice")
    assert done.returncode != 0 and "p1db bench failed" in done.stderr


def test_a_bracket_that_starts_compressed_fails():
    # small-signal gain 10 dB; -23 dBm already 1.5 dB down: no point below P1dB to interpolate from
    with pytest.raises(MeasureError, match="bracket starts too high"):
        p1dbbench.compression([-40, -23, -20], [-30, -14.5, -12.0])
    # 0.5 dB down at -23 dBm and 1.5 dB at -20 dBm: P1dB halfway, -21.5 dBm
    assert p1dbbench.compression([-40, -23, -20], [-30, -13.5, -11.5]) == (pytest.approx(-21.5), False)
