"""Table interpolation between grid points (characterise.bilinear)."""

import pytest

from tundra_arcs.characterise import CharacteriseError, bilinear

# uneven axes, as in the kit's grids, so a wrong interval width shows
SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.002, 0.01, 0.07]


def plane(slew, load):
    return -0.3 + 2.0 * slew - 40.0 * load + 90.0 * slew * load


TABLE = [[plane(s, l) for l in LOADS] for s in SLEWS]


@pytest.mark.parametrize("slew, load", [
    (0.03, 0.001),
    (0.12, 0.005),
    (1.1, 0.05),
    (1.5, 0.07),
    (0.01, 0.04),
    (0.7, 0.0005),
])
def test_bilinear_surface_is_reproduced(slew, load):
    assert bilinear(TABLE, SLEWS, LOADS, slew, load) == pytest.approx(plane(slew, load), abs=1e-12)


def test_corners_all_different_with_negative_and_zero():
    table = [[0.0, -2.0], [3.0, 8.0]]

    assert bilinear(table, [1.0, 3.0], [10.0, 20.0], 2.0, 15.0) == pytest.approx(2.25)
    assert bilinear(table, [1.0, 3.0], [10.0, 20.0], 1.5, 17.5) == pytest.approx(
        0.75 * 0.25 * 0.0 + 0.75 * 0.75 * -2.0 + 0.25 * 0.25 * 3.0 + 0.25 * 0.75 * 8.0)
    assert bilinear(table, [1.0, 3.0], [10.0, 20.0], 3.0, 10.0) == 3.0


def test_last_interval_of_both_axes():
    table = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 7.0, 20.0]]

    assert bilinear(table, [0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 2.0, 3.0) == pytest.approx((5 + 9 + 7 + 20) / 4)
    assert bilinear(table, [0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 3.0, 5.0) == 20.0


def test_half_interval_error_is_caught():
    # the cell centre must be the mean of the corners; an interval taken twice or
    # half as wide would put the point at a corner or a quarter of the way across
    table = [[0.0, 0.0], [0.0, 4.0]]
    value = bilinear(table, [0.1, 0.3], [0.01, 0.05], 0.2, 0.03)

    assert value == pytest.approx(1.0, abs=1e-9)
    assert value != pytest.approx(0.25, abs=0.1)
    assert value != pytest.approx(4.0, abs=0.1)


@pytest.mark.parametrize("slew, load", [(0.009, 0.001), (1.51, 0.001), (0.1, 0.0004), (0.1, 0.071)])
def test_outside_the_table_raises(slew, load):
    with pytest.raises(CharacteriseError, match="outside"):
        bilinear(TABLE, SLEWS, LOADS, slew, load)
