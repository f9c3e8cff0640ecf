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


def source_lines(vdd, code, test=0, rx=None, tone=None):
    """Supplies, pins and a differential rx source of 200 ohm a side, its CM taken from vcm.

    The mixer and the tester sense vcm and drive their own CM (node cm), because vcm is a
    high-impedance reference that must not carry the sources' current.

    rx replaces the default AC drive with other source lines between sp, sn and cm;
    tone likewise replaces the idle tester pads between tp, tn and cm.
    """
    lines = [f"Vdd vdd 0 {vdd}", "Ecm cm 0 vcm 0 1"]
    lines += [f"Vcode{bit} code{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
    lines += [f"Vtest test 0 {vdd * test}", "Vreset cmp_reset 0 0"]
    lines += rx if rx is not None else ["Vrxp sp cm dc 0 ac 0.5", "Vrxn sn cm dc 0 ac -0.5"]
    lines += ["Rrxp sp rx_p 200", "Rrxn sn rx_n 200"]
    if tone is None:
        lines += ["Vtonep tp cm 0", "Vtonen tn cm 0"]
    else:
        lines += tone
    lines += ["Rtonep tp tone_p 50", "Rtonen tn tone_n 50"]
    lines += ["Xdut rx_p rx_n tone_p tone_n out_p out_n vcm code0 code1 code2 code3 code4 test cmp_reset cmp vdd 0 rudlo_top",
              "* next stage", "Cloadp out_p 0 200f", "Cloadn out_n 0 200f"]
    return "\n".join(lines)


def code_sweep(setting, name="codes", codes=CODES, points=100):
    """Mission-mode AC response at each code; returns {code: (freq, gain_db)}."""
    vdd = setting["vdd"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        for bit in range(5):
            control.append(f"alter vcode{bit} dc={vdd if (code >> bit) & 1 else 0}")
        control.append(f"ac dec {points} 1e6 2e9")
        control.append("let gain_db = db(v(out_p) - v(out_n))")
        control.append(f"wrdata {name}_{code:02d}.txt gain_db")
        control.append("destroy all")
    body = source_lines(vdd, 0) + "\n.control\n" + "\n".join(control) + "\n.endc"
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


def main(measure):
    """Run a bench body; a failure prints its reason and exits non-zero."""
    try:
        measure(corner())
    except (BenchError, ValueError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
