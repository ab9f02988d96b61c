"""One Liberty per flavour and corner, written from every cell whose results stand in the results
folder, so that a run of one cell keeps the cells characterised before it."""
import copy
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from lithe_sigma import cli
from lithe_sigma.liberty.read import timing_tables
from lithe_sigma.stages import library, sensitivity

HERE = Path(__file__).parent
_spec = importlib.util.spec_from_file_location("synthetic", HERE / "cases" / "liberty" / "synthetic.py")
synthetic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(synthetic)


def record(name: str, scale: float) -> dict:
    cell = copy.deepcopy(synthetic.synthetic_library().cells[0])
    cell.name = name
    for pin in cell.pins:
        for t in pin.timings:
            for table in t.tables.values():
                table.values = table.values * scale
    return {"cell": library._plain(cell), "comment": [f"{name}: synthetic tables, scaled by {scale}."]}


def place(results: Path, cell: str, name: str, scale: float):
    results.mkdir(parents=True, exist_ok=True)
    (results / f"{cell}-std-tt_025C_1v80.json").write_text(json.dumps({"cell_record": record(name, scale)}))


def test_the_library_holds_every_cell_with_results(tmp_path):
    results, lib_dir = tmp_path / "results", tmp_path / "lib"
    place(results, "nand3_1", "sky130_fd_sc_hd__nand3_1", 1.0)
    first = library.write_library("std", "tt_025C_1v80", results, lib_dir)
    place(results, "nor3_1", "sky130_fd_sc_hd__nor3_1", 2.0)
    second = library.write_library("std", "tt_025C_1v80", results, lib_dir)
    assert first == second == lib_dir / "lithe_hd_std__tt_025C_1v80.lib"
    text = second.read_text()
    assert text.count("\n  cell (") == 2
    a = timing_tables(second, "sky130_fd_sc_hd__nand3_1")
    b = timing_tables(second, "sky130_fd_sc_hd__nor3_1")
    key = ("A", "cell_rise")
    assert np.allclose(b[key].values, 2.0 * a[key].values, rtol=1e-9)
    assert "scaled by 1.0" in text and "scaled by 2.0" in text


def test_other_flavours_and_corners_stay_out(tmp_path):
    results = tmp_path / "results"
    place(results, "nand3_1", "sky130_fd_sc_hd__nand3_1", 1.0)
    (results / "nor3_1-std-ss_100C_1v60.json").write_text(json.dumps({"cell_record": record("other", 1.0)}))
    lib = library.write_library("std", "tt_025C_1v80", results, tmp_path / "lib")
    assert lib.read_text().count("\n  cell (") == 1


def test_no_results_or_a_result_without_its_cell_fails_and_keeps_the_last_library(tmp_path):
    results, lib_dir = tmp_path / "results", tmp_path / "lib"
    results.mkdir()
    with pytest.raises(RuntimeError, match="no results"):
        library.write_library("std", "tt_025C_1v80", results, lib_dir)
    place(results, "nand3_1", "sky130_fd_sc_hd__nand3_1", 1.0)
    lib = library.write_library("std", "tt_025C_1v80", results, lib_dir)
    before = lib.read_text()
    (results / "nor3_1-std-tt_025C_1v80.json").write_text(json.dumps({"cell": "nor3_1"}))
    with pytest.raises(RuntimeError, match="no cell record"):
        library.write_library("std", "tt_025C_1v80", results, lib_dir)
    assert lib.read_text() == before
    assert sorted(p.name for p in lib_dir.iterdir()) == [lib.name]


def test_run_takes_several_cells(monkeypatch):
    seen = {}
    monkeypatch.setattr(cli, "run", lambda args: seen.setdefault("cells", args.cell) and 0)
    cli.main(["run", "--cell", "nand3_1", "--cell", "nor3_1"])
    assert seen["cells"] == ["nand3_1", "nor3_1"]
    seen.clear()
    cli.main(["run"])
    assert seen["cells"] == ["nand3_1"]


def test_the_header_names_the_function_that_made_the_node_delays():
    from lithe_sigma.surrogate import trajectory
    text = library.method_text(trajectory.point_nodes)
    first = trajectory.point_nodes.__doc__.strip().split("\n\n")[0]
    assert text == "lithe_sigma.surrogate.trajectory.point_nodes: " + " ".join(first.split())
    assert sensitivity.METHOD is trajectory.point_nodes
    assert "Gauss" not in text


def test_a_method_function_without_a_docstring_fails():
    def slopes(ng, bench, load, tables):
        return {}
    with pytest.raises(RuntimeError, match="no docstring"):
        library.method_text(slopes)
