import numpy as np

from ._checks import finite_number, spectrum

# Slack for band edges printed by ngspice with nine significant digits
EDGE_SLACK = 1e-7


def integrated_rms(freq, density, f_lo, f_hi):
    """RMS of a noise density (V/sqrt(Hz), as onoise_spectrum) integrated from f_lo to f_hi.

    The power density is integrated with the trapezoid rule on the sweep points. Values at
    f_lo and f_hi are interpolated linearly in power against log frequency.
    """
    freq, density = spectrum(freq, density, "density")
    if np.any(density < 0):
        raise ValueError("density is negative")
    f_lo = finite_number(f_lo, "f_lo")
    f_hi = finite_number(f_hi, "f_hi")
    if not f_lo < f_hi:
        raise ValueError("f_lo must be below f_hi")
    if f_lo < freq[0] * (1 - EDGE_SLACK) or f_hi > freq[-1] * (1 + EDGE_SLACK):
        raise ValueError(f"{f_lo:.4g} to {f_hi:.4g} Hz is not covered by the sweep "
                         f"({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    f_lo = max(f_lo, freq[0])
    f_hi = min(f_hi, freq[-1])

    power = density**2
    inside = (freq > f_lo) & (freq < f_hi)
    ends = np.interp(np.log([f_lo, f_hi]), np.log(freq), power)
    band = np.concatenate(([f_lo], freq[inside], [f_hi]))
    band_power = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return float(np.sqrt(np.sum(np.diff(band) * (band_power[:-1] + band_power[1:]) / 2)))
