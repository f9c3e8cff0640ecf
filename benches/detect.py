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
SPAN = 0.03                            # chirp from f_bal (1 + SPAN) down to f_bal (1 - SPAN)
RELEASE = 0.6e-6                       # comparator held in reset while the path settles
SWEEP = 3.0e-6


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


def chirp(setting, code, f_start, rate):
    vdd = setting["vdd"]
    phase = f"2*pi*({f_start}*time - 0.5*{rate}*pow(max(time-{RELEASE},0),2))"
    tone = [f"Btonep tp cm v=0.035*sin({phase})", f"Btonen tn cm v=-0.035*sin({phase})"]
    body = bench.source_lines(vdd, code, test=1, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"], tone=tone)
    body = body.replace("Vreset cmp_reset 0 0", f"Vreset cmp_reset 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 100e-12} 0)")
    body += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {RELEASE + SWEEP} 0 40p
let difference = v(xdut.env_out) - v(xdut.env_in)
wrdata chirp.txt v(cmp) difference
.endc"""
    bench.ngspice("chirp", bench.deck("Rudlo detection error: chirp through balance", body, setting), setting)
    return read_wrdata(os.path.join(setting["dir"], "chirp.txt"), ["time", "v(cmp)", "difference"])


def measure(setting):
    code = bench.trimmed_code(bench.cutoffs_of(bench.code_sweep(setting)))
    freq, gain = test_mode_response(setting, code)
    f_balance = ac.f3db(freq, gain, ref_db=TARGET_DB + 3.0103)
    f_start = f_balance * (1 + SPAN)
    rate = 2 * SPAN * f_balance / SWEEP

    data = chirp(setting, code, f_start, rate)
    time = data["time"]
    after = time >= RELEASE
    instant = f_start - rate * np.clip(time - RELEASE, 0, None)
    ratio_db = np.interp(np.log(instant[after]), np.log(freq), gain) - TARGET_DB
    trips = trip_points_db(time[after], ratio_db, data["v(cmp)"][after], setting["vdd"])
    rising = [ratio for ratio, direction in trips if direction > 0]
    if not rising:
        raise bench.BenchError("detect: cmp never rose during the chirp")

    trip = rising[0]
    near = np.abs(ratio_db) <= 0.02
    window = data["difference"][after][near]
    bench.figure("error_db", abs(trip))
    bench.figure("trip_db", trip)
    bench.figure("toggles", len(trips))
    bench.figure("ripple_mv", 1e3 * (window.max() - window.min()) if window.size else float("nan"))
    bench.figure("f_balance_mhz", f_balance / 1e6)
    bench.figure("code_trimmed", code)


if __name__ == "__main__":
    bench.main(measure)
