import math

import numpy as np
import pytest

from lithe_sigma.cell import nominal
from lithe_sigma.cell.arcs import arcs
from lithe_sigma.cell.sensitivity import H_REL, forward_slope, lengthened
from lithe_sigma.kit.netlist import read_cell
from lithe_sigma.surrogate import anchors, compact
from lithe_sigma.surrogate.compact import Drive, Structure

PS = 1e-12

# arcs


def _table(found):
    return {(a.related, a.in_edge, a.out_edge, a.side, a.sense) for a in found}


def test_nand3_arcs_from_the_function():
    found = arcs(["A", "B", "C"], "Y", "(!A) | (!B) | (!C)")
    assert len(found) == 6 and len(_table(found)) == 6
    for a in found:
        assert a.sense == "negative_unate"
        assert a.out_edge == ("fall" if a.in_edge == "rise" else "rise")
        assert a.side == tuple((p, 1) for p in "ABC" if p != a.related)
    assert {a.key for a in found} == {"a_fall_b1c1", "a_rise_b1c1", "b_fall_a1c1", "b_rise_a1c1",
                                      "c_fall_a1b1", "c_rise_a1b1"}


def test_and_arcs_are_positive_unate():
    found = arcs(["A", "B"], "X", "(A&B)")
    assert _table(found) == {
        ("A", "rise", "rise", (("B", 1),), "positive_unate"), ("A", "fall", "fall", (("B", 1),), "positive_unate"),
        ("B", "rise", "rise", (("A", 1),), "positive_unate"), ("B", "fall", "fall", (("A", 1),), "positive_unate"),
    }
    # the * and postfix ' spellings
    assert _table(arcs(["A", "B"], "X", "A*B")) == _table(found)
    assert _table(arcs(["A", "B"], "Y", "(A')|(B')")) == _table(arcs(["A", "B"], "Y", "(!A)|(!B)"))


def test_mixed_senses_without_xor():
    """A mux: A and B positive_unate, S rises the output with A=0, B=1 and falls it with A=1, B=0."""
    found = arcs(["A", "B", "S"], "Y", "(A&!S) | (B&S)")
    assert len(found) == 12
    senses = {a.related: a.sense for a in found}
    assert senses == {"A": "positive_unate", "B": "positive_unate", "S": "non_unate"}
    s_arcs = {(a.in_edge, a.out_edge, a.side) for a in found if a.related == "S"}
    assert s_arcs == {("rise", "rise", (("A", 0), ("B", 1))), ("fall", "fall", (("A", 0), ("B", 1))),
                      ("rise", "fall", (("A", 1), ("B", 0))), ("fall", "rise", (("A", 1), ("B", 0)))}
    assert {a.side for a in found if a.related == "A"} == {(("B", 0), ("S", 0)), (("B", 1), ("S", 0))}
    # one pin of each unate sense in one function
    both = {a.related: a.sense for a in arcs(["A", "B"], "Y", "A & !B")}
    assert both == {"A": "positive_unate", "B": "negative_unate"}


@pytest.mark.parametrize("function", ["A ^ B", "(A & B", "A & D", "A | !A", "", "A && B"])
def test_garbled_function_raises(function):
    with pytest.raises((ValueError, SyntaxError)):
        arcs(["A", "B"], "Y", function)


# kit netlist


def test_read_cell_nand3_1():
    cell = read_cell("nand3_1")
    assert cell.name == "sky130_fd_sc_hd__nand3_1"
    assert cell.ports == ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert len(cell.devices) == 6
    sizes = {(d.model, d.w, d.l) for d in cell.devices}
    assert sizes == {("pfet_01v8_hvt", 1.0, 0.15), ("nfet_01v8", 0.65, 0.15)}
    assert sorted(d.polarity for d in cell.devices) == ["n"] * 3 + ["p"] * 3
    assert cell.lengths() == {f"l_x{i}": 0.15 for i in range(6)}
    text = cell.render()
    assert text.count("l={l_x") == 6 and "w=0.65 " in text and "w=1 " in text
    assert cell.render_fixed().count(" l=0.15") == 6


def test_read_cell_missing_raises():
    with pytest.raises(KeyError):
        read_cell("nand9_1")


# finite differences


@pytest.mark.parametrize("h", [H_REL, 0.05, 0.001])
def test_forward_slope_is_exact_for_a_quadratic(h):
    t = lambda d: 120 * PS + 35 * PS * d - 400 * PS * d * d
    assert forward_slope(t(0), t(h), t(2 * h), h) == pytest.approx(35 * PS, rel=1e-9, abs=0)


def test_forward_slope_is_second_order():
    t = lambda d: 10 * PS * d ** 3
    h = 0.02
    assert forward_slope(t(0), t(h), t(2 * h), h) == pytest.approx(-2 * h * h * 10 * PS, rel=1e-9, abs=0)


def test_forward_slope_refuses_a_step_that_is_not_positive():
    for h in (0.0, -0.02):
        with pytest.raises(ValueError):
            forward_slope(1.0, 1.0, 1.0, h)


def test_lengthened():
    assert lengthened({"l_x0": 0.15, "l_x1": 0.5}, 0.02) == {"l_x0": pytest.approx(0.153), "l_x1": pytest.approx(0.51)}


# compact model sigma


class InverseFit:
    """I_dsat inversely proportional to L, so I(L0)/I(L) = 1 + delta exactly, and V_t linear in L."""
    def idsat(self, l):
        return 2e-4 / np.asarray(l, float)

    def vt(self, l, vds):
        return 0.4 + 0.2 * np.asarray(l, float) - 0.01 * vds


L0, VDD = 0.15, 1.8
LINEAR = Drive(InverseFit(), L0, VDD)


@pytest.mark.parametrize("sigma_rel", [0.04, 0.2])
def test_sigma_of_a_linear_model(sigma_rel):
    t_nom, slew = 120 * PS, 300 * PS
    for st, slope in ((Structure(1.0, 0.0), t_nom),
                      (Structure(0.0, 0.7), slew * 0.7 * 0.2 * L0 / VDD),
                      (Structure(1.0, -0.7), t_nom - slew * 0.7 * 0.2 * L0 / VDD)):
        assert compact.slope(t_nom, slew, LINEAR, st) == pytest.approx(slope, rel=1e-6, abs=0)
        s = compact.sigma(t_nom, slew, LINEAR, st, sigma_rel)
        assert s == pytest.approx(sigma_rel * abs(slope), rel=1e-6, abs=0)


@pytest.mark.parametrize("sigma_rel", [0.04, 0.2])
def test_sigma_of_a_quadratic_model_adds_the_curvature(sigma_rel):
    """With kappa = 2, T = t (1 + delta)^2 = t + a z + b z^2, where a = 2 t s, b = t s^2 and
    z ~ N(0, 1). Its standard deviation is sqrt(a^2 + 2 b^2)."""
    t_nom = 120 * PS
    a, b = 2 * t_nom * sigma_rel, t_nom * sigma_rel ** 2
    s = compact.sigma(t_nom, 0.0, LINEAR, Structure(2.0, 0.0), sigma_rel)
    assert s == pytest.approx(math.sqrt(a * a + 2 * b * b), rel=1e-9, abs=0)
    assert abs(s - a) > 1e3 * 1e-9 * a   # the curvature term is well above the tolerance


def test_sigma_over_an_array_of_points():
    t = np.array([[50, 100], [200, 400]]) * PS
    s = compact.sigma(t, np.zeros_like(t), LINEAR, Structure(1.0, 0.0), 0.04)
    assert s.shape == (2, 2)
    assert np.allclose(s, 0.04 * t, rtol=1e-9, atol=0)


# anchors


class CurvedFit:
    """A made-up device with alpha-power current through a V_t that rises with L and falls with V_DS."""
    def vt(self, l, vds):
        l = np.asarray(l, float)
        return 0.45 + 0.5 * (l - 0.15) - 0.03 * vds * np.exp(-l / 0.05)

    def idsat(self, l):
        l = np.asarray(l, float)
        return 3e-4 * (1.8 - self.vt(l, 1.8)) ** 1.3 / (l - 0.02)


CURVED = Drive(CurvedFit(), L0, VDD)
TRUE = Structure(1.15, 0.4)
# (t_nom, slew, delta) at the grid's corners and centre, and the centre again at 2h
PLAN = [(20 * PS, 10 * PS, 0.02), (300 * PS, 10 * PS, 0.02), (30 * PS, 1500 * PS, 0.02),
        (400 * PS, 1500 * PS, 0.02), (100 * PS, 282 * PS, 0.02), (100 * PS, 282 * PS, 0.04)]


def _rows(plan=PLAN, st=TRUE):
    return [(t, s, d, float(compact.predict(t, s, d, CURVED, st))) for t, s, d in plan]


def test_anchor_plan():
    plan = anchors.anchor_plan(7, 7)
    assert len(plan) == anchors.MAX_ANCHORS == 6
    assert [(a.i, a.j, a.delta) for a in plan] == [(0, 0, 0.02), (0, 6, 0.02), (6, 0, 0.02), (6, 6, 0.02),
                                                  (3, 3, 0.02), (3, 3, 0.04)]
    assert anchors.anchor_points(plan) == {(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)}
    for n1, n2 in ((1, 7), (7, 1), (0, 0)):
        with pytest.raises(ValueError):
            anchors.anchor_plan(n1, n2)


def test_fit_structure_recovers_kappa_and_beta():
    rows = _rows()
    # At the slow-slew anchors the beta term is a few per cent of the shift, so the fit can see it.
    beta_share = [abs(s * TRUE.beta * float(CURVED.vt_shift(d)) / VDD) / abs(r[3] - t) for (t, s, d, *_), r in zip(PLAN, rows)]
    print("beta share of each anchor's shift:", ", ".join(f"{x:.3f}" for x in beta_share))
    assert max(beta_share) > 0.05
    st, result = anchors.fit_structure(rows, CURVED)
    print(f"kappa {st.kappa:.8f} beta {st.beta:.8f}")
    assert st.kappa == pytest.approx(TRUE.kappa, rel=1e-5, abs=0)
    assert st.beta == pytest.approx(TRUE.beta, rel=1e-4, abs=0)


def test_fit_structure_from_another_start():
    st, _ = anchors.fit_structure(_rows(st=Structure(0.8, -0.3)), CURVED)
    assert st.kappa == pytest.approx(0.8, rel=1e-5, abs=0) and st.beta == pytest.approx(-0.3, rel=1e-4, abs=0)


def test_fit_structure_rejects_seven_rows_none_and_nan():
    rows = _rows()
    with pytest.raises(ValueError):
        anchors.fit_structure(rows + rows[:1], CURVED)
    with pytest.raises(ValueError):
        anchors.fit_structure([], CURVED)
    for k in range(4):
        bad = [list(r) for r in rows]
        bad[2][k] = math.nan
        with pytest.raises(ValueError):
            anchors.fit_structure(bad, CURVED)


# grid refinement


@pytest.mark.parametrize("simulated, bound", [
    (100 * PS, 2.5 * PS),    # 2.5 % governs
    (10 * PS, 1 * PS),       # 1 ps governs
    (40 * PS, 1 * PS),       # the crossover
])
def test_over_half_bound_just_inside_and_past(simulated, bound):
    hair = 1e-4 * PS
    for sign in (1, -1):
        assert not nominal.over_half_bound(simulated + sign * (bound - hair), simulated)
        assert nominal.over_half_bound(simulated + sign * (bound + hair), simulated)


def _grid_results(index_1, index_2, f):
    return {(s, c): {"a": (f(s, c), 0.5 * f(s, c))} for s in index_1 for c in index_2}


def _linear(s, c):
    """A delay linear in slew and load: linear interpolation along either axis is exact."""
    return 50 * PS + 0.2 * s + 5e3 * c


def test_refine_axes_adds_the_failing_intervals_only():
    """A bump at one slew midpoint and one load midpoint, just past half the bound, adds exactly those
    two log-midpoints; just inside it adds none."""
    i1, i2 = [10 * PS, 40 * PS, 160 * PS, 640 * PS], [1e-15, 4e-15, 16e-15]
    on_grid = _grid_results(i1, i2, _linear)
    m1, m2, points = nominal.axis_points(i1, i2)
    for excess, want in ((1.0001, ([m1[1]], [m2[0]])), (0.9999, ([], []))):
        found = {}
        for s, c in points:
            v = _linear(s, c)
            if (s, c) in ((m1[1], i2[2]), (i1[0], m2[0])):
                # 2.5 % of the bumped value governs here, as it exceeds 1 ps
                bump = excess * 0.025 * v / (1 - 0.025 * excess)
                assert 0.025 * (v + bump) > 1 * PS
                v += bump
            found[(s, c)] = {"a": (v, 0.5 * _linear(s, c))}
        new1, new2, added, rows = nominal.refine_axes(i1, i2, on_grid, found)
        assert (added["index_1"], added["index_2"]) == want
        assert new1 == sorted(i1 + want[0]) and new2 == sorted(i2 + want[1])
        assert len(rows) == 2 * len(points)


def test_refine_axes_missing_midpoint_fails():
    i1, i2 = [10 * PS, 40 * PS], [1e-15, 4e-15]
    with pytest.raises(KeyError):
        nominal.refine_axes(i1, i2, _grid_results(i1, i2, _linear), {})


def test_cell_rows_compare_with_bilinear_interpolation():
    i1, i2 = [10 * PS, 40 * PS, 160 * PS], [1e-15, 4e-15, 16e-15]
    tables = nominal.tables_from({(a, b): {"a": (_linear(s, c), 2 * _linear(s, c))} for a, s in enumerate(i1)
                                  for b, c in enumerate(i2)}, ["a"], i1, i2)
    points = nominal.cell_points(tables)
    assert len(points) == 4 and all(i1[0] < s < i1[-1] and i2[0] < c < i2[-1] for s, c in points)
    rows = nominal.cell_rows(tables, {p: {"a": (_linear(*p), 2 * _linear(*p))} for p in points})
    assert len(rows) == 8
    for r in rows:
        assert r["table"] == pytest.approx(r["sim"], rel=1e-9, abs=0)
