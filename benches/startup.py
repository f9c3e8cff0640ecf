"""Start-up bench: supply ramp, then the time until reference, rail and ladder stay settled."""

import os

import numpy as np

import bench
from rudlo_meas.wrdata import read_wrdata

RAMP = 200e-9
END = 3e-6
NODES = {"vrep": "v(xdut.xrail.vrep)", "vdda": "v(xdut.vdda)", "vddx": "v(xdut.vddx)", "vcm": "v(vcm)",
         "node1": "v(xdut.xladder.n1p)", "node2": "v(xdut.xladder.n2p)", "out": "v(out_p)"}


def settled_after(time, value, tol=0.01):
    """Time after which value stays within tol of its final value."""
    final = value[-1]
    outside = np.nonzero(np.abs(value - final) > tol * abs(final))[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(value) - 1:
        raise bench.BenchError("not settled by the end of the run")
    return time[outside[-1] + 1]


def measure(setting):
    # codes near the middle of both ranges, where a part trims at typical
    body = bench.source_lines(setting["vdd"], 13, gcode=16, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"])
    body = body.replace(f"Vdd vdd 0 {setting['vdd']}", f"Vdd vdd 0 pwl(0 0 {RAMP} {setting['vdd']})")
    names = list(NODES)
    lets = "\n".join(f"let {name} = {probe}" for name, probe in NODES.items())
    body += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {END} 0 1n uic
{lets}
wrdata ramp.txt {' '.join(names)}
.endc"""
    bench.ngspice("startup", bench.deck("Rudlo start-up from a supply ramp", body, setting), setting)
    data = read_wrdata(os.path.join(setting["dir"], "ramp.txt"), ["time"] + names)
    worst = max(settled_after(data["time"], data[name]) for name in names)
    bench.figure("settle_ns", max(worst - RAMP, 0.0) * 1e9)


if __name__ == "__main__":
    bench.main(measure)
