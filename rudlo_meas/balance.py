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


def decisions(t, difference, cmp, vdd, releases, ends, window):
    """(level, decision) of every reset decision.

    The level is the mean of difference over the window that ends at the release, and the
    decision is cmp 1 ns before the cycle's end, against vdd/2. cmp must be low at the release,
    or the reset did not hold it.
    """
    t, difference = paired(t, difference, "t", "difference")
    cmp = finite_array(cmp, "cmp")
    if cmp.size != t.size:
        raise ValueError(f"t has {t.size} points but cmp has {cmp.size}")
    vdd = finite_number(vdd, "vdd")
    releases = finite_array(releases, "releases")
    ends = finite_array(ends, "ends")
    if releases.size == 0 or releases.size != ends.size:
        raise ValueError("need one end for every release")
    made = []
    for release, end in zip(releases, ends):
        if not release < end - 1e-9:
            raise ValueError(f"cycle end {end:.6g} s does not follow its release {release:.6g} s")
        if np.interp(release, t, cmp) >= vdd / 2:
            raise ValueError(f"cmp is high in reset at {release:.6g} s")
        level = window_mean(t, difference, release - window, release)
        made.append((level, int(np.interp(end - 1e-9, t, cmp) >= vdd / 2)))
    return made


def flip_bracket(made):
    """(highest level that decided 0, lowest level that decided 1).

    Where the two overlap, the comparator decided both ways inside that band, which is
    returned in rising order.
    """
    zeros = [finite_number(level, "level") for level, decision in made if decision == 0]
    ones = [finite_number(level, "level") for level, decision in made if decision == 1]
    if len(zeros) + len(ones) != len(made):
        raise ValueError("a decision is neither 0 nor 1")
    if not zeros or not ones:
        raise ValueError("every decision is the same, so the flip is not bracketed")
    below, above = max(zeros), min(ones)
    return (below, above) if below <= above else (above, below)


def level_curve(points_db, levels):
    """Quadratic through three (dB, level) points of a level that rises with dB."""
    points_db = finite_array(points_db, "points_db")
    levels = finite_array(levels, "levels")
    if points_db.size != 3 or levels.size != 3:
        raise ValueError("need exactly three points and three levels")
    order = np.argsort(points_db)
    points_db, levels = points_db[order], levels[order]
    if np.any(np.diff(points_db) <= 0):
        raise ValueError("points_db repeats a value")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels do not rise with dB")
    return np.polyfit(points_db, levels, 2)


def shift_db(curve, target):
    """dB at which the level curve reaches target, on its rising branch nearest 0 dB."""
    curve = finite_array(curve, "curve")
    target = finite_number(target, "target")
    square, linear, constant = curve
    roots = np.roots([square, linear, constant - target]) if square != 0 else np.array([(target - constant) / linear])
    rising = [root.real for root in np.atleast_1d(roots)
              if abs(root.imag) < 1e-12 and 2 * square * root.real + linear > 0]
    if not rising:
        raise ValueError(f"the level curve never rises through {target:.6g}")
    return float(min(rising, key=abs))


def injection_scale(commanded, actual):
    """Least-squares slope of the levels reached against the levels commanded.

    The bench's current sets detector A's level through an assumed resistance; this slope is
    the share of each commanded step that A's level takes.
    """
    commanded = finite_array(commanded, "commanded")
    actual = finite_array(actual, "actual")
    if commanded.size != actual.size:
        raise ValueError(f"commanded has {commanded.size} levels but actual has {actual.size}")
    if commanded.size < 2 or np.ptp(commanded) == 0:
        raise ValueError("need at least two different commanded levels")
    return float(np.polyfit(commanded, actual, 1)[0])
