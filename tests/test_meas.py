import math
from pathlib import Path

import numpy as np
import pytest

from rudlo_meas import ac, noise, settle, spectrum
from rudlo_meas.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"
SEED = 20240611

CUTOFF = 264e6
RC_CUTOFF = 1 / (2 * math.pi * 1e3 * 1e-12)  # meas_rc.cir
RC_TAU = 1e-9
BOLTZMANN = 1.380649e-23


def sweep(start=1e6, stop=10e9, per_decade=20):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def butterworth_db(freq, order, cutoff=CUTOFF, gain_db=0.0):
    return gain_db - 10 * np.log10(1 + (freq / cutoff) ** (2 * order))


def ragged_time(stop, step):
    # Simulator-like time points with uneven steps
    steps = step * np.random.default_rng(SEED).uniform(0.5, 1.5, size=int(1.2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# WRDATA FILES

def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_ngspice_ac():
    data = read_wrdata(CASES / "meas_rc_ac.txt", ["frequency", "vdb(out)", "v(out)", "vp(out)"])
    freq = data["frequency"]
    assert freq.size == 81 and freq[0] == 1e6 and freq[-1] == pytest.approx(10e9)
    assert np.iscomplexobj(data["v(out)"]) and not np.iscomplexobj(data["vdb(out)"])
    expected = 1 / (1 + 1j * freq / RC_CUTOFF)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6, atol=1e-9)
    assert np.allclose(data["vdb(out)"], 20 * np.log10(np.abs(expected)), atol=1e-6)
    assert np.allclose(data["vp(out)"], np.angle(expected), atol=1e-6)
    assert ac.f3db(freq, data["vdb(out)"]) == pytest.approx(RC_CUTOFF, rel=1e-3)


def test_wrdata_ngspice_tran_and_noise():
    data = read_wrdata(CASES / "meas_rc_tran.txt", ["time", "v(out)", "v(in)"])
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(15e-9)
    assert data["v(in)"][-1] == pytest.approx(1.0)

    # 10 ps input edge delays the response by half of it
    expected = RC_TAU * math.log(100) + 5e-12
    assert settle.settling_time(data["time"], data["v(out)"], 2e-9) == pytest.approx(expected, rel=2e-3)

    data = read_wrdata(CASES / "meas_rc_noise.txt", ["frequency", "onoise_spectrum"])
    kt_c = BOLTZMANN * 300.15 / 1e-12
    band = 2 / math.pi * (math.atan(264e6 / RC_CUTOFF) - math.atan(1e6 / RC_CUTOFF))
    rms = noise.integrated_rms(data["frequency"], data["onoise_spectrum"], 1e6, 264e6)
    assert rms == pytest.approx(math.sqrt(kt_c * band), rel=2e-3)


def test_wrdata_names_and_case(tmp_path):
    path = write(tmp_path / "ac.txt",
                 " frequency       v(outp,outn)    v(outp,outn)    i(V1)\n"
                 " 1.00000000e+06  5.0e-01 -2.5e-01  1.0e-03\n"
                 " 2.00000000e+06  4.0e-01 -3.0e-01  2.0e-03\n")
    data = read_wrdata(path, ["V(OUTP,OUTN)", "i(v1)"])
    assert np.allclose(data["V(OUTP,OUTN)"], [0.5 - 0.25j, 0.4 - 0.3j])
    assert np.allclose(data["i(v1)"], [1e-3, 2e-3])
    assert list(read_wrdata(path, "frequency")["frequency"]) == [1e6, 2e6]


@pytest.mark.parametrize("text, names", [
    ("", ["time"]),
    ("\n  \n", ["time"]),
    (" time  v(out)\n", ["time"]),
    (" 0.0  1.0\n 1.0  2.0\n", ["time"]),
    (" time  v(out)\n 0.0  1.0\n 1.0  2.0\n", ["v(in)"]),
    (" time  v(out)\n 0.0  1.0\n 1.0  abc\n", ["v(out)"]),
    (" time  v(out)\n 0.0  1.0\n 1.0  2.0  3.0\n", ["v(out)"]),
    (" time  v(out)\n 0.0  1.0\n 1.0\n", ["v(out)"]),
])
def test_wrdata_garbled(tmp_path, text, names):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError):
        read_wrdata(path, names)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", ["time"])


# AC SWEEPS

# Interpolation holds 0.1% on a third-order corner from 50 points per decade, wherever the grid falls
@pytest.mark.parametrize("order", [1, 3])
@pytest.mark.parametrize("gain_db", [0.0, -0.4, 6.0])
@pytest.mark.parametrize("offset", [0.0, 0.3, 0.55, 0.8])
def test_f3db_butterworth(order, gain_db, offset):
    freq = sweep(per_decade=50) * 10 ** (offset / 50)
    mag_db = butterworth_db(freq, order, gain_db=gain_db)
    assert ac.dc_gain_db(freq, mag_db) == pytest.approx(gain_db, abs=1e-4)
    assert ac.f3db(freq, mag_db) == pytest.approx(CUTOFF, rel=1e-3)


def test_f3db_explicit_reference():
    freq = sweep(per_decade=50)
    mag_db = butterworth_db(freq, 3)
    expected = CUTOFF * (10 ** ((1 + 10 * math.log10(2)) / 10) - 1) ** (1 / 6)
    assert ac.f3db(freq, mag_db, ref_db=-1.0) == pytest.approx(expected, rel=1e-3)
    assert ac.f3db(freq, mag_db - 1.0, ref_db=-1.0) == pytest.approx(CUTOFF, rel=1e-3)


def test_f3db_first_crossing():
    freq = sweep(per_decade=50)
    mag_db = np.where(freq < 1e9, butterworth_db(freq, 1, cutoff=50e6), butterworth_db(freq, 1, cutoff=3e9))
    assert ac.f3db(freq, mag_db) == pytest.approx(50e6, rel=1e-3)


@pytest.mark.parametrize("case", ["never", "nan", "lengths", "decreasing", "repeated", "starts_high", "below_first"])
def test_f3db_garbled(case):
    freq = sweep()
    mag_db = butterworth_db(freq, 3)
    if case == "never":
        mag_db = butterworth_db(freq, 3, cutoff=100e9)
    elif case == "nan":
        mag_db[40] = np.nan
    elif case == "lengths":
        mag_db = mag_db[:-1]
    elif case == "decreasing":
        freq = freq[::-1]
    elif case == "repeated":
        freq[10] = freq[9]
    elif case == "starts_high":
        freq = sweep(start=20e6)
        mag_db = butterworth_db(freq, 3)
    elif case == "below_first":
        with pytest.raises(ValueError):
            ac.f3db(freq, mag_db, ref_db=mag_db[0] + 3.1)
        return
    with pytest.raises(ValueError):
        ac.f3db(freq, mag_db)


def test_gain_and_attenuation():
    freq = sweep(per_decade=100)
    mag_db = butterworth_db(freq, 3, gain_db=-0.4)
    assert ac.gain_at(freq, mag_db, CUTOFF) == pytest.approx(-0.4 - 10 * math.log10(2), abs=0.01)
    assert ac.gain_at(freq, mag_db, 528e6) == pytest.approx(-0.4 - 10 * math.log10(65), abs=0.01)
    assert ac.attenuation_db(freq, mag_db, 528e6) == pytest.approx(10 * math.log10(65), abs=0.01)
    assert ac.attenuation_db(freq, mag_db, 528e6, ref_db=0.0) == pytest.approx(0.4 + 10 * math.log10(65), abs=0.01)
    assert ac.gain_at(freq, mag_db, freq[0]) == mag_db[0]
    assert ac.gain_at(freq, mag_db, freq[-1]) == mag_db[-1]


def test_gain_at_log_interpolation():
    freq = np.array([1e6, 100e6])
    mag_db = np.array([0.0, -40.0])
    assert ac.gain_at(freq, mag_db, 10e6) == pytest.approx(-20.0)


@pytest.mark.parametrize("f", [0.5e6, 11e9, np.nan])
def test_gain_at_out_of_range(f):
    freq = sweep()
    with pytest.raises(ValueError):
        ac.gain_at(freq, butterworth_db(freq, 3), f)


def test_attenuation_needs_low_start():
    freq = sweep(start=20e6)
    with pytest.raises(ValueError):
        ac.attenuation_db(freq, butterworth_db(freq, 3), 528e6)


# TRIM CODES

def test_trim_steps_sign_and_base():
    steps = ac.trim_steps_pct([400e6, 388e6, 380.24e6])
    assert steps == pytest.approx([3.0, 2.0])
    assert ac.trim_steps_pct([100.0, 103.0]) == pytest.approx([-3.0])


@pytest.mark.parametrize("cutoffs, expected", [
    ([400.0, 380.0, 376.2, 372.438], 5.0),
    ([400.0, 396.0, 392.04, 372.438], 5.0),
    ([400.0, 396.0, 415.8, 411.642], 5.0),
])
def test_max_trim_step(cutoffs, expected):
    assert ac.max_trim_step_pct(cutoffs) == pytest.approx(expected)


@pytest.mark.parametrize("cutoffs", [[264e6], [], [300e6, 0.0], [300e6, -280e6], [300e6, np.nan]])
def test_trim_steps_garbled(cutoffs):
    with pytest.raises(ValueError):
        ac.max_trim_step_pct(cutoffs)


def test_best_code():
    cutoffs = [290e6, 280e6, 270e6, 262e6, 255e6]
    assert ac.best_code(cutoffs, 264e6) == 3
    assert ac.best_code(cutoffs, 267e6) == 2
    assert ac.best_code(cutoffs, 500e6) == 0
    assert ac.best_code(cutoffs, 100e6) == 4
    assert ac.best_code([300.0, 270.0, 258.0], 264.0) == 1


def test_best_code_garbled():
    with pytest.raises(ValueError):
        ac.best_code([], 264e6)
    with pytest.raises(ValueError):
        ac.best_code([270e6, np.nan], 264e6)


# TWO-TONE SPECTRUM

F1, F2 = 30e6, 40e6


def two_tone(t, tone1=0.05, tone2=0.05, lower=0.0, upper=0.0):
    return (0.9 + tone1 * np.cos(2 * np.pi * F1 * t + 0.3) + tone2 * np.sin(2 * np.pi * F2 * t - 1.1)
            + lower * np.cos(2 * np.pi * (2 * F1 - F2) * t + 2.0)
            + upper * np.cos(2 * np.pi * (2 * F2 - F1) * t - 0.7))


def dbc(level):
    return 0.05 * 10 ** (level / 20)


@pytest.mark.parametrize("lower, upper", [(-45.0, -52.0), (-52.0, -45.0)])
def test_im3_worst_product(lower, upper):
    t = ragged_time(1.23e-6, 50e-12)
    v = two_tone(t, lower=dbc(lower), upper=dbc(upper))
    assert spectrum.im3_dbc(t, v, F1, F2) == pytest.approx(-45.0, abs=0.1)


def test_im3_scaling():
    t = ragged_time(1.05e-6, 50e-12)
    base = spectrum.im3_dbc(t, two_tone(t, lower=dbc(-45.0), upper=dbc(-50.0)), F1, F2)
    louder = spectrum.im3_dbc(t, two_tone(t, lower=dbc(-45.0) * 2, upper=dbc(-50.0)), F1, F2)
    assert louder - base == pytest.approx(20 * math.log10(2), abs=0.02)

    # Reference is the weaker tone
    uneven = spectrum.im3_dbc(t, two_tone(t, tone1=0.025, lower=dbc(-45.0)), F1, F2)
    assert uneven == pytest.approx(-45.0 + 20 * math.log10(2), abs=0.1)
    uneven = spectrum.im3_dbc(t, two_tone(t, tone2=0.025, lower=dbc(-45.0)), F1, F2)
    assert uneven == pytest.approx(-45.0 + 20 * math.log10(2), abs=0.1)
    stronger = spectrum.im3_dbc(t, two_tone(t, tone1=0.1, lower=dbc(-45.0)), F1, F2)
    assert stronger == pytest.approx(-45.0, abs=0.1)


def test_im3_cubic_distortion():
    t = ragged_time(2e-6, 20e-12)
    x = two_tone(t) - 0.9
    k3 = 4.0
    v = x - k3 * x**3
    amplitude = 0.05
    expected = 20 * math.log10(0.75 * k3 * amplitude**2 / (1 - 2.25 * k3 * amplitude**2))
    assert spectrum.im3_dbc(t, v, F1, F2) == pytest.approx(expected, abs=0.05)

    x2 = 2 * x
    doubled = spectrum.im3_dbc(t, x2 - k3 * x2**3, F1, F2)
    assert doubled - expected == pytest.approx(20 * math.log10(4 * (1 - 2.25 * k3 * amplitude**2)
                                                              / (1 - 9 * k3 * amplitude**2)), abs=0.05)


def test_im3_drops_start_up():
    t = ragged_time(1.23e-6, 50e-12)
    v = two_tone(t, lower=dbc(-60.0), upper=dbc(-60.0))
    v = v + np.where(t < 25e-9, 0.02 * np.cos(2 * np.pi * 20e6 * t), 0.0)
    assert spectrum.im3_dbc(t, v, F1, F2) == pytest.approx(-60.0, abs=0.1)


def test_im3_explicit_period():
    t = ragged_time(1.05e-6, 50e-12)
    v = two_tone(t, lower=dbc(-45.0))
    assert spectrum.im3_dbc(t, v, F1, F2, periods_of=5e6) == pytest.approx(-45.0, abs=0.1)
    with pytest.raises(ValueError):
        spectrum.im3_dbc(t, v, F1, F2, periods_of=20e6)


@pytest.mark.parametrize("case", ["short", "incommensurate", "nan", "decreasing", "repeated", "lengths", "same"])
def test_im3_garbled(case):
    t = ragged_time(1.05e-6, 50e-12)
    v = two_tone(t, lower=dbc(-45.0))
    f2 = F2
    if case == "short":
        t, v = t[t < 95e-9], v[t < 95e-9]
    elif case == "incommensurate":
        f2 = F1 * math.sqrt(2)
    elif case == "nan":
        v[100] = np.nan
    elif case == "decreasing":
        t = t[::-1]
    elif case == "repeated":
        t[50] = t[49]
    elif case == "lengths":
        v = v[:-1]
    elif case == "same":
        f2 = F1
    with pytest.raises(ValueError):
        spectrum.im3_dbc(t, v, F1, f2)


def test_tone_amplitude():
    t = ragged_time(0.517e-6, 20e-12)
    v = two_tone(t, tone1=0.07, tone2=0.02)
    assert spectrum.tone_amplitude(t, v, F1) == pytest.approx(0.07, rel=1e-3)
    assert spectrum.tone_amplitude(t, v, F2) == pytest.approx(0.02, rel=1e-3)
    assert spectrum.tone_amplitude(t, v, 50e6, periods_of=10e6) == pytest.approx(0.0, abs=1e-5)
    with pytest.raises(ValueError):
        spectrum.tone_amplitude(t[t < 30e-9], v[t < 30e-9], F1)
    with pytest.raises(ValueError):
        spectrum.tone_amplitude(t, v, 35e6, periods_of=10e6)


# NOISE

def test_noise_white():
    freq = sweep(start=1e3, stop=1e9, per_decade=10)
    density = np.full(freq.size, 10e-9)
    assert noise.integrated_rms(freq, density, 1e6, 264e6) == pytest.approx(10e-9 * math.sqrt(263e6), rel=1e-9)
    assert noise.integrated_rms(freq, 2 * density, 1e6, 264e6) == pytest.approx(20e-9 * math.sqrt(263e6), rel=1e-9)


def test_noise_single_pole():
    freq = sweep(start=1e5, stop=10e9, per_decade=100)
    pole, floor = 100e6, 20e-9
    density = floor / np.sqrt(1 + (freq / pole) ** 2)
    expected = floor * math.sqrt(pole * (math.atan(264e6 / pole) - math.atan(1e6 / pole)))
    assert noise.integrated_rms(freq, density, 1e6, 264e6) == pytest.approx(expected, rel=2e-3)


def test_noise_edge_interpolation():
    freq = np.array([1e6, 100e6, 10e9])
    density = np.sqrt(np.array([4.0, 2.0, 0.0])) * 1e-9
    rms = noise.integrated_rms(freq, density, 10e6, 100e6)
    assert rms == pytest.approx(math.sqrt(90e6 * 2.5) * 1e-9, rel=1e-9)


@pytest.mark.parametrize("case", ["low", "high", "reversed", "nan", "negative", "lengths"])
def test_noise_garbled(case):
    freq = sweep(start=1e6, stop=1e9)
    density = np.full(freq.size, 10e-9)
    f_lo, f_hi = 1e6, 264e6
    if case == "low":
        f_lo = 0.5e6
    elif case == "high":
        f_hi = 2e9
    elif case == "reversed":
        f_lo, f_hi = f_hi, f_lo
    elif case == "nan":
        density[5] = np.nan
    elif case == "negative":
        density[5] = -1e-9
    elif case == "lengths":
        density = density[1:]
    with pytest.raises(ValueError):
        noise.integrated_rms(freq, density, f_lo, f_hi)


# SETTLING

def first_order(t, t_step, tau, start, end):
    rise = 1 - np.exp(-np.clip(t - t_step, 0, None) / tau)
    return start + (end - start) * rise


@pytest.mark.parametrize("start, end", [(0.2, 1.0), (1.2, 0.4), (-0.3, -0.35)])
@pytest.mark.parametrize("tol", [0.01, 0.001])
def test_settling_first_order(start, end, tol):
    t = ragged_time(100e-9, 2e-12)
    tau, t_step = 2e-9, 5e-9
    v = first_order(t, t_step, tau, start, end)
    assert settle.settling_time(t, v, t_step, tol) == pytest.approx(tau * math.log(1 / tol), rel=1e-3)


def test_settling_second_step():
    t = ragged_time(150e-9, 2e-12)
    tau = 2e-9
    v = first_order(t, 5e-9, tau, 0.0, 1.0) + first_order(t, 70e-9, tau, 0.0, -0.4)
    assert settle.settling_time(t, v, 70e-9) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_counts_last_exit():
    t = ragged_time(100e-9, 2e-12)
    v = first_order(t, 5e-9, 2e-9, 0.0, 1.0)
    v = v + np.where((t > 50e-9) & (t < 52e-9), 0.05, 0.0)
    assert settle.settling_time(t, v, 5e-9) == pytest.approx(47e-9, abs=5e-12)


def test_settling_already_inside():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t > 10e-9, 1.0, 0.0)
    assert settle.settling_time(t, v, 10e-9) == pytest.approx(0.0, abs=1e-10)


def test_settling_against_applied_step():
    # a small output step held to 1 % of a ten times larger applied step
    t = ragged_time(100e-9, 2e-12)
    tau, t_step = 2e-9, 5e-9
    v = first_order(t, t_step, tau, 0.70, 0.698)
    assert settle.settling_time(t, v, t_step, 0.01, reference=0.02) == pytest.approx(tau * math.log(10), rel=1e-3)
    assert settle.settling_time(t, v, t_step, 0.01, reference=-0.02) == pytest.approx(tau * math.log(10), rel=1e-3)
    assert settle.settling_time(t, v, t_step, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_against_applied_step_flat_output():
    t = np.linspace(0, 100e-9, 1001)
    assert settle.settling_time(t, np.full(t.size, 0.7), 10e-9, reference=0.02) == 0.0
    with pytest.raises(ValueError):
        settle.settling_time(t, np.full(t.size, 0.7), 10e-9, reference=0.0)
    with pytest.raises(ValueError):
        settle.settling_time(t, np.full(t.size, 0.7), 10e-9, reference=float("nan"))


@pytest.mark.parametrize("case", ["flat", "before", "after", "ringing", "nan", "decreasing"])
def test_settling_garbled(case):
    t = np.linspace(0, 100e-9, 10001)
    v = first_order(t, 5e-9, 2e-9, 0.0, 1.0)
    t_step = 5e-9
    if case == "flat":
        v = np.full(t.size, 0.7)
    elif case == "before":
        t_step = -1e-9
    elif case == "after":
        t_step = 101e-9
    elif case == "ringing":
        v = v + 0.2 * np.sin(2 * np.pi * (t - 100e-9 + 0.75e-9) / 3e-9)
    elif case == "nan":
        v[500] = np.nan
    elif case == "decreasing":
        t[600] = t[599]
    with pytest.raises(ValueError):
        settle.settling_time(t, v, t_step)
