"""Ladder bench: the drawn ladder's response over the 32 codes, from its extracted netlist."""

import os

import bench
from bench import ac
from bench import read_wrdata


def sweep(setting, name, codes, gcodes, start=1e6, stop=2e9, points=100):
    """Mission-mode AC response at each (code, gain code) pair; returns {(code, gcode): (freq, gain_db)}."""
    vdd = setting["vdd"]
    # The rail and the gain regulator are the bench's supplies, from their schematics; they are not
    # part of the drawn ladder.
    lines = [f"Vdd vdd 0 {vdd}", "Xrail vdda vdda vcm vdd 0 rudlo_rail",
             "Xgreg vddx vddx vdda vdd vgcode0 vgcode1 vgcode2 vgcode3 vgcode4 vdd 0 rudlo_gain_reg",
             "* mixer side: senses vcm and drives its own common mode", "Ecm cm 0 vcm 0 1",
             "Vrxp sp cm dc 0 ac 0.5", "Vrxn sn cm dc 0 ac -0.5", "Rrxp sp inp 200", "Rrxn sn inn 200"]
    lines += [f"Vcode{bit} b{bit} 0 0" for bit in range(5)]
    lines += [f"Vgcode{bit} vgcode{bit} 0 0" for bit in range(5)]
    lines += [f"Vhalf half 0 {vdd}",
              "Xdut inp inn outp outn b0 b1 b2 b3 b4 half vdda vddx vdd 0 rudlo_ladder",
              "* next stage", "Cloadp outp 0 200f", "Cloadn outn 0 200f"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    pairs = [(code, gcode) for gcode in gcodes for code in codes]
    for code, gcode in pairs:
        bench.alter_code(control, "code", code, vdd)
        bench.alter_code(control, "gcode", gcode, vdd)
        control.append(f"ac dec {points} {start} {stop}")
        control.append("let gain_db = db(v(outp) - v(outn))")
        control.append(f"wrdata {name}_{code:02d}_{gcode:02d}.txt gain_db")
        control.append("destroy all")
    body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"
    parents = ("ip/rudlo_rail.spice", "ip/rudlo_gain_string.spice", "ip/rudlo_gain_reg.spice")
    text = bench.deck(f"Rudlo ladder: extracted ladder, {name}", body, setting, parents=parents)
    bench.ngspice(name, text, setting)
    result = {}
    for code, gcode in pairs:
        data = read_wrdata(os.path.join(setting["dir"], f"{name}_{code:02d}_{gcode:02d}.txt"), ["frequency", "gain_db"])
        result[(code, gcode)] = (data["frequency"], data["gain_db"])
    return result


def measure(setting):
    dc = sweep(setting, "gains", [0], bench.CODES, stop=2e6, points=10)
    gains = {gcode: ac.dc_gain_db(*dc[(0, gcode)]) for (_, gcode) in dc}
    gcode = bench.trimmed_gain_code(gains)
    swept = sweep(setting, "ladder", bench.CODES, [gcode])
    responses = {code: swept[(code, gcode)] for code in bench.CODES}
    cutoffs = bench.cutoffs_of(responses)
    code = bench.trimmed_code(cutoffs)
    freq, gain = responses[code]

    bench.figure("f3db_trimmed_mhz", cutoffs[code] / 1e6)
    bench.figure("code_trimmed", code)
    bench.figure("gain_code_trimmed", gcode)
    bench.figure("f3db_code0_mhz", cutoffs[0] / 1e6)
    bench.figure("f3db_code31_mhz", cutoffs[31] / 1e6)
    bench.figure("trim_step_pct", ac.max_trim_step_pct(cutoffs))
    bench.figure("dc_gain_db", ac.dc_gain_db(freq, gain))
    bench.figure("attenuation_528_db", ac.attenuation_db(freq, gain, 528e6))

    with open(os.path.join(setting["dir"], "cutoffs.txt"), "w") as handle:
        handle.writelines(f"{index} {value:.6e}\n" for index, value in enumerate(cutoffs))


if __name__ == "__main__":
    bench.main(measure)
