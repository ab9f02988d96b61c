"""NLDM delay and slew tables from the arcs deck, and grid refinement."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..liberty.table import Table, interpolate, log_midpoints

# Half of the 5 % or 2 ps that signoff holds the tables to, whichever is larger.
HALF_BOUND_PCT = 2.5
HALF_BOUND_S = 1e-12


@dataclass
class Tables:
    """Delay and transition tables in seconds per arc key, over index_1 slews (s) and index_2 loads (F)."""
    index_1: list
    index_2: list
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)

    def table(self, kind: str, key: str, scale_t=1e9, scale_c=1e12) -> Table:
        values = (self.delay if kind == "delay" else self.transition)[key]
        return Table([s * scale_t for s in self.index_1], [c * scale_c for c in self.index_2], np.asarray(values) * scale_t)


def tables_from(results: dict, keys, index_1, index_2) -> Tables:
    t = Tables(list(index_1), list(index_2))
    for key in keys:
        t.delay[key] = np.array([[results[(i, j)][key][0] for j in range(len(index_2))] for i in range(len(index_1))])
        t.transition[key] = np.array([[results[(i, j)][key][1] for j in range(len(index_2))] for i in range(len(index_1))])
    return t


def over_half_bound(table_value: float, simulated: float) -> bool:
    return abs(table_value - simulated) > max(HALF_BOUND_PCT / 100 * abs(simulated), HALF_BOUND_S)


def axis_points(index_1, index_2) -> tuple:
    """Log-midpoints of index_1 and of index_2, and the points of the between-point test. Each index_1
    midpoint is tested at every index_2 point, and each index_2 midpoint at every index_1 point."""
    m1, m2 = [float(x) for x in log_midpoints(index_1)], [float(x) for x in log_midpoints(index_2)]
    return m1, m2, [(s, c) for s in m1 for c in index_2] + [(s, c) for s in index_1 for c in m2]


def refine_axes(index_1, index_2, nominal: dict, found: dict) -> tuple:
    """Add the log-midpoint of every interval where linear interpolation along its axis misses the
    simulated midpoint by over half the bound, for any arc, delay or slew.

    `found` maps each (slew, load) midpoint to {arc: (delay, transition, ...)}. Returns the new index_1
    and index_2, the points added to each, and the rows compared."""
    m1, m2, points = axis_points(index_1, index_2)
    bad = {1: set(), 2: set()}
    rows = []
    for s, c in points:
        if s in m1:
            axis, k = 1, m1.index(s)
            lo, hi, frac = (index_1[k], c), (index_1[k + 1], c), (s - index_1[k]) / (index_1[k + 1] - index_1[k])
        else:
            axis, k = 2, m2.index(c)
            lo, hi, frac = (s, index_2[k]), (s, index_2[k + 1]), (c - index_2[k]) / (index_2[k + 1] - index_2[k])
        for key, v in found[(s, c)].items():
            for n in (0, 1):
                interp = nominal[lo][key][n] + frac * (nominal[hi][key][n] - nominal[lo][key][n])
                rows.append({"axis": axis, "interval": k, "slew": s, "load": c, "arc": key, "n": n,
                             "table": interp, "sim": v[n]})
                if over_half_bound(interp, v[n]):
                    bad[axis].add(k)
    added = {"index_1": [m1[k] for k in sorted(bad[1])], "index_2": [m2[k] for k in sorted(bad[2])]}
    return sorted(set(index_1) | set(added["index_1"])), sorted(set(index_2) | set(added["index_2"])), added, rows


def cell_points(tables: Tables) -> list:
    """The log-midpoint of every grid cell, where the final between-point figure is taken."""
    return [(float(s), float(c)) for s in log_midpoints(tables.index_1) for c in log_midpoints(tables.index_2)]


def cell_rows(tables: Tables, found: dict) -> list:
    """Each cell midpoint's simulation against bilinear interpolation of the tables, every arc and kind."""
    rows = []
    for (s, c), r in found.items():
        for key in tables.delay:
            for n, kind in ((0, "delay"), (1, "transition")):
                rows.append({"slew": s, "load": c, "arc": key, "n": n,
                             "table": interpolate(tables.table(kind, key, 1.0, 1.0), s, c), "sim": r[key][n]})
    return rows
