"""Stability bench: ladder DM and CM steps at codes 0 and 31, and the loop gains of the rail and the gain regulator."""

import os

import numpy as np

import bench
from rudlo_meas.settle import settling_time
from rudlo_meas.wrdata import read_wrdata

STEP_AT = 20e-9
STEP = 20e-3
STOP = 120e-9   # 100 ns after the step, over eight times the slowest settling at any corner (11.7 ns)
CEILING = 40e-12  # both settling times within 0.002 ns of a 20 ps ceiling at tt


# A unit step scaled by the receiver's two VCVSs, so that the trim's AC drive and every step share one deck
STEP_SOURCES = [f"Vstep step 0 dc 0 ac 1 pwl(0 0 {STEP_AT} 0 {STEP_AT + 100e-12} 1)",
                "Erxp sp cm step 0 0.5", "Erxn sn cm step 0 -0.5"]
SWINGS = {"dm": (STEP / 2, -STEP / 2), "cm": (STEP, STEP)}
PROBES = {"dm": "v(out_p) - v(out_n)", "cm": "(v(out_p) + v(out_n)) / 2"}
CODES = (0, 31)


def step_lines(setting):
    """Control lines of the 20 mV steps at the receiver input, DM and CM, at codes 0 and 31."""
    control = []
    for mode, (plus, minus) in SWINGS.items():
        for code in CODES:
            bench.alter_code(control, "code", code, setting["vdd"])
            control += [f"alter erxp gain = {plus}", f"alter erxn gain = {minus}",
                        f"tran {CEILING} {STOP} 0 {CEILING}", f"let vout = {PROBES[mode]}",
                        f"wrdata {mode}_code{code:02d}.txt vout", "destroy all"]
    return control


def step_settle(setting, code, mode):
    """Settling to 1 % after the step."""
    data = read_wrdata(os.path.join(setting["dir"], f"{mode}_code{code:02d}.txt"), ["time", "vout"])
    # The ladder rejects CM, so the CM output is held to 1 % of the applied step.
    reference = None if mode == "dm" else STEP
    return settling_time(data["time"], data["vout"], STEP_AT, tol=0.01, reference=reference)


def phase_margin(setting, name, regulator, output, load):
    """Loop broken at a regulator's sense input; phase margin in degrees and the crossing in Hz."""
    body = f"""Vdd vdd 0 {setting['vdd']}
{regulator}
Lbreak {output} vsense 1
Cinject vsense inject 1m
Vinject inject 0 dc 0 ac 1
{load}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1e3 1e10
let loop_gain = -v({output}) / v(vsense)
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
wrdata {name}.txt loop_re loop_im
.endc"""
    bench.ngspice(name, bench.deck(f"Rudlo loop gain, {name}", body, setting, parents=("ip/rudlo_gm.spice",)), setting)
    data = read_wrdata(os.path.join(setting["dir"], f"{name}.txt"), ["frequency", "loop_re", "loop_im"])
    gain = data["loop_re"] + 1j * data["loop_im"]
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise bench.BenchError(f"{name}: loop gain below 1 at {data['frequency'][0]:.3g} Hz")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise bench.BenchError(f"{name}: loop gain never falls below 1")
    crossing = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # the first point is the low-frequency reference of the negative-feedback loop
    phase -= 360 * np.round(phase[0] / 360)
    return 180 + phase[crossing], data["frequency"][crossing]


LOADS = {
    "light": "Xcell vcm vcm lp ln vdda vddx 0 rudlo_gm",
    "heavy": "Xladder inp inn outp outn 0 0 0 0 0 vdd vdda vddx vdd 0 rudlo_ladder\n"
             "Ecm cm 0 vcm 0 1\nRinp cm inp 200\nRinn cm inn 200\nCloadp outp 0 200f\nCloadn outn 0 200f",
}


def gain_pins(setting, gcode):
    return "\n".join(f"Vg{bit} g{bit} 0 {setting['vdd'] * value}" for bit, value in enumerate(bench.bits_of(gcode)))


def rail_phase_margin(setting, load, gcode):
    """The rail's loop, with vddx from the gain regulator at the trimmed gain code."""
    regulator = "Xrail vdda vsense vcm vdd 0 rudlo_rail\n" \
                "Xgreg vddx vddx vdda vdd g0 g1 g2 g3 g4 vdd 0 rudlo_gain_reg\n" + gain_pins(setting, gcode)
    return phase_margin(setting, f"loop_rail_{load}", regulator, "vdda", LOADS[load])


def gain_reg_phase_margin(setting, load, gcode):
    """The gain regulator's loop at a gain code, on the rail."""
    regulator = "Xrail vdda vdda vcm vdd 0 rudlo_rail\n" \
                "Xgreg vddx vsense vdda vdd g0 g1 g2 g3 g4 vdd 0 rudlo_gain_reg\n" + gain_pins(setting, gcode)
    return phase_margin(setting, f"loop_gain_reg_{load}_gcode{gcode:02d}", regulator, "vddx", LOADS[load])


def measure(setting):
    gcode = bench.trim(setting, cutoff=False, name="steps", rx=STEP_SOURCES, then=step_lines(setting))["gcode"]
    dm = max(step_settle(setting, code, "dm") for code in CODES)
    cm = max(step_settle(setting, code, "cm") for code in CODES)
    bench.figure("dm_settle_ns", dm * 1e9)
    bench.figure("cm_settle_ns", cm * 1e9)
    rail = [rail_phase_margin(setting, load, gcode) for load in LOADS]
    bench.figure("rail_phase_margin_deg", min(margin for margin, _ in rail))
    bench.figure("rail_unity_gain_mhz", max(freq for _, freq in rail) / 1e6)
    # gain codes 0 and 31 give the highest and the lowest vddx, so the widest spread of the pass device's current
    gain = [gain_reg_phase_margin(setting, load, at) for load in LOADS for at in (0, 31)]
    bench.figure("gain_reg_phase_margin_deg", min(margin for margin, _ in gain))
    bench.figure("gain_reg_unity_gain_mhz", max(freq for _, freq in gain) / 1e6)
    bench.figure("gain_code_trimmed", gcode)


if __name__ == "__main__":
    bench.main(measure)
