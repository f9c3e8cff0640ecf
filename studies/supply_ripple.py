"""Study bench: output impedance of vdda and vddx, the ladder's supply current and the rails' ripple in the IM3 transient."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import bench  # noqa: E402
from im3 import F1, F2, TONES  # noqa: E402
from rudlo_meas.spectrum import im3_dbc, tone_amplitude  # noqa: E402
from rudlo_meas.wrdata import read_wrdata  # noqa: E402

DIFFERENCE = F2 - F1
SPOTS_MHZ = (10, 20, 50, 80)
QUIET_RX = ["Vrxp sp cm 0", "Vrxn sn cm 0"]
LADDER_PINS = "half vdda vddx vdd vss rudlo_ladder"


# PROBED TOP
def probed_top(setting):
    """The analog top with zero-volt sources in the ladder's vdda and vddx pins, written to the run folder.

    Current into the ladder is positive. Nothing else of the top changes.
    """
    with open(os.path.join(bench.ROOT, "ip", "rudlo_top.spice")) as handle:
        text = handle.read()
    if text.count(LADDER_PINS) != 1:
        raise bench.BenchError("probed top: the ladder's supply pins are not found once in ip/rudlo_top.spice")
    text = text.replace(LADDER_PINS, "half ladder_vdda ladder_vddx vdd vss rudlo_ladder\n"
                                     "Vladder_vdda vdda ladder_vdda 0\nVladder_vddx vddx ladder_vddx 0")
    path = os.path.join(setting["dir"], "rudlo_top_probed.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# OUTPUT IMPEDANCE
def impedances(setting, code, gcode, top):
    """Voltage on vdda and vddx per ampere injected into each, 1 to 200 MHz, whole circuit at the trimmed codes.

    Returns {pin injected: (frequency, vdda per A, vddx per A)}.
    """
    body = bench.source_lines(setting["vdd"], code, gcode=gcode, rx=QUIET_RX)
    body += """
Iinject_vdda 0 xdut.vdda dc 0 ac 0
Iinject_vddx 0 xdut.vddx dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
    for pin, other in (("vdda", "vddx"), ("vddx", "vdda")):
        body += f"""alter iinject_{pin} acmag = 1
alter iinject_{other} acmag = 0
ac dec 50 1e6 2e8
let on_vdda = v(xdut.vdda)
let on_vddx = v(xdut.vddx)
wrdata inject_{pin}.txt on_vdda on_vddx
destroy all
"""
    body += ".endc"
    bench.ngspice("impedance", bench.deck("Rudlo supply ripple: AC current into vdda and vddx", body, setting,
                                          parents=(top,)), setting)
    result = {}
    for pin in ("vdda", "vddx"):
        data = read_wrdata(os.path.join(setting["dir"], f"inject_{pin}.txt"), ["frequency", "on_vdda", "on_vddx"])
        result[pin] = (np.real(data["frequency"]), data["on_vdda"], data["on_vddx"])
    return result


def at(frequency, values, spot):
    """Complex value at spot, interpolated on a log-frequency axis."""
    axis = np.log(frequency)
    return complex(np.interp(math.log(spot), axis, np.real(values)), np.interp(math.log(spot), axis, np.imag(values)))


# RIPPLE IN THE IM3 TRANSIENT
def phasor(time, values, frequency):
    """Complex amplitude at frequency over the last whole periods of the tones' difference."""
    period = 1 / DIFFERENCE
    periods = math.floor((time[-1] - time[0]) / period + 1e-6)
    grid = time[-1] - periods * period + np.arange(periods * 2000) * (periods * period / (periods * 2000))
    samples = np.interp(grid, time, values)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def ripple(setting, code, gcode, top):
    body = bench.source_lines(setting["vdd"], code, gcode=gcode, rx=TONES)
    body += """
.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(xdut.in_p) v(xdut.in_n) v(xdut.vdda) v(xdut.vddx)
save i(v.xdut.vladder_vdda) i(v.xdut.vladder_vddx)
tran 100p 600n 300n 100p
let vout = v(out_p) - v(out_n)
let vin = v(xdut.in_p) - v(xdut.in_n)
let rail = v(xdut.vdda)
let knob = v(xdut.vddx) - v(xdut.vdda)
let supply_vdda = i(v.xdut.vladder_vdda)
let supply_vddx = i(v.xdut.vladder_vddx)
wrdata tones.txt vout vin rail knob supply_vdda supply_vddx
.endc"""
    bench.ngspice("ripple", bench.deck("Rudlo supply ripple: two tones at the trimmed codes, ladder supply probed",
                                       body, setting, parents=(top,)), setting)
    return read_wrdata(os.path.join(setting["dir"], "tones.txt"),
                       ["time", "vout", "vin", "rail", "knob", "supply_vdda", "supply_vddx"])


def measure(setting):
    trim = bench.trim(setting)
    code, gcode = trim["code"], trim["gcode"]
    bench.figure("code_trimmed", code)
    bench.figure("gain_code_trimmed", gcode)
    top = probed_top(setting)

    # IMPEDANCE
    # The knob is vddx - vdda, so its impedance to a current into either pin is the difference of the two.
    response = impedances(setting, code, gcode, top)
    table = {}
    for pin in ("vdda", "vddx"):
        frequency, on_vdda, on_vddx = response[pin]
        table[pin] = (frequency, on_vdda, on_vddx, on_vddx - on_vdda)
        with open(os.path.join(setting["dir"], f"impedance_{pin}.txt"), "w") as handle:
            handle.write("frequency_hz vdda_ohm vddx_ohm knob_ohm\n")
            for row in zip(frequency, np.abs(on_vdda), np.abs(on_vddx), np.abs(on_vddx - on_vdda)):
                handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")
    names = ("vdda", "vddx", "knob")
    for spot in SPOTS_MHZ:
        for pin in ("vdda", "vddx"):
            frequency = table[pin][0]
            for index, seen in enumerate(names):
                value = at(frequency, table[pin][index + 1], spot * 1e6)
                bench.figure(f"z_{seen}_from_{pin}_{spot}mhz_ohm", abs(value))
                bench.figure(f"z_{seen}_from_{pin}_{spot}mhz_deg", math.degrees(np.angle(value)), digits=4)
    for pin in ("vdda", "vddx"):
        frequency, self_impedance = table[pin][0], np.abs(table[pin][1 if pin == "vdda" else 2])
        peak = int(np.argmax(self_impedance))
        bench.figure(f"z_{pin}_peak_ohm", self_impedance[peak])
        bench.figure(f"z_{pin}_peak_mhz", frequency[peak] / 1e6)

    # RIPPLE
    data = ripple(setting, code, gcode, top)
    time = data["time"]
    tones_in = [tone_amplitude(time, data["vin"], tone, periods_of=DIFFERENCE) for tone in (F1, F2)]
    bench.figure("tone_in_mv", 1e3 * min(tones_in))
    bench.figure("im3_dbc", im3_dbc(time, data["vout"], F1, F2))
    bench.figure("vdda_v", float(np.mean(data["rail"])))
    bench.figure("vddx_vdda_mv", 1e3 * float(np.mean(data["knob"])))
    bench.figure("supply_vdda_ma", 1e3 * float(np.mean(data["supply_vdda"])))
    bench.figure("supply_vddx_ma", 1e3 * float(np.mean(data["supply_vddx"])))
    for harmonic, label in ((1, "10mhz"), (6, "60mhz"), (7, "70mhz"), (8, "80mhz")):
        frequency = harmonic * DIFFERENCE
        rail = phasor(time, data["rail"], frequency)
        knob = phasor(time, data["knob"], frequency)
        current_vdda = phasor(time, data["supply_vdda"], frequency)
        current_vddx = phasor(time, data["supply_vddx"], frequency)
        bench.figure(f"ripple_vdda_{label}_mv", 1e3 * abs(rail))
        bench.figure(f"ripple_knob_{label}_mv", 1e3 * abs(knob))
        bench.figure(f"current_vdda_{label}_ma", 1e3 * abs(current_vdda))
        bench.figure(f"current_vddx_{label}_ma", 1e3 * abs(current_vddx))
        bench.figure(f"current_vddx_vdda_{label}_deg",
                     math.degrees(np.angle(current_vddx / current_vdda)), digits=4)
        if harmonic == 1:
            # The AC impedances times the drawn currents, against the transient's own ripple. A current
            # drawn by the ladder is a negative injection.
            predicted = {}
            for index, seen in enumerate(names):
                predicted[seen] = -sum(at(table[pin][0], table[pin][index + 1], frequency) * current
                                       for pin, current in (("vdda", current_vdda), ("vddx", current_vddx)))
            bench.figure("predicted_vdda_10mhz_mv", 1e3 * abs(predicted["vdda"]))
            bench.figure("predicted_knob_10mhz_mv", 1e3 * abs(predicted["knob"]))
            bench.figure("ripple_knob_vdda_10mhz_deg", math.degrees(np.angle(knob / rail)), digits=4)


if __name__ == "__main__":
    bench.main(measure)
