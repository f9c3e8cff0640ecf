"""Filter bench: gain code, then mission-mode response over the 32 cutoff codes, trimmed figures and cell Go/Gm."""

import os
import re

import bench
from bench import ac
from layout.rudlo_ladder import GM as DRAWN

DEVICE = re.compile(r"^X([NP])([1-6])(\w*) (\S+ \S+ \S+ \S+) (\S+) w=(\S+) l=(\S+) ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)")
ROLE = {"1": "input", "2": "input", "3": "cross", "4": "diode", "5": "diode", "6": "cross"}


def drawn_cell():
    """rudlo_gm as the ladder draws it: each device split into fingers of the layout's size table.

    A transistor of the layout may be split between schematic devices (the cross-coupled pfets
    on vdda and on vddx), so each device takes a whole number of the drawn fingers, and the
    devices of one transistor must add up to its drawn width.
    """
    lines, widths = [], {}
    with open(os.path.join(bench.ROOT, "ip", "rudlo_gm.spice")) as handle:
        for line in handle:
            if line.startswith((".subckt", ".ends")):
                lines.append(line.strip().replace("rudlo_gm", "rudlo_gm_drawn"))
                continue
            found = DEVICE.match(line)
            if not found:
                continue
            side, index, part, nodes, model, width, length, *diffusion = found.groups()
            drawn_width, drawn_length, drawn_fingers = DRAWN[ROLE[index]][side.lower()]
            finger_width = drawn_width / drawn_fingers
            fingers = round(float(width) / finger_width)
            if (fingers < 1 or abs(fingers * finger_width - float(width)) > 1e-6
                    or abs(float(length) - drawn_length) > 1e-6):
                raise bench.BenchError(f"cell Go/Gm: X{side}{index}{part} is w={width} l={length} in rudlo_gm, "
                                       f"not whole fingers of w={finger_width:g} l={drawn_length} in the layout")
            ad, area_source, pd, ps = (float(value) / fingers for value in diffusion)
            lines += [f"X{side}{index}{part}f{finger} {nodes} {model} w={finger_width:g} l={length} "
                      f"ad={ad:g} as={area_source:g} pd={pd:g} ps={ps:g}" for finger in range(fingers)]
            widths[side + index] = widths.get(side + index, 0.0) + float(width)
    for side in "NP":
        for index in ROLE:
            drawn_width = DRAWN[ROLE[index]][side.lower()][0]
            if abs(widths.get(side + index, 0.0) - drawn_width) > 1e-6:
                raise bench.BenchError(f"cell Go/Gm: X{side}{index} adds up to w={widths.get(side + index, 0.0):g} "
                                       f"in rudlo_gm but w={drawn_width:g} in the layout")
    return "\n".join(lines)


def cell_go_gm(setting, gcodes):
    """Net DM output conductance of one unit cell on the rails at each gain code, and its Gm; returns {gcode: (gm, go)}."""
    vdd = setting["vdd"]
    gain_pins = "\n".join(f"Vg{bit} g{bit} 0 0" for bit in range(5))
    control = []
    for gcode in gcodes:
        bench.alter_code(control, "g", gcode, vdd)
        control += ["ac lin 1 1k 1k", "let gm = real(vgp#branch - vgn#branch)",
                    "* a branch current is positive into the source's + node, so current drawn by the cell is negative",
                    "let go = real(von#branch - vop#branch)", f"echo cell at gain code {gcode}", "print gm go",
                    "destroy all"]
    control = "\n".join(control)
    body = f"""Vdd vdd 0 {vdd}
Xrail vdda vdda vcm vdd 0 rudlo_rail
Xgreg vddx vddx vdda vdd g0 g1 g2 g3 g4 vdd 0 rudlo_gain_reg
{gain_pins}
* The ladder alone loads both regulators, as in the product. The cells under test sit on copies of
* vdda and vddx, because their own current would pull a regulator near dropout off its ladder value.
Xload lp ln lop lon 0 0 0 0 0 vdd vdda vddx vdd 0 rudlo_ladder
Ecm cm 0 vcm 0 1
Rlp cm lp 200
Rln cm ln 200
Clop lop 0 200f
Clon lon 0 200f
Ecella cella 0 vdda 0 1
Ecellx cellx 0 vddx 0 1
* The cells under test are built with the ladder's fingers. The models vary with the width of each
* finger, so the single wide devices of rudlo_gm move Go/Gm by up to 0.2% from the drawn cells.
{drawn_cell()}
* inputs at vcm, outputs held at the cell's own trip point
* The reference cell has crossed inputs, as a termination, so it is a 1/Gm load and cannot latch.
Xself sn sp sp sn cella cellx 0 rudlo_gm_drawn
Etrip trip 0 sp 0 1
Vip ip vcm dc 0 ac 0.5
Vin in vcm dc 0 ac -0.5
Xgm ip in gp gn cella cellx 0 rudlo_gm_drawn
Vgp gp trip 0
Vgn gn trip 0
Xgo vcm vcm op on cella cellx 0 rudlo_gm_drawn
Vop op trip dc 0 ac 0.5
Von on trip dc 0 ac -0.5
.control
set num_threads=1
{control}
.endc"""
    log = bench.ngspice("cell", bench.deck("Rudlo cell Go/Gm at gain codes", body, setting, parents=()), setting)
    results, gcode, values = {}, None, {}
    for line in log.splitlines():
        found = re.match(r"^cell at gain code (\d+)\s*$", line)
        if found:
            gcode, values = int(found.group(1)), {}
            continue
        parts = line.split("=")
        if gcode is not None and len(parts) == 2 and parts[0].strip() in ("gm", "go"):
            values[parts[0].strip()] = float(parts[1])
            if set(values) == {"gm", "go"}:
                results[gcode] = (values["gm"], values["go"])
    if set(results) != set(gcodes):
        raise bench.BenchError(f"cell Go/Gm: printed at gain codes {sorted(results)} of {sorted(set(gcodes))}")
    return results


def trimmed_figures(cutoffs, responses, code, gcode):
    """Figures of the trimmed response and of the range's ends; cutoffs and responses are keyed by code."""
    freq, gain = responses[code]
    bench.figure("f3db_trimmed_mhz", cutoffs[code] / 1e6)
    bench.figure("attenuation_528_db", ac.attenuation_db(freq, gain, 528e6))
    bench.figure("dc_gain_db", ac.dc_gain_db(freq, gain))
    bench.figure("code_trimmed", code)
    bench.figure("f3db_code0_mhz", cutoffs[0] / 1e6)
    bench.figure("f3db_code31_mhz", cutoffs[31] / 1e6)
    bench.figure("trim_reach", cutoffs[0] / cutoffs[31])
    bench.figure("gain_code_trimmed", gcode)


def measure_sample(setting):
    """Under a mismatch sample: the trimmed figures and the cutoffs at codes 0 and 31, from the trim by bisection.

    Of the filter's figures only f3db_trimmed_mhz is judged under mismatch, and f3db_code0_mhz gives the
    untrimmed spread. Trim step, gain step and cell Go/Gm are judged at the corners, where the full sweeps
    run. The bisection picks the full sweeps' codes at every sample of the CI run of f864775.
    """
    codes = bench.trim(setting, also=(0, 31))
    cutoffs = dict(codes["cutoffs"])
    cutoffs.update({end: ac.f3db(*codes["responses"][end]) for end in (0, 31)})
    trimmed_figures(cutoffs, codes["responses"], codes["code"], codes["gcode"])


def measure(setting):
    if setting["sample"]:
        measure_sample(setting)
        return
    gains, gcode, responses = bench.sweeps(setting)
    cutoffs = bench.cutoffs_of(responses)
    code = bench.trimmed_code(cutoffs)
    trimmed_figures(cutoffs, responses, code, gcode)
    bench.figure("trim_step_pct", ac.max_trim_step_pct(cutoffs))

    bench.figure("dc_gain_gcode0_db", gains[0])
    bench.figure("dc_gain_gcode31_db", gains[31])
    bench.figure("gain_step_db", max(abs(gains[index + 1] - gains[index]) for index in range(31)))
    cells = cell_go_gm(setting, (0, 31, gcode))
    for label, at in (("gcode0", 0), ("gcode31", 31), (None, gcode)):
        gm, go = cells[at]
        suffix = f"_{label}" if label else ""
        bench.figure(f"cell_go_gm{suffix}_pct", 100 * go / gm)
        if label is None:
            bench.figure("cell_gm_ms", gm * 1e3)

    with open(os.path.join(setting["dir"], "cutoffs.txt"), "w") as handle:
        handle.writelines(f"{index} {value:.6e}\n" for index, value in enumerate(cutoffs))
    with open(os.path.join(setting["dir"], "gains.txt"), "w") as handle:
        handle.writelines(f"{index} {gains[index]:.6f}\n" for index in sorted(gains))


if __name__ == "__main__":
    bench.main(measure)
