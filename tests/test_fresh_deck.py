"""The pooled direct runs of one point against the same decks run afresh by the ngspice program: each
DUT's delay and transition, and the early, late and median shift taken from the fresh values."""
import dataclasses
from types import SimpleNamespace

import pytest

from lithe_sigma.cell.arcs import Arc
from lithe_sigma.cell.bench import node_key
from lithe_sigma.stages import direct

ARCS = [Arc("A", "Y", "fall", "rise", (("B", 1),), "negative_unate"),
        Arc("A", "Y", "rise", "fall", (("B", 1),), "negative_unate")]
# delay and transition of each arc at z = 0, -1, +0.5, +1 (s); the first rises with z, the second falls
POOLED = {ARCS[0].key: {0: {0.0: 31.2e-12, -1.0: 30.1e-12, 0.5: 31.8e-12, 1.0: 32.5e-12},
                        1: {0.0: 40.1e-12, -1.0: 38.0e-12, 0.5: 41.0e-12, 1.0: 42.3e-12}},
          ARCS[1].key: {0: {0.0: 55.7e-12, -1.0: 58.9e-12, 0.5: 54.6e-12, 1.0: 53.8e-12},
                        1: {0.0: 88.9e-12, -1.0: 93.0e-12, 0.5: 87.1e-12, 1.0: 85.5e-12}}}
# each deck's own z = 0 lies off the nominal run's by a step error of its own
DECKS = [([-1.0, 0.0, 1.0], 0.3e-12), ([0.0, 0.5], -0.2e-12)]
ZS = [-1.0, 0.5, 1.0]


def _bench(zs):
    duts = [(arc, z) for arc in ARCS for z in zs]
    return SimpleNamespace(duts=duts, keys=lambda: [node_key(arc.key, z) for arc, z in duts])


def _raw(zs, offset):
    return {node_key(arc.key, z): tuple(POOLED[arc.key][n][z] + offset for n in (0, 1)) for arc in ARCS for z in zs}


def fresh(monkeypatch, found):
    bench = SimpleNamespace(th=SimpleNamespace(slew_derate=0.5), arcs=ARCS, nominal={})
    ctx = SimpleNamespace(arcs=ARCS, bench=bench, sigma_rel=0.04, models_path=None)
    monkeypatch.setattr(direct, "_bench_key", lambda ctx, bench=None: {})
    monkeypatch.setattr(direct.cache, "cached", lambda stage, inputs, sources, compute: found)
    # the second pass's nodes run on a deck of their own
    decks = [(_bench(zs), 1e-9, _raw(zs, offset)) for zs, offset in DECKS]
    return direct.fresh_reference(ctx, (1e-10, 5e-15), POOLED, decks, None)


def printed(scale_delay=1.0, scale_transition=1.0, swap=False):
    out = []
    for zs, offset in DECKS:
        row = {}
        for i, (arc, z) in enumerate(_bench(zs).duts):
            at = -z if swap and z in (-1.0, 1.0) else z
            row[f"t_d{i}"] = (POOLED[arc.key][0][at] + offset) * scale_delay
            row[f"s_d{i}"] = (POOLED[arc.key][1][at] + offset) * 0.5 * scale_transition
            row[f"lsum_d{i}"] = 1.0
        out.append(row)
    return out


def test_a_match_passes_and_names_every_figure(monkeypatch):
    got = fresh(monkeypatch, printed(1 + 0.5e-5))
    whats = {r["what"] for r in got["rows"]}
    assert {"delay at z = -1", "transition at z = +0.5", "delay early", "delay late", "transition median_shift"} <= whats
    assert len(got["rows"]) == 2 * 2 * 5 + 2 * 2 * 3
    assert got["worst_rel"] == pytest.approx(0.5e-5 / (1 + 0.5e-5), rel=1e-3, abs=0)


@pytest.mark.parametrize("delay,transition,fails", [
    (1 + 0.99e-5, 1.0, False), (1 - 0.99e-5, 1.0, False), (1.0, 1 + 0.99e-5, False),
    (1 + 1.01e-5, 1.0, True), (1 - 1.01e-5, 1.0, True), (1.0, 1 + 1.01e-5, True), (1.0, 0.5, True), (2.0, 1.0, True),
])
def test_just_inside_and_just_past_the_limit(monkeypatch, delay, transition, fails):
    if fails:
        with pytest.raises(RuntimeError, match=r"(delay|transition) at z = \S+: \S+ s pooled, \S+ s fresh"):
            fresh(monkeypatch, printed(delay, transition))
    else:
        fresh(monkeypatch, printed(delay, transition))


def test_mirrored_nodes_fail_node_by_node(monkeypatch):
    with pytest.raises(RuntimeError, match=r"delay at z = -1: \S+ s pooled, \S+ s fresh"):
        fresh(monkeypatch, printed(swap=True))


def fresh_spread_changed(monkeypatch, change):
    """Only the spread of the fresh values, the second of each pair of calls, is changed."""
    real = direct.reference_mod.spread
    calls = []

    def spread(by_z, floor_z=None):
        s = real(by_z, floor_z)
        calls.append(1)
        return change(s, by_z) if len(calls) % 2 == 0 else s
    monkeypatch.setattr(direct.reference_mod, "spread", spread)


def test_swapped_early_and_late_fails(monkeypatch):
    """The nodes agree within FRESH_RTOL, so only the spread comparison sees the swap."""
    skewed = POOLED[ARCS[1].key][0]
    s = direct.reference_mod.spread(skewed)
    assert s.late - s.early > 100 * 2 * direct.FRESH_RTOL * max(skewed.values())

    def swapped(s, by_z):
        return dataclasses.replace(s, early=s.late, late=s.early) if by_z[0.0] == skewed[0.0] else s
    fresh_spread_changed(monkeypatch, swapped)
    with pytest.raises(RuntimeError, match=rf"{ARCS[1].key}/0 early \S+ s pooled, \S+ s fresh"):
        fresh(monkeypatch, printed(1 + 0.5e-5))


def test_a_missing_measure_fails(monkeypatch):
    found = printed()
    del found[1]["s_d3"]
    with pytest.raises(RuntimeError, match="no transition"):
        fresh(monkeypatch, found)



@pytest.mark.parametrize("share,fails", [(0.99, False), (1.01, True)])
def test_skewness_just_either_side_of_its_limit(monkeypatch, share, fails):
    """The skewness is held to twice FRESH_RTOL of the largest T over Q+ - Q-."""
    import dataclasses
    real = direct.reference_mod.spread
    calls = []

    def spread(by_z, floor_z=None):
        s = real(by_z, floor_z)
        calls.append(1)
        if len(calls) % 2 == 0:
            limit = 2 * direct.FRESH_RTOL * max(abs(x) for x in by_z.values()) / (s.late + s.early)
            s = dataclasses.replace(s, skewness=s.skewness + share * limit)
        return s
    monkeypatch.setattr(direct.reference_mod, "spread", spread)
    if fails:
        with pytest.raises(RuntimeError, match="skewness"):
            fresh(monkeypatch, printed())
    else:
        fresh(monkeypatch, printed())


@pytest.mark.parametrize("what", ["early", "late", "median_shift"])
@pytest.mark.parametrize("share,fails", [(0.99, False), (1.01, True)])
def test_early_late_and_median_shift_just_either_side_of_their_limit(monkeypatch, what, share, fails):
    """Each is held to twice FRESH_RTOL of the largest T."""
    def moved(s, by_z):
        limit = 2 * direct.FRESH_RTOL * max(abs(x) for x in by_z.values())
        return dataclasses.replace(s, **{what: getattr(s, what) + share * limit})
    fresh_spread_changed(monkeypatch, moved)
    if fails:
        with pytest.raises(RuntimeError, match=rf"/0 {what} \S+ s pooled, \S+ s fresh"):
            fresh(monkeypatch, printed())
    else:
        fresh(monkeypatch, printed())
