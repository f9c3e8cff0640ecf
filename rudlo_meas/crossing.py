import numbers

from ._checks import finite_number


def nearest_code(tried, target, count=32):
    """Code nearest the target from the codes that a bisection tried, the value falling as the code rises.

    tried maps each code tried to its value. It must hold the crossing: the lowest code at or below the
    target and the code before it, or code 0 or the last code when every value lies on one side.
    An exact tie goes to the lower code, as a full sweep through ac.best_code gives.
    """
    if not tried:
        raise ValueError("no codes tried")
    values = {}
    for code, value in tried.items():
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < count:
            raise ValueError(f"code {code!r} is not one of 0 to {count - 1}")
        values[int(code)] = finite_number(value, f"value at code {code}")
    target = finite_number(target, "target")

    codes = sorted(values)
    for lower, upper in zip(codes, codes[1:]):
        if values[upper] > values[lower]:
            raise ValueError(f"value rises from code {lower} ({values[lower]:.6g}) to {upper} ({values[upper]:.6g})")

    below = [code for code in codes if values[code] <= target]
    crossing = below[0] if below else count
    if crossing == 0:
        return 0
    if crossing - 1 not in values:
        raise ValueError(f"code {crossing - 1} beside the crossing was not tried")
    if crossing == count:
        return count - 1
    if abs(values[crossing - 1] - target) <= abs(values[crossing] - target):
        return crossing - 1
    return crossing
