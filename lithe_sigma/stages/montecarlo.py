from __future__ import annotations

import hashlib
from pathlib import Path

from .. import check as gate
from ..cell import bench as bench_mod
from ..cell import montecarlo as montecarlo_mod
from ..cell import reference as reference_mod
from ..cell import sensitivity as fd_mod
from ..spice import cache, pool
from ..spice import ngspice as ngspice_mod
from ..surrogate import quantiles
from . import direct as direct_mod
from .common import KINDS, _rendered, _versions, progress

FRESH_SAMPLE = 0
NOMINAL_RTOL = 0.01
MC_SOURCES = [montecarlo_mod, bench_mod, pool, ngspice_mod, cache.deck("montecarlo.sp")]


def _deck_key(ctx, bench, lengths, stop) -> dict:
    text = _rendered(bench, stop=stop, lengths=lengths)
    return {"deck": hashlib.sha256(text.encode()).hexdigest(), "models": cache.file_hash(ctx.models_path), **_versions()}


def monte_carlo_runs(ctx, bench, draws: list, floor_z: float) -> tuple:
    """({stratum: ([(delay, transition) per DUT], stop)} of every draw at or above the floor, the nominal
    sample's ([(delay, transition)], stop, latest crossing)). Each sample is cached by its rendered deck,
    and a sample whose run fails raises."""
    nominal = cache.cached("montecarlo_nominal", _deck_key(ctx, bench, None, None), MC_SOURCES, lambda: pool.spread(
        lambda part: (montecarlo_mod.sample_task, bench, part), [(None, None)], n=1)[0])
    first = float(bench_mod._stop_text(montecarlo_mod.STOP_MARGIN * nominal[2]))
    runs = {d.stratum: fd_mod.lengthened(ctx.bench.nominal, ctx.sigma_rel * d.z) for d in montecarlo_mod.censor(draws, floor_z)[0]}
    keys = {k: _deck_key(ctx, bench, lengths, first) for k, lengths in runs.items()}
    found = {k: cache.lookup("montecarlo_sample", keys[k], MC_SOURCES) for k in runs}
    missing = [k for k, v in found.items() if v is None]
    if missing:
        label = f"{ctx.cell}: monte carlo"
        results = pool.spread(lambda part: (montecarlo_mod.sample_task, bench, part), [(runs[k], first) for k in missing],
                              report=lambda done, total: progress(f"{label}: {done} of {total} samples", ctx.started))
        for k, r in zip(missing, results):
            found[k] = cache.store("montecarlo_sample", keys[k], MC_SOURCES, r)
    return {k: (v[0], v[1]) for k, v in found.items()}, nominal


def montecarlo_rows(duts, order, samples: dict, sig: dict, i1, i2, found: dict, nodes: list, direct_spreads: dict) -> tuple:
    """(the record's rows, the gate rows, every DUT's T per draw) from the samples. `order` holds the draws
    by stratum, `samples` maps a stratum to its ([(delay, transition) per DUT], stop), and a draw missing
    from it is censored. Each candidate table is judged at its DUT's point against the early or late sigma
    of the samples, the surrogate and the direct reference beside it."""
    from .. import sampling
    strata, zs = [d.stratum for d in order], [d.z for d in order]
    rows, gate_rows, recorded = [], [], []
    for i, (arc, slew, load) in enumerate(duts):
        values_of = {}
        for n, name in ((0, "delay"), (1, "transition")):
            values = [samples[k][0][i][n] if k in samples else None for k in strata]
            values_of[name] = values
            side = sampling.censored_side(zs, values) if None in values else None
            est = sampling.estimate(values, side)
            interval = sampling.bootstrap(strata, values, side)
            surrogate = None
            if "error" not in found[(slew, load)][arc.key]:
                curve = quantiles.Curve(nodes, found[(slew, load)][arc.key][name])
                drawn = [float(curve(z)) if v is not None else None for z, v in zip(zs, values)]
                surrogate = sampling.estimate(drawn, sampling.censored_side(zs, drawn) if None in drawn else None)
            for typ in ("early", "late"):
                kind = f"ocv_sigma_{KINDS[(arc.out_edge, n)]}.{typ}"
                if (arc.key, n, typ) not in sig:
                    continue
                table = float(sig[(arc.key, n, typ)][i1.index(slew), i2.index(load)])
                mc = getattr(est, typ)
                gate_rows.append(gate.Row(arc.key, kind, slew, load, table, mc, gate.MC_PCT, gate.MC_ABS_S))
                rows.append({"arc": arc.key, "related": arc.related, "kind": kind, "slew_s": slew, "load_f": load,
                             "mc_s": mc, "low_s": getattr(interval, typ)[0], "high_s": getattr(interval, typ)[1],
                             "surrogate_draws_s": getattr(surrogate, typ) if surrogate else None, "table_s": table,
                             "direct_s": getattr(direct_spreads[(slew, load), arc.key, n], typ),
                             "censored_side": side, "passed": gate.within(table, mc, gate.MC_PCT, gate.MC_ABS_S)})
        recorded.append({"arc": arc.key, "related": arc.related, "slew_s": slew, "load_f": load,
                         "delay_s": values_of["delay"], "transition_s": values_of["transition"]})
    return rows, gate_rows, recorded


def monte_carlo(ctx, nominal: dict, sig: dict, i1, i2, found: dict, direct: dict, nodes: list, floor_z: float,
                direct_spreads: dict) -> tuple:
    """(the Monte Carlo record for the results, {(arc, kind): Verdict} of the candidate tables against it at
    the check points). 200 stratified draws of one z for every device, one deck per sample."""
    from .. import sampling
    points = montecarlo_mod.check_points(ctx.index_1, ctx.index_2)
    duts = montecarlo_mod.slowest_side(ctx.arcs, points, nominal)
    bench = montecarlo_mod.MonteCarloBench(ctx.netlist, duts, ctx.corner, ctx.bench.th, ctx.bench.models, ctx.flavour)
    seed = montecarlo_mod.seed(ctx.cell, ctx.flavour, ctx.corner.name)
    draws = sampling.stratified(sampling.SAMPLES, seed)
    samples, first = monte_carlo_runs(ctx, bench, draws, floor_z)
    order = sorted(draws, key=lambda d: d.stratum)

    # the deck at z = 0 against the arcs deck's nominal runs at the same points
    match = montecarlo_mod.nominal_match(duts, first[0], nominal, NOMINAL_RTOL)

    for arc, slew, load in duts:
        for n in (0, 1):
            if ((slew, load), arc.key, n) not in direct_spreads:
                direct_spreads[(slew, load), arc.key, n] = reference_mod.spread(direct[(slew, load)][arc.key][n], floor_z)
    rows, gate_rows, recorded = montecarlo_rows(duts, order, samples, sig, i1, i2, found, nodes, direct_spreads)

    # one sample again as a fresh deck in its own ngspice -b process
    pick = next(d for d in draws[FRESH_SAMPLE:] if d.stratum in samples)
    lengths = fd_mod.lengthened(ctx.bench.nominal, ctx.sigma_rel * pick.z)
    stop = samples[pick.stratum][1]

    def fresh():
        with pool.executor(1) as ex:
            return ex.submit(direct_mod.fresh_deck_task, bench, None, None, lengths, stop).result()
    printed = cache.cached("montecarlo_fresh", _deck_key(ctx, bench, lengths, stop), MC_SOURCES + [Path(__file__), direct_mod], fresh)
    worst = montecarlo_mod.fresh_match(duts, printed, samples[pick.stratum][0], ctx.bench.th.slew_derate, direct_mod.FRESH_RTOL)

    record = {"samples": len(draws), "seed": seed, "strata": len(draws), "resamples": sampling.RESAMPLES,
              "bootstrap_seed": sampling.BOOTSTRAP_SEED, "level": sampling.LEVEL, "floor_z": floor_z,
              "censored": [{"stratum": d.stratum, "z": d.z} for d in order if d.stratum not in samples],
              "check_points": [list(p) for p in points], "step_s": montecarlo_mod.STEP, "duts": len(duts),
              "devices": bench.devices, "first_stop_s": montecarlo_mod.STOP_MARGIN * first[2],
              "nominal_match": match, "fresh": {"stratum": pick.stratum, "z": pick.z, "worst_rel": worst}, "rows": rows,
              "z": [d.z for d in order], "draws": recorded}
    return record, gate.judge(gate_rows)
