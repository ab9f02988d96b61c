from __future__ import annotations

import numpy as np

from . import check as gate
from .cell import nominal as nominal_mod
from .cell import reference as reference_mod
from .device import tables as tables_mod
from .stages.common import KINDS, Context, _timed, between_cells, device_fits, floors, measure_points, refined_nominal
from .stages.compact import alpha_power
from .stages.direct import direct_reference, fresh_reference, judged_rows
from .stages.library import method_text
from .stages.montecarlo import monte_carlo
from .stages.sensitivity import METHOD, node_errors, sensitivity, surrogate_spreads
from .surrogate import quantiles


def nominal_only(ctx: Context) -> dict:
    """The nominal tables alone, on the kit grid and its refinement. A fault's build that patches the
    netlist remakes only these, never the references."""
    nominal, i1, i2, added, _rows, _waves = refined_nominal(ctx)
    return {"ctx": ctx, "nominal": nominal, "i1": i1, "i2": i2, "added": added, "floors": None, "sigma": {}}


def _cell_corners(point, i1, i2) -> list:
    """The four grid points around a cell's log-midpoint."""
    a = max(k for k, s in enumerate(i1[:-1]) if s < point[0])
    b = max(k for k, c in enumerate(i2[:-1]) if c < point[1])
    return [(i1[x], i2[y]) for x in (a, a + 1) for y in (b, b + 1)]


def characterise(ctx: Context, structures: dict | None = None) -> dict:
    """Every stage for one (cell, flavour, corner)."""
    sigma_rel = ctx.sigma_rel
    fits = _timed(ctx, "device fits", lambda: device_fits(ctx))
    floor = _timed(ctx, "floors", lambda: floors(ctx))
    floor_z = floor["floor_z"]
    nodes = [z for z, _ratio in quantiles.nodes(sigma_rel, floor_z)]
    dev_tables = _timed(ctx, "device tables", lambda: tables_mod.table_files(ctx, nodes))
    nominal, i1, i2, added, axis_rows, waves = refined_nominal(ctx)
    keys = [a.key for a in ctx.arcs]
    tables = nominal_mod.tables_from({(a, b): nominal[(s, c)] for a, s in enumerate(i1) for b, c in enumerate(i2)}, keys, i1, i2)
    between, mids = _timed(ctx, "between points", lambda: between_cells(ctx, tables))

    # T at the nodes along every grid point's nominal transient, its spread, and the direct reference at
    # every grid point and cell midpoint; then one round of refinement where the written sigma's
    # interpolation misses half the bound at a cell's midpoint
    found, direct, decks, direct_spreads, surrogate_known = {}, {}, {}, {}, {}
    added_sigma = {"index_1": [], "index_2": []}
    for round_ in (0, 1):
        label = "" if round_ == 0 else " (sigma refinement)"
        grid = [(s, c) for s in i1 for c in i2]
        new = [p for p in grid if p not in found]
        found.update(_timed(ctx, "sensitivity" + label, lambda: sensitivity(ctx, new, waves, dev_tables, nodes), len(new)))
        spreads, unavailable = surrogate_spreads(ctx, nodes, {p: found[p] for p in grid}, floor_z, surrogate_known)
        sig = {}
        for (key, n), by_point in spreads.items():
            arc = next(a for a in ctx.arcs if a.key == key)
            for typ in ("early", "late"):
                if (key, f"ocv_sigma_{KINDS[(arc.out_edge, n)]}.{typ}") not in unavailable:
                    sig[(key, n, typ)] = np.array([[getattr(by_point[(s, c)], typ) for c in i2] for s in i1])

        # a point the surrogate could not take is run at every node, as if it turned
        turning = {p: {key for (key, n), by_point in spreads.items() if p not in by_point or by_point[p].turning}
                   for p in grid}
        cells = nominal_mod.cell_points(tables)
        for m in cells:
            turning[m] = set().union(*(turning[c] for c in _cell_corners(m, i1, i2)))
        judged = [p for p in grid + cells if p not in direct]
        base = {p: nominal[p] if p in nominal else mids[p] for p in judged}
        more, more_decks = _timed(ctx, "direct reference" + label,
                                  lambda: direct_reference(ctx, judged, base, nodes, turning), len(judged))
        direct.update(more)
        decks.update(more_decks)
        rows, refs = judged_rows(ctx, sig, i1, i2, {p: direct[p] for p in grid + cells}, floor_z, direct_spreads)
        if round_ == 1:
            break
        more_points = reference_mod.refinement(rows, i1, i2)
        if not more_points["index_1"] and not more_points["index_2"]:
            break
        added_sigma = more_points
        i1 = sorted(set(i1) | set(more_points["index_1"]))
        i2 = sorted(set(i2) | set(more_points["index_2"]))
        new_points = [(s, c) for s in i1 for c in i2 if (s, c) not in nominal]
        res, where = _timed(ctx, "nominal (sigma refinement)",
                            lambda: measure_points(ctx, "nominal_sigma_added", new_points, waves=True), len(new_points))
        nominal.update(zip(new_points, res))
        waves.update({p: str(where / f"{i}.npz") for i, p in enumerate(new_points)})
        tables = nominal_mod.tables_from({(a, b): nominal[(s, c)] for a, s in enumerate(i1) for b, c in enumerate(i2)}, keys, i1, i2)
        new_cells = [m for m in nominal_mod.cell_points(tables) if m not in mids]
        found_cells = dict(zip(new_cells, _timed(ctx, "between points (sigma refinement)",
                                                  lambda: measure_points(ctx, "between_cells_added", new_cells))))
        mids.update(found_cells)
        between = nominal_mod.cell_rows(tables, {m: mids[m] for m in nominal_mod.cell_points(tables)})
    verdicts = gate.judge(rows) if rows else {}
    nodes_against_direct = node_errors(ctx, {p: found[p] for p in grid}, direct, nodes)
    centre = (i1[len(i1) // 2], i2[len(i2) // 2])
    fresh = _timed(ctx, "fresh deck", lambda: fresh_reference(ctx, centre, direct[centre], decks[centre], floor_z))

    mc, verdicts_mc = _timed(ctx, "monte carlo", lambda: monte_carlo(ctx, nominal, sig, i1, i2, found, direct, nodes,
                                                                     floor_z, direct_spreads))
    mc["cpu_s"] = ctx.cpu["monte carlo"]["cpu_s"]

    plan, anchor_rows, structures, verdicts_compact = alpha_power(ctx, fits, nominal, i1, i2, direct, floor_z,
                                                                  direct_spreads, structures)
    return {"ctx": ctx, "fits": fits, "floors": floor, "nodes": nodes, "tables": tables, "added": added,
            "added_sigma": added_sigma,
            "axis_rows": axis_rows, "between": between, "plan": plan, "anchor_rows": anchor_rows,
            "structures": structures, "sigma": sig, "spreads": spreads, "rows": rows, "references": refs,
            "verdicts": verdicts, "verdicts_compact": verdicts_compact, "unavailable": unavailable,
            "nominal": nominal, "device_tables": dev_tables, "i1": i1, "i2": i2, "direct": direct, "found": found,
            "node_errors": nodes_against_direct,
            "method": method_text(METHOD), "fresh_deck": fresh, "montecarlo": mc, "verdicts_mc": verdicts_mc}
