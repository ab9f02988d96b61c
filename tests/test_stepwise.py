import os
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.ndimage import map_coordinates
from scipy.optimize import root

import whole_waveform
from lithe_sigma.cell.bench import Thresholds, first_crossing
from lithe_sigma.surrogate import nonlinear
from lithe_sigma.surrogate.nonlinear import arc_nodes, compiled_arrays, read, shifted_response, solve_tables
from lithe_sigma.surrogate.trajectory import PAD, DeviceTable, TrajectoryError

V = np.round(np.arange(-0.6, 2.4 + 0.05, 0.1), 6)
Z = [-2.0, -1.0, 0.0, 1.0, 2.0]
MOVED = [z for z in Z if z != 0.0]
V0 = 1.8
SMOOTH = 0.1         # volts, the knee of the channel's overdrive
START = 10e-12       # the input ramp's start
TIME = np.concatenate([[0.0], np.linspace(1e-15, 150e-12, 301), np.linspace(150e-12, 600e-12, 226)[1:]])
THRESHOLDS = Thresholds()

# the cell: polarity, gain (A/V^2), capacitance scale, nets
CELL = {"up": ("p", 2e-4, 1.0, ("Y", "A", "VPWR", "VPB")),
        "pass": ("n", 3e-4, 1.0, ("Y", "VPWR", "X", "VNB")),
        "stack": ("n", 0.4e-4, 8.0, ("X", "A", "VGND", "VNB")),
        "pull": ("n", 3e-4, 1.0, ("Y", "A", "VGND", "VNB"))}
NET = {"Y": "d0_y", "X": "xd0.x", "A": "d0_a", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
UNKNOWN = ["d0_y", "xd0.x"]

# the centre and two corners of slews 10, 40, 160 ps and loads 2, 8, 32 fF
POINTS = [(40e-12, 8e-15), (10e-12, 32e-15), (160e-12, 2e-15)]


def overdrive(v):
    return SMOOTH * np.logaddexp(0.0, v / SMOOTH)


def channel(polarity, gain):
    """Drain current of a symmetric device, forward less reverse, so that it reverses with vds; gain and
    threshold both move with z."""
    sign = 1.0 if polarity == "n" else -1.0

    def current(vd, vg, vs, z):
        vt = 0.4 + 0.01 * z
        return sign * gain * (1 + 0.2 * z) * (overdrive(sign * (vg - vs) - vt) ** 2
                                              - overdrive(sign * (vg - vd) - vt) ** 2) / 2
    return current


def channel_charges(polarity):
    sign = 1.0 if polarity == "n" else -1.0

    def charge(vd, vg, vs, z):
        vt = 0.4 + 0.01 * z
        scale = -sign * 0.5e-15 * (1 + 0.05 * z)
        near, far = overdrive(sign * (vg - vd) - vt), overdrive(sign * (vg - vs) - vt)
        return scale * (near + 0.5 * far), scale * (far + 0.5 * near)
    return charge


def forward_caps(polarity, size=1.0):
    """Forward-mode capacitances, C_dd and C_ss apart at vds = 0 so that the two modes differ."""
    sign = 1.0 if polarity == "n" else -1.0

    def caps(vd, vg, vs):
        width = sign * (vd - vs)
        gate = vg if sign > 0 else V0 - vg
        return {"Cdd": size * 1e-15 * (1.2 + 0.15 * gate + 0.1 * vs + 0.2 * np.tanh(width)),
                "Cds": size * -1e-16 * (1 + 0.2 * gate + 0.1 * width + 0.03 * vs),
                "Csd": size * -1.5e-16 * (1 + 0.1 * gate + 0.05 * vs - 0.02 * vd),
                "Css": size * 1e-15 * (0.8 + 0.1 * gate - 0.05 * vs + 0.1 * np.tanh(width))}
    return caps


def mode_caps(caps, polarity, vd, vg, vs):
    """[[C_dd, C_ds], [C_sd, C_ss]] in either mode, as the folded table gives them."""
    sign = 1.0 if polarity == "n" else -1.0
    if sign * (vd - vs) >= 0:
        c = caps(vd, vg, vs)
        return [[c["Cdd"], c["Cds"]], [c["Csd"], c["Css"]]]
    c = caps(vs, vg, vd)
    return [[c["Css"], c["Csd"]], [c["Cds"], c["Cdd"]]]


def write_device(folder, name, polarity, current, charge, caps):
    """DC and AC tables of one device from its drain current, its drain and source charges and its
    forward-mode capacitances."""
    sign = 1.0 if polarity == "n" else -1.0
    vd, vg, vs = np.meshgrid(V, V, V, indexing="ij")
    forward = sign * (vd - vs) >= 0
    idt = np.stack([current(vd, vg, vs, z) for z in Z])

    # charges in BSIM4's frame, which DeviceTable undoes
    qd, qs = [], []
    for z in Z:
        drain, source = charge(vd, vg, vs, z)
        qd.append(sign * np.where(forward, drain, source))
        qs.append(sign * np.where(forward, source, drain))
    dc, ac = folder / f"{name}-dc.npz", folder / f"{name}-ac.npz"
    np.savez(dc, V=V, Z=np.array(Z), SIGMA=0.04, idt=idt, ist=-idt, qd=np.stack(qd), qs=np.stack(qs))
    np.savez(ac, V=V, **caps(vd, vg, vs))
    return dc, ac


def cell_device(folder, name):
    polarity, gain, size, _nets = CELL[name]
    files = write_device(folder, name, polarity, channel(polarity, gain), channel_charges(polarity),
                         forward_caps(polarity, size))
    return DeviceTable(*files, polarity)


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    return {name: cell_device(folder, name) for name in CELL}


def transient(slew, load):
    """The cell's nominal waveforms from its analytic devices, at rest until the input ramps."""
    devices = [(channel(polarity, gain), forward_caps(polarity, size), polarity, [NET[p] for p in nets[:3]])
               for polarity, gain, size, nets in CELL.values()]

    def ramp(u):
        return np.clip((u - START) / (slew * THRESHOLDS.ramp_factor), 0.0, 1.0) * V0

    def balance(u, v):
        volt = {"vpwr": V0, "0": 0.0, "d0_a": ramp(u), "d0_y": v[0], "xd0.x": v[1]}
        flow, mass = np.zeros(2), np.diag([load, 0.0])
        for current, caps, polarity, (d, g, s) in devices:
            into = current(volt[d], volt[g], volt[s], 0.0)
            matrix = mode_caps(caps, polarity, volt[d], volt[g], volt[s])
            for a, (net, flowing) in enumerate(((d, into), (s, -into))):
                if net in UNKNOWN:
                    flow[UNKNOWN.index(net)] += flowing
                    for b, other in enumerate((d, s)):
                        if other in UNKNOWN:
                            mass[UNKNOWN.index(net), UNKNOWN.index(other)] += matrix[a][b]
        return flow, mass

    def rate(u, v):
        flow, mass = balance(u, v)
        return -np.linalg.solve(mass, flow)

    rest = root(lambda v: balance(0.0, v)[0] * 1e6, [V0, V0 - 0.05], tol=1e-14)
    assert np.max(np.abs(balance(0.0, rest.x)[0])) < 1e-15
    run = solve_ivp(rate, (0.0, TIME[-1]), rest.x, method="LSODA", t_eval=TIME, rtol=1e-10, atol=1e-13,
                    max_step=2e-12)
    assert run.success
    return {"d0_a": ramp(TIME), "d0_y": run.y[0], "xd0.x": run.y[1]}


@pytest.fixture(scope="module", params=POINTS, ids=["centre", "fast-heavy", "slow-light"])
def point(request):
    slew, load = request.param
    return SimpleNamespace(slew=slew, load=load, waves=transient(slew, load))


def cell_arc(cell):
    netlist = SimpleNamespace(devices=[SimpleNamespace(nets=nets, model=name, w=1.0, l=0.15)
                                       for name, (_polarity, _gain, _size, nets) in CELL.items()],
                              ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"))
    arc = SimpleNamespace(output="Y", related="A", in_edge="rise", out_edge="fall", key="a_fall_y")
    return netlist, arc, {(name, 1.0, 0.15): table for name, table in cell.items()}


def solve_inputs(tables, nets, t, waves):
    """volt and devices as arc_nodes builds them."""
    volt = {"vpwr": np.full_like(t, V0), "0": np.zeros_like(t), **waves}
    return volt, [(table, tuple(NET[p] for p in nets[name])) for name, table in tables.items()]


def cell_inputs(cell, waves):
    return solve_inputs(cell, {name: entry[3] for name, entry in CELL.items()}, TIME, waves)


def node_values(t, waves, shift):
    """Delay and transition at each node from the output's shift [time, node], taken as arc_nodes takes
    them."""
    t_in = first_crossing(t, waves["d0_a"], V0 * THRESHOLDS.input_rise / 100, "rise")
    levels = (V0 * THRESHOLDS.output_fall / 100, *THRESHOLDS.slew_levels("fall", V0))
    out = {"delay": [], "transition": []}
    for k in range(shift.shape[1]):
        middle, first, last = (first_crossing(t, waves["d0_y"] + shift[:, k], level, "fall") for level in levels)
        out["delay"].append(middle - t_in)
        out["transition"].append((last - first) / THRESHOLDS.slew_derate)
    return out


def largest_gap(got, want):
    return max(abs(a - b) for key in ("delay", "transition") for a, b in zip(got[key], want[key]))


def test_stepwise_solve_matches_the_whole_waveform_solve(cell, point, monkeypatch):
    """Delay and transition at every node of a pfet pull-up, an nfet pull-down and an nfet stack with an
    internal net agree with the whole-waveform Newton solve to 1e-6 ps, and the shift of both nets along
    the whole waveform to 1e-8 V. The stack's upper device reverses as the output falls below the
    internal net. Both solves stop at a Newton tolerance and the old one keeps stale reads, so both
    tolerances are set to 1e-10 V and its SKIP to 0 here."""
    monkeypatch.setattr(nonlinear, "TOLERANCE", 1e-10)
    monkeypatch.setattr(whole_waveform, "TOLERANCE", 1e-10)
    monkeypatch.setattr(whole_waveform, "SKIP", 0.0)
    waves = point.waves

    # the upper device passes through vds = 0 and the pull-up starts inside the blend
    across = waves["d0_y"] - waves["xd0.x"]
    assert across[0] > 0 > across.min()
    assert np.sum(np.abs(across) < nonlinear.BLEND) >= 5
    assert abs(waves["d0_y"][0] - V0) < nonlinear.BLEND

    netlist, arc, tables = cell_arc(cell)
    got = arc_nodes(TIME, lambda n: waves[n], netlist, arc, "d0", tables, point.load, V0, THRESHOLDS, Z)
    volt, devices = cell_inputs(cell, waves)
    args = (TIME, volt, devices, UNKNOWN, "d0_y", point.load, MOVED)
    old = whole_waveform.whole_waveform_response(*args)
    want = node_values(TIME, waves, np.insert(old[:, 0], Z.index(0.0), 0.0, axis=1))
    assert largest_gap(got, want) < 1e-18
    assert np.max(np.abs(shifted_response(*args) - old)) < 1e-8
    assert got["delay"][0] - got["delay"][-1] > 20e-12


def test_analytic_jacobian_settles_in_few_iterations(cell, point, monkeypatch):
    """At the production tolerance every time point of the cell settles within 4 Newton steps of the
    analytic Jacobian (it takes 3 at most). A wrong Jacobian can still reach the same solution in more
    steps, which only a count of steps shows."""
    monkeypatch.setattr(nonlinear, "ITERATIONS", 4)
    volt, devices = cell_inputs(cell, point.waves)
    shifted_response(TIME, volt, devices, UNKNOWN, "d0_y", point.load, MOVED)


def test_production_tolerances_report(cell, point, monkeypatch):
    """Reported, not asserted: the largest difference of T between the two solves at their own settings
    (TOLERANCE 1e-6 V, SKIP 1 mV), and of each from the new solve at 1e-10 V."""
    volt, devices = cell_inputs(cell, point.waves)
    args = (TIME, volt, devices, UNKNOWN, "d0_y", point.load, MOVED)
    new = node_values(TIME, point.waves, shifted_response(*args)[:, 0])
    old = node_values(TIME, point.waves, whole_waveform.whole_waveform_response(*args)[:, 0])
    monkeypatch.setattr(nonlinear, "TOLERANCE", 1e-10)
    tight = node_values(TIME, point.waves, shifted_response(*args)[:, 0])
    print(f"slew {point.slew * 1e12:g} ps, load {point.load * 1e15:g} fF: new - old "
          f"{largest_gap(new, old) * 1e12:.3g} ps, new - tight {largest_gap(new, tight) * 1e12:.3g} ps, "
          f"old - tight {largest_gap(old, tight) * 1e12:.3g} ps")


def uneven(vd, vg, vs, z=0.0):
    """A smooth function whose grid corners all differ, with a length dependence."""
    return 1e-4 * (1 + 0.03 * z) * (0.2 + 0.7 * vd + 0.3 * vg - 0.5 * vs + 0.4 * vd * vg - 0.2 * vg * vs
                                    + 0.1 * np.sin(vd) * np.cos(vs))


def uneven_charges(vd, vg, vs, z):
    return 1e-11 * uneven(vd, vg, vs, 2 * z), -2e-11 * uneven(vs, vg, vd, -z)


def corners_differ(array):
    corner = np.sort(array[np.ix_((0, -1), (0, -1), (0, -1))].ravel())
    return np.min(np.diff(corner)) > 1e-6 * np.max(np.abs(corner))


def write_uneven(folder, polarity):
    return write_device(folder, f"uneven-{polarity}", polarity, uneven, uneven_charges, forward_caps(polarity))


@pytest.fixture(scope="module")
def uneven_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("uneven")
    return {polarity: DeviceTable(*write_uneven(folder, polarity), polarity) for polarity in ("n", "p")}


def test_uneven_tables_have_distinct_corners():
    vd, vg, vs = np.meshgrid(V, V, V, indexing="ij")
    for z in Z:
        assert corners_differ(uneven(vd, vg, vs, z))
        assert all(corners_differ(q) for q in uneven_charges(vd, vg, vs, z))
    for polarity in ("n", "p"):
        assert all(corners_differ(c) for c in forward_caps(polarity)(vd, vg, vs).values())


def off_grid(rng, count):
    """Points at least a hundredth of a step off the grid on every axis, a quarter of them in the last
    interval of every axis."""
    interval = rng.integers(0, len(V) - 1, (3, count))
    interval[:, : count // 4] = len(V) - 2
    return V[0] + (V[1] - V[0]) * (interval + rng.uniform(0.01, 0.99, (3, count)))


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_compiled_read_is_map_coordinates_at_every_layer(uneven_tables, polarity):
    """Currents and charge changes of every layer (L0 last) off the grid and in the last interval, as
    map_coordinates reads the same splines; slopes match a central difference."""
    table = uneven_tables[polarity]
    rng = np.random.default_rng(20261221)
    vd, vg, vs = off_grid(rng, 400)
    layer = rng.integers(0, len(MOVED) + 1, 400)
    value, by_drain, by_source = read(table, MOVED, vd, vg, vs, layer)
    coordinates = np.array([(v - table.v0) / table.dv + PAD for v in (vd, vg, vs)])
    for k, z in enumerate(MOVED + [0.0]):
        on = layer == k
        for q, quantity in enumerate(("Id", "Is", "Qd", "Qs")):
            if quantity.startswith("I"):
                spline = table.c[quantity] + table.c[quantity, z] if z else table.c[quantity]
            else:
                spline = table.c[quantity, z] if z else np.zeros_like(table.c[quantity])
            want = map_coordinates(spline, coordinates[:, on], order=3, mode="nearest", prefilter=False)
            np.testing.assert_allclose(value[on, q], want, rtol=1e-12, atol=1e-12 * np.max(np.abs(want)))
    probe = 1e-4
    for slope, (drain, source) in ((by_drain, (probe, 0.0)), (by_source, (0.0, probe))):
        up = read(table, MOVED, vd + drain, vg, vs + source, layer)[0]
        down = read(table, MOVED, vd - drain, vg, vs - source, layer)[0]
        np.testing.assert_allclose(slope, (up - down) / (2 * probe), rtol=1e-5, atol=1e-9 * np.max(np.abs(slope)))


def folded_reference(table, vd, vg, vs):
    """The capacitances from map_coordinates on the folded tables: the forward read at the source and the
    reverse read at the drain, blended by a smoothstep over BLEND."""
    forward = (vd - vs) if table.pol == "n" else (vs - vd)
    width = np.abs(vd - vs) / table.cdv + PAD

    def folded(quantities, source):
        coordinates = np.array([(source - table.cv0) / table.cdv + PAD, (vg - table.cv0) / table.cdv + PAD, width])
        return np.stack([map_coordinates(table.c["F" + q], coordinates, order=3, mode="nearest", prefilter=False)
                         for q in quantities], -1)

    ahead = folded(("Cdd", "Cds", "Csd", "Css"), vs)
    behind = folded(("Css", "Csd", "Cds", "Cdd"), vd)
    share = np.clip(0.5 + forward / (2 * nonlinear.BLEND), 0.0, 1.0)
    share = (share * share * (3 - 2 * share))[:, None]
    return share * ahead + (1 - share) * behind, ahead, behind


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_compiled_capacitances_match_the_numpy_reads(uneven_tables, polarity):
    """The compiled capacitances equal the old numpy reads (whole_waveform.capacitances) and a blend of
    map_coordinates reads to 1e-12, at points off the grid, in the last interval of each read axis, within
    BLEND of vds = 0 and exactly on it."""
    table = uneven_tables[polarity]
    rng = np.random.default_rng(20261222)
    vd, vg, vs = off_grid(rng, 300)

    # within and just past the blend, and vds = 0
    source = rng.uniform(-0.55, 2.35, 300)
    near = source + rng.uniform(-1.5, 1.5, 300) * nonlinear.BLEND
    near[:20] = source[:20]
    gate = rng.uniform(-0.59, 2.39, 300)

    # drain-source voltage and gate in their last intervals
    low, high = rng.uniform(-0.599, -0.551, 50), rng.uniform(2.351, 2.399, 50)
    vd = np.concatenate([vd, near, high, low])
    vg = np.concatenate([vg, gate, rng.uniform(2.301, 2.399, 100)])
    vs = np.concatenate([vs, source, low, high])

    got = nonlinear.capacitances(table, vd, vg, vs)
    old = whole_waveform.capacitances(whole_waveform.gathers(table, MOVED)[1], table.pol, vd, vg, vs)
    np.testing.assert_allclose(got, old, rtol=1e-12, atol=0)
    want, ahead, behind = folded_reference(table, vd, vg, vs)
    np.testing.assert_allclose(got, want, rtol=1e-12, atol=0)

    # the two modes differ where they are blended
    inside = np.abs(vd - vs) < nonlinear.BLEND
    assert np.sum(inside) > 100
    assert np.all(np.abs(ahead[inside, 0] - behind[inside, 0]) > 0.1 * np.abs(ahead[inside, 0]))


# a gated square-law pull-down whose gain falls to a tenth at z = -2, no charge and no capacitance
GAIN = 1e-4
WEAK = 0.45
LOAD = 10e-15


def gated(vd, vg, vs, z):
    return GAIN * (1 + WEAK * z) * np.clip(vg, 0, None) / V0 * (vd - vs) ** 2


def no_charge(vd, vg, vs, z):
    return 0 * vd, 0 * vd


def no_caps(vd, vg, vs):
    return {q: 0 * vd for q in ("Cdd", "Cds", "Csd", "Css")}


SLOW_TIME = np.concatenate([[0.0], np.linspace(1e-15, 200e-12, 401), np.linspace(200e-12, 1e-9, 161)[1:]])
SLOW_NETS = {"slow": ("Y", "A", "VGND", "VNB")}


@pytest.fixture(scope="module")
def slow(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slow")
    return DeviceTable(*write_device(folder, "slow", "n", gated, no_charge, no_caps), "n")


def slow_waves():
    """The input steps at the first time point; the load then discharges as V0 / (1 + g V0 u / C)."""
    u = np.clip(SLOW_TIME - SLOW_TIME[1], 0, None)
    step = np.where(SLOW_TIME > 0, V0, 0.0)
    return {"d0_a": step, "d0_y": V0 / (1 + GAIN * V0 * u / LOAD)}


def slow_arc(table, nodes, waves):
    netlist = SimpleNamespace(devices=[SimpleNamespace(nets=SLOW_NETS["slow"], model="slow", w=1.0, l=0.15)],
                              ports=("A", "VGND", "VNB", "Y"))
    arc = SimpleNamespace(output="Y", related="A", in_edge="rise", out_edge="fall", key="a_fall_y")
    return arc_nodes(SLOW_TIME, lambda n: waves[n], netlist, arc, "d0", {("slow", 1.0, 0.15): table}, LOAD, V0,
                     THRESHOLDS, nodes)


def logged_runs(monkeypatch):
    stops = []
    run = nonlinear.Solver.run

    def logged(solver, layer, stop):
        stops.append((layer, stop))
        run(solver, layer, stop)
    monkeypatch.setattr(nonlinear.Solver, "run", logged)
    return stops


def test_window_is_extended_to_a_late_crossing(slow, monkeypatch):
    """At z = -1 the output falls at 0.55 times the nominal rate, so its 20 % crossing lies past WINDOW times
    the nominal one and the solve must go on past its first window. T at every node equals that of a
    solve over the whole waveform."""
    nodes = [-1.0, 0.0, 1.0, 2.0]
    moved = [z for z in nodes if z != 0.0]
    waves = slow_waves()
    volt, devices = solve_inputs({"slow": slow}, SLOW_NETS, SLOW_TIME, waves)
    whole = shifted_response(SLOW_TIME, volt, devices, ["d0_y"], "d0_y", LOAD, moved)[:, 0]
    want = node_values(SLOW_TIME, waves, np.insert(whole, nodes.index(0.0), 0.0, axis=1))

    stops = logged_runs(monkeypatch)
    got = slow_arc(slow, nodes, waves)

    last = first_crossing(SLOW_TIME, waves["d0_y"], 0.2 * V0, "fall")
    late = first_crossing(SLOW_TIME, waves["d0_y"] + whole[:, 0], 0.2 * V0, "fall")
    assert late > nonlinear.WINDOW * last
    windows = [stop for layer, stop in stops if layer == 0]
    assert len(windows) > 1 and SLOW_TIME[windows[0] - 1] < late
    assert largest_gap(got, want) < 1e-18


def test_node_that_never_crosses_raises(slow, monkeypatch):
    """At z = -2 the output reaches 50 % but never 20 % within the waveform: the solve runs to its end and
    the arc raises, never a T."""
    stops = logged_runs(monkeypatch)
    with pytest.raises(TrajectoryError, match="z = -2 never crosses"):
        slow_arc(slow, Z, slow_waves())
    windows = [stop for layer, stop in stops if layer == 0]
    assert len(windows) > 1 and windows[-1] == len(SLOW_TIME)


def solve_files(folder):
    """Files of a pfet and an nfet, keyed as the flow keys them, so that the polarity comes from the name."""
    return {("nfet_01v8", 0.65, 0.15): write_device(folder, "slow", "n", gated, no_charge, no_caps),
            ("pfet_01v8_hvt", 1.0, 0.15): write_uneven(folder, "p")}


def written(folder):
    return {path: (path.stat().st_mtime_ns, path.stat().st_ino) for path in folder.glob("solve-*/*")}


def test_solve_tables_are_written_once_and_mapped_again(tmp_path, monkeypatch):
    """The first call writes four arrays, a row a device, beside the first table; a second one, from
    another process's point of view (nothing kept in memory), maps them from disk and writes nothing. The
    mapped tables hold the DeviceTable's arrays and solve as it does."""
    files = solve_files(tmp_path)
    monkeypatch.setattr(nonlinear, "_SOLVE_TABLES", {})
    solve_tables(files, MOVED)
    before = written(tmp_path)
    assert sorted(path.name for path in before) == ["ac.npy", "dc.npy", "grid.npy", "nodes.npy"]

    monkeypatch.setattr(nonlinear, "_SOLVE_TABLES", {})
    tables = solve_tables(files, MOVED)
    assert written(tmp_path) == before
    for key, (dc, ac) in files.items():
        table = tables[key]
        assert isinstance(table.dc, np.memmap) and isinstance(table.ac, np.memmap)
        assert table.pol == ("p" if key[0].startswith("pfet") else "n")
        arrays = compiled_arrays(DeviceTable(dc, ac, table.pol), MOVED)
        assert np.array_equal(table.dc[table.row], arrays["dc"]) and np.array_equal(table.ac[table.row], arrays["ac"])
        assert np.array_equal(table.grid, arrays["grid"]) and table.nodes == MOVED

    waves = slow_waves()
    nfet = ("nfet_01v8", 0.65, 0.15)
    mapped = solve_inputs({"slow": tables[nfet]}, SLOW_NETS, SLOW_TIME, waves)
    direct = solve_inputs({"slow": DeviceTable(*files[nfet], "n")}, SLOW_NETS, SLOW_TIME, waves)
    # the reads sum in an order that may follow the arrays' alignment, so the two agree to rounding
    mapped_x = shifted_response(SLOW_TIME, *mapped, ["d0_y"], "d0_y", LOAD, MOVED)
    direct_x = shifted_response(SLOW_TIME, *direct, ["d0_y"], "d0_y", LOAD, MOVED)
    print(f"mapped against direct: largest |x| difference {np.max(np.abs(mapped_x - direct_x)):.3g} V")
    assert np.max(np.abs(mapped_x - direct_x)) < 1e-12


def test_solve_tables_refuse_other_nodes(tmp_path, monkeypatch):
    """A table written for one set of nodes is refused at another, in memory and from a folder whose
    nodes file names others."""
    files = solve_files(tmp_path)
    monkeypatch.setattr(nonlinear, "_SOLVE_TABLES", {})
    nfet = ("nfet_01v8", 0.65, 0.15)
    table = solve_tables(files, MOVED)[nfet]
    volt, devices = solve_inputs({"slow": table}, SLOW_NETS, SLOW_TIME, slow_waves())
    with pytest.raises(ValueError, match="hold the nodes"):
        shifted_response(SLOW_TIME, volt, devices, ["d0_y"], "d0_y", LOAD, [-1.0, 1.0])
    with pytest.raises(ValueError, match="hold the nodes"):
        read(table, [-1.0, 1.0], np.array([0.5]), np.array([0.5]), np.array([0.0]), np.array([0]))

    for folder in tmp_path.glob("solve-*"):
        np.save(folder / "nodes.npy", np.array([-1.0, 1.0]))
    monkeypatch.setattr(nonlinear, "_SOLVE_TABLES", {})
    with pytest.raises(ValueError, match="hold the nodes"):
        solve_tables(files, MOVED)


def truncate(path):
    with open(path, "r+b") as handle:
        handle.truncate(os.path.getsize(path) // 2)


def garble(path):
    with open(path, "r+b") as handle:
        handle.write(b"garbled!")


@pytest.mark.parametrize("name, damage", [("dc", truncate), ("ac", truncate), ("grid", truncate), ("nodes", truncate),
                                          ("dc", garble), ("grid", garble)])
def test_damaged_solve_table_fails(tmp_path, monkeypatch, name, damage):
    files = solve_files(tmp_path)
    monkeypatch.setattr(nonlinear, "_SOLVE_TABLES", {})
    solve_tables(files, MOVED)
    for folder in tmp_path.glob("solve-*"):
        damage(folder / f"{name}.npy")
    monkeypatch.setattr(nonlinear, "_SOLVE_TABLES", {})
    with pytest.raises(ValueError):
        solve_tables(files, MOVED)


def test_solve_table_of_the_wrong_length_fails(tmp_path, monkeypatch):
    """A whole dc.npy that holds half the coefficients is refused before any solve reads past its end."""
    files = solve_files(tmp_path)
    monkeypatch.setattr(nonlinear, "_SOLVE_TABLES", {})
    solve_tables(files, MOVED)
    for folder in tmp_path.glob("solve-*"):
        dc = np.load(folder / "dc.npy")
        np.save(folder / "dc.npy", dc[: len(dc) // 2])
    monkeypatch.setattr(nonlinear, "_SOLVE_TABLES", {})
    with pytest.raises(ValueError):
        solve_tables(files, MOVED)
