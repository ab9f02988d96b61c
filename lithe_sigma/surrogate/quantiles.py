from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq
from scipy.special import ndtr

P_MINUS = float(ndtr(-1.0))
P_PLUS = float(ndtr(1.0))
BASE_NODES = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)

# The grid edges are k / STEPS_PER_UNIT, so every whole and half z is an exact edge and a monotonic T
# gives back its node values as quantiles. The mass beyond TAIL_Z (1e-19 each side) is left out.
STEPS_PER_UNIT = 100
TAIL_Z = 9.0


@dataclass(frozen=True)
class Spread:
    q_minus: float
    q0: float
    q_plus: float
    t0: float
    early: float
    late: float
    median_shift: float
    skewness: float
    below_floor: float
    turning: bool


class Curve:
    """T(z) through the nodes: a not-a-knot cubic spline inside their range, and outside it a line with
    the secant slope of the last interval at that end."""

    def __init__(self, z, t):
        z = np.asarray(z, dtype=float)
        t = np.asarray(t, dtype=float)
        if z.ndim != 1 or t.shape != z.shape:
            raise ValueError(f"z and T must be flat lists of equal length, got shapes {z.shape} and {t.shape}")
        if len(z) < 3:
            raise ValueError(f"{len(z)} nodes: at least 3 are needed")
        if not (np.isfinite(z).all() and np.isfinite(t).all()):
            raise ValueError("a node's z or T is not finite")
        if len(np.unique(z)) != len(z):
            raise ValueError(f"repeated z among the nodes {sorted(z.tolist())}")

        order = np.argsort(z)
        self.z, self.t = z[order], t[order]
        self.spline = CubicSpline(self.z, self.t, bc_type="not-a-knot", extrapolate=False)
        self.low_slope = (self.t[1] - self.t[0]) / (self.z[1] - self.z[0])
        self.high_slope = (self.t[-1] - self.t[-2]) / (self.z[-1] - self.z[-2])

    def __call__(self, z):
        z = np.asarray(z, dtype=float)
        low, high = self.z[0], self.z[-1]
        inside = np.clip(z, low, high)
        return np.where(z < low, self.t[0] + self.low_slope * (z - low),
                        np.where(z > high, self.t[-1] + self.high_slope * (z - high), self.spline(inside)))

    def slope(self, z: float) -> float:
        """dT/dz at z, taken from above at the lowest node."""
        if z < self.z[0]:
            return float(self.low_slope)
        if z >= self.z[-1]:
            return float(self.high_slope)
        return float(self.spline(z, 1))

    def turning(self) -> bool:
        """Whether T has a maximum or a minimum strictly inside the node range."""
        low, high = self.z[0], self.z[-1]
        step = 1e-6 * (high - low)
        derivative = self.spline.derivative()
        roots = derivative.roots(discontinuity=False, extrapolate=False)
        roots = roots[np.isfinite(roots) & (roots > low) & (roots < high)]
        for r in roots:
            before = derivative(max(r - step, low))
            after = derivative(min(r + step, high))
            if before * after < 0:
                return True
        return False


def curve(z, t) -> Curve:
    return Curve(z, t)


class _Distribution:
    """The distribution function of T(Z), Z ~ N(0, 1) above low, with T linear inside each grid cell and
    each cell's share taken from exact differences of the normal CDF."""

    def __init__(self, edges, values, mass_below: float):
        start, width = edges[:-1], np.diff(edges)
        cdf_start, cdf_end = ndtr(edges[:-1]), ndtr(edges[1:])
        t_start, self.rise = values[:-1], np.diff(values)
        self.mass_below = mass_below

        up, down, flat = self.rise > 0, self.rise < 0, self.rise == 0
        self.up = (start[up], width[up], t_start[up], self.rise[up], cdf_start[up])
        self.down = (start[down], width[down], t_start[down], self.rise[down], cdf_end[down])
        self.flat = (t_start[flat], cdf_end[flat] - cdf_start[flat])

        middle = t_start + 0.5 * self.rise
        order = np.argsort(middle, kind="stable")
        self.sorted_middle = middle[order]
        self.cumulative = mass_below + np.cumsum((cdf_end - cdf_start)[order])

    def __call__(self, y: float) -> float:
        total = self.mass_below

        # rising cells hold T <= y below the crossing, falling cells above it
        start, width, t_start, rise, cdf_start = self.up
        crossing = ndtr(start + np.clip((y - t_start) / rise, 0.0, 1.0) * width)
        total += float(np.sum(crossing - cdf_start))
        start, width, t_start, rise, cdf_end = self.down
        crossing = ndtr(start + np.clip((y - t_start) / rise, 0.0, 1.0) * width)
        total += float(np.sum(cdf_end - crossing))

        level, mass = self.flat
        total += float(np.sum(mass[level <= y]))
        return total

    def rough(self, p: float) -> float:
        k = min(int(np.searchsorted(self.cumulative, p)), len(self.cumulative) - 1)
        return float(self.sorted_middle[k])


def _quantile(distribution, values, p: float) -> float:
    lowest, highest = float(values.min()), float(values.max())
    if distribution(lowest) >= p:
        return lowest
    if distribution(highest) < p:
        raise ValueError(f"the {p:.4f} quantile lies beyond T = {highest:g}, the end of the integration range")

    # first guess from each cell's mass at its mid value, which is off by less than one cell's rise
    guess = distribution.rough(p)
    reach = float(np.abs(distribution.rise).max())
    start, stop = max(lowest, guess - reach), min(highest, guess + reach)
    if not (distribution(start) < p <= distribution(stop)):
        start, stop = lowest, highest

    span = highest - lowest
    return float(brentq(lambda y: distribution(y) - p, start, stop, xtol=1e-13 * span, rtol=1e-15,
                        maxiter=500))


def spread(z, t, floor_z=None) -> Spread:
    """Early and late spread of T over z ~ N(0, 1) from T at the length nodes. Draws below floor_z are
    never given a value of T."""
    shape = Curve(z, t)
    at_zero = shape.z == 0.0
    if not at_zero.any():
        raise ValueError(f"no node at z = 0 among {shape.z.tolist()}")
    t0 = float(shape.t[at_zero][0])

    # floor
    below = 0.0
    counted_low = False
    if floor_z is not None:
        floor_z = float(floor_z)
        if not np.isfinite(floor_z):
            raise ValueError(f"floor z = {floor_z} is not finite")
        if floor_z > shape.z[0]:
            raise ValueError(f"floor z = {floor_z!r} lies above the lowest node z = {float(shape.z[0])!r}")
        below = float(ndtr(floor_z))
        if below >= P_MINUS:
            raise ValueError(f"{below:.4f} of the distribution lies below the floor z = {floor_z:g}, "
                             f"so the floor alone would set a quantile")
        # A draw below the floor has no T. Where T falls toward the floor it counts below every T,
        # where T rises toward it above every T, which is the side the curve is heading to.
        slope = shape.slope(floor_z)
        if slope == 0.0 and below > 0.0:
            raise ValueError(f"T is flat at the floor z = {floor_z:g}, so the mass below it has no side")
        counted_low = slope > 0.0

    # grid
    low = min(-TAIL_Z, shape.z[0])
    if floor_z is not None:
        low = max(low, floor_z)
    high = max(TAIL_Z, shape.z[-1])
    steps = np.arange(np.ceil(low * STEPS_PER_UNIT), np.floor(high * STEPS_PER_UNIT) + 1)
    edges = np.unique(np.concatenate([steps / STEPS_PER_UNIT, [low, high], shape.z]))
    values = shape(edges)

    # quantiles
    distribution = _Distribution(edges, values, below if counted_low else 0.0)
    q_minus = _quantile(distribution, values, P_MINUS)
    q0 = _quantile(distribution, values, 0.5)
    q_plus = _quantile(distribution, values, P_PLUS)
    if q_plus <= q_minus:
        raise ValueError(f"T does not vary over z (Q- = Q+ = {q0:g})")

    return Spread(q_minus=q_minus, q0=q0, q_plus=q_plus, t0=t0, early=q0 - q_minus, late=q_plus - q0,
                  median_shift=q0 - t0, skewness=(q_plus + q_minus - 2 * q0) / (q_plus - q_minus),
                  below_floor=below, turning=shape.turning())


def nodes(sigma_rel: float, floor_z=None, base=BASE_NODES) -> tuple:
    """(z, L / L0) of each length node at or above the floor."""
    sigma_rel = float(sigma_rel)
    if not np.isfinite(sigma_rel) or sigma_rel <= 0:
        raise ValueError(f"sigma_rel = {sigma_rel} must be positive")
    base = np.asarray(base, dtype=float)
    if base.ndim != 1 or not np.isfinite(base).all() or len(np.unique(base)) != len(base):
        raise ValueError(f"base nodes {base.tolist()} must be distinct finite numbers")
    if floor_z is not None and not np.isfinite(float(floor_z)):
        raise ValueError(f"floor z = {floor_z} is not finite")

    kept = np.sort(base if floor_z is None else base[base >= float(floor_z)])
    if 0.0 not in kept:
        raise ValueError(f"no node at z = 0 at or above the floor z = {floor_z}")
    if len(kept) < 3:
        raise ValueError(f"{len(kept)} nodes at or above the floor z = {floor_z}: at least 3 are needed")
    factors = 1.0 + sigma_rel * kept
    if (factors <= 0).any():
        raise ValueError(f"sigma_rel = {sigma_rel:g} gives a length of zero or below at z = {kept[0]:g}")
    return tuple((float(z), float(f)) for z, f in zip(kept, factors))
