import numpy as np
import pytest

from lithe_sigma.device import tables
from lithe_sigma.kit import sky130
from lithe_sigma.spice.ngspice import NgSpice
from lithe_sigma.cell.bench import first_crossing
from lithe_sigma.surrogate.trajectory import DeviceTable, trajectory_response
from test_fit import standalone

V = np.round(np.arange(-0.6, 2.4 + 0.025, 0.05), 6)
VC = np.round(np.arange(-0.6, 2.4 + 0.05, 0.1), 6)


NODES = (-2.0, -1.0, 0.0, 0.5, 1.0)


def smooth(vd, vg, vs, z=0.0):
    """A smooth function whose grid corners all differ, with a length dependence."""
    return (1e-4 * (1 + 0.03 * z) * (0.2 + 0.7 * vd + 0.3 * vg - 0.5 * vs + 0.4 * vd * vg - 0.2 * vg * vs
                                     + 0.1 * np.sin(vd) * np.cos(vs)))


def cap_dd(vd, vg, vs):
    return 1e-15 * (1 + 0.1 * vd + 0.5 * vg - 0.025 * vs)


def cap_ds(vd, vg, vs):
    return -1e-16 * (1 + 0.2 * vd + 0.1 * vg + 0.3 * vs)


def write_tables(folder, nodes=NODES):
    vd, vg, vs = np.meshgrid(V, V, V, indexing="ij")
    dc = {q: np.stack([smooth(vd, vg, vs, z) * f for z in nodes]) for q, f in
          (("idt", 1.0), ("ist", -1.0), ("qd", 1e-11), ("qs", 2e-11))}
    np.savez(folder / "dc.npz", V=V, Z=np.array(nodes), SIGMA=0.04, L0=0.15, **dc)
    cd, cg, cs = np.meshgrid(VC, VC, VC, indexing="ij")
    # a symmetric device, as the kit's are: C_dd(vd, vg, vs) = C_ss(vs, vg, vd), C_ds(vd, vg, vs) = C_sd(vs, vg, vd)
    ac = {"Cdd": cap_dd(cd, cg, cs), "Css": cap_dd(cs, cg, cd), "Cds": cap_ds(cd, cg, cs), "Csd": cap_ds(cs, cg, cd)}
    np.savez(folder / "ac.npz", V=VC, **ac)
    return folder / "dc.npz", folder / "ac.npz"


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    dc, ac = write_tables(tmp_path_factory.mktemp("tab"))
    return DeviceTable(dc, ac, "n")


@pytest.mark.parametrize("point", [
    (0.512, 0.937, 0.123),      # off the grid on every axis
    (2.378, 2.391, 2.383),      # in the last interval of every axis
    (-0.587, 1.013, 2.369),     # first interval, middle, last interval
])
def test_interpolation_off_grid(table, point):
    vd, vg, vs = (np.array([x]) for x in point)
    assert table.ev("Id", vd, vg, vs)[0] == pytest.approx(smooth(*point), rel=2e-4, abs=0)
    # the exact change to each node: 0.03 z of the value at L0
    for z in (-2.0, 0.5, 1.0):
        assert table.ev(("Id", z), vd, vg, vs)[0] == pytest.approx(smooth(*point) * 0.03 * z, rel=2e-4, abs=0)
        # BSIM4's charges swap with the mode, and the table undoes it: in reverse the source's is the drain's.
        # These tables' drain and source charges differ at vds = 0, which the kit's symmetric devices never
        # do, so within two grid steps of it the spline can only lie between the two.
        forward, reverse = (share * smooth(*point) * 0.03 * z for share in (2e-11, 1e-11))
        got = table.ev(("Qs", z), vd, vg, vs)[0]
        if abs(point[0] - point[2]) >= 2 * (V[1] - V[0]):
            assert got == pytest.approx(forward if point[0] > point[2] else reverse, rel=2e-4, abs=0)
        else:
            assert min(forward, reverse) < got < max(forward, reverse)
    assert table.ev("Cdd", vd, vg, vs)[0] == pytest.approx(cap_dd(*point), rel=1e-3, abs=0)
    assert table.ev("Csd", vd, vg, vs)[0] == pytest.approx(cap_ds(point[2], point[1], point[0]), rel=1e-3, abs=0)


def test_capacitance_jump_at_zero_vds_is_kept(tmp_path):
    """A capacitance that jumps where the device changes mode (vds = 0), as nfet_01v8's C_dd does
    (0.652 fF forward, 0.408 fF reverse at vg = 1.8 V, studies/device_table_figures.py): read just either
    side of the diagonal, the table gives each side's value, not a spline smeared across the jump."""
    dc, _ = write_tables(tmp_path)
    cd, cg, cs = np.meshgrid(VC, VC, VC, indexing="ij")
    fwd = cd >= cs
    jump = {"Cdd": np.where(fwd, 0.652e-15, 0.408e-15), "Css": np.where(fwd, 0.408e-15, 0.652e-15),
            "Cds": np.full(cd.shape, -1e-16), "Csd": np.full(cd.shape, -1e-16)}
    np.savez(tmp_path / "jump.npz", V=VC, **jump)
    t = DeviceTable(dc, tmp_path / "jump.npz", "n")
    g, s0 = np.array([1.8]), np.array([0.31])
    assert t.ev("Cdd", s0 + 0.02, g, s0)[0] == pytest.approx(0.652e-15, rel=1e-6, abs=0)
    assert t.ev("Cdd", s0 - 0.02, g, s0)[0] == pytest.approx(0.408e-15, rel=1e-6, abs=0)
    assert t.ev("Css", s0 - 0.02, g, s0)[0] == pytest.approx(0.652e-15, rel=1e-6, abs=0)


def test_on_grid_returns_grid_value(table):
    i, j, k = 7, 30, 52
    vd, vg, vs = (np.array([V[n]]) for n in (i, j, k))
    assert table.ev("Id", vd, vg, vs)[0] == pytest.approx(smooth(V[i], V[j], V[k]), rel=1e-9, abs=0)


def test_outside_the_table_raises(table):
    with pytest.raises(ValueError, match="outside the table"):
        table.ev("Id", np.array([2.45]), np.array([0.5]), np.array([0.0]))
    with pytest.raises(ValueError, match="outside the table"):
        table.ev("Cdd", np.array([0.5]), np.array([-0.65]), np.array([0.0]))


def test_pfet_charges_are_mirrored(tmp_path):
    dc, ac = write_tables(tmp_path)
    n, p = DeviceTable(dc, ac, "n"), DeviceTable(dc, ac, "p")
    a = (np.array([1.2]), np.array([0.4]), np.array([0.3]))    # vd > vs: an nfet forward, a pfet reversed
    assert n.ev("Qd", *a)[0] == pytest.approx(1e-11 * smooth(1.2, 0.4, 0.3), rel=2e-4, abs=0)
    assert p.ev("Qd", *a)[0] == pytest.approx(-2e-11 * smooth(1.2, 0.4, 0.3), rel=2e-4, abs=0)


def test_a_table_without_z_zero_is_refused(tmp_path):
    dc, ac = write_tables(tmp_path, nodes=(-1.0, 0.5, 1.0))
    with pytest.raises(ValueError, match="lack z = 0"):
        DeviceTable(dc, ac, "n")


class Resistor:
    """A linear 'device' from drain to source: I = g (1 - sigma z) (vd - vs), no charge, fixed C."""
    def __init__(self, g, c, sigma):
        self.g, self.c, self.sigma = g, c, sigma

    def ev(self, q, vd, vg, vs):
        if isinstance(q, tuple):
            name, z = q
            if name in ("Qd", "Qs"):
                return np.zeros_like(vd)
            return (-1.0 if name == "Id" else 1.0) * self.g * self.sigma * z * (vd - vs)
        if q.startswith("C"):
            return np.zeros_like(vd)
        raise KeyError(q)

    def dv_ds(self, q, vd, vg, vs):
        s = 1.0 if q == "Id" else -1.0
        return s * self.g * np.ones_like(vd), -s * self.g * np.ones_like(vd)


def test_rc_discharge_response_matches_the_closed_form():
    """A load C, settled at V0, discharged from t1 on through a conductance g (1 - delta) to a source that
    steps to 0: V = V0 exp(-g (1 - delta) (t - t1) / C). To first order in delta the response is
    V0 exp(-u) u delta with u = g (t - t1) / C, and the crossing of V0/2 solved on V + x moves by
    ln2 C delta / g plus a term of second order."""
    g, c, v0, sigma = 1e-4, 1e-14, 1.8, 0.01
    tau = c / g
    t = np.concatenate([[0.0], np.linspace(1e-15, 6 * tau, 20001)])
    v = np.concatenate([[v0], v0 * np.exp(-g * (t[1:] - t[1]) / c)])
    vs = np.concatenate([[v0], np.zeros(len(t) - 1)])
    volt = {"y": v, "s": vs, "g": np.zeros_like(t)}
    nodes = [-1.0, 1.0, 2.0]
    x = trajectory_response(t, volt, [(Resistor(g, c, sigma), ("y", "g", "s", "0"))], ["y"], "y", c, nodes)[:, 0, :]
    u = np.clip((t - t[1]) / tau, 0, None)
    t50 = first_crossing(t, v, v0 / 2, "fall")
    for k, z in enumerate(nodes):
        delta = sigma * z
        want = v0 * np.exp(-u) * u * delta
        assert np.max(np.abs(x[:, k] - want)) < 1e-3 * np.max(np.abs(want)), z
        shift = first_crossing(t, v + x[:, k], v0 / 2, "fall") - t50
        assert shift == pytest.approx(np.log(2) * tau * delta, rel=3 * abs(delta)), z
    # the nodes are solved apart: z = 2 moves twice as far as z = 1, and z = -1 the other way
    assert np.max(np.abs(x[:, 2] - 2 * x[:, 1])) < 1e-9 * np.max(np.abs(x[:, 1]))
    assert np.max(np.abs(x[:, 0] + x[:, 1])) < 1e-9 * np.max(np.abs(x[:, 1]))


TT = sky130.corner("tt_025C_1v80")
DEVICES = (("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0))     # nand3_1's, at L 0.15 um


@pytest.mark.parametrize("device,width", DEVICES)
def test_device_dc_deck_runs_standalone(models, tmp_path, device, width):
    """The rendered device_dc deck runs under `ngspice -b` at vs = 0 and the drawn length, and gives the
    currents and charges of the sweep the table builder runs."""
    deck = tables.dc_deck(TT, device, width, 0.15, models)
    alone = standalone(tmp_path, deck)
    V = tables.grid(TT.vdd, tables.DC_STEP)
    lo, hi = V[0], V[-1] + tables.DC_STEP / 4
    ng = NgSpice.get()
    ng.load(deck)
    ng.run({"l_d": 0.15, "vsp": 0.0}, analysis=f"dc vd {lo} {hi} {tables.DC_STEP} vg {lo} {hi} {tables.DC_STEP}")
    inst = f"@m.x1.msky130_fd_pr__{device}"
    for raw, name in (("i(vd)", "vd#branch"), ("i(vs)", "vs#branch"), (f"{inst}[qd]", f"{inst}[qd]")):
        assert len(alone[raw]) == len(V) ** 2
        assert np.allclose(alone[raw], ng.vector(name), rtol=1e-6, atol=1e-21), (device, raw)


@pytest.mark.parametrize("device,width", DEVICES)
def test_device_ac_deck_runs_standalone(models, tmp_path, device, width):
    """The device_ac deck rendered at vs = 0.3 runs under `ngspice -b` and gives the AC currents that the
    table builder gets from the deck rendered at vs = 0 with vs stepped to 0.3 by alter."""
    points = [("0_0", (0.9, 1.8)), ("0_1", (-0.2, 0.3)), ("1_0", (1.7, 0.0))]
    alone = standalone(tmp_path, tables.ac_deck(TT, device, width, 0.15, models, 0.3, "s", points))
    ng = NgSpice.get()
    ng.load(tables.ac_deck(TT, device, width, 0.15, models, 0.0, "s", points))
    tables.ac_run(ng, points, "vg0_1")
    for k, _ in points:
        for source in (f"vd{k}", f"vs{k}"):
            got, want = alone[f"i({source})"][0], ng.vector_complex(f"{source}#branch")[0]
            assert want.imag != 0 and abs(got - want) <= 1e-6 * abs(want), (device, source, got, want)
