"""Filter bench: mission-mode response over the 32 codes, trimmed figures and cell Go/Gm."""

import os

import bench
from bench import ac


def cell_go_gm(setting):
    """Net DM output conductance of one unit cell on the rail, over its Gm, in percent."""
    body = f"""Vdd vdd 0 {setting['vdd']}
Xrail vdda vdda vcm vdd 0 rudlo_rail
* inputs at vcm, outputs held at the cell's own trip point
* The reference cell has crossed inputs, as a termination, so it is a 1/Gm load and cannot latch.
Xself sn sp sp sn vdda vdda 0 rudlo_gm
Etrip trip 0 sp 0 1
Vip ip vcm dc 0 ac 0.5
Vin in vcm dc 0 ac -0.5
Xgm ip in gp gn vdda vdda 0 rudlo_gm
Vgp gp trip 0
Vgn gn trip 0
Xgo vcm vcm op on vdda vdda 0 rudlo_gm
Vop op trip dc 0 ac 0.5
Von on trip dc 0 ac -0.5
.control
set num_threads=1
ac lin 1 1k 1k
let gm = real(vgp#branch - vgn#branch)
* a branch current is positive into the source's + node, so current drawn by the cell is negative
let go = real(von#branch - vop#branch)
print gm go
.endc"""
    log = bench.ngspice("cell", bench.deck("Rudlo cell Go/Gm on the rail", body, setting, parents=("ip/rudlo_gm.spice",)), setting)
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("gm", "go"):
            values[parts[0].strip()] = float(parts[1])
    if set(values) != {"gm", "go"}:
        raise bench.BenchError("cell Go/Gm: gm or go not printed")
    return values["gm"], values["go"]


def measure(setting):
    responses = bench.code_sweep(setting)
    cutoffs = bench.cutoffs_of(responses)
    code = bench.trimmed_code(cutoffs)
    freq, gain = responses[code]

    bench.figure("f3db_trimmed_mhz", cutoffs[code] / 1e6)
    bench.figure("trim_step_pct", ac.max_trim_step_pct(cutoffs))
    bench.figure("attenuation_528_db", ac.attenuation_db(freq, gain, 528e6))
    bench.figure("dc_gain_db", ac.dc_gain_db(freq, gain))
    bench.figure("code_trimmed", code)
    bench.figure("f3db_code0_mhz", cutoffs[0] / 1e6)
    bench.figure("f3db_code31_mhz", cutoffs[31] / 1e6)
    bench.figure("trim_reach", cutoffs[0] / cutoffs[31])

    gm, go = cell_go_gm(setting)
    bench.figure("cell_gm_ms", gm * 1e3)
    bench.figure("cell_go_gm_pct", 100 * go / gm)

    with open(os.path.join(setting["dir"], "cutoffs.txt"), "w") as handle:
        handle.writelines(f"{index} {value:.6e}\n" for index, value in enumerate(cutoffs))


if __name__ == "__main__":
    bench.main(measure)
