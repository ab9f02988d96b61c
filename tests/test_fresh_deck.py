"""The pooled result of one lengthened point against the same point as a fresh deck run by the ngspice
program: the comparison's limit, both ways, and a missing measure."""
from types import SimpleNamespace

import pytest

from lithe_sigma import flow
from lithe_sigma.cell.arcs import Arc

ARCS = [Arc("A", "Y", "fall", "rise", (("B", 1),), "negative_unate"),
        Arc("A", "Y", "rise", "fall", (("B", 1),), "negative_unate")]
POOLED = {ARCS[0].key: [31.2e-12, 40.1e-12, 2e-15], ARCS[1].key: [55.7e-12, 88.9e-12, 2e-15]}


def fresh(monkeypatch, found):
    ctx = SimpleNamespace(arcs=ARCS, bench=SimpleNamespace(th=SimpleNamespace(slew_derate=0.5)))
    monkeypatch.setattr(flow, "_bench_key", lambda ctx: {})
    monkeypatch.setattr(flow.cache, "cached", lambda stage, inputs, sources, compute: found)
    return flow.fresh_deck(ctx, (1e-10, 5e-15), {"l_x0": 0.153}, POOLED)


def printed(scale_delay=1.0, scale_transition=1.0):
    out = {"lsum": 1.0}
    for i, arc in enumerate(ARCS):
        out[f"t_d{i}"] = POOLED[arc.key][0] * scale_delay
        out[f"s_d{i}"] = POOLED[arc.key][1] * 0.5 * scale_transition
    return out


def test_a_match_passes_and_reports_its_worst(monkeypatch):
    got = fresh(monkeypatch, printed(1 + 0.5e-5))
    assert len(got["rows"]) == 4
    assert got["worst_rel"] == pytest.approx(0.5e-5 / (1 + 0.5e-5), rel=1e-6)


@pytest.mark.parametrize("delay,transition,fails", [
    (1 + 0.99e-5, 1.0, False), (1 - 0.99e-5, 1.0, False), (1.0, 1 + 0.99e-5, False),
    (1 + 1.01e-5, 1.0, True), (1 - 1.01e-5, 1.0, True), (1.0, 1 + 1.01e-5, True), (1.0, 0.5, True),
])
def test_just_inside_and_just_past_the_limit(monkeypatch, delay, transition, fails):
    if fails:
        with pytest.raises(RuntimeError, match="pooled"):
            fresh(monkeypatch, printed(delay, transition))
    else:
        fresh(monkeypatch, printed(delay, transition))


def test_a_missing_measure_fails(monkeypatch):
    found = printed()
    del found["s_d1"]
    with pytest.raises(RuntimeError, match="no transition"):
        fresh(monkeypatch, found)
