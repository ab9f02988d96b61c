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


@pytest.mark.parametrize("share", [0.99, 1.01])
def test_step_share_on_either_branch_of_the_bound(share):
    """5 % of a 10 ps difference is 0.5 ps, over the 0.2 ps floor that holds a 1 ps difference."""
    fine = {-1.0: 90e-12, 0.0: 100e-12, 1.0: 101e-12}
    coarse = {**fine, -1.0: fine[-1.0] - share * 0.5e-12}
    assert reference.step_share(coarse, fine) == pytest.approx(share, rel=1e-6)
    coarse = {**fine, 1.0: fine[1.0] + share * 0.2e-12}
    assert reference.step_share(coarse, fine) == pytest.approx(share, rel=1e-6)


def test_step_share_sees_differences_only():
    fine = {-1.0: 90e-12, 0.0: 100e-12, 1.0: 101e-12}
    assert reference.step_share({z: t + 3e-12 for z, t in fine.items()}, fine) == pytest.approx(0.0, abs=1e-9)
    assert reference.step_share({**fine, 0.0: fine[0.0] + 0.1e-12}, fine) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("coarse,fine", [
    ({-1.0: 1.0, 1.0: 2.0}, {-1.0: 1.0, 1.0: 2.0}),
    ({-1.0: 1.0, 0.0: 1.5, 1.0: 2.0}, {-1.0: 1.0, 0.0: 1.5}),
    ({-1.0: 1.0, 0.0: 1.5, 1.0: math.nan}, {-1.0: 1.0, 0.0: 1.5, 1.0: 2.0}),
    ({-1.0: 1.0, 0.0: 1.5, 1.0: 2.0}, {-1.0: 1.0, 0.0: None, 1.0: 2.0}),
    ({0.0: 1.5}, {0.0: 1.5}),
])
def test_step_share_refuses_missing_or_garbled_nodes(coarse, fine):
    with pytest.raises(reference.ReferenceError):
        reference.step_share(coarse, fine)


# the direct reference's two passes, on made-up deck results

def _ctx():
    from types import SimpleNamespace

    from lithe_sigma.cell import arcs as arcs_mod
    from lithe_sigma.cell import bench as bench_mod
    from lithe_sigma.kit import netlist, sky130
    arcs = arcs_mod.arcs(["A", "B", "C"], "Y", "(!A) | (!B) | (!C)")
    corner = sky130.corner("tt_025C_1v80")
    bench = bench_mod.ArcsBench(netlist.read_cell("nand3_1"), arcs, corner, bench_mod.Thresholds(), "* no models")
    return SimpleNamespace(netlist=bench.netlist, arcs=arcs, corner=corner, bench=bench, sigma_rel=0.04, flavour="std")


def _made_up(arc, z, n, turning):
    """T of one DUT in ps: linear in z, or with a minimum at z = -0.3 where the arc turns."""
    slope = 2.0 if n == 0 else 3.0
    return 100.0 + 10 * n + (slope * (z + 0.3) ** 2 if turning else slope * z)


def test_two_passes_run_one_deck_a_point_and_keep_the_differences(monkeypatch):
    from lithe_sigma.stages import direct
    from lithe_sigma.cell.bench import node_key
    ctx = _ctx()
    rising = {a.key for a in ctx.arcs if a.out_edge == "rise"}
    points = [(100e-12, 5e-15), (400e-12, 5e-15), (1000e-12, 50e-15)]
    # the surrogate finds the rising arcs turning at the first point; the direct values turn for them
    # at the first two points, so the first pass adds the second; the third turns nowhere
    turns_at = {points[0]: rising, points[1]: rising, points[2]: set()}
    turning = {points[0]: rising}
    base = {p: {a.key: (_made_up(a, 0.0, 0, a.key in turns_at[p]) * 1e-12, _made_up(a, 0.0, 1, a.key in turns_at[p]) * 1e-12,
                        1e-15, 2e-9) for a in ctx.arcs} for p in points}
    calls = []

    def results(bench, p, offset):
        # each deck carries an offset of its own, as a step error common to its DUTs
        return {key: ((_made_up(arc, z, 0, arc.key in turns_at[p]) + offset) * 1e-12,
                      (_made_up(arc, z, 1, arc.key in turns_at[p]) + offset) * 1e-12, 1e-15, 3e-9)
                for (arc, z), key in zip(bench.duts, bench.keys())}

    def first(ctx_, stage, runs, bench=None):
        calls.append((stage, [bench], runs))
        return [results(bench, (s, c), 0.3) for s, c, _lengths, _stop in runs]

    def second(ctx_, stage, benches, runs):
        calls.append((stage, benches, runs))
        return [results(benches[k], (s, c), -0.2 - k) for k, s, c, _stop in runs]
    monkeypatch.setattr(direct, "measure_runs", first)
    monkeypatch.setattr(direct, "measure_decks", second)
    out, decks = direct.direct_reference(ctx, points, base, list(NODES), turning)

    (stage, (bench,), runs), (stage_2, benches, runs_2) = calls
    assert stage == "reference_first" and stage_2 == "reference_second"
    assert sorted(bench.keys()) == sorted(node_key(a.key, z) for a in ctx.arcs for z in (-1.0, 0.0, 1.0))
    assert runs == [(s, c, None, pytest.approx(1.2 * 2e-9, rel=1e-12, abs=0)) for s, c in points]
    assert len(benches) == 1 and {arc.key for arc, _z in benches[0].duts} == rising
    assert sorted({z for _arc, z in benches[0].duts}) == [-2.0, -1.5, -0.5, 0.0, 0.5, 1.5, 2.0]
    assert [(s, c) for _k, s, c, _stop in runs_2] == points[:2]
    assert [len(decks[p]) for p in points] == [2, 2, 1]
    for p in points:
        for a in ctx.arcs:
            for n in (0, 1):
                run = NODES if a.key in turns_at[p] else [-1.0, 0.0, 1.0]
                assert sorted(out[p][a.key][n]) == run
                for z in run:
                    assert out[p][a.key][n][z] * 1e12 == pytest.approx(_made_up(a, z, n, a.key in turns_at[p]), abs=1e-9)
    assert decks[points[0]][0][1] == 3e-9
