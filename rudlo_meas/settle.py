import numpy as np

from ._checks import finite_number, paired

FINAL_FRACTION = 0.02
MIN_STEP = 1e-9


def settling_time(t, v, t_step, tol=0.01, reference=None):
    """Time after t_step from which v stays within tol of the step around its final value.

    The initial value is the last sample at or before t_step. The final value is the mean
    over the last 2% of the record's duration. The band exit is interpolated between samples.
    With reference given, the band is tol times reference (the applied step) instead of
    tol times the output's own step, and the output need not move.
    """
    t, v = paired(t, v, "t", "v")
    t_step = finite_number(t_step, "t_step")
    tol = finite_number(tol, "tol")
    if tol <= 0:
        raise ValueError("tol must be positive")
    if not t[0] <= t_step < t[-1]:
        raise ValueError(f"t_step {t_step:.4g} s is outside the record ({t[0]:.4g} to {t[-1]:.4g} s)")

    before = np.searchsorted(t, t_step, side="right") - 1
    initial = v[before]
    final = np.mean(v[t >= t[-1] - FINAL_FRACTION * (t[-1] - t[0])])
    if reference is None:
        if abs(final - initial) < MIN_STEP:
            raise ValueError(f"no step (initial {initial:.6g}, final {final:.6g})")
        band = tol * abs(final - initial)
    else:
        reference = finite_number(reference, "reference")
        if abs(reference) < MIN_STEP:
            raise ValueError("reference step must not be zero")
        band = tol * abs(reference)

    excess = np.abs(v - final) - band
    excess[:before + 1] = 0
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError("record ends outside the settling band")

    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_step)
