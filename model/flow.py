"""Fit, search, refit: the failure point of the write margin and its error rate."""

import dataclasses

import numpy as np

from . import fit, sampling, search

DESIGN_STEP = 3.0          # sigma, corners of the first design
CROSS_THRESHOLD_V = 3e-3   # a cross term is kept if it moves the margin this much at the design's corners
REFINE_STEP = 1.0          # sigma, points placed around the failure point
REFINE_RADIUS = 2.0        # sigma, where the weights of the refit fall to a quarter
SETTLED = 0.1              # sigma
SENSITIVE_FRACTION = 0.1   # axes refined around the failure point
MOST_REFITS = 12
FIRST_STEP = 0.016         # V, first bracket of a bisection without a good guess (halves to 1 mV)
GUESSED_STEP = 0.004       # V, the same from a model's guess
IS_SAMPLES = 200000
MC_SAMPLES = 1000000


class NotSettled(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    point: np.ndarray
    probability: sampling.Estimate
    model: fit.Quadratic
    points: np.ndarray
    margins: np.ndarray
    moves: list
    transistor_margin: float = float("nan")

    @property
    def distance(self):
        return float(np.linalg.norm(self.point))

    @property
    def error_v(self):
        return abs(self.transistor_margin - self.model(self.point))


def inward_star(point, step, axes=None):
    """One point a step along each axis, towards the origin (outwards from it on a zero axis)."""
    points = []
    for i, value in enumerate(point):
        if axes is not None and i not in axes:
            continue
        moved = np.array(point, dtype=float)
        moved[i] -= step * (np.sign(value) or -1)
        points.append(moved)
    return np.array(points)


def design_margins(margin_of, points, dimension, previous=None):
    """Transistor margins of the first design, each bisection started from a guess.

    Without a previous model, an axis end is guessed from the centre and the other end of its axis,
    and a corner from the two axis ends that it combines.
    """
    if previous is not None:
        centre = margin_of(points[0], previous(points[0]), GUESSED_STEP)
        return np.array([centre] + [margin_of(point, previous(point) - previous(points[0]) + centre, GUESSED_STEP)
                                    for point in points[1:]])
    centre = margin_of(points[0], 0.0, FIRST_STEP)
    found = {(): centre}
    margins = [centre]
    for point in points[1:]:
        axes = tuple(np.flatnonzero(point))
        if len(axes) == 1 and point[axes[0]] > 0:
            guess, step = centre, FIRST_STEP
        elif len(axes) == 1:
            guess, step = 2 * centre - found[(axes[0], 1)], GUESSED_STEP
        else:
            guess, step = found[(axes[0], 1)] + found[(axes[1], 1)] - centre, GUESSED_STEP
        value = margin_of(point, guess, step)
        if len(axes) == 1:
            found[(axes[0], int(np.sign(point[axes[0]])))] = value
        margins.append(value)
    return np.array(margins)


def sensitive_axes(model, point):
    """Axes along which the fitted margin moves by at least a tenth of the steepest one."""
    slope = np.abs(search.gradient(model, np.asarray(point, dtype=float)))
    return set(np.flatnonzero(slope >= SENSITIVE_FRACTION * slope.max()))


def failure_point(margin_of, dimension, seed, pairs=None, previous=None, log=print):
    """The most probable failure point of the transistor margin, and importance sampling there.

    margin_of(point, guess, step) is the transistor margin at a point in sigma units. Without pairs,
    every cross term is tested on the first design and those that the data needs are kept. A previous
    model, from another supply or mode, only guesses where each bisection starts.
    """
    rng = np.random.default_rng(seed)
    points = fit.design(dimension, DESIGN_STEP)
    if pairs is not None:
        corners = [tuple(np.flatnonzero(point)) for point in points]
        points = np.array([point for point, axes in zip(points, corners) if len(axes) < 2 or axes in pairs])
    margins = design_margins(margin_of, points, dimension, previous)
    if pairs is None:
        tested = fit.fit(points, margins, fit.all_pairs(dimension))
        pairs = fit.kept_pairs(tested, DESIGN_STEP, CROSS_THRESHOLD_V)
        log("cross terms tested (mV per sigma squared): "
            + ", ".join(f"{i}{j} {value * 1e3:.2f}" for (i, j), value in tested.cross().items()))
    log("cross terms kept: " + (", ".join(f"{i}{j}" for i, j in pairs) or "none"))
    model = fit.fit(points, margins, pairs)
    point = search.most_probable_failure(model, dimension, rng)
    log(f"first fit with {len(points)} points: failure point at {np.linalg.norm(point):.3f} sigma")
    moves = []
    for _ in range(MOST_REFITS):
        around = inward_star(point, REFINE_STEP, sensitive_axes(model, point))
        points = np.vstack([points, around])
        margins = np.concatenate([margins, [margin_of(each, model(each), GUESSED_STEP) for each in around]])
        model = fit.fit(points, margins, pairs, fit.local_weights(points, point, REFINE_RADIUS))
        moved_to = search.most_probable_failure(model, dimension, rng)
        moves.append(float(np.linalg.norm(moved_to - point)))
        log(f"refit with {len(points)} points: failure point at {np.linalg.norm(moved_to):.3f} sigma, moved {moves[-1]:.3f}")
        point = moved_to
        if moves[-1] < SETTLED:
            break
    else:
        raise NotSettled(f"the failure point still moved {moves[-1]:.3f} sigma after {MOST_REFITS} refits")
    probability = sampling.importance_sample(model, point, IS_SAMPLES, rng)
    result = Result(point, probability, model, points, margins, moves)
    result.transistor_margin = margin_of(point, model(point), GUESSED_STEP)
    return result


def plain_monte_carlo(result, seed):
    return sampling.monte_carlo(result.model, len(result.point), MC_SAMPLES, np.random.default_rng(seed))
