import math

import pytest

from lithe_sigma import check
from lithe_sigma.check import Row, allowed, judge, within

PS = 1e-12
EPS = 1e-4 * PS   # a hair, far above float rounding at these sizes
TYPES = ("late", "early")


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
    assert allowed(reference) == pytest.approx(allowance, rel=1e-12, abs=0)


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


def _row(arc, predicted, reference, kind="ocv_sigma_cell_rise.late", slew=0.1e-9, load=5e-15):
    return Row(arc, kind, slew, load, predicted, reference)


@pytest.mark.parametrize("sigma_type", TYPES)
@pytest.mark.parametrize("reference", [100 * PS, 1 * PS, 4 * PS, 4.4 * PS, 3.6 * PS])
def test_verdict_just_inside_and_just_past_each_limit_for_both_types(sigma_type, reference):
    kind = f"ocv_sigma_cell_fall.{sigma_type}"
    a = allowed(reference)
    for sign in (1, -1):
        inside = _row("a", reference + sign * (a - EPS), reference, kind)
        outside = _row("a", reference + sign * (a + EPS), reference, kind)
        assert judge([inside])[("a", kind)].passed
        verdict = judge([inside, outside])[("a", kind)]
        assert not verdict.passed and verdict.failing == [outside] and verdict.worst is outside


def test_usage_is_the_share_of_the_allowance():
    assert _row("a", 105 * PS, 100 * PS).usage == pytest.approx(1.0)
    assert _row("a", 1.1 * PS, 1 * PS).usage == pytest.approx(0.5)
    assert _row("a", 0.9 * PS, 1 * PS).error == pytest.approx(-0.1 * PS)


@pytest.mark.parametrize("sigma_type", TYPES)
@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_by_usage_in_both_orders(order, sigma_type):
    """The 0.15 ps error on 1 ps (75 % of the 0.2 ps floor) is worse than the larger 0.3 ps error on
    100 ps (6 % of its allowance)."""
    kind = f"ocv_sigma_rise_transition.{sigma_type}"
    big = _row("a", 100.3 * PS, 100 * PS, kind, load=5e-15)
    small = _row("a", 0.85 * PS, 1.0 * PS, kind, load=10e-15)
    rows = [big, small][::order]
    (verdict,) = judge(rows).values()
    assert verdict.worst is small
    assert verdict.passed and verdict.points == 2 and verdict.failing == []


@pytest.mark.parametrize("sigma_type", TYPES)
@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_with_a_failing_one_in_both_orders(order, sigma_type):
    kind = f"ocv_sigma_cell_rise.{sigma_type}"
    fine = _row("a", 101 * PS, 100 * PS, kind, load=5e-15)
    bad = _row("a", 50 * PS, 55 * PS, kind, load=10e-15)   # 5 ps off where 2.75 ps is allowed
    worse_but_same_arc = _row("a", 10 * PS, 12 * PS, kind, load=20e-15)   # 2 ps off where 0.6 ps is allowed
    rows = [fine, bad, worse_but_same_arc][::order]
    (verdict,) = judge(rows).values()
    assert verdict.worst is worse_but_same_arc
    assert not verdict.passed
    assert set(map(id, verdict.failing)) == {id(bad), id(worse_but_same_arc)}


def test_judge_groups_by_arc_and_kind():
    rows = [_row("a_fall", 1.0 * PS, 1.0 * PS), _row("a_fall", 2.0 * PS, 1.0 * PS, kind="ocv_sigma_cell_fall.late"),
            _row("b_fall", 3.0 * PS, 3.1 * PS)]
    out = judge(rows)
    assert set(out) == {("a_fall", "ocv_sigma_cell_rise.late"), ("a_fall", "ocv_sigma_cell_fall.late"),
                        ("b_fall", "ocv_sigma_cell_rise.late")}
    assert out[("a_fall", "ocv_sigma_cell_rise.late")].passed
    assert not out[("a_fall", "ocv_sigma_cell_fall.late")].passed
    assert out[("b_fall", "ocv_sigma_cell_rise.late")].passed


@pytest.mark.parametrize("failing_type", TYPES)
@pytest.mark.parametrize("order", [1, -1])
def test_early_and_late_of_one_arc_are_judged_apart(order, failing_type):
    """At one point the late sigma is 4 ps and the early one 2 ps. The table that is 0.3 ps off fails
    and the other, exactly right, passes whichever comes first."""
    reference = {"late": 4 * PS, "early": 2 * PS}
    rows = [_row("a", reference[t] + (0.3 * PS if t == failing_type else 0.0), reference[t],
                 f"ocv_sigma_cell_rise.{t}") for t in TYPES][::order]
    out = judge(rows)
    assert set(out) == {("a", "ocv_sigma_cell_rise.late"), ("a", "ocv_sigma_cell_rise.early")}
    for t in TYPES:
        verdict = out[("a", f"ocv_sigma_cell_rise.{t}")]
        assert verdict.points == 1 and verdict.kind == f"ocv_sigma_cell_rise.{t}"
        assert verdict.passed == (t != failing_type)
        assert verdict.worst.reference == reference[t]


@pytest.mark.parametrize("kind", ["ocv_sigma_cell_rise", "ocv_sigma_cell_rise.early_and_late",
                                  "ocv_sigma_cell_rise.typical", "cell_rise", "ocv_sigma_cell_rse.late"])
def test_judge_refuses_a_kind_without_its_type(kind):
    with pytest.raises(ValueError, match="no sigma table with its type"):
        judge([_row("a", 1 * PS, 1 * PS), _row("a", 1 * PS, 1 * PS, kind)])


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


def test_monte_carlo_limits_and_each_row_its_own_bound():
    assert check.MC_PCT == 10.0 and check.MC_ABS_S == 0.5e-12
    # 8 % off passes the Monte Carlo bound and misses the direct one
    mc = Row("a", "ocv_sigma_cell_rise.late", 0.1e-9, 5e-15, 108 * PS, 100 * PS, check.MC_PCT, check.MC_ABS_S)
    direct = Row("a", "ocv_sigma_cell_rise.late", 0.1e-9, 5e-15, 108 * PS, 100 * PS)
    assert judge([mc])[("a", "ocv_sigma_cell_rise.late")].passed
    assert not judge([direct])[("a", "ocv_sigma_cell_rise.late")].passed
    assert mc.usage == pytest.approx(0.8) and direct.usage == pytest.approx(1.6)


@pytest.mark.parametrize("order", [1, -1])
def test_monte_carlo_worst_in_both_orders(order):
    # 0.45 ps off at 1 ps uses 0.9 of 0.5 ps; 9.5 ps off at 100 ps uses 0.95 of 10 ps
    rows = [Row("a", "ocv_sigma_cell_fall.early", s, 5e-15, p * PS, r * PS, check.MC_PCT, check.MC_ABS_S)
            for s, p, r in ((0.1e-9, 1.45, 1.0), (1e-9, 109.5, 100.0))][::order]
    v = judge(rows)[("a", "ocv_sigma_cell_fall.early")]
    assert v.passed and v.worst.slew == 1e-9 and v.worst.usage == pytest.approx(0.95)
