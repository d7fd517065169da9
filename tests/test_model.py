import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import circuit, fit, flow, margin, ngspice, sampling, search  # noqa: E402
from model import __main__ as command  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def phi_tail(beta):
    return 0.5 * math.erfc(beta / math.sqrt(2))


def both(function):
    """A margin that takes one point or many, as the fitted model does."""
    return lambda points: function(np.atleast_2d(points)) if np.ndim(points) > 1 else float(function(np.atleast_2d(points))[0])


def linear(beta, direction):
    unit = np.asarray(direction, dtype=float) / np.linalg.norm(direction)
    return lambda points: beta - np.asarray(points) @ unit


# IMPORTANCE SAMPLING AND MONTE CARLO
@pytest.mark.parametrize("beta", [4.5, 7.0])
def test_importance_sampling_hits_a_linear_tail(beta):
    direction = np.array([1.0, -2.0, 0.5, 0.0, 1.0, 0.3])
    centre = beta * direction / np.linalg.norm(direction)
    found = sampling.importance_sample(linear(beta, direction), centre, 100000, np.random.default_rng(5))
    exact = phi_tail(beta)
    assert abs(found.probability / exact - 1) < 0.1
    assert not (abs(2 * found.probability / exact - 1) < 0.1)
    assert found.relative_error < 0.02


def test_importance_sampling_off_the_failure_point_is_not_trusted():
    found = sampling.importance_sample(linear(4.5, [1, 0]), np.zeros(2), 2000, np.random.default_rng(1))
    assert found.probability == 0 and found.relative_error == math.inf


def test_monte_carlo_agrees_with_importance_sampling_near_1e_3():
    model = linear(3.09, [0, 1, 1, 0, 0, 0])
    centre = 3.09 * np.array([0, 1, 1, 0, 0, 0]) / math.sqrt(2)
    plain = sampling.monte_carlo(model, 6, 1000000, np.random.default_rng(2))
    weighted = sampling.importance_sample(model, centre, 100000, np.random.default_rng(3))
    assert abs(plain.probability / phi_tail(3.09) - 1) < 0.1
    assert 0.9 < plain.probability / weighted.probability < 1.1


@pytest.mark.parametrize("beta", [4.5, 7.0])
def test_mixture_of_one_centre_hits_a_linear_tail(beta):
    direction = np.array([1.0, -2.0, 0.5, 0.0, 1.0, 0.3])
    centre = beta * direction / np.linalg.norm(direction)
    mixed = sampling.mixture_importance_sample(linear(beta, direction), [centre], 100000, np.random.default_rng(5))
    single = sampling.importance_sample(linear(beta, direction), centre, 100000, np.random.default_rng(6))
    exact = phi_tail(beta)
    assert abs(mixed.probability / exact - 1) < 0.1
    assert not (abs(2 * mixed.probability / exact - 1) < 0.1)
    assert mixed.relative_error < 0.02
    spread = math.hypot(mixed.relative_error, single.relative_error)
    assert abs(mixed.probability / single.probability - 1) < 3 * spread


def orthogonal_pair():
    """Two orthogonal unit vectors along no axis."""
    first = np.array([1.0, -2.0, 0.5, 0.0, 1.0, 0.3])
    first /= np.linalg.norm(first)
    second = np.array([0.0, 1.0, 1.0, -1.0, 0.5, 2.0])
    second -= second @ first * first
    return first, second / np.linalg.norm(second)


@pytest.mark.parametrize("near, far", [(6.0, 6.3), (12.0, 12.03)])
def test_mixture_covers_two_regions_that_one_centre_misses(near, far):
    # Orthogonal half-spaces are independent events, so the rate of their union is exact.
    first, second = orthogonal_pair()
    model = both(lambda points: np.minimum(near - points @ first, far - points @ second))
    exact = phi_tail(near) + phi_tail(far) - phi_tail(near) * phi_tail(far)
    mixed = sampling.mixture_importance_sample(model, [near * first, far * second], 20000, np.random.default_rng(8))
    single = sampling.importance_sample(model, near * first, 20000, np.random.default_rng(8))
    assert abs(mixed.probability / exact - 1) < 0.1
    assert not (abs(single.probability / exact - 1) < 0.1)


def test_mixture_away_from_the_failure_region_is_not_trusted():
    centres = [[-5.0, 0.0], [-3.0, -4.0]]
    found = sampling.mixture_importance_sample(linear(4.5, [1, 0]), centres, 2000, np.random.default_rng(1))
    assert found.probability == 0 and found.relative_error == math.inf and found.failures == 0


# SEARCH
def test_search_finds_the_failure_point_of_a_quadratic():
    # Fails inside a ball of radius 2 around c, so the failure point is c (1 - 2/|c|).
    centre = np.array([6.0, -3.0, 0.0, 2.0, 0.0, 0.0])
    found = search.most_probable_failure(both(lambda points: np.sum((points - centre) ** 2, axis=1) - 4.0),
                                         6, np.random.default_rng(7))
    expected = centre * (1 - 2 / np.linalg.norm(centre))
    assert np.linalg.norm(found - expected) < 0.05


def test_search_without_a_failure_fails():
    with pytest.raises(search.NoFailure):
        search.most_probable_failure(both(lambda points: np.ones(len(points))), 6, np.random.default_rng(1))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_closest_failure_in_any_order(order):
    points = np.array([[3.0, 4.0], [1.0, 1.0], [0.5, 0.0]])[list(order)]
    margins = np.array([-0.2, -0.1, 0.3])[list(order)]
    assert np.array_equal(search.closest_failure(points, margins), [1.0, 1.0])


def seeds_with_both(model, near, far, exact, within):
    """Seeds 1 to 20 where failure_points puts the near point first and keeps the far one, and
    where the mixture over its points lands within 10% of the exact rate."""
    kept = close = 0
    for seed in range(1, 21):
        rng = np.random.default_rng(seed)
        found = search.failure_points(model, 6, rng, within=within)
        kept += bool(np.linalg.norm(found[0] - near) < 0.05 and any(np.linalg.norm(point - far) < 0.05 for point in found))
        estimate = sampling.mixture_importance_sample(model, found, 20000, rng)
        close += bool(abs(estimate.probability / exact - 1) < 0.1)
    return kept, close


def test_search_keeps_the_far_lobe_of_a_two_sided_quadratic():
    """m = 64 - (x_1 + 0.5)^2 fails beyond 7.5 sigma and beyond -8.5 sigma along x_1.

    The single-start most_probable_failure of commit e1ba298, run on this margin in six dimensions
    with default_rng(seed), returned the 8.5 lobe for 0 of seeds 1 to 20 and for 8 of seeds 1 to 400
    (the first at seed 54). Importance sampling there sees only the 8.5 lobe, about 9.5e-18.
    """
    model = both(lambda points: 64 - (points[:, 0] + 0.5) ** 2)
    axis = np.eye(6)[0]

    # the lobes are exactly 1 sigma apart, on the edge of the default within
    kept, close = seeds_with_both(model, 7.5 * axis, -8.5 * axis, phi_tail(7.5) + phi_tail(8.5), within=1.5)
    assert kept >= 19
    assert close >= 19


def test_search_keeps_two_regions_in_different_directions():
    """Half-spaces at 6.0 and 6.3 sigma in orthogonal directions along no axis.

    The far region carries 15% of the rate, so losing it shows in the estimate. The single-start
    search of commit e1ba298 with importance sampling at its one point, run on this margin, gave
    about 0.84 of the exact rate and missed the 10% band for every one of seeds 1 to 20.
    """
    first, second = orthogonal_pair()
    model = both(lambda points: np.minimum(6.0 - points @ first, 6.3 - points @ second))
    exact = phi_tail(6.0) + phi_tail(6.3) - phi_tail(6.0) * phi_tail(6.3)
    kept, close = seeds_with_both(model, 6.0 * first, 6.3 * second, exact, within=1.0)
    assert kept >= 19
    assert close >= 19


def test_search_merges_the_starts_of_one_region():
    centre = np.array([6.0, -3.0, 0.0, 2.0, 0.0, 0.0])
    found = search.failure_points(both(lambda points: np.sum((points - centre) ** 2, axis=1) - 4.0),
                                  6, np.random.default_rng(7), within=5.0)
    assert len(found) == 1
    assert np.linalg.norm(found[0] - centre * (1 - 2 / np.linalg.norm(centre))) < 0.05


def test_search_of_a_margin_failing_at_the_origin():
    found = search.failure_points(both(lambda points: np.full(len(points), -0.1)), 6, np.random.default_rng(1))
    assert len(found) == 1 and np.array_equal(found[0], np.zeros(6))


# FIT
def test_fit_recovers_known_coefficients_and_keeps_the_cross_terms_used():
    rng = np.random.default_rng(11)
    pairs = [(0, 3), (2, 3)]
    truth = fit.Quadratic(np.concatenate([[0.3], rng.normal(0, 0.02, 6), rng.normal(0, 0.002, 6), [-0.004, 0.0015]]), pairs)
    points = fit.design(6, 3.0)
    whole = fit.fit(points, truth(points), fit.all_pairs(6))
    assert fit.kept_pairs(whole, 3.0, 3e-3) == pairs
    refit = fit.fit(points, truth(points), pairs)
    assert np.allclose(refit.coefficients, truth.coefficients, atol=1e-9)


def test_fit_with_too_few_points_fails():
    with pytest.raises(ValueError):
        fit.fit(np.zeros((5, 6)), np.zeros(5), fit.all_pairs(6))


def test_inward_star_steps_towards_the_origin():
    star = flow.inward_star(np.array([2.0, -3.0, 0.0]), 1.0)
    assert np.allclose(star, [[1, -3, 0], [2, -2, 0], [2, -3, 1]])


# WRITE MARGIN
@pytest.mark.parametrize("guess", [-0.4, 0.05, 0.12, 0.6])
def test_bisection_finds_the_edge_from_either_side(guess):
    found = margin.bisect_margin(lambda ground: ground < 0.1234, guess)
    assert abs(found - 0.1234) <= 0.5e-3


def test_bisection_of_a_write_that_never_fails_fails():
    with pytest.raises(margin.MarginError):
        margin.bisect_margin(lambda ground: True, 0.0)


def test_bisection_stops_at_the_knob_floor():
    probes = []

    def holds(ground):
        probes.append(ground)
        return ground < -0.3

    with pytest.raises(margin.BeyondKnob):
        margin.bisect_margin(holds, 0.0, floor=-0.2)
    assert min(probes) == pytest.approx(-0.2)
    assert abs(margin.bisect_margin(holds, 0.0, floor=-0.5) + 0.3) <= 0.5e-3


def test_design_point_beyond_the_knob_moves_in_or_drops():
    def margin_of(point, guess, step, resolution):
        value = 0.3 - 0.1 * point[0]
        if value < -0.15:
            raise margin.BeyondKnob("below the floor")
        return value

    asked = np.array([[0.0, 0.0], [3.0, 0.0], [-3.0, 0.0], [8.0, 0.0], [20.0, 0.0]])
    points, margins, real = flow.design_margins(margin_of, asked)
    assert real.all()
    assert np.allclose(points, [[0, 0], [3, 0], [-3, 0], [4, 0]])
    assert np.allclose(margins, [0.3, 0.0, 0.6, -0.1])


def test_design_guesses_learn_the_slope_of_the_new_surface():
    previous = fit.Quadratic(np.concatenate([[0.3], [-0.03, 0.01, 0.004, 0.02, -0.01, 0.002], np.zeros(6), [0.001]]), [(0, 3)])
    truth = lambda point: 0.1 + 2.0 * (previous(point) - previous(np.zeros(6)))  # noqa: E731
    errors = []

    def margin_of(point, guess, step, resolution):
        errors.append(abs(guess - truth(point)))
        return truth(point)

    asked = fit.design(6, 3.0)
    asked = np.array([point for point in asked if np.count_nonzero(point) < 2 or np.array_equal(np.flatnonzero(point), [0, 3])])
    points, margins, real = flow.design_margins(margin_of, asked, previous)
    assert real.all()
    assert np.allclose(margins, [truth(point) for point in asked])
    assert errors[1] > 0.05          # the first axis end, guessed with the old slope
    assert max(errors[3:]) < 1e-9    # every later guess, once the slope is learned


def test_guided_design_measures_only_the_leading_axes():
    previous = fit.Quadratic(np.concatenate([[0.3], [-0.03, 0.01, 0.004, 0.02, -0.01, 0.002], np.zeros(6), [0.001]]), [(0, 3)])
    truth = lambda point: 0.1 + 2.0 * (previous(point) - previous(np.zeros(6)))  # noqa: E731
    asked_for = []

    def margin_of(point, guess, step, resolution):
        asked_for.append(tuple(point))
        return truth(point)

    asked = fit.design(6, 3.0)
    asked = np.array([point for point in asked if np.count_nonzero(point) < 2 or np.array_equal(np.flatnonzero(point), [0, 3])])
    points, margins, real = flow.design_margins(margin_of, asked, previous, axes={0, 3})
    assert len(asked_for) == 6 and np.count_nonzero(real) == 6 and len(points) == len(asked)
    assert all(set(np.flatnonzero(point)) <= {0, 3} for point in points[real])
    # Borrowed margins follow the previous model with the slope learned on the measured axes.
    assert np.allclose(margins, [truth(point) for point in points])


class SupplyOnly:
    def __init__(self):
        self.supply = None

    def set_supply(self, supply, assist):
        self.supply = supply


@pytest.mark.parametrize("edge, floor", [(1.02, -1.0), (1.31, -1.0), (0.93, -0.02)])
def test_reduced_supply_finds_where_the_margin_crosses_zero(edge, floor):
    cell = SupplyOnly()

    def margin_of(point, guess, step, resolution):
        value = 0.4 * (cell.supply - edge) + 0.3 * (cell.supply - edge) ** 2
        if value < floor:
            raise margin.BeyondKnob("below the floor")
        return value

    supply, found = command.reduced_supply(margin_of, np.ones(6), 1.4, cell, 0.2, say=lambda text: None)
    assert abs(found) <= command.SUPPLY_TOLERANCE_V and abs(supply - edge) < 0.011


def test_reduced_supply_without_a_crossing_fails():
    cell = SupplyOnly()
    with pytest.raises(flow.NotSettled):
        command.reduced_supply(lambda point, guess, step, resolution: 0.3, np.ones(6), 1.4, cell, 0.2,
                               say=lambda text: None)


def test_unselected_cells_are_one_cell_of_fifteenfold_devices():
    netlist = (".subckt bitcell bl blb wl vdd vss\n* storage pair\n"
               "XPU1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15  $ minimum\n"
               "XPG1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends bitcell\n")
    lines = circuit.unselected_cells(netlist)
    assert lines[0] == ".subckt unselected_cells bl blb wl vdd vss" and lines[-1].startswith(".ends")
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 2 and all(line.endswith(" m=15") and "$" not in line for line in devices)
    with pytest.raises(ValueError):
        circuit.unselected_cells(".subckt sense_amp a b\n.ends\n")


def test_report_sums_both_directions_and_names_the_nearer(capsys):
    results = [flow.Result([np.array([0.0, 9.2])], sampling.Estimate(1e-20, 0.01, 100, 50), None, None, None, []),
               flow.Result([np.array([9.0, 0.0])], sampling.Estimate(3e-20, 0.01, 100, 50), None, None, None, [])]
    ends = [(9.0, 9.4, 1e-21, 1e-19), (8.8, 9.2, 3e-21, 3e-19)]
    command.report(results, "write_ber", "failure_distance_sigma", ends)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["write_ber"]) == pytest.approx(4e-20)
    assert float(printed["write_ber_low"]) == pytest.approx(4e-21) and float(printed["write_ber_high"]) == pytest.approx(4e-19)
    assert printed["failure_distance_sigma"] == "9.000" and printed["failure_distance_sigma_near"] == "8.800"
    assert printed["failure_distance_write0_sigma"] == "9.200" and float(printed["write_ber_write1_high"]) == pytest.approx(3e-19)


def test_mirrored_model_exchanges_the_sides_of_the_cell():
    pairs = [(0, 3), (1, 5)]
    model = fit.Quadratic(np.concatenate([[0.2], [-0.05, 0, 0, 0.01, 0, 0], np.zeros(6), [0.002, 0.001]]), pairs)
    swap = [3, 4, 5, 0, 1, 2]
    other = flow.mirrored(model, swap)
    point = np.array([0.5, 1.0, -2.0, 3.0, 0.0, 1.5])
    assert other(point) == pytest.approx(model(point[swap]))
    assert other(np.array([0, 0, 0, 2.0, 0, 0])) == pytest.approx(model(np.array([2.0, 0, 0, 0, 0, 0])))
    assert flow.mirrored_pairs(pairs, swap) == [(0, 3), (2, 4)]


def test_interval_brackets_the_rate_of_a_linear_tail():
    beta = 6.0
    model = both(linear(beta, [1, 0, 0, 0, 0, 0]))
    centre = np.array([beta, 0, 0, 0, 0, 0])
    result = flow.Result([centre], sampling.mixture_importance_sample(model, [centre], 100000, np.random.default_rng(3)),
                         model, None, None, [])
    near, far, low, high = flow.interval(result, 0.02, 4)
    assert near == pytest.approx(beta / (1 + 1.96 * 0.02)) and far == pytest.approx(beta / (1 - 1.96 * 0.02))
    assert low == pytest.approx(phi_tail(far), rel=0.05) and high == pytest.approx(phi_tail(near), rel=0.05)
    assert low < result.probability.probability < high


# NGSPICE OUTPUT
def test_missing_measurement_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.value("qb_end = 1.4\n", "q_end")


def test_garbled_measurement_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.value("q_end = 1.4.2e-3\nqb_end = 1.4\n", "q_end")


def test_measurement_is_read():
    assert ngspice.value("q_end               =  3.874e-09\n", "q_end") == pytest.approx(3.874e-9)


def test_truncated_timing_fails():
    with pytest.raises(ValueError):
        circuit.read_timing(CASES / "model_timing_truncated.txt", 30e-9, 1.4)


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nV1 a 0 1\nX1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_batch(deck, tmp_path / "broken.log", 60)


def test_session_reads_a_measurement_and_fails_on_a_missing_one(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.end\n")
    session = ngspice.Session(deck, tmp_path / "divider.log", 60)
    try:
        found = session.measure(["op", "let vb = v(b)", "print vb"], ["vb"])
        assert found["vb"] == pytest.approx(0.75)
        with pytest.raises(ngspice.SimulationError):
            session.measure(["op", "print v(a)"], ["vb"])
    finally:
        session.close()


def test_model_outside_signoff_fails():
    done = subprocess.run([sys.executable, "-m", "model"], capture_output=True, text=True,
                          cwd=pathlib.Path(__file__).resolve().parents[1], env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
