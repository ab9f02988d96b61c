"""A synthetic nand3_1 library for the Liberty writer and STA tests. Its shape
comes from the kit, and every table value is a made-up formula, not a
measurement and not a kit value."""
from __future__ import annotations

import os
from pathlib import Path

import numpy as np

from lithe_sigma.kit.header import cell_info, read_header
from lithe_sigma.liberty.table import Table, log_midpoints
from lithe_sigma.liberty.write import Cell, Library, Pin, Timing

KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
           / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL = "sky130_fd_sc_hd__nand3_1"

# f(s, c, k) = a + b*s + c*cap + d*s*cap + e*k for arc k (A=0, B=1, C=2), ns and pF
FORMULAS = {
    "cell_rise":                 (0.0150, 0.210, 4.70, 1.30, 0.0040),
    "cell_fall":                 (0.0110, 0.170, 3.10, 0.90, 0.0050),
    "rise_transition":           (0.0120, 0.050, 7.30, 0.00, 0.0010),
    "fall_transition":           (0.0090, 0.040, 5.20, 0.00, 0.0015),
    "ocv_sigma_cell_rise.late":        (0.0012, 0.021, 0.38, 0.20, 0.0003),
    "ocv_sigma_cell_rise.early":       (0.0005, 0.011, 0.17, 0.11, 0.0002),
    "ocv_sigma_cell_fall.late":        (0.0007, 0.013, 0.21, 0.10, 0.0002),
    "ocv_sigma_cell_fall.early":       (0.0004, 0.006, 0.10, 0.05, 0.0001),
    "ocv_sigma_rise_transition.late":  (0.0009, 0.011, 0.52, 0.00, 0.0001),
    "ocv_sigma_rise_transition.early": (0.0004, 0.006, 0.27, 0.00, 0.0001),
    "ocv_sigma_fall_transition.late":  (0.0006, 0.008, 0.33, 0.00, 0.0001),
    "ocv_sigma_fall_transition.early": (0.0003, 0.004, 0.16, 0.00, 0.0001),
}


def synthetic_table(name: str, index_1, index_2, k: int) -> Table:
    a, b, c, d, e = FORMULAS[name]
    s = np.asarray(index_1, dtype=float)[:, None]
    cap = np.asarray(index_2, dtype=float)[None, :]
    return Table(index_1, index_2, a + b * s + c * cap + d * s * cap + e * k)


def refine(index) -> np.ndarray:
    """The grid with its geometric midpoints added, so n points become 2n - 1."""
    return np.sort(np.concatenate([index, log_midpoints(index)]))


def synthetic_library(refined: tuple[str, ...] = ()) -> Library:
    """nand3_1 with formula tables. Arcs named in `refined` get the kit grid
    with its midpoints added (13 x 13), which needs a template of its own."""
    header = read_header(KIT_LIB)
    info = cell_info(KIT_LIB, CELL)
    pins = []
    for n, p in enumerate(info.pins):
        cap = None if p.direction == "output" else 0.0021 + 0.0001 * n
        pin = Pin(p.name, p.direction, cap,
                  None if cap is None else cap * 1.02, None if cap is None else cap * 0.98,
                  function=p.function, related_power_pin=p.related_power_pin,
                  related_ground_pin=p.related_ground_pin, max_transition=p.max_transition)
        for t in p.timings:
            k = "ABC".index(t.related_pin)
            g = t.grids["cell_rise"]
            i1, i2 = g.index_1, g.index_2
            if t.related_pin in refined:
                i1, i2 = refine(i1), refine(i2)
            tables = {name: synthetic_table(name, i1, i2, k) for name in FORMULAS}
            pin.timings.append(Timing(t.related_pin, t.timing_sense, t.timing_type, tables))
        pins.append(pin)
    cell = Cell(info.name, info.area, info.footprint, info.pg_pins, pins)
    oc = header.operating_conditions
    return Library("lithe_test__tt_025C_1v80", header, "tt_025C_1v80", oc.voltage,
                   oc.temperature, oc.process, [cell],
                   comment="Synthetic test library: every table value is a formula in the test,\n"
                           "not a measurement.")
