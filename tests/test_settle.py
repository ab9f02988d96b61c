import numpy as np
import pytest

from lithe_sigma.cell import arcs as arcs_mod
from lithe_sigma.cell import bench as bench_mod
from lithe_sigma.device import tables
from lithe_sigma.kit import header as header_mod
from lithe_sigma.kit import netlist, sky130
from lithe_sigma.spice.ngspice import NgSpice
from lithe_sigma.surrogate import nonlinear
from lithe_sigma.surrogate.nonlinear import ConvergenceError, arc_nodes
from lithe_sigma.surrogate.trajectory import DeviceTable

TT = sky130.corner("tt_025C_1v80")
SIGMA_REL = 0.04
NODES = [-2.0, 0.0]
# nor3_1's B falling at the log-midpoint of the kit's 122.5 and 282.3 ps into its lightest load. Y dips to
# -85 mV as B couples into it, and at z = -2 a shift of about twice its depth puts V + x/2 on the mode
# change of the three nfets on Y.
SLEW, LOAD_Y = (122.474e-12 * 282.311e-12) ** 0.5, 0.5e-15
# Tables coarser than the flow's keep the fixture near 15 CPU-s, and a Jacobian without the slope of the
# capacitance at V + x/2 still cycles on them.
DC_STEP, AC_STEP = 0.1, 0.2


@pytest.fixture(scope="module")
def falling_b(models, tmp_path_factory):
    """(bench, arc, waveforms, device tables) of nor3_1's B falling with Y rising, run once."""
    folder = tmp_path_factory.mktemp("nor3")
    cell = netlist.read_cell("nor3_1")
    (arc,) = [a for a in arcs_mod.arcs(["A", "B", "C"], "Y", "(!A&!B&!C)") if a.key == "b_rise_a0c0"]
    th = bench_mod.Thresholds.from_header(header_mod.read_header(TT.liberty))
    bench = bench_mod.ArcsBench(cell, [arc], TT, th, models)
    ng = NgSpice.get()
    ng.load(bench.deck())
    bench.measure(ng, SLEW, LOAD_Y)
    waves = bench.waveforms(ng)
    found = {}
    for d in cell.devices:
        key = (d.model, d.w, d.l)
        if key in found:
            continue
        dc, ac = folder / f"{d.model}-dc.npz", folder / f"{d.model}-ac.npz"
        np.savez(dc, **tables.dc_table(TT, d.model, d.w, d.l, models, NODES, SIGMA_REL, step=DC_STEP))
        np.savez(ac, **tables.ac_table(TT, d.model, d.w, d.l, models, step=AC_STEP))
        found[key] = DeviceTable(dc, ac, "p" if d.model.startswith("pfet") else "n")
    return bench, arc, waves, found


def solve(falling_b):
    bench, arc, waves, found = falling_b
    return arc_nodes(waves["time"], lambda n: waves[n], bench.netlist, arc, "d0", found, LOAD_Y, TT.vdd, bench.th,
                     NODES)


def test_nor3_rise_settles_where_the_output_dips_below_ground(falling_b):
    _, _, waves, _ = falling_b
    assert np.min(waves["d0_y"]) < -0.05
    got = solve(falling_b)
    assert got["delay"][0] < got["delay"][1]


def test_nor3_rise_with_one_iteration_raises(falling_b, monkeypatch):
    monkeypatch.setattr(nonlinear, "ITERATIONS", 1)
    with pytest.raises(ConvergenceError, match="after 1 iterations"):
        solve(falling_b)


def test_nor3_rise_cycles_without_the_differenced_jacobian(falling_b, monkeypatch):
    """The Jacobian from the tables leaves out the slope of the capacitance at V + x/2, which lies on the
    nfets' mode change here, and the iteration cycles until it is taken by differences."""
    monkeypatch.setattr(nonlinear, "DIFFERENCED", nonlinear.ITERATIONS)
    with pytest.raises(ConvergenceError, match="after 20 iterations"):
        solve(falling_b)
