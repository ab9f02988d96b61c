import numpy as np
import pytest
from scipy.special import ndtr
from scipy.stats import ncx2

from lithe_sigma.surrogate.quantiles import BASE_NODES, P_MINUS, P_PLUS, curve, nodes, spread

Z = np.array(BASE_NODES)
PROBABILITIES = (P_MINUS, 0.5, P_PLUS)


def brute_force(function, low=-10.0, high=10.0, censored=None):
    """Quantiles of function(Z) by sorting the midpoints of a fine grid, each with its cell's mass. A
    censored draw below low goes in as one atom at -inf or +inf."""
    edges = np.linspace(low, high, 400_001)
    values = function(0.5 * (edges[:-1] + edges[1:]))
    weights = np.diff(ndtr(edges))
    if censored is not None:
        values = np.append(values, -np.inf if censored == "low" else np.inf)
        weights = np.append(weights, ndtr(low))
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order])
    return [float(values[order][np.searchsorted(cumulative, p)]) for p in PROBABILITIES]


def with_tails(function, low, high):
    """function inside [low, high] and outside it the secant line of the last half step, written
    independently of the module's curve."""
    def tailed(z):
        low_slope = (function(low + 0.5) - function(low)) / 0.5
        high_slope = (function(high) - function(high - 0.5)) / 0.5
        return np.where(z < low, function(low) + low_slope * (z - low),
                        np.where(z > high, function(high) + high_slope * (z - high), function(z)))
    return tailed


def quantiles(result):
    return [result.q_minus, result.q0, result.q_plus]


def rising(z):
    return np.exp(0.3 * z)


def falling(z):
    return -np.exp(0.3 * z)


def line(z):
    return 2e-12 * z + 50e-12


def valley(z):
    return (z + 0.3) ** 2 + 1


def wide_valley(z):
    return (z + 0.6) ** 2 + 1


def hill(z):
    return 3 - (z - 0.4) ** 2


# curve


def test_curve_passes_through_the_nodes_and_is_not_a_knot():
    cubic = lambda z: 0.2 * z ** 3 - 0.5 * z ** 2 + z + 3
    shape = curve(Z, cubic(Z))
    assert np.allclose(shape(Z), cubic(Z), rtol=0, atol=1e-12)
    # a not-a-knot spline through samples of a cubic is that cubic, a natural spline is not
    inside = np.linspace(-2, 2, 101)
    assert np.allclose(shape(inside), cubic(inside), rtol=0, atol=1e-12)


def test_curve_tails_are_secant_lines():
    shape = curve(Z, rising(Z))
    low_slope = (rising(-1.5) - rising(-2.0)) / 0.5
    high_slope = (rising(2.0) - rising(1.5)) / 0.5
    assert shape(-3.0) == pytest.approx(rising(-2.0) - low_slope, rel=1e-12, abs=0)
    assert shape(4.0) == pytest.approx(rising(2.0) + 2 * high_slope, rel=1e-12, abs=0)
    assert shape.slope(-5.0) == pytest.approx(low_slope, rel=1e-12, abs=0)
    assert shape.slope(5.0) == pytest.approx(high_slope, rel=1e-12, abs=0)


def test_curve_keeps_monotonic_data_monotonic_in_the_tails():
    far = np.linspace(-9, 9, 3601)
    assert (np.diff(curve(Z, rising(Z))(far)) > 0).all()
    assert (np.diff(curve(Z, falling(Z))(far)) < 0).all()


# monotonic T


@pytest.mark.parametrize("function", [rising, line])
def test_increasing_t_gives_node_differences(function):
    result = spread(Z, function(Z))
    assert result.early == pytest.approx(function(0.0) - function(-1.0), rel=1e-6, abs=0)
    assert result.late == pytest.approx(function(1.0) - function(0.0), rel=1e-6, abs=0)
    assert result.t0 == function(0.0)
    assert not result.turning


def test_decreasing_t_gives_node_differences():
    # for a falling T the low quantile sits at z = +1 and the high one at z = -1
    result = spread(Z, falling(Z))
    assert result.early == pytest.approx(falling(0.0) - falling(1.0), rel=1e-6, abs=0)
    assert result.late == pytest.approx(falling(-1.0) - falling(0.0), rel=1e-6, abs=0)
    assert result.early > result.late
    assert not result.turning


def test_extra_nodes_keep_node_differences():
    z = np.sort(np.append(Z, [-1.25, 0.3, 0.7]))
    result = spread(z, rising(z))
    assert result.early == pytest.approx(rising(0.0) - rising(-1.0), rel=1e-6, abs=0)
    assert result.late == pytest.approx(rising(1.0) - rising(0.0), rel=1e-6, abs=0)


def test_line_has_no_skewness_and_no_median_shift():
    result = spread(Z, line(Z))
    assert abs(result.skewness) < 1e-9
    assert abs(result.median_shift) < 1e-9 * line(0.0)
    assert result.early == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert result.late == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_exponential_skewness_and_median_shift():
    # (e^0.3 + e^-0.3 - 2) / (e^0.3 - e^-0.3) = tanh(0.15)
    result = spread(Z, rising(Z))
    assert result.skewness == pytest.approx(np.tanh(0.15), rel=1e-6, abs=0)
    assert abs(result.median_shift) < 1e-9
    assert spread(Z, falling(Z)).skewness == pytest.approx(-np.tanh(0.15), rel=1e-6, abs=0)


# T that turns inside the range


def test_minimum_inside_the_range_matches_the_noncentral_chi_square():
    # (Z + 0.3)^2 is noncentral chi-square with 1 degree of freedom and noncentrality 0.09, and every
    # quantile's level set lies inside [-2, 2], where the spline is the quadratic itself
    result = spread(Z, valley(Z))
    exact = [ncx2.ppf(p, 1, 0.09) + 1 for p in PROBABILITIES]
    assert quantiles(result) == pytest.approx(exact, abs=1e-3)
    assert quantiles(result) == pytest.approx(brute_force(valley), abs=1e-3)
    assert result.median_shift == pytest.approx(exact[1] - valley(0.0), abs=1e-3)
    assert result.skewness == pytest.approx((exact[2] + exact[0] - 2 * exact[1]) / (exact[2] - exact[0]), abs=1e-3)
    assert result.median_shift > 0.1
    assert result.turning
    # the node differences alone are far off here
    assert abs(result.early - (valley(0.0) - valley(-1.0))) > 0.5


def test_minimum_whose_high_quantile_reaches_the_tail():
    # the level set of Q+ reaches z = -2.3, below the lowest node, where the curve is the secant line
    result = spread(Z, wide_valley(Z))
    exact = [ncx2.ppf(p, 1, 0.36) + 1 for p in PROBABILITIES]
    assert [result.q_minus, result.q0] == pytest.approx(exact[:2], abs=1e-3)
    assert result.q_plus == pytest.approx(3.6988, abs=1e-3)
    assert result.q_plus < exact[2] - 0.02
    assert quantiles(result) == pytest.approx(brute_force(with_tails(wide_valley, -2.0, 2.0)), abs=1e-3)
    assert result.turning


def test_maximum_inside_the_range_matches_the_noncentral_chi_square():
    result = spread(Z, hill(Z))
    exact = [3 - ncx2.ppf(1 - p, 1, 0.16) for p in PROBABILITIES]
    assert quantiles(result) == pytest.approx(exact, abs=1e-3)
    assert quantiles(result) == pytest.approx(brute_force(hill), abs=1e-3)
    assert result.median_shift < -0.3
    assert result.skewness < -0.5
    assert result.turning


@pytest.mark.parametrize("centre, turning", [(-1.9, True), (-2.1, False), (1.9, True), (2.1, False)])
def test_turning_flag_at_the_edge_of_the_range(centre, turning):
    assert spread(Z, (Z - centre) ** 2 + 1).turning is turning
    assert spread(Z, 5 - (Z - centre) ** 2).turning is turning


# floors


def test_floor_below_a_monotonic_t_changes_nothing():
    z = Z[Z >= -1.0]
    for function in (rising, falling):
        free = spread(Z, function(Z))
        floored = spread(z, function(z), floor_z=-1.2)
        assert floored.below_floor == pytest.approx(ndtr(-1.2), rel=1e-12, abs=0)
        assert quantiles(floored) == pytest.approx(quantiles(free), rel=1e-6, abs=0)


@pytest.mark.parametrize("function", [rising, falling])
def test_floor_just_below_the_level_that_decides_a_quantile(function):
    z = Z[Z >= -1.0]
    result = spread(z, function(z), floor_z=-1.0 - 1e-6)
    assert result.below_floor < P_MINUS
    if function is rising:
        assert result.early == pytest.approx(function(0.0) - function(-1.0), rel=1e-6, abs=0)
    else:
        assert result.late == pytest.approx(function(-1.0) - function(0.0), rel=1e-6, abs=0)


@pytest.mark.parametrize("function", [rising, falling])
@pytest.mark.parametrize("floor_z", [-1.0, -1.0 + 1e-6, -0.6])
def test_floor_at_or_above_the_level_that_decides_a_quantile_raises(function, floor_z):
    z = Z[Z >= floor_z]
    with pytest.raises(ValueError, match="floor alone"):
        spread(z, function(z), floor_z=floor_z)


def test_mass_below_a_floor_counts_above_where_t_rises_toward_it():
    z = Z[Z >= -1.5]
    result = spread(z, valley(z), floor_z=-1.7)
    expected = brute_force(with_tails(valley, -1.5, 2.0), low=-1.7, censored="high")
    wrong_side = brute_force(with_tails(valley, -1.5, 2.0), low=-1.7, censored="low")
    assert quantiles(result) == pytest.approx(expected, abs=1e-3)
    assert result.q_plus > wrong_side[2] + 0.5
    assert result.q_plus > spread(Z, valley(Z)).q_plus + 0.05
    assert result.below_floor == pytest.approx(ndtr(-1.7), rel=1e-12, abs=0)


def test_mass_below_a_floor_counts_below_where_t_falls_toward_it():
    z = Z[Z >= -1.5]
    result = spread(z, hill(z), floor_z=-1.7)
    expected = brute_force(with_tails(hill, -1.5, 2.0), low=-1.7, censored="low")
    wrong_side = brute_force(with_tails(hill, -1.5, 2.0), low=-1.7, censored="high")
    assert quantiles(result) == pytest.approx(expected, abs=1e-3)
    assert result.q_minus < wrong_side[0] - 0.4


def test_floor_at_the_lowest_node_is_accepted():
    z = Z[Z >= -1.5]
    assert spread(z, rising(z), floor_z=-1.5).below_floor == pytest.approx(ndtr(-1.5), rel=1e-12, abs=0)


# order of the nodes


@pytest.mark.parametrize("function, floor_z", [(valley, None), (hill, None), (rising, None), (valley, -2.3)])
def test_node_order_does_not_matter(function, floor_z):
    reference = spread(Z, function(Z), floor_z=floor_z)
    generator = np.random.default_rng(20261220)
    for _ in range(5):
        order = generator.permutation(len(Z))
        assert spread(Z[order], function(Z)[order], floor_z=floor_z) == reference
    assert spread(Z[::-1], function(Z)[::-1], floor_z=floor_z) == reference


# garbled input


@pytest.mark.parametrize("z, t, floor_z, reason", [
    ([0.0, 1.0], [1.0, 2.0], None, "at least 3"),
    ([-1.0, 0.0], [1.0, 2.0], None, "at least 3"),
    ([-1.1, 0.1, 1.1], [1.0, 2.0, 3.0], None, "no node at z = 0"),
    ([-1.0, 0.0, 0.0, 1.0], [1.0, 2.0, 2.0, 3.0], None, "repeated z"),
    ([0.0, 1.0, -1.0, 1.0], [2.0, 3.0, 1.0, 3.0], None, "repeated z"),
    ([-1.0, 0.0, 1.0], [1.0, np.nan, 3.0], None, "not finite"),
    ([-1.0, 0.0, 1.0], [1.0, 2.0, np.inf], None, "not finite"),
    ([-np.inf, 0.0, 1.0], [1.0, 2.0, 3.0], None, "not finite"),
    ([-1.0, 0.0, np.nan], [1.0, 2.0, 3.0], None, "not finite"),
    ([-1.0, 0.0, 1.0], [1.0, 2.0], None, "equal length"),
    ([[-1.0, 0.0, 1.0]], [[1.0, 2.0, 3.0]], None, "flat lists"),
    ([-1.0, 0.0, 1.0], [1.0, 2.0, 3.0], -1.0 + 1e-9, "above the lowest node"),
    ([-1.0, 0.0, 1.0], [1.0, 2.0, 3.0], np.nan, "not finite"),
    ([-1.0, 0.0, 1.0], [2.0, 2.0, 2.0], None, "does not vary"),
])
def test_garbled_input_raises(z, t, floor_z, reason):
    with pytest.raises(ValueError, match=reason):
        spread(z, t, floor_z=floor_z)


def test_curve_with_two_nodes_raises():
    with pytest.raises(ValueError, match="at least 3"):
        curve([0.0, 1.0], [1.0, 2.0])


def test_flat_t_at_the_floor_raises():
    z = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
    with pytest.raises(ValueError, match="flat"):
        spread(z, np.array([1.0, 1.0, 1.5, 2.0, 2.5]), floor_z=-1.5)


# nodes


def test_nodes_without_a_floor():
    result = nodes(0.04)
    assert [z for z, _ in result] == list(BASE_NODES)
    assert [factor for _, factor in result] == pytest.approx([1 + 0.04 * z for z in BASE_NODES], rel=1e-15, abs=0)


def test_nodes_just_inside_and_just_past_a_node():
    inside = nodes(0.04, floor_z=-1.5 - 1e-9)
    past = nodes(0.04, floor_z=-1.5 + 1e-9)
    assert inside[0][0] == -1.5 and len(inside) == 8
    assert past[0][0] == -1.0 and len(past) == 7
    assert inside[0][1] == pytest.approx(0.94, rel=1e-15, abs=0)
    assert nodes(0.04, floor_z=-1.5)[0][0] == -1.5


def test_nodes_keep_extra_base_nodes_sorted():
    result = nodes(0.02, base=(0.5, -1.25, 0.0, -0.5, 1.0))
    assert [z for z, _ in result] == [-1.25, -0.5, 0.0, 0.5, 1.0]


@pytest.mark.parametrize("sigma_rel, floor_z, base", [
    (0.0, None, BASE_NODES),
    (-0.04, None, BASE_NODES),
    (np.nan, None, BASE_NODES),
    (0.6, None, BASE_NODES),
    (0.04, 0.1, BASE_NODES),
    (0.04, np.nan, BASE_NODES),
    (0.04, None, (-1.0, 0.0)),
    (0.04, -0.2, (-1.0, -0.5, 0.0, 0.5)),
    (0.04, None, (-1.0, 0.0, 0.0, 1.0)),
    (0.04, None, (-1.0, 0.5, 1.0)),
])
def test_nodes_garbled_input_raises(sigma_rel, floor_z, base):
    with pytest.raises(ValueError):
        nodes(sigma_rel, floor_z=floor_z, base=base)
