import copy
import re

import pytest

from lithe_sigma.report.markdown import ci_times, cpu_ratio, first_order, point_costs, render

BLOCK = """== CPU time per step (seconds, children included)
make-test        user     50.0  sys     3.0  wall     40.0
sample           user    900.0  sys    10.0  wall    480.0
all              user    950.0  sys    13.0  wall      520
CI: pass"""

COMMIT = "0123456789abcdef0123456789abcdef01234567"
FIT = {"width": 0.65, "vt_rms_mV": 11.2, "idsat_rms_pct": 3.0, "idsat_max_pct": 11.0, "dvt_dl_vdd": -0.144,
       "S_per_um": 3.688,
       "params": {"K": 9.2e-05, "dL": -0.108, "alpha": 1.59, "vt_long": 0.55, "a_h": 0.24, "lam_h": 0.24,
                  "a_s": 5.3e-08, "eta": 0.099, "lam_s": 0.24},
       "stderr": {"K": 2.8e-07, "dL": 0.001, "alpha": 0.0056, "vt_long": 0.034, "a_h": 5.8e3, "lam_h": 41.0,
                  "a_s": 6.0e3, "eta": 0.046, "lam_s": 0.14},
       "at_bound": ["s_s", "a_s"], "undetermined": ["a_h", "lam_h", "a_s"]}

# figures trimmed from a nand3_1 std tt run, rounded
ON = {"points": 121, "failing": 4, "worst_rel": -0.0598, "worst_ps": -0.2548, "worst_slew_ps": 1500.0,
      "worst_load_ff": 1.28858, "median_rel": 0.0172}
BETWEEN = {"points": 100, "failing": 8, "worst_rel": 0.5216, "worst_ps": 0.7128, "worst_slew_ps": 1217.37,
           "worst_load_ff": 1.6327, "median_rel": 0.0118}
VERDICT = {"arc": "a_fall_b1c1", "kind": "ocv_sigma_cell_fall.early", "passed": False, "points": 221, "failing": 12,
           "worst_rel": 0.5216, "worst_ps": 0.7128, "worst_slew_ps": 1217.37, "worst_load_ff": 1.6327,
           "median_rel": 0.0150, "on": ON, "between": BETWEEN}
PASSED = {"arc": "c_fall_a1b1", "kind": "ocv_sigma_fall_transition.early", "passed": True, "points": 221, "failing": 0,
          "worst_rel": 0.573, "worst_ps": 0.114, "worst_slew_ps": 1500.0, "worst_load_ff": 1.28858, "median_rel": 0.024,
          "on": dict(ON, failing=0, worst_rel=0.573, worst_ps=0.114, median_rel=0.025),
          "between": dict(BETWEEN, failing=0, worst_rel=0.267, worst_ps=0.2, worst_slew_ps=1217.37, worst_load_ff=17.41,
                          median_rel=0.024)}
WRITTEN = {"arc": "a_fall_b1c1", "kind": "ocv_sigma_cell_fall.late", "passed": True, "points": 221, "failing": 0,
           "worst_rel": 0.031, "worst_ps": 0.041, "worst_slew_ps": 1500.0, "worst_load_ff": 1.28858, "median_rel": 0.004,
           "on": dict(ON, failing=0, worst_rel=0.031, worst_ps=0.041, median_rel=0.004),
           "between": dict(BETWEEN, failing=0, worst_rel=0.024, worst_ps=0.03, median_rel=0.005)}
COMPACT = {"arc": "a_fall_b1c1", "kind": "ocv_sigma_cell_fall.late", "passed": False, "points": 116, "failing": 65,
           "worst_rel": 7.5624, "worst_ps": 2.5551, "worst_slew_ps": 1500.0, "worst_load_ff": 1.28858, "median_rel": 0.1415}
MISS = {"key": "miss:nand3_1/A.ocv_sigma_cell_fall.early/std/tt_025C_1v80", "arc": "a_fall_b1c1",
        "kind": "ocv_sigma_cell_fall.early", "failing": 12, "points": 221, "worst_rel": 0.5216, "worst_ps": 0.7128,
        "at_slew_ps": 1217.37, "at_load_ff": 1.6327, "predicted_ps": 2.0793, "reference_ps": 1.3665, "median_rel": 0.0150}
# met the direct reference and missed the Monte Carlo, so left out
MISS_MC = {"key": "miss:nand3_1/C.ocv_sigma_fall_transition.early/std/tt_025C_1v80", "arc": "c_fall_a1b1",
           "kind": "ocv_sigma_fall_transition.early",
           "montecarlo": {"failing": 1, "points": 3, "worst_rel": 0.125, "worst_ps": 1.0, "at_slew_ps": 1500.0,
                          "at_load_ff": 1.28858, "predicted_ps": 9.0, "reference_ps": 8.0, "low_ps": 7.4, "high_ps": 8.6}}

MC_PCT, MC_ABS_S = 10.0, 0.5e-12


def mc_row(kind, mc_s, half, table_s, written, arc="a_fall_b1c1", related="A", slew_s=1.5e-9, load_f=1.28858e-15):
    passed = abs(table_s - mc_s) <= max(MC_PCT / 100 * mc_s, MC_ABS_S)
    return {"arc": arc, "related": related, "kind": kind, "slew_s": slew_s, "load_f": load_f, "mc_s": mc_s,
            "low_s": mc_s * (1 - half), "high_s": mc_s * (1 + half), "surrogate_draws_s": 1.02 * mc_s,
            "table_s": table_s, "direct_s": 0.99 * mc_s, "censored_side": "high", "written": written,
            "passed": passed}


MONTECARLO = {"samples": 200, "seed": 20261220, "strata": 200, "resamples": 1000, "bootstrap_seed": 20261221,
              "level": 0.95, "floor_z": -3.33, "censored": [{"stratum": 0, "z": -3.41}],
              "check_points": [[1e-11, 5e-16], [1.5e-9, 1.28858e-15]], "step_s": 2.5e-12, "duts": 18, "devices": 108,
              "nominal_match": {"worst_rel": 1.2e-4, "arc": "a_fall_b1c1", "n": 1, "slew_s": 1.5e-9, "load_f": 1.28858e-15,
                                "montecarlo_s": 1.2e-10, "arcs_deck_s": 1.2e-10},
              "fresh": {"stratum": 57, "z": 0.31, "worst_rel": 3e-7},
              "rows": [mc_row("ocv_sigma_cell_fall.late", 1.30e-12, 0.0615, 1.36e-12, True),
                       mc_row("ocv_sigma_cell_fall.early", 1.10e-12, 0.09, 1.30e-12, False),
                       mc_row("ocv_sigma_fall_transition.early", 8.0e-12, 0.075, 9.0e-12, False, arc="c_fall_a1b1",
                              related="C")],
              "cpu_s": 300.0}


def reference(kind, reference_s, first_order_s, on_grid=True):
    return {"arc": "a_fall_b1c1", "related": "A", "kind": kind, "slew_s": 1e-11, "load_f": 5e-16, "on_grid": on_grid,
            "nodes": [-2.0, -1.0, 0.0, 0.5, 1.0, 2.0], "sigma_reference_s": reference_s,
            "sigma_surrogate_s": reference_s, "first_order_s": first_order_s}


RESULTS = {
    "cell": "nand3_1", "flavour": "std", "corner": "tt_025C_1v80", "sigma_rel": 0.04, "cores": 2, "workers": 2,
    "cell_name": "sky130_fd_sc_hd__nand3_1",
    "source": {"commit": COMMIT, "clean": True},
    "method": "lithe_sigma.surrogate.trajectory.point_nodes: Delay and transition at each length node from one "
              "point's own nominal transient.",
    "fits": {"nfet_01v8": FIT},
    "floors": {"devices": [{"device": "pfet_01v8_hvt", "w_um": 1.0, "l0_um": 0.15, "floor_um": 0.13,
                            "floor_z": -3.3333, "reason": "stopped at 0.129 um: Warning: Pdibl1 = -0.00887863 is negative.",
                            "stop_line": "Warning: Pdibl1 = -0.00887863 is negative.", "peak_um": 0.147,
                            "peak_inside": True, "accepted_seen": []},
                           {"device": "nfet_01v8", "w_um": 0.65, "l0_um": 0.15, "floor_um": 0.103, "floor_z": -7.8333,
                            "reason": "stopped at 0.102 um: Fatal: Pclm = -0.00500603 is not positive.",
                            "stop_line": "Fatal: Pclm = -0.00500603 is not positive.", "peak_um": 0.103,
                            "peak_inside": False,
                            "accepted_seen": [[0.149, "nshort_model.40: Warning: Eta0 = -0.00276075 is negative."]]}],
               "floor_z": -3.3333, "below_floor": 0.000429,
               "accepted": [{"device": "nfet_01v8", "warning": "Warning: Eta0 = -[0-9.]+ is negative\\.",
                             "shortest_um": 0.103, "reason": "The card's eta0 turns negative just below 0.15 um."}]},
    "nodes": [-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0],
    "added": {"index_1": [1.8594557648408847e-10], "index_2": [8.55846e-15]},
    "added_sigma": {"index_1": [], "index_2": []},
    "index_1_s": [1e-11, 1.8594557648408847e-10, 1.5e-09], "index_2_f": [5e-16, 8.55846e-15, 1.46494e-13],
    "between": [{"err_pct": 1.0, "err_ps": 0.1, "arc": "a_fall_b1c1", "n": 0, "slew": 1e-10, "load": 1e-15},
                {"err_pct": -4.5, "err_ps": -1.68, "arc": "a_fall_b1c1", "n": 0, "slew": 1.21737e-9, "load": 8.0e-16}],
    "anchors": [{"i": 0, "j": 0, "slew_s": 1e-11, "load_f": 5e-16, "delta": 0.02}],
    "structures": {"a_fall_b1c1/0": {"kappa": 0.6955, "beta": 5.0, "at_bound": ["beta"], "undetermined": []},
                   "a_rise_b1c1/0": {"kappa": 0.2662, "beta": 2.68, "at_bound": [], "undetermined": []}},
    "verdicts": [VERDICT, PASSED, WRITTEN], "verdicts_compact": [COMPACT], "misses": [MISS, MISS_MC],
    "written_tables": [["A", "ocv_sigma_cell_fall.late"]], "written": [["a_fall_b1c1", "ocv_sigma_cell_fall.late"]],
    "montecarlo": MONTECARLO,
    "references": [reference("ocv_sigma_cell_fall.late", 1.0e-12, 0.9e-12),
                   reference("ocv_sigma_cell_fall.late", 2.0e-12, 3.0e-12, on_grid=False),
                   reference("ocv_sigma_cell_fall.late", 1.5e-12, None),
                   reference("ocv_sigma_cell_fall.early", 1.0e-12, None)],
    "node_errors": [{"arc": "a_fall_b1c1", "n": 0, "share": 0.22, "slew_s": 1.5e-9, "load_f": 3.32088e-15, "z": 2.0,
                     "surrogate_s": 121.868e-12, "direct_s": 121.913e-12, "shift_s": 1.2e-12}],
    "spread_ranges": [{"arc": "a_fall_b1c1", "n": 0, "median_shift_s": [-1.8772e-12, 4.5e-24],
                       "skewness": [-0.9150, -0.0104], "turning": 16, "points": 121}],
    "centre": [{"arc": "a_fall_b1c1", "n": 0, "slew_s": 1.8594557648408847e-10, "load_f": 8.55846e-15, "t0_s": 1.2345e-10,
                "early_s": 1.101e-12, "late_s": 1.302e-12, "early_half_s": 0.551e-12, "late_half_s": 0.652e-12,
                "direct_early_s": 1.121e-12, "direct_late_s": 1.311e-12,
                "direct_early_half_s": None, "direct_late_half_s": None},
               {"arc": "a_rise_b1c1", "n": 1, "slew_s": 1.8594557648408847e-10, "load_f": 8.55846e-15, "t0_s": 1.0e-10,
                "early_s": 2.0e-12, "late_s": 3.0e-12, "early_half_s": 1.0e-12, "late_half_s": 1.5e-12,
                "direct_early_s": 2.1e-12, "direct_late_s": 3.1e-12,
                "direct_early_half_s": 1.05e-12, "direct_late_half_s": 1.55e-12}],
    "fresh_deck": {"slew_s": 1.8594557648408847e-10, "load_f": 8.55846e-15, "nodes": [-1.0, 1.0],
                   "rows": [{"arc": "a_fall_b1c1", "what": "delay at z = -1", "pooled_s": 1.3e-10, "fresh_s": 1.3e-10},
                            {"arc": "a_fall_b1c1", "what": "delay late", "pooled_s": 1.30e-12, "fresh_s": 1.31e-12}],
                   "worst_rel": 4.6e-07},
    "cpu": {"device fits": {"cpu_s": 4.9, "wall_s": 2.7},
            "device tables": {"cpu_s": 100.0, "wall_s": 50.0},
            "nominal (kit grid)": {"cpu_s": 60.0, "wall_s": 30.0, "points": 49},
            "grid refinement": {"cpu_s": 20.0, "wall_s": 10.0},
            "nominal (added points)": {"cpu_s": 40.0, "wall_s": 20.0, "points": 51},
            "sensitivity": {"cpu_s": 200.0, "wall_s": 100.0, "points": 100},
            "direct reference": {"cpu_s": 480.0, "wall_s": 240.0, "points": 181},
            "monte carlo": {"cpu_s": 300.0, "wall_s": 150.0}},
}

REFINEMENT_CPU = {"nominal (sigma refinement)": {"cpu_s": 30.0, "wall_s": 15.0, "points": 21},
                  "sensitivity (sigma refinement)": {"cpu_s": 70.0, "wall_s": 35.0, "points": 21},
                  "direct reference (sigma refinement)": {"cpu_s": 120.0, "wall_s": 60.0, "points": 40}}


def _render(results):
    return render(results, None, "python3 -m lithe_sigma run --cell nand3_1")


def test_block_is_quoted(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text("== make-test\n...\n\n" + BLOCK + "\n")
    assert ci_times(log) == BLOCK.splitlines()[1:]


@pytest.mark.parametrize("text", ["== make-test\nno block here\n", BLOCK.rsplit("\n", 1)[0] + "\n"])
def test_missing_block_or_verdict_fails(tmp_path, text):
    log = tmp_path / "ci.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        ci_times(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ci_times(tmp_path / "none.log")


def test_commit_is_the_runs_own_not_head(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)                      # no git here: the report must not ask for HEAD
    text = _render(RESULTS)
    assert f"commit {COMMIT[:7]}, with a clean tree" in text
    dirty = copy.deepcopy(RESULTS)
    dirty["source"]["clean"] = False
    assert f"commit {COMMIT[:7]}, with uncommitted changes in the tree" in _render(dirty)


@pytest.mark.parametrize("source", [None, {}, {"commit": COMMIT}, {"commit": COMMIT[:-1], "clean": True},
                                    {"commit": COMMIT + "0", "clean": True}, {"commit": COMMIT.upper(), "clean": True},
                                    {"commit": None, "clean": None}, {"commit": COMMIT, "clean": "yes"}])
def test_results_without_a_source_record_fail(source):
    results = copy.deepcopy(RESULTS)
    if source is None:
        del results["source"]
    else:
        results["source"] = source
    with pytest.raises(ValueError, match="report: .*(source|commit|clean)"):
        _render(results)


def test_parameters_at_a_bound_or_undetermined_are_marked():
    text = _render(RESULTS)
    assert "a_s = 5.3e-08 ± 6e+03 (at bound) (undetermined)" in text
    assert "a_h = 0.24 ± 5.8e+03 (undetermined)," in text
    assert "vt_long = 0.55 ± 0.034," in text
    assert "a_fall_b1c1/0: kappa = 0.6955, beta = 5 (at bound)" in text
    assert "a_rise_b1c1/0: kappa = 0.2662, beta = 2.68\n" in text
    assert "9.2e-05 ± 2.8e-07 |" in text


@pytest.mark.parametrize("where,field", [("fits", "at_bound"), ("fits", "undetermined"),
                                         ("structures", "at_bound"), ("structures", "undetermined")])
def test_missing_flag_lists_fail(where, field):
    results = copy.deepcopy(RESULTS)
    entry = next(iter(results[where].values()))
    del entry[field]
    with pytest.raises(ValueError, match=field):
        _render(results)


def test_pin_capacitance_and_method_are_stated():
    text = _render(RESULTS)
    assert "## Pin capacitance" in text and "reports/pin-capacitance.md" in text
    assert "`capacitances` in lithe_sigma/stages/library.py" in text
    assert "The written tables come from " + RESULTS["method"] in text
    assert "z = -2, -1.5, -1, -0.5, +0, +0.5, +1, +1.5, +2 and interpolated" in text
    assert "holds Q+ - Q0 and the early table (sigma_type early) holds Q0 - Q-" in text
    results = copy.deepcopy(RESULTS)
    del results["method"]
    with pytest.raises(ValueError, match="method"):
        _render(results)


def test_a_name_listed_twice_is_marked_once():
    from lithe_sigma.report.markdown import _flags
    got = _flags({"at_bound": ["a_s"], "undetermined": ["lam_h", "lam_h", "a_s"]}, "the fit")
    assert got == {"a_s": " (at bound) (undetermined)", "lam_h": " (undetermined)"}


@pytest.mark.parametrize("key", ["floors", "nodes", "added", "added_sigma", "between", "verdicts", "misses", "centre",
                                 "spread_ranges", "node_errors", "references", "fresh_deck", "anchors", "verdicts_compact", "cpu",
                                 "cell_name", "index_1_s", "cores", "montecarlo", "written"])
def test_a_missing_section_fails(key):
    results = copy.deepcopy(RESULTS)
    del results[key]
    with pytest.raises(ValueError, match=f"report: the results of nand3_1, std, tt_025C_1v80 hold no {key};"):
        _render(results)


@pytest.mark.parametrize("path,key", [(("floors", "devices", 1), "peak_um"), (("floors",), "below_floor"),
                                      (("floors", "accepted", 0), "shortest_um"), (("verdicts", 0), "between"),
                                      (("verdicts", 0, "on"), "median_rel"), (("centre", 0), "direct_late_half_s"),
                                      (("references", 2), "first_order_s"), (("fresh_deck",), "worst_rel"),
                                      (("spread_ranges", 0), "turning"), (("misses", 0), "reference_ps"),
                                      (("montecarlo",), "seed"), (("montecarlo",), "censored"),
                                      (("montecarlo",), "nominal_match"), (("montecarlo", "fresh"), "worst_rel"),
                                      (("montecarlo", "rows", 1), "low_s"), (("montecarlo", "rows", 0), "written"),
                                      (("montecarlo", "rows", 2), "surrogate_draws_s")])
def test_a_missing_figure_fails_with_its_path(path, key):
    results = copy.deepcopy(RESULTS)
    entry = results
    for step in path:
        entry = entry[step]
    del entry[key]
    where = "".join(f"[{p}]" if isinstance(p, int) else f".{p}" for p in path).lstrip(".")
    with pytest.raises(ValueError, match=f"hold no {re.escape(where)}.{key};"):
        _render(results)


def test_a_garbled_figure_fails():
    results = copy.deepcopy(RESULTS)
    results["floors"]["below_floor"] = "small"
    with pytest.raises(ValueError, match="below_floor .* is not a number"):
        _render(results)


def test_on_and_between_figures_are_printed_per_table():
    text = _render(RESULTS)
    assert ("| a_fall_b1c1 | ocv_sigma_cell_fall.early | 121, 4 | -6.0 % (-0.255 ps) at 1500.0 ps, 1.29 fF | 1.7 % | "
            "100, 8 | +52.2 % (+0.713 ps) at 1217.4 ps, 1.63 fF | 1.2 % | no |") in text
    assert ("| a_fall_b1c1 | ocv_sigma_cell_fall.late | 121, 0 | +3.1 % (+0.041 ps) at 1500.0 ps, 1.29 fF | 0.4 % | "
            "100, 0 | +2.4 % (+0.030 ps) at 1217.4 ps, 1.63 fF | 0.5 % | yes |") in text
    assert ("| c_fall_a1b1 | ocv_sigma_fall_transition.early | 121, 0 | +57.3 % (+0.114 ps) at 1500.0 ps, 1.29 fF | 2.5 % | "
            "100, 0 | +26.7 % (+0.200 ps) at 1217.4 ps, 17.41 fF | 2.4 % | no |") in text
    assert "2 of 3 judged tables meet this gate. Of those, the 1 that meets the Monte Carlo's gate too is written." in text
    assert ("| miss:nand3_1/A.ocv_sigma_cell_fall.early/std/tt_025C_1v80 | 12 of 221 | +52.2 % (+0.713 ps) at 1217.4 ps, "
            "1.63 fF | 2.079 / 1.367 | 1.5 % |") in text
    assert ("| miss:nand3_1/C.ocv_sigma_fall_transition.early/std/tt_025C_1v80 | - | - | - | - | 1 of 3 | +12.5 % "
            "(+1.000 ps) at 1500.0 ps, 1.29 fF | 9.000 / 8.000 (7.400 to 8.600) |") in text


@pytest.mark.parametrize("written,match", [
    ([["a_fall_b1c1", "ocv_sigma_cell_fall.late"], ["a_fall_b1c1", "ocv_sigma_cell_fall.early"]], "missed the direct"),
    ([["a_fall_b1c1", "ocv_sigma_cell_fall.late"], ["b_fall_a1c1", "ocv_sigma_cell_fall.late"]], "no verdict"),
    ([["a_fall_b1c1", "ocv_sigma_cell_fall.late"], "c_fall_a1b1"], "is not \\[arc, kind\\]"),
])
def test_a_written_table_the_direct_gate_did_not_pass_fails(written, match):
    results = copy.deepcopy(RESULTS)
    results["written"] = written
    for r in results["montecarlo"]["rows"]:
        r["written"] = [r["arc"], r["kind"]] in written
    with pytest.raises(ValueError, match=match):
        _render(results)


@pytest.mark.parametrize("where", ["on", "between"])
def test_a_table_judged_at_no_point_on_or_between_fails(where):
    results = copy.deepcopy(RESULTS)
    results["verdicts"][0][where] = None
    with pytest.raises(ValueError, match="judged at no point"):
        _render(results)


@pytest.mark.parametrize("field,value", [("points", 120), ("failing", 5)])
def test_on_and_between_counts_must_add_up(field, value):
    results = copy.deepcopy(RESULTS)
    results["verdicts"][0]["on"][field] = value
    with pytest.raises(ValueError, match="on and between"):
        _render(results)


def test_cpu_ratio_on_a_hand_case():
    got = cpu_ratio(RESULTS["cpu"], refined=False)
    assert got["nominal_s"] == pytest.approx(120.0)
    assert got["sigma_s"] == pytest.approx(300.0)
    assert got["ratio"] == pytest.approx(2.5)
    assert got["direct_s"] == pytest.approx(480.0) and got["direct_ratio"] == pytest.approx(4.0)
    text = _render(RESULTS)
    assert "| sigma tables | device tables; sensitivity | 300.0 | R = 2.50 |" in text
    assert "| direct reference | direct reference | 480.0 | 4.00 |" in text
    assert got["montecarlo_s"] == pytest.approx(300.0) and got["montecarlo_ratio"] == pytest.approx(2.5)
    assert "| Monte Carlo reference | monte carlo | 300.0 | 2.50 |" in text
    assert "| nominal tables | nominal (kit grid); grid refinement; nominal (added points) | 120.0 | 1 |" in text


def test_cpu_ratio_counts_the_sigma_refinement():
    got = cpu_ratio({**RESULTS["cpu"], **REFINEMENT_CPU}, refined=True)
    assert got["sigma_s"] == pytest.approx(400.0) and got["ratio"] == pytest.approx(400.0 / 120.0)
    assert got["direct_s"] == pytest.approx(600.0) and got["direct_ratio"] == pytest.approx(5.0)
    results = copy.deepcopy(RESULTS)
    results["cpu"].update(REFINEMENT_CPU)
    results["added_sigma"] = {"index_1": [1.2e-9], "index_2": []}
    results["index_1_s"] = sorted(results["index_1_s"] + [1.2e-9])
    text = _render(results)
    assert "R = 3.33 |" in text and "added [1200.0] ps to index_1" in text


def test_refinement_stages_must_match_the_added_points():
    with pytest.raises(ValueError, match="added grid points"):
        cpu_ratio(RESULTS["cpu"], refined=True)
    with pytest.raises(ValueError, match="added no grid point"):
        cpu_ratio({**RESULTS["cpu"], **REFINEMENT_CPU}, refined=False)


@pytest.mark.parametrize("stage", ["device tables", "sensitivity", "nominal (kit grid)", "direct reference", "monte carlo"])
def test_a_missing_stage_fails(stage):
    cpu = copy.deepcopy(RESULTS["cpu"])
    del cpu[stage]
    with pytest.raises(ValueError, match="no stage"):
        cpu_ratio(cpu, refined=False)
    cpu = copy.deepcopy(RESULTS["cpu"])
    del cpu[stage]["cpu_s"]
    with pytest.raises(ValueError, match="no CPU time"):
        cpu_ratio(cpu, refined=False)


def test_nominal_tables_read_from_the_cache_give_no_ratio():
    cpu = copy.deepcopy(RESULTS["cpu"])
    for stage in ("nominal (kit grid)", "grid refinement", "nominal (added points)"):
        cpu[stage]["cpu_s"] = 0.0
    with pytest.raises(ValueError, match="took no CPU time"):
        cpu_ratio(cpu, refined=False)


def test_first_order_ratio_per_late_table():
    from lithe_sigma.report.markdown import Record
    rows = [Record(r, "the test") for r in RESULTS["references"]]
    got, = first_order(rows)
    assert (got["arc"], got["kind"], got["points"], got["compared"], got["zero"]) == \
        ("a_fall_b1c1", "ocv_sigma_cell_fall.late", 3, 2, 0)
    assert (got["least"], got["greatest"]) == (pytest.approx(0.9), pytest.approx(1.5))
    swapped, = first_order(list(reversed(rows)))
    assert (swapped["least"], swapped["greatest"]) == (pytest.approx(0.9), pytest.approx(1.5))
    zero, = first_order(rows + [Record(reference("ocv_sigma_cell_fall.late", 0.0, 1e-13), "the test")])
    assert zero["zero"] == 1 and zero["compared"] == 2
    assert "| a_fall_b1c1 | ocv_sigma_cell_fall.late | 2 of 3 | 1.200 | 0.900 | 1.500 |" in _render(RESULTS)


def test_floors_centre_spreads_and_fresh_deck_are_printed():
    text = _render(RESULTS)
    assert ("| pfet_01v8_hvt | 1.0 | 0.15 | 0.13 | -3.33 | stopped at 0.129 um: Warning: Pdibl1 = -0.00887863 is negative. "
            "| 0.147 (inside the sweep) | none |") in text
    assert "| 0.103 (at an end of the clean sweep) | 0.149 um, nshort_model.40: Warning: Eta0" in text
    assert "z = -3.33, and 0.043 % of the distribution of z lies below it" in text
    assert "- nfet_01v8, `Warning: Eta0 = -[0-9.]+ is negative\\.`, down to 0.103 um. The card's eta0" in text
    assert "| a_fall_b1c1 | delay | 123.45 | 1.101 / 1.302 | 1.121 / 1.311 | 0.551 / 0.652 | not run |" in text
    assert "| a_rise_b1c1 | transition | 100.00 | 2.000 / 3.000 | 2.100 / 3.100 | 1.000 / 1.500 | 1.050 / 1.550 |" in text
    assert "| a_fall_b1c1 | delay | -1.877 to +0.000 | -0.915 to -0.010 | 16 of 121 points |" in text
    assert "worst relative difference from the pooled runs is 4.6e-07" in text
    assert "differ from the pooled ones by at most 0.01 ps" in text
    assert "The kit's 2 x 2 grid" in text and "The sigma tables' between-point test added no point." in text
    assert "| a_fall_b1c1 | ocv_sigma_cell_fall.late | 116 | 65 | +756.2 % (+2.555 ps) at 1500.0 ps, 1.29 fF | 14.1 % |" in text


@pytest.mark.parametrize("err_pct,err_ps,over", [(2.6, 1.1, 1), (2.4, 1.1, 0), (2.6, 0.9, 0)])
def test_between_points_over_half_the_bound(err_pct, err_ps, over):
    results = copy.deepcopy(RESULTS)
    results["between"] = [{"err_pct": err_pct, "err_ps": err_ps, "arc": "a_fall_b1c1", "n": 1, "slew": 1e-10, "load": 1e-15},
                          {"err_pct": 0.1, "err_ps": 0.01, "arc": "a_fall_b1c1", "n": 0, "slew": 1e-10, "load": 1e-15}]
    text = _render(results)
    assert f"{over} are over half the 5 % or 2 ps bound" in text
    assert f"worst is {err_pct:+.2f} % ({err_ps:+.2f} ps), a_fall_b1c1 slew" in text


def test_a_fresh_deck_without_spread_rows_fails():
    results = copy.deepcopy(RESULTS)
    results["fresh_deck"]["rows"] = results["fresh_deck"]["rows"][:1]
    with pytest.raises(ValueError, match="fresh-deck"):
        _render(results)


def test_signoff_verdict_and_kit_median_are_quoted():
    signoff = {"verdict": "PASS", "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 7.028}}
    text = render(RESULTS, signoff, "make main")
    assert "gave the verdict PASS, with kit_median_error_tt_025C_1v80_plain_pct = 7.03 %." in text
    for key in signoff:
        broken = {k: v for k, v in signoff.items() if k != key}
        with pytest.raises(ValueError, match=f"signoff report.json holds no {key}"):
            render(RESULTS, broken, "make main")


def test_node_values_are_printed_with_their_share():
    text = render(copy.deepcopy(RESULTS), None, "a command")
    assert "| a_fall_b1c1 | delay | 0.22 | 1500.0, 3.32, +2 | 121.868 / 121.913 |" in text


def _section(text, title, following):
    return text[text.index(f"## {title}"):text.index(f"## {following}")]


def test_monte_carlo_section_sits_between_the_direct_reference_and_the_centre():
    text = _render(RESULTS)
    assert text.index("## Sigma against the direct reference") < text.index("## Sigma against the Monte Carlo") \
        < text.index("## Early and late at the grid's centre")
    section = _section(text, "Sigma against the Monte Carlo", "Early and late")
    assert "draws 200 values of z with seed 20261220, one in each of 200 equal-probability strata" in section
    assert "The check points are (10.0 ps, 0.50 fF) and (1500.0 ps, 1.29 fF)." in section
    assert "(18 DUTs, 108 devices), run with a maximum step of 2.5 ps." in section
    assert "1000 stratified bootstrap resamples with seed 20261221 give the 95 % interval." in section
    assert "One draw lay below the cell's floor at z = -3.33 (z = -3.41) and was not simulated." in section
    assert "the long side in every row." in section
    assert "worst relative difference of 0.00012, in the transition of a_fall_b1c1" in section
    assert "Sample 57 (z = +0.31)" in section and "by at most\n3e-07 relative." in section
    assert ("| a_fall_b1c1 | ocv_sigma_cell_fall.late | 1500.0, 1.29 | 1.300 | 1.220 to 1.380 | 6.2 | 1.360 | +4.6 | "
            "1.326 | 1.287 | pass | yes |") in section
    assert ("| c_fall_a1b1 | ocv_sigma_fall_transition.early | 1500.0, 1.29 | 8.000 | 7.400 to 8.600 | 7.5 | 9.000 | "
            "+12.5 | 8.160 | 7.920 | miss | no |") in section
    assert "2 of the 3 rows meet the gate, and 1 of the 1 rows of written tables do." in section
    assert "![Sigma tables against the direct reference](nand3_1-std-tt-direct.png)" in section
    assert "![Sigma tables against the Monte Carlo](nand3_1-std-tt-montecarlo.png)" in section
    assert ("| cell_fall | late | 3 | +0.0 % (+0.000 ps, 0.00 of the bound) at 10.0 ps, 0.50 fF, pin A | 1 | "
            "+4.6 % (+0.060 ps, 0.12 of the bound) at 1500.0 ps, 1.29 fF, pin A |") in section
    assert "| cell_rise | early | 0 | no written table | 0 | no written table |" in section


def test_no_censored_draw_and_sides_split():
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["censored"] = []
    for row in results["montecarlo"]["rows"]:
        row["censored_side"] = None
    assert "No draw lay below the cell's floor at z = -3.33." in _render(results)
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["censored"].append({"stratum": 1, "z": -3.52})
    results["montecarlo"]["rows"][2]["censored_side"] = "low"
    text = _render(results)
    assert "2 draws lay below the cell's floor at z = -3.33 (z = -3.41, -3.52) and were not simulated." in text
    assert "the long side in 2 of the 3 rows and the short side in the other 1." in text


@pytest.mark.parametrize("half,wide", [(0.1005, True), (0.0995, False)])
def test_an_interval_wider_than_the_bound_is_named_for_its_class(half, wide):
    results = copy.deepcopy(RESULTS)
    rows = results["montecarlo"]["rows"]
    rows.append(mc_row("ocv_sigma_rise_transition.late", 8.0e-12, half, 8.2e-12, False, arc="a_rise_b1c1"))
    rows.append(mc_row("ocv_sigma_rise_transition.late", 8.0e-12, 0.05, 8.2e-12, False, arc="b_rise_a1c1",
                       related="B"))
    text = _render(results)
    sentence = (f"- The bootstrap interval is wider than the bound for rise_transition late, with a half-width of "
                f"{100 * half:.2f} % at a_rise_b1c1, 1500.0 ps and 1.29 fF.")
    assert (sentence in text) is wide
    if not wide:
        assert ("No arc class has a bootstrap interval wider than the 10 % bound. The widest half-width is "
                f"{100 * half:.2f} %, for rise_transition late at a_rise_b1c1") in text
    assert ("No arc class has a bootstrap interval wider" in text) is not wide
    assert text.count("bootstrap interval is wider than the bound") == int(wide)


@pytest.mark.parametrize("order", [1, -1])
def test_the_widest_interval_is_picked_in_either_order(order):
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["rows"] = [
        mc_row("ocv_sigma_cell_rise.early", 4.0e-12, 0.12, 4.1e-12, False, arc="a_rise_b1c1"),
        mc_row("ocv_sigma_cell_rise.early", 4.0e-12, 0.14, 4.1e-12, False, arc="b_rise_a1c1", related="B"),
    ][::order]
    text = _render(results)
    assert "for cell_rise early, with a half-width of 14.00 % at b_rise_a1c1" in text
    assert text.count("bootstrap interval is wider than the bound") == 1


@pytest.mark.parametrize("mc_s,table_s,passed", [(8.0e-12, 8.79e-12, True), (8.0e-12, 8.81e-12, False),
                                                 (8.0e-12, 7.21e-12, True), (8.0e-12, 7.19e-12, False),
                                                 (2.0e-12, 2.49e-12, True), (2.0e-12, 2.51e-12, False)])
def test_verdict_just_inside_and_just_past_the_bound(mc_s, table_s, passed):
    results = copy.deepcopy(RESULTS)
    row = mc_row("ocv_sigma_cell_rise.late", mc_s, 0.05, table_s, False, arc="a_rise_b1c1")
    assert row["passed"] is passed
    results["montecarlo"]["rows"].append(row)
    assert f"| {'pass' if passed else 'miss'} | no |" in _render(results).split("a_rise_b1c1 | ocv_sigma_cell_rise.late")[1]
    row["passed"] = not passed
    with pytest.raises(ValueError, match="marked passed"):
        _render(results)


def test_results_without_a_monte_carlo_fail():
    results = copy.deepcopy(RESULTS)
    del results["montecarlo"]
    with pytest.raises(ValueError, match="hold no montecarlo; .*rerun `python3 -m lithe_sigma run`"):
        _render(results)


@pytest.mark.parametrize("field,value,message", [("mc_s", float("nan"), "not a finite number"),
                                                 ("table_s", -1e-12, "never negative"),
                                                 ("low_s", 9e-12, "interval"),
                                                 ("censored_side", "middle", "censored_side"),
                                                 ("written", True, "written list"),
                                                 ("kind", "ocv_sigma_cell_fall", "no ocv_sigma table")])
def test_a_garbled_monte_carlo_row_fails(field, value, message):
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["rows"][2][field] = value
    with pytest.raises(ValueError, match=message):
        _render(results)


@pytest.mark.parametrize("points", [[], [[1e-11]], [[1e-11, "5e-16"]], [[1e-11, float("nan")]]])
def test_garbled_check_points_fail(points):
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["check_points"] = points
    with pytest.raises(ValueError, match="check points"):
        _render(results)


def test_censored_side_only_with_censored_draws():
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["censored"] = []
    for row in results["montecarlo"]["rows"]:
        row["censored_side"] = None
    results["montecarlo"]["rows"][1]["censored_side"] = "low"
    with pytest.raises(ValueError, match="censored_side 'low' with 0 censored draws"):
        _render(results)
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["rows"][1]["censored_side"] = None
    with pytest.raises(ValueError, match="censored_side None with 1 censored draws"):
        _render(results)


def test_a_point_without_a_surrogate_shows_no_value():
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["rows"][2]["surrogate_draws_s"] = None
    assert "| 7.5 | 9.000 | +12.5 | no value | 7.920 | miss | no |" in _render(results)


def test_strata_and_censored_draws_must_agree():
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["strata"] = 100
    with pytest.raises(ValueError, match="not one in each stratum"):
        _render(results)
    results = copy.deepcopy(RESULTS)
    results["montecarlo"]["censored"] = [{"stratum": 3, "z": -3.2}]
    with pytest.raises(ValueError, match="above the floor"):
        _render(results)


def test_report_and_histograms_are_written_side_by_side(tmp_path):
    import json

    from lithe_sigma.report.markdown import write
    results = tmp_path / "results.json"
    results.write_text(json.dumps(RESULTS))
    out = write(results, None, tmp_path / "reports" / "nand3_1-std-tt.md", "make main")
    assert out.read_text().count("](nand3_1-std-tt-") == 2
    for name in ("nand3_1-std-tt-direct.png", "nand3_1-std-tt-montecarlo.png"):
        assert (tmp_path / "reports" / name).read_bytes().startswith(b"\x89PNG\r\n\x1a\n")
    broken = copy.deepcopy(RESULTS)
    del broken["montecarlo"]
    results.write_text(json.dumps(broken))
    with pytest.raises(ValueError, match="hold no montecarlo"):
        write(results, None, tmp_path / "again" / "nand3_1-std-tt.md", "make main")
    assert not (tmp_path / "again").exists()


def test_misses_of_either_reference_are_tabled_and_a_bare_miss_fails():
    mc_only = {"key": "miss:nand3_1/B.ocv_sigma_cell_rise.late/std/tt_025C_1v80", "arc": "b_rise_a1c1",
               "kind": "ocv_sigma_cell_rise.late",
               "montecarlo": {"failing": 1, "points": 3, "worst_rel": 0.125, "worst_ps": 0.61, "at_slew_ps": 1500.0,
                              "at_load_ff": 0.5, "predicted_ps": 5.49, "reference_ps": 4.88, "low_ps": 4.7, "high_ps": 5.0}}
    both = dict(MISS, montecarlo=mc_only["montecarlo"])
    text = _render(dict(RESULTS, misses=[MISS, mc_only, both]))
    rows = [line for line in text.splitlines() if line.startswith("| miss:")]
    assert len(rows) == 3
    assert rows[0].endswith("| - | - | - |")
    assert "| - | - | - | - | 1 of 3 | +12.5 % (+0.610 ps) at 1500.0 ps, 0.50 fF | 5.490 / 4.880 (4.700 to 5.000) |" in rows[1]
    assert "12 of 221" in rows[2] and "1 of 3" in rows[2]
    with pytest.raises(ValueError):
        _render(dict(RESULTS, misses=[{"key": MISS["key"], "arc": "a_fall_b1c1", "kind": MISS["kind"]}]))


def test_point_costs_on_a_hand_case():
    """100 points of nominal transient at 1 CPU-s, the solve at 2 CPU-s a point and a judged point at
    480 / 181 CPU-s: ratios 2 and 2.652."""
    got = point_costs(RESULTS["cpu"])
    assert got["nominal"] == {"cpu_s": 100.0, "points": 100, "per_point_s": 1.0}
    assert got["solve"]["per_point_s"] == pytest.approx(2.0)
    assert got["solve_ratio"] == pytest.approx(2.0)
    assert got["judge_ratio"] == pytest.approx(480 / 181)


def test_point_costs_take_the_refinement_stages():
    got = point_costs({**RESULTS["cpu"], **REFINEMENT_CPU})
    assert got["nominal"]["points"] == 121 and got["nominal"]["cpu_s"] == pytest.approx(130.0)
    assert got["solve"]["per_point_s"] == pytest.approx(270.0 / 121)
    assert got["judge"]["per_point_s"] == pytest.approx(600.0 / 221)


@pytest.mark.parametrize("stage", ["nominal (kit grid)", "sensitivity", "direct reference"])
def test_point_costs_without_a_count_or_time_fail(stage):
    cpu = copy.deepcopy(RESULTS["cpu"])
    del cpu[stage]["points"]
    with pytest.raises(ValueError, match="point count"):
        point_costs(cpu)
    cpu = copy.deepcopy(RESULTS["cpu"])
    cpu[stage]["points"] = "many"
    with pytest.raises(ValueError, match="point count"):
        point_costs(cpu)
    cpu = copy.deepcopy(RESULTS["cpu"])
    cpu[stage]["cpu_s"] = None
    with pytest.raises(ValueError, match="CPU time"):
        point_costs(cpu)


def test_point_costs_of_a_cached_run_fail():
    cpu = copy.deepcopy(RESULTS["cpu"])
    cpu["sensitivity"]["cpu_s"] = 0.0
    with pytest.raises(ValueError, match="empty build"):
        point_costs(cpu)
    cpu = copy.deepcopy(RESULTS["cpu"])
    del cpu["sensitivity"]
    with pytest.raises(ValueError, match="empty build"):
        point_costs(cpu)
