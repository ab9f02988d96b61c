from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.ndimage import map_coordinates

from lithe_sigma.cell.bench import Thresholds, first_crossing
from lithe_sigma.surrogate import nonlinear
from lithe_sigma.surrogate.nonlinear import ConvergenceError, arc_nodes, capacitances, read, shifted_response
from lithe_sigma.surrogate.trajectory import PAD, DeviceTable, TrajectoryError, trajectory_response

V = np.round(np.arange(-0.6, 2.4 + 0.025, 0.05), 6)
VC = np.round(np.arange(-0.6, 2.4 + 0.05, 0.1), 6)
Z = [-2.0, -1.0, 0.0, 1.0, 2.0]
MOVED = [z for z in Z if z != 0.0]
V0 = 1.8
LOAD = 10e-15
GAIN = 1e-4          # A/V^2
STEP = 0.2           # relative conductance change per unit of z, large so that the shift is far from linear
C0, BOW = 5e-15, 0.3


def write_tables(folder, current, cap_dd, cap_ss=None, name="t"):
    """A device from its drain current(vd, vg, vs, z) and C_dd(vd, vg, vs), no cross capacitance and no
    charge change with length. C_ss is C_dd with drain and source exchanged unless given."""
    vd, vg, vs = np.meshgrid(V, V, V, indexing="ij")
    idt = np.stack([current(vd, vg, vs, z) for z in Z])
    zero = np.zeros_like(idt)
    np.savez(folder / f"{name}-dc.npz", V=V, Z=np.array(Z), SIGMA=0.04, idt=idt, ist=-idt, qd=zero, qs=zero)
    cd, cg, cs = np.meshgrid(VC, VC, VC, indexing="ij")
    ac = {"Cdd": cap_dd(cd, cg, cs), "Css": cap_ss(cd, cg, cs) if cap_ss else cap_dd(cs, cg, cd),
          "Cds": 0 * cd, "Csd": 0 * cd}
    np.savez(folder / f"{name}-ac.npz", V=VC, **ac)
    return DeviceTable(folder / f"{name}-dc.npz", folder / f"{name}-ac.npz", "n")


def square_law(vd, vg, vs, z):
    return GAIN * (1 + STEP * z) * (vd - vs) ** 2


def bowed(vd, vg, vs):
    return C0 * (1 + BOW * vd * vd)


def flat(vd, vg, vs):
    return 0 * vd


@pytest.fixture(scope="module")
def square(tmp_path_factory):
    return write_tables(tmp_path_factory.mktemp("square"), square_law, flat)


@pytest.fixture(scope="module")
def varactor(tmp_path_factory):
    return write_tables(tmp_path_factory.mktemp("varactor"), square_law, bowed)


def grid():
    """Two step sizes, so that the variable-step BDF2 is exercised."""
    return np.concatenate([[0.0], np.linspace(1e-15, 200e-12, 1601), np.linspace(200e-12, 1e-9, 801)[1:]])


def settle(t, gain):
    """V(t) of the load beside the varactor, discharged from V0 through I = gain V^2 from t[1] on:
    (LOAD + C0 (1 + a V^2)) dV/dt = -gain V^2 integrates to -(LOAD + C0)/V + C0 a V = K - gain u, a
    quadratic in V."""
    u = np.clip(t - t[1], 0, None)
    total, bow = LOAD + C0, C0 * BOW
    k = -total / V0 + bow * V0 - gain * u
    return (k + np.sqrt(k * k + 4 * total * bow)) / (2 * bow)


def bench(t, wave):
    source = np.concatenate([[V0], np.zeros(len(t) - 1)])
    return {"y": wave, "s": source, "g": np.zeros_like(t)}


def test_square_law_discharge_matches_the_closed_form(square):
    """C dV/dt = -g_z V^2 gives V = V0 / (1 + g_z V0 u / C), u the time since the source stepped. The
    shifted waveform is solved at z = -2 .. 2 (g 0.6 to 1.4 times nominal) to within 0.1 % of its largest
    shift, and each 50 % crossing to 0.1 %; the linear response misses the z = -2 crossing by more than 5 %."""
    t = grid()
    u = np.clip(t - t[1], 0, None)
    exact = {z: V0 / (1 + GAIN * (1 + STEP * z) * V0 * u / LOAD) for z in Z}
    volt = bench(t, exact[0.0])
    devices = [(square, ("y", "g", "s", "0"))]
    x = shifted_response(t, volt, devices, ["y"], "y", LOAD, MOVED)[:, 0, :]
    for k, z in enumerate(MOVED):
        want = exact[z] - exact[0.0]
        assert np.max(np.abs(x[:, k] - want)) < 1e-3 * np.max(np.abs(want)), z
        crossing = LOAD / (GAIN * (1 + STEP * z) * V0)
        got = first_crossing(t, exact[0.0] + x[:, k], V0 / 2, "fall") - t[1]
        assert got == pytest.approx(crossing, rel=1e-3, abs=0), z
    linear = trajectory_response(t, volt, devices, ["y"], "y", LOAD, MOVED)[:, 0, 0]
    missed = first_crossing(t, exact[0.0] + linear, V0 / 2, "fall") - t[1]
    assert abs(missed / (LOAD / (GAIN * (1 - 2 * STEP) * V0)) - 1) > 0.05


def test_voltage_dependent_capacitance_is_integrated(varactor):
    """A drain capacitance C0 (1 + a V^2) beside the load: the shifted waveform matches the closed form to
    0.1 % of its largest shift."""
    t = grid()
    exact = {z: settle(t, GAIN * (1 + STEP * z)) for z in Z}
    volt = bench(t, exact[0.0])
    x = shifted_response(t, volt, [(varactor, ("y", "g", "s", "0"))], ["y"], "y", LOAD, MOVED)[:, 0, :]
    for k, z in enumerate(MOVED):
        want = exact[z] - exact[0.0]
        assert np.max(np.abs(x[:, k] - want)) < 1e-3 * np.max(np.abs(want)), z


def test_steep_capacitance_step_is_integrated(tmp_path):
    """A drain capacitance that rises by 20 fF over about 0.5 V around 0.9 V. The charge integrated along
    the move holds the shifted waveform to 0.2 % of its largest shift (a charge of C(V + x/2) x alone is
    off by 1.9 % at z = -2). The closed form integrates the table's own C(V), so that it judges the
    solver and not the table's interpolation."""
    step = lambda vd, vg, vs: 20e-15 / (1 + np.exp(-(vd - 0.9) / 0.15))
    table = write_tables(tmp_path, square_law, step, name="step")
    w = np.linspace(0.02, V0, 40001)
    total = LOAD + table.ev("Cdd", w, np.zeros_like(w), np.zeros_like(w))
    spent = np.concatenate([[0.0], np.cumsum(np.diff(w) * 0.5 * (total[1:] / w[1:] ** 2 + total[:-1] / w[:-1] ** 2))])
    spent = spent[-1] - spent          # the integral from w up to V0, falling with w
    t = grid()
    u = np.clip(t - t[1], 0, None)
    exact = {z: np.interp(GAIN * (1 + STEP * z) * u, spent[::-1], w[::-1]) for z in Z}
    volt = bench(t, exact[0.0])
    x = shifted_response(t, volt, [(table, ("y", "g", "s", "0"))], ["y"], "y", LOAD, MOVED)[:, 0, :]
    for k, z in enumerate(MOVED):
        want = exact[z] - exact[0.0]
        assert np.max(np.abs(x[:, k] - want)) < 2e-3 * np.max(np.abs(want)), z


def test_small_shift_agrees_with_the_linear_response(tmp_path):
    """Where the length barely moves the conductance, the Newton solution and the linear response agree
    to 0.1 % of the shift."""
    table = write_tables(tmp_path, lambda vd, vg, vs, z: GAIN * (1 + 1e-4 * z) * (vd - vs) ** 2, flat)
    t = grid()
    u = np.clip(t - t[1], 0, None)
    volt = bench(t, V0 / (1 + GAIN * V0 * u / LOAD))
    devices = [(table, ("y", "g", "s", "0"))]
    x = shifted_response(t, volt, devices, ["y"], "y", LOAD, MOVED)[:, 0, :]
    linear = trajectory_response(t, volt, devices, ["y"], "y", LOAD, MOVED)[:, 0, :]
    assert np.max(np.abs(x - linear)) < 1e-3 * np.max(np.abs(linear))


def test_compiled_read_is_map_coordinates(square):
    """The compiled read gives map_coordinates' values of the current at every layer, L0 last, and slopes
    that match a central difference."""
    rng = np.random.default_rng(20261220)
    vd, vg, vs = rng.uniform(-0.55, 2.35, (3, 500))
    layer = rng.integers(0, len(MOVED) + 1, 500)
    value, by_drain, by_source = read(square, MOVED, vd, vg, vs, layer)
    coordinates = np.array([(v - square.v0) / square.dv + PAD for v in (vd, vg, vs)])
    for k, z in enumerate(MOVED + [0.0]):
        on = layer == k
        spline = square.c["Id"] + square.c["Id", z] if z else square.c["Id"]
        want = map_coordinates(spline, coordinates[:, on], order=3, mode="nearest", prefilter=False)
        assert np.allclose(value[on, 0], want, rtol=1e-12, atol=1e-18)
    e = 1e-4
    up = read(square, MOVED, vd + e, vg, vs, layer)[0][:, 0]
    down = read(square, MOVED, vd - e, vg, vs, layer)[0][:, 0]
    assert np.allclose(by_drain[:, 0], (up - down) / (2 * e), rtol=1e-5, atol=1e-12)
    up = read(square, MOVED, vd, vg, vs + e, layer)[0][:, 0]
    down = read(square, MOVED, vd, vg, vs - e, layer)[0][:, 0]
    assert np.allclose(by_source[:, 0], (up - down) / (2 * e), rtol=1e-5, atol=1e-12)


def test_compiled_read_outside_the_table_raises(square):
    with pytest.raises(TrajectoryError, match="outside the table"):
        read(square, MOVED, np.array([2.45]), np.array([0.0]), np.array([0.0]), np.array([0]))


def test_capacitance_jump_is_kept_beyond_the_blend_and_continuous_within(tmp_path):
    """nfet_01v8's C_dd is 0.652 fF forward and 0.408 fF reverse at vg = 1.8 V: read just past the blend
    on either side, each side's value; inside it, values between them with no step."""
    table = write_tables(tmp_path, square_law, lambda vd, vg, vs: np.where(vd >= vs, 0.652e-15, 0.408e-15),
                         lambda vd, vg, vs: np.where(vd >= vs, 0.408e-15, 0.652e-15), name="jump")
    s0 = 0.31
    width = np.array([-1.01, 1.01]) * nonlinear.BLEND
    cap = capacitances(table, s0 + width, np.full(2, 1.8), np.full(2, s0))
    assert cap[0, 0] == pytest.approx(0.408e-15, rel=1e-6, abs=0)
    assert cap[1, 0] == pytest.approx(0.652e-15, rel=1e-6, abs=0)
    sweep = np.linspace(-1.5, 1.5, 301) * nonlinear.BLEND
    along = capacitances(table, s0 + sweep, np.full(301, 1.8), np.full(301, s0))[:, 0]
    assert np.all(np.diff(along) >= -1e-12 * 0.652e-15)
    assert np.max(np.abs(np.diff(along))) < 0.02 * (0.652e-15 - 0.408e-15)


def test_iteration_limit_raises_and_one_more_converges(square, monkeypatch):
    """The square-law case needs a certain number of Newton steps at some time point: with that many it
    returns, with one fewer it raises, never handing back the last iterate."""
    t = grid()
    u = np.clip(t - t[1], 0, None)
    volt = bench(t, V0 / (1 + GAIN * V0 * u / LOAD))
    devices = [(square, ("y", "g", "s", "0"))]
    needed = None
    for limit in range(1, nonlinear.ITERATIONS + 1):
        monkeypatch.setattr(nonlinear, "ITERATIONS", limit)
        try:
            shifted_response(t, volt, devices, ["y"], "y", LOAD, MOVED)
        except ConvergenceError:
            continue
        needed = limit
        break
    assert needed is not None and needed > 1
    monkeypatch.setattr(nonlinear, "ITERATIONS", needed - 1)
    with pytest.raises(ConvergenceError, match="after"):
        shifted_response(t, volt, devices, ["y"], "y", LOAD, MOVED)


def test_garbled_table_raises(tmp_path):
    """A table with a NaN at one grid point spreads through its spline; the step is not finite and the
    iteration raises."""
    def broken(vd, vg, vs, z):
        current = square_law(vd, vg, vs, z)
        current[30, 30, 30] = np.nan
        return current
    table = write_tables(tmp_path, broken, flat, name="broken")
    t = grid()
    volt = bench(t, V0 / (1 + GAIN * V0 * np.clip(t - t[1], 0, None) / LOAD))
    with pytest.raises(ConvergenceError, match="not finite"):
        shifted_response(t, volt, [(table, ("y", "g", "s", "0"))], ["y"], "y", LOAD, MOVED)


def test_waveform_leaving_the_table_raises(square):
    """A nominal waveform outside the tables' voltage range is refused, as the linear response refuses it."""
    t = grid()
    volt = bench(t, np.full_like(t, 2.45))
    with pytest.raises(TrajectoryError, match="outside the table"):
        shifted_response(t, volt, [(square, ("y", "g", "s", "0"))], ["y"], "y", LOAD, MOVED)


def gated(vd, vg, vs, z):
    return GAIN * (1 + STEP * z) * np.clip(vg, 0, None) / V0 * (vd - vs) ** 2


def test_arc_nodes_match_a_direct_solution(tmp_path):
    """One gated square-law device pulls the output Y of DUT d0 down while its input A ramps up. Delay
    and transition at every node agree with an ODE solver run at that node's own conductance, to 0.01 ps
    on shifts of up to 40 ps."""
    table = write_tables(tmp_path, gated, flat, name="gated")
    device = SimpleNamespace(nets=("Y", "A", "VGND", "VNB"), model="gate", w=1.0, l=0.15)
    netlist = SimpleNamespace(devices=[device], ports=("A", "VGND", "VNB", "Y"))
    arc = SimpleNamespace(output="Y", related="A", in_edge="rise", out_edge="fall", key="a_fall_y")
    th = Thresholds()
    ramp = lambda t: np.clip((t - 10e-12) / 30e-12, 0, 1) * V0
    t = grid()

    def solve(z):
        run = solve_ivp(lambda u, v: -gated(v, ramp(u), 0.0, z) / LOAD, (0, t[-1]), [V0], method="Radau",
                        t_eval=t, rtol=1e-10, atol=1e-13, max_step=2e-12)
        return run.y[0]

    waves = {"d0_a": ramp(t), "d0_y": solve(0.0)}
    got = arc_nodes(t, lambda n: waves[n], netlist, arc, "d0", {("gate", 1.0, 0.15): table}, LOAD, V0, th, Z)
    t_in = first_crossing(t, waves["d0_a"], V0 / 2, "rise")
    for k, z in enumerate(Z):
        wave = solve(z)
        delay = first_crossing(t, wave, V0 / 2, "fall") - t_in
        transition = first_crossing(t, wave, 0.2 * V0, "fall") - first_crossing(t, wave, 0.8 * V0, "fall")
        assert got["delay"][k] == pytest.approx(delay, abs=0.01e-12), z
        assert got["transition"][k] == pytest.approx(transition, abs=0.01e-12), z
    assert got["delay"][0] - got["delay"][-1] > 20e-12


def test_arc_output_that_never_crosses_raises(tmp_path):
    """An input that never turns the device on leaves the output high: the arc raises, never a
    default."""
    table = write_tables(tmp_path, gated, flat, name="idle")
    device = SimpleNamespace(nets=("Y", "A", "VGND", "VNB"), model="gate", w=1.0, l=0.15)
    netlist = SimpleNamespace(devices=[device], ports=("A", "VGND", "VNB", "Y"))
    arc = SimpleNamespace(output="Y", related="A", in_edge="rise", out_edge="fall", key="a_fall_y")
    t = grid()
    waves = {"d0_a": np.zeros_like(t), "d0_y": np.full_like(t, V0)}
    with pytest.raises(TrajectoryError, match="never crosses"):
        arc_nodes(t, lambda n: waves[n], netlist, arc, "d0", {("gate", 1.0, 0.15): table}, LOAD, V0, Thresholds(), Z)
