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
    for m in re.finditer(r"^lithe_pocv edge=(\w+) mean=(\S+) sigma=(\S+) arrival=(\S+) quantile=(\S+)$",
                         out, re.M):
        result[m.group(1)] = {k: float(v) for k, v in
                              zip(("mean", "sigma", "arrival", "quantile"), m.groups()[1:])}
    assert sorted(result) == ["fall", "rise"], out
    return result, out


def _arc(lib, pin):
    y = [p for p in lib.cells[0].pins if p.name == "Y"][0]
    return [t for t in y.timings if t.related_pin == pin][0]


def _rel(a, b):
    return abs(a - b) / abs(b)


@pytest.mark.parametrize("pin,i,j", [("A", 3, 2), ("C", 5, 4), ("B", 1, 6)])
def test_pocv_sigma_is_table_entry(setup, pin, i, j):
    """OpenSTA's POCV sigma on a one-cell path is the ocv_sigma_cell_* entry at
    the grid point the path sits on."""
    lib, d = setup
    tables = _arc(lib, pin).tables
    grid = tables["ocv_sigma_cell_rise"]
    slew, load = float(grid.index_1[i]), float(grid.index_2[j])
    got, out = run_pocv(d, pin, slew, load)

    for edge in ("rise", "fall"):
        sigma = tables[f"ocv_sigma_cell_{edge}"].values
        mean = tables[f"cell_{edge}"].values
        other = tables[f"ocv_sigma_cell_{'fall' if edge == 'rise' else 'rise'}"].values
        want = sigma[i, j]
        # the other edge, a neighbouring point or a factor of 2 must each miss
        # by far more than the tolerance, so the case tells them apart
        assert _rel(other[i, j], want) > 10 * TOL
        for a, b in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
            if 0 <= a < sigma.shape[0] and 0 <= b < sigma.shape[1]:
                assert _rel(sigma[a, b], want) > 2 * TOL

        g = got[edge]
        assert _rel(g["sigma"], want) < TOL, (edge, g, want, out)
        for wrong in (2.0 * want, 0.5 * want, other[i, j]):
            assert _rel(g["sigma"], wrong) > TOL, (edge, g, wrong, out)
        assert _rel(g["mean"], mean[i, j]) < TOL, (edge, g, mean[i, j], out)
        assert _rel(g["arrival"], mean[i, j] + QUANTILE * want) < TOL, (edge, g, out)


@pytest.mark.parametrize("slew,load", [(0.2, 0.01), (0.04, 0.1), (2.2, 0.0003)])
def test_off_grid_lookup_matches_interpolate(tmp_path, slew, load):
    """Off the grid and outside it, OpenSTA's lookup on a curved table matches
    interpolate()."""
    lib = synthetic.synthetic_library()
    tables = _arc(lib, "A").tables
    for k, tab in list(tables.items()):
        s, c = tab.index_1[:, None], tab.index_2[None, :]
        scale = 1.0 + 0.37 * ("fall" in k) + 0.11 * ("sigma" in k)
        tables[k] = Table(tab.index_1, tab.index_2,
                          scale * (0.01 + 0.3 * np.sqrt(s) + 2.0 * c ** 0.8 + 0.5 * np.sqrt(s * c)))
    write_liberty(lib, tmp_path / "lithe_test.lib")
    (tmp_path / "one.v").write_text(NETLIST.format(cell=lib.cells[0].name))
    got, out = run_pocv(tmp_path, "A", slew, load)
    for edge in ("rise", "fall"):
        assert _rel(got[edge]["mean"], interpolate(tables[f"cell_{edge}"], slew, load)) < 1e-5, out
        assert _rel(got[edge]["sigma"], interpolate(tables[f"ocv_sigma_cell_{edge}"], slew, load)) < 1e-5, out
