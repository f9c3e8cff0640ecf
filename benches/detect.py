"""Detect bench: the detection error e of the whole circuit at the passband tone through the
0 dB tap and at 264 MHz through the -3.01 dB tap, read from reset decisions of the comparator."""

import math
import os

import numpy as np

import bench
from rudlo_meas.balance import decisions, flip_bracket, injection_scale, level_curve, shift_db, window_mean
from rudlo_meas.spectrum import tone_amplitude
from rudlo_meas.wrdata import read_wrdata

TONES = {
    # name: frequency, tester amplitude (peak differential), gain_phase, design tap in dB
    "passband": (100e6, 0.0496, 1, 0.0),
    "cutoff": (264e6, 0.070, 0, 20 * math.log10(0.70795)),
}
# Time-step ceilings. The transient runs at the ceiling, and trapezoidal integration at a fixed
# step h answers a tone at f as the circuit answers at tan(pi f h) / (pi h), a little higher
# (bench.warped), so the ladder's gain at the tone is read from AC at that frequency. So read, e
# at 264 MHz at tt came within 0.003 dB of a run at 30 ps at a ceiling of 160 ps, about 24 steps
# a tone period; unread, the 60 ps ceiling used before left 0.011 dB (doc/notes/ci_time.md).
MAX_STEP = {"passband": 400e-12, "cutoff": 160e-12}

# SCHEDULE
# Events sit 13 ps off the step grid: a breakpoint on the grid can end in a step of 5e-23 s,
# which ngspice rejects.
OFFSET = 13e-12
RAMP = 20e-9           # amplitude changes are this smooth, so no coupling capacitor takes a DC step
NOMINAL_END = 0.2e-6   # tone on at the tester's amplitude, comparator in reset
CYCLE = 250e-9         # decision cycle at 4 MHz, reset in its first half
DECISIONS = 4
STEP_HOLD = 0.12e-6    # each slope step after the decisions, 100 ns settled after its ramp
STEP_DB = 0.3
WINDOW = 20e-9         # levels are means over whole ripple periods ending here
STOP_PAST = 15e-12

# LEVELS OF DETECTOR A
# The current goes into the output detector's first smoothing node, whose Rd (69 kohm) sets
# its scale at first. Every level is read back from the waveform, and each run's levels against
# those commanded give the scale that the next run uses (0.8 to 0.9 of Rd's).
INJECT_NODE = "xdut.xdeto.rest"
INJECT_OHM = 69e3
SCALE_RANGE = (0.25, 4.0)   # a scale outside this says that the current does not reach A
# Half-range of the successive approximation about the predicted balance, in dB of A's level.
# An attempt whose decisions all agree is repeated with the next, wider range beyond the last.
REACH_DB = [0.12, 0.5, 2.0]
# The range is set in mV from the slope of the last attempt, or from this one at first.
SLOPE_GUESS = 0.117    # V/dB at tt
RESOLUTION_DB = 0.02   # a coarser bracket is run again in the first range
ATTEMPTS = 3
HOLD_OHM, HOLD_FARAD = 1e3, 20e-12   # the sample of the input difference averages the ripple
BIT_OHM, BIT_FARAD = 500, 1e-12      # decision samples settle within their window
BIT_WINDOW = (3e-9, 1e-9)            # before the cycle's end, where the logic registers cmp
# A comparator still resolving in that window would give a partial step, so a bit is cmp against
# vdd/2, as the logic's register and decisions() take it.
BIT_EDGE = 5e-3


def tone_sources(amplitude, frequency, times, slope):
    """Tester sources whose amplitude follows the node kamp.

    After the decisions the tone steps STEP_DB above and below the tester's amplitude. The
    step on the side of the predicted balance goes that much further, so the balance lies
    between the steps: -v(hold)/slope is the predicted balance in dB, clamped to 2 dB.
    """
    last, high = times["ends"][-1], times["high_end"]
    balance = f"min(max(-v(hold)/{slope:.6g},-2),2)"
    up, down = f"(max({balance},0)+{STEP_DB:g})", f"(min({balance},0)-{STEP_DB:g})"
    return [f"Vbase base 0 pwl(0 0 {RAMP:.9g} 1)",
            f"Vup up 0 {pulses([(last, high)], edge=RAMP)}",
            f"Vdown down 0 pwl(0 0 {high:.9g} 0 {high + RAMP:.9g} 1)",
            f"Bkamp kamp 0 v=v(base)*exp({math.log(10) / 20:.8f}*(v(up)*{up}+v(down)*{down}))",
            f"Btonep tp cm v={amplitude / 2}*v(kamp)*sin(2*pi*{frequency}*time)",
            f"Btonen tn cm v={-amplitude / 2}*v(kamp)*sin(2*pi*{frequency}*time)"]


def schedule():
    """Event times of one transient, all OFFSET off the step grid.

    The slope steps come after the decisions, because both detector levels overshoot by about
    5 mV after the tone starts and settle only after some 0.3 us, which their difference does
    not show.
    """
    starts = [NOMINAL_END + index * CYCLE for index in range(DECISIONS)]
    high_end = starts[-1] + CYCLE + STEP_HOLD
    low_end = high_end + STEP_HOLD
    times = {"nominal_end": NOMINAL_END, "starts": starts,
             "releases": [start + CYCLE / 2 for start in starts],
             "ends": [start + CYCLE for start in starts], "high_end": high_end, "low_end": low_end}
    shifted = {}
    for name, value in times.items():
        shifted[name] = [time + OFFSET for time in value] if isinstance(value, list) else value + OFFSET
    shifted["stop"] = shifted["low_end"] + STOP_PAST
    return shifted


def window_of(frequency):
    """Whole ripple periods (twice the tone) nearest WINDOW."""
    period = 1 / (2 * frequency)
    return max(1, round(WINDOW / period)) * period


def pulses(windows, high=1, edge=100e-12):
    """pwl that is high inside each (start, stop) window and 0 elsewhere."""
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start:.9g} 0", f"{start + edge:.9g} {high}", f"{stop:.9g} {high}",
                   f"{stop + edge:.9g} 0"]
    return f"pwl({' '.join(points)})"


def reset_wave(times, vdd):
    """cmp_reset high until the first release, then low in the second half of every cycle."""
    points = ["0 " + str(vdd)]
    for release, end in zip(times["releases"], times["ends"]):
        points += [f"{release:.9g} {vdd}", f"{release + 100e-12:.9g} 0", f"{end:.9g} 0",
                   f"{end + 100e-12:.9g} {vdd}"]
    return f"pwl({' '.join(points)})"


def approximation(times, reach_db, slope, vdd, centre_db=0.0, ohm=INJECT_OHM):
    """Bench-side successive approximation of detector A's level.

    A hold samples the input difference at the tester's amplitude before the first decision.
    The decision of cycle k is held as +1 (cmp 0, go higher) or -1 (cmp 1, go lower), and the
    level of cycle k + 1 moves by reach_db / 2^k from the last, at slope V/dB. A sample that has
    not been taken holds 0, so the first cycle sits centre_db from the predicted balance.
    """
    nominal = times["nominal_end"]
    lines = ["* SUCCESSIVE APPROXIMATION (test instrument)",
             "Bdifference difference 0 v=v(xdut.ref_out)-v(xdut.env_out)-v(xdut.ref_in)+v(xdut.env_in)",
             f"Vtrack track 0 {pulses([(nominal - 100e-9, nominal)])}",
             f"Bhold 0 hold i=v(track)*(v(difference)-v(hold))/{HOLD_OHM:g}",
             f"Chold hold 0 {HOLD_FARAD:g}", "Rhold hold 0 1e12"]
    terms = []
    before, after = BIT_WINDOW
    for index, end in enumerate(times["ends"][:-1], start=1):
        lines += [f"Vtrack_bit{index} track_bit{index} 0 {pulses([(end - before, end - after)])}",
                  f"Bhold_bit{index} 0 bit{index} i=v(track_bit{index})*(-tanh((v(cmp)-{vdd / 2:g})/{BIT_EDGE:g})-v(bit{index}))/{BIT_OHM:g}",
                  f"Cbit{index} bit{index} 0 {BIT_FARAD:g}", f"Rbit{index} bit{index} 0 1e12"]
        terms.append(f"v(bit{index})/{2 ** index}")
    lines += [f"Blevel level 0 v={slope:.6g}*({centre_db:.6g}+{reach_db:g}*({'+'.join(terms) or '0'}))",
              f"Vgate gate 0 {pulses([(times['starts'][0], times['ends'][-1])])}",
              f"Binject 0 {INJECT_NODE} i=v(gate)*(v(level)-v(hold))/{ohm:.6g}"]
    return lines


def targets_db(decided, reach_db, centre_db=0.0):
    """Levels that the approximation set, in dB from the predicted balance, for these decisions."""
    levels = [centre_db]
    for index, decision in enumerate(decided[:-1], start=1):
        levels.append(levels[-1] + (1 - 2 * decision) * reach_db / 2 ** index)
    return levels


def source_lines(setting, codes, tone, times, reach_db, slope, centre_db=0.0, ohm=INJECT_OHM):
    frequency, amplitude, gain_phase, _ = TONES[tone]
    vdd = setting["vdd"]
    body = bench.source_lines(vdd, codes["code"] if tone == "cutoff" else 0, gcode=codes["gcode"], test=1,
                              gain_phase=gain_phase, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"],
                              tone=tone_sources(amplitude, frequency, times, slope))
    body = body.replace("Vreset cmp_reset 0 0", f"Vreset cmp_reset 0 {reset_wave(times, vdd)}")
    return body + "\n" + "\n".join(approximation(times, reach_db, slope, vdd, centre_db, ohm))


def ladder_gains(setting, codes):
    """Test-mode AC gain of the ladder (input after the mux to the output) and of the divider
    tap at each tone, in dB, with the pins as the search sets them: the ladder's at the tone and
    at the tone warped by the transient's step, the tap's at the tone."""
    control = ["set num_threads=1"]
    for tone, (frequency, _, gain_phase, _) in TONES.items():
        control += [f"alter vgain_phase dc={setting['vdd'] * gain_phase}"]
        bench.alter_code(control, "code", codes["code"] if tone == "cutoff" else 0, setting["vdd"])
        gains = ["let input = v(xdut.in_p) - v(xdut.in_n)",
                 "let ladder = db((v(out_p) - v(out_n)) / input)",
                 "let tap = db((v(xdut.div_p) - v(xdut.div_n)) / input)"]
        at = bench.warped(frequency, MAX_STEP[tone])
        control += [f"ac lin 1 {at:.9g} {at:.9g}"] + gains + ['set warped = "$&ladder"']
        control += [f"ac lin 1 {frequency} {frequency}"] + gains + [f'echo "{tone} $&ladder $warped $&tap"']
    tone_ac = ["Vtonep tp cm dc 0 ac 0.5", "Vtonen tn cm dc 0 ac -0.5"]
    body = bench.source_lines(setting["vdd"], 0, gcode=codes["gcode"], test=1,
                              rx=["Vrxp sp cm 0", "Vrxn sn cm 0"], tone=tone_ac)
    body += "\n.control\n" + "\n".join(control) + "\n.endc"
    log = bench.ngspice("detect_ac", bench.deck("Rudlo test-mode gains at both tones", body, setting), setting)
    gains = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in TONES:
            gains[fields[0]] = tuple(float(field) for field in fields[1:])
    missing = [tone for tone in TONES if tone not in gains]
    if missing:
        raise bench.BenchError(f"detect: no AC gain at {', '.join(missing)}")
    return gains


def run(setting, codes, tone, reach_db, slope, attempt, centre_db=0.0, ohm=INJECT_OHM):
    """One transient at one tone.

    The tone settles at the tester's amplitude with the comparator in reset, DECISIONS reset
    decisions follow with A's level set at each cycle's start, and last the tone steps STEP_DB
    up and down with the comparator in reset and no current, where only A's level is read.
    """
    vdd = setting["vdd"]
    frequency = TONES[tone][0]
    times = schedule()
    name = f"{tone}_{attempt}"
    saved = ["xdut.ref_out", "xdut.env_out", "xdut.ref_in", "xdut.env_in", "cmp", "xdut.in_p", "xdut.in_n", "kamp"]
    control = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(f'v({node})' for node in saved)}
tran 20p {times['stop']:.9g} 0 {MAX_STEP[tone]}
let u_out = v(xdut.ref_out) - v(xdut.env_out)
let u_in = v(xdut.ref_in) - v(xdut.env_in)
let tone_in = v(xdut.in_p) - v(xdut.in_n)
wrdata {name}.txt u_out u_in v(cmp) tone_in v(kamp)
.endc"""
    text = source_lines(setting, codes, tone, times, reach_db, slope, centre_db, ohm) + control
    bench.ngspice(name, bench.deck(f"Rudlo detection error at the {tone} tone", text, setting), setting)
    columns = ["time", "u_out", "u_in", "v(cmp)", "tone_in", "v(kamp)"]
    data = read_wrdata(os.path.join(setting["dir"], name + ".txt"), columns)
    # wrdata prints 10 digits, so the closing step can repeat the last time; keep the first
    kept = np.concatenate(([True], np.diff(data["time"]) != 0))
    time, u_out, u_in, cmp, tone_in, scale = (data[key][kept] for key in columns)

    window = window_of(frequency)
    nominal, last = times["nominal_end"], times["releases"][-1]
    difference = window_mean(time, u_out - u_in, nominal - window, nominal)
    # Both levels drift together, so A's level at the tester's amplitude late in the run is
    # B's level there plus the difference sampled early.
    centre = window_mean(time, u_in, last - window, last) + difference
    ends = (times["low_end"], times["high_end"])
    points_db = [20 * math.log10(window_mean(time, scale, end - window, end)) for end in ends]
    levels = [window_mean(time, u_out, end - window, end) for end in ends]
    near = (time >= nominal - window) & (time <= nominal)
    settled = (time >= nominal - 100e-9) & (time <= nominal)
    made = decisions(time, u_out - u_in, cmp, vdd, times["releases"], times["ends"], window)
    return {"points_db": [points_db[0], 0.0, points_db[1]], "levels": [levels[0], centre, levels[1]],
            "difference": difference, "decisions": made,
            "slope": (levels[1] - levels[0]) / (points_db[1] - points_db[0]),
            "ripple": float(np.ptp(u_out[near] - u_in[near])),
            "tone_in": tone_amplitude(time[settled], tone_in[settled], frequency)}


def error_at(setting, codes, gains, tone, slope, centre=0.0, ohm=INJECT_OHM):
    """e at one tone in dB, with what it was read from, and the slope and injection scale to
    start the next tone with.

    slope (V/dB) sets the range of the first attempt; later attempts take the slope just read.
    centre (dB from the predicted balance) is where the first attempt's range is centred.
    ohm turns the commanded level into A's current; each run's levels reached against those
    commanded correct it for the next run.
    """
    _, _, _, tap_db = TONES[tone]
    ladder_db, warped_db, tap_ac_db = gains[tone]
    reach, found, narrowing = 0, None, False
    for attempt in range(ATTEMPTS):
        result = run(setting, codes, tone, REACH_DB[reach], slope, attempt, centre, ohm)
        guess, slope = slope, result["slope"]
        if slope <= 0:
            raise bench.BenchError(f"detect: A's level does not rise with the tone at {tone}")
        decided = [decision for _, decision in result["decisions"]]
        levels = targets_db(decided, REACH_DB[reach], centre)
        # A run that only narrows a bracket already found steps A by a few mV on the settling
        # of its first step, which says little of the scale, so the scale stays as it was.
        if not narrowing:
            scale = injection_scale(guess * np.array(levels), [level for level, _ in result["decisions"]])
            if not SCALE_RANGE[0] < scale < SCALE_RANGE[1]:
                raise bench.BenchError(f"detect: A's level took {scale:.3g} of the commanded steps at {tone}")
            ohm *= scale
        try:
            bracket = flip_bracket(result["decisions"])
        except ValueError:
            # the next range starts at the last one's far end, on the side of the flip
            reach += 1
            if reach == len(REACH_DB):
                break
            wide = 7 / 8 * REACH_DB[reach]
            centre = min(levels) - wide if decided[0] else max(levels) + wide
            continue
        found = result, bracket, REACH_DB[reach], attempt + 1
        if (bracket[1] - bracket[0]) / slope <= RESOLUTION_DB:
            break
        # too coarse, from a wider range or a poor guess of the slope: the first range again,
        # centred on the bracket at the slope and scale just read
        reach, centre, narrowing = 0, (bracket[0] + bracket[1]) / 2 / slope, True
    if found is None:
        raise bench.BenchError(f"detect: the decisions at {tone} do not bracket the flip within "
                               f"+-{REACH_DB[min(reach, len(REACH_DB) - 1)]:g} dB of the predicted balance")
    result, bracket, reach_db, attempts = found

    # A reaches the flip where its level, less its level at the tester's amplitude, equals
    # the trip less the difference there
    curve = level_curve(result["points_db"], np.array(result["levels"]) - result["levels"][1])
    below, above = (shift_db(curve, trip - result["difference"]) for trip in bracket)
    trip = (bracket[0] + bracket[1]) / 2
    # the ladder's gain in the transient is its AC gain at the warped frequency
    return {"e": warped_db + shift_db(curve, trip - result["difference"]) - tap_db,
            "resolution_db": above - below, "trip_mv": 1e3 * trip, "reach_db": reach_db,
            "attempts": attempts, "slope_mv_db": 1e3 * result["slope"],
            "ripple_mv": 1e3 * result["ripple"], "tone_in_mv": 1e3 * result["tone_in"],
            "ladder_db": ladder_db, "warp_db": warped_db - ladder_db, "tap_db": tap_ac_db,
            "scale": ohm / INJECT_OHM}, result["slope"], ohm


def measure(setting):
    codes = bench.trim(setting)
    gains = ladder_gains(setting, codes)
    # The comparator's offset is common to both tones, so the range at 264 MHz is centred on the
    # difference at which the passband decisions flipped. Centred on the predicted balance, the
    # flip at 264 MHz lay outside the first range in three of the twelve runs of a CI run.
    # The scale of the injected current, read from the passband decisions, carries over too.
    results, slope, centre, ohm = {}, SLOPE_GUESS, 0.0, INJECT_OHM
    for tone in TONES:
        results[tone], slope, ohm = error_at(setting, codes, gains, tone, slope, centre, ohm)
        centre = 1e-3 * results[tone]["trip_mv"] / slope

    passband, cutoff = results["passband"]["e"], results["cutoff"]["e"]
    bench.figure("error_db", max(abs(passband), abs(cutoff)))
    bench.figure("tone_difference_db", abs(passband - cutoff))
    bench.figure("resolution_db", max(result["resolution_db"] for result in results.values()))
    for tone, result in results.items():
        bench.figure(f"e_{tone}_db", result["e"])
        bench.figure(f"trip_{tone}_mv", result["trip_mv"])
        bench.figure(f"slope_{tone}_mv_db", result["slope_mv_db"])
        bench.figure(f"resolution_{tone}_db", result["resolution_db"])
        bench.figure(f"reach_{tone}_db", result["reach_db"])
        bench.figure(f"attempts_{tone}", result["attempts"])
        bench.figure(f"ripple_{tone}_mv", result["ripple_mv"])
        bench.figure(f"tone_in_{tone}_mv", result["tone_in_mv"])
        bench.figure(f"tap_{tone}_db", result["tap_db"])
        bench.figure(f"ladder_{tone}_db", result["ladder_db"])
        bench.figure(f"warp_{tone}_db", result["warp_db"])
        bench.figure(f"inject_scale_{tone}", result["scale"])
    bench.figure("code_trimmed", codes["code"])
    bench.figure("gcode_trimmed", codes["gcode"])


if __name__ == "__main__":
    bench.main(measure)
