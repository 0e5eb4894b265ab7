"""brivane.trim.search: known answers on synthetic gain tables, both directions, and loud failures."""

import math

import pytest

from brivane.trim import TrimError, search

ASCENDING = [7.0 + 0.4 * code for code in range(16)]      # 7.0 .. 13.0 dB, 10.2 at code 8
DESCENDING = ASCENDING[::-1]


class Counter:
    def __init__(self, table):
        self.table, self.calls = table, []

    def __call__(self, code):
        self.calls.append(code)
        return self.table[code]


@pytest.mark.parametrize("table, expected", [(ASCENDING, 8), (DESCENDING, 7)])
def test_known_answer_both_directions(table, expected):
    # 10.05 dB lies between 9.8 (0.25 off) and 10.2 (0.15 off): the 10.2 dB code wins,
    # code 8 ascending, code 7 descending.
    meter = Counter(table)
    result = search(meter, 10.05)
    assert result.code == expected and result.reading == pytest.approx(10.2)
    assert len(meter.calls) <= 6 and len(set(meter.calls)) == len(meter.calls)
    assert result.readings == {code: table[code] for code in meter.calls}


@pytest.mark.parametrize("target, expected_up, expected_down", [(10.1, 8, 7), (9.9, 7, 8), (12.95, 15, 0), (7.02, 0, 15)])
def test_nearest_of_the_two_neighbours(target, expected_up, expected_down):
    assert search(Counter(ASCENDING), target).code == expected_up
    assert search(Counter(DESCENDING), target).code == expected_down


def test_nearer_neighbour_is_the_upper_one_in_both_orders():
    # Steps of unequal size: 9.0 (code 7) and 10.1 (code 8): 10.1 is nearer, whichever way the table runs.
    table = [6 + 0.4 * c for c in range(8)] + [10.1 + 0.3 * (c - 8) for c in range(8, 16)]
    table[7] = 9.0
    assert search(Counter(table), 10.0).code == 8
    assert search(Counter(table[::-1]), 10.0).code == 7


def test_exact_tie_takes_the_lower_code():
    table = [5.5 + 0.5 * code for code in range(16)]  # exact in binary: code 8 = 9.5, code 9 = 10.0
    assert search(Counter(table), 9.75).code == 8
    assert search(Counter(table[::-1]), 9.75).code == 6  # 10.0 at code 6, 9.5 at code 7


def test_target_out_of_reach_returns_the_nearest_end():
    assert search(Counter(ASCENDING), 20.0).code == 15
    assert search(Counter(ASCENDING), 1.0).code == 0
    assert search(Counter(DESCENDING), 20.0).code == 0
    assert search(Counter(DESCENDING), 1.0).code == 15


def test_saturating_table():
    # The gain rises to 10.4 dB at code 9 and stays there: target 10.0 is found below the plateau,
    # target 11 is beyond the reach and returns the top code (10.4 dB).
    table = [min(6.8 + 0.4 * code, 10.4) for code in range(16)]
    result = search(Counter(table), 10.0)
    assert result.code == 8 and math.isclose(result.reading, 10.0)
    assert search(Counter(table), 11.0).reading == pytest.approx(10.4)
    assert search(Counter(table[::-1]), 10.0).code == 7


def test_flat_table_raises_without_walking():
    meter = Counter([5.0] * 16)
    with pytest.raises(TrimError, match=r"codes 0 and 15\b.*flat"):
        search(meter, 10.0)
    assert len(meter.calls) == 2


def test_non_monotonic_ascending_raises_and_names_the_codes():
    # Ascending 7.0 + 0.4*code, but code 9 reads 9.0 dB, below code 7's 9.8: the search takes
    # 0, 15, 7 (9.8 < 10), 11 (11.4), 9 (9.0 < 10, against the direction), 10 (11.0).
    table = list(ASCENDING)
    table[9] = 9.0
    meter = Counter(table)
    with pytest.raises(TrimError, match=r"codes 7 and 9\b.*not monotonic"):
        search(meter, 10.0)
    assert meter.calls == [0, 15, 7, 11, 9, 10]


def test_non_monotonic_descending_raises_and_names_the_codes():
    # The mirror image, falling 13.0 - 0.4*code: code 9 reads 11.0 dB, above code 7's 10.2 on a
    # falling table; the search takes the same codes as on the rising one.
    table = [20.0 - value for value in ASCENDING]
    table[9] = 11.0
    meter = Counter(table)
    with pytest.raises(TrimError, match=r"codes 7 and 9\b.*not monotonic"):
        search(meter, 10.0)
    assert meter.calls == [0, 15, 7, 11, 9, 10]


def test_interior_reading_beyond_an_end_raises():
    # Code 11 reads 13.5 dB, beyond code 15's 13.0 on a rising table (taken: 0, 15, 7, 11, 9, 8):
    # the pair (11, 15) runs against the direction. Mirrored on a falling table: 6.5 dB below 7.0.
    table = list(ASCENDING)
    table[11] = 13.5
    with pytest.raises(TrimError, match=r"codes 11 and 15\b"):
        search(Counter(table), 10.0)
    mirrored = [20.0 - value for value in table]
    with pytest.raises(TrimError, match=r"codes 11 and 15\b"):
        search(Counter(mirrored), 10.0)


@pytest.mark.parametrize("bad", [None, float("nan"), "10.2 dB", True, float("inf")])
def test_bad_reading_raises_and_names_the_code(bad):
    table = list(ASCENDING)
    table[7] = bad  # code 7 is read on the way down from the ends (0, 15, 7, ...)
    with pytest.raises(TrimError, match=r"code 7\b"):
        search(Counter(table), 10.0)


def test_bad_reading_at_an_end_raises():
    table = list(ASCENDING)
    table[15] = None
    with pytest.raises(TrimError, match=r"code 15\b"):
        search(Counter(table), 10.0)


def test_other_widths():
    table = [1.0 * code for code in range(64)]
    meter = Counter(table)
    assert search(meter, 40.4, bits=6).code == 40 and len(meter.calls) <= 8
    with pytest.raises(ValueError):
        search(meter, 1.0, bits=0)
