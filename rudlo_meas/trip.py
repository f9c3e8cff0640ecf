import numpy as np

from ._checks import finite_array, finite_number, paired


def trip_points_db(t, ratio_db, cmp, vdd):
    """Every crossing of cmp through vdd/2 as (ratio_db at the crossing, direction).

    Direction is +1 for a rising and -1 for a falling crossing. A sample exactly at vdd/2
    counts as high. Both ratio_db and the crossing are interpolated linearly between samples.
    """
    t, ratio_db = paired(t, ratio_db, "t", "ratio_db")
    cmp = finite_array(cmp, "cmp")
    if cmp.size != t.size:
        raise ValueError(f"t has {t.size} points but cmp has {cmp.size}")
    vdd = finite_number(vdd, "vdd")
    if vdd <= 0:
        raise ValueError("vdd must be positive")

    level = cmp - vdd / 2
    high = level >= 0
    points = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        fraction = level[index] / (level[index] - level[index + 1])
        ratio = ratio_db[index] + fraction * (ratio_db[index + 1] - ratio_db[index])
        points.append((float(ratio), 1 if high[index + 1] else -1))
    return points


def trip_error_db(t, ratio_db, cmp, vdd):
    """ratio_db at the first crossing of cmp through vdd/2, either direction. Ideal is 0 dB."""
    points = trip_points_db(t, ratio_db, cmp, vdd)
    if not points:
        raise ValueError("cmp never crosses vdd/2")
    return points[0][0]


def detection_error_db(trip_up_db, trip_down_db=None, compression_db=0.0):
    """Worst detection error in dB.

    The larger magnitude of the rising trip and, when given, the falling trip, plus the
    magnitude of the ladder compression: max(|up|, |down|) + |compression|.
    """
    trips = [trip_up_db] if trip_down_db is None else [trip_up_db, trip_down_db]
    worst = max(abs(finite_number(trip, "trip")) for trip in trips)
    return worst + abs(finite_number(compression_db, "compression_db"))


def hysteresis_band(points):
    """(centre, half-width) from the first rising crossing and the first falling one after it.

    points are (x, direction) pairs as trip_points_db returns them, x being whatever the
    crossing was read against (a ratio in dB or a voltage at the comparator inputs).
    """
    rise_index = next((index for index, (_, direction) in enumerate(points) if direction > 0), None)
    if rise_index is None:
        raise ValueError("no rising crossing")
    rise = finite_number(points[rise_index][0], "rising crossing")
    fall = next((x for x, direction in points[rise_index + 1:] if direction < 0), None)
    if fall is None:
        raise ValueError("no falling crossing after the rising one")
    fall = finite_number(fall, "falling crossing")
    return (rise + fall) / 2, (rise - fall) / 2
