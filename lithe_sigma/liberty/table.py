from __future__ import annotations

from dataclasses import dataclass

import numpy as np


def check_index(index, what: str = "index") -> np.ndarray:
    """A finite, strictly increasing 1-D axis, or ValueError."""
    try:
        a = np.asarray(index, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"{what}: not a list of numbers: {e}") from None
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{what}: must be a non-empty 1-D list, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{what}: non-finite entry in {a.tolist()}")
    if np.any(np.diff(a) <= 0):
        raise ValueError(f"{what}: not strictly increasing: {a.tolist()}")
    return a


@dataclass
class Table:
    """NLDM table over input_net_transition (index_1) and total_output_net_capacitance (index_2),
    in library units."""
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = check_index(self.index_1, "index_1")
        self.index_2 = check_index(self.index_2, "index_2")
        try:
            v = np.asarray(self.values, dtype=float)
        except (TypeError, ValueError) as e:
            raise ValueError(f"values: ragged or not numeric: {e}") from None
        shape = (self.index_1.size, self.index_2.size)
        if v.shape != shape:
            raise ValueError(f"values: shape {v.shape}, index gives {shape}")
        if not np.all(np.isfinite(v)):
            raise ValueError("values: non-finite entry")
        self.values = v


def _segment(index: np.ndarray, x: float) -> tuple[int, float]:
    """Lower point i and fraction t of x in [index[i], index[i+1]], using the end
    intervals outside the axis. A one-point axis gives (0, 0)."""
    n = index.size
    if n == 1:
        return 0, 0.0
    i = int(np.searchsorted(index, x, side="right")) - 1
    i = min(max(i, 0), n - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def interp1(index, values, x: float) -> float:
    """Linear interpolation in a 1-D table, extrapolated from the end intervals."""
    index = check_index(index)
    values = np.asarray(values, dtype=float)
    if values.shape != index.shape or not np.all(np.isfinite(values)):
        raise ValueError(f"values {values.tolist()} do not fit index {index.tolist()}")
    if not np.isfinite(x):
        raise ValueError(f"lookup point {x} is not finite")
    i, t = _segment(index, float(x))
    if index.size == 1:
        return float(values[0])
    return float((1 - t) * values[i] + t * values[i + 1])


def interpolate(table: Table, slew: float, load: float) -> float:
    """Bilinear lookup at (slew, load) as OpenSTA's Table2::findValue, which extrapolates linearly
    from the end intervals outside the grid."""
    if not (np.isfinite(slew) and np.isfinite(load)):
        raise ValueError(f"lookup point ({slew}, {load}) is not finite")
    i, t = _segment(table.index_1, float(slew))
    j, u = _segment(table.index_2, float(load))
    v = table.values
    i1 = min(i + 1, v.shape[0] - 1)
    j1 = min(j + 1, v.shape[1] - 1)
    return float((1 - t) * (1 - u) * v[i, j] + t * (1 - u) * v[i1, j]
                 + (1 - t) * u * v[i, j1] + t * u * v[i1, j1])


def log_midpoints(index) -> np.ndarray:
    """Geometric midpoints sqrt(x[k] * x[k+1]) between neighbours of a
    positive, strictly increasing axis."""
    a = check_index(index)
    if np.any(a <= 0):
        raise ValueError(f"log midpoints need a positive axis: {a.tolist()}")
    return np.sqrt(a[:-1] * a[1:])
