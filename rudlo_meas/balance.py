import numpy as np

from ._checks import finite_array, finite_number, paired


def window_mean(t, v, start, stop):
    """Mean of v over start <= t <= stop, weighted by time (trapezoids on the samples)."""
    t, v = paired(t, v, "t", "v")
    start = finite_number(start, "start")
    stop = finite_number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the record ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    if inside.sum() < 2:
        raise ValueError("fewer than two samples inside the window")
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (stop - start))


def level_at(points_db, levels, target):
    """dB at which a level curve reaches target, from three or more measured points.

    The curve is fitted by the quadratic through the three points nearest the target and solved
    inside the span of the points that bracket it. The levels must move monotonically with dB,
    in either direction, and the target must lie between two measured levels: outside them the
    answer would be an extrapolation, so it raises.
    """
    points_db = finite_array(points_db, "points_db")
    levels = finite_array(levels, "levels")
    if points_db.size != levels.size:
        raise ValueError(f"points_db has {points_db.size} points but levels has {levels.size}")
    if points_db.size < 3:
        raise ValueError("need at least three points")
    target = finite_number(target, "target")
    order = np.argsort(points_db)
    points_db, levels = points_db[order], levels[order]
    if np.any(np.diff(points_db) <= 0):
        raise ValueError("points_db repeats a value")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("levels do not move monotonically with dB")
    if not min(levels[0], levels[-1]) <= target <= max(levels[0], levels[-1]):
        raise ValueError(f"target {target:.6g} lies outside the measured levels "
                         f"({levels.min():.6g} to {levels.max():.6g})")

    exact = np.flatnonzero(levels == target)
    if exact.size:
        return float(points_db[exact[0]])
    rising = steps[0] > 0
    upper = int(np.flatnonzero(levels > target if rising else levels < target)[0])
    lower = upper - 1
    # third point: the neighbour of the bracket on the side nearer the target
    if upper + 1 < levels.size and (lower == 0 or abs(levels[upper] - target) < abs(levels[lower] - target)):
        chosen = [lower, upper, upper + 1]
    else:
        chosen = [lower - 1, lower, upper]
    fit = np.polyfit(points_db[chosen], levels[chosen] - target, 2)
    low, high = points_db[lower], points_db[upper]
    inside = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if len(inside) != 1:
        raise ValueError("the fitted curve does not cross the target once between the bracketing points")
    return float(inside[0])
