from __future__ import annotations

import functools
import hashlib
import json
import os
import weakref
from pathlib import Path

import numpy as np

from ..cell.bench import first_crossing
from . import stepwise
from .trajectory import PAD, DeviceTable, TrajectoryError

TOLERANCE = 1e-6       # volts, the largest Newton step of a settled time point
ITERATIONS = 20        # Newton steps a time point may take
DIFFERENCED = 6        # iterations after which the Jacobian is taken by differences
PROBE = 1e-6           # volts, the difference step of that Jacobian
SETTLE = 1e-6          # the settled start is one backward-Euler step this long, as in the linear response
BLEND = 5e-3           # volts of drain-source voltage over which the two modes' capacitances are blended


class ConvergenceError(TrajectoryError):
    """The Newton iteration at a time point did not settle within its step limit."""


_COMPILED: weakref.WeakKeyDictionary = weakref.WeakKeyDictionary()


def read(table, nodes, vd, vg, vs, layer):
    """(values, slopes by drain, slopes by source), each [point, quantity], of the DC layers the solve
    reads at `nodes`: currents Id, Is and charge changes Qd, Qs; layer len(nodes) is L0."""
    dc, _ac, row, grid = _compiled(table, nodes)
    vd, vg, vs = (np.ascontiguousarray(np.broadcast_to(np.asarray(v, float), np.shape(vd))) for v in (vd, vg, vs))
    out = np.empty((len(vd), 12))
    if not stepwise.read_points(dc, row, grid, np.asarray(layer, np.int64), vd, vg, vs, out):
        raise TrajectoryError(f"a terminal voltage lies outside the table {grid[5]}..{grid[6]} V")
    return out[:, :4], out[:, 4:8], out[:, 8:]


def capacitances(table, vd, vg, vs, nodes=()):
    """[Cdd, Cds, Csd, Css] at each point as the solve reads them. The capacitances jump where the device
    changes mode, and read across the jump the charge steps as x moves and Newton's method stalls in a
    two-cycle, so both modes are blended within BLEND of vds = 0."""
    _dc, ac, row, grid = _compiled(table, nodes)
    vd, vg, vs = (np.ascontiguousarray(np.broadcast_to(np.asarray(v, float), np.shape(vd))) for v in (vd, vg, vs))
    out = np.empty((len(vd), 4))
    if not stepwise.capacitance_points(ac, row, grid, vd, vg, vs, BLEND, out):
        raise TrajectoryError(f"a terminal voltage lies outside the table {grid[0]}..{grid[1]} V")
    return out


def compiled_arrays(table, nodes) -> dict:
    """The arrays of one DeviceTable that the compiled solve reads: DC coefficients [layer, i, j, k,
    quantity] with a layer per node and a last one at L0 (full currents, no charge change), AC coefficients
    [i, j, k, quantity], both flattened, and their grid."""
    c = table.c
    zero = np.zeros_like(c["Id"])
    layers = [np.stack([c["Id"] + c["Id", z], c["Is"] + c["Is", z], c["Qd", z], c["Qs", z]], -1) for z in nodes]
    layers.append(np.stack([c["Id"], c["Is"], zero, zero], -1))
    ac = np.stack([c["F" + q] for q in ("Cdd", "Cds", "Csd", "Css")], -1)
    grid = np.array([table.v0, table.vmax, table.cv0, table.cdv, ac.shape[0], table.v0, table.vmax, table.v0, table.dv,
                     c["Id"].shape[0], 1.0 if table.pol == "p" else 0.0])
    return {"dc": np.stack(layers).ravel(), "ac": ac.ravel(), "grid": grid, "nodes": np.array(nodes, float)}


class SolveTable:
    """One device table as the compiled solve reads it: row `row` of its set's stacked arrays, which
    `solve_tables` maps from disk so that every worker shares one copy."""

    def __init__(self, dc, ac, row: int, grid, nodes):
        self.dc, self.ac, self.row, self.grid = dc, ac, row, grid
        self.nodes = [float(z) for z in nodes]
        self.pol = "p" if grid[10] else "n"


def solve_tables(files: dict, nodes) -> dict:
    """{(model, w, l): SolveTable} from {(model, w, l): (dc path, ac path)}, every table a row of one set of
    arrays. The set is written beside the first DC table on first use, keyed by their paths, the nodes and
    the code that makes it, each file whole before it is renamed into place."""
    code = _code()
    keys = sorted(tuple(k) for k in files)
    paths = [[str(p) for p in files[k]] for k in keys]
    digest = hashlib.sha256(json.dumps([paths, [float(z) for z in nodes], code]).encode()).hexdigest()
    if digest in _SOLVE_TABLES:
        return _SOLVE_TABLES[digest]
    where = Path(paths[0][0]).parent / f"solve-{digest[:20]}"
    if not (where / "grid.npy").exists():
        where.mkdir(parents=True, exist_ok=True)
        arrays = [compiled_arrays(DeviceTable(dc, ac, "p" if key[0].startswith("pfet") else "n"), nodes)
                  for key, (dc, ac) in zip(keys, paths)]
        stacked = {name: np.stack([a[name] for a in arrays]) for name in ("dc", "ac", "grid")}
        stacked["nodes"] = np.array(nodes, float)
        for name in ("dc", "ac", "nodes", "grid"):
            part = where / f".{name}.{os.getpid()}.npy"
            np.save(part, stacked[name])
            os.replace(part, where / f"{name}.npy")
    arrays = {name: np.load(where / f"{name}.npy", mmap_mode="r" if name in ("dc", "ac") else None)
              for name in ("dc", "ac", "nodes", "grid")}
    if [float(z) for z in arrays["nodes"]] != [float(z) for z in nodes]:
        raise ValueError(f"{where}: the solve tables hold the nodes {list(arrays['nodes'])}, not {list(nodes)}")

    # the compiled reads check no bound, so every array must be as long as its grid says
    grid = arrays["grid"]
    if grid.shape != (len(keys), 11) or not np.all(np.isfinite(grid)):
        raise ValueError(f"{where}: the solve tables' grid is garbled")
    if len(set(grid[:, 9])) != 1 or len(set(grid[:, 4])) != 1:
        raise ValueError(f"{where}: the device tables of one set must share their grid sizes")
    want = {"dc": (len(keys), (len(nodes) + 1) * int(grid[0, 9]) ** 3 * 4), "ac": (len(keys), int(grid[0, 4]) ** 3 * 4)}
    for name, shape in want.items():
        if arrays[name].shape != shape:
            raise ValueError(f"{where}: {name}.npy holds {arrays[name].shape} values, not the grid's {shape}")
    out = {key: SolveTable(arrays["dc"], arrays["ac"], row, grid[row], nodes) for row, key in enumerate(keys)}
    _SOLVE_TABLES[digest] = out
    return out


_SOLVE_TABLES: dict = {}


@functools.cache
def _code() -> str:
    """The hash of the code that makes the solve tables, read once a process."""
    from . import trajectory
    return hashlib.sha256(Path(trajectory.__file__).read_bytes() + Path(__file__).read_bytes()).hexdigest()


def _compiled(table, nodes):
    """(DC array, AC array, row, grid) of a SolveTable or a DeviceTable for the solve at `nodes`; a
    DeviceTable's are made here, one row each, and kept while it lives."""
    if isinstance(table, SolveTable):
        if table.nodes != [float(z) for z in nodes]:
            raise ValueError(f"the solve tables hold the nodes {table.nodes}, not {list(nodes)}")
        return table.dc, table.ac, table.row, table.grid
    kept = _COMPILED.setdefault(table, {})
    key = ("compiled", tuple(nodes))
    if key not in kept:
        arrays = compiled_arrays(table, nodes)
        kept[key] = (arrays["dc"][None, :], arrays["ac"][None, :], 0, arrays["grid"])
    return kept[key]


def _stacked(parts):
    """(DC, AC, rows) over the devices' (DC, AC, row, grid): their own arrays where they share one set,
    else every distinct set's rows stacked, short ones padded."""
    bases = []
    for dc, ac, _row, _grid in parts:
        if not any(dc is b[0] for b in bases):
            bases.append((dc, ac))
    if len(bases) == 1:
        return bases[0][0], bases[0][1], np.array([p[2] for p in parts], dtype=np.int64)
    offsets, start = [], 0
    for dc, _ac in bases:
        offsets.append(start)
        start += dc.shape[0]
    width_dc, width_ac = max(b[0].shape[1] for b in bases), max(b[1].shape[1] for b in bases)
    dc_all, ac_all = np.zeros((start, width_dc)), np.zeros((start, width_ac))
    for (dc, ac), offset in zip(bases, offsets):
        dc_all[offset:offset + dc.shape[0], :dc.shape[1]] = dc
        ac_all[offset:offset + ac.shape[0], :ac.shape[1]] = ac
    rows = [offsets[next(i for i, b in enumerate(bases) if b[0] is p[0])] + p[2] for p in parts]
    return dc_all, ac_all, np.array(rows, dtype=np.int64)


def _bdf2(t):
    step = np.diff(t)
    ratio = np.ones(len(t) - 1)
    ratio[1:] = step[1:] / step[:-1]
    a0, a1, a2 = (1 + 2 * ratio) / (1 + ratio), -(1 + ratio), ratio * ratio / (1 + ratio)
    a0[0], a1[0], a2[0] = 1.0, -1.0, 0.0
    return step, a0, a1, a2


class Solver:
    """The shifted charge equations of one arc, solved node by node and time point by time point, so that
    a caller can stop once the crossings it needs are past and go on where they are not."""

    def __init__(self, t, volt, devices, unknown, load_node, load_cap, nodes):
        self.t = np.asarray(t, float)
        n, nt, m = len(unknown), len(t), len(nodes)
        idx = {u: i for i, u in enumerate(unknown)}
        names = sorted({p for _table, (d, g, s, _b) in devices for p in (d, g, s)} | set(unknown))
        row = {p: i for i, p in enumerate(names)}
        self.volt = np.ascontiguousarray(np.array([np.broadcast_to(np.asarray(volt[p], float), (nt,)) for p in names]))
        self.terminals = np.array([[row[d], row[g], row[s]] for _table, (d, g, s, _b) in devices], dtype=np.int64)
        self.unknown = np.array([[idx.get(d, -1), idx.get(s, -1)] for _table, (d, g, s, _b) in devices], dtype=np.int64)
        parts = [_compiled(table, nodes) for table, _nets in devices]
        self.dc, self.ac, self.rows = _stacked(parts)
        self.grids = np.array([p[3] for p in parts])

        # nominal currents and capacitances
        self.nominal = np.zeros((nt, n))
        self.caps = np.empty((len(devices), nt, 4))
        fault = np.zeros(8)
        if not stepwise.nominal_state(self.dc, self.ac, self.rows, self.grids, self.terminals, self.unknown, self.volt, len(nodes),
                                      BLEND, self.nominal, self.caps, fault):
            self._raise(fault, 0)
        self.load_index, self.load_cap = idx[load_node], float(load_cap)
        self.step, self.a0, self.a1, self.a2 = _bdf2(self.t)
        self.x = np.full((m, nt, n), np.nan)
        self.q = np.full((m, nt, n), np.nan)
        self.done = np.zeros(m, dtype=np.int64)

    def _raise(self, fault, layer):
        code, time = int(fault[0]), int(fault[4])
        if code == stepwise.OUTSIDE:
            raise TrajectoryError(f"a terminal voltage {fault[1]:.3f} V lies outside the table {fault[2]}..{fault[3]} V "
                                  f"(time point {time})")
        if code == stepwise.STALLED:
            raise ConvergenceError(f"the Newton step is still {fault[1] * 1e3:.3g} mV after {ITERATIONS} iterations at "
                                   f"{self.t[time] * 1e12:.2f} ps, node {layer + 1}")
        if code == stepwise.NOT_FINITE:
            raise ConvergenceError(f"the Newton step is not finite at iteration {int(fault[1])}, {self.t[time] * 1e12:.2f} ps")
        raise ConvergenceError(f"a step matrix is singular at iteration {int(fault[1])}, {self.t[time] * 1e12:.2f} ps")

    def run(self, layer: int, stop: int):
        """Solve node `layer` up to time point `stop` (not included)."""
        start = int(self.done[layer])
        if stop <= start:
            return
        fault = np.zeros(8)
        code = stepwise.solve(self.dc, self.ac, self.rows, self.grids, self.terminals, self.unknown, self.volt,
                              self.nominal, self.caps, self.load_index, self.load_cap, self.step, self.a0, self.a1,
                              self.a2, SETTLE, BLEND, TOLERANCE, ITERATIONS, DIFFERENCED, PROBE, layer, start, stop,
                              self.x[layer],
                              self.q[layer], fault)
        if code != stepwise.DONE:
            self._raise(fault, layer)
        self.done[layer] = stop


def shifted_response(t, volt, devices, unknown, load_node, load_cap, nodes):
    """x[t, net, m] = V(z_m) - V(0), the shift of the unknown nets when every device is at
    L0 (1 + sigma z_m), the driven nets held at their nominal waveforms. The charge equations
    d q(V + x, z)/dt + f(V + x, z) = d q(V, 0)/dt + f(V, 0) are solved on the nominal time points by
    variable-step BDF2 from a settled start, each time point by Newton's method from the last one's
    solution. The currents are read in full from the DC tables at each node. The charge change is the
    AC capacitance at L0 integrated along the move by Simpson's rule, (C(V) + 4 C(V + x/2) + C(V + x)) x / 6,
    plus dQ_z(V + x) from the DC tables; the AC capacitances carry the overlap and junction charge that
    the DC charges lack. Raises ConvergenceError where a time point does not settle within ITERATIONS or
    reads a value that is not finite."""
    solver = Solver(t, volt, devices, unknown, load_node, load_cap, nodes)
    for layer in range(len(nodes)):
        solver.run(layer, len(t))
    return np.transpose(solver.x, (1, 2, 0))


# The solve is causal, so a node needs the time points only up to its last crossing. It runs WINDOW times
# the nominal output's last crossing first and doubles the stretch past that while a crossing is missing.
WINDOW = 1.25


def _crossings(solver, layer, wave, edge, levels):
    """The first crossing of each level by the output at one node, solving no further than needed."""
    t = solver.t
    if layer is None:
        return [first_crossing(t, wave, level, edge) for level in levels]
    nominal = [first_crossing(t, wave, level, edge) for level in levels]
    if any(c is None for c in nominal):
        stop = len(t)
    else:
        stop = min(len(t), int(np.searchsorted(t, WINDOW * max(nominal))) + 2)
    while True:
        solver.run(layer, stop)
        shifted = wave[:stop] + solver.x[layer, :stop, 0]
        found = [first_crossing(t[:stop], shifted, level, edge) for level in levels]
        if all(c is not None for c in found) or stop == len(t):
            return found
        stop = min(len(t), 2 * stop)


def _net(name, netlist, dut):
    if name.upper() in ("VPWR", "VPB"):
        return "vpwr"
    if name.upper() in ("VGND", "VNB", "VSS"):
        return "0"
    return f"{dut}_{name.lower()}" if name in netlist.ports else f"x{dut}.{name.lower()}"


def arc_nodes(time, node_voltage, netlist, arc, dut, tables, load, vdd, th, nodes) -> dict:
    """{"delay": [T(z)], "transition": [T(z)]} of one arc at one point, z over `nodes` (0 among them),
    each crossing taken on V_nom + x with x the shifted response, the input ramp's crossing fixed.
    Arguments as trajectory.arc_nodes."""
    t = np.asarray(time)
    volt = {"vpwr": np.full_like(t, vdd), "0": np.zeros_like(t)}
    devices = []
    for d in netlist.devices:
        nets = tuple(_net(n, netlist, dut) for n in d.nets)
        for n in nets:
            if n not in volt:
                volt[n] = np.asarray(node_voltage(n))
        devices.append((tables[(d.model, d.w, d.l)], nets))
    out = _net(arc.output, netlist, dut)
    inner = [_net(n, netlist, dut) for n in sorted({n for d in netlist.devices for n in d.nets} - set(netlist.ports))]
    moved = [z for z in nodes if z != 0.0]
    v, edge = volt[out], arc.out_edge
    vin = vdd * (th.input_rise if arc.in_edge == "rise" else th.input_fall) / 100
    mid = vdd * (th.output_rise if edge == "rise" else th.output_fall) / 100
    first, last = th.slew_levels(edge, vdd)
    t_in = first_crossing(t, volt[_net(arc.related, netlist, dut)], vin, arc.in_edge)
    if t_in is None:
        raise TrajectoryError(f"{arc.key}: the input never crosses {vin:.3f} V")
    solver = Solver(t, volt, devices, [out] + inner, out, load, moved)
    delays, transitions = [], []
    for z in nodes:
        times = _crossings(solver, moved.index(z) if z != 0.0 else None, v, edge, (mid, first, last))
        if any(c is None for c in times):
            raise TrajectoryError(f"{arc.key}: the output at z = {z:+g} never crosses a threshold ({edge})")
        delays.append(times[0] - t_in)
        transitions.append((times[2] - times[1]) / th.slew_derate)
    return {"delay": delays, "transition": transitions}
