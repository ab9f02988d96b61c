import json
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from lithe_sigma.cell import bench as bench_mod
from lithe_sigma.kit import header as header_mod
from lithe_sigma.kit import netlist, sky130
from lithe_sigma.liberty import read as liberty_read
from lithe_sigma.liberty import table as table_mod

from conftest import REQUEST

ROOT = Path(__file__).resolve().parents[1]
TT = sky130.corner("tt_025C_1v80")
MARK = "RESULT "
CELLS = ["nor3_1", "nand4_1"]
# signoff's limit on the difference from the kit's tables (reference_plain_pct)
KIT_REL = 0.25


def kit_cell(cell: str):
    """The cell's pins, function and index grid in the kit's tt Liberty, as the flow reads them."""
    header = header_mod.read_header(TT.liberty)
    info = header_mod.cell_info(TT.liberty, sky130.CELL_PREFIX + cell)
    inputs = [p.name for p in info.pins if p.direction == "input"]
    (out,) = [p for p in info.pins if p.direction == "output"]
    grids = {(tuple(g.index_1), tuple(g.index_2)) for t in out.timings for g in t.grids.values()}
    assert len(grids) == 1, grids
    (i1, i2), = grids
    return (inputs, out.name, out.function, [float(header.to_seconds(x)) for x in i1],
            [float(header.to_farads(x)) for x in i2])


def kit_tables(cell: str, folder: Path) -> dict:
    """The cell's timing tables in the kit's tt Liberty, read from its own group."""
    text = TT.liberty.read_text()
    start = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(sky130.CELL_PREFIX + cell) + r'"?\s*\)\s*\{', text, re.M)
    assert start, cell
    depth, end = 0, None
    for m in re.finditer(r"[{}]|/\*.*?\*/", text[start.end() - 1:], re.S):
        depth += {"{": 1, "}": -1}.get(m.group(), 0)
        if depth == 0:
            end = start.end() - 1 + m.end()
            break
    assert end, f"{cell}: group not closed"
    path = folder / f"{cell}.lib"
    path.write_text("library (kit) {\n" + text[start.start():end] + "\n}\n")
    return liberty_read.timing_tables(path, sky130.CELL_PREFIX + cell)


def grid_points(slews, loads):
    """The smallest slew and load, the largest, and the centre."""
    return [(slews[0], loads[0]), (slews[-1], loads[-1]), (slews[len(slews) // 2], loads[len(loads) // 2])]


def run_cell(cell: str, models: str, points, folder: Path):
    inputs, output, function, _, _ = kit_cell(cell)
    code = textwrap.dedent(f"""
        import json
        from lithe_sigma.spice.ngspice import NgSpice
        from lithe_sigma.kit import header, netlist, sky130
        from lithe_sigma.cell import arcs, bench
        tt = sky130.corner("tt_025C_1v80")
        th = bench.Thresholds.from_header(header.read_header(tt.liberty))
        b = bench.ArcsBench(netlist.read_cell({cell!r}), arcs.arcs({inputs!r}, {output!r}, {function!r}), tt, th,
                            {models!r})
        ng = NgSpice.get()
        ng.load(b.deck())
        out = []
        for s, c in {points!r}:
            r = b.measure(ng, s, c)
            rest = []
            for i, a in enumerate(b.arcs):
                rail = tt.vdd if a.out_edge == "rise" else 0.0
                rest.append(abs(float(ng.vector(f"d{{i}}_{{a.output.lower()}}")[-1]) - rail) / tt.vdd)
            out.append({{"arcs": r, "stop": b.last_stop, "runs": b.last_runs, "first": b.first_stop(s, c),
                         "left": max(rest)}})
        print({MARK!r} + json.dumps(out), flush=True)
        """)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    env["PYTHONPATH"] = str(ROOT) + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    done = subprocess.run([sys.executable, "-c", code], cwd=folder, capture_output=True, text=True, timeout=1800,
                          env=env)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-3000:]
    found = [l[len(MARK):] for l in done.stdout.splitlines() if l.startswith(MARK)]
    assert len(found) == 1, done.stdout[-3000:]
    return json.loads(found[0])


@pytest.fixture(scope="module")
def measured(models, tmp_path_factory):
    """cell -> (its grid points, its results there), each cell run once in this module."""
    done = {}

    def get(cell):
        if cell not in done:
            for d in netlist.read_cell(cell).devices:
                ((w, lo, hi),) = REQUEST[d.model]
                assert d.w == w and lo <= d.l <= hi, f"{cell}: {d.model} W {d.w} L {d.l} is outside the test's models"
            *_, slews, loads = kit_cell(cell)
            points = grid_points(slews, loads)
            done[cell] = points, run_cell(cell, models, points, tmp_path_factory.mktemp(cell))
        return done[cell]
    return get


@pytest.mark.parametrize("cell", CELLS)
def test_every_arc_measured_at_the_grid_extremes_and_centre(measured, cell):
    points, results = measured(cell)
    inputs, *_ = kit_cell(cell)
    for (s, c), r in zip(points, results):
        print(f"{cell} slew {s * 1e12:g} ps, load {c * 1e15:g} fF: stop {r['stop'] * 1e12:.1f} ps after "
              f"{r['runs']} runs (first try {r['first'] * 1e12:.1f} ps), outputs within {100 * r['left']:.3f} % of "
              f"the supply from their rails at the stop")
        assert len(r["arcs"]) == 2 * len(inputs)
        for key, (delay, transition, charge, _stop) in sorted(r["arcs"].items()):
            print(f"  {key}: delay {delay * 1e12:.2f} ps, transition {transition * 1e12:.2f} ps, "
                  f"pin {charge / TT.vdd * 1e15:.3f} fF")
            for x in (delay, transition, charge):
                assert math.isfinite(x) and x > 0, (cell, s, c, key)
        assert r["left"] < 0.01


def test_nor3_1_first_point_runs_past_the_old_bound(measured):
    """nor3_1 at its smallest slew and load: its slowest output crosses 50 % after the old stop (ramp,
    30 ps and 3 x 20 kOhm x load past T0), which ended that transient before its measures."""
    points, results = measured("nor3_1")
    (s, c), r = points[0], results[0]
    ramp = s * bench_mod.Thresholds().ramp_factor
    old = bench_mod.T0 + ramp + 30e-12 + 3 * 20e3 * c
    crossing = bench_mod.T0 + ramp / 2 + max(v[0] for v in r["arcs"].values())
    print(f"old stop {old * 1e12:.1f} ps, slowest 50 % crossing {crossing * 1e12:.1f} ps, "
          f"stop {r['stop'] * 1e12:.1f} ps after {r['runs']} runs")
    assert old == pytest.approx(96.7e-12, rel=1e-3, abs=0)
    assert old < crossing < r["stop"]


def test_nor3_1_delays_against_the_kit(measured, tmp_path):
    """At the largest slew and load each nominal delay of nor3_1 lies within KIT_REL of the kit's tt
    table, where the kit's other edge lies outside that band, so a swapped edge fails. nand4_1's two
    edges lie within the band of each other at the points it runs, so it is not compared."""
    points, results = measured("nor3_1")
    kit = kit_tables("nor3_1", tmp_path)
    header = header_mod.read_header(TT.liberty)
    unit_t, unit_c = header.to_seconds(1.0), header.to_farads(1.0)
    s, c = points[1]
    r = results[1]["arcs"]
    assert len(r) == 6
    for key, (delay, *_rest) in sorted(r.items()):
        pin, edge = key.split("_")[:2]
        other = "fall" if edge == "rise" else "rise"
        want, swapped = (table_mod.interpolate(kit[(pin.upper(), f"cell_{e}")], s / unit_t, c / unit_c) * unit_t
                         for e in (edge, other))
        print(f"nor3_1 {key}: delay {delay * 1e12:.1f} ps, kit {want * 1e12:.1f} ps ({100 * (delay / want - 1):+.1f} %), "
              f"kit's other edge {swapped * 1e12:.1f} ps")
        assert abs(swapped / want - 1) > KIT_REL
        assert abs(delay / want - 1) <= KIT_REL, key
