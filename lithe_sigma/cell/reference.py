"""Direct transistor-level runs at the length nodes, the judge of the written sigma tables."""
from __future__ import annotations

import math

from ..surrogate import quantiles

# Every judged point runs z = -1 and +1, which decide the quantiles wherever T is monotonic. The other
# nodes run where T turns, because there a T(+-1) alone is off by up to 270 % (stratified Monte Carlo
# of the review). The first-order forward difference (h = 2 %, z = +0.5 at sigma_L = 4 %) is reported
# where z = +0.5 ran.
FIRST_PASS = (-1.0, 1.0)


class ReferenceError(ValueError):
    """Direct results that cannot give a reference: a node missing or a value garbled."""


def first_pass(nodes) -> list:
    """The nodes of the first pass that the node set holds (all of them unless a floor cut z = -1)."""
    have = {float(z) for z in nodes}
    return [z for z in FIRST_PASS if z in have]


def second_pass(nodes) -> list:
    """The other nonzero nodes, run where T turns."""
    return [float(z) for z in sorted(nodes) if z != 0.0 and float(z) not in FIRST_PASS]


def monotonic(values) -> bool:
    """True when the sequence (in z order) never changes direction."""
    steps = [b - a for a, b in zip(values, values[1:])]
    return all(s >= 0 for s in steps) or all(s <= 0 for s in steps)


def turns(by_z: dict) -> bool:
    """Whether direct values {z: T} change direction over z."""
    if len(by_z) < 3:
        raise ReferenceError(f"{len(by_z)} nodes cannot show a turn")
    return not monotonic([by_z[z] for z in sorted(by_z)])


def spread(by_z: dict, floor_z=None) -> quantiles.Spread:
    """Early and late sigma of direct values {z: T}, by the estimator the written tables use."""
    if 0.0 not in by_z:
        raise ReferenceError("no nominal value (z = 0) among the direct runs")
    for z, t in by_z.items():
        if not isinstance(t, (int, float)) or not math.isfinite(t):
            raise ReferenceError(f"direct value at z = {z:+g} is not a finite number: {t!r}")
    z = sorted(by_z)
    return quantiles.spread(z, [by_z[k] for k in z], floor_z)


def forward_difference(by_z: dict, z: float = 0.5) -> float:
    """The first-order sigma sigma_L |dT/d delta| from one upward step, |T(z) - T(0)| / z."""
    if z <= 0:
        raise ReferenceError("the forward step must be positive")
    if 0.0 not in by_z or z not in by_z:
        raise ReferenceError(f"the forward difference needs z = 0 and z = {z:+g}")
    return abs(by_z[z] - by_z[0.0]) / z


def step_share(coarse: dict, fine: dict) -> float:
    """The largest move of a difference T(z) - T(0) from the direct values {z: T} at a step (`coarse`) to
    those at half of it (`fine`), as a share of the gate's bound on the fine difference."""
    from ..check import allowed
    if set(coarse) != set(fine):
        raise ReferenceError(f"nodes {sorted(coarse)} at the step and {sorted(fine)} at half of it")
    if 0.0 not in fine or len(fine) < 2:
        raise ReferenceError("the step test needs z = 0 and another node")
    for z, t in [*coarse.items(), *fine.items()]:
        if not isinstance(t, (int, float)) or not math.isfinite(t):
            raise ReferenceError(f"direct value at z = {z:+g} is not a finite number: {t!r}")
    return max(abs((coarse[z] - coarse[0.0]) - (fine[z] - fine[0.0])) / allowed(fine[z] - fine[0.0])
               for z in fine if z != 0.0)


# Points added to each axis by the sigma tables' between-point test, at most, in one round. Each point
# adds a row or column of nominal runs, surrogate evaluations and direct references (about 7 minutes of
# the 2-core CI run at 11f4eea for nand3_1), so the intervals with the largest misses are taken first.
MOST_ADDED = 1


def refinement(rows, index_1, index_2, most: int = MOST_ADDED) -> dict:
    """{"index_1": [...], "index_2": [...]}: the log-midpoints of the intervals of the grid cells at whose
    log-midpoint a table misses half the bound, for each table that meets the bound at every grid point
    (a table that misses on the grid is left out whatever its grid). Per axis, the `most` intervals whose
    worst miss is largest. rows: gate rows, grid points and cell midpoints together."""
    from ..check import SIGMA_ABS_S, SIGMA_PCT, allowed
    on_grid = {(r.slew, r.load) for r in rows if r.slew in index_1 and r.load in index_2}
    failing = {(r.arc, r.kind) for r in rows if (r.slew, r.load) in on_grid
               and abs(r.error) > allowed(r.reference, SIGMA_PCT, SIGMA_ABS_S)}
    marked_1, marked_2 = {}, {}
    for r in rows:
        if (r.slew, r.load) in on_grid or (r.arc, r.kind) in failing:
            continue
        share = abs(r.error) / allowed(r.reference, SIGMA_PCT / 2, SIGMA_ABS_S / 2)
        if share <= 1.0:
            continue
        a = [k for k in range(len(index_1) - 1) if index_1[k] < r.slew < index_1[k + 1]]
        b = [k for k in range(len(index_2) - 1) if index_2[k] < r.load < index_2[k + 1]]
        if len(a) != 1 or len(b) != 1:
            raise ReferenceError(f"the point {r.slew:g} s, {r.load:g} F lies in no cell of the grid")
        marked_1[a[0]] = max(marked_1.get(a[0], 0.0), share)
        marked_2[b[0]] = max(marked_2.get(b[0], 0.0), share)
    if most < 0:
        raise ReferenceError("the count of points to add cannot be negative")
    pick_1 = sorted(sorted(marked_1, key=lambda k: (-marked_1[k], k))[:most])
    pick_2 = sorted(sorted(marked_2, key=lambda k: (-marked_2[k], k))[:most])
    return {"index_1": [math.sqrt(index_1[k] * index_1[k + 1]) for k in pick_1],
            "index_2": [math.sqrt(index_2[k] * index_2[k + 1]) for k in pick_2]}
