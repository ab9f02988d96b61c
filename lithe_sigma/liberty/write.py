"""Write a Liberty library with LVF sigma tables.

The header repeats the kit's (units, thresholds, slew derate, driver waveform,
voltage_map, the lu_table_templates used); operating_conditions and nom_* are
the corner's. Sigma tables are written as OpenSTA's LibertyReader reads them:
`ocv_sigma_cell_rise ("template") { sigma_type : "early_and_late"; ... }`,
with the template an lu_table_template of the delay kind. No wire_load, no
power or leakage tables."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lithe_sigma.kit.header import Header, PgPin, Template
from lithe_sigma.liberty.table import Table

NOMINAL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA = {f"ocv_sigma_{k}": k for k in NOMINAL}   # sigma table -> its nominal table
TABLE_KEYS = NOMINAL + tuple(SIGMA)
DELAY_VARS = ["input_net_transition", "total_output_net_capacitance"]
GENERATOR = "lithe-sigma"


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    function: str | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    max_transition: float | None = None
    timings: list[Timing] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    footprint: str | None
    pg_pins: list[PgPin]
    pins: list[Pin]


@dataclass
class Library:
    name: str
    header: Header
    corner_name: str
    voltage: float
    temperature: float
    process: float
    cells: list[Cell]
    comment: str = ""


def _n(x) -> str:
    x = float(x)
    if not np.isfinite(x):
        raise ValueError(f"non-finite number {x}")
    return "%.10g" % x


def _q(s) -> str:
    s = str(s)
    if '"' in s or "\n" in s:
        raise ValueError(f"cannot quote {s!r}")
    return f'"{s}"'


def _row(xs) -> str:
    return '"' + ", ".join(_n(x) for x in xs) + '"'


def _template_for(shape, kit: dict[str, Template], own: dict[str, Template]) -> Template:
    """A kit lu_table_template of the delay kind with this shape, else our own."""
    for t in list(kit.values()) + list(own.values()):
        if t.variables == DELAY_VARS and tuple(len(i) for i in t.index) == shape:
            return t
    name = f"lithe_del_{shape[0]}_{shape[1]}"
    if name in kit:
        raise ValueError(f"template name {name} taken by the kit with another shape")
    t = Template(name, list(DELAY_VARS), [list(range(1, n + 1)) for n in shape])
    own[name] = t
    return t


def _check_timing(cell: str, pin: str, t: Timing):
    where = f"{cell}/{pin} timing from {t.related_pin}"
    for k, tab in t.tables.items():
        if k not in TABLE_KEYS:
            raise ValueError(f"{where}: unknown table {k}")
        if not isinstance(tab, Table):
            raise ValueError(f"{where}: {k} is not a Table")
        if k in SIGMA:
            if SIGMA[k] not in t.tables:
                raise ValueError(f"{where}: {k} without {SIGMA[k]}")
            if np.any(tab.values < 0):
                raise ValueError(f"{where}: negative sigma in {k}")
    if not t.tables:
        raise ValueError(f"{where}: no tables")


def write_liberty(lib: Library, path) -> Path:
    h = lib.header
    if "*/" in lib.comment:
        raise ValueError("comment must not hold */")
    for rail, v in h.voltage_map.items():
        if v != 0.0 and abs(v - lib.voltage) > 1e-9:
            raise ValueError(f"voltage_map {rail} = {v} V but the corner is {lib.voltage} V:"
                             " read the header of this corner's kit Liberty")
    used: dict[str, Template] = {}
    own: dict[str, Template] = {}
    body: list[str] = []

    def table(k: str, tab: Table, ind: str):
        t = _template_for(tab.values.shape, h.templates, own)
        used[t.name] = t
        body.append(f"{ind}{k} ({_q(t.name)}) {{")
        if k in SIGMA:
            body.append(f'{ind}  sigma_type : "early_and_late";')
        body.append(f"{ind}  index_1 ({_row(tab.index_1)});")
        body.append(f"{ind}  index_2 ({_row(tab.index_2)});")
        sep = ", \\\n" + ind + "          "
        body.append(f"{ind}  values ({sep.join(_row(r) for r in tab.values)});")
        body.append(f"{ind}}}")

    dw = h.driver_waveform
    for c in lib.cells:
        body.append(f"  cell ({_q(c.name)}) {{")
        body.append(f"    area : {_n(c.area)};")
        if c.footprint:
            body.append(f"    cell_footprint : {_q(c.footprint)};")
        body.append(f"    driver_waveform_fall : {_q(dw.name)};")
        body.append(f"    driver_waveform_rise : {_q(dw.name)};")
        for g in c.pg_pins:
            body.append(f"    pg_pin ({_q(g.name)}) {{")
            body.append(f"      pg_type : {_q(g.pg_type)};")
            body.append(f"      voltage_name : {_q(g.voltage_name)};")
            if g.related_bias_pin:
                body.append(f"      related_bias_pin : {_q(g.related_bias_pin)};")
            if g.physical_connection:
                body.append(f"      physical_connection : {_q(g.physical_connection)};")
            body.append("    }")
        for p in c.pins:
            if p.direction not in ("input", "output", "inout"):
                raise ValueError(f"{c.name}/{p.name}: direction {p.direction!r}")
            if p.direction != "output" and p.capacitance is None:
                raise ValueError(f"{c.name}/{p.name}: input pin without capacitance")
            body.append(f"    pin ({_q(p.name)}) {{")
            body.append(f"      direction : {_q(p.direction)};")
            for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition"):
                if getattr(p, k) is not None:
                    body.append(f"      {k} : {_n(getattr(p, k))};")
            for k in ("function", "related_power_pin", "related_ground_pin"):
                if getattr(p, k) is not None:
                    body.append(f"      {k} : {_q(getattr(p, k))};")
            for t in p.timings:
                _check_timing(c.name, p.name, t)
                body.append("      timing () {")
                body.append(f"        related_pin : {_q(t.related_pin)};")
                if t.timing_sense:
                    body.append(f"        timing_sense : {_q(t.timing_sense)};")
                body.append(f"        timing_type : {_q(t.timing_type)};")
                for k in TABLE_KEYS:
                    if k in t.tables:
                        table(k, t.tables[k], "        ")
                body.append("      }")
            body.append("    }")
        body.append("  }")

    if dw.template not in h.templates:
        raise ValueError(f"driver waveform template {dw.template} not in the kit header")
    used[dw.template] = h.templates[dw.template]
    oc = h.operating_conditions
    comment = [f"Generated by {GENERATOR}."] + lib.comment.splitlines()
    out = ["/*"] + [f" * {line}".rstrip() for line in comment] + [" */"]
    out += [
        f"library ({_q(lib.name)}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        f"  time_unit : {_q(h.time_unit)};",
        f"  voltage_unit : {_q(h.voltage_unit)};",
        f"  current_unit : {_q(h.current_unit)};",
        f"  pulling_resistance_unit : {_q(h.pulling_resistance_unit)};",
        f"  leakage_power_unit : {_q(h.leakage_power_unit)};",
        f"  capacitive_load_unit ({_n(h.capacitive_load_unit[0])}, {_q(h.capacitive_load_unit[1])});",
        f"  nom_process : {_n(lib.process)};",
        f"  nom_temperature : {_n(lib.temperature)};",
        f"  nom_voltage : {_n(lib.voltage)};",
        f"  operating_conditions ({_q(lib.corner_name)}) {{",
        f"    process : {_n(lib.process)};",
        f"    temperature : {_n(lib.temperature)};",
        f"    voltage : {_n(lib.voltage)};",
        f"    tree_type : {_q(oc.tree_type)};",
        "  }",
        f"  default_operating_conditions : {_q(lib.corner_name)};",
    ]
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"):
        out.append(f"  {k} : {_n(getattr(h, k))};")
    for name, v in h.voltage_map.items():
        out.append(f"  voltage_map ({_q(name)}, {_n(v)});")
    for t in used.values():
        out.append(f"  lu_table_template ({_q(t.name)}) {{")
        for k, var in enumerate(t.variables, 1):
            out.append(f"    variable_{k} : {var};")
        for k, idx in enumerate(t.index, 1):
            out.append(f"    index_{k} ({_row(idx)});")
        out.append("  }")
    out += [
        f"  normalized_driver_waveform ({_q(dw.template)}) {{",
        f"    driver_waveform_name : {_q(dw.name)};",
        f"    index_1 ({_row(dw.index_1)});",
        f"    index_2 ({_row(dw.index_2)});",
        "    values (" + ", \\\n            ".join(_row(r) for r in dw.values) + ");",
        "  }",
    ]
    out += body + ["}", ""]
    path = Path(path)
    path.write_text("\n".join(out))
    return path
