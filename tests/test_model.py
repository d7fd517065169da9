import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import circuit, fit, flow, margin, ngspice, sampling, search  # noqa: E402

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


def test_garbled_sigma_run_fails():
    devices = [circuit.Device("xpg1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15)]
    with pytest.raises(ValueError):
        circuit.read_sigmas(CASES / "model_sigma_garbled.txt", devices)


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
