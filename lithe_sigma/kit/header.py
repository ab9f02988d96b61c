"""Kit Liberty header and one cell's pins and grids, without its timing or power values."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from lithe_sigma.liberty.table import check_index, interp1


class HeaderError(ValueError):
    pass


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


@dataclass
class Template:
    name: str
    variables: list[str]
    index: list[list[float]]


@dataclass
class OperatingConditions:
    name: str
    voltage: float
    process: float
    temperature: float
    tree_type: str


@dataclass
class DriverWaveform:
    name: str               # driver_waveform_name
    template: str
    index_1: np.ndarray     # table slews
    index_2: np.ndarray     # normalized voltages
    values: np.ndarray      # times per slew and voltage

    def ramp_time(self, slew: float) -> float:
        """Time of the full 0 to 100 % swing for a table slew, interpolated
        linearly over index_1 and extrapolated from its end intervals."""
        lo = np.flatnonzero(self.index_2 == 0.0)
        hi = np.flatnonzero(self.index_2 == 1.0)
        if lo.size != 1 or hi.size != 1:
            raise HeaderError("normalized_driver_waveform: index_2 must hold 0 and 1")
        full = self.values[:, hi[0]] - self.values[:, lo[0]]
        return interp1(self.index_1, full, slew)


@dataclass
class Header:
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    capacitive_load_unit: tuple[float, str]
    leakage_power_unit: str
    pulling_resistance_unit: str
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: OperatingConditions
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    driver_waveform: DriverWaveform
    voltage_map: dict[str, float]
    templates: dict[str, Template]

    def ramp_time(self, slew: float) -> float:
        return self.driver_waveform.ramp_time(slew)

    def to_seconds(self, x):
        return x * _unit_scale(self.time_unit, "s", "time_unit")

    def to_farads(self, x):
        value, unit = self.capacitive_load_unit
        return x * value * _unit_scale("1" + unit, "f", "capacitive_load_unit")


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass
class Grid:
    template: str
    index_1: np.ndarray
    index_2: np.ndarray


@dataclass
class TimingInfo:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    grids: dict[str, Grid]   # by table name


@dataclass
class PinInfo:
    name: str
    direction: str
    function: str | None = None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None
    max_transition: float | None = None
    clock: bool | None = None
    timings: list[TimingInfo] = field(default_factory=list)


@dataclass
class CellInfo:
    name: str
    area: float
    footprint: str | None
    pg_pins: list[PgPin]
    pins: list[PinInfo]


# parsing

def _unit_scale(text: str, base: str, item: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]*)\s*", str(text))
    if not m or not m.group(2).lower().endswith(base):
        raise HeaderError(f"{item}: cannot read unit {text!r}")
    prefix = m.group(2).lower()[: -len(base)]
    if prefix not in _SCALE:
        raise HeaderError(f"{item}: unknown prefix in {text!r}")
    try:
        return float(m.group(1)) * _SCALE[prefix]
    except ValueError:
        raise HeaderError(f"{item}: cannot read unit {text!r}") from None


def _text(path) -> str:
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"Liberty file not found: {path}")
    text = path.read_text(errors="strict")
    # The header and the cell are parsed apart, so a truncated file is caught here by its braces.
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    if body.count("{") != body.count("}") or not body.rstrip().endswith("}"):
        raise HeaderError(f"{path}: library group not closed (truncated or garbled file)")
    return text


def _parse(text: str, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as e:  # liberty-parser raises several kinds
        raise HeaderError(f"cannot parse {what}: {e}") from None


def _str(group: Group, key: str, where: str, required=True) -> str | None:
    vals = group.get_attributes(key)
    if not vals:
        if required:
            raise HeaderError(f"{where}: missing {key}")
        return None
    if len(vals) > 1:
        raise HeaderError(f"{where}: {key} given {len(vals)} times")
    v = vals[0]
    if isinstance(v, EscapedString):
        return v.value
    if isinstance(v, WithUnit):
        return f"{v.value:g}{v.unit}"
    if isinstance(v, (list, tuple)):
        raise HeaderError(f"{where}: {key} is not a simple attribute")
    return str(v)


def _num(group: Group, key: str, where: str, required=True) -> float | None:
    s = _str(group, key, where, required)
    if s is None:
        return None
    try:
        x = float(s)
    except ValueError:
        raise HeaderError(f"{where}: {key} is not a number: {s!r}") from None
    if not np.isfinite(x):
        raise HeaderError(f"{where}: {key} is not finite: {s!r}")
    return x


def _floats(attr_value, what: str) -> list[float]:
    """Flatten an index_1("a, b, c") or values("a, b", "c, d") attribute into floats."""
    parts = attr_value if isinstance(attr_value, list) else [attr_value]
    out = []
    for p in parts:
        s = p.value if isinstance(p, EscapedString) else str(p)
        for tok in s.split(","):
            try:
                out.append(float(tok))
            except ValueError:
                raise HeaderError(f"{what}: not a number: {tok.strip()!r}") from None
    return out


def _index(group: Group, key: str, where: str, required=True):
    vals = group.get_attributes(key)
    if not vals:
        if required:
            raise HeaderError(f"{where}: missing {key}")
        return None
    if len(vals) > 1:
        raise HeaderError(f"{where}: {key} given {len(vals)} times")
    try:
        return check_index(_floats(vals[0], f"{where} {key}"), f"{where} {key}")
    except ValueError as e:
        if isinstance(e, HeaderError):
            raise
        raise HeaderError(str(e)) from None


def _name(group: Group, where: str) -> str:
    if len(group.args) != 1:
        raise HeaderError(f"{where}: expected one name, got {group.args}")
    a = group.args[0]
    return a.value if isinstance(a, EscapedString) else str(a)


def _one(group: Group, kind: str, where: str) -> Group:
    gs = group.get_groups(kind)
    if len(gs) != 1:
        raise HeaderError(f"{where}: expected one {kind} group, found {len(gs)}")
    return gs[0]


def _header_text(text: str) -> str:
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise HeaderError("no cell group after the header")
    return text[: m.start()] + "\n}\n"


def read_header(lib_path) -> Header:
    return _read_header(_text(lib_path), lib_path)


def _read_header(text: str, lib_path) -> Header:
    lib = _parse(_header_text(text), f"header of {lib_path}")
    if lib.group_name != "library":
        raise HeaderError(f"{lib_path}: top group is {lib.group_name}, not library")
    w = "library"

    cap = lib.get_attributes("capacitive_load_unit")
    if len(cap) != 1 or not isinstance(cap[0], list) or len(cap[0]) != 2:
        raise HeaderError("library: missing or garbled capacitive_load_unit")
    try:
        cap_unit = (float(cap[0][0]), str(cap[0][1].value if isinstance(cap[0][1], EscapedString) else cap[0][1]))
    except (TypeError, ValueError):
        raise HeaderError(f"library: capacitive_load_unit not a number: {cap[0]}") from None
    _unit_scale("1" + cap_unit[1], "f", "capacitive_load_unit")

    oc_groups = lib.get_groups("operating_conditions")
    default_oc = _str(lib, "default_operating_conditions", w, required=False)
    if default_oc is not None:
        oc_groups = [g for g in oc_groups if _name(g, "operating_conditions") == default_oc]
    if len(oc_groups) != 1:
        raise HeaderError(f"library: expected one operating_conditions"
                          f" {default_oc or ''}, found {len(oc_groups)}")
    g = oc_groups[0]
    oname = _name(g, "operating_conditions")
    ow = f"operating_conditions {oname}"
    oc = OperatingConditions(oname, _num(g, "voltage", ow), _num(g, "process", ow),
                             _num(g, "temperature", ow), _str(g, "tree_type", ow))

    templates = {}
    for g in lib.get_groups("lu_table_template"):
        tname = _name(g, "lu_table_template")
        tw = f"lu_table_template {tname}"
        variables, index = [], []
        for k in (1, 2, 3):
            v = _str(g, f"variable_{k}", tw, required=False)
            if v is None:
                break
            variables.append(v)
            index.append(_index(g, f"index_{k}", tw).tolist())
        if not variables:
            raise HeaderError(f"{tw}: missing variable_1")
        templates[tname] = Template(tname, variables, index)

    dws = lib.get_groups("normalized_driver_waveform")
    if len(dws) != 1:
        raise HeaderError(f"library: expected one normalized_driver_waveform, found {len(dws)}")
    g = dws[0]
    dw = "normalized_driver_waveform"
    i1, i2 = _index(g, "index_1", dw), _index(g, "index_2", dw)
    vals = g.get_attributes("values")
    if len(vals) != 1:
        raise HeaderError(f"{dw}: missing values")
    v = np.array(_floats(vals[0], f"{dw} values"))
    if v.size != i1.size * i2.size:
        raise HeaderError(f"{dw}: {v.size} values for a {i1.size}x{i2.size} table")
    wave = DriverWaveform(_str(g, "driver_waveform_name", dw), _name(g, dw),
                          i1, i2, v.reshape(i1.size, i2.size))
    if 0.0 not in i2 or 1.0 not in i2:
        raise HeaderError(f"{dw}: index_2 must hold 0 and 1")

    vmap = {}
    for a in lib.get_attributes("voltage_map"):
        try:
            vmap[str(a[0].value if isinstance(a[0], EscapedString) else a[0])] = float(a[1])
        except (TypeError, ValueError, IndexError):
            raise HeaderError(f"library: garbled voltage_map {a}") from None
    if not vmap:
        raise HeaderError("library: missing voltage_map")

    h = Header(
        library=_name(lib, w),
        time_unit=_str(lib, "time_unit", w),
        voltage_unit=_str(lib, "voltage_unit", w),
        current_unit=_str(lib, "current_unit", w),
        capacitive_load_unit=cap_unit,
        leakage_power_unit=_str(lib, "leakage_power_unit", w),
        pulling_resistance_unit=_str(lib, "pulling_resistance_unit", w),
        nom_voltage=_num(lib, "nom_voltage", w),
        nom_temperature=_num(lib, "nom_temperature", w),
        nom_process=_num(lib, "nom_process", w),
        operating_conditions=oc,
        **{k: _num(lib, k, w) for k in (
            "input_threshold_pct_rise", "input_threshold_pct_fall",
            "output_threshold_pct_rise", "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
            "slew_derate_from_library")},
        driver_waveform=wave,
        voltage_map=vmap,
        templates=templates,
    )
    h.to_seconds(1.0)   # check the time unit
    return h


# one cell

_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _cell_text(text: str, cell: str) -> str:
    pat = re.compile(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', re.M)
    hits = list(pat.finditer(text))
    if not hits:
        raise HeaderError(f"no cell {cell!r} in the Liberty file")
    if len(hits) > 1:
        raise HeaderError(f"cell {cell!r} appears {len(hits)} times")
    start = hits[0].start()
    depth, i = 0, hits[0].end() - 1
    for m in re.finditer(r"[{}]|/\*.*?\*/", text[i:], re.S):
        if m.group() == "{":
            depth += 1
        elif m.group() == "}":
            depth -= 1
            if depth == 0:
                return text[start: i + m.end()]
    raise HeaderError(f"cell {cell!r}: group not closed")


def _grid(g: Group, templates: dict[str, Template], where: str) -> Grid:
    tname = _name(g, where)
    i1 = _index(g, "index_1", where, required=False)
    i2 = _index(g, "index_2", where, required=False)
    t = templates.get(tname)
    if (i1 is None or i2 is None) and t is None:
        raise HeaderError(f"{where}: no index and no template {tname!r}")
    if i1 is None:
        i1 = np.array(t.index[0])
    if i2 is None:
        if len(t.index) < 2:
            raise HeaderError(f"{where}: template {tname!r} has no index_2")
        i2 = np.array(t.index[1])
    return Grid(tname, i1, i2)


def cell_info(lib_path, cell: str) -> CellInfo:
    text = _text(lib_path)
    templates = _read_header(text, lib_path).templates
    lib = _parse("library (cell_info) {\n" + _cell_text(text, cell) + "\n}\n", f"cell {cell}")
    c = _one(lib, "cell", f"cell {cell}")
    w = f"cell {cell}"

    pg_pins = []
    for g in c.get_groups("pg_pin"):
        n = _name(g, f"{w} pg_pin")
        pw = f"{w} pg_pin {n}"
        pg_pins.append(PgPin(n, _str(g, "pg_type", pw), _str(g, "voltage_name", pw),
                             _str(g, "related_bias_pin", pw, False),
                             _str(g, "physical_connection", pw, False)))

    pins = []
    for g in c.get_groups("pin"):
        n = _name(g, f"{w} pin")
        pw = f"{w} pin {n}"
        direction = _str(g, "direction", pw)
        if direction not in ("input", "output", "inout", "internal"):
            raise HeaderError(f"{pw}: unknown direction {direction!r}")
        clock = _str(g, "clock", pw, False)
        if clock not in (None, "true", "false"):
            raise HeaderError(f"{pw}: clock is {clock!r}")
        p = PinInfo(n, direction, _str(g, "function", pw, False),
                    _str(g, "related_power_pin", pw, False),
                    _str(g, "related_ground_pin", pw, False),
                    _num(g, "max_transition", pw, False),
                    None if clock is None else clock == "true")
        for tg in g.get_groups("timing"):
            rp = _str(tg, "related_pin", f"{pw} timing")
            tw = f"{pw} timing from {rp}"
            grids = {}
            for k in _TABLES:
                tables = tg.get_groups(k)
                if len(tables) > 1:
                    raise HeaderError(f"{tw}: {k} given {len(tables)} times")
                if tables:
                    grids[k] = _grid(tables[0], templates, f"{tw} {k}")
            p.timings.append(TimingInfo(rp, _str(tg, "timing_sense", tw, False),
                                        _str(tg, "timing_type", tw, False) or "combinational",
                                        grids))
        pins.append(p)
    if not pins:
        raise HeaderError(f"{w}: no pins")

    return CellInfo(cell, _num(c, "area", w), _str(c, "cell_footprint", w, False),
                    pg_pins, pins)
