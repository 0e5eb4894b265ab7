"""Tests of the p1db deck's post script: known answers, garbled and missing input."""
import subprocess
import sys

import pytest

from brivane import measure, p1db_post

PINS = [-40, -26, -23, -20, -17, -14, -11, -8, -5]


def log(gains):
    return "\n".join(f"p1db point: pin_dbm {p} pout_dbm {p + g}" for p, g in zip(PINS, gains)) + "\n"


def test_known_compression_point():
    # 10 dB gain, flat to -17 dBm, 0.5 dB down at -14, 1.5 dB down at -11: P1dB at -12.5 dBm.
    gains = [10, 10, 10, 10, 10, 9.5, 8.5, 7, 5]
    pin, pout = p1db_post.parse(log(gains))
    lines = p1db_post.figures(pin, pout)
    assert lines[0] == "gain_ss_db = 10.0000"
    assert lines[-1] == "ip1db_dbm = -12.500"


def test_gain_expansion_then_compression_sign():
    # A gain that rises first must not be read as compression: 1 dB down is against -40 dBm's gain.
    gains = [10, 10.5, 10.8, 10.6, 10.2, 9.8, 9.3, 8.6, 8.0]
    pin, pout = p1db_post.parse(log(gains))
    value = float(p1db_post.figures(pin, pout)[-1].split("=")[1])
    assert -11 < value < -8


def test_uncompressed_sweep_is_a_lower_bound():
    pin, pout = p1db_post.parse(log([-6.02] * 9))
    lines = p1db_post.figures(pin, pout)
    assert lines[-1] == "ip1db_dbm = -5.000"
    assert any(line.startswith("note:") for line in lines)


@pytest.mark.parametrize("text", [
    "",
    log([10] * 8).replace("pin_dbm -5", "pin_dbm x"),
    log([10] * 9).replace("pout_dbm", "pout", 1),
    "\n".join(log([10] * 9).splitlines()[:-1]),
    log([10] * 9).replace("-5 pout_dbm", "-5 pout_dbm nan #"),
])
def test_garbled_or_short_log_fails(text):
    with pytest.raises(measure.MeasureError):
        p1db_post.parse(text)


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "brivane.p1db_post"], cwd=str(__import__("pathlib").Path(__file__).parents[1]),
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "ip1db_dbm" not in result.stdout
