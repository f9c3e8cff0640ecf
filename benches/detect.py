"""Detect bench: the detection error e of the whole circuit at the passband tone through the
0 dB tap and at 264 MHz through the -3.01 dB tap, both tones in one run."""

import math
import os

import numpy as np

import bench
from rudlo_meas.balance import level_at, window_mean
from rudlo_meas.trip import hysteresis_band, trip_points_db
from rudlo_meas.wrdata import read_wrdata

TONES = {
    # name: frequency, tester amplitude (peak differential), gain_phase, design tap in dB
    "passband": (100e6, 0.0496, 1, 0.0),
    "cutoff": (264e6, 0.070, 0, 20 * math.log10(0.70795)),
}
MAX_STEP = {"passband": 100e-12, "cutoff": 60e-12}

# Events sit 13 ps off the step grid: a breakpoint on the grid can end in a step of 5e-23 s,
# which ngspice rejects.
SETTLE = 0.3e-6 + 13e-12   # tone on and comparator held in reset until here
RAMP = 20e-9           # amplitude changes are this smooth, so no coupling capacitor takes a DC step
SWEEP = 0.15e-6        # each direction of the trip sweep
# The sweep is one cosine period with no corner, because a pwl corner during the release made
# ngspice stop with a step of 5e-23 s at 264 MHz. It rests at its low end before it rises and
# after it falls, because the comparator takes about 45 ns to follow it and the falling
# crossing must come before the next reset.
REST_BEFORE, REST_AFTER = 50e-9, 80e-9
SEGMENT = 0.15e-6      # each further amplitude
WINDOW = 25e-9         # levels are the mean over the last part of each segment
HOLD_OHM, HOLD_FARAD = 1e3, 20e-12   # the sample of the input difference averages the ripple
# The current goes into the output detector's first smoothing node, whose Rd (69 kohm) and
# 13 ns let the comparator inputs follow the sweep. ref_out itself lies behind R2 and lags
# further. The resistance only sizes the current; the crossings are read at the
# comparator inputs.
INJECT_NODE = "xdut.xdeto.rest"
INJECT_OHM = 69e3
# Each attempt widens the amplitudes and the sweep, until the levels bracket balance and the
# comparator has tripped both ways. The smoothing lags the sweep, so the comparator inputs
# see about two thirds of the span.
REACH_DB = [0.6, 1.5, 4.0]
SPAN_V = [0.1, 0.2, 0.3]
AGREE_V = 0.3e-3       # u_in must read the same in every run, or the runs are not one part
STOP_PAST = 15e-12      # the stop time too


def tone_sources(amplitude, frequency, scale):
    """Tester sources whose amplitude follows the node kamp, set by a pwl in scale."""
    points = " ".join(f"{time:.6g} {value:.8g}" for time, value in scale)
    return [f"Vkamp kamp 0 pwl({points})",
            f"Btonep tp cm v={amplitude / 2}*v(kamp)*sin(2*pi*{frequency}*time)",
            f"Btonen tn cm v={-amplitude / 2}*v(kamp)*sin(2*pi*{frequency}*time)"]


def source_lines(setting, codes, tone, scale, reset):
    frequency, amplitude, gain_phase, _ = TONES[tone]
    vdd = setting["vdd"]
    body = bench.source_lines(vdd, codes["code"] if tone == "cutoff" else 0, gcode=codes["gcode"], test=1,
                              gain_phase=gain_phase, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"],
                              tone=tone_sources(amplitude, frequency, scale))
    return body.replace("Vreset cmp_reset 0 0", f"Vreset cmp_reset 0 {reset}")


def ladder_gains(setting, codes):
    """Test-mode AC gain of the ladder (input after the mux to the output) and of the divider
    tap at each tone, in dB, with the pins as the search sets them."""
    control = ["set num_threads=1"]
    for tone, (frequency, _, gain_phase, _) in TONES.items():
        control += [f"alter vgain_phase dc={setting['vdd'] * gain_phase}"]
        bench.alter_code(control, "code", codes["code"] if tone == "cutoff" else 0, setting["vdd"])
        control += [f"ac lin 1 {frequency} {frequency}",
                    "let input = v(xdut.in_p) - v(xdut.in_n)",
                    "let ladder = db((v(out_p) - v(out_n)) / input)",
                    "let tap = db((v(xdut.div_p) - v(xdut.div_n)) / input)",
                    f'echo "{tone} $&ladder $&tap"']
    tone_ac = ["Vtonep tp cm dc 0 ac 0.5", "Vtonen tn cm dc 0 ac -0.5"]
    body = bench.source_lines(setting["vdd"], 0, gcode=codes["gcode"], test=1,
                              rx=["Vrxp sp cm 0", "Vrxn sn cm 0"], tone=tone_ac)
    body += "\n.control\n" + "\n".join(control) + "\n.endc"
    log = bench.ngspice("detect_ac", bench.deck("Rudlo test-mode gains at both tones", body, setting), setting)
    gains = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in TONES:
            gains[fields[0]] = (float(fields[1]), float(fields[2]))
    missing = [tone for tone in TONES if tone not in gains]
    if missing:
        raise bench.BenchError(f"detect: no AC gain at {', '.join(missing)}")
    return gains


def schedule(reach_db):
    """Times of one run: the settled tone, the trip sweep, then the output amplitude at
    reach_db below and above the tester's."""
    release = SETTLE
    resume = release + REST_BEFORE + 2 * SWEEP + REST_AFTER
    ends = [resume + SEGMENT, resume + 2 * SEGMENT]
    scale = [(0, 0), (RAMP, 1), (resume, 1), (resume + RAMP, 10 ** (-reach_db / 20)),
             (ends[0], 10 ** (-reach_db / 20)), (ends[0] + RAMP, 10 ** (reach_db / 20))]
    return release, resume, ends, scale


def run(setting, codes, tone, reach_db, span):
    """One transient at one tone.

    The tone settles with the comparator in reset, and the comparator's input difference is
    sampled. The comparator is then released while a current into the output detector sweeps
    that difference from -span to +span about zero and back. Last, with the comparator in reset
    again and no current, the tone steps to reach_db below and above the tester's amplitude,
    and only the output detector's level is read there: it stands for a ladder gain moved by
    the same dB.
    """
    vdd = setting["vdd"]
    release, resume, ends, scale = schedule(reach_db)
    rise = release + REST_BEFORE
    reset = f"pwl(0 {vdd} {release:.6g} {vdd} {release + 100e-12:.6g} 0 {resume:.6g} 0 {resume + 100e-12:.6g} {vdd})"
    text = source_lines(setting, codes, tone, scale, reset)
    text += f"""
* TRIP SWEEP
Bdifference difference 0 v=v(xdut.ref_out)-v(xdut.env_out)-v(xdut.ref_in)+v(xdut.env_in)
Bhold 0 hold i=v(track)*(v(difference)-v(hold))/{HOLD_OHM:g}
Chold hold 0 {HOLD_FARAD:g}
Rhold hold 0 1e12
Vtrack track 0 pwl(0 1 {release:.6g} 1 {release + 100e-12:.6g} 0)
Vgate gate 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} 1 {resume:.6g} 1 {resume + 100e-12:.6g} 0)
Bsweep sweep 0 v={-span}*cos(pi*min(max(time-{rise:.9g},0),{2 * SWEEP:.9g})/{SWEEP:.9g})
Binject 0 {INJECT_NODE} i=v(gate)*(v(sweep)-v(hold))/{INJECT_OHM:g}"""
    name = f"{tone}_{reach_db:g}db"
    stop = ends[1] + STOP_PAST
    control = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p {stop} 0 {MAX_STEP[tone]}
let u_out = v(xdut.ref_out) - v(xdut.env_out)
let u_in = v(xdut.ref_in) - v(xdut.env_in)
wrdata {name}.txt u_out u_in v(cmp)
.endc"""
    bench.ngspice(name, bench.deck(f"Rudlo detection error at the {tone} tone", text + control, setting), setting)
    data = read_wrdata(os.path.join(setting["dir"], name + ".txt"), ["time", "u_out", "u_in", "v(cmp)"])
    # wrdata prints 10 digits, so the closing step can repeat the last time; keep the first
    kept = np.concatenate(([True], np.diff(data["time"]) != 0))
    time, u_out, u_in, cmp = (data[key][kept] for key in ("time", "u_out", "u_in", "v(cmp)"))

    levels = [window_mean(time, u_out, end - WINDOW, end) for end in [release] + ends]
    u_in_settled = window_mean(time, u_in, release - WINDOW, release)
    near = (time >= release - WINDOW) & (time <= release)
    ripple = np.ptp(u_out[near] - u_in[near])

    # the difference is read through a boxcar of one ripple period, on a uniform grid
    frequency = TONES[tone][0]
    grid = np.arange(release + 20e-9, resume, 10e-12)
    difference = np.interp(grid, time, u_out - u_in)
    width = max(1, int(round(1 / (2 * frequency) / 10e-12)))
    smooth = np.convolve(difference, np.ones(width) / width, mode="same")[width:-width]
    points = trip_points_db(grid[width:-width], smooth, np.interp(grid, time, cmp)[width:-width], vdd)
    # a rise before the sweep has moved is the comparator deciding on a trip below the span
    if points and points[0][1] > 0 and points[0][0] < smooth[0] + 0.2 * span:
        points = []
    return {"points_db": [0.0, -reach_db, reach_db], "levels": levels, "u_in": u_in_settled,
            "points": points, "ripple": ripple}


def error_at(setting, codes, gains, tone):
    """e at one tone in dB, with what it was read from."""
    _, _, _, tap_db = TONES[tone]
    ladder_db, _ = gains[tone]
    first, band, shift_db = None, None, None
    levels_db, levels = [], []
    for reach, span in zip(REACH_DB, SPAN_V):
        result = run(setting, codes, tone, reach, span)
        if first is None:
            first = result
            levels_db, levels = result["points_db"], result["levels"]
        else:
            if abs(result["u_in"] - first["u_in"]) > AGREE_V:
                raise bench.BenchError(f"detect: u_in reads {first['u_in']:.5f} V and {result['u_in']:.5f} V "
                                       f"in two runs at {tone}")
            levels_db, levels = levels_db + result["points_db"][1:], levels + result["levels"][1:]
        if band is None:
            try:
                band = hysteresis_band(result["points"]), len(result["points"])
            except ValueError:
                pass
        if band is not None:
            try:
                # balance: u_out reaches u_in + trip
                shift_db = level_at(levels_db, levels, first["u_in"] + band[0][0])
                break
            except ValueError:
                pass
    if band is None:
        raise bench.BenchError(f"detect: the comparator never tripped both ways at {tone} within "
                               f"+-{SPAN_V[-1] * 1e3:g} mV")
    if shift_db is None:
        raise bench.BenchError(f"detect: balance at {tone} lies beyond +-{REACH_DB[-1]:g} dB of output amplitude")

    (trip, half_width), toggles = band
    slope = (first["levels"][2] - first["levels"][1]) / (2 * REACH_DB[0])
    return {"e": ladder_db + shift_db - tap_db, "trip_mv": 1e3 * trip, "hysteresis_mv": 1e3 * half_width,
            "toggles": toggles, "slope_mv_db": 1e3 * slope, "ripple_mv": 1e3 * first["ripple"],
            "ladder_db": ladder_db, "tap_db": gains[tone][1]}


def measure(setting):
    codes = bench.trim(setting)
    gains = ladder_gains(setting, codes)
    results = {tone: error_at(setting, codes, gains, tone) for tone in TONES}

    passband, cutoff = results["passband"]["e"], results["cutoff"]["e"]
    bench.figure("error_db", max(abs(passband), abs(cutoff)))
    bench.figure("tone_difference_db", abs(passband - cutoff))
    for tone, result in results.items():
        bench.figure(f"e_{tone}_db", result["e"])
        bench.figure(f"trip_{tone}_mv", result["trip_mv"])
        bench.figure(f"hysteresis_{tone}_mv", result["hysteresis_mv"])
        bench.figure(f"toggles_{tone}", result["toggles"])
        bench.figure(f"slope_{tone}_mv_db", result["slope_mv_db"])
        bench.figure(f"ripple_{tone}_mv", result["ripple_mv"])
        bench.figure(f"tap_{tone}_db", result["tap_db"])
        bench.figure(f"ladder_{tone}_db", result["ladder_db"])
    bench.figure("code_trimmed", codes["code"])
    bench.figure("gcode_trimmed", codes["gcode"])


if __name__ == "__main__":
    bench.main(measure)
