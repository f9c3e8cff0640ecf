"""Threshold sensitivity of the code-0 cutoff and the cell Gm, device by device, and each group's share of their sigma.

Runs on a copy patched with studies/threshold_shift.patch, which puts a 0 V source in series with each
gate. A threshold rise of a device is its gate source at -SHIFT (nfet) or +SHIFT (pfet).
"""

import csv
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bench  # noqa: E402
from bench import ac  # noqa: E402
from layout.rudlo_ladder import GM as DRAWN  # noqa: E402

SHIFT = 2e-3
R_STEP = 0.01
ROLE = {"1": "input", "2": "input", "3": "cross", "4": "diode", "5": "diode", "6": "cross"}

# DEVICE GROUPS OF THE RAIL
GROUPS = [
    ("pair", re.compile(r"^r[12]")),
    ("mirror", re.compile(r"^(m\d|b1)")),
    ("replica", re.compile(r"^q")),
    ("amplifier", re.compile(r"^(f|e|b2|pass)")),
]

# KIT MISMATCH
# Threshold sigma of one device as the SKY130 continuous models draw it, the matching constant over
# sqrt(W L). The nfet model scales its draw by its own length, width and area factors, while the pfet
# model applies them to the corner shift alone.
MATCHING = {
    "n": (3.356e-3, (0.008 * 8, 0.992), (0.035 * 7, 0.965), (0.001 * 56, 0.999)),
    "p": (5.856e-3, (0, 1), (0, 1), (0, 1)),
}


def threshold_sigma(kind, width, length):
    constant, by_length, by_width, by_area = MATCHING[kind]
    factor = ((by_length[0] / length + by_length[1]) * (by_width[0] / width + by_width[1])
              * (by_area[0] / (width * length) + by_area[1]))
    return constant / math.sqrt(width * length) * factor


def resistor_sigma(width, length):
    """Relative sigma of res_high_po at tt: the body's and the head's own draws."""
    body = 325.0 * (length + 0.247) / width
    head = 345.8312 / (width + 0.1558)
    return math.hypot(0.0206 / math.sqrt(width * length) * body, 0.063 / math.sqrt(width) * head) / (body + head)


def resistance(setting, width, length):
    """The rail resistor's value at the corner, from 1 V across it."""
    body = f"""Vr r 0 1
XRr r 0 0 sky130_fd_pr__res_high_po w={width} l={length}
.control
set num_threads=1
op
let r_rail = 1 / -vr#branch
print r_rail
.endc"""
    log = bench.ngspice("resistor", bench.deck("Rudlo rail resistor", body, setting, parents=()), setting)
    found = re.search(r"^r_rail\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise bench.BenchError("rail resistor not printed")
    return float(found.group(1))


def subcircuits(netlist):
    """Lines of each subcircuit of the netlist, by lower-case name."""
    blocks, name = {}, None
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                blocks[name] = []
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                blocks[name].append(line.strip())
    return blocks


def shifted_devices(lines):
    """Devices whose gate has a study source: {name: (kind, w, l)}, names lower case without the X."""
    sources = {line.split()[0].lower()[4:] for line in lines if line.lower().startswith("vvt_")}
    devices = {}
    for line in lines:
        found = re.match(r"^x(\w+) \S+ vt_(\w+) \S+ \S+ sky130_fd_pr__([np])fet_01v8 .*\bw=(\S+) l=(\S+)", line,
                         re.IGNORECASE)
        if found and found.group(2).lower() in sources:
            devices[found.group(2).lower()] = (found.group(3).lower(), float(found.group(4)), float(found.group(5)))
    return devices


def group_of(device):
    for name, pattern in GROUPS:
        if pattern.match(device):
            return name
    raise bench.BenchError(f"rail device {device} in no group")


def cell_sigma(device, kind, width, length):
    """A unit cell's device as drawn: whole fingers of the layout's size table, each with its own draw."""
    drawn_width, drawn_length, fingers = DRAWN[ROLE[device[1]]][kind]
    finger_width = drawn_width / fingers
    count = round(width / finger_width)
    if count < 1 or abs(count * finger_width - width) > 1e-6 or abs(length - drawn_length) > 1e-6:
        raise bench.BenchError(f"cell device {device}: w={width} l={length}, not whole fingers of "
                               f"w={finger_width:g} l={drawn_length} drawn")
    return threshold_sigma(kind, finger_width, drawn_length) / math.sqrt(count)


def shift_value(kind, sign):
    return -sign * SHIFT if kind == "n" else sign * SHIFT


def cutoff_lines(setting, shifts):
    """Control lines: the code-0 response with nothing shifted, then with each shift, then again unshifted."""
    vdd = setting["vdd"]
    lines = bench.set_pins("code", "0", vdd)
    response = [bench.CUTOFF_AC, "let gain_db = db(v(out_p) - v(out_n))"]
    lines += response + ["wrdata base_0.txt gain_db", "destroy all"]
    for index, (alter, value, reset) in enumerate(shifts):
        lines += [alter.format(value=value)] + response + [f"wrdata shift_{index}.txt gain_db", "destroy all",
                                                            alter.format(value=reset)]
    lines += response + ["wrdata base_1.txt gain_db", "destroy all"]
    return lines


def code0_cutoff(setting, name):
    data = bench.read_wrdata(os.path.join(setting["dir"], name), ["frequency", "gain_db"])
    return ac.f3db(data["frequency"], data["gain_db"])


def cell_gm_log(setting, gcode, shifts, include_cell):
    """The unit cell's Gm on the rail at the gain code, once unshifted and then for each shift."""
    vdd = setting["vdd"]
    gain_pins = "\n".join(f"Vg{bit} g{bit} 0 {vdd * value}" for bit, value in enumerate(bench.bits_of(gcode)))
    measure = ["ac lin 1 1k 1k", "let gm = real(vgp#branch - vgn#branch)", "print gm", "destroy all"]
    control = ["set num_threads=1", "echo gm of base"] + measure
    for index, (alter, value, reset) in enumerate(shifts):
        control += [alter.format(value=value), f"echo gm of shift {index}"] + measure + [alter.format(value=reset)]
    body = f"""Vdd vdd 0 {vdd}
Xrail vdda vdda vcm vdd 0 rudlo_rail
Xgreg vddx vddx vdda vdd g0 g1 g2 g3 g4 vdd 0 rudlo_gain_reg
{gain_pins}
Xload lp ln lop lon 0 0 0 0 0 vdd vdda vddx vdd 0 rudlo_ladder
Ecm cm 0 vcm 0 1
Rlp cm lp 200
Rln cm ln 200
Clop lop 0 200f
Clon lon 0 200f
Ecella cella 0 vdda 0 1
Ecellx cellx 0 vddx 0 1
Xself sn sp sp sn cella cellx 0 rudlo_gm
Etrip trip 0 sp 0 1
Vip ip vcm dc 0 ac 0.5
Vin in vcm dc 0 ac -0.5
Xgm ip in gp gn cella cellx 0 rudlo_gm
Vgp gp trip 0
Vgn gn trip 0
.control
{chr(10).join(control)}
.endc"""
    parents = ("ip/rudlo_gm.spice",) if include_cell else ()
    log = bench.ngspice("cell", bench.deck("Rudlo cell Gm under threshold shifts", body, setting, parents=parents),
                        setting)
    values, label = {}, None
    for line in log.splitlines():
        found = re.match(r"^gm of (base|shift (\d+))\s*$", line)
        if found:
            label = "base" if found.group(1) == "base" else int(found.group(2))
            continue
        parts = line.split("=")
        if label is not None and len(parts) == 2 and parts[0].strip() == "gm":
            values[label] = float(parts[1])
            label = None
    if len(values) != len(shifts) + 1:
        raise bench.BenchError(f"cell Gm: {len(values)} of {len(shifts) + 1} runs printed")
    return values


def measure(setting):
    blocks = subcircuits(setting["netlist"])
    rail = shifted_devices(blocks.get("rudlo_rail", []))
    if not rail:
        raise bench.BenchError("no study sources in rudlo_rail: run on a copy patched with studies/threshold_shift.patch")
    resistor = next((line for line in blocks["rudlo_rail"] if line.lower().startswith("xrr ")), None)
    found = re.search(r"\bw=(\S+) l=(\S+)", resistor or "")
    if not found:
        raise bench.BenchError("rail resistor XRr not found")
    resistor_width, resistor_length = float(found.group(1)), float(found.group(2))
    # The cells are the study's only when the ladder is the schematic of the patched cell (signoff sim --schematic).
    cell = shifted_devices(blocks.get("rudlo_gm", []))
    ladder_cells = [line.split()[0].lower() for line in blocks.get("rudlo_ladder", [])
                    if line.lower().endswith(" rudlo_gm")]

    # DEVICES SHIFTED
    # (group, device, instance, sigma, kind) with the alter lines for the whole circuit and the cell deck
    rows, circuit_shifts, gm_shifts = [], [], []
    for device, (kind, width, length) in sorted(rail.items()):
        rows.append({"group": group_of(device), "device": "x" + device, "instance": "xrail",
                     "sigma_mv": 1e3 * threshold_sigma(kind, width, length)})
        for sign in (1, -1):
            circuit_shifts.append((f"alter @v.xdut.xrail.vvt_{device}[dc] = {{value}}", shift_value(kind, sign), 0))
            gm_shifts.append((f"alter @v.xrail.vvt_{device}[dc] = {{value}}", shift_value(kind, sign), 0))
    if cell:
        for device, (kind, width, length) in sorted(cell.items()):
            sigma = 1e3 * cell_sigma(device, kind, width, length)
            for instance in ladder_cells:
                rows.append({"group": "cells", "device": "x" + device, "instance": instance, "sigma_mv": sigma})
                for sign in (1, -1):
                    circuit_shifts.append((f"alter @v.xdut.xladder.{instance}.vvt_{device}[dc] = {{value}}",
                                           shift_value(kind, sign), 0))
            # the cell deck shifts the cell under test, once for all instances
            for sign in (1, -1):
                gm_shifts.append((f"alter @v.xgm.vvt_{device}[dc] = {{value}}", shift_value(kind, sign), 0))

    # RESISTOR
    # raised by R_STEP through the series resistor
    r_rail = resistance(setting, resistor_width, resistor_length)
    r_step = "%g" % (1e-3 + r_rail * R_STEP)
    circuit_shifts.append(("alter r.xdut.xrail.rvt_rr = {value}", r_step, "1m"))

    gcode = bench.trim(setting, cutoff=False, name="sensitivity", then=cutoff_lines(setting, circuit_shifts))["gcode"]

    base = [code0_cutoff(setting, f"base_{index}.txt") for index in (0, 1)]
    shifted = [code0_cutoff(setting, f"shift_{index}.txt") for index in range(len(circuit_shifts))]
    bench.figure("gain_code_held", gcode)
    bench.figure("f3db_code0_mhz", base[0] / 1e6)
    bench.figure("f3db_code0_repeat_ppm", 1e6 * (base[1] / base[0] - 1))
    bench.figure("rail_resistor_ohm", r_rail)

    gm_shifts_resistor = [("alter r.xrail.rvt_rr = {value}", r_step, "1m")]
    gm = cell_gm_log(setting, gcode, gm_shifts + gm_shifts_resistor, include_cell="rudlo_gm" not in blocks)
    bench.figure("cell_gm_ms", gm["base"] * 1e3)

    # SENSITIVITIES
    # percent of the figure per mV of threshold rise, central differences
    gm_index = {}
    for index, (alter, _, _) in enumerate(gm_shifts[::2]):
        gm_index[re.search(r"vvt_(\w+)\[", alter).group(1)] = 2 * index
    for index, row in enumerate(rows):
        up, down = shifted[2 * index], shifted[2 * index + 1]
        row["code0_pct_per_mv"] = 100 * (up - down) / (2 * SHIFT * 1e3) / base[0]
        at = gm_index[row["device"][1:]]
        row["gm_pct_per_mv"] = 100 * (gm[at] - gm[at + 1]) / (2 * SHIFT * 1e3) / gm["base"]
        row["code0_pct"] = row["code0_pct_per_mv"] * row["sigma_mv"]
        row["gm_pct"] = row["gm_pct_per_mv"] * row["sigma_mv"] if row["group"] != "cells" else None
    rows.append({"group": "resistor", "device": "xrr", "instance": "xrail",
                 "sigma_mv": None, "sigma_pct": 100 * resistor_sigma(resistor_width, resistor_length),
                 "code0_pct_per_pct": (shifted[-1] / base[0] - 1) / R_STEP,
                 "gm_pct_per_pct": (gm[len(gm_shifts)] / gm["base"] - 1) / R_STEP})
    rows[-1]["code0_pct"] = rows[-1]["code0_pct_per_pct"] * rows[-1]["sigma_pct"]
    rows[-1]["gm_pct"] = rows[-1]["gm_pct_per_pct"] * rows[-1]["sigma_pct"]

    with open(os.path.join(setting["dir"], "sensitivity.csv"), "w", newline="") as handle:
        fields = ["group", "device", "instance", "sigma_mv", "sigma_pct", "code0_pct_per_mv", "gm_pct_per_mv",
                  "code0_pct_per_pct", "gm_pct_per_pct", "code0_pct", "gm_pct"]
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)

    for row in rows:
        if row["instance"] == "xrail" and row["sigma_mv"] is not None:
            bench.figure(f"code0_pct_per_mv_{row['device']}", row["code0_pct_per_mv"])
            bench.figure(f"gm_pct_per_mv_{row['device']}", row["gm_pct_per_mv"])
            bench.figure(f"sigma_mv_{row['device']}", row["sigma_mv"])
    bench.figure("code0_pct_per_pct_xrr", rows[-1]["code0_pct_per_pct"])
    bench.figure("gm_pct_per_pct_xrr", rows[-1]["gm_pct_per_pct"])
    bench.figure("sigma_pct_xrr", rows[-1]["sigma_pct"])

    # SHARES
    # Each group's sigma is the root sum of squares of its devices' sensitivity times threshold sigma.
    # A cell device's Gm share is that of one unit cell, from the cell under test.
    groups = [name for name, _ in GROUPS] + ["resistor"] + (["cells"] if cell else [])
    total = 0.0
    for group in groups:
        members = [row for row in rows if row["group"] == group]
        share = math.sqrt(sum(row["code0_pct"] ** 2 for row in members))
        total += share ** 2
        bench.figure(f"share_code0_{group}_pct", share)
        if group == "cells":
            unit = [row for row in members if row["instance"] == ladder_cells[0]]
            bench.figure("share_gm_cells_pct", math.sqrt(sum(
                (gm_shift(gm, gm_index, row) * row["sigma_mv"]) ** 2 for row in unit)))
            for row in unit:
                bench.figure(f"gm_pct_per_mv_cell_{row['device']}", gm_shift(gm, gm_index, row))
                bench.figure(f"sigma_mv_cell_{row['device']}", row["sigma_mv"])
        else:
            bench.figure(f"share_gm_{group}_pct", math.sqrt(sum(row["gm_pct"] ** 2 for row in members)))
    bench.figure("share_code0_total_pct", math.sqrt(total))


def gm_shift(gm, gm_index, row):
    at = gm_index[row["device"][1:]]
    return 100 * (gm[at] - gm[at + 1]) / (2 * SHIFT * 1e3) / gm["base"]


if __name__ == "__main__":
    bench.main(measure)
