"""The between-point failure of design review R13, kept as a case: the between-point test must see it."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lithe_sigma import check as gate
from lithe_sigma.liberty.read import sigma_tables
from lithe_sigma.liberty.table import Table, interpolate
from lithe_sigma.pending import read

HERE = Path(__file__).parent
CASE = HERE / "cases" / "sigma" / "r13_between_points.json"
SAMPLE = HERE.parent / "libs" / "samples" / "lithe_hd_std__tt_025C_1v80.lib"
PENDING = HERE.parent / "signoff" / "pending"
CELL = "sky130_fd_sc_hd__nand3_1"


@pytest.fixture(scope="module")
def case():
    assert CASE.is_file(), f"{CASE} is missing; tests/cases/sigma/make_r13.py writes it"
    return json.loads(CASE.read_text())


def test_the_point_lies_in_the_judged_cell(case):
    (s, c), (m1, m2) = case["point_s_f"], case["cell_midpoint_s_f"]
    lo1, hi1 = case["cell_index_1_s"]
    lo2, hi2 = case["cell_index_2_f"]
    assert lo1 < s < hi1 and lo2 < c < hi2
    assert m1 == pytest.approx(math.sqrt(lo1 * hi1), rel=1e-12, abs=0)
    assert m2 == pytest.approx(math.sqrt(lo2 * hi2), rel=1e-12, abs=0)


def test_the_first_landing_fails_between_points(case):
    old = case["first_landing"]
    table = Table(old["index_1_ns"], old["index_2_pf"], np.asarray(old["values_ns"]))
    s, c = case["point_s_f"]
    # the review's figure: +69 %, +2.36 ps at the point itself
    assert interpolate(table, s * 1e9, c * 1e12) * 1e-9 == pytest.approx(5.83e-12, abs=0.01e-12)
    m1, m2 = case["cell_midpoint_s_f"]
    predicted = interpolate(table, m1 * 1e9, m2 * 1e12) * 1e-9
    refs = case["direct_reference_s"]
    assert set(refs) == {"early", "late"}
    assert not all(gate.within(predicted, refs[t]) for t in ("early", "late"))


def test_the_written_tables_meet_the_gate_there_or_are_listed(case):
    tables = sigma_tables(SAMPLE, CELL)
    listed = {row.key for row in read(PENDING)}
    m1, m2 = case["cell_midpoint_s_f"]
    for typ, reference in case["direct_reference_s"].items():
        key = (case["pin"], f"{case['kind']}.{typ}")
        if key in tables:
            assert gate.within(interpolate(tables[key], m1 * 1e9, m2 * 1e12) * 1e-9, reference), key
        else:
            assert f"miss:nand3_1/{key[0]}.{key[1]}/std/tt_025C_1v80" in listed, key
