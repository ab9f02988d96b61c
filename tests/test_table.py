import numpy as np
import pytest

from lithe_sigma.liberty.table import Table, interp1, interpolate, log_midpoints

# non-uniform grids, roughly the kit's shape
I1 = np.array([0.01, 0.03, 0.08, 0.2, 0.7, 1.5])
I2 = np.array([0.0005, 0.002, 0.004, 0.011, 0.05])
A, B, C, D = 0.013, 0.41, 3.7, -2.9


def bilinear(s, c):
    return A + B * s + C * c + D * s * c


def bilinear_table():
    return Table(I1, I2, bilinear(I1[:, None], I2[None, :]))


@pytest.mark.parametrize("s,c", [
    (0.05, 0.003),      # interior
    (1.1, 0.03),        # last interval of both axes
    (0.015, 0.03),      # first interval of index_1, last of index_2
    (2.4, 0.0001),      # beyond the last slew, below the first load
    (0.004, 0.08),      # below the first slew, beyond the last load
    (3.0, 0.2),         # beyond both
])
def test_bilinear_function_reproduced(s, c):
    assert interpolate(bilinear_table(), s, c) == pytest.approx(bilinear(s, c), rel=1e-12, abs=1e-15)


def test_grid_points_return_grid_values():
    t = Table(I1, I2, np.arange(30.0).reshape(6, 5) ** 1.5)
    for i, s in enumerate(I1):
        for j, c in enumerate(I2):
            assert interpolate(t, s, c) == t.values[i, j]


def test_worked_3x3():
    t = Table([0.1, 0.2, 0.4], [1.0, 2.0, 5.0], [[1, 2, 4], [3, 7, 6], [9, 5, 8]])
    # (0.25, 2.6): slew 1/4 into [0.2, 0.4], load 1/5 into [2, 5]
    # 0.75*0.8*7 + 0.25*0.8*5 + 0.75*0.2*6 + 0.25*0.2*8 = 4.2 + 1.0 + 0.9 + 0.4
    assert interpolate(t, 0.25, 2.6) == pytest.approx(6.5, rel=1e-12, abs=0)
    # swapped axes would give 6.55
    # (0.5, 0.5): t = 1.5 on [0.2, 0.4], u = -0.5 on [1, 2]
    # -0.5*1.5*3 + 1.5*1.5*9 + -0.5*-0.5*7 + 1.5*-0.5*5 = -2.25 + 20.25 + 1.75 - 3.75
    assert interpolate(t, 0.5, 0.5) == pytest.approx(16.0, rel=1e-12, abs=0)


def test_interp1():
    assert interp1([1.0, 2.0, 4.0], [10.0, 30.0, 20.0], 3.0) == pytest.approx(25.0)
    assert interp1([1.0, 2.0, 4.0], [10.0, 30.0, 20.0], 6.0) == pytest.approx(10.0)
    assert interp1([1.0, 2.0, 4.0], [10.0, 30.0, 20.0], 0.5) == pytest.approx(0.0)


@pytest.mark.parametrize("i1,i2,values", [
    ([0.1, 0.2], [1.0, 2.0], [[1.0, 2.0], [3.0]]),                 # ragged
    ([0.1, 0.2], [1.0, 2.0], [[1.0, 2.0, 3.0], [3.0, 4.0, 5.0]]),  # shape
    ([0.2, 0.1], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]]),            # decreasing
    ([0.1, 0.1], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]]),            # repeated
    ([0.1, 0.2], [1.0, 1.0], [[1.0, 2.0], [3.0, 4.0]]),            # repeated index_2
    ([0.1, 0.2], [1.0, 2.0], [[1.0, np.nan], [3.0, 4.0]]),         # NaN value
    ([0.1, np.nan], [1.0, 2.0], [[1.0, 2.0], [3.0, 4.0]]),         # NaN index
    ([0.1, 0.2], [1.0, 2.0], [[1.0, np.inf], [3.0, 4.0]]),         # inf value
    ([0.1, 0.2], [1.0, 2.0], [["1", "x"], [3.0, 4.0]]),            # not a number
    ([], [1.0, 2.0], []),                                           # empty
])
def test_garbled_tables(i1, i2, values):
    with pytest.raises(ValueError):
        Table(i1, i2, values)


def test_nan_lookup_point():
    with pytest.raises(ValueError):
        interpolate(bilinear_table(), np.nan, 0.01)


def test_log_midpoints():
    m = log_midpoints([0.01, 0.04, 0.16, 0.25])
    assert m == pytest.approx([0.02, 0.08, 0.2], rel=1e-12, abs=0)
    for bad in ([0.0, 0.1], [-0.1, 0.1], [0.2, 0.1], [0.1, 0.1]):
        with pytest.raises(ValueError):
            log_midpoints(bad)
