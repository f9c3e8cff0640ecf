import numpy as np

from ._checks import finite_array, finite_number, spectrum

HALF_POWER_DB = 10 * np.log10(2)  # 3.0103 dB
DC_SWEEP_START_HZ = 10e6


def dc_gain_db(freq, mag_db):
    """Gain at the first sweep point, which must lie at or below 10 MHz."""
    freq, mag_db = spectrum(freq, mag_db, "mag_db")
    if freq[0] > DC_SWEEP_START_HZ:
        raise ValueError(f"sweep starts at {freq[0]:.4g} Hz, above {DC_SWEEP_START_HZ:.4g} Hz")
    return float(mag_db[0])


def f3db(freq, mag_db, ref_db=None):
    """First frequency where the gain falls 3.0103 dB below ref_db (default the DC gain).

    The crossing is interpolated linearly in dB against log frequency.
    """
    freq, mag_db = spectrum(freq, mag_db, "mag_db")
    ref_db = dc_gain_db(freq, mag_db) if ref_db is None else finite_number(ref_db, "ref_db")
    level = ref_db - HALF_POWER_DB

    below = np.flatnonzero(mag_db <= level)
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"gain never falls through {level:.4f} dB inside the sweep")
    upper = below[0]
    lower = upper - 1

    fraction = (mag_db[lower] - level) / (mag_db[lower] - mag_db[upper])
    log_f = np.log(freq[lower]) + fraction * (np.log(freq[upper]) - np.log(freq[lower]))
    return float(np.exp(log_f))


def gain_at(freq, mag_db, f):
    """Gain in dB at f, interpolated linearly against log frequency."""
    freq, mag_db = spectrum(freq, mag_db, "mag_db")
    f = finite_number(f, "f")
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.4g} Hz is outside the sweep ({freq[0]:.4g} to {freq[-1]:.4g} Hz)")
    return float(np.interp(np.log(f), np.log(freq), mag_db))


def attenuation_db(freq, mag_db, f, ref_db=None):
    """ref_db (default the DC gain) minus the gain at f, positive when attenuated."""
    ref_db = dc_gain_db(freq, mag_db) if ref_db is None else finite_number(ref_db, "ref_db")
    return ref_db - gain_at(freq, mag_db, f)


# TRIM CODES

def _cutoffs(cutoffs):
    cutoffs = finite_array(cutoffs, "cutoffs")
    if cutoffs.size < 2:
        raise ValueError("need the cutoffs of at least two codes")
    if np.any(cutoffs <= 0):
        raise ValueError("cutoffs must be positive")
    return cutoffs


def trim_steps_pct(cutoffs):
    """Step from each code to the next in percent of the lower code's cutoff.

    Positive while the cutoff falls as the code rises.
    """
    cutoffs = _cutoffs(cutoffs)
    return list(100 * (cutoffs[:-1] - cutoffs[1:]) / cutoffs[:-1])


def max_trim_step_pct(cutoffs):
    """Largest step between adjacent codes in percent, as a magnitude."""
    return float(np.max(np.abs(trim_steps_pct(cutoffs))))


def best_code(cutoffs, target):
    """Code whose cutoff lies nearest the target. An exact tie goes to the lower code."""
    cutoffs = finite_array(cutoffs, "cutoffs")
    if cutoffs.size == 0:
        raise ValueError("no cutoffs")
    target = finite_number(target, "target")
    return int(np.argmin(np.abs(cutoffs - target)))
