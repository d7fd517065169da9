"""Variable-radius search for the most probable failure point, on the fitted margin."""

import numpy as np


class NoFailure(RuntimeError):
    pass


def in_ball(rng, count, dimension):
    """Points uniform inside the unit ball."""
    directions = rng.standard_normal((count, dimension))
    directions /= np.linalg.norm(directions, axis=1)[:, None]
    return directions * rng.random(count)[:, None] ** (1 / dimension)


def closest_failure(points, margins):
    """The failing point (margin at or below zero) nearest the origin, or None."""
    failing = np.flatnonzero(np.asarray(margins) <= 0)
    if len(failing) == 0:
        return None
    return points[failing[np.argmin(np.linalg.norm(points[failing], axis=1))]]


def edge_on_ray(margin, point, steps=60):
    """The failure edge between the origin and a failing point, by bisection along the ray."""
    inside, outside = 0.0, 1.0
    for _ in range(steps):
        middle = (inside + outside) / 2
        if margin(point * middle) <= 0:
            outside = middle
        else:
            inside = middle
    return point * outside


def gradient(margin, point, step=1e-4):
    """Central differences of the margin at a point."""
    shifts = step * np.eye(len(point))
    return (margin(point + shifts) - margin(point - shifts)) / (2 * step)


def nearest_on_edge(margin, start, steps=200, tolerance=1e-7):
    """Closest point of the failure edge to the origin near a start, by the Hasofer-Lind iteration
    x' = (g.x - m(x)) g / |g|^2, halved whenever a step leaves the edge farther away."""
    point = np.array(start, dtype=float)
    for _ in range(steps):
        slope = gradient(margin, point)
        target = (slope @ point - margin(point)) / (slope @ slope) * slope
        step = target - point
        while np.linalg.norm(step) > tolerance and abs(margin(point + step)) > abs(margin(point)) + 1e-9:
            step /= 2
        point = point + step
        if np.linalg.norm(step) < tolerance:
            break
    return point


def most_probable_failure(margin, dimension, rng, radius=5.0, samples=4000, grow=1.5, largest=40.0,
                          shrink=0.5, smallest=0.01):
    """Sample a ball around the origin, widened until it holds a failure, then balls around the
    closest failure, narrowed each time that they hold no closer one."""
    if margin(np.zeros(dimension)) <= 0:
        return np.zeros(dimension)
    best = None
    while best is None:
        points = radius * in_ball(rng, samples, dimension)
        best = closest_failure(points, margin(points))
        if best is None:
            radius *= grow
            if radius > largest:
                raise NoFailure(f"no failure within {largest} sigma")
    radius = np.linalg.norm(best) / 2
    while radius > smallest:
        points = best + radius * in_ball(rng, samples, dimension)
        candidate = closest_failure(points, margin(points))
        if candidate is not None and np.linalg.norm(candidate) < np.linalg.norm(best):
            best = candidate
        else:
            radius *= shrink
    sampled = edge_on_ray(margin, best)
    polished = nearest_on_edge(margin, sampled) * 1.001
    if margin(polished) > 0:
        return sampled
    polished = edge_on_ray(margin, polished)
    return polished if np.linalg.norm(polished) < np.linalg.norm(sampled) else sampled
