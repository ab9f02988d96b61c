import math

import pytest

from lithe_sigma.device import polycd
from lithe_sigma.device.polycd import BOUND, PolyCdError, Row, misses, relative
from lithe_sigma.kit import sky130

TT = sky130.corner("tt_025C_1v80")


@pytest.fixture(autouse=True)
def cache(tmp_path, monkeypatch):
    monkeypatch.setenv("LITHE_CACHE", str(tmp_path / "cache"))


def _row(offset, drawn, polycd_a):
    return Row(offset, drawn, polycd_a, relative(drawn, polycd_a))


# the comparison

def test_a_row_just_inside_the_bound_passes_and_just_past_it_misses():
    inside = [_row(-11.0, 1e-4, 1e-4 * (1 + 0.999 * BOUND)), _row(6.0, 1e-4, 1e-4 * (1 - 0.999 * BOUND))]
    assert misses(inside) == []
    above = _row(-9.0, 1e-4, 1e-4 * (1 + 1.001 * BOUND))
    below = _row(3.0, 1e-4, 1e-4 * (1 - 1.001 * BOUND))
    assert misses(inside + [above, below]) == [above, below]
    assert misses([below, above] + inside) == [below, above]


def test_the_relative_difference_is_against_the_drawn_route():
    assert relative(2e-4, 2.02e-4) == pytest.approx(0.01)
    assert relative(2.02e-4, 2e-4) == pytest.approx(-0.0099009901)


@pytest.mark.parametrize("rows", [
    [],
    None,
    "row",
    [(0.0, 1e-4, 1e-4, 0.0)],
    [Row(0.0, 1e-4, 1e-4, 0.0), Row(0.0, 1e-4, 1e-4, 0.0)],
    [Row(math.nan, 1e-4, 1e-4, 0.0)],
    [Row(-3.0, None, 1e-4, 0.0)],
    [Row(-3.0, 1e-4, math.nan, 0.0)],
    [Row(-3.0, 0.0, 1e-4, 0.0)],
    [Row(-3.0, 1e-4, -1e-4, -2.0)],
    [Row(-3.0, 1e-4, "1e-4", 0.0)],
    [Row(-3.0, 1e-4, 1.02e-4, 0.0)],  # a relative that does not follow its currents
])
def test_missing_or_garbled_rows_fail(rows):
    with pytest.raises(PolyCdError):
        misses(rows)


def test_a_garbled_bound_fails():
    with pytest.raises(PolyCdError):
        misses([_row(0.0, 1e-4, 1e-4)], bound=0.0)
    with pytest.raises(PolyCdError):
        misses([_row(0.0, 1e-4, 1e-4)], bound=math.nan)


def test_the_kit_line_takes_a_shift():
    text = ".param corner_factor=1\n.param sw_polycd = {0.0+corner_factor*-5.5e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n+ lint = {1.1932E-8-sw_polycd}\n"
    out = polycd.shifted_library(text).splitlines()
    assert out[1] == ".param polycd_shift=0"
    assert out[2] == ".param sw_polycd = {0.0+corner_factor*-5.5e-09+polycd_shift} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)"
    assert out[3] == "+ lint = {1.1932E-8-sw_polycd}"
    for broken in ("no such line\n", text + text):
        with pytest.raises(PolyCdError):
            polycd.shifted_library(broken)


def test_bad_offsets_fail():
    with pytest.raises(PolyCdError):
        polycd.compare(TT, "nfet_01v8", 0.65, offsets_nm=(-3.0, 3.0))
    with pytest.raises(PolyCdError):
        polycd.compare(TT, "nfet_01v8", 0.65, offsets_nm=(0.0, 3.0, 3.0))
    with pytest.raises(PolyCdError):
        polycd.compare(TT, "nfet_01v8", math.nan)


# the two routes

@pytest.mark.parametrize("device, w", [("nfet_01v8", 0.65), ("pfet_01v8_hvt", 1.0)])
def test_drawn_length_and_polycd_agree_on_the_dc_current(device, w):
    rows = polycd.compare(TT, device, w)
    for r in rows:
        print(f"{device} W {w} um at {TT.name}: {r.offset_nm:+.0f} nm  drawn {r.drawn_a:.6e} A  "
              f"poly-CD {r.polycd_a:.6e} A  {r.relative * 100:+.4f} %")
    assert [r.offset_nm for r in rows] == list(polycd.OFFSETS_NM)
    assert min(r.offset_nm for r in rows) <= -11.0
    # both routes moved the current
    assert len({r.drawn_a for r in rows}) == len(rows) and len({r.polycd_a for r in rows}) == len(rows)
    assert misses(rows) == []
