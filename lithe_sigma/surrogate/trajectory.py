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
    rail, and their length derivatives; plus the AC capacitance table at L0 (device/tables.py)."""

    def __init__(self, dc_path, ac_path, polarity: str):
        t = np.load(dc_path)
        self.h = float(t["H"])
        V = t["V"]
        self.v0, self.dv = float(V[0]), float(V[1] - V[0])
        self.vmax = float(V[-1])
        vd, vs = V[:, None, None], V[None, None, :]
        fwd = (vd >= vs) if polarity == "n" else (vs >= vd)
        sign = 1.0 if polarity == "n" else -1.0
        # BSIM4 reports the drain and source charges in its own frame, swapped when the device conducts
        # in reverse, and a pfet's in n-type sign; both are undone here.
        raw = {}
        for k in range(3):
            raw["Id", k], raw["Is", k] = t["idt"][k], t["ist"][k]
            raw["Qd", k] = sign * np.where(fwd, t["qd"][k], t["qs"][k])
            raw["Qs", k] = sign * np.where(fwd, t["qs"][k], t["qd"][k])
        self.c = {}
        for q in ("Id", "Is", "Qd", "Qs"):
            self.c[q] = _spline(raw[q, 0])
            self.c[q + "_dl"] = _spline((-3 * raw[q, 0] + 4 * raw[q, 1] - raw[q, 2]) / (2 * self.h))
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
        if q.startswith("C"):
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


def trajectory_sensitivity(t, volt, devices, unknown, load_node, load_cap):
    """x[t, net] = dV/d(delta) along the nominal trajectory, every device lengthened together,
    L = L0 (1 + delta). Linearising the charge equations d q(V, delta)/dt + f(V, delta) = 0 of the
    unknown nets gives d/dt [C x + q_d] + G x + f_d = 0 with C = dq/dV (AC tables and the load),
    G = df/dV, and q_d, f_d the length derivatives at fixed bias (DC tables). Solved by variable-step
    BDF2 from a backward-Euler start. volt: {net: waveform}; devices: [(DeviceTable, (d, g, s, b))];
    unknown: nets solved for."""
    n, nt = len(unknown), len(t)
    idx = {u: i for i, u in enumerate(unknown)}
    C = np.zeros((nt, n, n))
    G = np.zeros((nt, n, n))
    qd = np.zeros((nt, n))
    fd = np.zeros((nt, n))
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
            fd[:, i] += tb.ev("I" + term + "_dl", vd, vg, vs)
            qd[:, i] += tb.ev("Q" + term + "_dl", vd, vg, vs)
    x = np.zeros((nt, n))
    x[0] = np.linalg.solve(G[0] + C[0] / 1e-6, -fd[0])     # the settled start: one long backward-Euler step
    # variable-step BDF2 coefficients and the step matrices, for every step at once
    h = np.diff(t)
    rr = np.ones(nt - 1)
    rr[1:] = h[1:] / h[:-1]
    a0, a1, a2 = (1 + 2 * rr) / (1 + rr), -(1 + rr), rr * rr / (1 + rr)
    a0[0], a1[0], a2[0] = 1.0, -1.0, 0.0                      # the first step is backward Euler
    Ainv = np.linalg.inv(a0[:, None, None] * C[1:] + h[:, None, None] * G[1:])
    rhs0 = -a0[:, None] * qd[1:] - h[:, None] * fd[1:]
    y = C[0] @ x[0] + qd[0]
    yprev = y
    for k in range(nt - 1):
        r = rhs0[k] - a1[k] * y - a2[k] * yprev
        x[k + 1] = Ainv[k] @ r
        yprev, y = y, C[k + 1] @ x[k + 1] + qd[k + 1]
    return x


def crossing_shift(t, v, x, level, edge):
    """-x / V' at the first crossing of `level` in the direction of `edge`."""
    s = v - level
    ii = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if edge == "rise" else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    if not len(ii):
        raise TrajectoryError(f"the output never crosses {level:.3f} V ({edge})")
    k = ii[0]
    f = (level - v[k]) / (v[k + 1] - v[k])
    return -(x[k] + f * (x[k + 1] - x[k])) / ((v[k + 1] - v[k]) / (t[k + 1] - t[k]))


def arc_slopes(time, node_voltage, netlist, arc, dut, tables, load, vdd, th):
    """(d delay/d delta, d transition/d delta) of one arc at one point, in s per unit delta, from the
    shift -x / V' of the output's crossings (the input ramp's crossing is fixed). time and
    node_voltage(net) -> waveform: the nominal transient of the arcs deck (bench.ArcsBench naming: DUT
    prefix `dut`, ports `<dut>_<port>`, inner nets `x<dut>.<net>`); tables: {(model, w, l): DeviceTable};
    th: bench.Thresholds."""
    def net(n):
        if n.upper() in ("VPWR", "VPB"):
            return "vpwr"
        if n.upper() in ("VGND", "VNB", "VSS"):
            return "0"
        return f"{dut}_{n.lower()}" if n in netlist.ports else f"x{dut}.{n.lower()}"
    t = np.asarray(time)
    volt = {"vpwr": np.full_like(t, vdd), "0": np.zeros_like(t)}
    devices = []
    for d in netlist.devices:
        nets = tuple(net(n) for n in d.nets)
        for n in nets:
            if n not in volt:
                volt[n] = node_voltage(n)
        devices.append((tables[(d.model, d.w, d.l)], nets))
    out = net(arc.output)
    inner = [net(n) for n in sorted({n for d in netlist.devices for n in d.nets} - set(netlist.ports))]
    x = trajectory_sensitivity(t, volt, devices, [out] + inner, out, load)[:, 0]
    v, e = volt[out], arc.out_edge
    mid = vdd * (th.output_rise if e == "rise" else th.output_fall) / 100
    lo = vdd * (th.slew_lower_rise if e == "rise" else th.slew_lower_fall) / 100
    hi = vdd * (th.slew_upper_rise if e == "rise" else th.slew_upper_fall) / 100
    d_delay = crossing_shift(t, v, x, mid, e)
    d_lo, d_hi = crossing_shift(t, v, x, lo, e), crossing_shift(t, v, x, hi, e)
    return d_delay, ((d_hi - d_lo) if e == "rise" else (d_lo - d_hi)) / th.slew_derate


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


def point_slopes(ng, bench, load, files) -> dict:
    """First-order sensitivity along each point's own nominal transient: the cell's charge equations
    linearised about the nominal waveforms, with device tables of currents and charges at L0, L0 (1 + h)
    and L0 (1 + 2 h) and of small-signal capacitances at L0, and no fitted constant.

    {arc key: (d delay/d delta, d transition/d delta)} from the transient that `ng` just ran."""
    tables = load_tables(files, bench.netlist)
    time = ng.vector("time")
    return {arc.key: arc_slopes(time, ng.vector, bench.netlist, arc, f"d{i}", tables, load, bench.corner.vdd, bench.th)
            for i, arc in enumerate(bench.arcs)}
