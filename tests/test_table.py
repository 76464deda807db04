# Table interpolation tests

import pytest

from grazespan.table import interpolate, interpolate_1d

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
# a plane plus a twist, so every corner of every cell differs
VALUES = [[3 * s + 0.5 * c + 0.1 * s * c for c in LOADS] for s in SLEWS]


def exact(s, c):
    return 3 * s + 0.5 * c + 0.1 * s * c


def test_off_grid_both_axes():
    assert interpolate(SLEWS, LOADS, VALUES, 1.5, 13.0) == pytest.approx(exact(1.5, 13.0))


def test_last_interval():
    assert interpolate(SLEWS, LOADS, VALUES, 3.3, 41.0) == pytest.approx(exact(3.3, 41.0))


def test_extrapolation_uses_end_intervals():
    assert interpolate(SLEWS, LOADS, VALUES, 5.0, 60.0) == pytest.approx(exact(5.0, 60.0))
    assert interpolate(SLEWS, LOADS, VALUES, 0.5, 5.0) == pytest.approx(exact(0.5, 5.0))


def test_uneven_table_is_bilinear_per_cell():
    values = [[1.0, 2.0], [4.0, 9.0]]
    # centre of a cell whose four corners all differ
    assert interpolate([0.0, 1.0], [0.0, 1.0], values, 0.5, 0.5) == pytest.approx(4.0)
    assert interpolate([0.0, 1.0], [0.0, 1.0], values, 0.25, 0.75) == pytest.approx(
        0.75 * 0.25 * 1 + 0.75 * 0.75 * 2 + 0.25 * 0.25 * 4 + 0.25 * 0.75 * 9)


def test_one_axis():
    assert interpolate_1d([0.0, 1.0, 3.0], [0.0, 2.0, 3.0], 2.0) == pytest.approx(2.5)


def test_shape_mismatch_fails():
    with pytest.raises(ValueError):
        interpolate(SLEWS, LOADS, VALUES[:2], 1.5, 13.0)
