import math

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from lithe_sigma.sampling import (BOOTSTRAP_SEED, P_MINUS, P_PLUS, SAMPLES, Draw, _groups, bootstrap,
                                  censored_side, estimate, stratified)

N = SAMPLES
DRAWS = stratified(N, BOOTSTRAP_SEED)
Z = np.array([draw.z for draw in DRAWS])
STRATA = [draw.stratum for draw in DRAWS]
A, B = 50e-12, 2e-12
LINE = list(A + B * Z)


def band(function, n, p):
    """Where Hazen's quantile of function(z) over n stratified draws must lie for a rising function: each of
    the two order statistics it reads is inside its own stratum."""
    h = n * p + 0.5
    j = math.floor(h)
    fraction = h - j
    edge = [function(ndtri(k / n)) for k in (j - 1, j, j + 1)]
    return (1 - fraction) * edge[0] + fraction * edge[1], (1 - fraction) * edge[1] + fraction * edge[2]


def censor(values, count, fill=None):
    """values with the count draws of lowest z set to fill."""
    values = list(values)
    for k in np.argsort(Z)[:count]:
        values[k] = fill
    return values


# stratification

def test_every_stratum_once():
    assert sorted(STRATA) == list(range(N))
    for draw in DRAWS:
        assert draw.stratum / N <= ndtr(draw.z) < (draw.stratum + 1) / N


def test_order_is_shuffled():
    assert STRATA != sorted(STRATA)


def test_same_seed_same_draws():
    assert stratified(N, BOOTSTRAP_SEED) == DRAWS
    assert stratified(N, BOOTSTRAP_SEED + 1) != DRAWS


def test_strata_count_limit():
    draws = stratified(2, 1)
    assert sorted(draw.stratum for draw in draws) == [0, 1]
    assert isinstance(draws[0], Draw)
    for n in (1, 0, 2.0, True):
        with pytest.raises(ValueError):
            stratified(n, 1)


# estimator

def test_line_gives_its_slope():
    result = estimate(LINE)
    assert result.early == pytest.approx(B, rel=0.01, abs=0)
    assert result.late == pytest.approx(B, rel=0.01, abs=0)
    low, high = band(lambda z: A + B * z, N, 0.5)
    assert low <= result.q0 <= high
    assert abs(result.q0 - A) <= max(A - low, high - A)
    assert (result.simulated, result.censored_low, result.censored_high) == (N, 0, 0)


def test_exponential_quantiles():
    result = estimate(list(np.exp(Z)))
    for value, p, exact in ((result.q_minus, P_MINUS, 1 / math.e), (result.q0, 0.5, 1.0),
                            (result.q_plus, P_PLUS, math.e)):
        low, high = band(np.exp, N, p)
        assert low <= value <= high
        assert abs(value - exact) <= max(exact - low, high - exact)


@pytest.mark.parametrize("seed", range(1, 21))
def test_quantiles_inside_their_strata(seed):
    z = [draw.z for draw in stratified(N, seed)]
    result = estimate(z)
    for value, p in ((result.q_minus, P_MINUS), (result.q0, 0.5), (result.q_plus, P_PLUS)):
        low, high = band(lambda x: x, N, p)
        assert low <= value <= high


def test_hazen_ranks_by_hand():
    values = [r * r for r in (7, 3, 9, 1, 5, 8, 2, 10, 4, 6)]
    result = estimate(values)

    # h = 10 p + 0.5, between ranks 2 and 3, 5 and 6, 8 and 9
    assert result.q_minus == pytest.approx(4 + (10 * P_MINUS + 0.5 - 2) * (9 - 4), rel=1e-12, abs=0)
    assert result.q0 == 30.5
    assert result.q_plus == pytest.approx(64 + (10 * P_PLUS + 0.5 - 8) * (81 - 64), rel=1e-12, abs=0)
    assert result.early == pytest.approx(result.q0 - result.q_minus, rel=1e-12, abs=0)
    assert result.late == pytest.approx(result.q_plus - result.q0, rel=1e-12, abs=0)
    assert [result.q_minus, result.q0, result.q_plus] == pytest.approx(
        np.quantile(values, [P_MINUS, 0.5, P_PLUS], method="hazen"), rel=1e-12, abs=0)


def test_hazen_rank_exactly_whole():
    # 5 p + 0.5 is exactly 3 at p = 0.5
    assert estimate([4.0, 1.0, 9.0, 2.0, 7.0]).q0 == 4.0


def test_fewest_values():
    assert estimate([1.0, 2.0, 3.0, 4.0]).late > 0
    with pytest.raises(ValueError, match="outside 1..3"):
        estimate([1.0, 2.0, 3.0])
    with pytest.raises(ValueError, match="at least 3"):
        estimate([1.0, 2.0])
    with pytest.raises(ValueError):
        estimate([])


@pytest.mark.parametrize("values", [
    [1.0, 2.0, math.nan, 4.0, 5.0], [1.0, 2.0, math.inf, 4.0, 5.0], [1.0, "2.0", 3.0, 4.0, 5.0],
    [1.0, True, 3.0, 4.0, 5.0], "12345", None, 3.0])
def test_garbled_values(values):
    with pytest.raises(ValueError):
        estimate(values)


def test_unvarying_values():
    assert estimate([5.0] * 8 + [6.0] * 2).late > 0
    for values in ([5.0] * 9 + [6.0], [5.0] * 10):
        with pytest.raises(ValueError, match="does not vary"):
            estimate(values)


@pytest.mark.parametrize("side", ["middle", "", "HIGH", 1])
def test_unknown_side(side):
    with pytest.raises(ValueError, match="side"):
        estimate(LINE, side)


# censoring

@pytest.mark.parametrize("side, fill", [("high", 1.0), ("low", -1.0)])
def test_censored_draw_ranks_beyond_every_value(side, fill):
    censored = estimate(censor(LINE, 1), side)
    extreme = estimate(censor(LINE, 1, fill))
    assert (censored.q_minus, censored.q0, censored.q_plus) == (extreme.q_minus, extreme.q0, extreme.q_plus)
    assert censored.simulated == N - 1
    assert (censored.censored_low, censored.censored_high) == ((1, 0) if side == "low" else (0, 1))


def test_censored_draw_needs_a_side():
    with pytest.raises(ValueError, match="no side"):
        estimate(censor(LINE, 1))
    assert estimate(LINE, "high").censored_high == 0


def test_censored_limit_high():
    allowed = N - (math.floor(N * P_PLUS + 0.5) + 1)
    assert allowed == 31
    assert estimate(censor(LINE, allowed), "high").censored_high == allowed
    with pytest.raises(ValueError, match="censored draw"):
        estimate(censor(LINE, allowed + 1), "high")


def test_censored_limit_low():
    allowed = math.floor(N * P_MINUS + 0.5) - 1
    assert allowed == 31
    assert estimate(censor(LINE, allowed), "low").censored_low == allowed
    with pytest.raises(ValueError, match="censored draw"):
        estimate(censor(LINE, allowed + 1), "low")


def test_censored_side_both_orders():
    assert censored_side([-2.0, -1.0, 0.0], [5.0, 4.0, 3.0]) == "high"
    assert censored_side([-2.0, -1.0, 0.0], [3.0, 4.0, 5.0]) == "low"
    assert censored_side([0.0, -3.0, -1.0, -2.0], [1.0, None, 2.0, 3.0]) == "high"
    assert censored_side([0.0, -3.0, -1.0, -2.0], [3.0, None, 2.0, 1.0]) == "low"


def test_censored_side_cannot_tell():
    with pytest.raises(ValueError, match="unknown"):
        censored_side([-2.0, -1.0, 0.0], [4.0, 4.0, 3.0])
    with pytest.raises(ValueError, match="two are needed"):
        censored_side([-2.0, -1.0, 0.0], [None, None, 3.0])
    with pytest.raises(ValueError, match="share"):
        censored_side([-1.0, -1.0, 0.0], [5.0, 4.0, 3.0])
    with pytest.raises(ValueError):
        censored_side([-2.0, -1.0], [5.0, 4.0, 3.0])
    with pytest.raises(ValueError):
        censored_side([-2.0, math.nan, 0.0], [5.0, 4.0, 3.0])
    with pytest.raises(ValueError):
        censored_side([-2.0, -1.0, 0.0], [5.0, "4.0", 3.0])


# bootstrap

def test_bootstrap_holds_the_slope():
    interval = bootstrap(STRATA, LINE)
    assert interval.late[0] <= B <= interval.late[1]
    assert interval.early[0] <= B <= interval.early[1]

    # A resample keeps each draw inside its pair of strata, so no quantile moves by more than two strata
    # (4.1 % of B at Q+, 2.5 % at Q0). Half-widths of 1.6 % (late) and 2.2 % (early) of B at this seed.
    assert (interval.late[1] - interval.late[0]) / 2 < 0.03 * B
    assert (interval.early[1] - interval.early[0]) / 2 < 0.03 * B
    assert (interval.resamples, interval.seed, interval.level) == (1000, BOOTSTRAP_SEED, 0.95)


def test_bootstrap_keeps_early_and_late_apart():
    values = list(np.exp(Z))
    result = estimate(values)
    interval = bootstrap(STRATA, values)

    # exp(z) spreads 1 - 1/e below its median and e - 1 above it
    assert interval.early[0] <= result.early <= interval.early[1]
    assert interval.late[0] <= result.late <= interval.late[1]
    assert interval.early[1] < interval.late[0]
    assert not interval.early[0] <= result.late <= interval.early[1]
    assert not interval.late[0] <= result.early <= interval.late[1]


def test_bootstrap_is_repeatable():
    interval = bootstrap(STRATA, LINE)
    assert bootstrap(STRATA, LINE) == interval
    assert bootstrap(STRATA, LINE, seed=BOOTSTRAP_SEED + 1) != interval

    # draws given in stratum order resample alike
    order = np.argsort(STRATA)
    assert bootstrap([STRATA[k] for k in order], [LINE[k] for k in order]) == interval


def test_bootstrap_limits():
    assert bootstrap(STRATA, LINE, resamples=1).resamples == 1
    assert bootstrap(STRATA, LINE, resamples=37).resamples == 37
    assert bootstrap(STRATA, LINE, level=0.999).level == 0.999
    for resamples in (0, -1, 2.5):
        with pytest.raises(ValueError, match="resamples"):
            bootstrap(STRATA, LINE, resamples=resamples)
    for level in (0.0, 1.0, math.nan):
        with pytest.raises(ValueError, match="level"):
            bootstrap(STRATA, LINE, level=level)


def test_stratum_groups():
    assert _groups(2) == [2]
    assert _groups(3) == [3]
    assert _groups(4) == [2, 2]
    assert _groups(5) == [2, 3]
    assert _groups(201) == [2] * 99 + [3]


def test_bootstrap_odd_count():
    values = [1.0, 2.0, 4.0, 8.0, 16.0]
    interval = bootstrap(list(range(5)), values, resamples=200)
    assert 0 <= interval.late[0] <= interval.late[1] <= values[-1] - values[0]


def test_bootstrap_censored_keep_their_side():
    censored = bootstrap(STRATA, censor(LINE, 3), side="high")
    extreme = bootstrap(STRATA, censor(LINE, 3, 1.0))
    assert censored == extreme


def test_bootstrap_resample_with_a_censored_rank_raises():
    allowed = N - (math.floor(N * P_PLUS + 0.5) + 1)
    estimate(censor(LINE, allowed), "high")
    with pytest.raises(ValueError, match="resample"):
        bootstrap(STRATA, censor(LINE, allowed), side="high")


@pytest.mark.parametrize("strata", [STRATA[:-1], STRATA[:-1] + [STRATA[0]], STRATA[:-1] + [1.5],
                                    STRATA[:-1] + ["7"], STRATA + [N]])
def test_bootstrap_bad_strata(strata):
    with pytest.raises(ValueError):
        bootstrap(strata, LINE)


@pytest.mark.parametrize("garbled", [math.nan, "51e-12", None])
def test_bootstrap_garbled_values(garbled):
    values = list(LINE)
    values[7] = garbled
    with pytest.raises(ValueError):
        bootstrap(STRATA, values)
