from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lithe_sigma.kit.header import Header, PgPin, Template
from lithe_sigma.liberty.table import Table

NOMINAL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_TYPES = ("late", "early")
SIGMA = {f"ocv_sigma_{k}.{t}": (k, t) for k in NOMINAL for t in SIGMA_TYPES}
TABLE_KEYS = NOMINAL + tuple(SIGMA)
DELAY_VARIABLES = ["input_net_transition", "total_output_net_capacitance"]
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
    max_capacitance: float | None = None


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


def _number(x) -> str:
    x = float(x)
    if not np.isfinite(x):
        raise ValueError(f"non-finite number {x}")
    return "%.10g" % x


def _quoted(text) -> str:
    text = str(text)
    if '"' in text or "\n" in text:
        raise ValueError(f"cannot quote {text!r}")
    return f'"{text}"'


def _row(xs) -> str:
    return '"' + ", ".join(_number(x) for x in xs) + '"'


def _template_for(shape, kit: dict[str, Template], own: dict[str, Template]) -> Template:
    """A kit lu_table_template of the delay kind with this shape, else one of our own."""
    for t in list(kit.values()) + list(own.values()):
        if t.variables == DELAY_VARIABLES and tuple(len(i) for i in t.index) == shape:
            return t
    name = f"lithe_del_{shape[0]}_{shape[1]}"
    if name in kit:
        raise ValueError(f"template name {name} taken by the kit with another shape")
    t = Template(name, list(DELAY_VARIABLES), [list(range(1, n + 1)) for n in shape])
    own[name] = t
    return t


def _check_timing(cell: str, pin: str, timing: Timing):
    where = f"{cell}/{pin} timing from {timing.related_pin}"
    for k, table in timing.tables.items():
        if k in (f"ocv_sigma_{n}" for n in NOMINAL):
            raise ValueError(f"{where}: {k} names no sigma_type ({k}.late or {k}.early)")
        if k not in TABLE_KEYS:
            raise ValueError(f"{where}: unknown table {k}")
        if not isinstance(table, Table):
            raise ValueError(f"{where}: {k} is not a Table")
        if k in SIGMA:
            nominal = SIGMA[k][0]
            if nominal not in timing.tables:
                raise ValueError(f"{where}: {k} without {nominal}")
            grid = timing.tables[nominal]
            if not (np.array_equal(table.index_1, grid.index_1) and np.array_equal(table.index_2, grid.index_2)):
                raise ValueError(f"{where}: {k} is not on the grid of {nominal}")
            if np.any(table.values < 0):
                raise ValueError(f"{where}: negative sigma in {k}")
    if not timing.tables:
        raise ValueError(f"{where}: no tables")


def _check_pin(cell: str, pin: Pin):
    where = f"{cell}/{pin.name}"
    if pin.direction not in ("input", "output", "inout"):
        raise ValueError(f"{where}: direction {pin.direction!r}")
    if pin.direction != "output" and pin.capacitance is None:
        raise ValueError(f"{where}: input pin without capacitance")
    if pin.max_capacitance is not None:
        if pin.direction == "input":
            raise ValueError(f"{where}: max_capacitance on an input pin")
        if not pin.max_capacitance > 0:
            raise ValueError(f"{where}: max_capacitance {pin.max_capacitance} is not positive")


def write_liberty(lib: Library, path) -> Path:
    header = lib.header
    if "*/" in lib.comment:
        raise ValueError("comment must not hold */")
    for rail, v in header.voltage_map.items():
        if v != 0.0 and abs(v - lib.voltage) > 1e-9:
            raise ValueError(f"voltage_map {rail} = {v} V but the corner is {lib.voltage} V:"
                             " read the header of this corner's kit Liberty")
    used: dict[str, Template] = {}
    own: dict[str, Template] = {}
    body: list[str] = []

    def table(k: str, values: Table, indent: str):
        t = _template_for(values.values.shape, header.templates, own)
        used[t.name] = t
        group = f"ocv_sigma_{SIGMA[k][0]}" if k in SIGMA else k
        body.append(f"{indent}{group} ({_quoted(t.name)}) {{")
        # OpenSTA takes the late table on max paths and the early one on min paths
        if k in SIGMA:
            body.append(f"{indent}  sigma_type : {_quoted(SIGMA[k][1])};")
        body.append(f"{indent}  index_1 ({_row(values.index_1)});")
        body.append(f"{indent}  index_2 ({_row(values.index_2)});")
        separator = ", \\\n" + indent + "          "
        body.append(f"{indent}  values ({separator.join(_row(r) for r in values.values)});")
        body.append(f"{indent}}}")

    waveform = header.driver_waveform
    for c in lib.cells:
        body.append(f"  cell ({_quoted(c.name)}) {{")
        body.append(f"    area : {_number(c.area)};")
        if c.footprint:
            body.append(f"    cell_footprint : {_quoted(c.footprint)};")
        body.append(f"    driver_waveform_fall : {_quoted(waveform.name)};")
        body.append(f"    driver_waveform_rise : {_quoted(waveform.name)};")
        for g in c.pg_pins:
            body.append(f"    pg_pin ({_quoted(g.name)}) {{")
            body.append(f"      pg_type : {_quoted(g.pg_type)};")
            body.append(f"      voltage_name : {_quoted(g.voltage_name)};")
            if g.related_bias_pin:
                body.append(f"      related_bias_pin : {_quoted(g.related_bias_pin)};")
            if g.physical_connection:
                body.append(f"      physical_connection : {_quoted(g.physical_connection)};")
            body.append("    }")
        for p in c.pins:
            _check_pin(c.name, p)
            body.append(f"    pin ({_quoted(p.name)}) {{")
            body.append(f"      direction : {_quoted(p.direction)};")
            for k in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance", "max_transition"):
                if getattr(p, k) is not None:
                    body.append(f"      {k} : {_number(getattr(p, k))};")
            for k in ("function", "related_power_pin", "related_ground_pin"):
                if getattr(p, k) is not None:
                    body.append(f"      {k} : {_quoted(getattr(p, k))};")
            for t in p.timings:
                _check_timing(c.name, p.name, t)
                body.append("      timing () {")
                body.append(f"        related_pin : {_quoted(t.related_pin)};")
                if t.timing_sense:
                    body.append(f"        timing_sense : {_quoted(t.timing_sense)};")
                body.append(f"        timing_type : {_quoted(t.timing_type)};")
                for k in TABLE_KEYS:
                    if k in t.tables:
                        table(k, t.tables[k], "        ")
                body.append("      }")
            body.append("    }")
        body.append("  }")

    if waveform.template not in header.templates:
        raise ValueError(f"driver waveform template {waveform.template} not in the kit header")
    used[waveform.template] = header.templates[waveform.template]
    conditions = header.operating_conditions
    comment = [f"Generated by {GENERATOR}."] + lib.comment.splitlines()
    out = ["/*"] + [f" * {line}".rstrip() for line in comment] + [" */"]
    out += [
        f"library ({_quoted(lib.name)}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        f"  time_unit : {_quoted(header.time_unit)};",
        f"  voltage_unit : {_quoted(header.voltage_unit)};",
        f"  current_unit : {_quoted(header.current_unit)};",
        f"  pulling_resistance_unit : {_quoted(header.pulling_resistance_unit)};",
        f"  leakage_power_unit : {_quoted(header.leakage_power_unit)};",
        f"  capacitive_load_unit ({_number(header.capacitive_load_unit[0])}, "
        f"{_quoted(header.capacitive_load_unit[1])});",
        f"  nom_process : {_number(lib.process)};",
        f"  nom_temperature : {_number(lib.temperature)};",
        f"  nom_voltage : {_number(lib.voltage)};",
        f"  operating_conditions ({_quoted(lib.corner_name)}) {{",
        f"    process : {_number(lib.process)};",
        f"    temperature : {_number(lib.temperature)};",
        f"    voltage : {_number(lib.voltage)};",
        f"    tree_type : {_quoted(conditions.tree_type)};",
        "  }",
        f"  default_operating_conditions : {_quoted(lib.corner_name)};",
    ]
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"):
        out.append(f"  {k} : {_number(getattr(header, k))};")
    for name, v in header.voltage_map.items():
        out.append(f"  voltage_map ({_quoted(name)}, {_number(v)});")
    for t in used.values():
        out.append(f"  lu_table_template ({_quoted(t.name)}) {{")
        for k, variable in enumerate(t.variables, 1):
            out.append(f"    variable_{k} : {variable};")
        for k, index in enumerate(t.index, 1):
            out.append(f"    index_{k} ({_row(index)});")
        out.append("  }")
    out += [
        f"  normalized_driver_waveform ({_quoted(waveform.template)}) {{",
        f"    driver_waveform_name : {_quoted(waveform.name)};",
        f"    index_1 ({_row(waveform.index_1)});",
        f"    index_2 ({_row(waveform.index_2)});",
        "    values (" + ", \\\n            ".join(_row(r) for r in waveform.values) + ");",
        "  }",
    ]
    out += body + ["}", ""]
    path = Path(path)
    path.write_text("\n".join(out))
    return path
