"""`lithe-sigma check`: the written Liberty's sigma tables, read back and interpolated at each unseen
point, against the finite-difference reference; every measured miss listed in signoff/pending, and no
stale miss row. On the synthetic library (formula tables), with references placed just inside and just
past the gate."""
import importlib.util
import json
from pathlib import Path

import pytest

from lithe_sigma import cli
from lithe_sigma.liberty.table import interpolate
from lithe_sigma.liberty.write import write_liberty

HERE = Path(__file__).parent
_spec = importlib.util.spec_from_file_location("synthetic", HERE / "cases" / "liberty" / "synthetic.py")
synthetic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(synthetic)
CELL = synthetic.CELL
MISS = "miss:nand3_1/B.ocv_sigma_cell_fall/std/tt_025C_1v80"
TODO = "todo:montecarlo  the Monte Carlo reference is not built yet\n"


def setup(tmp_path, monkeypatch, scale, drop=None, misses=(), pending=TODO):
    """A results file whose references are the written A/ocv_sigma_cell_rise table values at two off-grid
    points divided by `scale` (so the table misses by scale - 1)."""
    lib = synthetic.synthetic_library()
    y = [p for p in lib.cells[0].pins if p.name == "Y"][0]
    if drop:
        for t in y.timings:
            t.tables.pop(drop, None)
    path = write_liberty(lib, tmp_path / "lithe_test.lib")
    table = [t for t in y.timings if t.related_pin == "A"][0].tables["ocv_sigma_cell_rise"]
    refs = []
    for slew_ns, load_pf in ((0.0317, 0.0051), (1.2, 0.11)):
        value = interpolate(table, slew_ns, load_pf) * 1e-9
        refs.append({"arc": "a_rise", "related": "A", "kind": "ocv_sigma_cell_rise", "slew_s": slew_ns * 1e-9,
                     "load_f": load_pf * 1e-12, "sigma_fd_s": value / scale, "sigma_surrogate_s": value})
    # every other written table gets a reference equal to its own value at one point
    for t in y.timings:
        for kind, tab in t.tables.items():
            if kind.startswith("ocv_sigma") and (t.related_pin, kind) != ("A", "ocv_sigma_cell_rise"):
                v = interpolate(tab, 0.1, 0.01) * 1e-9
                refs.append({"arc": f"{t.related_pin}_x", "related": t.related_pin, "kind": kind, "slew_s": 0.1e-9,
                             "load_f": 0.01e-12, "sigma_fd_s": v, "sigma_surrogate_s": v})
    results = tmp_path / "results"
    results.mkdir()
    (results / "nand3_1-std-tt_025C_1v80.json").write_text(json.dumps(
        {"liberty": str(path), "cell_name": CELL, "fd_reference": refs, "misses": [{"key": k} for k in misses]}))
    (tmp_path / "pending").write_text(pending)
    monkeypatch.setattr(cli, "RESULTS", results)
    monkeypatch.setattr(cli, "PENDING", tmp_path / "pending")


@pytest.mark.parametrize("scale,code", [(1.0499, 0), (1.0501, 1), (0.9501, 0), (0.9499, 1)])
def test_just_inside_and_just_past_the_gate(tmp_path, monkeypatch, scale, code):
    # the table values here are well above 4 ps, so 5 % of the reference governs: predicted = scale x reference
    setup(tmp_path, monkeypatch, scale)
    assert cli.main(["check"]) == code


def test_a_miss_not_listed_fails_and_a_listed_one_passes(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0, misses=[MISS])
    assert cli.main(["check"]) == 1
    (tmp_path / "b").mkdir()
    setup(tmp_path / "b", monkeypatch, 1.0, misses=[MISS],
          pending=TODO + f"{MISS}  measured: worst +7.1 % (2.1 ps); left out of the Liberty\n")
    assert cli.main(["check"]) == 0


def test_a_stale_miss_row_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0, pending=TODO + f"{MISS}  measured: worst +7.1 % (2.1 ps); left out\n")
    assert cli.main(["check"]) == 1


def test_a_written_table_without_reference_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0)
    summary = json.loads((cli.RESULTS / "nand3_1-std-tt_025C_1v80.json").read_text())
    summary["fd_reference"] = [r for r in summary["fd_reference"] if r["kind"] != "ocv_sigma_fall_transition"]
    (cli.RESULTS / "nand3_1-std-tt_025C_1v80.json").write_text(json.dumps(summary))
    assert cli.main(["check"]) == 1


def test_missing_results_or_pending_or_garbled_liberty_fail(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0)
    (tmp_path / "pending").unlink()
    with pytest.raises(cli.pending_list.PendingError):
        cli.main(["check"])
    (tmp_path / "c").mkdir()
    setup(tmp_path / "c", monkeypatch, 1.0)
    lib = tmp_path / "c" / "lithe_test.lib"
    lib.write_text(lib.read_text()[: len(lib.read_text()) // 2])
    with pytest.raises(Exception):
        cli.main(["check"])
    monkeypatch.setattr(cli, "RESULTS", tmp_path / "none")
    with pytest.raises(SystemExit):
        cli.main(["check"])
