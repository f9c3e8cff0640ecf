"""Model bench: the ladder model's cutoff from block simulations against the whole circuit's at codes 0, 16 and 31."""

import math
import os

import bench
import filter as filter_bench
from bench import ac
from rudlo_model import ladder
from rudlo_model import parameters as extract

CODES = (0, 16, 31)
# The extracted ladder is flat, so the trim bank comes from its schematic, as the cell does in the filter bench.
BLOCKS = ("ip/rudlo_trim_bank.spice",)
PROBE_HZ = 264e6  # the capacitances are read at the cutoff

# per-side values printed by the block deck
CAPACITANCES = ("c_in", "c_out", "c_mim", "c_detector", "c_bank_00", "c_bank_31")


def block_lines(setting, gcode):
    """A deck of the blocks at the trimmed gain code: one cell's input and output, a trim bank, a MIM unit, a detector."""
    vdd = setting["vdd"]
    gain_pins = "\n".join(f"Vg{bit} g{bit} 0 {vdd * value}" for bit, value in enumerate(bench.bits_of(gcode)))
    bank_pins = "\n".join(f"Vk{bit} k{bit} 0 0" for bit in range(5))
    omega = 2 * math.pi * PROBE_HZ
    control = ["set num_threads=1"]
    for code in (0, 31):
        bench.alter_code(control, "k", code, vdd)
        control += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                    f"let c_bank_{code:02d} = imag(vbn#branch - vbp#branch) / {omega:.10g}"]
        if code == 0:
            control += [f"let c_in = imag(vin#branch - vip#branch) / {omega:.10g}",
                        f"let c_out = imag(von#branch - vop#branch) / {omega:.10g}",
                        f"let c_mim = imag(-vmu#branch) / {omega:.10g}",
                        f"let c_detector = imag(vdn#branch - vdp#branch) / {omega:.10g}",
                        "print c_in c_out c_mim c_detector"]
        control += [f"print c_bank_{code:02d}", "destroy all"]
    control = "\n".join(control)
    return f"""Vdd vdd 0 {vdd}
Xrail vdda vdda vcm vdd 0 rudlo_rail
Xgreg vddx vddx vdda vdd g0 g1 g2 g3 g4 vdd 0 rudlo_gain_reg
{gain_pins}
* rails loaded by the ladder, as in the filter bench's cell deck
Xload lp ln lop lon 0 0 0 0 0 vdd vdda vddx vdd 0 rudlo_ladder
Ecm cm 0 vcm 0 1
Rlp cm lp 200
Rln cm ln 200
Clop lop 0 200f
Clon lon 0 200f
Ecella cella 0 vdda 0 1
Ecellx cellx 0 vddx 0 1
{filter_bench.drawn_cell()}
* every node under test sits at the cells' own trip point
Xself sn sp sp sn cella cellx 0 rudlo_gm_drawn
Etrip trip 0 sp 0 1

* CELL INPUT, OUTPUTS HELD
Vip ip trip dc 0 ac 0.5
Vin in trip dc 0 ac -0.5
Xcin ip in hp hn cella cellx 0 rudlo_gm_drawn
Vhp hp trip 0
Vhn hn trip 0

* CELL OUTPUT, INPUTS HELD
Xcout trip trip op on cella cellx 0 rudlo_gm_drawn
Vop op trip dc 0 ac 0.5
Von on trip dc 0 ac -0.5

* TRIM BANK, HALF-LSB UNIT ON
{bank_pins}
Xbank bp bn k0 k1 k2 k3 k4 vdd vdd 0 rudlo_trim_bank
Vbp bp trip dc 0 ac 0.5
Vbn bn trip dc 0 ac -0.5

* FIXED MIM UNIT
XFu mu 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
Vmu mu trip dc 0 ac 1

* OUTPUT DETECTOR, POWERED DOWN AS IN MISSION MODE
Xdet dp dn denv dref 0 0 vdd 0 rudlo_detector
Vdp dp trip dc 0 ac 0.5
Vdn dn trip dc 0 ac -0.5
.control
{control}
.endc"""


def ladder_netlist(setting):
    with open(setting["netlist"]) as handle:
        return extract.subcircuit(handle.read(), "rudlo_ladder")


def check_topology():
    """The model's node equations hold the ladder's schematic: cell pins and banks on each node."""
    with open(os.path.join(bench.ROOT, "ip", "rudlo_ladder.spice")) as handle:
        lines = extract.subcircuit(handle.read(), "rudlo_ladder")
    pins = tuple(zip(ladder.CELL_INPUTS, ladder.CELL_OUTPUTS))
    if extract.cell_pins(lines) != pins or extract.bank_count(lines) != ladder.BANKS:
        raise bench.BenchError(f"the ladder has cell pins {extract.cell_pins(lines)} and banks "
                               f"{extract.bank_count(lines)}, the model {pins} and {ladder.BANKS}")


def next_stage(setting):
    """Per-side load of the bench's next stage on out_p, from the deck that the transistor run uses."""
    lines = [line for line in bench.source_lines(setting["vdd"], 0).splitlines() if line.startswith("C")]
    loads = [extract.value_of(line.split()[3]) for line in lines if line.split()[1] == "out_p"]
    if len(loads) != 1:
        raise bench.BenchError(f"{len(loads)} next-stage capacitors on out_p in the bench's deck")
    return loads[0]


def measure(setting):
    check_topology()

    # TRANSISTORS
    trim = bench.trim(setting, cutoff=False, also=CODES, name="model_trim")
    gcode = trim["gcode"]
    transistor = {code: ac.f3db(*trim["responses"][code]) for code in CODES}

    # BLOCKS
    gm, go = filter_bench.cell_go_gm(setting, (gcode,))[gcode]
    log = bench.ngspice("blocks", bench.deck("Rudlo model blocks: cell, trim bank, MIM and detector capacitance",
                                             block_lines(setting, gcode), setting, parents=BLOCKS), setting)
    values = extract.printed(log, CAPACITANCES)
    lines = ladder_netlist(setting)
    parameters = ladder.Parameters(
        gm=gm, go=go, c_in=values["c_in"], c_out=values["c_out"], c_mim=values["c_mim"],
        c_bank0=values["c_bank_00"], c_bank31=values["c_bank_31"],
        fixed_units=extract.fixed_mim_units(lines), wire=extract.wire_capacitance(lines),
        load=next_stage(setting) + values["c_detector"])

    # MODEL AGAINST TRANSISTORS
    errors = []
    for code in CODES:
        model = ladder.cutoff(parameters, code)
        errors.append(abs(model - transistor[code]) / transistor[code])
        bench.figure(f"model_code{code}_mhz", model / 1e6)
        bench.figure(f"transistor_code{code}_mhz", transistor[code] / 1e6)
    bench.figure("cutoff_error_pct", 100 * max(errors))

    bench.figure("gain_code_trimmed", gcode)
    bench.figure("gm_ms", gm * 1e3)
    bench.figure("go_gm_pct", 100 * go / gm)
    for name in ("c_in", "c_out", "c_mim", "c_bank0", "c_step", "load"):
        bench.figure(f"{name}_ff", getattr(parameters, name) * 1e15)
    for index in range(3):
        bench.figure(f"fixed_units_{index + 1}", parameters.fixed_units[index])
        bench.figure(f"wire_{index + 1}_ff", parameters.wire[index] * 1e15)
    for code in CODES:
        nodes = ladder.node_capacitance(parameters, code)
        for index in range(3):
            bench.figure(f"node{index + 1}_code{code}_pf", nodes[index] * 1e12)


if __name__ == "__main__":
    bench.main(measure)
