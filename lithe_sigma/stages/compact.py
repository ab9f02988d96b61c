"""The alpha-power model against the direct reference, reported beside the tables and never written."""
from __future__ import annotations

import dataclasses

import numpy as np

from .. import check as gate
from ..cell import reference as reference_mod
from ..cell import sensitivity as fd_mod
from ..surrogate import anchors as anchors_mod
from ..surrogate import compact
from .common import KINDS, _timed, measure_runs


def drive_for(ctx, arc, fits) -> compact.Drive:
    """The device type that pulls the arc's output: PMOS for a rising output, NMOS for a falling one."""
    pol = "p" if arc.out_edge == "rise" else "n"
    models = sorted({d.model for d in ctx.netlist.devices if d.polarity == pol})
    if len(models) != 1:
        raise NotImplementedError(f"{arc.key}: {len(models)} device types pull the output")
    l0 = float(np.mean([d.l for d in ctx.netlist.devices if d.model == models[0]]))
    return compact.Drive(fits[models[0]], l0, ctx.corner.vdd)


def alpha_power(ctx, fits, nominal: dict, i1, i2, direct: dict, floor_z, direct_spreads: dict,
                structures: dict | None = None) -> tuple:
    """(anchor plan, {(arc, n): anchor rows}, structures, {(arc, kind): Verdict}) of the alpha-power model's
    late sigma against the direct reference off the anchors. Anchors sit at the grid's corners and centre,
    and the constants are fitted on std at tt."""
    plan = anchors_mod.anchor_plan(len(i1), len(i2))
    anchor_runs = [((i1[a.i], i2[a.j]), fd_mod.lengthened(ctx.bench.nominal, a.delta)) for a in plan]
    anchor_res = _timed(ctx, "anchors", lambda: measure_runs(ctx, "anchors", [(p[0], p[1], L) for p, L in anchor_runs]))
    seen = {(i1[a.i], i2[a.j]) for a in plan}
    structures = dict(structures or {})
    fit_here = ctx.flavour == "std" and ctx.corner.name == "tt_025C_1v80"
    drives = {a.key: drive_for(ctx, a, fits) for a in ctx.arcs}
    anchor_rows = {}
    for a in ctx.arcs:
        for n in (0, 1):
            rows_a = [(nominal[(i1[an.i], i2[an.j])][a.key][n], i1[an.i], an.delta, r[a.key][n]) for an, r in zip(plan, anchor_res)]
            anchor_rows[(a.key, n)] = rows_a
            if fit_here:
                st, _ = anchors_mod.fit_structure(rows_a, drives[a.key])
                structures[f"{a.key}/{n}"] = dataclasses.asdict(st)
    compact_rows = []
    for a in ctx.arcs:
        for n in (0, 1):
            st = compact.Structure(**structures[f"{a.key}/{n}"])
            t_nom = np.array([[nominal[(s, c)][a.key][n] for c in i2] for s in i1])
            slews = np.array([[s for _c in i2] for s in i1])
            predicted = compact.sigma(t_nom, slews, drives[a.key], st, ctx.sigma_rel)
            for (ia, s) in enumerate(i1):
                for (ib, c) in enumerate(i2):
                    if (s, c) in seen:
                        continue
                    if ((s, c), a.key, n) not in direct_spreads:
                        direct_spreads[(s, c), a.key, n] = reference_mod.spread(direct[(s, c)][a.key][n], floor_z)
                    reference = direct_spreads[(s, c), a.key, n].late
                    compact_rows.append(gate.Row(a.key, f"ocv_sigma_{KINDS[(a.out_edge, n)]}.late", s, c,
                                                 float(predicted[ia, ib]), reference))
    return plan, anchor_rows, structures, gate.judge(compact_rows)
