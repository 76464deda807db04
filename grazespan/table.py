# Table lookup as OpenSTA does it

import bisect


def axis_interval(axis, value):
    """Index of the interval used for value; the end intervals serve for extrapolation."""
    if len(axis) < 2:
        raise ValueError("an axis needs at least two points")
    index = bisect.bisect_right(axis, value) - 1
    return min(max(index, 0), len(axis) - 2)


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation in index values, extrapolating linearly past either end."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError("table shape does not match its indexes")
    i = axis_interval(index_1, x)
    j = axis_interval(index_2, y)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def interpolate_1d(axis, values, x):
    i = axis_interval(axis, x)
    u = (x - axis[i]) / (axis[i + 1] - axis[i])
    return (1 - u) * values[i] + u * values[i + 1]
