import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lithe_sigma.liberty.table import Table, interpolate
from lithe_sigma.liberty.write import write_liberty

HERE = Path(__file__).parent
POCV_TCL = HERE.parent / "lithe_sigma" / "sta" / "pocv.tcl"
_spec = importlib.util.spec_from_file_location("synthetic", HERE / "cases" / "liberty" / "synthetic.py")
synthetic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(synthetic)

NETLIST = """module one (A, B, C, Y);
  input A, B, C;
  output Y;
  {cell} u1 (.A(A), .B(B), .C(C), .Y(Y));
endmodule
"""
TOL = 0.005
QUANTILE = 3.0


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    d = tmp_path_factory.mktemp("pocv")
    lib = synthetic.synthetic_library()
    write_liberty(lib, d / "lithe_test.lib")
    (d / "one.v").write_text(NETLIST.format(cell=lib.cells[0].name))
    return lib, d


def run_pocv(d: Path, from_port: str, slew: float, load: float) -> tuple[dict, str]:
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) not found on PATH"
    script = d / f"pocv_{from_port}_{slew}_{load}.tcl"
    script.write_text("\n".join([
        f"set lib_file {{{d / 'lithe_test.lib'}}}",
        f"set verilog_file {{{d / 'one.v'}}}",
        "set top one",
        f"set from_port {from_port}",
        "set to_port Y",
        f"set slew {slew!r}",
        f"set load {load!r}",
        f"set quantile {QUANTILE}",
        f"source {{{POCV_TCL}}}", ""]))
    r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=300)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not [line for line in out.splitlines() if re.search(r"warning|error", line, re.I)], out
    result = {}
    for m in re.finditer(r"^lithe_pocv path=(\w+) edge=(\w+) mean=(\S+) sigma=(\S+) arrival=(\S+) quantile=(\S+)$",
                         out, re.M):
        result[m.group(1), m.group(2)] = {k: float(v) for k, v in
                                          zip(("mean", "sigma", "arrival", "quantile"), m.groups()[2:])}
    assert sorted(result) == [("max", "fall"), ("max", "rise"), ("min", "fall"), ("min", "rise")], out
    return result, out


def _arc(lib, pin):
    y = [p for p in lib.cells[0].pins if p.name == "Y"][0]
    return [t for t in y.timings if t.related_pin == pin][0]


def _rel(a, b):
    return abs(a - b) / abs(b)


# the table a path of each kind reads, and the sign of sigma in its arrival
PATHS = {"max": ("late", 1.0), "min": ("early", -1.0)}
OTHER = {"late": "early", "early": "late", "rise": "fall", "fall": "rise"}


def test_liberty_holds_late_and_early_tables_that_differ(setup):
    lib, d = setup
    text = (d / "lithe_test.lib").read_text()
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        types = re.findall(rf"ocv_sigma_{kind} \([^)]*\) {{\s*sigma_type : \"(\w+)\";", text)
        assert types == ["late", "early"] * 3, (kind, types)
    for pin in "ABC":
        tables = _arc(lib, pin).tables
        for kind in ("cell_rise", "cell_fall"):
            late, early = (tables[f"ocv_sigma_{kind}.{t}"].values for t in ("late", "early"))
            assert np.all(late > 1.5 * early) and np.all(late < 3.0 * early), (pin, kind)


@pytest.mark.parametrize("pin,i,j", [("A", 3, 2), ("C", 5, 4), ("B", 1, 6)])
def test_pocv_sigma_is_late_on_max_and_early_on_min(setup, pin, i, j):
    """OpenSTA's POCV sigma on a one-cell path is the late ocv_sigma_cell_* entry on the max path and the
    early one on the min path, at the grid point the path sits on."""
    lib, d = setup
    tables = _arc(lib, pin).tables
    grid = tables["ocv_sigma_cell_rise.late"]
    slew, load = float(grid.index_1[i]), float(grid.index_2[j])
    got, out = run_pocv(d, pin, slew, load)

    for (delay, edge), g in sorted(got.items()):
        sigma_type, sign = PATHS[delay]
        sigma = tables[f"ocv_sigma_cell_{edge}.{sigma_type}"].values
        swapped = tables[f"ocv_sigma_cell_{edge}.{OTHER[sigma_type]}"].values[i, j]
        other_edge = tables[f"ocv_sigma_cell_{OTHER[edge]}.{sigma_type}"].values[i, j]
        mean = tables[f"cell_{edge}"].values[i, j]
        want = sigma[i, j]
        constant, per_slew, per_load, cross, per_pin = synthetic.FORMULAS[f"ocv_sigma_cell_{edge}.{sigma_type}"]
        by_hand = constant + per_slew * slew + per_load * load + cross * slew * load + per_pin * "ABC".index(pin)
        assert want == pytest.approx(by_hand, rel=1e-12, abs=0)
        arrival = mean + sign * QUANTILE * want
        print(f"{pin} {delay} {edge} at {slew:.6g} ns, {load:.6g} pF: OpenSTA sigma {g['sigma']:.8f} "
              f"arrival {g['arrival']:.8f}, from the formula {sigma_type} sigma {want:.8f} arrival {arrival:.8f}")

        # the other type, the other edge, a neighbouring point or a factor of 2 must each miss
        # by far more than the tolerance, so the case tells them apart
        for wrong in (swapped, other_edge, 2.0 * want, 0.5 * want):
            assert _rel(wrong, want) > 10 * TOL
        for a, b in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
            if 0 <= a < sigma.shape[0] and 0 <= b < sigma.shape[1]:
                assert _rel(sigma[a, b], want) > 2 * TOL

        assert _rel(g["sigma"], want) < TOL, (delay, edge, g, want, out)
        for wrong in (swapped, other_edge, 2.0 * want, 0.5 * want):
            assert _rel(g["sigma"], wrong) > TOL, (delay, edge, g, wrong, out)
        assert _rel(g["mean"], mean) < TOL, (delay, edge, g, mean, out)
        assert _rel(g["arrival"], arrival) < TOL, (delay, edge, g, arrival, out)
        assert _rel(g["arrival"], mean + sign * QUANTILE * swapped) > TOL, (delay, edge, g, out)


@pytest.mark.parametrize("slew,load", [(0.2, 0.01), (0.04, 0.1), (2.2, 0.0003)])
def test_off_grid_lookup_matches_interpolate(tmp_path, slew, load):
    """Off the grid and outside it, OpenSTA's lookup on a curved table matches
    interpolate(), the late table on the max path and the early one on the min path."""
    lib = synthetic.synthetic_library()
    tables = _arc(lib, "A").tables
    for k, tab in list(tables.items()):
        s, c = tab.index_1[:, None], tab.index_2[None, :]
        scale = 1.0 + 0.37 * ("fall" in k) + 0.11 * ("sigma" in k) - 0.45 * k.endswith(".early")
        tables[k] = Table(tab.index_1, tab.index_2,
                          scale * (0.01 + 0.3 * np.sqrt(s) + 2.0 * c ** 0.8 + 0.5 * np.sqrt(s * c)))
    write_liberty(lib, tmp_path / "lithe_test.lib")
    (tmp_path / "one.v").write_text(NETLIST.format(cell=lib.cells[0].name))
    got, out = run_pocv(tmp_path, "A", slew, load)
    for (delay, edge), g in got.items():
        sigma_type = PATHS[delay][0]
        assert _rel(g["mean"], interpolate(tables[f"cell_{edge}"], slew, load)) < 1e-5, out
        assert _rel(g["sigma"], interpolate(tables[f"ocv_sigma_cell_{edge}.{sigma_type}"], slew, load)) < 1e-5, out
