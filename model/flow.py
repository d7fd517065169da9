"""Fit, search, refit: the failure points of the write margin and their error rate."""

import dataclasses

import numpy as np

from . import fit, margin, sampling, search

DESIGN_STEP = 3.0          # sigma, corners of the first design
CROSS_THRESHOLD_V = 3e-3   # a cross term is kept if it moves the margin this much at the design's corners
REFINE_STEP = 1.0          # sigma, points placed around the failure point
REFINE_RADIUS = 2.0        # sigma, where the weights of the refit fall to a quarter
SETTLED = 0.1              # sigma, a move of the nearest failure point that ends the refits
SETTLED_DISTANCE = 0.05    # sigma, or a change of its distance this small from the second refit on
SENSITIVE_FRACTION = 0.1   # axes refined around the failure point
MOST_REFITS = 12
KEPT_WITHIN = 1.0          # sigma, local failure points kept beside the nearest
LEADING_FRACTION = 0.1     # axes measured in a guided design: at least this share of the guide's largest shift
BORROWED_WEIGHT = 0.1      # fit weight of a design margin taken from the previous model
HALVINGS = 2               # a design point beyond the knob is moved halfway in, at most this often
FIRST_STEP = 0.016         # V, first bracket of a bisection without a good guess (halves to 1 mV)
GUESSED_STEP = 0.004       # V, the same from a model's guess
CROSS_RESOLUTION = 1e-3    # V, margins of a first design that tests every cross term
FIT_RESOLUTION = 2e-3      # V, every other margin that only feeds a fit
CHECK_RESOLUTION = 1e-3    # V, the margin at the final failure point
IS_SAMPLES = 200000
MC_SAMPLES = 1000000
Z_95 = 1.96


class NotSettled(RuntimeError):
    pass


@dataclasses.dataclass
class Result:
    centres: list
    probability: sampling.Estimate
    model: fit.Quadratic
    points: np.ndarray
    margins: np.ndarray
    moves: list
    censored: int = 0
    transistor_margin: float = float("nan")

    @property
    def point(self):
        return self.centres[0]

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


def measured(margin_of, point, guess, step, resolution=FIT_RESOLUTION):
    """The margin at a point, moved halfway towards the origin while the write fails beyond the knob.
    Returns the point used and its margin, or (None, None) when every try was beyond the knob."""
    for _ in range(HALVINGS + 1):
        try:
            return point, margin_of(point, guess, step, resolution)
        except margin.BeyondKnob:
            point = point / 2
    return None, None


def design_margins(margin_of, points, previous=None, resolution=FIT_RESOLUTION, axes=None, moved=None):
    """Transistor margins of the first design, each bisection started from a guess, and a flag for
    each margin that was measured.

    Without a previous model every point is measured: an axis end is guessed from the centre and the
    other end of its axis, and a corner from the two axis ends that it combines. With a previous model,
    only the centre, both ends of the given axes and the corners between them are measured. Every other
    point takes the previous model's margin, its slope scaled to the measured ends, and only shapes the
    fit where no measured point does. Points beyond the knob are moved in or dropped, so the points
    returned may differ from those asked for.
    """
    kept, margins, measured_flags = [], [], []
    moved = [] if moved is None else moved

    def keep(point, value, real=True, asked=None):
        if asked is not None and (point is None or not np.array_equal(point, asked)):
            moved.append(asked)
        if point is not None:
            kept.append(point)
            margins.append(value)
            measured_flags.append(real)
        return value

    if previous is not None:
        point, centre = measured(margin_of, points[0], previous(points[0]), GUESSED_STEP, resolution)
        if point is None or np.any(point != points[0]):
            raise margin.MarginError("the nominal cell fails beyond the knob")
        keep(point, centre)
        origin = previous(points[0])
        axes = set(range(points.shape[1])) if axes is None else set(axes)
        scale, seen, ends, borrowed = 1.0, [], {}, []
        for point in points[1:]:
            on = tuple(np.flatnonzero(point))
            if not set(on) <= axes:
                borrowed.append(point)
                continue
            if len(on) == 2 and all(axis in ends for axis in on):
                # Corner: the two measured axis ends, plus the previous model's cross term
                first, second = ends[on[0]], ends[on[1]]
                cross = previous(point) - previous(first[0]) - previous(second[0]) + origin
                guess = first[1] + second[1] - centre + scale * cross
            else:
                guess = centre + scale * (previous(point) - origin)
            used, value = measured(margin_of, point, guess, GUESSED_STEP, resolution)
            keep(used, value, asked=point)
            if used is not None and len(on) == 1 and np.array_equal(used, point):
                if point[on[0]] > 0:
                    ends[on[0]] = (point, value)
                # The slopes of this surface against the previous one's, by least squares
                seen.append((previous(point) - origin, value - centre))
                predicted, found = np.array(seen).T
                if predicted @ predicted > 0:
                    scale = float(np.clip(predicted @ found / (predicted @ predicted), 0.2, 5.0))
        for point in borrowed:
            keep(point, centre + scale * (previous(point) - origin), real=False)
        return np.array(kept), np.array(margins), np.array(measured_flags)
    point, centre = measured(margin_of, points[0], 0.0, FIRST_STEP, resolution)
    if point is None or np.any(point != points[0]):
        raise margin.MarginError("the nominal cell fails beyond the knob")
    keep(point, centre)
    found = {}
    for point in points[1:]:
        axes = tuple(np.flatnonzero(point))
        if len(axes) == 1 and point[axes[0]] > 0:
            guess, step = centre, FIRST_STEP
        elif len(axes) == 1 and (axes[0], 1) in found:
            guess, step = 2 * centre - found[(axes[0], 1)], GUESSED_STEP
        elif len(axes) == 2 and (axes[0], 1) in found and (axes[1], 1) in found:
            guess, step = found[(axes[0], 1)] + found[(axes[1], 1)] - centre, GUESSED_STEP
        else:
            guess, step = centre, FIRST_STEP
        used, value = measured(margin_of, point, guess, step, resolution)
        if used is not None and len(axes) == 1 and np.array_equal(used, point):
            found[(axes[0], int(np.sign(point[axes[0]])))] = value
        keep(used, value, asked=point)
    return np.array(kept), np.array(margins), np.array(measured_flags)


def sensitive_axes(model, point):
    """Axes along which the fitted margin moves by at least a tenth of the steepest one."""
    slope = np.abs(search.gradient(model, np.asarray(point, dtype=float)))
    return set(np.flatnonzero(slope >= SENSITIVE_FRACTION * slope.max()))


def weights_around(points, centres):
    return np.max([fit.local_weights(points, centre, REFINE_RADIUS) for centre in centres], axis=0)


def mirrored(model, swap):
    """A model of the other write direction's surface, for guesses: the sides of the cell exchanged."""
    return lambda points: model(np.asarray(points, dtype=float)[..., swap])


def mirrored_pairs(pairs, swap):
    return sorted(tuple(sorted((swap[i], swap[j]))) for i, j in pairs)


def failure_point(margin_of, dimension, seed, pairs=None, previous=None, guide=None, log=print):
    """The most probable failure points of the transistor margin, and importance sampling there.

    margin_of(point, guess, step, resolution) is the transistor margin at a point in sigma units.
    Without pairs, every cross term is tested on the first design and those that the data needs are
    kept. A previous model, from another supply, mode or direction, guesses where each bisection
    starts, and with guide, its failure point, lends its margins to the design points off the axes
    that lead to that point. Every local failure point within KEPT_WITHIN of the nearest is refined and
    sampled.
    """
    rng = np.random.default_rng(seed)
    asked = fit.design(dimension, DESIGN_STEP)
    if pairs is not None:
        corners = [tuple(np.flatnonzero(point)) for point in asked]
        asked = np.array([point for point, axes in zip(asked, corners) if len(axes) < 2 or axes in pairs])
    axes = None
    if previous is not None and guide is not None:
        axes = set(np.flatnonzero(np.abs(guide) >= LEADING_FRACTION * np.abs(guide).max()))
    moved = []
    points, margins, real = design_margins(margin_of, asked, previous,
                                           CROSS_RESOLUTION if pairs is None else FIT_RESOLUTION, axes, moved)
    censored = len(moved)
    if censored:
        log(f"{censored} design points beyond the knob were moved in or dropped")
    if not real.all():
        log(f"design of {np.count_nonzero(real)} points measured on axes {' '.join(map(str, sorted(axes)))} "
            f"and {np.count_nonzero(~real)} taken from the previous model")
    if pairs is None:
        tested = fit.fit(points, margins, fit.all_pairs(dimension))
        pairs = fit.kept_pairs(tested, DESIGN_STEP, CROSS_THRESHOLD_V)
        log("cross terms tested (mV per sigma squared): "
            + ", ".join(f"{i}{j} {value * 1e3:.2f}" for (i, j), value in tested.cross().items()))
    log("cross terms kept: " + (", ".join(f"{i}{j}" for i, j in pairs) or "none"))
    trust = np.where(real, 1.0, BORROWED_WEIGHT)
    model = fit.fit(points, margins, pairs, trust)
    centres = search.failure_points(model, dimension, rng, within=KEPT_WITHIN)
    log(f"first fit with {len(points)} points: failure points at "
        + ", ".join(f"{np.linalg.norm(centre):.3f}" for centre in centres) + " sigma")
    moves, changes = [], []
    for _ in range(MOST_REFITS):
        around = np.vstack([inward_star(centre, REFINE_STEP, sensitive_axes(model, centre)) for centre in centres])
        for each in around:
            used, value = measured(margin_of, each, model(each), GUESSED_STEP)
            if used is None:
                censored += 1
                continue
            points = np.vstack([points, used])
            margins = np.append(margins, value)
            trust = np.append(trust, 1.0)
        model = fit.fit(points, margins, pairs, trust * weights_around(points, centres))
        moved_to = search.failure_points(model, dimension, rng, within=KEPT_WITHIN)
        moves.append(float(np.linalg.norm(moved_to[0] - centres[0])))
        changes.append(abs(np.linalg.norm(moved_to[0]) - np.linalg.norm(centres[0])))
        log(f"refit with {len(points)} points: failure points at "
            + ", ".join(f"{np.linalg.norm(centre):.3f}" for centre in moved_to) + f" sigma, nearest moved {moves[-1]:.3f}")
        # Where two mechanisms are about equally likely the nearest point slides along a flat valley
        # of the failure edge while its distance, which sets the rate, stays put. The first refit
        # always moves it, since the first design lies 3 sigma out.
        settled = len(moved_to) == len(centres) and (
            moves[-1] < SETTLED or (len(changes) > 1 and changes[-1] < SETTLED_DISTANCE))
        centres = moved_to
        if settled:
            break
    else:
        raise NotSettled(f"the failure point still moved {moves[-1]:.3f} sigma after {MOST_REFITS} refits")
    probability = sampling.mixture_importance_sample(model, centres, IS_SAMPLES, rng)
    result = Result(centres, probability, model, points, margins, moves, censored)
    result.transistor_margin = margin_of(result.point, model(result.point), GUESSED_STEP, CHECK_RESOLUTION)
    return result


def scaled(model, scale):
    """The model in units of sigmas multiplied by scale."""
    return lambda points: model(np.asarray(points, dtype=float) * scale)


def interval(result, relative_error, seed):
    """Distance and error rate with every threshold sigma at the ends of its 95% interval: larger
    sigmas bring the failure point nearer."""
    ends = []
    for scale in (1 - Z_95 * relative_error, 1 + Z_95 * relative_error):
        centres = [centre / scale for centre in result.centres]
        estimate = sampling.mixture_importance_sample(scaled(result.model, scale), centres, IS_SAMPLES,
                                                      np.random.default_rng(seed))
        ends.append((result.distance / scale, estimate.probability))
    (far, low), (near, high) = ends
    return near, far, low, high


def plain_monte_carlo(result, seed):
    return sampling.monte_carlo(result.model, len(result.point), MC_SAMPLES, np.random.default_rng(seed))


def scaled_check(results, target, seed):
    """Plain Monte Carlo against importance sampling on the fitted surfaces themselves, with every sigma
    scaled up until the nearest failure point is target sigma out. Returns the scale and both summed rates."""
    nearest = min(result.distance for result in results)
    scale = nearest / target
    rng = np.random.default_rng(seed)
    plain = weighted = 0.0
    failures = 0
    for result in results:
        surface = scaled(result.model, scale)
        estimate = sampling.monte_carlo(surface, len(result.point), MC_SAMPLES, rng)
        plain += estimate.probability
        failures += estimate.failures
        centres = search.failure_points(surface, len(result.point), rng, within=KEPT_WITHIN)
        weighted += sampling.mixture_importance_sample(surface, centres, IS_SAMPLES, rng).probability
    return scale, plain, failures, weighted


def importance_draws(result, count, rng):
    """Points drawn as importance sampling draws them: a unit normal around one of the centres."""
    picks = rng.integers(len(result.centres), size=count)
    return np.array([result.centres[pick] for pick in picks]) + rng.standard_normal((count, len(result.point)))
