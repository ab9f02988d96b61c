from __future__ import annotations

from dataclasses import dataclass

import lmfit
import numpy as np

from ..device.fit import params_at_bound, params_undetermined
from .compact import Structure, predict

MAX_ANCHORS = 6
H_ANCHOR = 0.02
KAPPA_RANGE = (0.0, 5.0)
BETA_RANGE = (-5.0, 5.0)


@dataclass(frozen=True)
class Anchor:
    i: int            # index_1 position
    j: int            # index_2 position
    delta: float      # relative lengthening of every device


def anchor_plan(n1: int, n2: int, h: float = H_ANCHOR) -> list:
    """The grid's corners and centre at +h, and the centre at +2h: one transient of the arcs deck each,
    every device lengthened by delta, so six anchors per arc. Every other grid point is left to the
    finite-difference judgement."""
    if n1 < 2 or n2 < 2:
        raise ValueError("a grid needs at least 2 points on each axis")
    ci, cj = n1 // 2, n2 // 2
    plan = [Anchor(0, 0, h), Anchor(0, n2 - 1, h), Anchor(n1 - 1, 0, h), Anchor(n1 - 1, n2 - 1, h),
            Anchor(ci, cj, h), Anchor(ci, cj, 2 * h)]
    assert len(plan) <= MAX_ANCHORS
    return plan


def anchor_points(plan) -> set:
    return {(a.i, a.j) for a in plan}


def fit_structure(rows, drive, floor_s: float = 0.05e-12) -> tuple:
    """Fit (kappa, beta) to anchor rows (t_nom, slew, delta, t_anchor) with lmfit. The residual is the
    model's shift error relative to the measured shift, so small and large points weigh alike. Returns
    (Structure, lmfit result); the Structure names the constants at a bound or undetermined."""
    rows = [tuple(map(float, r)) for r in rows]
    if not rows or len(rows) > MAX_ANCHORS:
        raise ValueError(f"{len(rows)} anchors: between 1 and {MAX_ANCHORS} are allowed")
    if any(not np.isfinite(r).all() for r in map(np.array, rows)):
        raise ValueError("an anchor row is not finite")
    t_nom, slew, delta, t_a = (np.array(c) for c in zip(*rows))
    shift = t_a - t_nom
    scale = np.maximum(np.abs(shift), floor_s)

    def residual(p):
        st = Structure(p["kappa"].value, p["beta"].value)
        return (predict(t_nom, slew, delta, drive, st) - t_a) / scale

    params = lmfit.Parameters()
    params.add("kappa", value=1.0, min=KAPPA_RANGE[0], max=KAPPA_RANGE[1])
    params.add("beta", value=0.0, min=BETA_RANGE[0], max=BETA_RANGE[1])
    result = lmfit.minimize(residual, params, method="leastsq")
    if not result.success:
        raise RuntimeError(f"anchor fit failed: {result.message}")
    names = ("kappa", "beta")
    return Structure(result.params["kappa"].value, result.params["beta"].value,
                     params_at_bound(result.params, names), params_undetermined(result.params, names)), result
