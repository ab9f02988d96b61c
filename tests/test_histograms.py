import copy

import pytest

from lithe_sigma.report.histograms import CLASSES, TYPES, classes, errors, write

COMMIT = "0123456789abcdef0123456789abcdef01234567"
PNG = b"\x89PNG\r\n\x1a\n"
ARCS = {("A", "ocv_sigma_cell_fall"): "a_fall_b1c1", ("B", "ocv_sigma_cell_fall"): "b_fall_a1c1",
        ("C", "ocv_sigma_cell_fall"): "c_fall_a1b1", ("A", "ocv_sigma_cell_rise"): "a_rise_b1c1",
        ("A", "ocv_sigma_rise_transition"): "a_rise_b1c1"}


def direct(kind, table_s, reference_s, slew_s=1e-11, load_f=5e-16, related="A", on_grid=True):
    return {"arc": ARCS[related, kind.split(".")[0]], "related": related, "kind": kind, "slew_s": slew_s, "load_f": load_f,
            "on_grid": on_grid, "sigma_reference_s": reference_s, "sigma_surrogate_s": table_s}


def montecarlo(kind, table_s, mc_s, written, slew_s=1.5e-9, load_f=1.28858e-15, related="A"):
    return {"arc": ARCS[related, kind.split(".")[0]], "related": related, "kind": kind, "slew_s": slew_s, "load_f": load_f,
            "mc_s": mc_s, "low_s": 0.95 * mc_s, "high_s": 1.05 * mc_s, "surrogate_draws_s": mc_s,
            "table_s": table_s, "direct_s": table_s, "censored_side": "high", "written": written,
            "passed": written}


SUMMARY = {
    "cell": "nand3_1", "flavour": "std", "corner": "tt_025C_1v80", "source": {"commit": COMMIT, "clean": True},
    "written": [["a_fall_b1c1", "ocv_sigma_cell_fall.late"], ["a_rise_b1c1", "ocv_sigma_cell_rise.early"],
                ["b_fall_a1c1", "ocv_sigma_cell_fall.late"]],
    "references": [direct("ocv_sigma_cell_fall.late", 1.02e-12, 1.0e-12),
                   direct("ocv_sigma_cell_fall.late", 1.9e-12, 2.0e-12, slew_s=1.2e-9, load_f=1.6e-14, on_grid=False),
                   direct("ocv_sigma_cell_fall.late", 1.03e-12, 1.0e-12, related="B"),
                   direct("ocv_sigma_cell_fall.late", 1.4e-12, 1.0e-12, related="C"),
                   direct("ocv_sigma_cell_rise.early", 0.99e-12, 1.0e-12),
                   direct("ocv_sigma_rise_transition.late", 3.0e-12, 2.0e-12)],
    "montecarlo": {"rows": [montecarlo("ocv_sigma_cell_fall.late", 1.05e-12, 1.0e-12, True),
                            montecarlo("ocv_sigma_cell_fall.late", 0.92e-12, 1.0e-12, True, related="B"),
                            montecarlo("ocv_sigma_cell_rise.early", 1.3e-12, 1.0e-12, False)]},
}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return write(SUMMARY, tmp_path_factory.mktemp("first") / "reports" / "nand3_1-std-tt")


def test_both_images_are_written_as_png(written):
    assert [p.name for p in written] == ["nand3_1-std-tt-direct.png", "nand3_1-std-tt-montecarlo.png"]
    for p in written:
        assert p.read_bytes().startswith(PNG)


def test_two_writes_give_the_same_bytes(written, tmp_path):
    again = write(SUMMARY, tmp_path / "nand3_1-std-tt")
    assert [p.read_bytes() for p in written] == [p.read_bytes() for p in again]
    assert b"matplotlib" not in written[0].read_bytes()


def test_counts_and_worst_against_the_direct_reference():
    panels = classes(SUMMARY, "direct")
    assert set(panels) == {(t, c) for t in TYPES for c in CLASSES}
    fall_late = panels[("late", "cell_fall")]
    assert (len(fall_late["written"]), len(fall_late["left_out"])) == (3, 1)
    worst = fall_late["worst"]
    assert worst["error_pct"] == pytest.approx(-5.0) and worst["pin"] == "A"
    assert (worst["slew_s"], worst["load_f"]) == (1.2e-9, 1.6e-14)
    assert panels[("early", "cell_rise")]["worst"]["error_pct"] == pytest.approx(-1.0)
    transition = panels[("late", "rise_transition")]
    assert transition["worst"] is None and len(transition["left_out"]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    summary = copy.deepcopy(SUMMARY)
    summary["montecarlo"]["rows"] = summary["montecarlo"]["rows"][::order]
    panel = classes(summary, "montecarlo")[("late", "cell_fall")]
    assert panel["worst"]["error_pct"] == pytest.approx(-8.0) and panel["worst"]["pin"] == "B"
    summary["montecarlo"]["rows"][0 if order == 1 else -1]["table_s"] = 1.09e-12
    panel = classes(summary, "montecarlo")[("late", "cell_fall")]
    assert panel["worst"]["error_pct"] == pytest.approx(9.0) and panel["worst"]["pin"] == "A"


def test_a_class_with_no_written_table_says_so():
    panels = classes(SUMMARY, "montecarlo")
    rise_early = panels[("early", "cell_rise")]
    assert rise_early["worst"] is None and len(rise_early["left_out"]) == 1
    from lithe_sigma.report.histograms import _title
    assert _title("cell_rise", "early", rise_early) == "cell_rise early\nno written table"
    assert _title("cell_fall", "late", panels[("late", "cell_fall")]) == \
        "cell_fall late, 2 errors of written tables\nworst -8.0 % (-0.080 ps, 0.16 of the bound) at 1500.0 ps / 1.29 fF, pin B"


def test_results_without_a_monte_carlo_fail(tmp_path):
    summary = copy.deepcopy(SUMMARY)
    del summary["montecarlo"]
    with pytest.raises(ValueError, match="holds no montecarlo"):
        classes(summary, "montecarlo")
    with pytest.raises(ValueError, match="holds no montecarlo"):
        write(summary, tmp_path / "report")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("where,key,value", [("references", "sigma_surrogate_s", float("nan")),
                                             ("references", "sigma_reference_s", float("inf")),
                                             ("references", "sigma_reference_s", -1e-12),
                                             ("references", "slew_s", None),
                                             ("montecarlo", "mc_s", float("nan")),
                                             ("montecarlo", "table_s", "1e-12"),
                                             ("montecarlo", "written", 1)])
def test_a_garbled_value_fails(where, key, value):
    summary = copy.deepcopy(SUMMARY)
    rows = summary["references"] if where == "references" else summary["montecarlo"]["rows"]
    rows[1][key] = value
    with pytest.raises(ValueError, match=key):
        errors(summary, "direct" if where == "references" else "montecarlo")


@pytest.mark.parametrize("where,key", [("references", "sigma_reference_s"), ("references", "related"),
                                       ("references", "arc"), ("montecarlo", "table_s"), ("montecarlo", "written")])
def test_a_missing_value_fails(where, key):
    summary = copy.deepcopy(SUMMARY)
    rows = summary["references"] if where == "references" else summary["montecarlo"]["rows"]
    del rows[0][key]
    with pytest.raises(ValueError, match=f"holds no {key}"):
        errors(summary, "direct" if where == "references" else "montecarlo")


@pytest.mark.parametrize("kind", ["ocv_sigma_cell_fall", "ocv_sigma_cell_fall.mean", "cell_fall.late",
                                  "ocv_sigma_rise_constraint.late"])
def test_an_unknown_kind_fails(kind):
    summary = copy.deepcopy(SUMMARY)
    summary["references"][0]["kind"] = kind
    with pytest.raises(ValueError, match="no ocv_sigma table"):
        errors(summary, "direct")


def test_no_rows_fail():
    summary = copy.deepcopy(SUMMARY)
    summary["montecarlo"]["rows"] = []
    with pytest.raises(ValueError, match="empty"):
        errors(summary, "montecarlo")


def test_a_zero_reference_is_counted_not_drawn():
    summary = copy.deepcopy(SUMMARY)
    summary["references"][0]["sigma_reference_s"] = 0.0
    panel = classes(summary, "direct")[("late", "cell_fall")]
    assert len(panel["zero_reference"]) == 1 and len(panel["written"]) == 2
    assert panel["worst"]["error_pct"] == pytest.approx(-5.0)
    from lithe_sigma.report.histograms import _title
    assert _title("cell_fall", "late", panel).endswith("\n1 with a zero reference, not drawn")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_one_using_most_of_the_bound_in_either_order(order):
    # +40 % of 0.1 ps uses 0.08 of the 0.5 ps floor, +4 % of 100 ps uses 0.4 of 10 %
    summary = copy.deepcopy(SUMMARY)
    rows = [montecarlo("ocv_sigma_cell_fall.late", 0.14e-12, 0.1e-12, True),
            montecarlo("ocv_sigma_cell_fall.late", 104e-12, 100e-12, True, related="B")][::order]
    summary["montecarlo"]["rows"] = rows
    worst = classes(summary, "montecarlo")[("late", "cell_fall")]["worst"]
    assert worst["pin"] == "B" and worst["share"] == pytest.approx(0.4) and worst["error_ps"] == pytest.approx(4.0)
