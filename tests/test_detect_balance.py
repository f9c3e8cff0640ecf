import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent))
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
from rudlo_meas.balance import level_at, window_mean  # noqa: E402
from rudlo_meas.trip import hysteresis_band, trip_points_db  # noqa: E402
import detect  # noqa: E402


# LEVEL CURVE

def envelope(db):
    # a detector level that rises faster than linear, as a rectifier's does
    return 0.03 + 0.12 * db + 0.004 * db ** 2


def test_level_found_between_points():
    points = [0.0, -0.5, 0.5]
    levels = [envelope(point) for point in points]
    assert level_at(points, levels, envelope(0.31)) == pytest.approx(0.31, abs=1e-9)
    assert level_at(points, levels, envelope(-0.42)) == pytest.approx(-0.42, abs=1e-9)


def test_falling_levels_and_any_order():
    points = np.array([0.5, -0.5, 0.0, 1.0, -1.0])
    levels = -envelope(points)
    assert level_at(points, levels, -envelope(0.77)) == pytest.approx(0.77, abs=1e-9)
    assert level_at(points[::-1], levels[::-1], -envelope(-0.9)) == pytest.approx(-0.9, abs=1e-9)


def test_wide_points_follow_a_curved_level():
    points = np.array([0, -0.5, 0.5, -1, 1, -2, 2, -4, 4.0])
    levels = np.tanh(points / 3)
    # a quadratic over points 2 dB apart misses this curve by up to 0.04 dB
    for answer in (-3.3, -1.7, 0.2, 2.9):
        assert level_at(points, levels, np.tanh(answer / 3)) == pytest.approx(answer, abs=0.05)
    assert level_at(points, levels, np.tanh(0.2 / 3)) == pytest.approx(0.2, abs=0.005)


def test_target_outside_the_points_fails():
    points = [0.0, -0.5, 0.5]
    levels = [envelope(point) for point in points]
    with pytest.raises(ValueError):
        level_at(points, levels, envelope(0.6))
    with pytest.raises(ValueError):
        level_at(points, levels, envelope(-0.51))


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        level_at([0, -0.5, 0.5], [0.0, 0.1, 0.05], 0.02)        # not monotonic
    with pytest.raises(ValueError):
        level_at([0, -0.5], [0.0, -0.06], -0.01)                # two points
    with pytest.raises(ValueError):
        level_at([0, -0.5, 0.5], [0.0, float("nan"), 0.06], 0.01)
    with pytest.raises(ValueError):
        level_at([0, 0, 0.5], [0.0, 0.0, 0.06], 0.01)


# WINDOW MEAN

def test_window_mean_of_a_ripple_is_its_level():
    time = np.linspace(0, 100e-9, 5001)
    value = 0.4 + 0.002 * np.sin(2 * np.pi * 528e6 * time)
    # 25 ns holds 13.2 ripple periods, so the part period leaves 2 mV / (2 pi 13.2) at most
    assert window_mean(time, value, 75e-9, 100e-9) == pytest.approx(0.4, abs=3e-5)


def test_window_mean_weights_time_not_samples():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 4.0])
    value = np.array([0.0, 0.0, 3.0, 3.0, 0.0, 0.0])
    exact = (0.1 * 1.5 + 0.1 * 3.0 + 0.1 * 1.5) / 4.0
    assert window_mean(time, value, 0.0, 4.0) == pytest.approx(exact)


def test_window_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        window_mean(time, np.zeros(101), 0.9e-6, 1.1e-6)
    with pytest.raises(ValueError):
        window_mean(time, np.zeros(101), 0.5e-6, 0.4e-6)
    with pytest.raises(ValueError):
        window_mean(time[::-1], np.zeros(101), 0.1e-6, 0.2e-6)


# COMPARATOR TRIP

def triangle_sweep(trip, half_width, span=0.015):
    """cmp of an ideal hysteretic comparator on a difference swept up and back down."""
    time = np.linspace(0, 1, 20001)
    difference = np.where(time < 0.5, -span + 4 * span * time, 3 * span - 4 * span * time)
    cmp, state = np.zeros_like(time), 0
    for index, value in enumerate(difference):
        if state == 0 and value > trip + half_width:
            state = 1
        elif state == 1 and value < trip - half_width:
            state = 0
        cmp[index] = 1.8 * state
    return time, difference, cmp


@pytest.mark.parametrize("trip, half_width", [(0.002, 0.004), (-0.006, 0.001)])
def test_band_gives_trip_and_half_width(trip, half_width):
    time, difference, cmp = triangle_sweep(trip, half_width)
    points = trip_points_db(time, difference, cmp, 1.8)
    assert [direction for _, direction in points] == [1, -1]
    centre, half = hysteresis_band(points)
    assert centre == pytest.approx(trip, abs=2e-6)
    assert half == pytest.approx(half_width, abs=2e-6)


def test_band_needs_both_crossings():
    with pytest.raises(ValueError):
        hysteresis_band([])
    with pytest.raises(ValueError):
        hysteresis_band([(0.003, 1)])
    with pytest.raises(ValueError):
        hysteresis_band([(0.003, -1), (0.001, 1)])
    # a fall before the first rise is a comparator that started high; it is skipped
    assert hysteresis_band([(0.0, -1), (0.004, 1), (-0.002, -1)]) == pytest.approx((0.001, 0.003))


# BENCH SETTINGS

def test_tones_balance_at_the_same_level():
    # both detectors see 49.6 mV at balance in both phases
    for frequency, amplitude, gain_phase, tap_db in detect.TONES.values():
        assert amplitude * 10 ** (tap_db / 20) == pytest.approx(0.0496, rel=2e-3)
    assert detect.TONES["passband"][2] == 1 and detect.TONES["cutoff"][2] == 0


def test_tone_sources_follow_the_scale():
    lines = detect.tone_sources(0.07, 264e6, [(0, 0), (20e-9, 1), (0.3e-6, 1), (0.32e-6, 1.0593)])
    assert lines[0].startswith("Vkamp kamp 0 pwl(0 0 2e-08 1 3e-07 1 3.2e-07 1.0593)")
    assert "0.035*v(kamp)*sin(2*pi*264000000.0*time)" in lines[1]
    assert "-0.035*v(kamp)" in lines[2]


def test_schedule_keeps_the_sweep_inside_the_release():
    release, resume, ends, scale = detect.schedule(0.6)
    assert release == detect.SETTLE
    assert resume == pytest.approx(release + detect.REST_BEFORE + 2 * detect.SWEEP + detect.REST_AFTER)
    assert ends == pytest.approx([resume + detect.SEGMENT, resume + 2 * detect.SEGMENT])
    times = [time for time, _ in scale]
    assert times == sorted(times)
    # the tester's amplitude holds until the comparator is back in reset, then 0.6 dB down and up
    assert scale[2] == (resume, 1)
    assert scale[4][1] == pytest.approx(10 ** (-0.6 / 20))
    assert scale[5][1] == pytest.approx(10 ** (0.6 / 20))
    # no event on the 40 ps step grid
    for time in [release, resume] + ends:
        assert abs(time / 40e-12 - round(time / 40e-12)) > 0.1
