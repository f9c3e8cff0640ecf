"""Shared plumbing of the command benches: decks, ngspice runs, figures."""

import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from rudlo_meas import ac, crossing  # noqa: E402
from rudlo_meas.wrdata import read_wrdata  # noqa: E402

TARGET_HZ = 264e6
CODES = range(32)
PARENTS = ("ip/rudlo_top.spice",)
GAIN_AC = "ac dec 10 1e6 2e6"
CUTOFF_AC = "ac dec 100 1e6 2e9"


class BenchError(RuntimeError):
    pass


def corner():
    """Settings that signoff passes to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "name": os.environ["SIGNOFF_CORNER"],
        # set, and not empty, only in a mismatch sample's run
        "sample": bool(os.environ.get("SIGNOFF_SEED")),
    }


def warped(frequency, step):
    """The frequency at which the circuit answers as a trapezoidal transient at this fixed step
    answers a tone at frequency: the bilinear map, tan(pi f h) / (pi h), a little higher."""
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def prewarped(frequency, step):
    """The source frequency at which a trapezoidal transient at this fixed step answers as the
    circuit answers at frequency: the inverse of warped."""
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def deck(title, body, setting, parents=PARENTS, klu=True):
    """A deck of the whole circuit (or of parents) at the corner.

    KLU solves the same equations as ngspice's default Sparse 1.3 and took about two thirds of
    the CPU time in the detect bench's transients (doc/notes/ci_time.md); ngspice's noise
    analysis does not run with it.
    """
    includes = [".options klu"] if klu else []
    includes += [f".include {setting['header']}", f".include {setting['netlist']}"]
    includes += [f".include {os.path.join(ROOT, parent)}" for parent in parents]
    return "\n".join([title] + includes + [body, ".end", ""])


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector|singular matrix|"
                   r"timestep too small|could not find a valid modelname", re.IGNORECASE | re.MULTILINE)


def ngspice(name, text, setting):
    """Run one deck in the corner's folder; any error ends the bench."""
    path = os.path.join(setting["dir"], name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=setting["dir"])
    log = run.stdout + run.stderr
    with open(os.path.join(setting["dir"], name + ".log"), "w") as handle:
        handle.write(log)
    found = ERROR.search(log)
    if run.returncode != 0 or found:
        reason = found.group(0) if found else "exit %d" % run.returncode
        raise BenchError(f"ngspice {name}: {reason} (see {name}.log)")
    return log


def figure(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(5)]


def source_lines(vdd, code, gcode=0, test=0, rx=None, tone=None, gain_phase=0, ghalf=1):
    """Supplies, pins and a differential rx source of 200 ohm a side, its CM taken from vcm.

    The mixer and the tester sense vcm and drive their own CM (node cm), because vcm is a
    high-impedance reference that must not carry the sources' current.

    rx replaces the default AC drive with other source lines between sp, sn and cm;
    tone likewise replaces the idle tester pads between tp, tn and cm.
    The pins' sources are named Vcode0..4, Vgcode0..4, Vtest, Vgain_phase, Vghalf and Vreset.
    """
    lines = [f"Vdd vdd 0 {vdd}", "Ecm cm 0 vcm 0 1"]
    lines += [f"Vcode{bit} code{bit} 0 {vdd * value}" for bit, value in enumerate(bits_of(code))]
    lines += [f"Vgcode{bit} gcode{bit} 0 {vdd * value}" for bit, value in enumerate(bits_of(gcode))]
    lines += [f"Vtest test 0 {vdd * test}", f"Vgain_phase gain_phase 0 {vdd * gain_phase}",
              f"Vghalf ghalf 0 {vdd * ghalf}", "Vreset cmp_reset 0 0"]
    lines += rx if rx is not None else ["Vrxp sp cm dc 0 ac 0.5", "Vrxn sn cm dc 0 ac -0.5"]
    lines += ["Rrxp sp rx_p 200", "Rrxn sn rx_n 200"]
    if tone is None:
        lines += ["Vtonep tp cm 0", "Vtonen tn cm 0"]
    else:
        lines += tone
    lines += ["Rtonep tp tone_p 50", "Rtonen tn tone_n 50"]
    lines += ["Xdut rx_p rx_n tone_p tone_n out_p out_n vcm code0 code1 code2 code3 code4",
              "+ gcode0 gcode1 gcode2 gcode3 gcode4 test gain_phase ghalf cmp_reset cmp vdd 0 rudlo_top",
              "* next stage", "Cloadp out_p 0 200f", "Cloadn out_n 0 200f"]
    return "\n".join(lines)


def alter_code(control, name, code, vdd):
    """Control lines that set a 5-bit pin group (code or gcode) between analyses."""
    control += [f"alter v{name}{bit} dc={vdd * value}" for bit, value in enumerate(bits_of(code))]


def sweep_lines(group, name, codes, analysis, vdd):
    """Control lines that run one analysis at each code of a pin group and write {name}_{code:02d}.txt."""
    control = []
    for code in codes:
        alter_code(control, group, code, vdd)
        control += [analysis, "let gain_db = db(v(out_p) - v(out_n))", f"wrdata {name}_{code:02d}.txt gain_db"]
        if group == "gcode":
            control.append(f"let dc_gains[{code}] = gain_db[0]")
        control.append("destroy all")
    return control


def sweeps(setting):
    """DC gain at every gain code, then the response at every cutoff code at the gain code nearest 0 dB, in one deck.

    Returns gains {gcode: dB}, the gain code and responses {code: (freq, dB)}.
    """
    vdd = setting["vdd"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "let dc_gains = vector(32) * 0"]
    control += sweep_lines("gcode", "gains", CODES, GAIN_AC, vdd)
    # nearest 0 dB, a tie to the lower code as in trimmed_gain_code
    control += ["let gcode = 0", "let index = 1", "while index < 32",
                "if abs(dc_gains[index]) < abs(dc_gains[gcode])", "let gcode = index", "end",
                "let index = index + 1", "end", "echo gain code picked $&gcode"]
    control += set_pins("gcode", "gcode", vdd)
    control += sweep_lines("code", "codes", CODES, CUTOFF_AC, vdd)
    body = source_lines(vdd, 0) + "\n.control\n" + "\n".join(control) + "\n.endc"
    log = ngspice("sweeps", deck("Rudlo sweeps: DC gain at each gain code, response at each cutoff code", body, setting),
                  setting)

    gains = {}
    for gcode in CODES:
        data = read_wrdata(os.path.join(setting["dir"], f"gains_{gcode:02d}.txt"), ["frequency", "gain_db"])
        gains[gcode] = ac.dc_gain_db(data["frequency"], data["gain_db"])
    gcode = trimmed_gain_code(gains)
    picked = re.search(r"^gain code picked (\d+)\s*$", log, flags=re.MULTILINE)
    if not picked or int(picked.group(1)) != gcode:
        raise BenchError(f"sweeps: the deck picked gain code {picked.group(1) if picked else 'none'}, "
                         f"the gains give {gcode}")
    responses = {}
    for code in CODES:
        data = read_wrdata(os.path.join(setting["dir"], f"codes_{code:02d}.txt"), ["frequency", "gain_db"])
        responses[code] = (data["frequency"], data["gain_db"])
    return gains, gcode, responses


def cutoffs_of(responses):
    return [ac.f3db(*responses[code]) for code in sorted(responses)]


def trimmed_code(cutoffs):
    return ac.best_code(cutoffs, TARGET_HZ)


def trimmed_gain_code(gains):
    """The gain code whose DC gain is nearest 0 dB: what phase G does with an ideal detector."""
    return min(gains, key=lambda gcode: abs(gains[gcode]))


# TRIM BY BISECTION
# One deck bisects for the gain code, picks it and then bisects for the cutoff code, so the models and
# the netlist load once.

# at or below 0 dB
GAIN_BELOW = ["let below = gain_db[0] le 0"]

# The cutoff is at or below the target exactly when ac.f3db says so: the gain falls through the
# -3.0103 dB level below the target, or its log-frequency interpolation at the target is at or below it.
CUTOFF_BELOW = [
    "let freq = real(frequency)",
    "let level = gain_db[0] - 10 * log10(2)",
    f"let k = floor(mean(freq lt {TARGET_HZ:g}) * length(freq) + 0.5) - 1",
    f"let early = mean((gain_db le level) * (freq lt {TARGET_HZ:g}))",
    f"let at = gain_db[k] + (gain_db[k + 1] - gain_db[k]) * ln({TARGET_HZ:g} / freq[k]) / ln(freq[k + 1] / freq[k])",
    "let below = ((early gt 0) + (at le level)) gt 0",
]


def set_pins(group, code_vector, vdd):
    """Control lines that set a 5-bit pin group from a vector of the deck."""
    lines = []
    for bit in range(5):
        lines.append(f"let pin = {vdd} * (floor({code_vector} / {2 ** bit}) % 2)")
        lines.append(f"alter v{group}{bit} dc = $&pin")
    return lines


def bisection(group, name, analysis, below, vdd, probe="v(out_p) - v(out_n)"):
    """Control lines that find the lowest code of a pin group whose figure is at or below its target.

    The figure falls as the code rises. After the bisection the codes on both sides of the crossing
    are tried too. Each code tried is written to {name}_{code}.txt and echoed as "{name} tried {code}",
    its DC gain kept in {name}_dc, and the crossing is left in {name}_low.
    """
    lines = [f"let {name}_low = 0", f"let {name}_high = 32", f"let {name}_stage = 0", f"let {name}_code = 0",
             f"let {name}_tried = vector(32) * 0", f"let {name}_below = vector(32) * 0",
             f"let {name}_dc = vector(32) * 0"]
    # stage 0 bisects, 1 tries the code before the crossing, 2 the crossing itself
    lines += [f"while {name}_stage < 3",
              f"if {name}_stage = 0", f"let {name}_code = floor(({name}_low + {name}_high) / 2)", "end",
              f"if {name}_stage = 1", f"let {name}_code = {name}_low - 1", "end",
              f"if {name}_stage = 2", f"let {name}_code = {name}_low", "end",
              f"if {name}_code >= 0", f"if {name}_code <= 31", f"if {name}_tried[{name}_code] = 0"]
    lines += set_pins(group, f"{name}_code", vdd)
    lines += [analysis, f"let gain_db = db({probe})", f"wrdata {name}_{{$&{name}_code}}.txt gain_db"]
    lines += below
    lines += [f"let {name}_below[{name}_code] = below", f"let {name}_dc[{name}_code] = gain_db[0]",
              f"let {name}_tried[{name}_code] = 1", f"echo {name} tried $&{name}_code", "destroy all",
              "end", "end", "end",
              f"if {name}_stage = 0",
              f"if {name}_below[{name}_code] = 1", f"let {name}_high = {name}_code",
              "else", f"let {name}_low = {name}_code + 1", "end",
              f"if {name}_low >= {name}_high", f"let {name}_stage = 1", "end",
              "else", f"let {name}_stage = {name}_stage + 1", "end",
              "end"]
    return lines


def pick_gain_code(name):
    """Control lines that set gcode to the gain code nearest 0 dB beside the crossing, a tie to the lower code."""
    return [f"let gcode = {name}_low",
            f"if {name}_low = 32", "let gcode = 31", "end",
            f"if {name}_low > 0", f"if {name}_low < 32",
            f"if abs({name}_dc[{name}_low - 1]) <= abs({name}_dc[{name}_low])", f"let gcode = {name}_low - 1", "end",
            "end", "end",
            "echo gain code picked $&gcode"]


def tried_codes(log, name):
    codes = [int(found) for found in re.findall(rf"^{name} tried (\d+)\s*$", log, flags=re.MULTILINE)]
    if len(codes) != len(set(codes)):
        raise BenchError(f"{name}: a code was tried twice")
    return codes


def read_response(setting, name, code):
    data = read_wrdata(os.path.join(setting["dir"], f"{name}_{code}.txt"), ["frequency", "gain_db"])
    return data["frequency"], data["gain_db"]


def gain_code_of(log, setting, name="gains"):
    """DC gains of the gain codes tried and the code nearest 0 dB, which must be the one the deck picked."""
    gains = {tried: ac.dc_gain_db(*read_response(setting, name, tried)) for tried in tried_codes(log, name)}
    gcode = crossing.nearest_code(gains, 0.0)
    picked = re.search(r"^gain code picked (\d+)\s*$", log, flags=re.MULTILINE)
    if not picked or int(picked.group(1)) != gcode:
        raise BenchError(f"the deck picked gain code {picked.group(1) if picked else 'none'}, "
                         f"the gains tried give {gcode}")
    return gains, gcode


def trim(setting, gcode=None, cutoff=True, also=(), name="trim", rx=None, then=()):
    """Both codes as an ideal tester would choose them, by bisection in one deck: the gain code, then the cutoff code.

    gcode holds the gain code instead of searching it, cutoff=False stops after the gain code, and also
    lists cutoff codes whose responses are wanted besides. rx replaces the receiver's sources as in
    source_lines, and the control lines in then run last, at the codes found. Returns a dict with gcode,
    code, gains {gcode: dB} and responses {code: (freq, dB)} and cutoffs {code: Hz} of the codes tried.
    """
    vdd = setting["vdd"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if gcode is None:
        control += bisection("gcode", "gains", GAIN_AC, GAIN_BELOW, vdd)
        control += pick_gain_code("gains")
    else:
        control.append(f"let gcode = {gcode}")
    control += set_pins("gcode", "gcode", vdd)
    if cutoff:
        control += bisection("code", "codes", CUTOFF_AC, CUTOFF_BELOW, vdd)
    for code in also:
        control += set_pins("code", str(code), vdd)
        control += [CUTOFF_AC, "let gain_db = db(v(out_p) - v(out_n))", f"wrdata also_{code}.txt gain_db",
                    "destroy all"]
    control += list(then)
    body = source_lines(vdd, 0, rx=rx) + "\n.control\n" + "\n".join(control) + "\n.endc"
    log = ngspice(name, deck(f"Rudlo {name}: gain code and cutoff code by bisection", body, setting), setting)

    result = {"gains": {}, "responses": {}, "cutoffs": {}}
    if gcode is None:
        result["gains"], gcode = gain_code_of(log, setting)
    result["gcode"] = gcode
    if cutoff:
        for tried in tried_codes(log, "codes"):
            result["responses"][tried] = read_response(setting, "codes", tried)
            result["cutoffs"][tried] = ac.f3db(*result["responses"][tried])
        result["code"] = crossing.nearest_code(result["cutoffs"], TARGET_HZ)
    for code in also:
        result["responses"][code] = read_response(setting, "also", code)
    return result


def cpu_minutes():
    """User and system time of this process and every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(measure):
    """Run a bench body; a failure prints its reason and exits non-zero."""
    try:
        measure(corner())
    except (BenchError, ValueError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    figure("cpu_minutes", cpu_minutes(), digits=3)
