import math

import pytest

from lithe_sigma import check
from lithe_sigma.check import Row, allowed, judge, within

PS = 1e-12
EPS = 1e-4 * PS   # a hair, far above float rounding at these sizes


def test_sigma_limits():
    assert check.SIGMA_PCT == 5.0 and check.SIGMA_ABS_S == 0.2e-12


@pytest.mark.parametrize("reference, allowance", [
    (100 * PS, 5.0 * PS),     # 5 % governs
    (1 * PS, 0.2 * PS),       # the 0.2 ps floor governs
    (4 * PS, 0.2 * PS),       # the crossover: 5 % of 4 ps is 0.2 ps
    (4.4 * PS, 0.22 * PS),    # just above the crossover
    (3.6 * PS, 0.2 * PS),     # just below it
    (0.0, 0.2 * PS),
])
def test_allowed(reference, allowance):
    assert allowed(reference) == pytest.approx(allowance, rel=1e-12)


@pytest.mark.parametrize("reference", [100 * PS, 1 * PS, 4 * PS, 4.4 * PS, 3.6 * PS, 0.05 * PS])
def test_just_inside_and_just_outside_each_limit(reference):
    a = allowed(reference)
    for sign in (1, -1):
        inside = reference + sign * (a - EPS)
        outside = reference + sign * (a + EPS)
        if inside >= 0:
            assert within(inside, reference), (inside, reference)
        if outside >= 0:
            assert not within(outside, reference), (outside, reference)
    assert within(reference, reference)


def test_relative_limit_is_on_the_reference_not_the_prediction():
    # 4.9 ps is inside 5 % of 100 ps and outside 5 % of 95.1 ps
    assert within(95.1 * PS, 100 * PS)
    assert not within(100 * PS, 95.1 * PS)


def _row(arc, predicted, reference, kind="ocv_sigma_cell_rise", slew=0.1e-9, load=5e-15):
    return Row(arc, kind, slew, load, predicted, reference)


def test_usage_is_the_share_of_the_allowance():
    assert _row("a", 105 * PS, 100 * PS).usage == pytest.approx(1.0)
    assert _row("a", 1.1 * PS, 1 * PS).usage == pytest.approx(0.5)
    assert _row("a", 0.9 * PS, 1 * PS).error == pytest.approx(-0.1 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_by_usage_in_both_orders(order):
    """The 0.15 ps error on 1 ps (75 % of the 0.2 ps floor) is worse than the larger 0.3 ps error on
    100 ps (6 % of its allowance)."""
    big = _row("a", 100.3 * PS, 100 * PS, load=5e-15)
    small = _row("a", 0.85 * PS, 1.0 * PS, load=10e-15)
    rows = [big, small][::order]
    (verdict,) = judge(rows).values()
    assert verdict.worst is small
    assert verdict.passed and verdict.points == 2 and verdict.failing == []


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_with_a_failing_one_in_both_orders(order):
    fine = _row("a", 101 * PS, 100 * PS, load=5e-15)
    bad = _row("a", 50 * PS, 55 * PS, load=10e-15)   # 5 ps off where 2.75 ps is allowed
    worse_but_same_arc = _row("a", 10 * PS, 12 * PS, load=20e-15)   # 2 ps off where 0.6 ps is allowed
    rows = [fine, bad, worse_but_same_arc][::order]
    (verdict,) = judge(rows).values()
    assert verdict.worst is worse_but_same_arc
    assert not verdict.passed
    assert set(map(id, verdict.failing)) == {id(bad), id(worse_but_same_arc)}


def test_judge_groups_by_arc_and_kind():
    rows = [_row("a_fall", 1.0 * PS, 1.0 * PS), _row("a_fall", 2.0 * PS, 1.0 * PS, kind="ocv_sigma_cell_fall"),
            _row("b_fall", 3.0 * PS, 3.1 * PS)]
    out = judge(rows)
    assert set(out) == {("a_fall", "ocv_sigma_cell_rise"), ("a_fall", "ocv_sigma_cell_fall"),
                        ("b_fall", "ocv_sigma_cell_rise")}
    assert out[("a_fall", "ocv_sigma_cell_rise")].passed
    assert not out[("a_fall", "ocv_sigma_cell_fall")].passed
    assert out[("b_fall", "ocv_sigma_cell_rise")].passed


def test_median_of_relative_errors():
    rows = [_row("a", r * (1 + e), r) for r, e in ((10 * PS, 0.01), (20 * PS, -0.03), (30 * PS, 0.02), (40 * PS, 0.04))]
    (verdict,) = judge(rows).values()
    assert verdict.median_rel == pytest.approx(0.025)
    (verdict,) = judge(rows[:3]).values()
    assert verdict.median_rel == pytest.approx(0.02)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "1e-12", -0.1 * PS])
def test_within_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        within(bad, 1 * PS)
    with pytest.raises(ValueError):
        within(1 * PS, bad)


@pytest.mark.parametrize("bad", [math.nan, None, "1e-12", -0.1 * PS])
def test_judge_refuses_garbled_rows(bad):
    good = _row("a", 1 * PS, 1 * PS)
    with pytest.raises(ValueError):
        judge([good, _row("a", bad, 1 * PS)])
    with pytest.raises(ValueError):
        judge([_row("a", 1 * PS, bad), good])


def test_judge_refuses_no_rows():
    with pytest.raises(ValueError):
        judge([])
    with pytest.raises(ValueError):
        judge(iter(()))
