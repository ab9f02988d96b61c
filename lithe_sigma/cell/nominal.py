"""NLDM delay and slew tables from the arcs deck, and grid refinement (architecture 3.3, 3.4).

Each index point is one transient of the arcs deck, measuring every arc at once. A grid gains
log-midpoints where the project's own between-point test finds interpolation error over half the
bound that signoff holds the tables to (5 % or 2 ps): 2.5 % or 1 ps, whichever is larger.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..liberty.table import Table, interpolate, log_midpoints

HALF_BOUND_PCT = 2.5
HALF_BOUND_S = 1e-12


@dataclass
class Tables:
    """Per arc key: delay and transition tables in seconds, on index_1 slews (s) x index_2 loads (F)."""
    index_1: list
    index_2: list
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)

    def table(self, kind: str, key: str, scale_t=1e9, scale_c=1e12) -> Table:
        values = (self.delay if kind == "delay" else self.transition)[key]
        return Table([s * scale_t for s in self.index_1], [c * scale_c for c in self.index_2], np.asarray(values) * scale_t)


def measure_grid(bench, ng, index_1, index_2, lengths=None, points=None) -> dict:
    """{(i, j): {arc key: (delay, transition)}} at the listed points (default: all)."""
    out = {}
    for i, s in enumerate(index_1):
        for j, c in enumerate(index_2):
            if points is not None and (i, j) not in points:
                continue
            out[(i, j)] = bench.measure(ng, s, c, lengths)
    return out


def tables_from(results: dict, keys, index_1, index_2) -> Tables:
    t = Tables(list(index_1), list(index_2))
    for key in keys:
        t.delay[key] = np.array([[results[(i, j)][key][0] for j in range(len(index_2))] for i in range(len(index_1))])
        t.transition[key] = np.array([[results[(i, j)][key][1] for j in range(len(index_2))] for i in range(len(index_1))])
    return t


def over_half_bound(table_value: float, simulated: float) -> bool:
    return abs(table_value - simulated) > max(HALF_BOUND_PCT / 100 * abs(simulated), HALF_BOUND_S)


def between_points(bench, ng, tables: Tables) -> list:
    """Simulate the log-midpoint of every grid cell and compare with bilinear interpolation.
    Returns rows (i, j, arc key, kind, interpolated, simulated) for every comparison."""
    rows = []
    keys = list(tables.delay)
    s_mid, c_mid = log_midpoints(tables.index_1), log_midpoints(tables.index_2)
    for i, s in enumerate(s_mid):
        for j, c in enumerate(c_mid):
            found = bench.measure(ng, s, c)
            for key in keys:
                for kind, k in (("delay", 0), ("transition", 1)):
                    t = tables.table(kind, key, 1.0, 1.0)
                    rows.append((i, j, key, kind, interpolate(t, s, c), found[key][k]))
    return rows


def axes_to_refine(rows, n1: int, n2: int):
    """The grid intervals (axis 1 and axis 2 interval numbers) whose midpoint test failed."""
    bad1, bad2 = set(), set()
    for i, j, _key, _kind, interp, sim in rows:
        if over_half_bound(interp, sim):
            bad1.add(i)
            bad2.add(j)
    return sorted(bad1), sorted(bad2)


def refine(index: list, intervals) -> tuple:
    """The index with the log-midpoints of the listed intervals added; and the added points."""
    mids = log_midpoints(index)
    added = [mids[k] for k in intervals]
    return sorted(list(index) + added), added
