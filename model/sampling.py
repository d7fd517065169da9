"""Failure probability of the fitted margin: importance sampling at the failure point, and plain Monte Carlo."""

import dataclasses

import numpy as np


@dataclasses.dataclass
class Estimate:
    probability: float
    relative_error: float
    samples: int
    failures: int


def importance_sample(margin, centre, samples, rng, batch=100000):
    """Mean of 1[m(x) <= 0] phi(x) / phi(x - c), with x drawn from N(c, I)."""
    centre = np.asarray(centre, dtype=float)
    total = square = 0.0
    failures = 0
    for start in range(0, samples, batch):
        count = min(batch, samples - start)
        points = centre + rng.standard_normal((count, len(centre)))
        weights = np.exp(-points @ centre + centre @ centre / 2) * (margin(points) <= 0)
        total += weights.sum()
        square += (weights ** 2).sum()
        failures += int(np.count_nonzero(weights))
    mean = total / samples
    if mean == 0:
        return Estimate(0.0, float("inf"), samples, 0)
    variance = (square / samples - mean ** 2) * samples / (samples - 1)
    return Estimate(mean, float(np.sqrt(max(variance, 0) / samples) / mean), samples, failures)


def monte_carlo(margin, dimension, samples, rng, batch=200000):
    """Fraction of x drawn from N(0, I) with m(x) <= 0."""
    failures = 0
    for start in range(0, samples, batch):
        count = min(batch, samples - start)
        failures += int(np.count_nonzero(margin(rng.standard_normal((count, dimension))) <= 0))
    probability = failures / samples
    error = float("inf") if failures == 0 else float(np.sqrt((1 - probability) / failures))
    return Estimate(probability, error, samples, failures)
