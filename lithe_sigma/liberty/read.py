"""Tables read back from a Liberty file this project wrote, for `check`."""
from __future__ import annotations

from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .table import Table

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _name(group) -> str:
    return str(group.args[0]).strip('"')


def timing_tables(path, cell: str, prefix: str = "") -> dict:
    """Tables of the cell's timing groups keyed by (related_pin, kind), where kind is `prefix` (such as
    "ocv_sigma_") followed by one of KINDS. A missing file or cell, or a garbled table, raises."""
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
                for g in tg.get_groups(prefix + kind):
                    key = (related, prefix + kind)
                    if key in out:
                        raise ValueError(f"{path}: {cell} has two {prefix + kind} tables for {related}")
                    out[key] = Table(np.asarray(g.get_array("index_1"), float).ravel(),
                                     np.asarray(g.get_array("index_2"), float).ravel(),
                                     np.asarray(g.get_array("values"), float))
    return out


def sigma_tables(path, cell: str) -> dict:
    return timing_tables(path, cell, "ocv_sigma_")
