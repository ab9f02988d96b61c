"""Finite differences in gate length, the reference the surrogate is judged against."""
from __future__ import annotations

# Every device is lengthened together by h and 2h. The steps go only upward, so every run stays
# inside the kit's bins and above every floor.
H_REL = 0.02


def lengthened(nominal: dict, delta: float) -> dict:
    return {p: v * (1.0 + delta) for p, v in nominal.items()}


def forward_slope(t0: float, t1: float, t2: float, h: float = H_REL) -> float:
    """dT/d(delta) from three runs at delta = 0, h, 2h (second-order forward difference)."""
    if h <= 0:
        raise ValueError("the step must be positive")
    return (-3.0 * t0 + 4.0 * t1 - t2) / (2.0 * h)


def fd_points(bench, ng, points, nominal_results: dict, h: float = H_REL) -> dict:
    """Slopes of delay and transition in delta per arc key, at each (slew, load) point.
    `nominal_results` must hold the delta = 0 measures of the same points from the same deck."""
    out = {}
    up1, up2 = lengthened(bench.nominal, h), lengthened(bench.nominal, 2 * h)
    for point in points:
        s, c = point
        r0 = nominal_results[point]
        r1 = bench.measure(ng, s, c, up1)
        r2 = bench.measure(ng, s, c, up2)
        out[point] = {k: tuple(forward_slope(r0[k][n], r1[k][n], r2[k][n], h) for n in (0, 1)) for k in r0}
    return out


def sigma_fd(slope: float, sigma_rel: float) -> float:
    """sigma_rel times |dT/d(delta)|, where delta is the relative length change shared by all devices."""
    return sigma_rel * abs(slope)
