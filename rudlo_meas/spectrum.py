from fractions import Fraction
import math

import numpy as np

from ._checks import finite_number, paired

MAX_HARMONIC = 1000
HARMONIC_SLACK = 1e-6
MIN_SAMPLES_PER_PERIOD = 64


def _harmonic(f, base):
    ratio = f / base
    harmonic = round(ratio)
    if harmonic < 1 or abs(ratio - harmonic) > HARMONIC_SLACK * max(ratio, 1):
        raise ValueError(f"{f:.6g} Hz is not a harmonic of {base:.6g} Hz")
    return harmonic


def _common_base(f1, f2):
    ratio = Fraction(f1 / f2).limit_denominator(MAX_HARMONIC)
    if abs(float(ratio) - f1 / f2) > HARMONIC_SLACK * (f1 / f2):
        raise ValueError(f"{f1:.6g} Hz and {f2:.6g} Hz have no common period")
    return f1 / ratio.numerator


def _coherent(t, v, base):
    """Resample the last whole periods of base onto a uniform grid.

    Returns the samples and the number of periods they span.
    """
    t, v = paired(t, v, "t", "v")
    period = 1 / base
    periods = math.floor((t[-1] - t[0]) / period + HARMONIC_SLACK)
    if periods < 1:
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than one period ({period:.4g} s)")
    start = max(t[-1] - periods * period, t[0])

    # Grid no coarser than the simulator's typical step, so interpolation adds no aliasing.
    window = t[np.searchsorted(t, start):]
    step = np.median(np.diff(window)) if window.size > 1 else period
    per_period = max(MIN_SAMPLES_PER_PERIOD, math.ceil(period / step))
    count = periods * per_period
    grid = start + np.arange(count) * (periods * period / count)
    return np.interp(grid, t, v), periods


def _amplitude(bins, samples, periods, harmonic):
    index = harmonic * periods
    if index >= samples.size // 2:
        raise ValueError("tone lies above the resampled Nyquist frequency")
    return 2 * abs(bins[index]) / samples.size


def tone_amplitude(t, v, f, periods_of=None):
    """Peak amplitude of the tone at f from a coherent DFT without window.

    The DFT spans the last whole periods of periods_of (default f) in the record.
    """
    f = finite_number(f, "f")
    base = f if periods_of is None else finite_number(periods_of, "periods_of")
    if f <= 0 or base <= 0:
        raise ValueError("frequencies must be positive")
    harmonic = _harmonic(f, base)
    samples, periods = _coherent(t, v, base)
    return _amplitude(np.fft.rfft(samples), samples, periods, harmonic)


def im3_dbc(t, v, f1, f2, periods_of=None):
    """Larger of the two IM3 products (2f1-f2, 2f2-f1) relative to the weaker tone, in dBc.

    The DFT is coherent and has no window. It spans the last whole periods of periods_of
    (default the tones' common frequency, 10 MHz for 30 and 40 MHz) in the record, so the
    start-up transient is dropped.
    """
    f1 = finite_number(f1, "f1")
    f2 = finite_number(f2, "f2")
    if f1 <= 0 or f2 <= 0 or f1 == f2:
        raise ValueError("tones must be positive and distinct")
    base = _common_base(f1, f2) if periods_of is None else finite_number(periods_of, "periods_of")
    if base <= 0:
        raise ValueError("periods_of must be positive")
    products = (abs(2 * f1 - f2), abs(2 * f2 - f1))
    if min(products) == 0:
        raise ValueError("an IM3 product falls at DC")
    harmonics = [_harmonic(f, base) for f in (f1, f2) + products]

    samples, periods = _coherent(t, v, base)
    bins = np.fft.rfft(samples)
    tone1, tone2, lower, upper = (_amplitude(bins, samples, periods, h) for h in harmonics)
    if min(tone1, tone2) == 0:
        raise ValueError("a tone is missing from the record")
    return float(20 * np.log10(max(lower, upper) / min(tone1, tone2)))
