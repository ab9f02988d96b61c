"""The sigma gate on each early and each late ocv_sigma table, which signoff does not re-simulate."""
from __future__ import annotations

import math
from dataclasses import dataclass

from .liberty.table import log_midpoints
from .liberty.write import SIGMA

SIGMA_PCT = 5.0
SIGMA_ABS_S = 0.2e-12
MC_PCT = 10.0
MC_ABS_S = 0.5e-12


def allowed(reference: float, pct: float = SIGMA_PCT, abs_s: float = SIGMA_ABS_S) -> float:
    return max(pct / 100.0 * abs(reference), abs_s)


def within(predicted: float, reference: float, pct: float = SIGMA_PCT, abs_s: float = SIGMA_ABS_S) -> bool:
    for x in (predicted, reference):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"sigma value {x!r} is not a finite number")
    if reference < 0 or predicted < 0:
        raise ValueError("a sigma is never negative")
    return abs(predicted - reference) <= allowed(reference, pct, abs_s)


@dataclass(frozen=True)
class Row:
    arc: str          # arc key
    kind: str         # ocv_sigma_cell_rise.late, ocv_sigma_cell_rise.early, ...
    slew: float       # s
    load: float       # F
    predicted: float  # s
    reference: float  # s
    pct: float = SIGMA_PCT
    abs_s: float = SIGMA_ABS_S

    @property
    def error(self) -> float:
        return self.predicted - self.reference

    @property
    def rel(self) -> float:
        return self.error / self.reference if self.reference else math.inf

    @property
    def usage(self) -> float:
        """|error| as a share of what is allowed: 1.0 is the limit."""
        return abs(self.error) / allowed(self.reference, self.pct, self.abs_s)


@dataclass
class Verdict:
    arc: str
    kind: str
    passed: bool
    points: int
    worst: Row
    median_rel: float
    failing: list


def judge(rows) -> dict:
    """{(arc, kind): Verdict}, where kind carries the sigma type, so the early and the late table of one
    arc are judged apart. Each row carries its own bound. The worst row is the one using most of its
    allowance."""
    rows = list(rows)
    if not rows:
        raise ValueError("no sigma rows to judge")
    groups: dict = {}
    for r in rows:
        if r.kind not in SIGMA:
            raise ValueError(f"{r.arc}: {r.kind!r} is no sigma table with its type ({', '.join(SIGMA)})")
        within(r.predicted, r.reference, r.pct, r.abs_s)  # raises on a garbled value
        groups.setdefault((r.arc, r.kind), []).append(r)
    out = {}
    for key, group in groups.items():
        worst = max(group, key=lambda r: r.usage)
        rels = sorted(abs(r.rel) for r in group)
        n = len(rels)
        median = rels[n // 2] if n % 2 else 0.5 * (rels[n // 2 - 1] + rels[n // 2])
        failing = [r for r in group if not within(r.predicted, r.reference, r.pct, r.abs_s)]
        out[key] = Verdict(key[0], key[1], not failing, n, worst, median, failing)
    return out


def at(slew: float, load: float) -> tuple:
    """A point as a key that survives a round trip through the results' JSON and a recomputed midpoint."""
    return (f"{float(slew):.9e}", f"{float(load):.9e}")


def judged_points(index_1, index_2) -> set:
    """Every grid point and every grid cell's log-midpoint, as `at` keys."""
    grid = {at(s, c) for s in index_1 for c in index_2}
    return grid | {at(s, c) for s in log_midpoints(index_1) for c in log_midpoints(index_2)}


def montecarlo_estimates(record: dict) -> dict:
    """{(arc key, at key, "delay" or "transition"): Estimate} from the draws the Monte Carlo recorded, each
    DUT's T per draw in stratum order with None for a censored draw, taken with the tables' own quantile
    estimator. Raises on a missing or garbled record."""
    from . import sampling
    z, draws = record.get("z"), record.get("draws")
    if not isinstance(z, list) or not isinstance(draws, list) or not draws:
        raise ValueError("the Monte Carlo record holds no draws (z and each DUT's T per draw)")
    out = {}
    for d in draws:
        for name in ("delay", "transition"):
            values = d[f"{name}_s"]
            if not isinstance(values, list) or len(values) != len(z):
                raise ValueError(f"{d['arc']}: {name} has {len(values) if isinstance(values, list) else values!r} "
                                 f"values for {len(z)} draws")
            side = sampling.censored_side(z, values) if None in values else None
            out[d["arc"], at(d["slew_s"], d["load_f"]), name] = sampling.estimate(values, side)
    return out
