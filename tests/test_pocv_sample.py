import shutil
from pathlib import Path

import pytest

from lithe_sigma.liberty.read import timing_tables
from test_sta_pocv import NETLIST, QUANTILE, TOL, _rel, run_pocv

SAMPLE = Path(__file__).resolve().parent.parent / "libs" / "samples" / "lithe_hd_std__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__nand3_1"


@pytest.mark.parametrize("pin,i,j", [("A", 3, 4), ("C", 8, 2)])
def test_sample_pocv_sigma_is_table_entry(tmp_path, pin, i, j):
    """OpenSTA with POCV on a one-cell path through the sample Liberty reports, at a grid point, that
    point's ocv_sigma_cell_* entry, and the arrival at quantile 3 is mean + 3 sigma of the table values."""
    assert SAMPLE.exists(), f"{SAMPLE} is missing"
    nominal, sigma = timing_tables(SAMPLE, CELL), timing_tables(SAMPLE, CELL, "ocv_sigma_")
    shutil.copy(SAMPLE, tmp_path / "lithe_test.lib")
    (tmp_path / "one.v").write_text(NETLIST.format(cell=CELL))
    grid = sigma[(pin, "ocv_sigma_cell_rise")]
    slew, load = float(grid.index_1[i]), float(grid.index_2[j])
    got, out = run_pocv(tmp_path, pin, slew, load)
    for edge in ("rise", "fall"):
        want = sigma[(pin, f"ocv_sigma_cell_{edge}")].values[i, j]
        other = sigma[(pin, f"ocv_sigma_cell_{'fall' if edge == 'rise' else 'rise'}")].values[i, j]
        mean = nominal[(pin, f"cell_{edge}")].values[i, j]
        g = got[edge]
        assert _rel(g["sigma"], want) < TOL, (edge, g, want, out)
        assert _rel(g["mean"], mean) < TOL, (edge, g, mean, out)
        assert _rel(g["arrival"], mean + QUANTILE * want) < TOL, (edge, g, out)
        # the other edge's entry, or the right one doubled or halved, fails the same comparisons
        assert _rel(g["sigma"], other) >= TOL, (edge, g, other, want)
        for wrong in (other, 2 * want, want / 2):
            assert _rel(g["arrival"], mean + QUANTILE * wrong) >= TOL, (edge, g, wrong, want)
