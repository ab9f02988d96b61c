"""CPU time of the trajectory solve against the whole-waveform numpy solve it replaced
(tests/whole_waveform.py), and the largest change of T over every arc and node, at six index points of
nand3_1 std tt: the kit grid's four corners, its centre and one point off the diagonal.

Run as `.venv/bin/python studies/solve_cost.py` from a project folder after `make main`, so that the
nominal waveforms and the device tables stand in build/cache. One core, about two minutes. Output at
commit 9e7f6fc, pinned to one core of an 8-core machine that ran other jobs on the rest:

    10.0 ps     0.50 fF  stepwise   0.97 CPU-s  whole waveform   8.11 CPU-s  largest |T change| 0.0000 ps
    10.0 ps   146.49 fF  stepwise   0.80 CPU-s  whole waveform  11.64 CPU-s  largest |T change| 0.0009 ps
  1500.0 ps     0.50 fF  stepwise   1.17 CPU-s  whole waveform   8.50 CPU-s  largest |T change| 0.0029 ps
  1500.0 ps   146.49 fF  stepwise   1.43 CPU-s  whole waveform  16.19 CPU-s  largest |T change| 0.0008 ps
   185.9 ps     8.56 fF  stepwise   0.80 CPU-s  whole waveform   4.98 CPU-s  largest |T change| 0.0001 ps
    80.7 ps    22.06 fF  stepwise   0.76 CPU-s  whole waveform   6.69 CPU-s  largest |T change| 0.0002 ps

The whole-waveform solve stops at a step of 1e-6 V and carries stale reads, which accounts for the
changes of T (tests/test_stepwise.py holds the two within 1e-6 ps at tight tolerances).
"""
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests"))

import whole_waveform  # noqa: E402
from lithe_sigma.device import tables  # noqa: E402
from lithe_sigma.stages import common  # noqa: E402
from lithe_sigma.surrogate import nonlinear, quantiles, trajectory  # noqa: E402


def cpu():
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_stime


def old_arc_nodes(time_, node_voltage, netlist, arc, dut, tables_, load, vdd, th, nodes):
    """nonlinear.arc_nodes with the whole-waveform solve over the whole waveform."""
    saved = nonlinear.Solver
    try:
        nonlinear.Solver = WholeSolver
        return saved_arc_nodes(time_, node_voltage, netlist, arc, dut, tables_, load, vdd, th, nodes)
    finally:
        nonlinear.Solver = saved


class WholeSolver:
    def __init__(self, t, volt, devices, unknown, load_node, load_cap, nodes):
        self.t = np.asarray(t, float)
        self.x = np.transpose(whole_waveform.whole_waveform_response(t, volt, devices, unknown, load_node, load_cap,
                                                                     nodes), (2, 0, 1))

    def run(self, layer, stop):
        pass


saved_arc_nodes = nonlinear.arc_nodes


def main():
    ctx = common.context("nand3_1")
    floor = common.floors(ctx)
    nodes = [z for z, _ in quantiles.nodes(ctx.sigma_rel, floor["floor_z"])]
    files = tables.table_files(ctx, nodes)
    _nominal, i1, i2, _added, _rows, waves = common.refined_nominal(ctx)
    points = [(i1[0], i2[0]), (i1[0], i2[-1]), (i1[-1], i2[0]), (i1[-1], i2[-1]), (i1[len(i1) // 2], i2[len(i2) // 2]),
              (i1[len(i1) // 3], i2[2 * len(i2) // 3])]
    dense = trajectory.load_tables(files, ctx.bench.netlist)

    # compile and map once
    trajectory.saved_point_nodes((waves[points[0]], points[0][1]), ctx.bench, files, nodes)
    for p in points:
        start = cpu()
        new = trajectory.saved_point_nodes((waves[p], p[1]), ctx.bench, files, nodes)
        middle = cpu()
        nonlinear.arc_nodes, saved_tables = old_arc_nodes, nonlinear.solve_tables
        nonlinear.solve_tables = lambda files_, nodes_: dense
        try:
            old = trajectory.saved_point_nodes((waves[p], p[1]), ctx.bench, files, nodes)
        finally:
            nonlinear.arc_nodes, nonlinear.solve_tables = saved_arc_nodes, saved_tables
        end = cpu()
        worst = max(abs(a - b) for key in new for name in ("delay", "transition")
                    for a, b in zip(new[key][name], old[key][name]))
        print(f"{p[0] * 1e12:8.1f} ps {p[1] * 1e15:8.2f} fF  stepwise {middle - start:6.2f} CPU-s  "
              f"whole waveform {end - middle:6.2f} CPU-s  largest |T change| {worst * 1e12:.4f} ps")


if __name__ == "__main__":
    main()
