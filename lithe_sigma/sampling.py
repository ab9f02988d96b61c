from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtri

from .surrogate.quantiles import P_MINUS, P_PLUS

SAMPLES = 200
RESAMPLES = 1000
BOOTSTRAP_SEED = 20261220
LEVEL = 0.95
SIDES = ("low", "high")


@dataclass(frozen=True)
class Draw:
    stratum: int
    z: float


@dataclass(frozen=True)
class Estimate:
    q_minus: float
    q0: float
    q_plus: float
    early: float
    late: float
    simulated: int
    censored_low: int
    censored_high: int


@dataclass(frozen=True)
class Interval:
    early: tuple
    late: tuple
    resamples: int
    seed: int
    level: float


def stratified(n: int, seed: int) -> list[Draw]:
    """One draw of N(0, 1) inside each of n equal-probability strata, in shuffled order. Stratum k covers
    the probabilities [k/n, (k+1)/n)."""
    if isinstance(n, bool) or not isinstance(n, numbers.Integral):
        raise ValueError(f"the number of strata must be a whole number, got {n!r}")
    if n < 2:
        raise ValueError(f"{n} strata: at least 2 are needed")
    rng = np.random.default_rng(seed)
    z = ndtri((np.arange(n) + rng.random(n)) / n)
    order = rng.permutation(n)
    return [Draw(int(k), float(z[k])) for k in order]


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what} is not a number: {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite: {value!r}")
    return number


def _sequence(values, what: str) -> list:
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise ValueError(f"{what} must be a sequence, got {values!r}")
    return list(values)


def _quantile(ordered: np.ndarray, p: float) -> np.ndarray:
    """Hazen's sample quantile of each row of ordered (sorted ascending, a censored draw as -inf or +inf):
    rank h = n p + 0.5, linear between the order statistics floor(h) and floor(h) + 1."""
    n = ordered.shape[-1]
    h = n * p + 0.5
    if not 1.0 <= h <= n:
        raise ValueError(f"p = {p:.6f} over {n} values puts Hazen's rank at {h:.3f}, outside 1..{n}")
    j = math.floor(h)
    fraction = h - j
    lower = ordered[..., j - 1]
    upper = ordered[..., j] if fraction > 0 else lower

    finite = np.isfinite(lower) & np.isfinite(upper)
    if not finite.all():
        row = int(np.flatnonzero(~finite.ravel())[0])
        where = f" in row {row}" if ordered.ndim > 1 else ""
        raise ValueError(f"the quantile at p = {p:.6f} needs rank {j if fraction == 0 else f'{j} or {j + 1}'} "
                         f"of {n}, which is a censored draw{where}")
    return lower + fraction * (upper - lower)


def _spread(ordered: np.ndarray):
    q_minus = _quantile(ordered, P_MINUS)
    q0 = _quantile(ordered, 0.5)
    q_plus = _quantile(ordered, P_PLUS)
    flat = ~(q_plus > q_minus)
    if flat.any():
        row = int(np.flatnonzero(flat.ravel())[0])
        where = f" in row {row}" if ordered.ndim > 1 else ""
        raise ValueError(f"Q+ <= Q-{where}: T does not vary across the draws")
    return q_minus, q0, q_plus


def _row(values, side) -> tuple[np.ndarray, int]:
    """The values as floats with a censored draw at -inf (side low) or +inf (side high), and the number
    censored."""
    values = _sequence(values, "the values")
    if side is not None and side not in SIDES:
        raise ValueError(f"side must be 'low', 'high' or None, got {side!r}")
    if len(values) < 3:
        raise ValueError(f"{len(values)} values: at least 3 are needed")

    censored = sum(value is None for value in values)
    if censored and side is None:
        raise ValueError(f"{censored} censored draws and no side to count them on")
    fill = -math.inf if side == "low" else math.inf
    row = np.array([fill if value is None else _number(value, f"value {k}") for k, value in enumerate(values)])
    return row, censored


def estimate(values, side: str | None = None) -> Estimate:
    """Early and late sigma of the values by Hazen's sample quantiles at Phi(-1), 0.5 and Phi(+1). A None
    is a censored draw, counted below every value (side low) or above every value (side high)."""
    row, censored = _row(values, side)
    q_minus, q0, q_plus = (float(q) for q in _spread(np.sort(row)))
    return Estimate(q_minus=q_minus, q0=q0, q_plus=q_plus, early=q0 - q_minus, late=q_plus - q0,
                    simulated=len(row) - censored,
                    censored_low=censored if side == "low" else 0,
                    censored_high=censored if side == "high" else 0)


def censored_side(z, values) -> str:
    """Where censored draws count, from the direction T heads toward the floor at the two simulated draws
    of lowest z."""
    z = _sequence(z, "z")
    values = _sequence(values, "the values")
    if len(z) != len(values):
        raise ValueError(f"{len(z)} z against {len(values)} values")

    simulated = sorted((_number(depth, f"z {k}"), _number(value, f"value {k}"))
                       for k, (depth, value) in enumerate(zip(z, values)) if value is not None)
    if len(simulated) < 2:
        raise ValueError(f"{len(simulated)} simulated draws: two are needed to tell where T heads")
    (z_lowest, t_lowest), (z_next, t_next) = simulated[:2]
    if z_lowest == z_next:
        raise ValueError(f"the two lowest simulated draws share z = {z_lowest}")
    if t_lowest == t_next:
        raise ValueError(f"T is {t_lowest} at both z = {z_lowest} and z = {z_next}, so its direction is unknown")
    return "high" if t_lowest > t_next else "low"


def _groups(n: int) -> list[int]:
    return [2] * (n // 2 - 1) + ([2] if n % 2 == 0 else [3])


def bootstrap(strata, values, side=None, resamples=RESAMPLES, seed=BOOTSTRAP_SEED, level=LEVEL) -> Interval:
    """The level interval of early and late sigma from resamples of the paired strata. Each resample
    draws, with replacement, as many draws from each group of strata as it holds."""
    strata = _sequence(strata, "the strata")
    values = _sequence(values, "the values")
    if len(strata) != len(values):
        raise ValueError(f"{len(strata)} strata against {len(values)} values")
    for k, stratum in enumerate(strata):
        if isinstance(stratum, bool) or not isinstance(stratum, numbers.Integral):
            raise ValueError(f"stratum {k} is not a whole number: {stratum!r}")
    if len(set(strata)) != len(strata):
        raise ValueError("the strata repeat, so they cannot be paired")
    if isinstance(resamples, bool) or not isinstance(resamples, numbers.Integral) or resamples < 1:
        raise ValueError(f"resamples must be a whole number of at least 1, got {resamples!r}")
    if isinstance(level, bool) or not isinstance(level, numbers.Real) or not 0.0 < level < 1.0:
        raise ValueError(f"level must lie strictly between 0 and 1, got {level!r}")

    # whole sample first
    estimate(values, side)
    row, _ = _row(values, side)
    pool = row[np.argsort(np.array(strata, dtype=np.int64), kind="stable")]

    # draws of stratum pairs
    sizes = _groups(len(pool))
    starts = np.repeat(np.cumsum([0] + sizes[:-1]), sizes)
    widths = np.repeat(sizes, sizes)
    rng = np.random.default_rng(seed)
    picks = starts + rng.integers(0, widths, size=(int(resamples), len(pool)))

    # early and late per resample
    try:
        q_minus, q0, q_plus = _spread(np.sort(pool[picks], axis=1))
    except ValueError as error:
        raise ValueError(f"a bootstrap resample fails: {error}") from error
    bounds = [50.0 * (1.0 - level), 50.0 * (1.0 + level)]
    early = np.percentile(q0 - q_minus, bounds, method="linear")
    late = np.percentile(q_plus - q0, bounds, method="linear")
    return Interval(early=(float(early[0]), float(early[1])), late=(float(late[0]), float(late[1])),
                    resamples=int(resamples), seed=seed, level=float(level))
