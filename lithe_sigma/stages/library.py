from __future__ import annotations

import dataclasses
import json
import os
from pathlib import Path

import numpy as np

from ..kit import header as header_mod
from ..kit import sky130
from ..liberty import table as table_mod
from ..liberty import write as write_mod
from .common import KINDS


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
