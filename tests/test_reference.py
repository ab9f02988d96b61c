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
    assert s.late == pytest.approx(7e-12, rel=1e-6)
    assert s.early == pytest.approx(10e-12, rel=1e-6)
    assert reference.forward_difference(by_z) == pytest.approx(8e-12, rel=1e-12)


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
