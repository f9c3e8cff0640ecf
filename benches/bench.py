"""Shared plumbing of the command benches: decks, ngspice runs, figures."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from rudlo_meas import ac  # noqa: E402
from rudlo_meas.wrdata import read_wrdata  # noqa: E402

TARGET_HZ = 264e6
CODES = range(32)
PARENTS = ("ip/rudlo_top.spice",)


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
    }


def deck(title, body, setting, parents=PARENTS):
    includes = [f".include {setting['header']}", f".include {setting['netlist']}"]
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


def code_sweep(setting, name="codes", codes=CODES, points=100, gcode=0):
    """Mission-mode AC response at each cutoff code; returns {code: (freq, gain_db)}."""
    vdd = setting["vdd"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        alter_code(control, "code", code, vdd)
        control.append(f"ac dec {points} 1e6 2e9")
        control.append("let gain_db = db(v(out_p) - v(out_n))")
        control.append(f"wrdata {name}_{code:02d}.txt gain_db")
        control.append("destroy all")
    body = source_lines(vdd, 0, gcode=gcode) + "\n.control\n" + "\n".join(control) + "\n.endc"
    ngspice(name, deck(f"Rudlo {name}: mission-mode response at each code", body, setting), setting)
    result = {}
    for code in codes:
        data = read_wrdata(os.path.join(setting["dir"], f"{name}_{code:02d}.txt"), ["frequency", "gain_db"])
        result[code] = (data["frequency"], data["gain_db"])
    return result


def cutoffs_of(responses):
    return [ac.f3db(*responses[code]) for code in sorted(responses)]


def trimmed_code(cutoffs):
    return ac.best_code(cutoffs, TARGET_HZ)


def gain_sweep(setting, name="gains", gcodes=CODES, code=0):
    """Mission-mode DC gain at each gain code, cutoff code held; returns {gcode: gain_db}."""
    vdd = setting["vdd"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for gcode in gcodes:
        alter_code(control, "gcode", gcode, vdd)
        control.append("ac dec 10 1e6 2e6")
        control.append("let gain_db = db(v(out_p) - v(out_n))")
        control.append(f"wrdata {name}_{gcode:02d}.txt gain_db")
        control.append("destroy all")
    body = source_lines(vdd, code) + "\n.control\n" + "\n".join(control) + "\n.endc"
    ngspice(name, deck(f"Rudlo {name}: DC gain at each gain code", body, setting), setting)
    result = {}
    for gcode in gcodes:
        data = read_wrdata(os.path.join(setting["dir"], f"{name}_{gcode:02d}.txt"), ["frequency", "gain_db"])
        result[gcode] = ac.dc_gain_db(data["frequency"], data["gain_db"])
    return result


def trimmed_gain_code(gains):
    """The gain code whose DC gain is nearest 0 dB: what phase G does with an ideal detector."""
    return min(gains, key=lambda gcode: abs(gains[gcode]))


def trim(setting):
    """Both codes as an ideal tester would choose them: the gain code first, then the cutoff code.

    Returns a dict with gcode, code, gains {gcode: dB}, responses {code: (freq, dB)} and cutoffs.
    """
    gains = gain_sweep(setting)
    gcode = trimmed_gain_code(gains)
    responses = code_sweep(setting, gcode=gcode)
    cutoffs = cutoffs_of(responses)
    return {"gcode": gcode, "code": trimmed_code(cutoffs), "gains": gains, "responses": responses,
            "cutoffs": cutoffs}


def main(measure):
    """Run a bench body; a failure prints its reason and exits non-zero."""
    try:
        measure(corner())
    except (BenchError, ValueError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
