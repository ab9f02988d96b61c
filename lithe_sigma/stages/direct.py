from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .. import check as gate
from ..cell import bench as bench_mod
from ..cell import reference as reference_mod
from ..liberty import table as table_mod
from ..spice import cache, pool
from .common import BENCH_SOURCES, KINDS, _bench_key, _rendered, _runs_result, _versions, measure_runs, progress


# A lengthened run starts from the nominal run's stop with this margin, which covers the slower edges of
# z = -2 and +2 at most points, so that the stop search seldom needs a second run.
STOP_MARGIN = 1.2


def nodes_bench(ctx, arcs, zs) -> bench_mod.NodesBench:
    """One DUT per arc and node z, z = 0 among them."""
    return bench_mod.NodesBench(ctx.netlist, [(a, z) for a in arcs for z in sorted({0.0, *zs})], ctx.corner,
                                ctx.bench.th, ctx.bench.models, ctx.sigma_rel, ctx.flavour)


def measure_decks(ctx, stage: str, benches: list, runs: list) -> list:
    """benches[deck].measure for each (deck, slew, load, first stop), cached as one stage."""
    inputs = {"decks": [_rendered(b) for b in benches], "models": Path(ctx.models_path).read_text(), **_versions(),
              "runs": runs}
    label = f"{ctx.cell}: {stage.replace('_', ' ')}"
    return cache.cached(stage, inputs, BENCH_SOURCES, lambda: _runs_result(pool.measure_decks(
        benches, runs, report=lambda done, total: progress(f"{label}: {done} of {total} points", ctx.started))))


def direct_reference(ctx, points: list, base: dict, nodes: list, turning: dict) -> tuple:
    """({point: {arc: {n: {z: T}}}}, {point: [(deck's bench, stop, {DUT: (delay, transition)})]}): direct
    runs at the first-pass nodes of every arc at every point, then at the other nodes of the arcs that
    turn there, where the surrogate (`turning`: {point: set of arc keys}) or the first pass finds T
    turning. `base` holds the nominal results at each point. Each pass runs one deck a point with one DUT
    per (arc, node) and z = 0 beside them at the reference's own step. T(z) is the nominal T(0) plus the
    deck's T(z) - T(0), so the step enters only through the differences."""
    out = {p: {a.key: {n: {0.0: base[p][a.key][n]} for n in (0, 1)} for a in ctx.arcs} for p in points}
    decks = {p: [] for p in points}
    stop = {p: STOP_MARGIN * next(iter(base[p].values()))[3] for p in points}

    def take(p, bench, found):
        for arc, z in bench.duts:
            zero, node = found[bench_mod.node_key(arc.key, 0.0)], found[bench_mod.node_key(arc.key, z)]
            if z != 0.0:
                for n in (0, 1):
                    out[p][arc.key][n][z] = base[p][arc.key][n] + node[n] - zero[n]
        decks[p].append((bench, next(iter(found.values()))[3], {key: v[:2] for key, v in found.items()}))

    # every arc at z = -1, 0, +1
    first = nodes_bench(ctx, ctx.arcs, reference_mod.first_pass(nodes))
    res = measure_runs(ctx, "reference_first", [(p[0], p[1], None, stop[p]) for p in points], bench=first)
    for p, found in zip(points, res):
        take(p, first, found)

    # the other nodes of the arcs that turn, one deck per set of such arcs
    second = reference_mod.second_pass(nodes)
    wanted = {}
    for p in points:
        keys = set(turning.get(p, ()))
        keys |= {key for key in out[p] for n in (0, 1) if reference_mod.turns(out[p][key][n])}
        if keys and second:
            wanted[p] = tuple(a.key for a in ctx.arcs if a.key in keys)
    sets = sorted(set(wanted.values()))
    benches = [nodes_bench(ctx, [a for a in ctx.arcs if a.key in keys], second) for keys in sets]
    pts = sorted(wanted, key=lambda p: (sets.index(wanted[p]), p))
    runs = [(sets.index(wanted[p]), p[0], p[1], stop[p]) for p in pts]
    res = measure_decks(ctx, "reference_second", benches, runs) if runs else []
    for p, found in zip(pts, res):
        take(p, benches[sets.index(wanted[p])], found)
    return out, decks


def judged_rows(ctx, sig: dict, i1, i2, direct: dict, floor_z, spreads: dict) -> tuple:
    """Gate rows of every written candidate against the direct reference at the grid points and the
    cells' log-midpoints (bilinear interpolation of the table there), and the reference rows kept in
    the results for `check`. `spreads` keeps the direct spread of each (point, arc, n) across calls."""
    rows, refs = [], []
    for (key, n, typ), values in sig.items():
        arc = next(a for a in ctx.arcs if a.key == key)
        kind = f"ocv_sigma_{KINDS[(arc.out_edge, n)]}.{typ}"
        table = table_mod.Table(list(i1), list(i2), values)
        for p, by_arc in direct.items():
            by_z = by_arc[key][n]
            if (p, key, n) not in spreads:
                spreads[p, key, n] = reference_mod.spread(by_z, floor_z)
            reference = getattr(spreads[p, key, n], typ)
            on_grid = p[0] in i1 and p[1] in i2
            predicted = float(values[i1.index(p[0]), i2.index(p[1])]) if on_grid else table_mod.interpolate(table, *p)
            rows.append(gate.Row(key, kind, p[0], p[1], predicted, reference))
            refs.append({"arc": key, "related": arc.related, "kind": kind, "slew_s": p[0], "load_f": p[1],
                         "on_grid": on_grid, "nodes": sorted(by_z), "sigma_reference_s": reference,
                         "sigma_surrogate_s": predicted,
                         "first_order_s": reference_mod.forward_difference(by_z) if 0.5 in by_z else None})
    return rows, refs


FRESH_RTOL = 1e-5


def fresh_deck_task(bench, slew, load, lengths, stop):
    """One point rendered as a deck of its own, lengths and the pooled run's stop written in, and run by
    the ngspice program; the .meas lines it prints."""
    import shutil
    folder = pool._run_folder()
    program = shutil.which("ngspice")
    if program is None:
        raise RuntimeError("the ngspice program is not on PATH")
    (folder / "fresh.sp").write_text(bench.deck(slew, load, stop=stop, lengths=lengths))
    # The program runs two OpenMP threads by default, and two of them per worker stall each other on a
    # machine with as many cores as workers (30 s a run instead of 1 s on 2 cores). It reads .spiceinit
    # from its folder.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run([program, "-b", "fresh.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, HOME=str(folder)))
    if done.returncode != 0 or "failed" in done.stdout + done.stderr:
        raise RuntimeError(f"ngspice -b on the fresh deck failed (exit {done.returncode}): {done.stderr[-500:]}")
    return {k: float(v) for k, v in re.findall(r"^\s*([tsq]_d\d+|lsum(?:_d\d+)?)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}


def fresh_reference(ctx, point, by_arc: dict, decks: list, floor_z) -> dict:
    """The decks of one point's direct runs (`decks`: [(bench, stop, {DUT: (delay, transition)})]) rendered
    again, lengths and the pooled run's stop written in, each run by its own `ngspice -b` process, against
    the pooled runs: every DUT's delay and transition, and the early, late and median shift taken from the
    fresh values. alterparam keeps its values across reset, so a pooled run that kept a stale length would
    show here. Raises on a difference past FRESH_RTOL."""
    def run():
        with pool.executor(min(len(decks), pool.workers())) as ex:
            futures = [ex.submit(fresh_deck_task, bench, point[0], point[1], None, stop) for bench, stop, _found in decks]
            return [f.result() for f in futures]
    found = cache.cached("fresh_reference", {"decks": [_bench_key(ctx, bench) for bench, _stop, _found in decks],
                                             "point": point, "stops": [stop for _bench, stop, _found in decks]},
                         BENCH_SOURCES + [Path(__file__)], run)
    rows, fresh = [], {key: {0: {0.0: v[0][0.0]}, 1: {0.0: v[1][0.0]}} for key, v in by_arc.items()}
    for (bench, _stop, pooled), printed in zip(decks, found):
        again = {}
        for i, ((arc, z), key) in enumerate(zip(bench.duts, bench.keys())):
            for n, name, label in ((0, "delay", "t"), (1, "transition", "s")):
                value = printed.get(f"{label}_d{i}")
                if value is None:
                    raise RuntimeError(f"fresh deck: no {name} of {arc.key} at z = {z:+g} in the ngspice -b output")
                if n == 1:
                    value /= ctx.bench.th.slew_derate
                if abs(value - pooled[key][n]) > FRESH_RTOL * abs(value):
                    raise RuntimeError(f"fresh deck: {arc.key} {name} at z = {z:+g}: {pooled[key][n]:.9g} s pooled, "
                                       f"{value:.9g} s fresh")
                again[key, n] = value
                rows.append({"arc": arc.key, "what": f"{name} at z = {z:+g}", "pooled_s": pooled[key][n], "fresh_s": value})
        for arc, z in bench.duts:
            for n in (0, 1):
                if z != 0.0:
                    fresh[arc.key][n][z] = fresh[arc.key][n][0.0] + again[bench_mod.node_key(arc.key, z), n] \
                        - again[bench_mod.node_key(arc.key, 0.0), n]
    for key, v in by_arc.items():
        for n in (0, 1):
            if set(fresh[key][n]) != set(v[n]):
                raise RuntimeError(f"fresh deck: {key} has pooled nodes {sorted(v[n])} and fresh {sorted(fresh[key][n])}")
            # a node may move by FRESH_RTOL of its T, so a spread by twice that of the largest T
            pooled, again = reference_mod.spread(v[n], floor_z), reference_mod.spread(fresh[key][n], floor_z)
            limit = 2 * FRESH_RTOL * max(abs(x) for x in v[n].values())
            for what in ("early", "late", "median_shift", "skewness"):
                a, b = getattr(pooled, what), getattr(again, what)
                # the skewness is a ratio over Q+ - Q-
                if abs(a - b) > (limit / (pooled.late + pooled.early) if what == "skewness" else limit):
                    raise RuntimeError(f"fresh deck: {key}/{n} {what} {a:.9g} s pooled, {b:.9g} s fresh")
                if what != "skewness":
                    rows.append({"arc": key, "what": f"{('delay', 'transition')[n]} {what}", "pooled_s": a, "fresh_s": b})
    zs = sorted({z for v in by_arc.values() for z in v[0]} - {0.0})
    return {"slew_s": point[0], "load_f": point[1], "nodes": zs, "rows": rows,
            "worst_rel": max(abs(r["pooled_s"] / r["fresh_s"] - 1) for r in rows if " at z = " in r["what"])}
