"""Variable-radius search for the most probable failure points, on the fitted margin."""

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


def first_failures(margin, dimension, rng, radius, samples, grow, largest):
    """Failing samples of a ball around the origin, widened until it holds some, and of the next
    wider ball. The first such ball can stop short of a second region only a little farther out,
    or hold a few samples of it at most, so the wider ball is drawn as well."""
    while True:
        points = radius * in_ball(rng, samples, dimension)
        failing = points[np.asarray(margin(points)) <= 0]
        if len(failing):
            break
        radius *= grow
        if radius > largest:
            raise NoFailure(f"no failure within {largest} sigma")
    points = radius * grow * in_ball(rng, samples, dimension)
    return np.vstack([failing, points[np.asarray(margin(points)) <= 0]])


def unit(points):
    return points / np.linalg.norm(points, axis=-1, keepdims=True)


def group_by_direction(points, angle):
    """The nearest point of each group, nearest first. A group is the nearest point not yet grouped
    and every other one within the angle of it."""
    points = points[np.argsort(np.linalg.norm(points, axis=1))]
    directions = unit(points)
    free = np.ones(len(points), dtype=bool)
    starts = []
    while free.any():
        first = np.flatnonzero(free)[0]
        starts.append(points[first])
        free &= directions @ directions[first] < np.cos(np.radians(angle))
    return starts


def local_search(margin, best, rng, samples, shrink, smallest, found=()):
    """Balls around the closest failure, narrowed each time that they hold no closer one. None once
    a ball holds a point already found that is nearer than the best, since the search would end there."""
    radius = np.linalg.norm(best) / 2
    while radius > smallest:
        if any(np.linalg.norm(point - best) < radius and np.linalg.norm(point) < np.linalg.norm(best)
               for point in found):
            return None
        points = best + radius * in_ball(rng, samples, len(best))
        candidate = closest_failure(points, margin(points))
        if candidate is not None and np.linalg.norm(candidate) < np.linalg.norm(best):
            best = candidate
        else:
            radius *= shrink
    return best


def onto_edge(margin, best):
    """The sampled failure moved onto the edge, then polished if that brings it nearer."""
    sampled = edge_on_ray(margin, best)
    polished = nearest_on_edge(margin, sampled) * 1.001
    if margin(polished) > 0:
        return sampled
    polished = edge_on_ray(margin, polished)
    return polished if np.linalg.norm(polished) < np.linalg.norm(sampled) else sampled


def failure_points(margin, dimension, rng, within=1.0, radius=5.0, samples=4000, grow=1.5, largest=40.0,
                   shrink=0.5, smallest=0.01, angle=45.0, most=8, same=0.05):
    """Local failure points no more than within sigma farther out than the nearest, nearest first.

    The failing samples of the first balls are grouped by direction, and a local search runs from
    the nearest sample of each group, so a second failure region is kept beside the nearest.
    """
    if margin(np.zeros(dimension)) <= 0:
        return [np.zeros(dimension)]
    failing = first_failures(margin, dimension, rng, radius, samples, grow, largest)

    # local searches, one per direction
    found = []
    for start in group_by_direction(failing, angle):
        if len(found) == most:
            break
        if any(unit(start) @ unit(point) >= np.cos(np.radians(angle)) for point in found):
            continue
        best = local_search(margin, start, rng, samples, shrink, smallest, found)
        if best is not None:
            found.append(onto_edge(margin, best))

    # merge and keep the near ones
    found.sort(key=np.linalg.norm)
    kept = []
    for point in found:
        if all(np.linalg.norm(point - other) > same for other in kept):
            kept.append(point)
    nearest = np.linalg.norm(kept[0])
    return [point for point in kept if np.linalg.norm(point) <= nearest + within]


def most_probable_failure(margin, dimension, rng, radius=5.0, samples=4000, grow=1.5, largest=40.0,
                          shrink=0.5, smallest=0.01):
    """The nearest of the local failure points."""
    return failure_points(margin, dimension, rng, 0.0, radius, samples, grow, largest, shrink, smallest)[0]
