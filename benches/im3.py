"""IM3 bench: trim, then two tones at 30 and 40 MHz of 50 mV peak differential each."""

import os

import bench
from rudlo_meas.spectrum import im3_dbc, tone_amplitude
from rudlo_meas.wrdata import read_wrdata

F1, F2 = 30e6, 40e6
# each side carries half of the 50 mV peak differential of each tone
SIDE = 25e-3
TONES = [f"Vrxp sp1 cm dc 0 sin(0 {SIDE} {F1})", f"Vrxp2 sp sp1 dc 0 sin(0 {SIDE} {F2})",
         f"Vrxn sn1 cm dc 0 sin(0 {-SIDE} {F1})", f"Vrxn2 sn sn1 dc 0 sin(0 {-SIDE} {F2})"]


def measure(setting):
    trim = bench.trim(setting)
    code, gcode = trim["code"], trim["gcode"]
    body = bench.source_lines(setting["vdd"], code, gcode=gcode, rx=TONES)
    body += """
.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(xdut.in_p) v(xdut.in_n)
tran 100p 600n 300n 100p
let vout = v(out_p) - v(out_n)
let vin = v(xdut.in_p) - v(xdut.in_n)
wrdata tones.txt vout vin
.endc"""
    bench.ngspice("im3", bench.deck("Rudlo IM3: two tones at the trimmed code", body, setting), setting)
    data = read_wrdata(os.path.join(setting["dir"], "tones.txt"), ["time", "vout", "vin"])

    # the tones as the ladder sees them, after the source resistance and the mux
    at_input = [tone_amplitude(data["time"], data["vin"], tone, periods_of=F2 - F1) for tone in (F1, F2)]
    bench.figure("im3_dbc", im3_dbc(data["time"], data["vout"], F1, F2))
    bench.figure("tone_in_mv", 1e3 * min(at_input))
    bench.figure("tone_30mhz_in_mv", 1e3 * at_input[0])
    bench.figure("tone_40mhz_in_mv", 1e3 * at_input[1])
    bench.figure("code_trimmed", code)
    bench.figure("gain_code_trimmed", gcode)


if __name__ == "__main__":
    bench.main(measure)
