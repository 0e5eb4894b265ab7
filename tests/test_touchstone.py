"""brivane.touchstone: a known two-port written and read back bit for bit, the Touchstone v1 two-port
column order and frequency unit, and garbled files that must fail."""

import numpy as np
import pytest

from brivane import touchstone
from brivane.touchstone import TouchstoneError

FREQ = np.array([0.1e9, 3.1e9, 6e9, 10.6e9, 30e9])


def attenuator(n=FREQ.size):
    """The matched 6 dB pad (tests/cases/pad6db.spice): S11 = S22 = 0, S21 = S12 = 0.5."""
    return {"S11": np.zeros(n, complex), "S21": np.full(n, 0.5 + 0j), "S12": np.full(n, 0.5 + 0j),
            "S22": np.zeros(n, complex)}


def test_attenuator_round_trip_exact(tmp_path):
    path = touchstone.write_s2p(tmp_path / "pad.s2p", FREQ, attenuator(), ["6 dB pad", "corner test"])
    freq, s, comments = touchstone.read_s2p(path)
    assert np.array_equal(freq, FREQ)
    for name, values in attenuator().items():
        assert np.array_equal(s[name], values), name
    assert comments == ["6 dB pad", "corner test"]


def test_option_line_hz_and_v1_two_port_order(tmp_path):
    # distinct values in each column: a swapped S21/S12 or a frequency in GHz would show
    s = {"S11": np.array([0.1 - 0.2j]), "S21": np.array([3.5 + 0.25j]), "S12": np.array([-0.01 + 0.02j]),
         "S22": np.array([0.3 + 0.4j])}
    text = touchstone.write_s2p(tmp_path / "one.s2p", [6e9], s, ["c"]).read_text()
    lines = text.splitlines()
    assert lines[0] == "! c"
    assert lines[1] == "# Hz S RI R 50"
    words = [float(word) for word in lines[2].split()]
    assert words == [6e9, 0.1, -0.2, 3.5, 0.25, -0.01, 0.02, 0.3, 0.4]


def test_random_two_port_round_trip_bit_exact(tmp_path):
    rng = np.random.default_rng(3)
    freq = np.linspace(0.1e9, 30e9, 300)
    s = {name: rng.normal(size=300) + 1j * rng.normal(size=300) for name in touchstone.ORDER}
    back_f, back_s, _ = touchstone.read_s2p(touchstone.write_s2p(tmp_path / "r.s2p", freq, s))
    assert np.array_equal(back_f, freq)
    assert all(np.array_equal(back_s[name], s[name]) for name in touchstone.ORDER)


def test_reader_takes_other_case_and_trailing_comments():
    freq, s, _ = touchstone.parse_s2p("# hz s ri r 50\n1e9 0 0 0.5 0 0.5 0 0 0 ! a pad\n")
    assert freq[0] == 1e9 and s["S21"][0] == 0.5


GOOD = "# Hz S RI R 50\n1e9 0 0 0.5 0 0.5 0 0 0\n2e9 0 0 0.5 0 0.5 0 0 0\n"


@pytest.mark.parametrize("text", [
    "",                                                          # empty
    "! only a comment\n",                                        # no option line, no data
    "# Hz S RI R 50\n",                                          # no data
    "1e9 0 0 0.5 0 0.5 0 0 0\n# Hz S RI R 50\n",                # data before the option line
    "# GHz S RI R 50\n1 0 0 0.5 0 0.5 0 0 0\n",                  # another unit
    "# Hz S MA R 50\n1e9 0 0 0.5 0 0.5 0 0 0\n",                 # magnitude-angle
    "# Hz S RI R 75\n1e9 0 0 0.5 0 0.5 0 0 0\n",                 # another reference
    "# Hz S RI R 50\n# Hz S RI R 50\n1e9 0 0 0.5 0 0.5 0 0 0\n", # two option lines
    "# Hz S RI R 50\n1e9 0 0 0.5 0 0.5 0 0\n",                   # eight numbers
    "# Hz S RI R 50\n1e9 0 0 0.5 0 0.5 0 0 0 0\n",               # ten numbers
    "# Hz S RI R 50\n1e9 0 0 0.5 x 0.5 0 0 0\n",                 # a word
    "# Hz S RI R 50\n1e9 0 0 nan 0 0.5 0 0 0\n",                 # NaN
    "# Hz S RI R 50\n2e9 0 0 0.5 0 0.5 0 0 0\n1e9 0 0 0.5 0 0.5 0 0 0\n",  # falling frequency
    GOOD[:-20],                                                  # cut short
])
def test_garbled_fails(text):
    with pytest.raises(TouchstoneError):
        touchstone.parse_s2p(text)


def test_good_text_reads():
    freq, _, _ = touchstone.parse_s2p(GOOD)
    assert freq.tolist() == [1e9, 2e9]


def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError):
        touchstone.read_s2p(tmp_path / "absent.s2p")


@pytest.mark.parametrize("case", ["missing", "length", "nan", "falling"])
def test_writer_refuses_garbled_input(tmp_path, case):
    freq, s = FREQ.copy(), attenuator()
    if case == "missing":
        del s["S12"]
    elif case == "length":
        s["S22"] = s["S22"][:-1]
    elif case == "nan":
        s["S21"][2] = np.nan
    else:
        freq = freq[::-1]
    with pytest.raises(TouchstoneError):
        touchstone.write_s2p(tmp_path / "bad.s2p", freq, s)
    assert not (tmp_path / "bad.s2p").exists()
