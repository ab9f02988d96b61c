from __future__ import annotations

from .. import check as gate
from ..cell import bench as bench_mod
from ..spice import cache, pool
from ..surrogate import nonlinear, quantiles, stepwise, trajectory
from .common import KINDS, _bench_key, progress

METHOD = trajectory.point_nodes


def sensitivity(ctx, points: list, waves: dict, files: dict, nodes: list) -> dict:
    """{point: {arc: {"delay": [T(z)], "transition": [T(z)]}} or {"error": why}} from the nominal
    stage's waveforms, read by net name, and the device tables at the nodes."""
    inputs = {"waves": [cache.file_hash(waves[p]) for p in points], "points": points, "nodes": nodes,
              "tables": {f"{m}/{w}/{l}": [cache.file_hash(p) for p in paths] for (m, w, l), paths in files.items()},
              "bench": _bench_key(ctx)}
    sources = [trajectory, nonlinear, stepwise, bench_mod, pool, quantiles]
    label = f"{ctx.cell}: sensitivity"
    items = [(waves[p], p[1]) for p in points]

    def run():
        # the first point here writes the solve tables and compiles the solve once for every worker
        first = trajectory.saved_point_nodes(items[0], ctx.bench, files, nodes)
        rest = pool.spread(lambda part: (pool.items_task, trajectory.saved_point_nodes, part, ctx.bench, files, nodes),
                           items[1:], per_task=max(1, -(-(len(items) - 1) // pool.workers())),
                           report=lambda done, total: progress(f"{label}: {done + 1} of {total + 1} points", ctx.started))
        return [first] + rest
    found = cache.cached("sensitivity", inputs, sources, run) if points else []
    return dict(zip(points, found))


def surrogate_spreads(ctx, nodes, found: dict, floor_z, known: dict) -> tuple:
    """({(arc, n): {point: Spread}}, {(arc, kind): [(slew, load, why)]}) from the nodes' T. `known`
    keeps each (point, arc, n)'s spread across calls."""
    out, lost = {}, {}
    for p, r in found.items():
        for a in ctx.arcs:
            for n, name in ((0, "delay"), (1, "transition")):
                if "error" in r[a.key]:
                    for typ in ("early", "late"):
                        lost.setdefault((a.key, f"ocv_sigma_{KINDS[(a.out_edge, n)]}.{typ}"), []).append(
                            (p[0], p[1], r[a.key]["error"]))
                    continue
                if (p, a.key, n) not in known:
                    known[p, a.key, n] = quantiles.spread(nodes, r[a.key][name], floor_z)
                out.setdefault((a.key, n), {})[p] = known[p, a.key, n]
    return out, lost


def node_errors(ctx, found: dict, direct: dict, nodes: list) -> list:
    """Per arc and table, the node whose surrogate T is farthest from the direct run at the same grid
    point and node, as a share of 5 % or 0.2 ps of the direct run's shift from z = 0. A share over 1 is
    where the architecture puts an anchor."""
    out = {}
    for p, by_arc in found.items():
        for a in ctx.arcs:
            got = by_arc[a.key]
            if "error" in got:
                continue
            for n, name in ((0, "delay"), (1, "transition")):
                if len(got[name]) != len(nodes):
                    raise ValueError(f"{a.key} at {p}: {len(got[name])} surrogate values for {len(nodes)} nodes")
                for z, t in direct[p][a.key][n].items():
                    if z == 0.0:
                        continue
                    shift = t - direct[p][a.key][n][0.0]
                    share = abs(got[name][nodes.index(z)] - t) / gate.allowed(abs(shift))
                    if share > out.get((a.key, n), {"share": -1.0})["share"]:
                        out[(a.key, n)] = {"arc": a.key, "n": n, "share": share, "slew_s": p[0], "load_f": p[1], "z": z,
                                           "surrogate_s": got[name][nodes.index(z)], "direct_s": t, "shift_s": shift}
    return [out[k] for k in sorted(out)]
