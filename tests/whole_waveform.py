"""The whole-waveform Newton solve that the per-step solve of lithe_sigma.surrogate.stepwise replaced,
as it stood at 48f483b, kept as the reference that tests/test_stepwise.py holds the new solve to."""
from __future__ import annotations

import weakref

import numpy as np

from lithe_sigma.surrogate.nonlinear import BLEND, ITERATIONS, SETTLE, TOLERANCE, ConvergenceError
from lithe_sigma.surrogate.trajectory import PAD, TrajectoryError

SKIP = 1e-3            # volts, a point that has moved less than this since its last read is not read again
CHUNK = 4096           # points per gather, to bound the (points, 64, quantities) buffer


def _weights(u):
    base = np.floor(u)
    t = u - base
    s = 1.0 - t
    t2 = t * t
    value = np.empty((len(u), 4))
    slope = np.empty((len(u), 4))
    value[:, 0] = s * s * s / 6
    value[:, 3] = t2 * t / 6
    value[:, 1] = 2 / 3 - t2 + value[:, 3] * 3
    value[:, 2] = 1 - value[:, 0] - value[:, 1] - value[:, 3]
    slope[:, 0] = -s * s / 2
    slope[:, 3] = t2 / 2
    slope[:, 1] = 1.5 * t2 - 2 * t
    slope[:, 2] = -slope[:, 0] - slope[:, 1] - slope[:, 3]
    return base.astype(np.intp) - 1, value, slope


class Gather:
    """Cubic B-spline coefficients [i, j, k, layer, quantity] on the padded grid of DeviceTable, summed
    as scipy's map_coordinates sums them (order 3, no prefilter). One gather of the 64 neighbours serves
    every quantity and the slopes along the first and last voltage axes. Without a layer per point,
    every layer is read."""

    def __init__(self, coefficients, v0: float, dv: float, lower: float, upper: float):
        self.coefficients = np.ascontiguousarray(coefficients)
        self.v0, self.dv, self.lower, self.upper = v0, dv, lower, upper
        _, n2, n3, self.layers, self.count = self.coefficients.shape
        self.stride = (n2 * n3, n3)
        a, b, c = np.meshgrid(range(4), range(4), range(4), indexing="ij")
        self.offsets = (a * n2 * n3 + b * n3 + c).ravel()
        self.rows = self.coefficients.reshape(-1, self.count)
        self.cells = self.coefficients.reshape(-1, self.layers * self.count)

    def __call__(self, v1, v2, v3, layer=None, slopes=False):
        for v in (v1, v2, v3):
            if np.min(v) < self.lower - 1e-6 or np.max(v) > self.upper + 1e-6:
                raise TrajectoryError(f"a terminal voltage {np.min(v):.3f}..{np.max(v):.3f} V lies outside the "
                                      f"table {self.lower}..{self.upper} V")
        n = len(v1)
        width = self.count if layer is not None else self.layers * self.count
        value = np.empty((n, width))
        first = np.empty((n, width))
        last = np.empty((n, width))
        for start in range(0, n, CHUNK):
            part = slice(start, start + CHUNK)
            (i1, w1, s1), (i2, w2, _), (i3, w3, s3) = (_weights((v[part] - self.v0) / self.dv + PAD)
                                                       for v in (v1, v2, v3))
            cell = (i1 * self.stride[0] + i2 * self.stride[1] + i3)[:, None] + self.offsets
            if layer is None:
                near = np.take(self.cells, cell, axis=0)
            else:
                near = np.take(self.rows, cell * self.layers + layer[part, None], axis=0)
            size = len(cell)
            if not slopes:
                weight = (w1[:, :, None, None] * w2[:, None, :, None] * w3[:, None, None, :]).reshape(size, 1, 64)
                value[part] = (weight @ near)[:, 0]
                continue
            weight = np.empty((size, 3, 4, 4, 4))
            across = w2[:, :, None] * w3[:, None, :]
            weight[:, 0] = w1[:, :, None, None] * across[:, None]
            weight[:, 1] = s1[:, :, None, None] * across[:, None]
            weight[:, 2] = w1[:, :, None, None] * (w2[:, :, None] * s3[:, None, :])[:, None]
            found = weight.reshape(size, 3, 64) @ near
            value[part], first[part], last[part] = found[:, 0], found[:, 1], found[:, 2]
        return (value, first / self.dv, last / self.dv) if slopes else value


_GATHERS: weakref.WeakKeyDictionary = weakref.WeakKeyDictionary()


def gathers(table, nodes):
    """(DC, AC) gathers of one DeviceTable, kept while the table lives: the full terminal currents at
    each length node with the node's change of the terminal charges, and the folded forward-mode
    capacitances at L0."""
    kept = _GATHERS.setdefault(table, {})
    key = tuple(nodes)
    if key not in kept:
        c = table.c
        dc = np.stack([np.stack([c["Id"] + c["Id", z], c["Is"] + c["Is", z], c["Qd", z], c["Qs", z]], -1)
                       for z in nodes], -2)
        ac = np.stack([c["F" + q] for q in ("Cdd", "Cds", "Csd", "Css")], -1)[:, :, :, None]
        kept[key] = (Gather(dc, table.v0, table.dv, table.v0, table.vmax),
                     Gather(ac, table.cv0, table.cdv, table.v0, table.vmax))
    return kept[key]


def capacitances(ac, polarity, vd, vg, vs):
    """[Cdd, Cds, Csd, Css] at each point. A device in reverse mode reads the forward table with drain and
    source exchanged, which puts its four entries in the reverse order."""
    forward = (vd - vs) if polarity == "n" else (vs - vd)
    width = np.abs(vd - vs)
    value = ac(np.where(forward >= 0, vs, vd), vg, width + ac.v0)
    value = np.where(forward[:, None] >= 0, value, value[:, ::-1])

    # The capacitances jump where the device changes mode. Read across the jump, the charge steps as x
    # moves and Newton's method stalls in a two-cycle, which blending both modes within BLEND avoids.
    near = np.nonzero(np.abs(forward) < BLEND)[0]
    if len(near):
        other = ac(np.where(forward[near] >= 0, vd[near], vs[near]), vg[near], width[near] + ac.v0)
        other = np.where(forward[near, None] >= 0, other[:, ::-1], other)
        share = np.clip(0.5 + forward[near] / (2 * BLEND), 0.0, 1.0)
        share = share * share * (3 - 2 * share)
        mine = np.where(forward[near] >= 0, share, 1 - share)[:, None]
        value[near] = mine * value[near] + (1 - mine) * other
    return value


def _evaluate(volt, devices, idx, load_node, load_cap, nodes, x, chosen, count, nominal_caps, nominal=False):
    """Currents, charge changes and their slopes at the chosen flat (time, node) points, `count` nodes a
    time point, x[point, net] the shifts there. The capacitances at the nominal voltages are kept in
    nominal_caps on the first, nominal call."""
    n, size = len(idx), len(chosen)
    times, layer = chosen // count, chosen % count
    current = np.zeros((size, n))
    charge = np.zeros((size, n))
    stored = np.zeros((size, n))
    conductance = np.zeros((size, n, n))
    capacitance = np.zeros((size, n, n))
    o = idx[load_node]
    stored[:, o] = load_cap * x[:, o]
    capacitance[:, o, o] = load_cap
    for j, (table, (d, g, s, _b)) in enumerate(devices):
        dc, ac = gathers(table, nodes)
        shift = [x[:, idx[p]] if p in idx else np.zeros(size) for p in (d, s)]
        if nominal:
            # one read per time point serves every node
            vd, vg, vs = (volt[p] for p in (d, g, s))
            value, by_drain, by_source = (a.reshape(size, -1) for a in dc(vd, vg, vs, slopes=True))
            nominal_caps[j] = capacitances(ac, table.pol, vd, vg, vs)
            cap = end = np.repeat(nominal_caps[j], count, axis=0)
        else:
            vd, vg, vs = (volt[p][times] for p in (d, g, s))
            value, by_drain, by_source = dc(vd + shift[0], vg, vs + shift[1], layer, slopes=True)
            both = capacitances(ac, table.pol, np.concatenate([vd + shift[0] / 2, vd + shift[0]]),
                                np.concatenate([vg, vg]), np.concatenate([vs + shift[1] / 2, vs + shift[1]]))
            middle, end = both[:size], both[size:]
            cap = (nominal_caps[j][times] + 4 * middle + end) / 6
        for k, net in enumerate((d, s)):
            if net not in idx:
                continue
            i = idx[net]
            current[:, i] += value[:, k]
            stored[:, i] += cap[:, 2 * k] * shift[0] + cap[:, 2 * k + 1] * shift[1]
            charge[:, i] += value[:, 2 + k]
            for p, slope, c in ((d, by_drain, end[:, 2 * k]), (s, by_source, end[:, 2 * k + 1])):
                if p in idx:
                    conductance[:, i, idx[p]] += slope[:, k]
                    capacitance[:, i, idx[p]] += c + slope[:, 2 + k]
    return current, charge + stored, stored, conductance, capacitance


def whole_waveform_response(t, volt, devices, unknown, load_node, load_cap, nodes):
    """x[t, net, m] = V(z_m) - V(0), the shift of the unknown nets when every device is at
    L0 (1 + sigma z_m), the driven nets held at their nominal waveforms. The charge equations
    d q(V + x, z)/dt + f(V + x, z) = d q(V, 0)/dt + f(V, 0) are solved on the nominal time points by the
    linear response's variable-step BDF2, with Newton's method on the whole waveform at once, started
    from x = 0 (so that its first step is the linear response). The currents are read in full from the
    DC tables at each node. The charge change is the AC capacitance at L0 integrated along the move by
    Simpson's rule, (C(V) + 4 C(V + x/2) + C(V + x)) x / 6, plus dQ_z(V + x) from the DC tables; the AC
    capacitances carry the overlap and junction charge that the DC charges lack. Raises ConvergenceError
    where the iteration does not settle within ITERATIONS or reads a value that is not finite."""
    n, nt, m = len(unknown), len(t), len(nodes)
    idx = {u: i for i, u in enumerate(unknown)}

    # nominal currents, fixed
    nominal = np.zeros((nt, n))
    for table, (d, g, s, _b) in devices:
        for term, net in (("d", d), ("s", s)):
            if net in idx:
                nominal[:, idx[net]] += table.ev("I" + term, volt[d], volt[g], volt[s])
    nominal = np.repeat(nominal, m, axis=0)

    # bdf2 coefficients per step
    h = np.diff(t)
    ratio = np.ones(nt - 1)
    ratio[1:] = h[1:] / h[:-1]
    a0, a1, a2 = (1 + 2 * ratio) / (1 + ratio), -(1 + ratio), ratio * ratio / (1 + ratio)
    a0[0], a1[0], a2[0] = 1.0, -1.0, 0.0

    x = np.zeros((nt * m, n))
    read = np.zeros((nt * m, n))
    current, charge = np.zeros((nt * m, n)), np.zeros((nt * m, n))
    stored = np.zeros((m, n))
    conductance, capacitance = np.zeros((nt * m, n, n)), np.zeros((nt * m, n, n))
    chosen = np.arange(nt * m)
    nominal_caps = {}
    inverse, back, further = (np.zeros((nt, m, n, n)) for _ in range(3))
    for iteration in range(ITERATIONS):
        found = _evaluate(volt, devices, idx, load_node, load_cap, nodes, x[chosen], chosen, m, nominal_caps,
                          iteration == 0)
        if not all(np.all(np.isfinite(a)) for a in found):
            raise ConvergenceError(f"a device table reads as not finite on the waveforms at iteration {iteration + 1}")
        read[chosen] = x[chosen]
        current[chosen] = found[0] - nominal[chosen]
        charge[chosen] = found[1]
        conductance[chosen], capacitance[chosen] = found[3], found[4]
        settled = chosen < m
        stored[chosen[settled]] = found[2][settled]

        # residual of every step
        f, q = current.reshape(nt, m, n), charge.reshape(nt, m, n)
        residual = np.empty((nt, m, n))
        residual[0] = stored / SETTLE + f[0]
        residual[1:] = a0[:, None, None] * q[1:] + a1[:, None, None] * q[:-1] + h[:, None, None] * f[1:]
        residual[2:] += a2[1:, None, None] * q[:-2]

        # newton step, matrices renewed where read
        g, c = conductance.reshape(nt, m, n, n), capacitance.reshape(nt, m, n, n)
        rows = np.unique(chosen // m)
        rows = np.unique(np.concatenate([rows, rows + 1, rows + 2]))
        rows = rows[rows < nt]
        later = rows[rows > 0]
        diagonal = a0[later - 1, None, None, None] * c[later] + h[later - 1, None, None, None] * g[later]
        try:
            if rows[0] == 0:
                inverse[0] = np.linalg.inv(c[0] / SETTLE + g[0])
            inverse[later] = np.linalg.inv(diagonal)
        except np.linalg.LinAlgError:
            raise ConvergenceError(f"a step matrix is singular at iteration {iteration + 1}") from None
        back[later] = a1[later - 1, None, None, None] * (inverse[later] @ c[later - 1])
        deep = later[later > 1]
        further[deep] = a2[deep - 1, None, None, None] * (inverse[deep] @ c[deep - 2])
        free = -(inverse @ residual[..., None])[..., 0]
        step = free.copy()
        step[1] -= (back[1] @ step[0, :, :, None])[..., 0]
        for k in range(2, nt):
            step[k] -= (back[k] @ step[k - 1, :, :, None] + further[k] @ step[k - 2, :, :, None])[..., 0]
        step = step.reshape(nt * m, n)
        x += step
        largest = float(np.max(np.abs(step)))
        if not np.isfinite(largest):
            raise ConvergenceError(f"the Newton step is not finite at iteration {iteration + 1}")
        if largest < TOLERANCE:
            return np.transpose(x.reshape(nt, m, n), (0, 2, 1))

        # A point that has moved less than SKIP since it was last read keeps that reading, carried to the
        # new x by its own slopes, because reading the tables is most of the cost. The carried values are
        # off by about the square of the move over the currents' curvature scale (about 15 uV at 1 mV).
        # The settled start is always read afresh.
        still = np.max(np.abs(x - read), axis=1) < SKIP
        still[:m] = False
        current[still] += np.einsum("pij,pj->pi", conductance[still], step[still])
        charge[still] += np.einsum("pij,pj->pi", capacitance[still], step[still])
        chosen = np.nonzero(~still)[0]
    raise ConvergenceError(f"the Newton step is still {largest * 1e3:.3g} mV after {ITERATIONS} iterations")
