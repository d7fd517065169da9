"""Failure probability of the fitted margin: importance sampling at the failure points, and plain Monte Carlo."""

import dataclasses

import numpy as np


@dataclasses.dataclass
class Estimate:
    probability: float
    relative_error: float
    samples: int
    failures: int


def weighted_mean(weights, samples):
    """Estimate from the importance weights of every sample (zero where the sample passes)."""
    weights = np.concatenate(weights)
    mean = weights.sum() / samples
    if mean == 0:
        return Estimate(0.0, float("inf"), samples, 0)
    variance = ((weights ** 2).sum() / samples - mean ** 2) * samples / (samples - 1)
    return Estimate(mean, float(np.sqrt(max(variance, 0) / samples) / mean), samples, int(np.count_nonzero(weights)))


def importance_sample(margin, centre, samples, rng, batch=100000):
    """Mean of 1[m(x) <= 0] phi(x) / phi(x - c), with x drawn from N(c, I)."""
    centre = np.asarray(centre, dtype=float)
    weights = []
    for start in range(0, samples, batch):
        points = centre + rng.standard_normal((min(batch, samples - start), len(centre)))
        weights.append(np.exp(-points @ centre + centre @ centre / 2) * (margin(points) <= 0))
    return weighted_mean(weights, samples)


def mixture_importance_sample(margin, centres, samples, rng, batch=100000):
    """Mean of 1[m(x) <= 0] phi(x) / q(x), with x drawn from q, the equal mixture of N(c, I) over the centres."""
    centres = np.atleast_2d(np.asarray(centres, dtype=float))
    offsets = (centres ** 2).sum(axis=1) / 2
    weights = []
    for start in range(0, samples, batch):
        count = min(batch, samples - start)
        picks = rng.integers(len(centres), size=count)
        points = centres[picks] + rng.standard_normal((count, centres.shape[1]))

        # log q(x)/phi(x), shifted by its largest term because the centres are far out
        exponents = points @ centres.T - offsets
        largest = exponents.max(axis=1)
        ratio = largest + np.log(np.exp(exponents - largest[:, None]).mean(axis=1))

        weights.append(np.exp(-ratio) * (margin(points) <= 0))
    return weighted_mean(weights, samples)


def monte_carlo(margin, dimension, samples, rng, batch=200000):
    """Fraction of x drawn from N(0, I) with m(x) <= 0."""
    failures = 0
    for start in range(0, samples, batch):
        count = min(batch, samples - start)
        failures += int(np.count_nonzero(margin(rng.standard_normal((count, dimension))) <= 0))
    probability = failures / samples
    error = float("inf") if failures == 0 else float(np.sqrt((1 - probability) / failures))
    return Estimate(probability, error, samples, failures)
