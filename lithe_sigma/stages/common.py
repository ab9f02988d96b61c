"""The cell's context, cache keys, and the stages that every later stage reads."""
from __future__ import annotations

import dataclasses
import os
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from ..cell import arcs as arcs_mod
from ..cell import bench as bench_mod
from ..cell import nominal as nominal_mod
from ..cell import sensitivity as fd_mod
from ..device import fit as fit_mod
from ..kit import header as header_mod
from ..kit import models as models_mod
from ..kit import netlist as netlist_mod
from ..kit import sky130
from ..spice import cache, pool
from ..spice import ngspice as ngspice_mod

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


def _timed(ctx, stage, fn, points: int | None = None):
    """Run a stage; record its wall time, the CPU time of this process and its finished workers, and the
    index points it took when given."""
    c0, w0 = _cpu(), time.time()
    progress(f"{ctx.cell}: {stage}", ctx.started)
    out = fn()
    ctx.cpu[stage] = {"wall_s": round(time.time() - w0, 2), "cpu_s": round(_cpu() - c0, 2)}
    if points is not None:
        ctx.cpu[stage]["points"] = points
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
    nominal0, files0 = _timed(ctx, "nominal (kit grid)", lambda: nominal_grid(ctx, ctx.index_1, ctx.index_2),
                              len(ctx.index_1) * len(ctx.index_2))
    i1, i2, added, axis_rows = _timed(ctx, "grid refinement", lambda: refine_grid(ctx, nominal0))
    new_points = [(s, c) for s in i1 for c in i2 if (s, c) not in nominal0]
    nominal, files = dict(nominal0), dict(files0)
    res, where = _timed(ctx, "nominal (added points)", lambda: measure_points(ctx, "nominal_added", new_points, waves=True),
                        len(new_points))
    nominal.update(zip(new_points, res))
    files.update({p: str(where / f"{i}.npz") for i, p in enumerate(new_points)})
    return nominal, i1, i2, added, axis_rows, files


def between_cells(ctx, tables: nominal_mod.Tables) -> tuple:
    """The final between-point figure: every grid cell's log-midpoint against bilinear interpolation,
    and the nominal results there."""
    points = nominal_mod.cell_points(tables)
    found = dict(zip(points, measure_points(ctx, "between_cells", points)))
    return nominal_mod.cell_rows(tables, found), found


def floors(ctx) -> dict:
    """The floor of each device type and width in use at this corner (device.floor): the shortest drawn
    length at which the cards run with no Fatal and no warning outside the accepted list. The cell's
    floor in z is the highest of its devices'. Nothing below it is simulated as if valid."""
    from ..device import floor as floor_mod
    from ..spice import accepted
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
