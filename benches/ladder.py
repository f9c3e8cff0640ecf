"""Ladder bench: the drawn ladder's response over the 32 codes, from its extracted netlist."""

import os

import bench
from bench import ac
from bench import read_wrdata


def sweep(setting, codes=bench.CODES, points=100):
    """Mission-mode AC response at each code; returns {code: (freq, gain_db)}."""
    vdd = setting["vdd"]
    # The rail's schematic supplies vdda and vcm; it is the bench's supply, not part of the drawn
    # ladder. vddx sits on vdda, which is gain code 0 of the vddx regulator (the least cell loss),
    # because that regulator is not in the project yet.
    lines = [f"Vdd vdd 0 {vdd}", "Xrail vdda vdda vcm vdd 0 rudlo_rail",
             "* mixer side: senses vcm and drives its own common mode", "Ecm cm 0 vcm 0 1",
             "Vrxp sp cm dc 0 ac 0.5", "Vrxn sn cm dc 0 ac -0.5", "Rrxp sp inp 200", "Rrxn sn inn 200"]
    lines += [f"Vcode{bit} b{bit} 0 0" for bit in range(5)]
    lines += [f"Vhalf half 0 {vdd}",
              "Xdut inp inn outp outn b0 b1 b2 b3 b4 half vdda vdda vdd 0 rudlo_ladder",
              "* next stage", "Cloadp outp 0 200f", "Cloadn outn 0 200f"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        for bit in range(5):
            control.append(f"alter vcode{bit} dc={vdd if (code >> bit) & 1 else 0}")
        control.append(f"ac dec {points} 1e6 2e9")
        control.append("let gain_db = db(v(outp) - v(outn))")
        control.append(f"wrdata ladder_{code:02d}.txt gain_db")
        control.append("destroy all")
    body = "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc"
    text = bench.deck("Rudlo ladder: extracted ladder at each code", body, setting, parents=("ip/rudlo_rail.spice",))
    bench.ngspice("ladder", text, setting)
    result = {}
    for code in codes:
        data = read_wrdata(os.path.join(setting["dir"], f"ladder_{code:02d}.txt"), ["frequency", "gain_db"])
        result[code] = (data["frequency"], data["gain_db"])
    return result


def measure(setting):
    responses = sweep(setting)
    cutoffs = bench.cutoffs_of(responses)
    code = bench.trimmed_code(cutoffs)
    freq, gain = responses[code]

    bench.figure("f3db_trimmed_mhz", cutoffs[code] / 1e6)
    bench.figure("code_trimmed", code)
    bench.figure("f3db_code0_mhz", cutoffs[0] / 1e6)
    bench.figure("f3db_code31_mhz", cutoffs[31] / 1e6)
    bench.figure("trim_step_pct", ac.max_trim_step_pct(cutoffs))
    bench.figure("dc_gain_db", ac.dc_gain_db(freq, gain))
    bench.figure("attenuation_528_db", ac.attenuation_db(freq, gain, 528e6))

    with open(os.path.join(setting["dir"], "cutoffs.txt"), "w") as handle:
        handle.writelines(f"{index} {value:.6e}\n" for index, value in enumerate(cutoffs))


if __name__ == "__main__":
    bench.main(measure)
