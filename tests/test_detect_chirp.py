import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import bench  # noqa: E402
import detect  # noqa: E402

F_BALANCE = 271e6


def phase_radians(time, f_balance, span):
    # evaluates the chirp's own B-source expression
    expression = detect.tone_phase(f_balance, span).replace("v(sweep_u)", "u")
    names = {"time": time, "u": detect.sweep_position(time), "pi": np.pi, "pow": np.power}
    return eval(expression, {"__builtins__": {}}, names)


def butterworth_db(freq, cutoff, gain_db=0.0):
    return gain_db - 10 * np.log10(1 + (freq / cutoff) ** 6)


def test_phase_law_gives_the_instant_frequency():
    time = np.linspace(0, detect.RELEASE + detect.SWEEP, 400001)
    measured = np.gradient(phase_radians(time, F_BALANCE, 0.05), time) / (2 * np.pi)
    expected = detect.instant_frequency(F_BALANCE, 0.05, detect.sweep_position(time))
    assert np.max(np.abs(measured - expected)) < 1e-5 * F_BALANCE


def test_frequency_runs_down_from_the_release():
    u = detect.sweep_position(np.array([0.0, detect.RELEASE, detect.RELEASE + detect.SWEEP / 2,
                                        detect.RELEASE + detect.SWEEP]))
    np.testing.assert_allclose(u, [1, 1, 0, -1], atol=1e-12)
    f = detect.instant_frequency(F_BALANCE, 0.05, u)
    np.testing.assert_allclose(f, [1.05 * F_BALANCE, 1.05 * F_BALANCE, F_BALANCE, 0.95 * F_BALANCE], rtol=1e-12)


def test_span_reaches_the_aim_on_both_sides():
    freq = 1e6 * 10 ** (np.arange(0, 3.3, 1 / 400))
    cutoff = F_BALANCE
    gain = butterworth_db(freq, cutoff, gain_db=detect.TARGET_DB + 3.0103)
    span = detect.sweep_span(freq, gain, cutoff)
    # a third-order Butterworth falls about 13 dB per unit of log frequency at its cutoff
    assert 0.04 < span < 0.06
    ends = np.interp(np.log(cutoff * np.array([1 + span, 1 - span])), np.log(freq), gain) - detect.TARGET_DB
    assert ends[0] <= -detect.AIM_DB + 1e-9
    assert ends[1] >= detect.AIM_DB - 0.02


def test_flatter_response_gets_a_wider_span():
    freq = 1e6 * 10 ** (np.arange(0, 3.3, 1 / 400))
    steep = detect.sweep_span(freq, butterworth_db(freq, F_BALANCE, detect.TARGET_DB + 3.0103), F_BALANCE)
    # DC gain 0.9 dB low: balance sits below the cutoff, where the response is flatter
    low_gain = butterworth_db(freq, 1.1 * F_BALANCE, detect.TARGET_DB + 3.0103 - 0.9)
    f_balance = np.exp(np.interp(-detect.TARGET_DB, -low_gain, np.log(freq)))
    flat = detect.sweep_span(freq, low_gain, f_balance)
    assert flat > 1.2 * steep


def test_span_fails_when_the_response_cannot_reach():
    freq = 1e6 * 10 ** (np.arange(0, 3.3, 1 / 400))
    # DC gain only 0.3 dB above the target: the low side never reaches AIM_DB
    gain = butterworth_db(freq, F_BALANCE, detect.TARGET_DB + 0.3)
    f_balance = np.exp(np.interp(-detect.TARGET_DB, -gain, np.log(freq)))
    with pytest.raises(bench.BenchError):
        detect.sweep_span(freq, gain, f_balance)


def test_rise_at_the_release_is_no_crossing():
    start = -0.66
    assert detect.first_crossing([(start + 0.01, 1)], start) is None
    assert detect.first_crossing([(start + 0.01, 1), (0.12, -1), (0.3, 1)], start) == 0.3
    assert detect.first_crossing([(0.2, 1), (0.4, 1)], start) == 0.2
    assert detect.first_crossing([(0.2, -1)], start) is None


def test_wide_chirp_stays_inside_the_passband():
    freq = 1e6 * 10 ** (np.arange(0, 3.3, 1 / 400))
    full = butterworth_db(freq, F_BALANCE, detect.TARGET_DB + 3.0103)
    assert detect.wide_aim_db(freq, full, F_BALANCE) == detect.WIDE_AIM_DB
    # DC gain 1 dB low: only about 2 dB of ratio is left below balance
    low = butterworth_db(freq, F_BALANCE, detect.TARGET_DB + 2.0103)
    f_balance = np.exp(np.interp(-detect.TARGET_DB, -low, np.log(freq)))
    aim = detect.wide_aim_db(freq, low, f_balance)
    assert aim == pytest.approx(0.9 * 2.0103, abs=0.01)
    detect.sweep_span(freq, low, f_balance, aim)
