import numpy as np
import pytest

from rudlo_meas import ac
from rudlo_meas.crossing import nearest_code

SEED = 20240611


def bisect(values, target):
    """The codes that the trim deck tries: bisection to the lowest code at or below the target, then its neighbours."""
    tried = {}
    low, high = 0, len(values)
    while low < high:
        middle = (low + high) // 2
        tried[middle] = values[middle]
        if values[middle] <= target:
            high = middle
        else:
            low = middle + 1
    for code in (low - 1, low):
        if 0 <= code < len(values):
            tried[code] = values[code]
    return tried


def cutoffs_falling(rng, start=300e6, steps=31):
    return start * np.cumprod(np.concatenate(([1.0], 1 - rng.uniform(0.002, 0.012, steps))))


def test_known_answers():
    cutoffs = {17: 266e6, 18: 264.4e6, 19: 262.5e6}
    assert nearest_code(cutoffs, 264e6) == 18
    assert nearest_code({17: 265.5e6, 18: 263.8e6}, 264e6) == 18
    assert nearest_code({17: 264.5e6, 18: 262.0e6}, 264e6) == 17
    # gain in dB against 0 dB: a swapped sign would move the answer
    assert nearest_code({16: 0.21, 17: 0.05, 18: -0.12}, 0.0) == 17
    assert nearest_code({16: 0.05, 17: -0.11}, 0.0) == 16
    assert nearest_code({16: 0.11, 17: -0.05}, 0.0) == 17


def test_scale_matters():
    # the same codes at half or twice the target land elsewhere
    values = {code: 300e6 - 2e6 * code for code in range(32)}
    assert nearest_code(values, 264e6) == 18
    assert nearest_code(values, 132e6) == 31
    assert nearest_code(values, 528e6) == 0


def test_tie_goes_to_lower_code():
    assert nearest_code({17: 265e6, 18: 263e6}, 264e6) == 17
    assert nearest_code({4: 0.25, 5: -0.25}, 0.0) == 4


def test_ends():
    assert nearest_code({0: 250e6, 15: 200e6}, 264e6) == 0
    assert nearest_code({15: 400e6, 30: 300e6, 31: 290e6}, 264e6) == 31
    assert nearest_code({0: 0.5, 1: 0.2, 2: 0.1}, 0.0, count=3) == 2


def test_matches_full_sweep():
    rng = np.random.default_rng(SEED)
    for _ in range(500):
        cutoffs = cutoffs_falling(rng, start=rng.uniform(250e6, 340e6))
        tried = bisect(list(cutoffs), 264e6)
        assert len(tried) <= 8
        assert nearest_code(tried, 264e6) == ac.best_code(cutoffs, 264e6)
    for _ in range(500):
        gains = np.sort(rng.uniform(-1.5, 1.5, 32))[::-1]
        tried = bisect(list(gains), 0.0)
        assert nearest_code(tried, 0.0) == int(np.argmin(np.abs(gains)))


def test_neighbour_missing():
    with pytest.raises(ValueError, match="not tried"):
        nearest_code({15: 270e6, 18: 262e6}, 264e6)
    with pytest.raises(ValueError, match="not tried"):
        nearest_code({15: 300e6}, 264e6)


def test_garbled():
    with pytest.raises(ValueError):
        nearest_code({}, 264e6)
    with pytest.raises(ValueError):
        nearest_code({17: 266e6, 18: np.nan}, 264e6)
    with pytest.raises(ValueError):
        nearest_code({17: 266e6, 18: 262e6}, np.inf)
    with pytest.raises(ValueError):
        nearest_code({17: 266e6, 32: 262e6}, 264e6)
    with pytest.raises(ValueError):
        nearest_code({17.5: 266e6, 18: 262e6}, 264e6)
    with pytest.raises(ValueError):
        nearest_code({17: "266e6x", 18: 262e6}, 264e6)


def test_rising_values_refused():
    with pytest.raises(ValueError, match="rises"):
        nearest_code({17: 262e6, 18: 266e6}, 264e6)
    with pytest.raises(ValueError, match="rises"):
        nearest_code({16: -0.1, 17: 0.1}, 0.0)
