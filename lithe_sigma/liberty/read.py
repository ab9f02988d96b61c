"""Tables read back from a Liberty file this project wrote, for `check`."""
from __future__ import annotations

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .table import Table

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_TYPES = ("late", "early")


def _name(group) -> str:
    return str(group.args[0]).strip('"')


def _sigma_type(group, where: str) -> str:
    value = group["sigma_type"]
    if value is None:
        raise ValueError(f"{where} has no sigma_type")
    value = str(value).strip('"')
    if value not in SIGMA_TYPES:
        raise ValueError(f"{where} has sigma_type {value!r}, not one of {', '.join(SIGMA_TYPES)}")
    return value


def timing_tables(path, cell: str, prefix: str = "") -> dict:
    """Tables of the cell's timing groups keyed by (related_pin, name). The name is `prefix` followed by
    one of KINDS, and a sigma group's name (prefix "ocv_sigma_") ends in its sigma_type, as in
    "ocv_sigma_cell_rise.late". A missing file or cell, a garbled table, a sigma group without a late or
    early sigma_type, or two tables of one name raise."""
    text = Path(path).read_text()
    lib = parse_liberty(text)
    cells = [c for c in lib.get_groups("cell") if _name(c) == cell]
    if len(cells) != 1:
        raise ValueError(f"{path}: {len(cells)} cells named {cell}")
    out = {}
    for pin in cells[0].get_groups("pin"):
        for tg in pin.get_groups("timing"):
            related = str(tg["related_pin"]).strip('"')
            for kind in KINDS:
                group_name = prefix + kind
                for g in tg.get_groups(group_name):
                    name = group_name
                    if group_name.startswith("ocv_sigma_"):
                        name += "." + _sigma_type(g, f"{path}: {cell} {group_name} for {related}")
                    key = (related, name)
                    if key in out:
                        raise ValueError(f"{path}: {cell} has two {name} tables for {related}")
                    out[key] = Table(np.asarray(g.get_array("index_1"), float).ravel(),
                                     np.asarray(g.get_array("index_2"), float).ravel(),
                                     np.asarray(g.get_array("values"), float))
    return out


def sigma_tables(path, cell: str) -> dict:
    return timing_tables(path, cell, "ocv_sigma_")
