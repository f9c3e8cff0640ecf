"""Ladder bench: the drawn ladder's response over the 32 codes, from its extracted netlist."""

import os

import bench
from bench import ac
from bench import read_wrdata


PROBE = "v(outp) - v(outn)"


def sweep(setting):
    """Gain code by bisection, then the mission-mode response at each cutoff code, in one deck.

    Returns the DC gains of the gain codes tried, the gain code and responses {code: (freq, gain_db)}.
    """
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
    control += bench.bisection("gcode", "gains", bench.GAIN_AC, bench.GAIN_BELOW, vdd, probe=PROBE)
    control += bench.pick_gain_code("gains")
    control += bench.set_pins("gcode", "gcode", vdd)
    for code in bench.CODES:
        bench.alter_code(control, "code", code, vdd)
        control += [bench.CUTOFF_AC, f"let gain_db = db({PROBE})", f"wrdata ladder_{code:02d}.txt gain_db",
                    "destroy all"]
    body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"
    parents = ("ip/rudlo_rail.spice", "ip/rudlo_gain_string.spice", "ip/rudlo_gain_reg.spice")
    text = bench.deck("Rudlo ladder: extracted ladder, gain code by bisection and every cutoff code", body, setting,
                      parents=parents)
    log = bench.ngspice("ladder", text, setting)
    gains, gcode = bench.gain_code_of(log, setting)
    responses = {}
    for code in bench.CODES:
        data = read_wrdata(os.path.join(setting["dir"], f"ladder_{code:02d}.txt"), ["frequency", "gain_db"])
        responses[code] = (data["frequency"], data["gain_db"])
    return gains, gcode, responses


def measure(setting):
    _, gcode, responses = sweep(setting)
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
