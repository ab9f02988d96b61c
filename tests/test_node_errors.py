from types import SimpleNamespace

import pytest

from lithe_sigma.cell.arcs import Arc
from lithe_sigma.stages import sensitivity

ARC = Arc("A", "Y", "rise", "fall", (("B", 1),), "negative_unate")
CTX = SimpleNamespace(arcs=[ARC])
NODES = [-1.0, 0.0, 1.0]


def case(points):
    """points: {point: (surrogate T at NODES, direct T at NODES)} for the delay; the transition equal."""
    found = {p: {ARC.key: {"delay": s, "transition": s}} for p, (s, _d) in points.items()}
    direct = {p: {ARC.key: {n: dict(zip(NODES, d)) for n in (0, 1)}} for p, (_s, d) in points.items()}
    return sensitivity.node_errors(CTX, found, direct, NODES)


@pytest.mark.parametrize("miss,share", [(0.99, 0.99), (1.01, 1.01)])
def test_share_just_either_side_of_the_bound(miss, share):
    # a shift of 10 ps allows 0.5 ps
    got = case({(1e-10, 1e-15): ([90e-12, 100e-12, 110e-12 + miss * 0.5e-12], [90e-12, 100e-12, 110e-12])})
    assert got[0]["share"] == pytest.approx(share, rel=1e-9, abs=0) and got[0]["z"] == 1.0


def test_a_small_shift_is_held_to_the_floor():
    got = case({(1e-10, 1e-15): ([99.9e-12, 100e-12, 100.3e-12], [99.9e-12, 100e-12, 100.1e-12])})
    assert got[0]["share"] == pytest.approx(0.2e-12 / 0.2e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_point_is_picked_in_either_order(order):
    points = [((1e-10, 1e-15), ([90e-12, 100e-12, 110.1e-12], [90e-12, 100e-12, 110e-12])),
              ((2e-10, 1e-15), ([89e-12, 100e-12, 110e-12], [90e-12, 100e-12, 110e-12]))]
    got = case(dict(points[::order]))
    assert (got[0]["slew_s"], got[0]["z"]) == (2e-10, -1.0)
    assert got[0]["share"] == pytest.approx(1e-12 / 0.5e-12)


def test_an_arc_the_surrogate_could_not_take_is_left_out():
    found = {(1e-10, 1e-15): {ARC.key: {"error": "the Newton step is still 7 mV after 20 iterations"}}}
    direct = {(1e-10, 1e-15): {ARC.key: {n: dict(zip(NODES, [1.0, 2.0, 3.0])) for n in (0, 1)}}}
    assert sensitivity.node_errors(CTX, found, direct, NODES) == []


def test_a_node_without_a_surrogate_value_fails():
    with pytest.raises(ValueError):
        case({(1e-10, 1e-15): ([90e-12, 100e-12], [90e-12, 100e-12, 110e-12])})
