from __future__ import annotations

import dataclasses
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from . import check as gate
from .cell import arcs as arcs_mod
from .cell import bench as bench_mod
from .cell import montecarlo as montecarlo_mod
from .cell import nominal as nominal_mod
from .cell import reference as reference_mod
from .cell import sensitivity as fd_mod
from .device import fit as fit_mod
from .device import tables as tables_mod
from .kit import header as header_mod
from .kit import models as models_mod
from .kit import netlist as netlist_mod
from .kit import sky130
from .liberty import table as table_mod
from .liberty import write as write_mod
from .spice import cache, pool
from .spice import ngspice as ngspice_mod
from .surrogate import anchors as anchors_mod
from .surrogate import compact, nonlinear, quantiles, trajectory

SIGMA_REL = 0.04
KINDS = {("rise", 0): "cell_rise", ("fall", 0): "cell_fall", ("rise", 1): "rise_transition", ("fall", 1): "fall_transition"}
FLAVOURS = sky130.FLAVOURS
BUILT_FLAVOURS = ("std",)


class InputError(ValueError):
    """A cell, flavour, corner or kit that the flow cannot take; the message says what is expected."""


@dataclass
class Context:
    cell: str
    flavour: str
    corner: sky130.Corner
    header: object
    info: object
    netlist: object
    arcs: list
    bench: object
    models_path: Path
    index_1: list          # s
    index_2: list          # F
    devices: dict          # model -> width in use
    sigma_rel: float = SIGMA_REL
    cpu: dict = field(default_factory=dict)
    started: float = field(default_factory=time.time)


def progress(text: str, started: float | None = None):
    stamp = f"[{time.time() - started:7.1f} s] " if started is not None else ""
    print(f"lithe-sigma: {stamp}{text}", file=sys.stderr, flush=True)


def _versions() -> dict:
    return {"ngspice": cache.ngspice_version()}


def check_kit():
    """Raise InputError unless PDK_ROOT holds sky130A with the files the flow reads."""
    root = os.environ.get("PDK_ROOT")
    if root is not None and not root.strip():
        raise InputError("PDK_ROOT is set but empty; set it to the folder that holds sky130A (e.g. /opt/pdk)")
    needed = [sky130.MODEL_LIBRARY, sky130.CELL_SPICE, sky130.corner("tt_025C_1v80").liberty]
    missing = [p for p in needed if not p.is_file()]
    if missing:
        raise InputError(f"PDK_ROOT={sky130.PDK_ROOT} is wrong: it has no {missing[0].relative_to(sky130.PDK_ROOT)}; "
                         f"set PDK_ROOT to the folder that holds sky130A")


def check_request(cells, flavour: str, corner_name: str):
    """Raise InputError for an unknown or unbuilt flavour or corner, or a cell the kit does not have."""
    if flavour not in FLAVOURS:
        raise InputError(f"unknown flavour {flavour!r}; expected one of {', '.join(FLAVOURS)}")
    if flavour not in BUILT_FLAVOURS:
        raise InputError(f"flavour {flavour!r} is not built yet (signoff/pending: todo:flavour-{flavour}); "
                         f"built: {', '.join(BUILT_FLAVOURS)}")
    if corner_name not in sky130.CORNERS:
        raise InputError(f"unknown corner {corner_name!r}; expected one of {', '.join(sky130.CORNERS)}")
    check_kit()
    if not cells:
        raise InputError("no cell given; expected one or more sky130_fd_sc_hd cells such as nand3_1")
    text = sky130.CELL_SPICE.read_text()
    for cell in cells:
        full = sky130.CELL_PREFIX + cell
        if cell.startswith(sky130.CELL_PREFIX) or not re.search(rf"^\.subckt\s+{re.escape(full)}\s", text, re.M | re.I):
            raise InputError(f"unknown cell {cell!r}: {sky130.CELL_SPICE.name} has no subcircuit {full}; "
                             f"give the short name of a sky130_fd_sc_hd cell, such as nand3_1")


def context(cell: str, flavour: str = "std", corner_name: str = "tt_025C_1v80", sigma_rel: float = SIGMA_REL) -> Context:
    check_request([cell], flavour, corner_name)
    corner = sky130.corner(corner_name)
    tt = sky130.corner("tt_025C_1v80")
    header = header_mod.read_header(tt.liberty)
    full = sky130.CELL_PREFIX + cell
    info = header_mod.cell_info(tt.liberty, full)
    netlist = netlist_mod.read_cell(cell)
    inputs = [p.name for p in info.pins if p.direction == "input"]
    outputs = [p for p in info.pins if p.direction == "output"]
    if len(outputs) != 1 or not outputs[0].function or any(p.clock for p in info.pins):
        raise InputError(f"{cell}: only single-output combinational cells are built yet")
    arc_list = arcs_mod.arcs(inputs, outputs[0].name, outputs[0].function)
    grids = {(tuple(g.index_1), tuple(g.index_2)) for t in outputs[0].timings for g in t.grids.values()}
    if len(grids) != 1:
        raise InputError(f"{cell}: arcs with different index grids are not built yet")
    (i1, i2), = grids
    widths: dict = {}
    for d in netlist.devices:
        widths.setdefault(d.model, set()).add(d.w)
    request = {m: [(w, min(x.l for x in netlist.devices if x.model == m) * (1 - 4 * sigma_rel),
                    max(x.l for x in netlist.devices if x.model == m) * (1 + 5 * fd_mod.H_REL)) for w in sorted(ws)]
               for m, ws in widths.items()}
    models_path = models_mod.model_library(corner, request)
    th = bench_mod.Thresholds.from_header(header)
    bench = bench_mod.ArcsBench(netlist, arc_list, corner, th, models_mod.include_line(models_path), flavour)
    devices = {m: sorted(ws)[0] if len(ws) == 1 else sorted(ws) for m, ws in widths.items()}
    return Context(cell, flavour, corner, header, info, netlist, arc_list, bench, models_path,
                   [header.to_seconds(x) for x in i1], [header.to_farads(x) for x in i2], devices, sigma_rel)


def _cpu() -> float:
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def _timed(ctx, stage, fn):
    """Run a stage; record its wall time and the CPU time of this process and its finished workers."""
    c0, w0 = _cpu(), time.time()
    progress(f"{ctx.cell}: {stage}", ctx.started)
    out = fn()
    ctx.cpu[stage] = {"wall_s": round(time.time() - w0, 2), "cpu_s": round(_cpu() - c0, 2)}
    progress(f"{ctx.cell}: {stage} done in {ctx.cpu[stage]['wall_s']:.1f} s", ctx.started)
    return out


def _rendered(bench, **deck_args) -> str:
    """A bench's deck with its model library line, a path under HOME, replaced by a placeholder."""
    deck = bench.deck(**deck_args)
    if bench.models not in deck:
        raise RuntimeError(f"the deck of {bench.netlist.name} does not hold its model library line")
    return deck.replace(bench.models, "<models>")


def _bench_key(ctx, bench=None) -> dict:
    """The arcs deck keyed by content: the model library's text stands in for its path under HOME."""
    return {"deck": _rendered(bench or ctx.bench), "models": Path(ctx.models_path).read_text(), **_versions()}


def _kit_key(ctx) -> dict:
    """What a device stage reads of the kit: the cell's model library text stands for the kit's cards."""
    return {"models": cache.file_hash(ctx.models_path), **_versions()}


BENCH_SOURCES = [bench_mod, pool, ngspice_mod, cache.deck("arcs.sp")]
METHOD = trajectory.point_nodes


def device_fits(ctx) -> dict:
    """{device model: DeviceFit} at the widths in use, at this corner; missing fits run in parallel."""
    sources = [fit_mod, models_mod, pool, ngspice_mod, cache.deck("dc_iv.sp")]
    inputs = {}
    for model, width in ctx.devices.items():
        if isinstance(width, list):
            raise NotImplementedError(f"{model}: several widths in one cell are not fitted yet")
        inputs[model] = {"device": model, "width": width, "corner": dataclasses.asdict(ctx.corner), **_kit_key(ctx)}
    found = {m: cache.lookup("device_fit", i, sources) for m, i in inputs.items()}
    missing = [m for m, v in found.items() if v is None]
    if missing:
        with pool.executor(len(missing)) as ex:
            futures = {m: ex.submit(pool.call_task, fit_mod.fit_device, m, ctx.corner, ctx.devices[m]) for m in missing}
            for m, f in futures.items():
                found[m] = cache.store("device_fit", inputs[m], sources, dataclasses.asdict(f.result()))
    return {m: fit_mod.DeviceFit(**v) for m, v in found.items()}


def _runs_result(results) -> list:
    return [{k: list(v) for k, v in r.items()} for r in results]


def measure_runs(ctx, stage: str, runs: list, bench=None, waves: bool = False):
    """bench.measure for each (slew, load, lengths or None), cached as one stage. With `waves`, every run's
    waveforms are kept in the stage's folder as <index>.npz, and (results, folder) is returned."""
    bench = bench or ctx.bench
    inputs = {"bench": _bench_key(ctx, bench), "runs": runs, "waves": waves}
    # workers run in folders of their own, so the waveforms are named by absolute path
    where = cache.folder(stage, inputs, BENCH_SOURCES).resolve()
    found = cache.lookup(stage, inputs, BENCH_SOURCES)
    if found is not None and waves and not all((where / f"{i}.npz").exists() for i in range(len(runs))):
        found = None
    if found is None:
        where.mkdir(parents=True, exist_ok=True)
        label = f"{ctx.cell}: {stage.replace('_', ' ')}"
        found = cache.store(stage, inputs, BENCH_SOURCES, _runs_result(pool.measure(
            bench, runs, save=str(where) if waves else None,
            report=lambda done, total: progress(f"{label}: {done} of {total} points", ctx.started))))
    return (found, where) if waves else found


def measure_points(ctx, stage: str, points: list, lengths: dict | None = None, waves: bool = False):
    return measure_runs(ctx, stage, [(s, c, lengths) for s, c in points], waves=waves)


def nominal_grid(ctx, index_1, index_2) -> tuple:
    """({point: results}, {point: waveform file}) on a grid."""
    points = [(s, c) for s in index_1 for c in index_2]
    res, where = measure_points(ctx, "nominal", points, waves=True)
    return dict(zip(points, res)), {p: str(where / f"{i}.npz") for i, p in enumerate(points)}


def refine_grid(ctx, nominal: dict):
    """One round of the between-point test on each axis; returns (index_1, index_2, added, rows)."""
    _m1, _m2, points = nominal_mod.axis_points(ctx.index_1, ctx.index_2)
    found = dict(zip(points, measure_points(ctx, "between_axes", points)))
    return nominal_mod.refine_axes(ctx.index_1, ctx.index_2, nominal, found)


def refined_nominal(ctx, waves: bool = False) -> tuple:
    """Nominal results on the kit's grid and on the points its refinement adds: (nominal, i1, i2, added,
    axis rows, waveform files)."""
    nominal0, files0 = _timed(ctx, "nominal (kit grid)", lambda: nominal_grid(ctx, ctx.index_1, ctx.index_2))
    i1, i2, added, axis_rows = _timed(ctx, "grid refinement", lambda: refine_grid(ctx, nominal0))
    new_points = [(s, c) for s in i1 for c in i2 if (s, c) not in nominal0]
    nominal, files = dict(nominal0), dict(files0)
    res, where = _timed(ctx, "nominal (added points)", lambda: measure_points(ctx, "nominal_added", new_points, waves=True))
    nominal.update(zip(new_points, res))
    files.update({p: str(where / f"{i}.npz") for i, p in enumerate(new_points)})
    return nominal, i1, i2, added, axis_rows, files


def between_cells(ctx, tables: nominal_mod.Tables) -> tuple:
    """The final between-point figure: every grid cell's log-midpoint against bilinear interpolation,
    and the nominal results there."""
    points = nominal_mod.cell_points(tables)
    found = dict(zip(points, measure_points(ctx, "between_cells", points)))
    return nominal_mod.cell_rows(tables, found), found


# sensitivity along each point's nominal transient

def sensitivity(ctx, points: list, waves: dict, files: dict, nodes: list) -> dict:
    """{point: {arc: {"delay": [T(z)], "transition": [T(z)]}} or {"error": why}} from the nominal
    stage's waveforms, read by net name, and the device tables at the nodes."""
    inputs = {"waves": [cache.file_hash(waves[p]) for p in points], "points": points, "nodes": nodes,
              "tables": {f"{m}/{w}/{l}": [cache.file_hash(p) for p in paths] for (m, w, l), paths in files.items()},
              "bench": _bench_key(ctx)}
    sources = [trajectory, nonlinear, bench_mod, pool, quantiles]
    label = f"{ctx.cell}: sensitivity"
    found = cache.cached("sensitivity", inputs, sources, lambda: pool.spread(
        lambda part: (pool.items_task, trajectory.saved_point_nodes, part, ctx.bench, files, nodes),
        [(waves[p], p[1]) for p in points], report=lambda done, total: progress(f"{label}: {done} of {total} points", ctx.started)))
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


# direct reference

# A lengthened run starts from the nominal run's stop with this margin, which covers the slower edges of
# z = -2 and +2 at most points, so that the stop search seldom needs a second run.
STOP_MARGIN = 1.2

def direct_reference(ctx, points: list, base: dict, nodes: list, turning: dict) -> tuple:
    """({point: {arc: {n: {z: T}}}}, the second pass's bench or None, {(point, z): stop}): direct runs of the arcs deck at the first-pass nodes at every point,
    then at the other nodes, with only the arcs that turn, where the surrogate (`turning`: {point: set of
    arc keys}) or the first pass finds T turning. `base` holds the nominal results at each point."""
    out = {p: {a.key: {n: {0.0: base[p][a.key][n]} for n in (0, 1)} for a in ctx.arcs} for p in points}
    stops = {}
    first = reference_mod.first_pass(nodes)
    stop = {p: STOP_MARGIN * next(iter(base[p].values()))[3] for p in points}
    runs = [(p[0], p[1], fd_mod.lengthened(ctx.bench.nominal, ctx.sigma_rel * z), stop[p]) for p in points for z in first]
    res = measure_runs(ctx, "reference_first", runs)
    for k, r in enumerate(res):
        p, z = points[k // len(first)], first[k % len(first)]
        for key, v in r.items():
            for n in (0, 1):
                out[p][key][n][z] = v[n]
            stops[p, z] = v[3]
    second = reference_mod.second_pass(nodes)
    wanted = {}
    for p in points:
        keys = set(turning.get(p, ()))
        keys |= {key for key in out[p] for n in (0, 1) if reference_mod.turns(out[p][key][n])}
        if keys:
            wanted[p] = keys
    arcs = [a for a in ctx.arcs if any(a.key in keys for keys in wanted.values())]
    bench = None
    if second and arcs:
        bench = bench_mod.ArcsBench(ctx.netlist, arcs, ctx.corner, ctx.bench.th, ctx.bench.models, ctx.flavour)
        pts = sorted(wanted)
        runs = [(p[0], p[1], fd_mod.lengthened(ctx.bench.nominal, ctx.sigma_rel * z), stop[p]) for p in pts for z in second]
        res = measure_runs(ctx, "reference_second", runs, bench=bench)
        for k, r in enumerate(res):
            p, z = pts[k // len(second)], second[k % len(second)]
            for key, v in r.items():
                for n in (0, 1):
                    out[p][key][n][z] = v[n]
                stops[p, z] = v[3]
    return out, bench, stops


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


def floors(ctx) -> dict:
    """The floor of each device type and width in use at this corner (device.floor): the shortest drawn
    length at which the cards run with no Fatal and no warning outside the accepted list. The cell's
    floor in z is the highest of its devices'. Nothing below it is simulated as if valid."""
    from .device import floor as floor_mod
    from .spice import accepted
    out = {"devices": []}
    for model, width in ctx.devices.items():
        l0 = float(np.mean([d.l for d in ctx.netlist.devices if d.model == model]))
        inputs = {"device": model, "w": width, "l0": l0, "corner": dataclasses.asdict(ctx.corner), "sigma": ctx.sigma_rel,
                  **_kit_key(ctx)}

        def one(model=model, width=width, l0=l0):
            with pool.executor(1) as ex:
                r = ex.submit(pool.call_task, floor_mod.device_floor, ctx.corner, model, width, l0, ctx.sigma_rel).result()
            return {"device": model, "w_um": width, "l0_um": l0, "floor_um": r.floor_um, "floor_z": r.floor_z,
                    "reason": r.reason, "stop_line": r.stop_line, "peak_um": r.peak_um, "peak_inside": r.peak_inside,
                    "accepted_seen": [list(x) for x in r.accepted_seen[:1]]}
        out["devices"].append(cache.cached("floor_device", inputs, [floor_mod, models_mod, accepted, pool, ngspice_mod], one))
    out["floor_z"] = max(f["floor_z"] for f in out["devices"])
    out["below_floor"] = float(ndtr(out["floor_z"]))
    out["accepted"] = [{"device": e.device, "warning": e.warning, "shortest_um": e.shortest_um.get(ctx.corner.name),
                        "reason": e.reason} for e in accepted.ACCEPTED if e.device in ctx.devices]
    return out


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
    return {k: float(v) for k, v in re.findall(r"^\s*([tsq]_d\d+|lsum)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}


def fresh_reference(ctx, point, by_arc: dict, second_bench, floor_z, stops: dict) -> dict:
    """The direct runs of one point rerun as freshly rendered decks, each node its own `ngspice -b`
    process, against the pooled runs: every node's delay and transition, and the early and late sigma
    and median shift taken from the fresh values. alterparam keeps its values across reset, so a pooled
    run that kept a stale length would show here. Raises on a difference past FRESH_RTOL."""
    first = set(reference_mod.first_pass(sorted({z for v in by_arc.values() for z in v[0]})))
    zs = sorted({z for v in by_arc.values() for z in v[0]} - {0.0})
    jobs = [(z, ctx.bench if z in first else second_bench) for z in zs]

    def run():
        with pool.executor(min(len(jobs), pool.workers())) as ex:
            futures = [ex.submit(fresh_deck_task, bench, point[0], point[1], fd_mod.lengthened(ctx.bench.nominal, ctx.sigma_rel * z),
                                 stops[z]) for z, bench in jobs]
            return [f.result() for f in futures]
    found = cache.cached("fresh_reference", {"bench": _bench_key(ctx), "second": _bench_key(ctx, second_bench) if second_bench else None,
                                             "point": point, "nodes": zs, "stops": [stops[z] for z in zs]},
                         BENCH_SOURCES + [Path(__file__)], run)
    rows, fresh = [], {key: {0: {0.0: v[0][0.0]}, 1: {0.0: v[1][0.0]}} for key, v in by_arc.items()}
    for (z, bench), printed in zip(jobs, found):
        for i, arc in enumerate(bench.arcs):
            for n, name, label in ((0, "delay", "t"), (1, "transition", "s")):
                value = printed.get(f"{label}_d{i}")
                if value is None:
                    raise RuntimeError(f"fresh deck: no {name} of {arc.key} at z = {z:+g} in the ngspice -b output")
                if n == 1:
                    value /= ctx.bench.th.slew_derate
                pooled = by_arc[arc.key][n][z]
                if abs(value - pooled) > FRESH_RTOL * abs(value):
                    raise RuntimeError(f"fresh deck: {arc.key} {name} at z = {z:+g}: {pooled:.9g} s pooled, {value:.9g} s fresh")
                fresh[arc.key][n][z] = value
                rows.append({"arc": arc.key, "what": f"{name} at z = {z:+g}", "pooled_s": pooled, "fresh_s": value})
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
    return {"slew_s": point[0], "load_f": point[1], "nodes": zs, "rows": rows,
            "worst_rel": max(abs(r["pooled_s"] / r["fresh_s"] - 1) for r in rows if " at z = " in r["what"])}


# the Monte Carlo reference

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
    from . import sampling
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
    from . import sampling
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
            return ex.submit(fresh_deck_task, bench, None, None, lengths, stop).result()
    printed = cache.cached("montecarlo_fresh", _deck_key(ctx, bench, lengths, stop), MC_SOURCES + [Path(__file__)], fresh)
    worst = montecarlo_mod.fresh_match(duts, printed, samples[pick.stratum][0], ctx.bench.th.slew_derate, FRESH_RTOL)

    record = {"samples": len(draws), "seed": seed, "strata": len(draws), "resamples": sampling.RESAMPLES,
              "bootstrap_seed": sampling.BOOTSTRAP_SEED, "level": sampling.LEVEL, "floor_z": floor_z,
              "censored": [{"stratum": d.stratum, "z": d.z} for d in order if d.stratum not in samples],
              "check_points": [list(p) for p in points], "step_s": montecarlo_mod.STEP, "duts": len(duts),
              "devices": bench.devices, "first_stop_s": montecarlo_mod.STOP_MARGIN * first[2],
              "nominal_match": match, "fresh": {"stratum": pick.stratum, "z": pick.z, "worst_rel": worst}, "rows": rows,
              "z": [d.z for d in order], "draws": recorded}
    return record, gate.judge(gate_rows)


# the alpha-power surrogate

def drive_for(ctx, arc, fits) -> compact.Drive:
    """The device type that pulls the arc's output: PMOS for a rising output, NMOS for a falling one."""
    pol = "p" if arc.out_edge == "rise" else "n"
    models = sorted({d.model for d in ctx.netlist.devices if d.polarity == pol})
    if len(models) != 1:
        raise NotImplementedError(f"{arc.key}: {len(models)} device types pull the output")
    l0 = float(np.mean([d.l for d in ctx.netlist.devices if d.model == models[0]]))
    return compact.Drive(fits[models[0]], l0, ctx.corner.vdd)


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
    found, direct, benches, stops, direct_spreads, surrogate_known = {}, {}, {}, {}, {}, {}
    added_sigma = {"index_1": [], "index_2": []}
    for round_ in (0, 1):
        label = "" if round_ == 0 else " (sigma refinement)"
        grid = [(s, c) for s in i1 for c in i2]
        new = [p for p in grid if p not in found]
        found.update(_timed(ctx, "sensitivity" + label, lambda: sensitivity(ctx, new, waves, dev_tables, nodes)))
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
        more, bench, more_stops = _timed(ctx, "direct reference" + label, lambda: direct_reference(ctx, judged, base, nodes, turning))
        direct.update(more)
        stops.update(more_stops)
        benches.update({p: bench for p in judged})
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
        res, where = _timed(ctx, "nominal (sigma refinement)", lambda: measure_points(ctx, "nominal_sigma_added", new_points, waves=True))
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
    fresh = _timed(ctx, "fresh deck", lambda: fresh_reference(ctx, centre, direct[centre], benches[centre], floor_z,
                                                             {z: stop for (p, z), stop in stops.items() if p == centre}))

    mc, verdicts_mc = _timed(ctx, "monte carlo", lambda: monte_carlo(ctx, nominal, sig, i1, i2, found, direct, nodes,
                                                                     floor_z, direct_spreads))
    mc["cpu_s"] = ctx.cpu["monte carlo"]["cpu_s"]

    # the alpha-power comparison: anchors at the grid's corners and centre, constants fitted on std at tt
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
            predicted = compact.sigma(t_nom, slews, drives[a.key], st, sigma_rel)
            for (ia, s) in enumerate(i1):
                for (ib, c) in enumerate(i2):
                    if (s, c) in seen:
                        continue
                    if ((s, c), a.key, n) not in direct_spreads:
                        direct_spreads[(s, c), a.key, n] = reference_mod.spread(direct[(s, c)][a.key][n], floor_z)
                    reference = direct_spreads[(s, c), a.key, n].late
                    compact_rows.append(gate.Row(a.key, f"ocv_sigma_{KINDS[(a.out_edge, n)]}.late", s, c,
                                                 float(predicted[ia, ib]), reference))
    verdicts_compact = gate.judge(compact_rows)
    return {"ctx": ctx, "fits": fits, "floors": floor, "nodes": nodes, "tables": tables, "added": added,
            "added_sigma": added_sigma,
            "axis_rows": axis_rows, "between": between, "plan": plan, "anchor_rows": anchor_rows,
            "structures": structures, "sigma": sig, "spreads": spreads, "rows": rows, "references": refs,
            "verdicts": verdicts, "verdicts_compact": verdicts_compact, "unavailable": unavailable,
            "nominal": nominal, "device_tables": dev_tables, "i1": i1, "i2": i2, "direct": direct, "found": found,
            "node_errors": nodes_against_direct,
            "method": method_text(METHOD), "fresh_deck": fresh, "montecarlo": mc, "verdicts_mc": verdicts_mc}


# Liberty

def library_name(flavour: str, corner_name: str) -> str:
    return f"lithe_hd_{flavour}__{corner_name}"


def capacitances(ctx, nominal, i1, i2) -> dict:
    """{pin: (rise, fall)} in F: charge over swing from the nominal run at the kit grid's centre slew and
    smallest load, averaged over the pin's arcs of each input edge."""
    point = (ctx.index_1[len(ctx.index_1) // 2], ctx.index_2[0])
    out = {}
    for pin in {a.related for a in ctx.arcs}:
        caps = {}
        for edge in ("rise", "fall"):
            q = [nominal[point][a.key][2] for a in ctx.arcs if a.related == pin and a.in_edge == edge]
            caps[edge] = float(np.mean(q)) / ctx.corner.vdd
        out[pin] = (caps["rise"], caps["fall"])
    return out


def method_text(function) -> str:
    """The written tables' method, named from the function that made their slopes."""
    doc = " ".join((function.__doc__ or "").strip().split("\n\n")[0].split())
    if not doc:
        raise RuntimeError(f"{function.__module__}.{function.__qualname__} has no docstring to name the method")
    return f"{function.__module__}.{function.__qualname__}: {doc}"


def cell_record(result: dict, written: set) -> dict:
    """One cell of the library, JSON-able: its Liberty group and the lines it adds to the header comment.
    The NLDM tables hold the slowest side state, and each ocv_sigma table whose (arc, kind) is in
    `written` (those that met the gate)."""
    ctx, nominal, i1, i2 = result["ctx"], result["nominal"], result["i1"], result["i2"]
    h = ctx.header
    ns, pf = 1.0 / h.to_seconds(1.0), 1.0 / h.to_farads(1.0)
    info = ctx.info
    caps = capacitances(ctx, nominal, i1, i2)
    pins = []
    out_pin = [p for p in info.pins if p.direction == "output"][0]
    for p in info.pins:
        if p.direction == "input":
            r, f = caps[p.name]
            pins.append(write_mod.Pin(p.name, "input", (r + f) / 2 * pf, r * pf, f * pf, None,
                                      p.related_power_pin, p.related_ground_pin, p.max_transition))
    timings = []
    for pin in [p.name for p in info.pins if p.direction == "input"]:
        tables = {}
        senses = {a.sense for a in ctx.arcs if a.related == pin}
        for a in ctx.arcs:
            if a.related != pin:
                continue
            for n in (0, 1):
                kind = KINDS[(a.out_edge, n)]
                values = np.array([[nominal[(s, c)][a.key][n] for c in i2] for s in i1]) * ns
                if kind in tables:
                    raise NotImplementedError(f"{pin}: several side states per edge are not merged yet")
                tables[kind] = table_mod.Table([s * ns for s in i1], [c * pf for c in i2], values)
                for typ in ("late", "early"):
                    if (a.key, f"ocv_sigma_{kind}.{typ}") in written:
                        tables[f"ocv_sigma_{kind}.{typ}"] = table_mod.Table([s * ns for s in i1], [c * pf for c in i2],
                                                                            result["sigma"][(a.key, n, typ)] * ns)
        timings.append(write_mod.Timing(pin, senses.pop() if len(senses) == 1 else "non_unate", "combinational", tables))
    pins.append(write_mod.Pin(out_pin.name, "output", None, None, None, out_pin.function, out_pin.related_power_pin,
                              out_pin.related_ground_pin, out_pin.max_transition, timings,
                              max_capacitance=max(i2) * pf))
    cell = write_mod.Cell(sky130.cell_name(ctx.cell, ctx.flavour), info.area, info.footprint, info.pg_pins, pins)
    added = result["added"]
    lines = [f"{cell.name}: nominal tables on the kit's index grid plus log-midpoints index_1 "
             f"{[round(x * ns, 7) for x in added['index_1']]}, index_2 {[round(x * pf, 9) for x in added['index_2']]}."]
    more = result.get("added_sigma") or {"index_1": [], "index_2": []}
    if more["index_1"] or more["index_2"]:
        lines.append(f"  The sigma tables' between-point test added index_1 {[round(x * ns, 7) for x in more['index_1']]}, "
                     f"index_2 {[round(x * pf, 9) for x in more['index_2']]}.")
    if result["floors"] is None:
        lines.append("  Nominal tables only: no sigma was characterised in this build.")
    else:
        fl = result["floors"]
        lines += [f"  ocv_sigma_* late = Q+ - Q0 and early = Q0 - Q-, the 84.1, 50 and 15.9 % quantiles of T over every "
                  f"device of the cell lengthened together, L = L0 (1 + {ctx.sigma_rel:g} z), z ~ N(0, 1);",
                  f"  T at z = {', '.join(f'{z:+g}' for z in result['nodes'])} from",
                  f"  {result['method']}",
                  f"  {len(written)} of {len(result['verdicts']) + len(result['unavailable'])} sigma tables met the gate "
                  "and are written; any other is listed in signoff/pending with its measured error.",
                  f"  Floors of the kit's cards (shortest drawn length with no Fatal and no warning outside the accepted "
                  f"list; {100 * fl['below_floor']:.2g} % of the distribution lies below the cell's floor z = {fl['floor_z']:+.2f}):"]
        lines += [f"    {f['device']} W {f['w_um']} um: floor {f['floor_um']} um, z = {f['floor_z']:+.2f} "
                  f"({f['reason'].split(':')[0]})" for f in fl["devices"]]
        lines += [f"    accepted: {e['device']} '{e['warning']}' down to {e['shortest_um']} um"
                  for e in fl["accepted"]]
    return {"cell": _plain(cell), "comment": lines}


def _plain(x):
    if dataclasses.is_dataclass(x):
        return {f.name: _plain(getattr(x, f.name)) for f in dataclasses.fields(x)}
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_plain(v) for v in x]
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, np.generic):
        return x.item()
    return x


def _cell_from(record: dict) -> write_mod.Cell:
    c = record["cell"]
    pins = []
    for p in c["pins"]:
        timings = [write_mod.Timing(t["related_pin"], t["timing_sense"], t["timing_type"],
                                    {k: table_mod.Table(**v) for k, v in t["tables"].items()}) for t in p["timings"]]
        pins.append(write_mod.Pin(**{**p, "timings": timings}))
    return write_mod.Cell(c["name"], c["area"], c["footprint"], [header_mod.PgPin(**g) for g in c["pg_pins"]], pins)


def results_for(flavour: str, corner_name: str, results_dir: Path) -> dict:
    """{cell: results file} of every cell characterised for the flavour and corner."""
    tail = f"-{flavour}-{corner_name}.json"
    return {p.name[: -len(tail)]: p for p in sorted(results_dir.glob("*" + tail))}


def write_library(flavour: str, corner_name: str, results_dir: Path, lib_dir: Path) -> Path:
    """The Liberty of a flavour and corner from every cell whose results stand in results_dir, written
    whole to a temporary file first so that a failure leaves the last library in place."""
    records = []
    for path in results_for(flavour, corner_name, results_dir).values():
        record = json.loads(path.read_text()).get("cell_record")
        if record is None:
            raise RuntimeError(f"{path} holds no cell record; rerun that cell")
        records.append(record)
    if not records:
        raise RuntimeError(f"no results for {flavour} at {corner_name} in {results_dir}")
    header = header_mod.read_header(sky130.corner("tt_025C_1v80").liberty)
    corner = sky130.corner(corner_name)
    name = library_name(flavour, corner_name)
    comment = [f"{name}: written by `python3 -m lithe_sigma run` (lithe_sigma.flow) from lithe-sigma's own ngspice",
               "runs, header matched to the kit's tt Liberty, no power or leakage tables. Per cell:"]
    for r in records:
        comment += r["comment"]
    lib = write_mod.Library(name, header, corner.name, corner.vdd, corner.temp, header.nom_process,
                            [_cell_from(r) for r in records], "\n".join(comment))
    lib_dir.mkdir(parents=True, exist_ok=True)
    final = lib_dir / f"{name}.lib"
    tmp = lib_dir / f".{name}.lib.{os.getpid()}"
    try:
        write_mod.write_liberty(lib, tmp)
        os.replace(tmp, final)
    finally:
        tmp.unlink(missing_ok=True)
    return final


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
