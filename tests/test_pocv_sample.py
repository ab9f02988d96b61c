import shutil
from pathlib import Path

import pytest

from lithe_sigma.liberty.read import timing_tables
from test_sta_pocv import NETLIST, PATHS, QUANTILE, TOL, _rel, run_pocv

SAMPLE = Path(__file__).resolve().parent.parent / "libs" / "samples" / "lithe_hd_std__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__nand3_1"


@pytest.mark.parametrize("pin,i,j", [("A", 3, 4), ("B", 8, 2), ("C", 8, 2)])
def test_sample_pocv_sigma_is_table_entry(tmp_path, pin, i, j):
    """OpenSTA with POCV on a one-cell path through the sample Liberty reports, at a grid point, the
    late ocv_sigma_cell_* entry on the max path and the early one on the min path, and the arrival at
    quantile 3 is mean + 3 late sigma or mean - 3 early sigma. A table the sample left out is skipped
    in the comparison, and a pin with neither edge written fails."""
    assert SAMPLE.exists(), f"{SAMPLE} is missing"
    nominal, sigma = timing_tables(SAMPLE, CELL), timing_tables(SAMPLE, CELL, "ocv_sigma_")
    shutil.copy(SAMPLE, tmp_path / "lithe_test.lib")
    (tmp_path / "one.v").write_text(NETLIST.format(cell=CELL))
    grid = nominal[(pin, "cell_rise")]
    slew, load = float(grid.index_1[i]), float(grid.index_2[j])
    got, out = run_pocv(tmp_path, pin, slew, load)
    compared = 0
    for (delay, edge), g in got.items():
        sigma_type, sign = PATHS[delay]
        mean = nominal[(pin, f"cell_{edge}")].values[i, j]
        assert _rel(g["mean"], mean) < TOL, (delay, edge, g, mean, out)
        key = (pin, f"ocv_sigma_cell_{edge}.{sigma_type}")
        if key not in sigma:
            continue
        want = sigma[key].values[i, j]
        other = sigma.get((pin, f"ocv_sigma_cell_{edge}.{PATHS['min' if delay == 'max' else 'max'][0]}"))
        assert _rel(g["sigma"], want) < TOL, (delay, edge, g, want, out)
        assert _rel(g["arrival"], mean + sign * QUANTILE * want) < TOL, (delay, edge, g, out)
        # the other type's entry, or the right one doubled or halved, fails the same comparison
        wrongs = [2 * want, want / 2] + ([other.values[i, j]] if other is not None else [])
        for wrong in wrongs:
            if _rel(wrong, want) > 10 * TOL:
                assert _rel(g["arrival"], mean + sign * QUANTILE * wrong) >= TOL, (delay, edge, g, wrong, want)
        compared += 1
    assert compared, f"the sample holds no ocv_sigma_cell table of pin {pin}"
