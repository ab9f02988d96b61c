import math

import numpy as np
import pytest

from lithe_sigma.cell import reference
from lithe_sigma.surrogate import quantiles

NODES = [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]


def test_passes_split_the_nodes():
    assert reference.first_pass(NODES) == [-1.0, 1.0]
    assert reference.second_pass(NODES) == [-2.0, -1.5, -0.5, 0.5, 1.5, 2.0]
    # a floor above z = -1 leaves the first pass without it
    assert reference.first_pass([-0.5, 0.0, 0.5, 1.0]) == [1.0]


@pytest.mark.parametrize("values,turns", [
    ([1.0, 2.0, 3.0, 4.0], False),
    ([4.0, 3.0, 2.0, 1.0], False),
    ([1.0, 2.0, 2.0, 3.0], False),
    ([1.0, 2.0, 1.999, 3.0], True),     # just past: one step back
    ([3.0, 1.0, 2.0, 4.0], True),
])
def test_turns_either_way(values, turns):
    by_z = dict(zip([-1.0, 0.0, 0.5, 1.0], values))
    assert reference.turns(by_z) is turns
    # the order the runs came back in does not matter
    assert reference.turns(dict(reversed(list(by_z.items())))) is turns


def test_turns_needs_three_nodes():
    with pytest.raises(reference.ReferenceError):
        reference.turns({0.0: 1.0, 1.0: 2.0})


def test_monotonic_direct_values_give_the_node_differences():
    by_z = {-1.0: 90e-12, 0.0: 100e-12, 0.5: 104e-12, 1.0: 107e-12}
    s = reference.spread(by_z)
    assert s.late == pytest.approx(7e-12, rel=1e-6, abs=0)
    assert s.early == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert reference.forward_difference(by_z) == pytest.approx(8e-12, rel=1e-12, abs=0)


def test_a_turning_t_gives_the_quantiles_of_the_whole_curve():
    """T = (z + 0.3)^2 + 1 at the nine nodes: the same estimator as the written tables."""
    t = [(z + 0.3) ** 2 + 1 for z in NODES]
    s = reference.spread(dict(zip(NODES, t)))
    want = quantiles.spread(NODES, t)
    assert (s.early, s.late) == (want.early, want.late)
    # T(0) - T(-1) alone would be negative (-0.4)
    assert s.early > 0 and abs(s.early - (t[4] - t[2])) > 0.3


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1e-12"])
def test_garbled_direct_values_fail(bad):
    with pytest.raises(reference.ReferenceError):
        reference.spread({-1.0: 1.0, 0.0: 2.0, 1.0: bad})


def test_missing_nominal_fails():
    with pytest.raises(reference.ReferenceError, match="z = 0"):
        reference.spread({-1.0: 1.0, 0.5: 2.0, 1.0: 3.0})
    with pytest.raises(reference.ReferenceError):
        reference.forward_difference({-1.0: 1.0, 0.0: 2.0, 1.0: 3.0})
    with pytest.raises(reference.ReferenceError):
        reference.forward_difference({0.0: 2.0, 0.5: 3.0}, z=-0.5)


def test_forward_difference_is_a_magnitude():
    assert reference.forward_difference({0.0: 2.0, 0.5: 1.5}) == pytest.approx(1.0)
    assert reference.forward_difference({0.0: 2.0, 0.5: 2.5}) == pytest.approx(1.0)
    assert np.isfinite(reference.forward_difference({0.0: 2.0, 0.5: 2.0}))


I1 = [10e-12, 100e-12, 1000e-12]
I2 = [1e-15, 10e-15, 100e-15]


def _row(slew, load, predicted, reference, kind="ocv_sigma_cell_rise.late"):
    from lithe_sigma.check import Row
    return Row("a_rise", kind, slew, load, predicted, reference)


def _grid_rows(kind="ocv_sigma_cell_rise.late", error=0.0):
    return [_row(s, c, 10e-12 * (1 + error), 10e-12, kind) for s in I1 for c in I2]


@pytest.mark.parametrize("share,added", [(0.999, False), (1.001, True)])
def test_refinement_just_either_side_of_half_the_bound(share, added):
    # 2.5 % of 10 ps is 0.25 ps, above half the 0.2 ps floor
    mid = _row(math.sqrt(10e-12 * 100e-12), math.sqrt(10e-15 * 100e-15), 10e-12 * (1 + 0.025 * share), 10e-12)
    got = reference.refinement(_grid_rows() + [mid], I1, I2)
    if added:
        assert got == {"index_1": [pytest.approx(math.sqrt(10e-12 * 100e-12))],
                       "index_2": [pytest.approx(math.sqrt(10e-15 * 100e-15))]}
    else:
        assert got == {"index_1": [], "index_2": []}


def test_refinement_skips_a_table_that_misses_on_the_grid():
    mid = _row(math.sqrt(10e-12 * 100e-12), math.sqrt(10e-15 * 100e-15), 12e-12, 10e-12)
    rows = _grid_rows(error=0.051) + [mid]
    assert reference.refinement(rows, I1, I2) == {"index_1": [], "index_2": []}


@pytest.mark.parametrize("order", [1, -1])
def test_refinement_takes_the_largest_misses_first(order):
    cells = [(math.sqrt(I1[a] * I1[a + 1]), math.sqrt(I2[b] * I2[b + 1]), err)
             for a, b, err in ((0, 0, 0.04), (1, 1, 0.08))]
    rows = _grid_rows() + [_row(s, c, 10e-12 * (1 + e), 10e-12) for s, c, e in cells][::order]
    got = reference.refinement(rows, I1, I2, most=1)
    assert got["index_1"] == [pytest.approx(math.sqrt(I1[1] * I1[2]))]
    assert got["index_2"] == [pytest.approx(math.sqrt(I2[1] * I2[2]))]
    assert len(reference.refinement(rows, I1, I2, most=2)["index_1"]) == 2


def test_refinement_refuses_a_point_outside_the_grid():
    rows = _grid_rows() + [_row(2000e-12, 5e-15, 12e-12, 10e-12)]
    with pytest.raises(reference.ReferenceError, match="no cell"):
        reference.refinement(rows, I1, I2)
