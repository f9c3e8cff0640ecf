"""Study bench: one cell's large-signal Gm and Go at the node swings of the search's two phases."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import bench  # noqa: E402
from bench import ac  # noqa: E402
from filter import drawn_cell  # noqa: E402
from rudlo_meas.spectrum import im3_dbc  # noqa: E402
from rudlo_meas.wrdata import read_wrdata  # noqa: E402

# tone, amplitude at the tester and pins as in the detect bench
PHASES = {
    "passband": (100e6, 0.0496, 1),
    "cutoff": (264e6, 0.070, 0),
}
AMPLITUDES_MV = (5, 25, 50, 75, 100, 125, 150)  # peak differential at the cell
PERIODS, KEPT = 8, 4
POINTS_PER_PERIOD = 400


# OPERATING POINT
def levels(setting, gcode):
    """vdda, vddx, vcm and the drawn cell's trip point, on rails loaded by the ladder at this gain code."""
    vdd = setting["vdd"]
    pins = "\n".join(f"Vg{bit} g{bit} 0 {vdd * value}" for bit, value in enumerate(bench.bits_of(gcode)))
    body = f"""Vdd vdd 0 {vdd}
Xrail vdda vdda vcm vdd 0 rudlo_rail
Xgreg vddx vddx vdda vdd g0 g1 g2 g3 g4 vdd 0 rudlo_gain_reg
{pins}
Xload lp ln lop lon 0 0 0 0 0 vdd vdda vddx vdd 0 rudlo_ladder
Ecm cm 0 vcm 0 1
Rlp cm lp 200
Rln cm ln 200
Clop lop 0 200f
Clon lon 0 200f
Ecella cella 0 vdda 0 1
Ecellx cellx 0 vddx 0 1
{drawn_cell()}
Xself sn sp sp sn cella cellx 0 rudlo_gm_drawn
.control
set num_threads=1
op
echo levels $&v(vdda) $&v(vddx) $&v(vcm) $&v(sp)
.endc"""
    log = bench.ngspice("levels", bench.deck("Rudlo cell swing: rail levels", body, setting, parents=()), setting)
    found = re.search(r"^levels (\S+) (\S+) (\S+) (\S+)\s*$", log, flags=re.MULTILINE)
    if not found:
        raise bench.BenchError("levels: not printed")
    return dict(zip(("vdda", "vddx", "vcm", "trip"), (float(value) for value in found.groups())))


# NODE SWINGS
def node_swings(setting, codes):
    """Peak differential amplitude and phase of the ladder input and nodes 1 to 3 in each phase, from an AC run."""
    vdd = setting["vdd"]
    nodes = {"input": ("xdut.in_p", "xdut.in_n"), "n1": ("xdut.xladder.n1p", "xdut.xladder.n1n"),
             "n2": ("xdut.xladder.n2p", "xdut.xladder.n2n"), "n3": ("out_p", "out_n")}
    control = ["set num_threads=1"]
    for phase, (frequency, _, gain_phase) in PHASES.items():
        control.append(f"alter vgain_phase dc={vdd * gain_phase}")
        bench.alter_code(control, "code", codes["code"] if phase == "cutoff" else 0, vdd)
        control.append(f"ac lin 1 {frequency} {frequency}")
        for name, (positive, negative) in nodes.items():
            control += [f"let swing_re = real(v({positive}) - v({negative}))",
                        f"let swing_im = imag(v({positive}) - v({negative}))",
                        f"echo swing {phase} {name} $&swing_re $&swing_im"]
        control.append("destroy all")
    body = bench.source_lines(vdd, 0, gcode=codes["gcode"], test=1, rx=["Vrxp sp cm 0", "Vrxn sn cm 0"],
                              tone=["Vtonep tp cm dc 0 ac 0.5", "Vtonen tn cm dc 0 ac -0.5"])
    body += "\n.control\n" + "\n".join(control) + "\n.endc"
    log = bench.ngspice("swings", bench.deck("Rudlo cell swing: node swings in both phases", body, setting), setting)
    swings = {}
    for phase, name, real, imaginary in re.findall(r"^swing (\S+) (\S+) (\S+) (\S+)\s*$", log, flags=re.MULTILINE):
        # the AC drive is 1 V differential at the tester
        swings.setdefault(phase, {})[name] = PHASES[phase][1] * complex(float(real), float(imaginary))
    if any(len(swings.get(phase, {})) != len(nodes) for phase in PHASES):
        raise bench.BenchError("swings: not every node printed")
    return swings


# ONE CELL, LARGE SIGNAL
def cell_lines(index, amplitude, frequency):
    """Three drawn cells on ideal rails at one amplitude: input driven, output driven, and a termination."""
    half = amplitude / 2
    wave = lambda sign: f"dc 0 sin(0 {sign * half:.6g} {frequency:.6g})"  # noqa: E731
    return [f"Vgip{index} gip{index} incm {wave(1)}", f"Vgin{index} gin{index} incm {wave(-1)}",
            f"Xgm{index} gip{index} gin{index} gop{index} gon{index} cella cellx 0 rudlo_gm_drawn",
            f"Vgop{index} gop{index} trip 0", f"Vgon{index} gon{index} trip 0",
            f"Xgo{index} incm incm op{index} on{index} cella cellx 0 rudlo_gm_drawn",
            f"Vop{index} op{index} trip {wave(1)}", f"Von{index} on{index} trip {wave(-1)}",
            f"Xterm{index} tn{index} tp{index} tp{index} tn{index} cella cellx 0 rudlo_gm_drawn",
            f"Vtp{index} tp{index} trip {wave(1)}", f"Vtn{index} tn{index} trip {wave(-1)}"]


def fundamental(time, values, frequency):
    """Complex amplitude of the tone over the last KEPT periods, on a uniform grid."""
    period = 1 / frequency
    grid = time[-1] - KEPT * period + np.arange(KEPT * POINTS_PER_PERIOD) * period / POINTS_PER_PERIOD
    samples = np.interp(grid, time, values)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def describing(setting, level, phase):
    """In-phase Gm, Go and termination conductance of a cell at each amplitude, in S, at the phase's tone.

    Currents are taken as the cell delivers them, so Gm is positive and a lossy cell has positive Go.
    """
    frequency = PHASES[phase][0]
    lines = [f"Vcella cella 0 {level['vdda']:.6f}", f"Vcellx cellx 0 {level['vddx']:.6f}",
             f"Vincm incm 0 {level['vcm']:.6f}", f"Vtrip trip 0 {level['trip']:.6f}", drawn_cell()]
    vectors = []
    for index, amplitude in enumerate(AMPLITUDES_MV):
        lines += cell_lines(index, amplitude * 1e-3, frequency)
        vectors += [f"let gm{index} = vgop{index}#branch - vgon{index}#branch",
                    f"let go{index} = von{index}#branch - vop{index}#branch",
                    f"let term{index} = vtn{index}#branch - vtp{index}#branch"]
    names = [f"{kind}{index}" for index in range(len(AMPLITUDES_MV)) for kind in ("gm", "go", "term")]
    period = 1 / frequency
    body = "\n".join(lines) + f"""
.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {period / 400:.6g} {PERIODS * period:.6g} 0 {period / 400:.6g}
{chr(10).join(vectors)}
wrdata cell_{phase}.txt {' '.join(names)}
.endc"""
    bench.ngspice(f"cell_{phase}", bench.deck(f"Rudlo cell swing: one cell at {phase} tone", body, setting,
                                              parents=()), setting)
    data = read_wrdata(os.path.join(setting["dir"], f"cell_{phase}.txt"), ["time"] + names)
    result = {"gm": [], "go": [], "term": []}
    for index, amplitude in enumerate(AMPLITUDES_MV):
        # drive is +amplitude sin on the positive side, so its fundamental is -j amplitude
        drive = -1j * amplitude * 1e-3
        for kind in result:
            current = fundamental(data["time"], data[f"{kind}{index}"], frequency)
            result[kind].append(float(np.real(current / drive)))
    return {kind: np.array(values) for kind, values in result.items()}


def two_tones(setting, level):
    """IM3 in dBc of a cell's output current into held outputs, two tones of 50 mV peak differential
    each at 30 and 40 MHz as in the IM3 bench, on ideal rails."""
    lines = [f"Vcella cella 0 {level['vdda']:.6f}", f"Vcellx cellx 0 {level['vddx']:.6f}",
             f"Vincm incm 0 {level['vcm']:.6f}", f"Vtrip trip 0 {level['trip']:.6f}", drawn_cell(),
             "Vp1 p1 incm dc 0 sin(0 0.025 30e6)", "Vp ip p1 dc 0 sin(0 0.025 40e6)",
             "Vn1 n1 incm dc 0 sin(0 -0.025 30e6)", "Vn in n1 dc 0 sin(0 -0.025 40e6)",
             "Xcell ip in op on cella cellx 0 rudlo_gm_drawn", "Vop op trip 0", "Von on trip 0"]
    body = "\n".join(lines) + """
.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 300n 0 50p
let current = vop#branch - von#branch
wrdata tones.txt current
.endc"""
    bench.ngspice("tones", bench.deck("Rudlo cell swing: one cell, two tones", body, setting, parents=()), setting)
    data = read_wrdata(os.path.join(setting["dir"], "tones.txt"), ["time", "current"])
    return im3_dbc(data["time"], data["current"], 30e6, 40e6)


# LADDER WITH THE DESCRIBING FUNCTIONS
def ladder_gain(x, gm, go, term):
    """Normalised gain out/in of the ladder at x = f/f3db.

    gm, go and term hold each position's value over the small-signal Gm. The ladder is C1, L2, C3
    = 1, 2, 1, which with ideal cells is Butterworth with its 3 dB point at x = 1.
    """
    s = 1j * x
    matrix = np.array([
        [s + term["t1"] + 2 * go["in"] + go["x21"], gm["x21"], 0],
        [-gm["x12"], 2 * s + go["x12"] + go["x32"], gm["x32"]],
        [0, -gm["x23"], s + term["t3"] + go["x23"]],
    ])
    nodes = np.linalg.solve(matrix, np.array([2 * gm["in"], 0, 0]))
    return nodes[2]


def positions(table, swings, large=("gm", "go")):
    """Each position's Gm, Go and termination, over the small-signal Gm, at its own nodes' swings.

    Quantities left out of large keep their small-signal values, so the change can be split.
    """
    mv = np.array(AMPLITUDES_MV, dtype=float)
    unit = table["gm"][0]

    def at(kind, node):
        value = np.interp(1e3 * abs(swings[node]), mv, table[kind]) if kind in large else table[kind][0]
        return float(value) / unit

    gm = {"in": at("gm", "input"), "x12": at("gm", "n1"), "x21": at("gm", "n2"), "x32": at("gm", "n3"),
          "x23": at("gm", "n2")}
    go = {"in": at("go", "n1"), "x12": at("go", "n2"), "x21": at("go", "n1"), "x32": at("go", "n2"),
          "x23": at("go", "n3")}
    # A termination is a cell whose input swings with its output. Its small-signal value is taken as
    # Gm + Go, and with both quantities large it changes as the crossed cell did.
    term = {"t1": at("gm", "n1") + at("go", "n1"), "t3": at("gm", "n3") + at("go", "n3")}
    if large == ("gm", "go"):
        for key, node in (("t1", "n1"), ("t3", "n3")):
            term[key] = (float(np.interp(1e3 * abs(swings[node]), mv, table["term"])) - table["term"][0]
                         + table["gm"][0] + table["go"][0]) / unit
    return gm, go, term


def measure(setting):
    trim = bench.trim(setting, also=(0,))
    codes = {"code": trim["code"], "gcode": trim["gcode"]}
    cutoffs = {"passband": ac.f3db(*trim["responses"][0]), "cutoff": trim["cutoffs"][codes["code"]]}
    level = levels(setting, codes["gcode"])
    swings = node_swings(setting, codes)
    bench.figure("code", codes["code"])
    bench.figure("gain_code", codes["gcode"])
    for name, value in level.items():
        bench.figure(f"{name}_v", value)
    bench.figure("cell_im3_dbc", two_tones(setting, level))

    for phase in PHASES:
        frequency = PHASES[phase][0]
        table = describing(setting, level, phase)
        for name, swing in swings[phase].items():
            bench.figure(f"{phase}_{name}_mv", 1e3 * abs(swing))
        for index, amplitude in enumerate(AMPLITUDES_MV):
            bench.figure(f"{phase}_gm_{amplitude}mv_ms", 1e3 * table["gm"][index])
            bench.figure(f"{phase}_go_{amplitude}mv_pct", 100 * table["go"][index] / table["gm"][0])
            bench.figure(f"{phase}_term_{amplitude}mv_ms", 1e3 * table["term"][index])

        # the ladder's change of gain from small signal to the tester's amplitude
        x = frequency / cutoffs[phase]
        reference = ladder_gain(x, *positions(table, swings[phase], large=()))
        bench.figure(f"{phase}_f3db_mhz", cutoffs[phase] / 1e6)
        for name, large in (("", ("gm", "go")), ("_gm_only", ("gm",)), ("_go_only", ("go",))):
            change = ladder_gain(x, *positions(table, swings[phase], large=large)) / reference
            bench.figure(f"{phase}_model_change{name}_db", 20 * np.log10(abs(change)))


if __name__ == "__main__":
    bench.main(measure)
