import copy

import pytest

from lithe_sigma.report.markdown import ci_times, render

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
VERDICT = {"arc": "a_fall_b1c1", "kind": "ocv_sigma_cell_fall", "passed": True, "points": 116, "failing": 0,
           "worst_rel": 0.016, "worst_ps": 0.07, "worst_slew_ps": 1500.0, "worst_load_ff": 2.07, "median_rel": 0.003}
RESULTS = {
    "cell": "nand3_1", "flavour": "std", "corner": "tt_025C_1v80", "sigma_rel": 0.04, "cores": 2, "workers": 2,
    "source": {"commit": COMMIT, "clean": True},
    "method": "lithe_sigma.surrogate.trajectory.point_slopes: First-order sensitivity along each point's own nominal transient.",
    "fits": {"nfet_01v8": FIT},
    "floors": {"devices": [], "arcs": []},
    "added": {"index_1": [], "index_2": []}, "index_1_s": [1e-11, 1.5e-9], "index_2_f": [5e-16, 1.5e-13],
    "between": [{"err_pct": 1.0, "err_ps": 0.1, "arc": "a_fall_b1c1", "n": 0, "slew": 1e-10, "load": 1e-15}],
    "anchors": [{"slew_s": 1e-11, "load_f": 5e-16, "delta": 0.02}],
    "structures": {"a_fall_b1c1/0": {"kappa": 0.6955, "beta": 5.0, "at_bound": ["beta"], "undetermined": []},
                   "a_rise_b1c1/0": {"kappa": 0.2662, "beta": 2.68, "at_bound": [], "undetermined": []}},
    "verdicts": [VERDICT], "verdicts_compact": [dict(VERDICT, passed=False, failing=71)], "misses": [],
    "cpu": {"device fits": {"cpu_s": 4.9, "wall_s": 2.7}},
}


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
    assert "`capacitances` in lithe_sigma/flow.py" in text
    assert "come from " + RESULTS["method"] in text
    results = copy.deepcopy(RESULTS)
    del results["method"]
    with pytest.raises(ValueError, match="method"):
        _render(results)


def test_a_name_listed_twice_is_marked_once():
    from lithe_sigma.report.markdown import _flags
    got = _flags({"at_bound": ["a_s"], "undetermined": ["lam_h", "lam_h", "a_s"]}, "the fit")
    assert got == {"a_s": " (at bound) (undetermined)", "lam_h": " (undetermined)"}
