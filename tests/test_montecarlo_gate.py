"""The Monte Carlo gate from a small result whose early and late differ: the rows the run records, the
verdicts, and the written set and miss rows that `run` takes from them."""
from types import SimpleNamespace

import numpy as np
import pytest

from lithe_sigma import check as gate
from lithe_sigma import cli, sampling
from lithe_sigma.cell.arcs import Arc
from lithe_sigma.stages import montecarlo

ARC = Arc("A", "Y", "fall", "rise", (("B", 1),), "negative_unate")
POINTS = [(1e-10, 5e-15), (1.5e-9, 5e-16)]
I1, I2 = [1e-10, 1.5e-9], [5e-16, 5e-15]
NODES = [-2.0, -1.0, 0.0, 1.0, 2.0]


def delay(z):
    return 100e-12 + 2e-12 * z + 1e-12 * z * z


def transition(z):
    return 50e-12 - 3e-12 * z + 0.8e-12 * z * z


def _result(censor=False):
    """The rows, gate rows and draws of one arc at two points, T(z) skewed toward late in delay and in
    transition, with the lowest stratum censored when asked."""
    order = sorted(sampling.stratified(sampling.SAMPLES, 7), key=lambda d: d.stratum)
    duts = [(ARC, s, c) for s, c in POINTS]
    samples = {d.stratum: ([(delay(d.z), transition(d.z))] * len(duts), 1e-9) for d in order if not (censor and d.stratum == 0)}
    values = {"delay": [delay(d.z) if d.stratum in samples else None for d in order],
              "transition": [transition(d.z) if d.stratum in samples else None for d in order]}
    side = "high" if censor else None
    est = {n: sampling.estimate(values[name], side) for n, name in ((0, "delay"), (1, "transition"))}

    # each table equals the draws' early, so every late misses by far more than 10 %
    sig = {(ARC.key, n, typ): np.full((2, 2), est[n].early) for n in (0, 1) for typ in ("early", "late")}
    # the surrogate's T moves 30 % more than the draws', so its spread is told apart from theirs
    found = {p: {ARC.key: {"delay": [1.3 * delay(z) - 0.3 * delay(0) for z in NODES],
                           "transition": [1.3 * transition(z) - 0.3 * transition(0) for z in NODES]}} for p in POINTS}
    direct = {(p, ARC.key, n): SimpleNamespace(early=est[n].early, late=est[n].late) for p in POINTS for n in (0, 1)}
    rows, gate_rows, recorded = montecarlo.montecarlo_rows(duts, order, samples, sig, I1, I2, found, NODES, direct)
    return est, rows, gate_rows, recorded


def test_each_type_is_judged_against_its_own_quantiles():
    est, rows, gate_rows, recorded = _result()
    assert est[0].late > 1.5 * est[0].early and est[1].late > 1.5 * est[1].early
    for r in rows:
        n = 1 if "transition" in r["kind"] else 0
        typ = r["kind"].rsplit(".", 1)[1]
        assert r["mc_s"] == getattr(est[n], typ)
        assert r["low_s"] < r["mc_s"] < r["high_s"]
        assert r["surrogate_draws_s"] == pytest.approx(1.3 * r["mc_s"], rel=0.02, abs=0)
        assert r["passed"] == (typ == "early")
    verdicts = gate.judge(gate_rows)
    assert sorted(k[1] for k, v in verdicts.items() if v.passed) == ["ocv_sigma_cell_fall.early",
                                                                     "ocv_sigma_fall_transition.early"]
    assert all(v.points == 2 for v in verdicts.values())
    assert [d["delay_s"] for d in recorded] == [[delay(d.z) for d in sorted(sampling.stratified(200, 7),
                                                                            key=lambda d: d.stratum)]] * 2


def test_a_censored_draw_is_recorded_and_counted_on_its_side():
    est, rows, _gate_rows, recorded = _result(censor=True)
    assert recorded[0]["delay_s"][0] is None and recorded[0]["transition_s"][0] is None
    assert {r["censored_side"] for r in rows} == {"high"}
    assert est[0].censored_high == 1


def test_the_written_set_and_the_miss_rows_follow_both_gates():
    est, rows, gate_rows, _recorded = _result()
    verdicts_mc = gate.judge(gate_rows)

    # the direct reference passes every table but the fall transition's early
    direct = []
    for (key, kind), v in verdicts_mc.items():
        table = v.worst.predicted
        miss = kind == "ocv_sigma_fall_transition.early"
        direct.append(gate.Row(key, kind, 1e-10, 5e-16, table, table / 2 if miss else table))
    result = {"ctx": SimpleNamespace(arcs=[ARC]), "verdicts": gate.judge(direct), "verdicts_mc": verdicts_mc,
              "montecarlo": {"rows": rows}, "unavailable": {}}
    written, misses = cli._misses(result, "nand3_1", "std", "tt_025C_1v80")
    assert written == {(ARC.key, "ocv_sigma_cell_fall.early")}
    by_kind = {m["kind"]: m for m in misses}
    assert sorted(by_kind) == ["ocv_sigma_cell_fall.late", "ocv_sigma_fall_transition.early",
                               "ocv_sigma_fall_transition.late"]
    assert "montecarlo" not in by_kind["ocv_sigma_fall_transition.early"] and by_kind["ocv_sigma_fall_transition.early"]["failing"] == 1
    late = by_kind["ocv_sigma_cell_fall.late"]
    assert "failing" not in late
    assert late["montecarlo"]["failing"] == 2
    assert late["montecarlo"]["reference_ps"] == pytest.approx(est[0].late * 1e12)
    assert late["montecarlo"]["predicted_ps"] == pytest.approx(est[0].early * 1e12)
    assert late["key"] == "miss:nand3_1/A.ocv_sigma_cell_fall.late/std/tt_025C_1v80"
    assert "against the Monte Carlo" in cli._miss_text(late)


def test_a_table_with_no_montecarlo_verdict_fails():
    _est, rows, gate_rows, _recorded = _result()
    verdicts_mc = gate.judge(gate_rows)
    extra = gate.Row(ARC.key, "ocv_sigma_cell_rise.late", 1e-10, 5e-16, 1e-12, 1e-12)
    result = {"ctx": SimpleNamespace(arcs=[ARC]), "verdicts": gate.judge([extra]), "verdicts_mc": verdicts_mc,
              "montecarlo": {"rows": rows}, "unavailable": {}}
    with pytest.raises(RuntimeError, match="no Monte Carlo verdict"):
        cli._misses(result, "nand3_1", "std", "tt_025C_1v80")
