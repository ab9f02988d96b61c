from __future__ import annotations

import dataclasses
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

from . import check as gate
from .cell import arcs as arcs_mod
from .cell import bench as bench_mod
from .cell import nominal as nominal_mod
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
from .surrogate import compact, trajectory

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


def _bench_key(ctx) -> dict:
    """The arcs deck keyed by content: the model library's text stands in for its path under HOME."""
    deck = ctx.bench.deck()
    if ctx.bench.models not in deck:
        raise RuntimeError("the arcs deck does not hold its model library line")
    return {"deck": deck.replace(ctx.bench.models, "<models>"), "models": Path(ctx.models_path).read_text(),
            **_versions()}


def _kit_key(ctx) -> dict:
    """What a device stage reads of the kit: the cell's model library text stands for the kit's cards."""
    return {"models": cache.file_hash(ctx.models_path), **_versions()}


BENCH_SOURCES = [bench_mod, pool, ngspice_mod, cache.deck("arcs.sp")]
SLOPES = trajectory.point_slopes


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


def measure_runs(ctx, stage: str, runs: list, tables=None) -> list:
    """bench.measure for each (slew, load, lengths or None), cached as one stage; with device tables,
    each arc also gets the trajectory surrogate's slopes from the same transient."""
    inputs = {"bench": _bench_key(ctx), "runs": runs}
    sources = list(BENCH_SOURCES)
    if tables is not None:
        inputs["tables"] = {f"{m}/{w}/{l}": [cache.file_hash(p) for p in paths] for (m, w, l), paths in tables.items()}
        sources.append(trajectory)
    label = f"{ctx.cell}: {stage.replace('_', ' ')}"
    return cache.cached(stage, inputs, sources, lambda: _runs_result(
        pool.measure(ctx.bench, runs, tables=tables, slopes=SLOPES if tables is not None else None, report=lambda done, total: progress(
            f"{label}: {done} of {total} points", ctx.started))))


def measure_points(ctx, stage: str, points: list, lengths: dict | None = None, tables=None) -> list:
    return measure_runs(ctx, stage, [(s, c, lengths) for s, c in points], tables)


def nominal_grid(ctx, index_1, index_2, tables=None) -> dict:
    points = [(s, c) for s in index_1 for c in index_2]
    res = measure_points(ctx, "nominal", points, tables=tables)
    return {p: r for p, r in zip(points, res)}


def refine_grid(ctx, nominal: dict):
    """One round of the between-point test on each axis; returns (index_1, index_2, added, rows)."""
    _m1, _m2, points = nominal_mod.axis_points(ctx.index_1, ctx.index_2)
    found = dict(zip(points, measure_points(ctx, "between_axes", points)))
    return nominal_mod.refine_axes(ctx.index_1, ctx.index_2, nominal, found)


def refined_nominal(ctx, dev_tables=None) -> tuple:
    """Nominal results on the kit's grid and on the points its refinement adds: (nominal, i1, i2, added,
    axis rows). With device tables, each result carries the trajectory surrogate's slopes."""
    nominal0 = _timed(ctx, "nominal (kit grid)", lambda: nominal_grid(ctx, ctx.index_1, ctx.index_2, dev_tables))
    i1, i2, added, axis_rows = _timed(ctx, "grid refinement", lambda: refine_grid(ctx, nominal0))
    new_points = [(s, c) for s in i1 for c in i2 if (s, c) not in nominal0]
    nominal = dict(nominal0)
    nominal.update(zip(new_points, _timed(ctx, "nominal (added points)",
                                          lambda: measure_points(ctx, "nominal_added", new_points, tables=dev_tables))))
    return nominal, i1, i2, added, axis_rows


def between_cells(ctx, tables: nominal_mod.Tables) -> list:
    """The final between-point figure: every grid cell's log-midpoint against bilinear interpolation."""
    points = nominal_mod.cell_points(tables)
    return nominal_mod.cell_rows(tables, dict(zip(points, measure_points(ctx, "between_cells", points))))


# floors

def arc_sweep_task(bench, slew, load, deltas):
    """Every arc's delay at one point with every device lengthened by each delta; a run that ngspice
    refuses or warns on is recorded with its first error line (and the deck reloaded)."""
    from .spice.ngspice import NgSpice, NgspiceError
    pool._run_folder()
    ng = NgSpice.get()
    ng.load(bench.deck())
    out = []
    for d in deltas:
        try:
            r = bench.measure(ng, slew, load, fd_mod.lengthened(bench.nominal, d))
            out.append([d, {k: v[0] for k, v in r.items()}, None])
        except NgspiceError as e:
            out.append([d, None, str(e)[:300]])
            ng.load(bench.deck())
    return out


FRESH_RTOL = 1e-5


def fresh_deck_task(bench, slew, load, lengths):
    """One point rendered as a deck of its own, lengths written in, and run by the ngspice program;
    the .meas lines it prints."""
    import shutil
    folder = pool._run_folder()
    program = shutil.which("ngspice")
    if program is None:
        raise RuntimeError("the ngspice program is not on PATH")
    from .spice.ngspice import NgSpice
    ng = NgSpice.get()
    ng.load(bench.deck())
    bench.measure(ng, slew, load, lengths)
    (folder / "fresh.sp").write_text(bench.deck(slew, load, stop=bench.last_stop, lengths=lengths))
    done = subprocess.run([program, "-b", "fresh.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, HOME=str(folder)))
    if done.returncode != 0 or "failed" in done.stdout + done.stderr:
        raise RuntimeError(f"ngspice -b on the fresh deck failed (exit {done.returncode}): {done.stderr[-500:]}")
    return {k: float(v) for k, v in re.findall(r"^\s*([tsq]_d\d+|lsum)\s+=\s+([-+0-9.eE]+)", done.stdout, re.M)}


def fresh_deck(ctx, point, lengths, pooled) -> dict:
    """The pooled result of a lengthened point against the same point run as a freshly rendered deck
    in another process. alterparam keeps its values across reset, so a pooled run that kept a stale
    length would show here. Raises on a difference past the print resolution of .meas."""
    def run():
        with pool.executor(1) as ex:
            return ex.submit(fresh_deck_task, ctx.bench, point[0], point[1], lengths).result()
    found = cache.cached("fresh_deck", {"bench": _bench_key(ctx), "point": point, "lengths": lengths},
                         BENCH_SOURCES + [Path(__file__)], run)
    rows = []
    for i, arc in enumerate(ctx.arcs):
        delay, transition = pooled[arc.key][0], pooled[arc.key][1] * ctx.bench.th.slew_derate
        for name, value, printed in (("delay", delay, found.get(f"t_d{i}")), ("transition", transition, found.get(f"s_d{i}"))):
            if printed is None:
                raise RuntimeError(f"fresh deck: no {name} of {arc.key} in the ngspice -b output")
            if abs(value - printed) > FRESH_RTOL * abs(printed):
                raise RuntimeError(f"fresh deck: {arc.key} {name} {value:.9g} s pooled, {printed:.9g} s fresh")
            rows.append({"arc": arc.key, "what": name, "pooled_s": value, "fresh_s": printed})
    return {"slew_s": point[0], "load_f": point[1], "lengths": lengths, "rows": rows,
            "worst_rel": max(abs(r["pooled_s"] / r["fresh_s"] - 1) for r in rows)}


def floors(ctx) -> dict:
    """Device floors (I_dsat, device.floor) for each device type in use, and the arc floor: the
    shortest common lengthening down to which every arc's delay at the grid's centre keeps moving the
    way it moves just above nominal, with no model warning. Recorded in the report and the Liberty's
    header comment; nothing below a floor is simulated as if valid."""
    from .device import floor as floor_mod
    out = {"devices": [], "arcs": []}
    for model, width in ctx.devices.items():
        l0 = float(np.mean([d.l for d in ctx.netlist.devices if d.model == model]))
        inputs = {"device": model, "w": width, "l0": l0, "corner": dataclasses.asdict(ctx.corner), "sigma": ctx.sigma_rel,
                  **_kit_key(ctx)}

        def one(model=model, width=width, l0=l0):
            with pool.executor(1) as ex:
                f = ex.submit(pool.call_task, floor_mod.idsat_floor, ctx.corner, model, width, l0, ctx.sigma_rel)
                r = f.result()
            return {"device": model, "w_um": width, "l0_um": l0, "sigma_um": r.sigma_um, "floor_um": r.floor_um,
                    "reason": r.reason, "within_3sigma": r.within_3sigma}
        out["devices"].append(cache.cached("floor_device", inputs, [floor_mod, models_mod, pool, ngspice_mod], one))
    l0 = min(d.l for d in ctx.netlist.devices)
    step = 1e-3 / l0   # 1 nm on the shortest device
    n = int(np.floor(3 * ctx.sigma_rel / step + 1e-9))
    deltas = [k * step for k in range(n, -n - 1, -1)]
    point = (ctx.index_1[len(ctx.index_1) // 2], ctx.index_2[len(ctx.index_2) // 2])

    def sweep():
        with pool.executor(1) as ex:
            return ex.submit(arc_sweep_task, ctx.bench, point[0], point[1], deltas).result()
    rows = cache.cached("floor_arcs", {"bench": _bench_key(ctx), "point": point, "deltas": deltas},
                        BENCH_SOURCES + [floor_mod], sweep)
    ok = [r for r in rows if r[1] is not None]
    for a in ctx.arcs:
        falls = ok[0][1][a.key] > ok[1][1][a.key]   # the delay falls as L falls, just below the longest
        pts = [(l0 * (1 + d), None, w) if r is None else (l0 * (1 + d), 1.0 / r[a.key] if falls else r[a.key], None)
               for d, r, w in rows]
        floor, reason = floor_mod.pick_floor(pts)
        out["arcs"].append({"arc": a.key, "slew_s": point[0], "load_f": point[1], "l0_um": l0, "floor_um": floor,
                            "reason": reason, "within_3sigma": floor is not None and floor >= l0 * (1 - 3 * ctx.sigma_rel) - 1e-9})
    return out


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
    nominal, i1, i2, added, _rows = refined_nominal(ctx)
    return {"ctx": ctx, "nominal": nominal, "i1": i1, "i2": i2, "added": added, "floors": None, "sigma": {}}


def characterise(ctx: Context, structures: dict | None = None) -> dict:
    """Every stage for one (cell, flavour, corner)."""
    sigma_rel = ctx.sigma_rel
    fits = _timed(ctx, "device fits", lambda: device_fits(ctx))
    floor = _timed(ctx, "floors", lambda: floors(ctx))
    dev_tables = _timed(ctx, "device tables", lambda: tables_mod.table_files(ctx))
    nominal, i1, i2, added, axis_rows = refined_nominal(ctx, dev_tables)
    keys = [a.key for a in ctx.arcs]
    tables = nominal_mod.tables_from({(a, b): nominal[(s, c)] for a, s in enumerate(i1) for b, c in enumerate(i2)}, keys, i1, i2)
    between = _timed(ctx, "between points", lambda: between_cells(ctx, tables))

    # anchors: six transients at the grid's corners and centre
    plan = anchors_mod.anchor_plan(len(i1), len(i2))
    anchor_runs = [((i1[a.i], i2[a.j]), fd_mod.lengthened(ctx.bench.nominal, a.delta)) for a in plan]
    anchor_res = _timed(ctx, "anchors", lambda: measure_runs(ctx, "anchors", [(p[0], p[1], L) for p, L in anchor_runs]))
    seen = anchors_mod.anchor_points(plan)

    # finite differences at every grid point no anchor used
    unseen = [(a, b) for a in range(len(i1)) for b in range(len(i2)) if (a, b) not in seen]
    pts = [(i1[a], i2[b]) for a, b in unseen]

    def fd():
        up1 = measure_points(ctx, "fd_h", pts, fd_mod.lengthened(ctx.bench.nominal, fd_mod.H_REL))
        up2 = measure_points(ctx, "fd_2h", pts, fd_mod.lengthened(ctx.bench.nominal, 2 * fd_mod.H_REL))
        return up1, up2
    up1, up2 = _timed(ctx, "finite differences", fd)
    fresh = _timed(ctx, "fresh deck", lambda: fresh_deck(
        ctx, pts[len(pts) // 2], fd_mod.lengthened(ctx.bench.nominal, fd_mod.H_REL), up1[len(pts) // 2]))

    # structural constants: fitted on std at tt, held elsewhere
    structures = dict(structures or {})
    fit_here = ctx.flavour == "std" and ctx.corner.name == "tt_025C_1v80"
    drives = {a.key: drive_for(ctx, a, fits) for a in ctx.arcs}
    anchor_rows = {}
    for a in ctx.arcs:
        for n in (0, 1):
            rows = []
            for an, r in zip(plan, anchor_res):
                p = (i1[an.i], i2[an.j])
                rows.append((nominal[p][a.key][n], p[0], an.delta, r[a.key][n]))
            anchor_rows[(a.key, n)] = rows
            if fit_here:
                st, _ = anchors_mod.fit_structure(rows, drives[a.key])
                structures[f"{a.key}/{n}"] = dataclasses.asdict(st)

    # sigma tables and the gate
    # The trajectory slopes (SLOPES) are written. The alpha-power surrogate with its anchor-fitted
    # constants is judged the same way and only reported.
    sig, sig_compact, unavailable = {}, {}, {}
    verdict_rows, compact_rows = [], []
    for a in ctx.arcs:
        for n in (0, 1):
            st = compact.Structure(**structures[f"{a.key}/{n}"])
            t_nom = np.array([[nominal[(s, c)][a.key][n] for c in i2] for s in i1])
            slews = np.array([[s for _c in i2] for s in i1])
            sig_compact[(a.key, n)] = compact.sigma(t_nom, slews, drives[a.key], st, sigma_rel)
            for (ia, ib), p, r1, r2 in zip(unseen, pts, up1, up2):
                ref = fd_mod.sigma_fd(fd_mod.forward_slope(nominal[p][a.key][n], r1[a.key][n], r2[a.key][n]), sigma_rel)
                compact_rows.append(gate.Row(a.key, "ocv_sigma_" + KINDS[(a.out_edge, n)], p[0], p[1],
                                             float(sig_compact[(a.key, n)][ia, ib]), ref))
            kind = "ocv_sigma_" + KINDS[(a.out_edge, n)]
            slopes = [[nominal[(s, c)][a.key][3 + n] for c in i2] for s in i1]
            lost = [(s, c, nominal[(s, c)][a.key][5]) for s in i1 for c in i2 if nominal[(s, c)][a.key][3 + n] is None]
            if lost:
                unavailable[(a.key, kind)] = lost
                continue
            sig[(a.key, n)] = sigma_rel * np.abs(np.array(slopes, float))
            for (ia, ib), p, r1, r2 in zip(unseen, pts, up1, up2):
                slope = fd_mod.forward_slope(nominal[p][a.key][n], r1[a.key][n], r2[a.key][n])
                ref = fd_mod.sigma_fd(slope, sigma_rel)
                verdict_rows.append(gate.Row(a.key, kind, p[0], p[1], float(sig[(a.key, n)][ia, ib]), ref))
    verdicts = gate.judge(verdict_rows) if verdict_rows else {}
    verdicts_compact = gate.judge(compact_rows)
    return {"ctx": ctx, "fits": fits, "floors": floor, "tables": tables, "added": added, "axis_rows": axis_rows, "between": between,
            "plan": plan, "anchor_rows": anchor_rows, "structures": structures, "sigma": sig, "rows": verdict_rows,
            "verdicts": verdicts, "verdicts_compact": verdicts_compact, "unavailable": unavailable, "nominal": nominal, "device_tables": dev_tables, "i1": i1, "i2": i2,
            "method": method_text(SLOPES), "fresh_deck": fresh}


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
                if (a.key, "ocv_sigma_" + kind) in written:
                    tables["ocv_sigma_" + kind] = table_mod.Table([s * ns for s in i1], [c * pf for c in i2],
                                                                  result["sigma"][(a.key, n)] * ns)
        timings.append(write_mod.Timing(pin, senses.pop() if len(senses) == 1 else "non_unate", "combinational", tables))
    pins.append(write_mod.Pin(out_pin.name, "output", None, None, None, out_pin.function, out_pin.related_power_pin,
                              out_pin.related_ground_pin, out_pin.max_transition, timings,
                              max_capacitance=max(i2) * pf))
    cell = write_mod.Cell(sky130.cell_name(ctx.cell, ctx.flavour), info.area, info.footprint, info.pg_pins, pins)
    added = result["added"]
    lines = [f"{cell.name}: nominal tables on the kit's index grid plus log-midpoints index_1 "
             f"{[round(x * ns, 7) for x in added['index_1']]}, index_2 {[round(x * pf, 9) for x in added['index_2']]}."]
    if result["floors"] is None:
        lines.append("  Nominal tables only: no sigma was characterised in this build.")
    else:
        lines += [f"  ocv_sigma_* = sigma_L x |dT/d delta| with sigma_L = {ctx.sigma_rel:.0%} of each device's drawn "
                  "length, every device of the cell lengthened together; dT/d delta from",
                  f"  {result['method']}",
                  f"  {len(written)} of {len(result['verdicts']) + len(result['unavailable'])} sigma tables met the gate "
                  "and are written; any other is listed in signoff/pending with its measured error.",
                  "  Floors of the kit's cards (shortest length simulated as valid; sweeps of L0 +- 3 sigma_L in 1 nm steps):"]
        lines += [f"    {f['device']} W {f['w_um']} um: I_dsat floor {f['floor_um']} um ({f['reason'].split(':')[0]})"
                  for f in result["floors"]["devices"]]
        lines += [f"    all devices together, {f['arc']} delay: floor {f['floor_um']} um ({f['reason'].split(':')[0]})"
                  for f in result["floors"]["arcs"]]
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
        "index_1_s": result["i1"], "index_2_f": result["i2"], "added": result["added"],
        "fits": fits, "structures": result["structures"],
        "anchors": [{"i": a.i, "j": a.j, "delta": a.delta, "slew_s": result["i1"][a.i], "load_f": result["i2"][a.j]}
                    for a in result["plan"]],
        "fd_reference": [{"arc": r.arc, "related": arcs[r.arc].related, "kind": r.kind, "slew_s": r.slew,
                          "load_f": r.load, "sigma_fd_s": r.reference, "sigma_surrogate_s": r.predicted}
                         for r in result["rows"]],
        "verdicts": [{"arc": k[0], "kind": k[1], "passed": v.passed, "points": v.points, "failing": len(v.failing),
                      "worst_rel": v.worst.rel, "worst_ps": v.worst.error * ps, "worst_slew_ps": v.worst.slew * ps,
                      "worst_load_ff": v.worst.load * 1e15, "median_rel": v.median_rel}
                     for k, v in sorted(result["verdicts"].items())],
        "verdicts_compact": [{"arc": k[0], "kind": k[1], "passed": v.passed, "points": v.points, "failing": len(v.failing),
                              "worst_rel": v.worst.rel, "worst_ps": v.worst.error * ps, "worst_slew_ps": v.worst.slew * ps,
                              "worst_load_ff": v.worst.load * 1e15, "median_rel": v.median_rel}
                             for k, v in sorted(result["verdicts_compact"].items())],
        "written": sorted(list(k) for k in written), "misses": misses,
        "between": between, "axis_rows": result["axis_rows"], "cpu": ctx.cpu, "floors": result["floors"],
    }
