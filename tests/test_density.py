"""Known answers of layout/density.py (current densities of the drawn core, design review Y2):
widths and cut counts from the kit's limits, the refusal of a narrower path, and the table's checks."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / 'layout'))
import density  # noqa: E402
from density import DensityError  # noqa: E402


@pytest.mark.parametrize('layer, i_ma, width', [
    ('M1', 1.5, 1.5),       # 1 mA/um
    ('M1', 0.30, 0.16),     # narrow range: 0.36 mA at 0.16-0.36 um
    ('M1', 0.50, 0.50),
    ('M2', 0.55, 0.20),     # narrow range: 0.6 mA at 0.2-0.3 um
    ('M3', 3.0, 1.5),       # 2 mA/um
    ('M4', 7.0544, 3.5272),
    ('M5', 9.37, 4.685),
    ('TM1', 30.0, 2.0),     # 15 mA/um
    ('TM1', 9.37, 1.64),    # the layer's least width carries 24.6 mA
])
def test_min_width(layer, i_ma, width):
    assert density.min_width(layer, i_ma) == pytest.approx(width, rel=1e-6)


@pytest.mark.parametrize('layer, i_ma, n', [
    ('Cont', 0.9, 3), ('Cont', 0.91, 4),     # 0.3 mA each
    ('V1', 0.5613, 2), ('V2', 0.4, 1),       # 0.4 mA each
    ('V3', 0.81, 3), ('V4', 7.0544, 18),
    ('TV1', 9.3697, 7), ('TV1', 1.4, 1),     # 1.4 mA each
])
def test_min_cuts(layer, i_ma, n):
    assert density.min_cuts(layer, i_ma) == n


def test_factor_of_two_is_caught():
    # half the width or half the cuts that a current needs are refused on every layer kind
    for layer, i in (('M1', 2.0), ('M3', 2.0), ('TM1', 60.0)):
        w = density.min_width(layer, i)
        density.check_width('X', layer, w, i)
        with pytest.raises(DensityError):
            density.check_width('X', layer, w / 2, i)
    for layer, i in (('Cont', 1.2), ('V2', 1.6), ('TV1', 5.6)):
        n = density.min_cuts(layer, i)
        density.check_cuts('X', layer, n, i)
        with pytest.raises(DensityError):
            density.check_cuts('X', layer, n // 2, i)


def test_narrower_path_refused_with_its_numbers():
    with pytest.raises(DensityError, match=r'OD: TM1 .*1\.500 um wide'):
        density.check_width('OD', 'TM1', 1.5, density.current('OD'))   # under TopMetal1's least width
    with pytest.raises(DensityError, match=r'S: M4 .*3\.000 um wide for 7\.054 mA; the kit needs 3\.527'):
        density.check_width('S', 'M4', 3.0, density.current('S'))


def test_table_holds_every_dc_net_with_its_source():
    density.validate()
    for net in density.NETS:
        i, corner, source = density.CURRENTS[net]
        assert i > 0 and corner and source
    assert density.current('OD') == pytest.approx(9.3697)
    assert density.current('X', 1 / 14) == pytest.approx(density.current('X/M2 cell'), rel=1e-3)


def test_unknown_net_fails():
    with pytest.raises(DensityError, match='unknown net'):
        density.current('NOPE')


@pytest.mark.parametrize('bad', ['9.37', None, float('nan'), -1.0, 0.0, True])
def test_garbled_value_fails(bad):
    table = dict(density.CURRENTS, OD=(bad, 'ff_cold', 'garbled'))
    with pytest.raises(DensityError):
        density.validate(table)
    with pytest.raises(DensityError):
        density.current('OD', table=table)


def test_missing_net_or_entry_fails():
    table = dict(density.CURRENTS)
    del table['VDD']
    with pytest.raises(DensityError, match='VDD missing'):
        density.validate(table)
    with pytest.raises(DensityError):
        density.validate(dict(density.CURRENTS, X=(7.0,)))
    with pytest.raises(DensityError):
        density.validate(dict(density.CURRENTS, X=(7.0, 'ff_cold', '')))


@pytest.mark.parametrize('bad', ['1', None, float('inf'), -0.1])
def test_garbled_current_argument_fails(bad):
    with pytest.raises(DensityError):
        density.min_width('M3', bad)
    with pytest.raises(DensityError):
        density.min_cuts('V3', bad)


def test_unknown_layer_fails():
    with pytest.raises(DensityError):
        density.min_width('M9', 1.0)
    with pytest.raises(DensityError):
        density.min_cuts('V9', 1.0)


def test_lateral_current_and_bar_contact():
    # four cells feed 1 mA each from the right; the strap's left end carries all 4 mA
    assert density.lateral([(0, -4.0), (1, 1.0), (2, 1.0), (3, 1.0), (4, 1.0)]) == pytest.approx(4.0)
    # interleaved sources and sinks carry one tap's current at most
    assert density.lateral([(0, 1.0), (1, -1.0), (2, 1.0), (3, -1.0)]) == pytest.approx(1.0)
    # R_L's head (w = 5 um): a 4.86 um bar contact counts 14 contacts of 0.16 um
    assert density.bar_contact_cuts(4.86) == 14
    assert density.bar_contact_cuts(0.86) == 3
    assert not math.isclose(density.bar_contact_cuts(4.86) * 0.3, 7.0544)
