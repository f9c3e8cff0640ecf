"""IM3 bench: trim, then two tones at 30 and 40 MHz of 50 mV peak differential each."""

import os

import bench
from rudlo_meas.spectrum import im3_dbc
from rudlo_meas.wrdata import read_wrdata

# each side carries half of the 50 mV peak differential of each tone
TONES = ["Vrxp sp1 cm dc 0 sin(0 12.5m 30e6)", "Vrxp2 sp sp1 dc 0 sin(0 12.5m 40e6)",
         "Vrxn sn1 cm dc 0 sin(0 -12.5m 30e6)", "Vrxn2 sn sn1 dc 0 sin(0 -12.5m 40e6)"]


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
tran 50p 600n 300n 50p
let vout = v(out_p) - v(out_n)
wrdata tones.txt vout
.endc"""
    bench.ngspice("im3", bench.deck("Rudlo IM3: two tones at the trimmed code", body, setting), setting)
    data = read_wrdata(os.path.join(setting["dir"], "tones.txt"), ["time", "vout"])
    bench.figure("im3_dbc", im3_dbc(data["time"], data["vout"], 30e6, 40e6))
    bench.figure("code_trimmed", code)
    bench.figure("gain_code_trimmed", gcode)


if __name__ == "__main__":
    bench.main(measure)
