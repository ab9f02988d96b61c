from __future__ import annotations

import dataclasses
import json
import re

import numpy as np

from ..kit import models as models_mod
from ..spice import cache, pool
from ..spice import ngspice as ngspice_mod

DC_STEP = 0.05
AC_STEP = 0.1
AC_FREQ = 1e6
# A fast input kicks a cell's output past the rail, and a stack net swings below ground (most of all with
# one nfet twice as long, the planted fault), so the tables span MARGIN beyond both rails. A waveform
# outside them raises (trajectory.TrajectoryError).
MARGIN = 0.6


def grid(vdd: float, step: float) -> np.ndarray:
    return np.round(np.arange(-MARGIN, vdd + MARGIN + step / 2, step), 6)


def _bulk(device: str, vdd: float) -> float:
    return vdd if device.startswith("pfet") else 0.0


def dc_deck(corner, device: str, w: float, l0: float, models: str, step: float = DC_STEP) -> str:
    """The device_dc deck; alone it sweeps vd and vg at vs = 0 and the drawn length."""
    V = grid(corner.vdd, step)
    return cache.deck("device_dc.sp").read_text().format(device=device, w=w, models=models, temp=corner.temp, l0=l0,
                                                          vb=_bulk(device, corner.vdd), low=float(V[0]),
                                                          high=float(V[-1] + step / 4), step=step)


def ac_deck(corner, device: str, w: float, l0: float, models: str, vs: float, excited: str, points) -> str:
    """The device_ac deck: one instance per (vd, vg) in `points` at source voltage vs, the AC source on
    the drain (excited "d") or the source ("s"). Instance k's sources are vd<k>, vg<k>, vs<k>."""
    lines = []
    for k, (vd, vg) in points:
        lines += [f"vd{k} d{k} 0 dc {vd}" + (" ac 1" if excited == "d" else ""),
                  f"vg{k} g{k} 0 dc {vg}",
                  f"vs{k} s{k} 0 dc {vs}" + (" ac 1" if excited == "s" else ""),
                  f"x{k} d{k} g{k} s{k} b sky130_fd_pr__{device} w={w} l={l0}"]
    return cache.deck("device_ac.sp").read_text().format(device=device, w=w, models=models, temp=corner.temp, vs=vs,
                                                          excited="drain" if excited == "d" else "source",
                                                          vb=_bulk(device, corner.vdd), instances="\n".join(lines),
                                                          freq=f"{AC_FREQ:g}")


def dc_table(corner, device: str, w: float, l0: float, models: str, nodes, sigma_rel: float, step: float = DC_STEP) -> dict:
    """{V, Z, SIGMA, L0, idt, ist, qd, qs}: terminal currents into drain and source and BSIM4's drain and
    source charges, arrays [k, vd, vg, vs] at the length nodes L0 (1 + sigma_rel z_k). The surrogate takes
    the exact change of each from L0 to a node, because pfet_01v8_hvt's current is strongly curved in L
    at its drawn length (d ln I_dsat / d delta -0.35 at delta = 0 and -0.52 at 0.02,
    studies/device_table_figures.py)."""
    from ..spice import accepted
    from ..spice.ngspice import NgSpice
    nodes = [float(z) for z in nodes]
    if 0.0 not in nodes or len(set(nodes)) != len(nodes):
        raise ValueError(f"length nodes {nodes} must hold z = 0 once")
    V = grid(corner.vdd, step)
    n = len(V)
    lo, hi = float(V[0]), float(V[-1] + step / 4)
    ng = NgSpice.get()
    ng.load(dc_deck(corner, device, w, l0, models, step))
    inst = f"@m.x1.msky130_fd_pr__{device}"
    out = {q: np.zeros((len(nodes), n, n, n)) for q in ("idt", "ist", "qd", "qs")}
    for k, z in enumerate(nodes):
        length = l0 * (1 + sigma_rel * z)
        accept = accepted.allowed({device: length}, corner.name)
        for j, vs in enumerate(V):
            ng.run({"l_d": length, "vsp": float(vs)}, analysis=f"dc vd {lo} {hi} {step} vg {lo} {hi} {step}",
                   accept=accept)
            # outer sweep vg, inner vd: reshape to [vg, vd] and transpose to [vd, vg]
            for q, name, sign in (("idt", "vd#branch", -1), ("ist", "vs#branch", -1), ("qd", f"{inst}[qd]", 1), ("qs", f"{inst}[qs]", 1)):
                a = ng.vector(name)
                if a.size != n * n:
                    raise ValueError(f"{device}: {name} has {a.size} points, not {n * n}")
                out[q][k, :, :, j] = sign * a.reshape(n, n).T
    return {"V": V, "Z": np.array(nodes), "SIGMA": sigma_rel, "L0": l0, **out}


def ac_run(ng, points, source: str):
    """Set the source voltage of every instance in the loaded device_ac deck to the DC value of the
    deck's own source `source` and run the AC analysis. No reset comes between, because a reset parses
    the deck again and drops every alter."""
    from ..spice.ngspice import NgspiceError, bad_lines

    # ngspice crashes on some garbled alter lines rather than printing an error
    if not re.fullmatch(r"[a-z][a-z0-9_]*", source):
        raise NgspiceError(f"source name {source!r} is not a plain lower-case name")

    start = len(ng.lines)
    ng.command("destroy all")

    # alter reads a number by another route than the deck parser, and the two part in the last bit for
    # some grid values (1.2 and 2.4 among them). At vd = vs = 2.4 V that bit doubles pfet_01v8_hvt's C_dd,
    # so the value is copied from a source that the deck parser set.
    for k, _ in points:
        ng.command(f"alter vs{k} dc = @{source}[dc]")

    ng.command(f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}")
    bad = bad_lines(ng.lines[start:])
    if bad or ng.exited is not None:
        raise NgspiceError(f"ac at the value of {source}: " + "; ".join(bad[:5]), bad)


def ac_table(corner, device: str, w: float, l0: float, models: str, step: float = AC_STEP) -> dict:
    """{V, Cdd, Cds, Csd, Css}: arrays [vd, vg, vs] of the small-signal capacitances C_xy = dQ_x/dV_y at
    L0, -Im(I_x)/omega with the AC source on y. The AC analysis gives every part (intrinsic, overlap,
    junction), where BSIM4's DC charges lack the overlap and junction parts. One deck is loaded per
    excited terminal, and vs is stepped by alter on it."""
    from ..spice.ngspice import NgSpice
    V = grid(corner.vdd, step)
    n = len(V)
    om = 2 * np.pi * AC_FREQ
    ng = NgSpice.get()
    points = [(f"{a}_{b}", (vd, vg)) for a, vd in enumerate(V) for b, vg in enumerate(V)]
    out = {q: np.zeros((n, n, n)) for q in ("Cdd", "Cds", "Csd", "Css")}
    for excited in ("d", "s"):
        ng.load(ac_deck(corner, device, w, l0, models, V[0], excited, points))
        drain, source = ("Cdd", "Csd") if excited == "d" else ("Cds", "Css")
        for j in range(n):
            # the gate source of instance 0_j holds V[j]
            ac_run(ng, points, f"vg0_{j}")

            for a in range(n):
                for b in range(n):
                    k = f"{a}_{b}"
                    out[drain][a, b, j] = -ng.vector_complex(f"vd{k}#branch")[0].imag / om
                    out[source][a, b, j] = -ng.vector_complex(f"vs{k}#branch")[0].imag / om
    return {"V": V, **out}


def table_files(ctx, nodes) -> dict:
    """{(device, w, l): (dc npz path, ac npz path)} for every device geometry of the cell, the DC tables at
    the length nodes, cached (each folder also holds the inputs.json its name hashes)."""
    from ..spice import accepted
    models_hash = cache.file_hash(ctx.models_path)
    sources = {"dc": [__file__, pool, ngspice_mod, accepted, cache.deck("device_dc.sp")],
               "ac": [__file__, pool, ngspice_mod, cache.deck("device_ac.sp")]}
    nodes = [float(z) for z in nodes]
    out = {}
    for d in ctx.netlist.devices:
        key = (d.model, d.w, d.l)
        if key in out:
            continue
        l0 = d.l
        paths = []
        for kind in ("dc", "ac"):
            inputs = {"kind": kind, "device": d.model, "w": d.w, "l0": l0, "corner": dataclasses.asdict(ctx.corner),
                      "models": models_hash, "ngspice": cache.ngspice_version()}
            if kind == "dc":
                inputs.update(nodes=nodes, sigma=ctx.sigma_rel)
            folder = cache.folder("device_table", inputs, sources[kind])
            paths.append((folder / "table.npz", inputs, kind, l0))
        out[key] = paths
    missing = [(key, p) for key, ps in out.items() for p in ps if not p[0].exists()]
    if missing:
        models_line = models_mod.include_line(ctx.models_path)
        with pool.executor(min(len(missing), pool.workers())) as ex:
            futures = [(p, ex.submit(pool.call_task, dc_table, ctx.corner, key[0], key[1], p[3], models_line, nodes, ctx.sigma_rel)
                        if p[2] == "dc" else ex.submit(pool.call_task, ac_table, ctx.corner, key[0], key[1], p[3], models_line))
                       for key, p in missing]
            for p, f in futures:
                data = f.result()
                p[0].parent.mkdir(parents=True, exist_ok=True)
                (p[0].parent / "inputs.json").write_text(json.dumps(p[1], sort_keys=True, indent=1))
                tmp = p[0].with_suffix(".tmp.npz")
                np.savez(tmp, **data)
                tmp.replace(p[0])
    return {key: (str(ps[0][0].resolve()), str(ps[1][0].resolve())) for key, ps in out.items()}
