"""Detect bench: a slow downward chirp through balance in test mode; the comparator's trip
against the ladder's small-signal gain gives the detection error."""

import math
import os

import numpy as np

import bench
from rudlo_meas import ac
from rudlo_meas.trip import trip_points_db
from rudlo_meas.wrdata import read_wrdata

TARGET_DB = 20 * math.log10(0.70795)  # the divider's design ratio, -3.01 dB
RELEASE = 0.35e-6                      # comparator held in reset while the path settles
SWEEP = 2.4e-6
# Share of the linear term in the frequency law. The cubic rest sweeps the ends three times
# faster than the middle, so the rate near balance stays near 0.3 dB/us in a short run.
LINEAR = 0.5
# The chirp must reach this far past balance on both sides. A comparator stuck at 0 or 1 then
# trips outside the specification's 0.5 dB or never, instead of inside a narrow span.
REACH_DB = 0.55
AIM_DB = 0.65                          # span chosen from the AC response, checked against REACH_DB
# A trip beyond the first span, as mismatch can give, is measured by a second chirp this wide,
# so the figure reads the error instead of failing the run.
WIDE_AIM_DB = 2.5
EDGE_DB = 0.05                         # a trip this close to the start of a chirp is not a crossing


def test_mode_response(setting, code):
    """Small-signal gain from the ladder input (after the mux) to the output, in test mode."""
    tone = ["Vtonep tp cm dc 0 ac 0.5", "Vtonen tn cm dc 0 ac -0.5"]
    body = bench.source_lines(setting["vdd"], code, test=1, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"], tone=tone)
    body += """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 400 1e6 2e9
let gain_db = db((v(out_p) - v(out_n)) / (v(xdut.in_p) - v(xdut.in_n)))
wrdata test_mode.txt gain_db
.endc"""
    bench.ngspice("test_mode", bench.deck("Rudlo test-mode response", body, setting), setting)
    data = read_wrdata(os.path.join(setting["dir"], "test_mode.txt"), ["frequency", "gain_db"])
    return data["frequency"], data["gain_db"]


def sweep_position(time):
    """u runs from 1 at the release to -1 at the end of the sweep."""
    return 1 - 2 * np.clip(time - RELEASE, 0, None) / SWEEP


def instant_frequency(f_balance, span, u):
    """From f_balance (1 + span) at u = 1 down to f_balance (1 - span) at u = -1."""
    return f_balance * (1 + span * (LINEAR * u + (1 - LINEAR) * u ** 3))


def sweep_span(freq, gain, f_balance, aim_db=AIM_DB):
    """Relative span that takes the ratio to aim_db on both sides of balance.

    The slope at balance differs by corner (the test-mode DC gain was -0.9 dB at ff_1v89_0c,
    which puts balance on the flatter part of the response), so a fixed span falls short.
    """
    ratio = gain - TARGET_DB
    low = freq[(freq < f_balance) & (ratio >= aim_db)]
    high = freq[(freq > f_balance) & (ratio <= -aim_db)]
    if not low.size or not high.size:
        raise bench.BenchError(f"detect: the test-mode response never reaches {aim_db} dB on both sides of balance")
    return max(1 - low.max() / f_balance, high.min() / f_balance - 1)


def tone_phase(f_balance, span):
    """ngspice expression of the tone's phase in radians: 2 pi times the integral of
    instant_frequency, written out in u = v(sweep_u)."""
    f_start = instant_frequency(f_balance, span, 1.0)
    scale = f_balance * span * SWEEP / 2
    law = f"{LINEAR}*(1-v(sweep_u)*v(sweep_u))/2 + {1 - LINEAR}*(1-pow(v(sweep_u),4))/4 - (1-v(sweep_u))"
    return f"2*pi*({f_start}*time + {scale}*({law}))"


def chirp(setting, code, f_balance, span):
    vdd = setting["vdd"]
    phase = tone_phase(f_balance, span)
    tone = [f"Bsweep sweep_u 0 v=1-2*max(time-{RELEASE},0)/{SWEEP}",
            f"Btonep tp cm v=0.035*sin({phase})", f"Btonen tn cm v=-0.035*sin({phase})"]
    body = bench.source_lines(vdd, code, test=1, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"], tone=tone)
    body = body.replace("Vreset cmp_reset 0 0", f"Vreset cmp_reset 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 100e-12} 0)")
    # The stop time sits off the 40 ps grid. A run that lands on the grid exactly can end with a
    # step of 1e-22 s, which ngspice rejects as too small.
    body += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {RELEASE + SWEEP + 15e-12} 0 40p
let difference = v(xdut.env_out) - v(xdut.env_in)
wrdata chirp.txt v(cmp) difference
.endc"""
    bench.ngspice("chirp", bench.deck("Rudlo detection error: chirp through balance", body, setting), setting)
    return read_wrdata(os.path.join(setting["dir"], "chirp.txt"), ["time", "v(cmp)", "difference"])


def wide_aim_db(freq, gain, f_balance):
    """Reach of the second chirp: WIDE_AIM_DB, or less where the passband gain ends sooner."""
    passband = np.max(gain[freq < f_balance]) - TARGET_DB
    return min(WIDE_AIM_DB, 0.9 * passband)


def first_crossing(trips, start_db):
    """Ratio of the first rising trip, or None.

    A rise right at the release is the comparator deciding on an offset beyond the span, not a
    crossing, so it counts as no trip and the wider chirp measures it.
    """
    rising = [ratio for ratio, direction in trips if direction > 0 and ratio > start_db + EDGE_DB]
    return rising[0] if rising else None


def trip_of_chirp(setting, code, freq, gain, f_balance, aim_db):
    """Ratio of the first rising trip during one chirp, or None, with the chirp's data."""
    span = sweep_span(freq, gain, f_balance, aim_db)
    data = chirp(setting, code, f_balance, span)
    # wrdata prints 10 digits, so the closing step can repeat the last time; keep the first.
    kept = np.concatenate(([True], np.diff(data["time"]) != 0))
    data = {name: values[kept] for name, values in data.items()}
    time = data["time"]
    after = time >= RELEASE
    instant = instant_frequency(f_balance, span, sweep_position(time))
    ratio_db = np.interp(np.log(instant[after]), np.log(freq), gain) - TARGET_DB
    reach = REACH_DB * aim_db / AIM_DB
    if min(-ratio_db[0], ratio_db[-1]) < reach:
        raise bench.BenchError(f"detect: chirp spans {ratio_db[0]:.3f} to {ratio_db[-1]:.3f} dB, short of {reach:.3f} dB")
    trips = trip_points_db(time[after], ratio_db, data["v(cmp)"][after], setting["vdd"])
    return first_crossing(trips, ratio_db[0]), trips, span, time[after], ratio_db, data["difference"][after]


def measure(setting):
    code = bench.trimmed_code(bench.cutoffs_of(bench.code_sweep(setting)))
    freq, gain = test_mode_response(setting, code)
    f_balance = ac.f3db(freq, gain, ref_db=TARGET_DB + 3.0103)
    trip, trips, span, time, ratio_db, difference = trip_of_chirp(setting, code, freq, gain, f_balance, AIM_DB)
    if trip is None:
        wide = wide_aim_db(freq, gain, f_balance)
        trip, trips, span, time, ratio_db, difference = trip_of_chirp(setting, code, freq, gain, f_balance, wide)
        if trip is None:
            raise bench.BenchError(f"detect: cmp never rose during a chirp to +-{wide:.2f} dB")

    # The envelope difference moves about 2 mV across the window, so the ripple is taken
    # about a straight-line fit.
    near = np.abs(ratio_db) <= 0.02
    window = difference[near]
    if window.size >= 3:
        fit = np.polyfit(time[near], window, 1)
        window = window - np.polyval(fit, time[near])
    bench.figure("error_db", abs(trip))
    bench.figure("trip_db", trip)
    bench.figure("toggles", len(trips))
    bench.figure("ripple_mv", 1e3 * (window.max() - window.min()) if window.size else float("nan"))
    bench.figure("f_balance_mhz", f_balance / 1e6)
    bench.figure("span_pct", 100 * span)
    bench.figure("code_trimmed", code)


if __name__ == "__main__":
    bench.main(measure)
