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

from lithe_sigma import cli, sampling
from lithe_sigma.liberty.read import sigma_tables
from lithe_sigma.liberty.table import Table, interpolate, log_midpoints
from lithe_sigma.surrogate.quantiles import P_MINUS, P_PLUS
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
# the fast, light and the slow, heavy check point
CHECK_POINTS = [(0.0317e-9, 0.0051e-12), (1.2e-9, 0.11e-12)]
Z = [float(z) for z in np.linspace(-2.5, 2.5, 200)]


def _place(tmp_path, monkeypatch, pending):
    (tmp_path / "results").mkdir(exist_ok=True)
    (tmp_path / "pending").write_text(pending)
    monkeypatch.setattr(cli, "RESULTS", tmp_path / "results")
    monkeypatch.setattr(cli, "LIB_DIR", tmp_path / "lib")
    monkeypatch.setattr(cli, "PENDING", tmp_path / "pending")


def _draws(early, late, centre=1e-10):
    """200 draws whose Hazen quantiles give exactly `early` and `late`: ranks 1 to 100 fall by a fixed step
    below the median, ranks 101 to 200 rise by another above it."""
    down = early / (100 - (200 * P_MINUS + 0.5))
    up = late / (200 * P_PLUS + 0.5 - 101)
    return [centre + (k - 100) * down if k <= 100 else centre + (k - 101) * up for k in range(1, 201)]


def _edge(kind):
    return "rise" if kind.split(".")[0].endswith(("cell_rise", "rise_transition")) else "fall"


def _summary(lib_name, tables, ns, pf, written=None, misses=(), check_points=CHECK_POINTS, targets=None):
    """Results for the library tables {(pin, kind): Table}: a direct reference equal to each table at every
    grid point and log-midpoint, and a Monte Carlo at the check points whose draws give each table's own
    value, or the value `targets` gives for (pin, kind, check point index)."""
    any_table = next(iter(tables.values()))
    i1, i2 = [x * ns for x in any_table.index_1], [x * pf for x in any_table.index_2]
    points = [(s, c) for s in i1 for c in i2] + [(float(s), float(c)) for s in log_midpoints(i1) for c in log_midpoints(i2)]
    refs = []
    for (pin, kind), table in tables.items():
        for s, c in points:
            v = interpolate(table, s / ns, c / pf) * ns
            refs.append({"arc": f"{pin.lower()}_{_edge(kind)}", "related": pin, "kind": kind, "slew_s": s, "load_f": c,
                         "sigma_reference_s": v, "sigma_surrogate_s": v})
    draws, rows = [], []
    for pin in sorted({pin for pin, _kind in tables}):
        for edge in ("rise", "fall"):
            for k, (s, c) in enumerate(check_points):
                values = {}
                for name, kind in (("delay", f"ocv_sigma_cell_{edge}"), ("transition", f"ocv_sigma_{edge}_transition")):
                    sigma = {}
                    for typ in ("early", "late"):
                        table = tables.get((pin, f"{kind}.{typ}"))
                        sigma[typ] = 1e-12 if table is None else interpolate(table, s / ns, c / pf) * ns
                        if targets and (pin, f"{kind}.{typ}", k) in targets:
                            sigma[typ] = targets[(pin, f"{kind}.{typ}", k)]
                    values[name] = _draws(sigma["early"], sigma["late"])
                    est = sampling.estimate(values[name])
                    for typ in ("early", "late"):
                        if (pin, f"{kind}.{typ}") in tables:
                            rows.append({"arc": f"{pin.lower()}_{edge}", "related": pin, "kind": f"{kind}.{typ}",
                                         "slew_s": s, "load_f": c, "mc_s": getattr(est, typ)})
                draws.append({"arc": f"{pin.lower()}_{edge}", "related": pin, "slew_s": s, "load_f": c,
                              "delay_s": values["delay"], "transition_s": values["transition"]})
    written = sorted([list(k) for k in tables]) if written is None else written
    return {"liberty": lib_name, "cell_name": CELL, "index_1_s": i1, "index_2_f": i2, "references": refs,
            "written_tables": written, "misses": [{"key": k} for k in misses],
            "montecarlo": {"check_points": [list(p) for p in check_points], "z": Z, "draws": draws, "rows": rows}}


def setup(tmp_path, monkeypatch, scale, drop=None, misses=(), pending=TODO, library=None, mc_scale=1.0, mc_shift=0.0):
    """Results for the synthetic library whose direct reference for A ocv_sigma_cell_rise.late at the last
    grid point and the last cell's midpoint is the table divided by `scale`, so the table misses by
    scale - 1 there. The Monte Carlo of the same table is its value plus `mc_shift` at the fast, light check
    point and divided by `mc_scale` at the slow, heavy one. `drop` leaves a table the run wrote out of the
    library."""
    _place(tmp_path, monkeypatch, pending)
    lib = library or synthetic.synthetic_library()
    y = [p for p in lib.cells[0].pins if p.name == "Y"][0]
    ns, pf = lib.header.to_seconds(1.0), lib.header.to_farads(1.0)
    tables = {(t.related_pin, kind): tab for t in y.timings for kind, tab in t.tables.items() if kind.startswith("ocv_sigma")}
    late = tables[("A", "ocv_sigma_cell_rise.late")]
    targets = {("A", "ocv_sigma_cell_rise.late", 0): interpolate(late, CHECK_POINTS[0][0] / ns, CHECK_POINTS[0][1] / pf) * ns + mc_shift,
               ("A", "ocv_sigma_cell_rise.late", 1): interpolate(late, CHECK_POINTS[1][0] / ns, CHECK_POINTS[1][1] / pf) * ns / mc_scale}
    summary = _summary("lithe_test.lib", tables, ns, pf, misses=misses, targets=targets)
    i1, i2 = summary["index_1_s"], summary["index_2_f"]
    scaled = {(i1[-1], i2[-1]), (float(log_midpoints(i1)[-1]), float(log_midpoints(i2)[-1]))}
    for ref in summary["references"]:
        if (ref["related"], ref["kind"]) == ("A", "ocv_sigma_cell_rise.late") and (ref["slew_s"], ref["load_f"]) in scaled:
            ref["sigma_reference_s"] /= scale
    if drop:
        for t in y.timings:
            t.tables.pop(drop, None)
    (tmp_path / "lib").mkdir()
    write_liberty(lib, tmp_path / "lib" / "lithe_test.lib")
    (tmp_path / "results" / RESULTS_NAME).write_text(json.dumps(summary))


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
    assert ["A", "ocv_sigma_fall_transition.late"] in json.loads((cli.RESULTS / RESULTS_NAME).read_text())["written_tables"]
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
    summary = _summary(SAMPLE.name, tables, 1e-9, 1e-12)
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


def _edit(change):
    summary = json.loads((cli.RESULTS / RESULTS_NAME).read_text())
    change(summary)
    (cli.RESULTS / RESULTS_NAME).write_text(json.dumps(summary))


@pytest.mark.parametrize("which", ["grid", "midpoint"])
def test_one_direct_point_short_fails(tmp_path, monkeypatch, which):
    setup(tmp_path, monkeypatch, 1.0)
    assert cli.main(["check"]) == 0
    summary = json.loads((cli.RESULTS / RESULTS_NAME).read_text())
    i1, i2 = summary["index_1_s"], summary["index_2_f"]
    point = (i1[3], i2[0]) if which == "grid" else (float(log_midpoints(i1)[-1]), float(log_midpoints(i2)[2]))

    def drop(s):
        s["references"] = [r for r in s["references"] if not (
            (r["related"], r["kind"]) == ("B", "ocv_sigma_cell_fall.early") and (r["slew_s"], r["load_f"]) == point)]
        assert len(s["references"]) == len(summary["references"]) - 1
    _edit(drop)
    assert cli.main(["check"]) == 1


def test_one_montecarlo_check_point_short_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, 1.0)

    def drop(s):
        rows = s["montecarlo"]["rows"]
        s["montecarlo"]["rows"] = [r for r in rows if not (
            (r["related"], r["kind"]) == ("C", "ocv_sigma_rise_transition.late") and r["slew_s"] == CHECK_POINTS[1][0])]
        assert len(s["montecarlo"]["rows"]) == len(rows) - 1
    _edit(drop)
    assert cli.main(["check"]) == 1


@pytest.mark.parametrize("change", [
    lambda s: s.pop("index_1_s"),
    lambda s: s.update(index_2_f=s["index_2_f"][::-1]),
    lambda s: s["montecarlo"].pop("draws"),
    lambda s: s["montecarlo"].pop("check_points"),
    lambda s: s["montecarlo"].update(check_points=[]),
    lambda s: s["montecarlo"]["draws"][0]["delay_s"].pop(),
    lambda s: s["montecarlo"]["draws"][0]["transition_s"].__setitem__(5, "slow"),
])
def test_a_missing_or_garbled_grid_or_draws_fail(tmp_path, monkeypatch, change):
    setup(tmp_path, monkeypatch, 1.0)
    _edit(change)
    assert cli.main(["check"]) == 1


def test_the_montecarlo_gate_takes_the_draws_not_the_recorded_value(tmp_path, monkeypatch, capsys):
    """Draws 20 % under the A late table fail, even where the row the run recorded holds the table's own
    value, as a gate taken on the surrogate would."""
    setup(tmp_path, monkeypatch, 1.0, mc_scale=1.2)
    assert cli.main(["check"]) == 1

    def as_if_surrogate(s):
        for r in s["montecarlo"]["rows"]:
            if (r["related"], r["kind"], r["slew_s"]) == ("A", "ocv_sigma_cell_rise.late", CHECK_POINTS[1][0]):
                r["mc_s"] *= 1.2
    _edit(as_if_surrogate)
    capsys.readouterr()
    assert cli.main(["check"]) == 1
    out = capsys.readouterr().out
    assert "but its draws give" in out and "FAIL a_rise ocv_sigma_cell_rise.late: 2 Monte Carlo check points" in out


def test_early_and_late_of_the_draws_are_told_apart(tmp_path, monkeypatch, capsys):
    """A rise delay's draws mirrored about their median, with the rows recorded to match, fail both the
    early and the late cell_rise table of pin A, whose late is about twice its early."""
    setup(tmp_path, monkeypatch, 1.0)
    assert cli.main(["check"]) == 0

    def mirror(s):
        draws = {}
        for d in s["montecarlo"]["draws"]:
            if d["arc"] == "a_rise":
                centre = sampling.estimate(d["delay_s"]).q0
                d["delay_s"] = [2 * centre - v for v in d["delay_s"]]
                draws[d["slew_s"]] = sampling.estimate(d["delay_s"])
        for r in s["montecarlo"]["rows"]:
            if r["arc"] == "a_rise" and r["kind"].startswith("ocv_sigma_cell_rise."):
                r["mc_s"] = getattr(draws[r["slew_s"]], r["kind"].rsplit(".", 1)[1])
    _edit(mirror)
    capsys.readouterr()
    assert cli.main(["check"]) == 1
    out = capsys.readouterr().out
    assert "but its draws give" not in out
    assert "FAIL a_rise ocv_sigma_cell_rise.early" in out and "FAIL a_rise ocv_sigma_cell_rise.late" in out
