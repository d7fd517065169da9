"""Quadratic fit of the write margin in the cell's threshold shifts, in sigma units."""

import dataclasses
import itertools

import numpy as np


def all_pairs(dimension):
    return list(itertools.combinations(range(dimension), 2))


def features(points, pairs):
    """Columns 1, x_i, x_i^2 and x_i x_j for the kept pairs."""
    points = np.atleast_2d(points)
    columns = [np.ones(len(points))] + [points[:, i] for i in range(points.shape[1])]
    columns += [points[:, i] ** 2 for i in range(points.shape[1])]
    columns += [points[:, i] * points[:, j] for i, j in pairs]
    return np.column_stack(columns)


@dataclasses.dataclass
class Quadratic:
    """m(x) = c + sum b_i x_i + sum a_i x_i^2 + sum c_ij x_i x_j"""
    coefficients: np.ndarray
    pairs: list

    def __call__(self, points):
        points = np.asarray(points, dtype=float)
        single = points.ndim == 1
        result = features(points, self.pairs) @ self.coefficients
        return float(result[0]) if single else result

    @property
    def dimension(self):
        return (len(self.coefficients) - 1 - len(self.pairs)) // 2

    @property
    def linear(self):
        return self.coefficients[1:1 + self.dimension]

    def cross(self):
        start = 1 + 2 * self.dimension
        return dict(zip(self.pairs, self.coefficients[start:]))


def fit(points, margins, pairs, weights=None):
    """Weighted least squares; raises if the points cannot determine every coefficient."""
    matrix = features(np.asarray(points, dtype=float), pairs)
    margins = np.asarray(margins, dtype=float)
    if matrix.shape[0] < matrix.shape[1]:
        raise ValueError(f"{matrix.shape[0]} points for {matrix.shape[1]} coefficients")
    scale = np.sqrt(np.ones(len(margins)) if weights is None else np.asarray(weights, dtype=float))
    solution, _, rank, _ = np.linalg.lstsq(matrix * scale[:, None], margins * scale, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"the points determine only {rank} of {matrix.shape[1]} coefficients")
    return Quadratic(solution, list(pairs))


def design(dimension, step):
    """Centre, both ends of every axis, and one corner for every pair: exactly the full quadratic."""
    points = [np.zeros(dimension)]
    for i in range(dimension):
        for sign in (1, -1):
            point = np.zeros(dimension)
            point[i] = sign * step
            points.append(point)
    for i, j in all_pairs(dimension):
        point = np.zeros(dimension)
        point[[i, j]] = step
        points.append(point)
    return np.array(points)


def star(centre, step):
    """Both ends of every axis around a point."""
    points = []
    for i in range(len(centre)):
        for sign in (1, -1):
            point = np.array(centre, dtype=float)
            point[i] += sign * step
            points.append(point)
    return np.array(points)


def kept_pairs(model, step, threshold):
    """Cross terms that move the margin by at least the threshold at the design's corners."""
    return [pair for pair, value in model.cross().items() if abs(value) * step ** 2 >= threshold]


def local_weights(points, centre, radius):
    """Full weight near the point being refined, falling off as (1 + (d/R)^2)^-2 farther out."""
    distance = np.linalg.norm(np.asarray(points) - centre, axis=1)
    return (1 + (distance / radius) ** 2) ** -2
