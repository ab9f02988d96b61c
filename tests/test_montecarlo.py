import os
from dataclasses import dataclass

import numpy as np
import pytest

from lithe_sigma.cell import montecarlo as mc
from lithe_sigma.cell import sensitivity as fd
from lithe_sigma.spice.ngspice import NgSpice, NgspiceError
from lithe_sigma.stages import common, direct

SIGMA_REL = 0.04


@dataclass(frozen=True)
class Draw:
    stratum: int
    z: float


@pytest.fixture(scope="module")
def ctx():
    return common.context("nand3_1")


@pytest.fixture(scope="module")
def bench(ctx):
    points = mc.check_points(ctx.index_1, ctx.index_2)
    return mc.MonteCarloBench(ctx.netlist, [(a, s, c) for s, c in points for a in ctx.arcs], ctx.corner, ctx.bench.th,
                              ctx.bench.models)


def test_check_points_are_the_centre_and_two_corners():
    i1, i2 = [1.0, 2.0, 3.0, 4.0, 5.0], [10.0, 20.0, 30.0]
    assert mc.check_points(i1, i2) == [(3.0, 20.0), (5.0, 10.0), (1.0, 30.0)]
    with pytest.raises(mc.MonteCarloError):
        mc.check_points([1.0], i2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_slowest_side_state_is_taken_per_edge_and_point_in_both_orders(order):
    @dataclass(frozen=True)
    class Arc:
        key: str
        out_edge: str
        related: str = "A"

    # rise, fall, fall, rise: the rise group comes out first in both orders
    arcs = [Arc("a_rise_b0", "rise"), Arc("a_fall_b0", "fall"), Arc("a_fall_b1", "fall"), Arc("a_rise_b1", "rise")][::order]
    nominal = {(1.0, 2.0): {"a_rise_b0": (5.0,), "a_rise_b1": (7.0,), "a_fall_b0": (6.0,), "a_fall_b1": (4.0,)},
               (3.0, 4.0): {"a_rise_b0": (9.0,), "a_rise_b1": (8.0,), "a_fall_b0": (3.0,), "a_fall_b1": (5.0,)}}

    picked = mc.slowest_side(arcs, [(1.0, 2.0), (3.0, 4.0)], nominal)
    assert [(a.key, s, c) for a, s, c in picked] == [("a_rise_b1", 1.0, 2.0), ("a_fall_b0", 1.0, 2.0),
                                                     ("a_rise_b0", 3.0, 4.0), ("a_fall_b1", 3.0, 4.0)]


def test_the_device_count_just_inside_and_just_past_the_limit(ctx):
    # nand3_1 has 6 devices: 25 DUTs are 150 instances, 26 are 156
    arc = ctx.arcs[0]
    assert mc.MonteCarloBench(ctx.netlist, [(arc, 1e-10, 1e-15)] * 25, ctx.corner, ctx.bench.th, ctx.bench.models).devices == 150
    with pytest.raises(mc.MonteCarloError):
        mc.MonteCarloBench(ctx.netlist, [(arc, 1e-10, 1e-15)] * 26, ctx.corner, ctx.bench.th, ctx.bench.models)
    with pytest.raises(mc.MonteCarloError):
        mc.MonteCarloBench(ctx.netlist, [], ctx.corner, ctx.bench.th, ctx.bench.models)


def test_draws_below_the_floor_are_censored_and_counted():
    draws = [Draw(0, -3.4), Draw(5, 0.2), Draw(1, -3.3), Draw(2, -3.3300001)]
    kept, censored = mc.censor(draws, -3.33)
    assert [d.stratum for d in kept] == [5, 1] and [d.stratum for d in censored] == [0, 2]
    with pytest.raises(mc.MonteCarloError):
        mc.censor(draws, None)
    with pytest.raises(mc.MonteCarloError):
        mc.censor(draws, float("nan"))


def test_the_seed_is_fixed_per_cell_flavour_and_corner():
    assert mc.seed("nand3_1", "std", "tt_025C_1v80") == mc.seed("nand3_1", "std", "tt_025C_1v80")
    assert len({mc.seed("nand3_1", f, c) for f in ("std", "rvt") for c in ("tt_025C_1v80", "ss_100C_1v60")}) == 4


def _spreads(bench, ng, step, first):
    runs = {z: np.array(bench.measure(ng, fd.lengthened(bench.nominal, SIGMA_REL * z), first, step)[0]) for z in (-1, 0, 1)}
    return runs[1] - runs[0], runs[0] - runs[-1]


def test_step_convergence(bench):
    """Halving the Monte Carlo deck's step moves no T(+1) - T(0) or T(0) - T(-1) of any DUT by more than
    1 % or 0.05 ps, a tenth of the Monte Carlo bound."""
    ng = NgSpice.get()
    ng.load(bench.deck())
    first = mc.STOP_MARGIN * bench.measure(ng)[2]
    coarse, fine = _spreads(bench, ng, mc.STEP, first), _spreads(bench, ng, mc.STEP / 2, first)
    for a, b in zip(coarse, fine):
        worst = np.max(np.abs(a - b) / np.maximum(0.01 * np.abs(b), 0.05e-12))
        assert worst <= 1.0, worst


def test_a_sample_rerun_as_a_fresh_deck_matches(bench, tmp_path, monkeypatch):
    ng = NgSpice.get()
    ng.load(bench.deck())
    lengths = fd.lengthened(bench.nominal, SIGMA_REL * 0.7)
    found, stop, _latest = bench.measure(ng, lengths)
    monkeypatch.setenv("LITHE_BUILD", str(tmp_path))
    monkeypatch.setattr(direct.pool.cache, "BUILD", tmp_path)
    here = os.getcwd()
    try:
        printed = direct.fresh_deck_task(bench, None, None, lengths, stop)
    finally:
        os.chdir(here)
    # one thread per ngspice run
    assert (tmp_path / "run" / f"w{os.getpid()}" / ".spiceinit").read_text() == "set num_threads=1\n"
    for i, (delay, transition) in enumerate(found):
        assert printed[f"t_d{i}"] == pytest.approx(delay, rel=direct.FRESH_RTOL, abs=0)
        assert printed[f"s_d{i}"] / bench.th.slew_derate == pytest.approx(transition, rel=direct.FRESH_RTOL, abs=0)


def test_a_failed_sample_raises(bench):
    # far below pfet_01v8_hvt's floor the cards stop with a Fatal
    ng = NgSpice.get()
    ng.load(bench.deck())
    with pytest.raises(NgspiceError):
        bench.measure(ng, fd.lengthened(bench.nominal, SIGMA_REL * -5.0))
    with pytest.raises(NgspiceError):
        mc.sample_task(bench, [(fd.lengthened(bench.nominal, 0.0), None), (fd.lengthened(bench.nominal, SIGMA_REL * -5.0), None)])


@dataclass(frozen=True)
class Arc:
    key: str


DUTS = [(Arc("a_rise"), 1.0, 2.0), (Arc("a_fall"), 1.0, 2.0)]
NOMINAL = {(1.0, 2.0): {"a_rise": (100.0, 50.0, 0.0), "a_fall": (80.0, 40.0, 0.0)}}


@pytest.mark.parametrize("order", [1, -1])
def test_nominal_match_picks_the_worst_in_both_orders(order):
    values = [(100.4, 50.0), (80.0, 40.6)]
    duts, nominal = DUTS[::order], NOMINAL
    worst = mc.nominal_match(duts, values[::order], nominal, 0.02)
    assert worst["arc"] == "a_fall" and worst["n"] == 1 and worst["worst_rel"] == pytest.approx(0.015)


def test_nominal_match_just_inside_and_just_past_its_limit():
    assert mc.nominal_match(DUTS, [(100.999, 50.0), (80.0, 40.0)], NOMINAL, 0.01)["worst_rel"] == pytest.approx(0.00999)
    with pytest.raises(mc.MonteCarloError):
        mc.nominal_match(DUTS, [(101.001, 50.0), (80.0, 40.0)], NOMINAL, 0.01)
    # a swapped pair of DUTs is far past it
    with pytest.raises(mc.MonteCarloError):
        mc.nominal_match(DUTS, [(80.0, 40.0), (100.0, 50.0)], NOMINAL, 0.01)
    with pytest.raises(mc.MonteCarloError):
        mc.nominal_match(DUTS, [(100.0, 50.0)], NOMINAL, 0.01)
    with pytest.raises(mc.MonteCarloError):
        mc.nominal_match(DUTS, [(float("nan"), 50.0), (80.0, 40.0)], NOMINAL, 0.01)


def test_fresh_match_limits_and_missing_values():
    pooled = [(100.0, 50.0), (80.0, 40.0)]
    printed = {"t_d0": 100.0, "s_d0": 50.0, "t_d1": 80.0, "s_d1": 40.0}
    assert mc.fresh_match(DUTS, printed, pooled, 1.0, 1e-5) == 0.0
    assert mc.fresh_match(DUTS, dict(printed, s_d1=40.0 * (1 + 0.9e-5)), pooled, 1.0, 1e-5) == pytest.approx(0.9e-5, rel=1e-3, abs=0)
    with pytest.raises(mc.MonteCarloError):
        mc.fresh_match(DUTS, dict(printed, s_d1=40.0 * (1 + 1.1e-5)), pooled, 1.0, 1e-5)
    with pytest.raises(mc.MonteCarloError):
        mc.fresh_match(DUTS, {k: v for k, v in printed.items() if k != "t_d1"}, pooled, 1.0, 1e-5)
    # the printed transition is divided by the slew derate
    assert mc.fresh_match(DUTS, dict(printed, s_d0=25.0, s_d1=20.0), pooled, 0.5, 1e-5) == 0.0
