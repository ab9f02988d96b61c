import os
import re
from pathlib import Path

import numpy as np
import pytest

from lithe_sigma.kit.header import HeaderError, cell_info, read_header

KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
           / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
NAND3 = "sky130_fd_sc_hd__nand3_1"


@pytest.fixture(scope="module")
def kit_text():
    assert KIT_LIB.is_file(), f"kit Liberty missing: {KIT_LIB}"
    return KIT_LIB.read_text()


def test_kit_header():
    h = read_header(KIT_LIB)
    assert h.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert h.time_unit == "1ns" and h.voltage_unit == "1V"
    assert h.capacitive_load_unit == (1.0, "pf")
    assert h.to_seconds(2.0) == pytest.approx(2e-9, rel=1e-12, abs=0)
    assert h.to_farads(3.0) == pytest.approx(3e-12, rel=1e-12, abs=0)
    assert (h.slew_lower_threshold_pct_rise, h.slew_lower_threshold_pct_fall) == (20, 20)
    assert (h.slew_upper_threshold_pct_rise, h.slew_upper_threshold_pct_fall) == (80, 80)
    assert h.slew_derate_from_library == 1.0
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall"):
        assert getattr(h, k) == 50
    oc = h.operating_conditions
    assert (oc.name, oc.voltage, oc.temperature, oc.process) == ("tt_025C_1v80", 1.8, 25, 1)
    assert (h.nom_voltage, h.nom_temperature, h.nom_process) == (1.8, 25, 1)
    assert h.voltage_map["VPWR"] == 1.8 and h.voltage_map["VGND"] == 0.0
    t = h.templates["del_1_7_7"]
    assert t.variables == ["input_net_transition", "total_output_net_capacitance"]
    assert [len(i) for i in t.index] == [7, 7]


def test_ramp_time_from_driver_waveform():
    h = read_header(KIT_LIB)
    assert h.driver_waveform.name == "ramp"
    assert h.ramp_time(0.1224745) == pytest.approx(0.1224745 / 0.6, abs=1e-6)
    # between grid slews (interpolated) and at the ends of the table
    for s in (0.01, 0.07, 0.4, 1.5):
        assert h.ramp_time(s) == pytest.approx(s / 0.6, abs=1e-6)


def test_nand3_cell_info():
    c = cell_info(KIT_LIB, NAND3)
    assert c.area > 0 and c.footprint == "sky130_fd_sc_hd__nand3"
    assert sorted(g.name for g in c.pg_pins) == ["VGND", "VNB", "VPB", "VPWR"]
    pins = {p.name: p for p in c.pins}
    assert [pins[n].direction for n in "ABC"] == ["input"] * 3
    y = pins["Y"]
    assert y.direction == "output" and y.function.replace(" ", "") == "(!A)|(!B)|(!C)"
    assert (y.related_power_pin, y.related_ground_pin) == ("VPWR", "VGND")
    assert [t.related_pin for t in y.timings] == ["A", "B", "C"]
    for t in y.timings:
        assert (t.timing_sense, t.timing_type) == ("negative_unate", "combinational")
        assert sorted(t.grids) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
        for g in t.grids.values():
            assert g.template == "del_1_7_7"
            assert (g.index_1.size, g.index_2.size) == (7, 7)
            assert g.index_1[0] == pytest.approx(0.01) and g.index_2[0] == pytest.approx(0.0005)
            assert np.all(np.diff(g.index_1) > 0) and np.all(np.diff(g.index_2) > 0)


def _garble(tmp_path, text, name):
    p = tmp_path / name
    p.write_text(text)
    return p


def _drop_line(text, key):
    new, n = re.subn(rf"^\s*{key}\s*:.*\n", "", text, count=1, flags=re.M)
    assert n == 1
    return new


@pytest.mark.parametrize("key", ["slew_derate_from_library", "input_threshold_pct_rise",
                                 "slew_upper_threshold_pct_fall", "nom_voltage", "time_unit"])
def test_missing_header_item(tmp_path, kit_text, key):
    p = _garble(tmp_path, _drop_line(kit_text, key), "missing.lib")
    with pytest.raises(HeaderError, match=key):
        read_header(p)


def test_non_numeric_threshold(tmp_path, kit_text):
    text, n = re.subn(r"output_threshold_pct_fall\s*:\s*[0-9.]+", "output_threshold_pct_fall : abc",
                      kit_text, count=1)
    assert n == 1
    with pytest.raises(HeaderError, match="output_threshold_pct_fall"):
        read_header(_garble(tmp_path, text, "abc.lib"))


def test_missing_driver_waveform(tmp_path, kit_text):
    text, n = re.subn(r"normalized_driver_waveform\s*\([^)]*\)\s*\{.*?\n\s*\}\n", "",
                      kit_text, count=1, flags=re.S)
    assert n == 1
    with pytest.raises(HeaderError, match="normalized_driver_waveform"):
        read_header(_garble(tmp_path, text, "nowave.lib"))


@pytest.mark.parametrize("cut", [0.5, 0.0002, 0.999])
def test_truncated_file(tmp_path, kit_text, cut):
    p = _garble(tmp_path, kit_text[: int(len(kit_text) * cut)], "cut.lib")
    with pytest.raises(HeaderError):
        read_header(p)
    with pytest.raises(HeaderError):
        cell_info(p, NAND3)


def test_no_such_cell():
    with pytest.raises(HeaderError, match="nand3_9"):
        cell_info(KIT_LIB, "sky130_fd_sc_hd__nand3_9")


def test_garbled_cell_index(tmp_path, kit_text):
    start = kit_text.index(f'cell ("{NAND3}")')
    at = kit_text.index("index_2(", kit_text.index("cell_rise (", kit_text.index('pin ("Y")', start)))
    text = kit_text[:at] + 'index_2("0.0005, x' + kit_text[at + len('index_2("0.0005'):]
    with pytest.raises(HeaderError, match="index_2"):
        cell_info(_garble(tmp_path, text, "badindex.lib"), NAND3)


def test_missing_file(tmp_path):
    with pytest.raises(HeaderError, match="not found"):
        read_header(tmp_path / "nokit.lib")
