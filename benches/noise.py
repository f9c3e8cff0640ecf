"""Noise bench: trim, then .noise at the output from 1 to 264 MHz."""

import os

import bench
from rudlo_meas.noise import integrated_rms
from rudlo_meas.wrdata import read_wrdata


def measure(setting):
    trim = bench.trim(setting)
    code, gcode = trim["code"], trim["gcode"]
    # KLU breaks .noise, so the default solver stays
    body = bench.source_lines(setting["vdd"], code, gcode=gcode) + """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) vrxp dec 50 1e6 300e6
setplot noise1
wrdata density.txt onoise_spectrum
.endc"""
    bench.ngspice("noise", bench.deck("Rudlo output noise at the trimmed code", body, setting, klu=False), setting)
    data = read_wrdata(os.path.join(setting["dir"], "density.txt"), ["frequency", "onoise_spectrum"])
    rms = integrated_rms(data["frequency"], data["onoise_spectrum"], 1e6, 264e6)
    bench.figure("noise_uv", rms * 1e6)
    bench.figure("code_trimmed", code)
    bench.figure("gain_code_trimmed", gcode)


if __name__ == "__main__":
    bench.main(measure)
