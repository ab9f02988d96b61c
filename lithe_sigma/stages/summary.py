from __future__ import annotations

import os
import subprocess

import numpy as np

from .. import check as gate
from ..cell import reference as reference_mod
from ..kit import sky130
from ..spice import pool
from ..surrogate import quantiles
from .library import cell_record, library_name


def source_state() -> dict:
    """The commit the run started from and whether the tree held changes; None where there is no git."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "clean": None}
    return {"commit": head, "clean": not dirty}


def nominal_summary(result: dict, source: dict) -> dict:
    """The results of a nominal-only build: the cell's record for the library and nothing to judge."""
    ctx = result["ctx"]
    return {"cell": ctx.cell, "flavour": ctx.flavour, "corner": ctx.corner.name, "nominal_only": True,
            "cell_name": sky130.cell_name(ctx.cell, ctx.flavour), "source": source,
            "liberty": library_name(ctx.flavour, ctx.corner.name) + ".lib", "written_tables": [],
            "cell_record": cell_record(result, set()), "cpu": ctx.cpu}


def spread_ranges(result: dict) -> list:
    """Per arc and table, the range over the grid of the surrogate's median shift and quantile skewness,
    and how many points turn."""
    out = []
    for (key, n), by_point in sorted(result["spreads"].items()):
        shifts = [v.median_shift for v in by_point.values()]
        skews = [v.skewness for v in by_point.values()]
        out.append({"arc": key, "n": n, "median_shift_s": [min(shifts), max(shifts)], "skewness": [min(skews), max(skews)],
                    "turning": sum(v.turning for v in by_point.values()), "points": len(by_point)})
    return out


def half_sigma(nodes, values, sigma_rel, floor_z, factor: float = 0.5):
    """The spread at sigma_L times `factor`, from T at the nodes of sigma_L: a node z of sigma_L is z / factor
    of the smaller spread, so only nodes with |z / factor| <= 2 enter."""
    kept = [(z / factor, t) for z, t in zip(nodes, values) if abs(z / factor) <= 2 + 1e-9]
    return quantiles.spread([z for z, _ in kept], [t for _, t in kept],
                            None if floor_z is None else floor_z / factor)


def centre_spreads(result: dict) -> list:
    """Early and late at the grid's centre at sigma_L and at half of it (the kit's own spread of L_eff,
    3 nm, is 2 % of 0.15 um), surrogate and direct."""
    ctx, i1, i2 = result["ctx"], result["i1"], result["i2"]
    centre = (i1[len(i1) // 2], i2[len(i2) // 2])
    floor_z, out = result["floors"]["floor_z"], []
    for (key, n), by_point in sorted(result["spreads"].items()):
        if centre not in by_point:
            continue
        full = by_point[centre]
        found = result["found"][centre][key][("delay", "transition")[n]]
        half = half_sigma(result["nodes"], found, ctx.sigma_rel, floor_z)
        by_z = result["direct"][centre][key][n]
        direct = reference_mod.spread(by_z, floor_z)
        direct_half = half_sigma(sorted(by_z), [by_z[z] for z in sorted(by_z)], ctx.sigma_rel, floor_z) \
            if {-0.5, 0.5} <= set(by_z) else None
        out.append({"arc": key, "n": n, "slew_s": centre[0], "load_f": centre[1], "t0_s": full.t0,
                    "early_s": full.early, "late_s": full.late, "early_half_s": half.early, "late_half_s": half.late,
                    "direct_early_s": direct.early, "direct_late_s": direct.late,
                    "direct_early_half_s": direct_half.early if direct_half else None,
                    "direct_late_half_s": direct_half.late if direct_half else None})
    return out


def _figures(rows) -> dict | None:
    if not rows:
        return None
    worst = max(rows, key=lambda r: r.usage)
    rels = sorted(abs(r.rel) for r in rows)
    return {"points": len(rows), "failing": sum(not gate.within(r.predicted, r.reference) for r in rows),
            "worst_rel": worst.rel, "worst_ps": worst.error * 1e12, "worst_slew_ps": worst.slew * 1e12,
            "worst_load_ff": worst.load * 1e15, "median_rel": float(np.median(rels))}


def summary(result: dict, written: set, misses: list, source: dict) -> dict:
    """What the run measured, JSON-able: the report, the library writer and `lithe-sigma check` read it."""
    ctx = result["ctx"]
    arcs = {a.key: a for a in ctx.arcs}
    ps = 1e12
    fits = {m: {"params": f.params, "stderr": f.stderr, "vt_rms_mV": 1e3 * f.vt_rms, "idsat_rms_pct": 100 * f.idsat_rms,
                "idsat_max_pct": 100 * f.idsat_max, "S_per_um": float(f.S()),
                "dvt_dl_vdd": float(f.dvt_dl(f.l_min)), "width": f.width, "l_min": f.l_min,
                "at_bound": list(f.at_bound), "undetermined": list(f.undetermined)}
            for m, f in result["fits"].items()}
    between = [dict(r, err_pct=100 * (r["table"] - r["sim"]) / r["sim"] if r["sim"] else float("inf"),
                    err_ps=(r["table"] - r["sim"]) * ps) for r in result["between"]]
    return {
        "cell": ctx.cell, "flavour": ctx.flavour, "corner": ctx.corner.name, "sigma_rel": ctx.sigma_rel,
        "cores": len(os.sched_getaffinity(0)), "workers": pool.workers(),
        "cell_name": sky130.cell_name(ctx.cell, ctx.flavour), "liberty": library_name(ctx.flavour, ctx.corner.name) + ".lib",
        "source": source, "method": result["method"], "fresh_deck": result["fresh_deck"],
        "written_tables": sorted([arcs[key].related, kind] for key, kind in written),
        "cell_record": cell_record(result, written),
        "index_1_s": result["i1"], "index_2_f": result["i2"], "added": result["added"], "added_sigma": result["added_sigma"],
        "fits": fits, "structures": result["structures"],
        "anchors": [{"i": a.i, "j": a.j, "delta": a.delta, "slew_s": result["i1"][a.i], "load_f": result["i2"][a.j]}
                    for a in result["plan"]],
        "references": result["references"], "nodes": result["nodes"],
        "spread_ranges": spread_ranges(result), "centre": centre_spreads(result), "node_errors": result["node_errors"],
        "verdicts": [{"arc": k[0], "kind": k[1], "passed": v.passed, "points": v.points, "failing": len(v.failing),
                      "worst_rel": v.worst.rel, "worst_ps": v.worst.error * ps, "worst_slew_ps": v.worst.slew * ps,
                      "worst_load_ff": v.worst.load * 1e15, "median_rel": v.median_rel,
                      "on": _figures([r for r in result["rows"] if (r.arc, r.kind) == k and r.slew in result["i1"] and r.load in result["i2"]]),
                      "between": _figures([r for r in result["rows"] if (r.arc, r.kind) == k and not (r.slew in result["i1"] and r.load in result["i2"])])}
                     for k, v in sorted(result["verdicts"].items())],
        "verdicts_compact": [{"arc": k[0], "kind": k[1], "passed": v.passed, "points": v.points, "failing": len(v.failing),
                              "worst_rel": v.worst.rel, "worst_ps": v.worst.error * ps, "worst_slew_ps": v.worst.slew * ps,
                              "worst_load_ff": v.worst.load * 1e15, "median_rel": v.median_rel}
                             for k, v in sorted(result["verdicts_compact"].items())],
        "montecarlo": {**result["montecarlo"], "rows": [dict(r, written=(r["arc"], r["kind"]) in written)
                                                         for r in result["montecarlo"]["rows"]]},
        "written": sorted(list(k) for k in written), "misses": misses,
        "between": between, "axis_rows": result["axis_rows"], "cpu": ctx.cpu, "floors": result["floors"],
    }
