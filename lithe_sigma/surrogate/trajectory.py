from __future__ import annotations

import numpy as np
from scipy.ndimage import map_coordinates, spline_filter


PAD = 4          # table points added on each side by odd reflection (exact for a linear trend), so that
                 # the cubic spline's own boundary condition lies outside the table's range


class TrajectoryError(ValueError):
    """The surrogate cannot be evaluated at a point: a waveform outside the device tables, or an output
    that does not cross a threshold. The point gets no slope; its tables are left out and listed."""


def _spline(a):
    return spline_filter(np.pad(a, PAD, mode="reflect", reflect_type="odd"), order=3)


class DeviceTable:
    """Terminal currents and charges of one device type and width on a (vd, vg, vs) grid, bulk at its
    rail, at L0 and their exact changes to each length node; plus the AC capacitance table at L0
    (device/tables.py)."""

    def __init__(self, dc_path, ac_path, polarity: str):
        t = np.load(dc_path)
        V = t["V"]
        self.v0, self.dv = float(V[0]), float(V[1] - V[0])
        self.vmax = float(V[-1])
        vd, vs = V[:, None, None], V[None, None, :]
        fwd = (vd >= vs) if polarity == "n" else (vs >= vd)
        sign = 1.0 if polarity == "n" else -1.0
        # BSIM4 reports the drain and source charges in its own frame, swapped when the device conducts
        # in reverse, and a pfet's in n-type sign; both are undone here.
        self.nodes = [float(z) for z in t["Z"]]
        self.sigma = float(t["SIGMA"])
        if 0.0 not in self.nodes:
            raise ValueError(f"{dc_path}: the length nodes {self.nodes} lack z = 0")
        raw = {}
        for k in range(len(self.nodes)):
            raw["Id", k], raw["Is", k] = t["idt"][k], t["ist"][k]
            raw["Qd", k] = sign * np.where(fwd, t["qd"][k], t["qs"][k])
            raw["Qs", k] = sign * np.where(fwd, t["qs"][k], t["qd"][k])
        zero = self.nodes.index(0.0)
        self.c = {}
        for q in ("Id", "Is", "Qd", "Qs"):
            self.c[q] = _spline(raw[q, zero])
            for k, z in enumerate(self.nodes):
                if k != zero:
                    self.c[q, z] = _spline(raw[q, k] - raw[q, zero])
        a = np.load(ac_path)
        self.cv0, self.cdv = float(a["V"][0]), float(a["V"][1] - a["V"][0])
        self.pol = polarity
        # The capacitance matrix jumps where the device changes mode (vds = 0). For nfet_01v8 at
        # vg = 1.8 V, vs = 0, C_dd is 0.652 fF at vds = +1 mV and 0.408 fF at -1 mV, and pfet_01v8_hvt's
        # C_dd and C_ss differ by up to 0.58 fF at vds = 0 (studies/device_table_figures.py). A spline
        # across the jump is wrong on both sides for a grid step (0.1 V), which is where the stack nets
        # and the output of nand3_1 sit while a slow input starts to switch. The AC table is therefore
        # folded into the forward mode, F[vs, vg, w = |vds|] from the grid's own points with vds >= 0,
        # and a device in reverse mode reads it with drain and source exchanged. The devices are
        # symmetric (C_dd(vd, vg, vs) = C_ss(vs, vg, vd) to within 1e-12 fF on a 0.3 V grid, same study).
        nv = len(a["V"])
        j = np.arange(nv)[:, None]
        m = np.arange(nv)[None, :]
        di = j + m if polarity == "n" else j - m                  # drain index of (vs index, w index)
        ok = (di >= 0) & (di < nv)
        dic = np.clip(di, 0, nv - 1)
        for q in ("Cdd", "Cds", "Csd", "Css"):
            F = np.transpose(a[q], (2, 1, 0))[j, :, dic]         # [vs, w, vg] -> want [vs, vg, w]
            F = np.transpose(F, (0, 2, 1)).copy()
            for jj in range(nv):                                  # outside the grid: hold the last w
                last = np.where(ok[jj])[0].max()
                F[jj, :, last + 1:] = F[jj, :, last:last + 1]
            self.c["F" + q] = _spline(F)

    def _at(self, q, vd, vg, vs, v0, dv):
        for v in (vd, vg, vs):
            if np.min(v) < self.v0 - 1e-6 or np.max(v) > self.vmax + 1e-6:
                raise TrajectoryError(f"a terminal voltage {np.min(v):.3f}..{np.max(v):.3f} V lies outside the table "
                                 f"{self.v0}..{self.vmax} V")
        return map_coordinates(self.c[q], np.array([(vd - v0) / dv + PAD, (vg - v0) / dv + PAD, (vs - v0) / dv + PAD]),
                               order=3, mode="nearest", prefilter=False)

    def ev(self, q, vd, vg, vs):
        if isinstance(q, str) and q.startswith("C"):
            vd, vg, vs = (np.broadcast_to(np.asarray(v, float), np.broadcast(vd, vg, vs).shape) for v in (vd, vg, vs))
            fwd = (vd >= vs) if self.pol == "n" else (vs >= vd)
            w = np.abs(vd - vs)
            swap = {"Cdd": "Css", "Css": "Cdd", "Cds": "Csd", "Csd": "Cds"}
            f = self._at("F" + q, vs, vg, w + self.cv0, self.cv0, self.cdv)
            r = self._at("F" + swap[q], vd, vg, w + self.cv0, self.cv0, self.cdv)
            return np.where(fwd, f, r)
        return self._at(q, vd, vg, vs, self.v0, self.dv)

    def dv_ds(self, q, vd, vg, vs, e=2e-3):
        return ((self.ev(q, vd + e, vg, vs) - self.ev(q, vd - e, vg, vs)) / (2 * e),
                (self.ev(q, vd, vg, vs + e) - self.ev(q, vd, vg, vs - e)) / (2 * e))


def trajectory_response(t, volt, devices, unknown, load_node, load_cap, nodes):
    """x[t, net, m] = V(z_m) - V(0) along the nominal trajectory, every device at L0 (1 + sigma z_m).
    The charge equations d q(V, z)/dt + f(V, z) = 0 of the unknown nets, linear in x about the nominal
    waveforms but with the exact changes of the device charges and currents at each node, give
    d/dt [C x + dq] + G x + df = 0, with C = dq/dV (AC tables and the load), G = df/dV, and dq, df the
    differences of the DC tables between the node and L0 at the nominal bias. Solved by variable-step
    BDF2 from a backward-Euler start. volt: {net: waveform}; devices: [(DeviceTable, (d, g, s, b))];
    unknown: nets solved for; nodes: z values, none of them 0."""
    n, nt, m = len(unknown), len(t), len(nodes)
    idx = {u: i for i, u in enumerate(unknown)}
    C = np.zeros((nt, n, n))
    G = np.zeros((nt, n, n))
    dq = np.zeros((nt, n, m))
    df = np.zeros((nt, n, m))
    C[:, idx[load_node], idx[load_node]] += load_cap
    for tb, (d, g, s, _b) in devices:
        vd, vg, vs = volt[d], volt[g], volt[s]
        for term, node in (("d", d), ("s", s)):
            if node not in idx:
                continue
            i = idx[node]
            gd, gs = tb.dv_ds("I" + term, vd, vg, vs)
            cd, cs = tb.ev("C" + term + "d", vd, vg, vs), tb.ev("C" + term + "s", vd, vg, vs)
            for other, gi, ci in ((d, gd, cd), (s, gs, cs)):
                if other in idx:
                    G[:, i, idx[other]] += gi
                    C[:, i, idx[other]] += ci
            for k, z in enumerate(nodes):
                df[:, i, k] += tb.ev(("I" + term, z), vd, vg, vs)
                dq[:, i, k] += tb.ev(("Q" + term, z), vd, vg, vs)
    x = np.zeros((nt, n, m))
    x[0] = np.linalg.solve(G[0] + C[0] / 1e-6, -df[0])     # the settled start: one long backward-Euler step
    # variable-step BDF2 coefficients and the step matrices, for every step at once
    h = np.diff(t)
    rr = np.ones(nt - 1)
    rr[1:] = h[1:] / h[:-1]
    a0, a1, a2 = (1 + 2 * rr) / (1 + rr), -(1 + rr), rr * rr / (1 + rr)
    a0[0], a1[0], a2[0] = 1.0, -1.0, 0.0                      # the first step is backward Euler
    Ainv = np.linalg.inv(a0[:, None, None] * C[1:] + h[:, None, None] * G[1:])
    rhs0 = -a0[:, None, None] * dq[1:] - h[:, None, None] * df[1:]
    y = C[0] @ x[0] + dq[0]
    yprev = y
    for k in range(nt - 1):
        r = rhs0[k] - a1[k] * y - a2[k] * yprev
        x[k + 1] = Ainv[k] @ r
        yprev, y = y, C[k + 1] @ x[k + 1] + dq[k + 1]
    return x


_TABLES: dict = {}


def load_tables(files: dict, netlist) -> dict:
    """{(model, w, l): DeviceTable} from {(model, w, l): (dc path, ac path)}, kept per process."""
    out = {}
    for key, (dc, ac) in files.items():
        if (dc, ac) not in _TABLES:
            pol = "p" if key[0].startswith("pfet") else "n"
            _TABLES[(dc, ac)] = DeviceTable(dc, ac, pol)
        out[tuple(key)] = _TABLES[(dc, ac)]
    return out


def point_nodes(waves, bench, load, files, nodes) -> dict:
    """Delay and transition at each length node from one point's own nominal transient: the cell's
    charge equations solved for the shift of its nets from the nominal waveforms, with the device
    currents and charges at each node read from device tables (DC at every node, small-signal
    capacitances at L0), Newton's method at each time point from the last one's solution, each crossing
    taken on V_nom + x, and no fitted constant.

    {arc key: {"delay": [T(z)], "transition": [T(z)]} or {"error": why}} over `nodes`; waves: {"time":
    .., net: ..}, the saved waveforms of that point. An arc the method cannot take gets no T, and its
    tables are left out and listed."""
    from .nonlinear import arc_nodes as shifted_arc_nodes
    from .nonlinear import solve_tables
    tables = solve_tables(files, [z for z in nodes if z != 0.0])
    out = {}
    for i, arc in enumerate(bench.arcs):
        try:
            out[arc.key] = shifted_arc_nodes(waves["time"], lambda n: waves[n], bench.netlist, arc, f"d{i}", tables,
                                             load, bench.corner.vdd, bench.th, nodes)
        except TrajectoryError as e:
            out[arc.key] = {"error": str(e)}
    return out


def saved_point_nodes(item, bench, files, nodes):
    """point_nodes of one point from its saved waveforms, item = (waveform file, load). A worker calls it
    by this module, so that it imports no more than the surrogate needs."""
    path, load = item
    data = np.load(path)
    return point_nodes({k: data[k] for k in data.files}, bench, load, files, nodes)
