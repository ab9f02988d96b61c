"""`lithe-sigma check` on the synthetic library (formula tables) and on the committed sample, with
references placed just inside and just past the gate."""
import dataclasses
import importlib.util
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lithe_sigma import cli
from lithe_sigma.liberty.read import sigma_tables
from lithe_sigma.liberty.table import Table, interpolate
from lithe_sigma.liberty.write import write_liberty

HERE = Path(__file__).parent
SAMPLE = HERE.parent / "libs" / "samples" / "lithe_hd_std__tt_025C_1v80.lib"
_spec = importlib.util.spec_from_file_location("synthetic", HERE / "cases" / "liberty" / "synthetic.py")
synthetic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(synthetic)
CELL = synthetic.CELL
RESULTS_NAME = "nand3_1-std-tt_025C_1v80.json"
MISS = "miss:nand3_1/B.ocv_sigma_cell_fall.early/std/tt_025C_1v80"
TODO = "todo:window  the design window is not built yet\n"


def _place(tmp_path, monkeypatch, pending):
    (tmp_path / "results").mkdir(exist_ok=True)
    (tmp_path / "pending").write_text(pending)
    monkeypatch.setattr(cli, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(cli, "LIB_DIR", tmp_path / "lib")
    monkeypatch.setattr(cli, "PENDING", tmp_path / "pending")


def _summary(lib_name, refs, written, misses=(), mc_rows=None):
    """Results whose Monte Carlo rows, unless given, sit at the references' points and equal the tables."""
    if mc_rows is None:
        mc_rows = [{"arc": r["arc"], "related": r["related"], "kind": r["kind"], "slew_s": r["slew_s"], "load_f": r["load_f"],
                    "mc_s": r["sigma_surrogate_s"]} for r in refs]
    return {"liberty": lib_name, "cell_name": CELL, "references": refs, "written_tables": sorted(written),
            "misses": [{"key": k} for k in misses], "montecarlo": {"rows": mc_rows}}


def setup(tmp_path, monkeypatch, scale, drop=None, misses=(), pending=TODO, library=None, mc_scale=1.0, mc_shift=0.0):
    """Results whose references are the written A ocv_sigma_cell_rise values at two off-grid points
    divided by `scale`, so the table misses by scale - 1; every other table gets its own value. The
    Monte Carlo rows hold the same table's value at the slow, heavy point divided by `mc_scale` and at the
    fast, light point plus `mc_shift`."""
    _place(tmp_path, monkeypatch, pending)
    lib = library or synthetic.synthetic_library()
    y = [p for p in lib.cells[0].pins if p.name == "Y"][0]
    if drop:
        for t in y.timings:
            t.tables.pop(drop, None)
    (tmp_path / "lib").mkdir()
    write_liberty(lib, tmp_path / "lib" / "lithe_test.lib")
    ns, pf = lib.header.to_seconds(1.0), lib.header.to_farads(1.0)
    table = [t for t in y.timings if t.related_pin == "A"][0].tables["ocv_sigma_cell_rise.late"]
    refs, written = [], []
    for slew_s, load_f in ((0.0317e-9, 0.0051e-12), (1.2e-9, 0.11e-12)):
        value = interpolate(table, slew_s / ns, load_f / pf) * ns
        refs.append({"arc": "a_rise", "related": "A", "kind": "ocv_sigma_cell_rise.late", "slew_s": slew_s,
                     "load_f": load_f, "sigma_reference_s": value / scale, "sigma_surrogate_s": value})
    for t in y.timings:
        for kind, tab in t.tables.items():
            if not kind.startswith("ocv_sigma"):
                continue
            written.append([t.related_pin, kind])
            if (t.related_pin, kind) != ("A", "ocv_sigma_cell_rise.late"):
                v = interpolate(tab, 0.1e-9 / ns, 0.01e-12 / pf) * ns
                refs.append({"arc": f"{t.related_pin}_x", "related": t.related_pin, "kind": kind, "slew_s": 0.1e-9,
                             "load_f": 0.01e-12, "sigma_reference_s": v, "sigma_surrogate_s": v})
    mc_rows = [{"arc": r["arc"], "related": r["related"], "kind": r["kind"], "slew_s": r["slew_s"], "load_f": r["load_f"],
                "mc_s": r["sigma_surrogate_s"]} for r in refs]
    mc_rows[0]["mc_s"] += mc_shift
    mc_rows[1]["mc_s"] /= mc_scale
    (tmp_path / "results" / RESULTS_NAME).write_text(json.dumps(_summary("lithe_test.lib", refs, written, misses, mc_rows)))


@pytest.mark.parametrize("scale,code", [(1.0499, 0), (1.0501, 1), (0.9501, 0), (0.9499, 1)])
def test_just_inside_and_just_past_the_gate(tmp_path, monkeypatch, scale, code):
    # the table values here are well above 4 ps, so 5 % of the reference governs
    setup(tmp_path, monkeypatch, scale)
    assert cli.main(["check"]) == code


@pytest.mark.parametrize("mc_scale,code", [(1.0999, 0), (1.1001, 1), (0.9001, 0), (0.8999, 1)])
def test_just_inside_and_just_past_the_monte_carlo_bound(tmp_path, monkeypatch, mc_scale, code):
    # 94.6 ps at the slow, heavy point, so 10 % governs
    setup(tmp_path, monkeypatch, 1.0, mc_scale=mc_scale)
    assert cli.main(["check"]) == code


@pytest.mark.parametrize("mc_shift,code", [(0.49e-12, 0), (0.51e-12, 1), (-0.49e-12, 0), (-0.51e-12, 1)])
def test_just_inside_and_just_past_the_monte_carlo_floor(tmp_path, monkeypatch, mc_shift, code):
    # 3.84 ps at the fast, light point, so 0.5 ps governs
    setup(tmp_path, monkeypatch, 1.0, mc_shift=mc_shift)
    assert cli.main(["check"]) == code


def test_results_without_monte_carlo_or_a_written_table_without_its_rows_fail(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0)
    summary = json.loads((cli.RESULTS / RESULTS_NAME).read_text())
    assert cli.main(["check"]) == 0
    (cli.RESULTS / RESULTS_NAME).write_text(json.dumps({k: v for k, v in summary.items() if k != "montecarlo"}))
    assert cli.main(["check"]) == 1
    rows = [r for r in summary["montecarlo"]["rows"] if r["kind"] != "ocv_sigma_fall_transition.late"]
    (cli.RESULTS / RESULTS_NAME).write_text(json.dumps(dict(summary, montecarlo={"rows": rows})))
    assert cli.main(["check"]) == 1


def test_the_library_units_are_read(tmp_path, monkeypatch):
    """A library in ps and fF: the same tables scaled by 1000 pass; read as ns and pF they would not."""
    lib = synthetic.synthetic_library()
    lib.header = dataclasses.replace(lib.header, time_unit="1ps", capacitive_load_unit=(1.0, "ff"))
    for pin in lib.cells[0].pins:
        if pin.capacitance is not None:
            pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = (
                1e3 * pin.capacitance, 1e3 * pin.rise_capacitance, 1e3 * pin.fall_capacitance)
        for t in pin.timings:
            t.tables = {k: Table(1e3 * v.index_1, 1e3 * v.index_2, 1e3 * v.values) for k, v in t.tables.items()}
    setup(tmp_path, monkeypatch, 1.0, library=lib)
    text = (tmp_path / "lib" / "lithe_test.lib").read_text()
    assert 'time_unit : "1ps"' in text and 'capacitive_load_unit (1, "ff")' in text
    assert cli.main(["check"]) == 0
    ps_table = sigma_tables(tmp_path / "lib" / "lithe_test.lib", CELL)[("A", "ocv_sigma_cell_rise.late")]
    ref = json.loads((cli.RESULTS / RESULTS_NAME).read_text())["references"][0]
    as_if_ns = interpolate(ps_table, ref["slew_s"] * 1e9, ref["load_f"] * 1e12) * 1e-9
    assert abs(as_if_ns / ref["sigma_reference_s"] - 1) > 0.5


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
    summary = json.loads((cli.RESULTS / RESULTS_NAME).read_text())
    summary["references"] = [r for r in summary["references"] if r["kind"] != "ocv_sigma_fall_transition.late"]
    (cli.RESULTS / RESULTS_NAME).write_text(json.dumps(summary))
    assert cli.main(["check"]) == 1


def test_a_table_the_run_wrote_but_the_library_lost_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0, drop="ocv_sigma_fall_transition.late")
    summary = json.loads((cli.RESULTS / RESULTS_NAME).read_text())
    summary["written_tables"].append(["A", "ocv_sigma_fall_transition.late"])
    (cli.RESULTS / RESULTS_NAME).write_text(json.dumps(summary))
    assert cli.main(["check"]) == 1


def test_a_table_in_the_library_the_run_did_not_write_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0)
    summary = json.loads((cli.RESULTS / RESULTS_NAME).read_text())
    summary["written_tables"].remove(["B", "ocv_sigma_cell_fall.early"])
    (cli.RESULTS / RESULTS_NAME).write_text(json.dumps(summary))
    assert cli.main(["check"]) == 1


def _drop_group(text: str, pin: str, kind: str) -> str:
    """The Liberty text with the `kind` group of pin's timing removed."""
    start = text.index(f'related_pin : "{pin}";')
    at = text.index(f"{kind} (", start)
    end = text.index("}", at) + 1
    return text[:at] + text[end:]


def test_the_sample_with_one_table_removed_fails(tmp_path, monkeypatch):
    """The committed sample, with references equal to its own table entries, passes; with one
    ocv_sigma group cut out of the text it fails."""
    assert SAMPLE.is_file(), f"{SAMPLE} is missing"
    _place(tmp_path, monkeypatch, TODO)
    (tmp_path / "lib").mkdir()
    shutil.copy(SAMPLE, tmp_path / "lib" / SAMPLE.name)
    tables = sigma_tables(SAMPLE, CELL)
    late = sorted(k for k in tables if k[1].endswith(".late"))
    assert late, f"{SAMPLE} holds no late sigma table"
    refs = []
    for (pin, kind), t in tables.items():
        i, j = len(t.index_1) // 2, len(t.index_2) // 2
        refs.append({"arc": f"{pin.lower()}_x", "related": pin, "kind": kind, "slew_s": t.index_1[i] * 1e-9,
                     "load_f": t.index_2[j] * 1e-12, "sigma_reference_s": t.values[i, j] * 1e-9,
                     "sigma_surrogate_s": t.values[i, j] * 1e-9})
    summary = _summary(SAMPLE.name, refs, [list(k) for k in tables])
    (tmp_path / "results" / RESULTS_NAME).write_text(json.dumps(summary))
    assert cli.main(["check"]) == 0
    lib = tmp_path / "lib" / SAMPLE.name
    pin, kind = late[0]
    # the writer puts the late table of a kind first, so the first group of that kind is the late one
    lib.write_text(_drop_group(lib.read_text(), pin, kind.split(".")[0]))
    assert (pin, kind) not in sigma_tables(lib, CELL)
    assert cli.main(["check"]) == 1


def test_every_sigma_group_removed_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0)
    lib = tmp_path / "lib" / "lithe_test.lib"
    lib.write_text(re.sub(r"\n\s*ocv_sigma_\w+ \([^)]*\) \{[^}]*\}", "", lib.read_text()))
    assert sigma_tables(lib, CELL) == {}
    assert cli.main(["check"]) == 1


def test_nominal_only_results_fail(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0)
    (cli.RESULTS / RESULTS_NAME).write_text(json.dumps({"nominal_only": True, "liberty": "lithe_test.lib"}))
    assert cli.main(["check"]) == 1


def test_missing_results_or_pending_or_garbled_liberty_fail(tmp_path, monkeypatch, capsys):
    setup(tmp_path, monkeypatch, 1.0)
    (tmp_path / "pending").unlink()
    assert cli.main(["check"]) == 2
    (tmp_path / "c").mkdir()
    setup(tmp_path / "c", monkeypatch, 1.0)
    lib = tmp_path / "c" / "lib" / "lithe_test.lib"
    lib.write_text(lib.read_text()[: len(lib.read_text()) // 2])
    assert cli.main(["check"]) == 1
    monkeypatch.setattr(cli, "RESULTS", tmp_path / "none")
    assert cli.main(["check"]) == 2
    assert cli.main(["check", "--cell", "nand3_1"]) == 2
    assert "no results" in capsys.readouterr().err
