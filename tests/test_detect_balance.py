import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent))
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
from rudlo_meas.balance import decisions, flip_bracket, injection_scale, level_curve, shift_db, window_mean  # noqa: E402
import detect  # noqa: E402

VDD = 1.8


# LEVEL CURVE

def envelope(db):
    # a detector level that rises faster than linear, as a rectifier's does
    return 0.03 + 0.117 * db + 0.004 * db ** 2


def test_shift_found_on_the_curve():
    curve = level_curve([-0.3, 0.0, 0.3], [envelope(-0.3), envelope(0.0), envelope(0.3)])
    assert shift_db(curve, envelope(0.05)) == pytest.approx(0.05, abs=1e-9)
    assert shift_db(curve, envelope(-0.27)) == pytest.approx(-0.27, abs=1e-9)
    # slightly past the steps, as a part with a large offset needs
    assert shift_db(curve, envelope(-0.45)) == pytest.approx(-0.45, abs=1e-9)


def test_shift_scales_with_the_slope():
    # a level 1 mV above the centre is 1/117 dB at 117 mV/dB, and twice that at half the slope
    steep = level_curve([-0.3, 0.0, 0.3], [-0.0351, 0.0, 0.0351])
    shallow = level_curve([-0.3, 0.0, 0.3], [-0.01755, 0.0, 0.01755])
    assert shift_db(steep, 0.001) == pytest.approx(1 / 117, rel=1e-9)
    assert shift_db(shallow, 0.001) == pytest.approx(2 / 117, rel=1e-9)
    assert shift_db(steep, -0.001) == pytest.approx(-1 / 117, rel=1e-9)


def test_points_in_any_order():
    points = np.array([0.3, -0.3, 0.0])
    curve = level_curve(points, envelope(points))
    assert shift_db(curve, envelope(0.1)) == pytest.approx(0.1, abs=1e-9)


def test_garbled_levels_fail():
    with pytest.raises(ValueError):
        level_curve([-0.3, 0.0, 0.3], [0.03, 0.0, 0.06])          # not rising
    with pytest.raises(ValueError):
        level_curve([-0.3, 0.0, 0.3], [0.06, 0.03, 0.0])          # falling
    with pytest.raises(ValueError):
        level_curve([-0.3, 0.3], [0.0, 0.06])                     # two points
    with pytest.raises(ValueError):
        level_curve([-0.3, 0.0, 0.3], [0.0, float("nan"), 0.06])
    with pytest.raises(ValueError):
        level_curve([0.0, 0.0, 0.3], [0.0, 0.01, 0.06])
    with pytest.raises(ValueError):
        # a level curve that turns over never reaches this far
        shift_db([-1.0, 0.1, 0.0], 1.0)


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


# RESET DECISIONS

def reset_decisions(levels, trip, cycle=250e-9, lag=30e-9):
    """Waveforms of an ideal comparator reset in the first half of each cycle."""
    time = np.arange(0, len(levels) * cycle + 1e-9, 0.1e-9)
    difference = np.zeros_like(time)
    cmp = np.zeros_like(time)
    for index, level in enumerate(levels):
        start = index * cycle
        inside = (time >= start) & (time < start + cycle)
        difference[inside] = level
        # kickback after the release, which the level must not include
        difference[inside & (time >= start + cycle / 2 + 1e-9)] += 0.01
        decided = inside & (time >= start + cycle / 2 + lag)
        cmp[decided] = VDD * (level > trip)
    releases = [index * cycle + cycle / 2 for index in range(len(levels))]
    ends = [index * cycle + cycle for index in range(len(levels))]
    return time, difference, cmp, releases, ends


def test_decisions_read_level_and_bit():
    levels = [0.0, -0.006, -0.003, -0.0045]
    time, difference, cmp, releases, ends = reset_decisions(levels, trip=-0.004)
    made = decisions(time, difference, cmp, VDD, releases, ends, 20e-9)
    assert [bit for _, bit in made] == [1, 0, 1, 0]
    assert [level for level, _ in made] == pytest.approx(levels, abs=1e-9)
    assert flip_bracket(made) == pytest.approx((-0.0045, -0.003))


def test_decisions_need_a_reset():
    time, difference, cmp, releases, ends = reset_decisions([0.01, -0.01], trip=0.0)
    cmp[:] = VDD
    with pytest.raises(ValueError):
        decisions(time, difference, cmp, VDD, releases, ends, 20e-9)
    with pytest.raises(ValueError):
        decisions(time, difference, cmp[:-1], VDD, releases, ends, 20e-9)
    with pytest.raises(ValueError):
        decisions(time, difference, cmp, VDD, releases, ends[:1], 20e-9)


def test_bracket_in_either_order():
    assert flip_bracket([(0.002, 1), (-0.001, 0), (0.001, 1), (-0.002, 0)]) == (-0.001, 0.001)
    assert flip_bracket([(-0.002, 0), (0.001, 1), (-0.001, 0), (0.002, 1)]) == (-0.001, 0.001)
    # decisions both ways inside a band give that band
    assert flip_bracket([(0.001, 0), (-0.001, 1)]) == (-0.001, 0.001)


def test_bracket_needs_both_decisions():
    with pytest.raises(ValueError):
        flip_bracket([(0.001, 1), (0.002, 1)])
    with pytest.raises(ValueError):
        flip_bracket([(0.001, 0), (0.002, 0)])
    with pytest.raises(ValueError):
        flip_bracket([])
    with pytest.raises(ValueError):
        flip_bracket([(0.001, 0), (0.002, 2)])


# BENCH SETTINGS

def test_tones_balance_at_the_same_level():
    # both detectors see 49.6 mV at balance in both phases
    for frequency, amplitude, gain_phase, tap_db in detect.TONES.values():
        assert amplitude * 10 ** (tap_db / 20) == pytest.approx(0.0496, rel=2e-3)
    assert detect.TONES["passband"][2] == 1 and detect.TONES["cutoff"][2] == 0


def test_schedule_keeps_the_decision_timing():
    times = detect.schedule()
    for start, release, end in zip(times["starts"], times["releases"], times["ends"]):
        assert release - start == pytest.approx(125e-9)
        assert end - release == pytest.approx(125e-9)
    assert times["starts"][0] == pytest.approx(times["nominal_end"])
    assert times["high_end"] - times["ends"][-1] == pytest.approx(detect.STEP_HOLD)
    assert times["stop"] > times["low_end"]
    # no event on the 20 or 40 ps step grid
    events = [times["nominal_end"], times["high_end"], times["low_end"]] + times["releases"] + times["ends"]
    for time in events:
        assert abs(time / 20e-12 - round(time / 20e-12)) > 0.1


def evaluate(expression, values):
    text = expression.replace("min(", "min_(").replace("max(", "max_(")
    for name, value in values.items():
        text = text.replace(f"v({name})", repr(value))
    return eval(text, {"min_": min, "max_": max, "exp": np.exp})


@pytest.mark.parametrize("hold, up_db, down_db", [
    (0.0, 0.3, -0.3),
    (0.0351, 0.3, -0.6),      # A 0.3 dB above the input: balance lies below
    (-0.0117, 0.4, -0.3),
    (1.0, 0.3, -2.3),         # clamped
])
def test_slope_steps_straddle_the_predicted_balance(hold, up_db, down_db):
    lines = detect.tone_sources(0.07, 264e6, detect.schedule(), 0.117)
    kamp = next(line for line in lines if line.startswith("Bkamp")).split("v=", 1)[1]
    values = {"base": 1.0, "hold": hold}
    assert evaluate(kamp, dict(values, up=0.0, down=0.0)) == pytest.approx(1.0)
    assert 20 * np.log10(evaluate(kamp, dict(values, up=1.0, down=0.0))) == pytest.approx(up_db)
    assert 20 * np.log10(evaluate(kamp, dict(values, up=0.0, down=1.0))) == pytest.approx(down_db)
    tone = next(line for line in lines if line.startswith("Btonep"))
    assert "0.035*v(kamp)*sin(2*pi*264000000.0*time)" in tone


def test_reset_wave_releases_once_a_cycle():
    times = detect.schedule()
    wave = detect.reset_wave(times, VDD)
    values = [float(field) for field in wave[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0, VDD)
    lows = [time for (time, value), (_, before) in zip(points[1:], points) if value == 0 and before == VDD]
    assert lows == pytest.approx([release + 100e-12 for release in times["releases"]])


def test_approximation_levels():
    # the level expression of the deck, with held decisions of +1 (go higher) or -1
    lines = detect.approximation(detect.schedule(), 0.12, 0.1, VDD)
    expression = next(line for line in lines if line.startswith("Blevel level"))
    formula = expression.split("v=", 1)[1]
    held = {"v(bit1)": 0.0, "v(bit2)": 0.0, "v(bit3)": 0.0}

    def level():
        text = formula
        for name, value in held.items():
            text = text.replace(name, repr(value))
        return eval(text)

    assert level() == 0.0
    held["v(bit1)"] = -1.0      # cmp 1 at the predicted balance: go lower
    # in volts at 0.1 V/dB
    assert level() == pytest.approx(-0.006)
    held["v(bit2)"] = 1.0
    assert level() == pytest.approx(-0.003)
    held["v(bit3)"] = 1.0
    assert level() == pytest.approx(-0.0015)
    inject = next(line for line in lines if line.startswith("Binject"))
    assert inject.startswith(f"Binject 0 {detect.INJECT_NODE} ")


# ATTEMPTS

def fake_runs(monkeypatch, flips, scale=0.8):
    """detect.run replaced by a detector A that takes scale of each commanded step (at the
    assumed INJECT_OHM) and a comparator that flips at flips[k] volts in the k-th run."""
    calls = []

    def run(setting, codes, tone, reach_db, slope, attempt, centre_db=0.0, ohm=detect.INJECT_OHM):
        calls.append((reach_db, centre_db, ohm))
        flip = flips[len(calls) - 1]
        made, decided = [], []
        for _ in range(detect.DECISIONS):
            commanded = slope * detect.targets_db(decided + [0], reach_db, centre_db)[-1]
            level = scale * detect.INJECT_OHM / ohm * commanded
            decided.append(int(level > flip))
            made.append((level, decided[-1]))
        return {"points_db": [-0.3, 0.0, 0.3], "levels": [0.0, 0.0351, 0.0702], "difference": 0.0,
                "decisions": made, "slope": 0.117, "ripple": 0.001, "tone_in": 0.0496}

    monkeypatch.setattr(detect, "run", run)
    return calls


def test_attempts_widen_until_bracketed(monkeypatch):
    # the flip lies 0.3 dB below the first range, then inside the second
    calls = fake_runs(monkeypatch, [-0.035, -0.035, -0.035])
    gains = {"passband": (0.1, 0.1, 0.0)}
    result, slope, ohm = detect.error_at({}, {}, gains, "passband", 0.117)
    # every decision 1, so the second range lies below the first's lowest level
    lowest = 0.0 - 0.06 - 0.03 - 0.015
    assert [call[:2] for call in calls[:2]] == [(detect.REACH_DB[0], 0.0),
                                            (detect.REACH_DB[1], pytest.approx(lowest - 7 / 8 * detect.REACH_DB[1]))]
    # the second run's current is scaled by what the first run's levels showed
    assert calls[1][2] == pytest.approx(0.8 * detect.INJECT_OHM)
    # the second range's bracket is too coarse, so the first range runs again, centred on it,
    # at the scale of the runs before
    assert calls[2][0] == detect.REACH_DB[0]
    assert calls[2][1] == pytest.approx(-0.035 / 0.117, abs=detect.REACH_DB[1] / 8)
    assert calls[2][2] == pytest.approx(0.8 * detect.INJECT_OHM)
    assert ohm == pytest.approx(0.8 * detect.INJECT_OHM) and result["scale"] == pytest.approx(0.8)
    assert result["attempts"] == 3 and result["reach_db"] == detect.REACH_DB[0]
    assert result["resolution_db"] <= detect.RESOLUTION_DB
    # the flip at -35 mV of a 117 mV/dB level, within the bracket, on a ladder gain of 0.1 dB
    assert result["e"] == pytest.approx(0.1 - 0.035 / 0.117, abs=result["resolution_db"])


def test_a_narrowing_run_keeps_the_scale(monkeypatch):
    # the fake A takes 0.8 of each step in the first two runs and 0.1 in the third, narrowing one
    calls = fake_runs(monkeypatch, [-0.035, -0.035, -0.035])
    steps = iter([1.0, 1.0, 0.125])
    run = detect.run

    def varying(*args, **kwargs):
        result = run(*args, **kwargs)
        share = next(steps)
        result["decisions"] = [(share * level, decision) for level, decision in result["decisions"]]
        return result

    monkeypatch.setattr(detect, "run", varying)
    result, _, ohm = detect.error_at({}, {}, {"passband": (0.1, 0.1, 0.0)}, "passband", 0.117)
    assert len(calls) == 3 and result["attempts"] == 3
    assert ohm == pytest.approx(0.8 * detect.INJECT_OHM)


def test_e_reads_the_warped_ladder_gain(monkeypatch):
    fake_runs(monkeypatch, [0.0])
    # the ladder at the tone, the ladder at the warped tone, the tap
    plain, _, _ = detect.error_at({}, {}, {"cutoff": (-2.7, -2.7, -3.0)}, "cutoff", 0.117)
    fake_runs(monkeypatch, [0.0])
    warped, _, _ = detect.error_at({}, {}, {"cutoff": (-2.7, -2.8, -3.0)}, "cutoff", 0.117)
    assert warped["e"] - plain["e"] == pytest.approx(-0.1)
    assert warped["warp_db"] == pytest.approx(-0.1) and plain["warp_db"] == 0


def test_attempts_end_in_failure(monkeypatch):
    calls = fake_runs(monkeypatch, [-10.0] * 5)
    with pytest.raises(detect.bench.BenchError):
        detect.error_at({}, {}, {"passband": (0.1, 0.1, 0.0)}, "passband", 0.117)
    assert [call[0] for call in calls] == detect.REACH_DB


def test_a_current_that_misses_a_fails(monkeypatch):
    fake_runs(monkeypatch, [0.0], scale=0.01)
    with pytest.raises(detect.bench.BenchError, match="commanded"):
        detect.error_at({}, {}, {"passband": (0.1, 0.1, 0.0)}, "passband", 0.117)


def test_injection_scale_is_the_slope():
    commanded = [0.0, -0.006, -0.003, -0.0015]
    assert injection_scale(commanded, [0.8 * level + 0.002 for level in commanded]) == pytest.approx(0.8)
    assert injection_scale(commanded, [-2 * level for level in commanded]) == pytest.approx(-2)
    with pytest.raises(ValueError):
        injection_scale([0.001, 0.001], [0.0, 0.001])
    with pytest.raises(ValueError):
        injection_scale([0.0, 0.001], [0.0])
    with pytest.raises(ValueError):
        injection_scale([0.0, float("nan")], [0.0, 0.001])


def test_warping_maps_both_ways():
    # trapezoidal integration at 60 ps answers 264 MHz as the circuit answers at 264.218 MHz
    assert detect.bench.warped(264e6, 60e-12) == pytest.approx(264.2181e6, rel=1e-6)
    assert detect.bench.warped(264e6, 1e-15) == pytest.approx(264e6, rel=1e-9)
    # the shift grows with the square of the step
    small, large = (detect.bench.warped(264e6, step) - 264e6 for step in (60e-12, 120e-12))
    assert large / small == pytest.approx(4, rel=0.01)
    assert detect.bench.prewarped(detect.bench.warped(264e6, 160e-12), 160e-12) == pytest.approx(264e6, rel=1e-12)
    assert detect.bench.prewarped(264e6, 160e-12) < 264e6


def test_targets_follow_the_decisions():
    assert detect.targets_db([1, 0, 0, 1], 0.12) == pytest.approx([0.0, -0.06, -0.03, -0.015])
    assert detect.targets_db([0, 0, 0, 0], 0.5, centre_db=0.2) == pytest.approx([0.2, 0.45, 0.575, 0.6375])
