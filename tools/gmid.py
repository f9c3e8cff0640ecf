#!/usr/bin/env python3
"""Generate gm/ID tables for nfet_01v8 and pfet_01v8 with ngspice."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile

COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")

# CORNERS OF THE LOCK
CORNERS = {
    "tt": ("tt", "nom", "nom", 1.8, 27),
    "ss_1v71_85c": ("ss", "high", "high", 1.71, 85),
    "ss_1v71_0c": ("ss", "high", "high", 1.71, 0),
    "ff_1v89_0c": ("ff", "low", "low", 1.89, 0),
}

LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH = 10.0


def header(process, res, cap, temp):
    rescap = {"nom": "res_typical__cap_typical"}.get(res, f"res_{res}__cap_{cap}")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def deck(device, length, vds, corner, out):
    process, res, cap, vdd, temp = CORNERS[corner]
    pol = 1 if device == "nfet" else -1
    junction = f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}"
    inst = "@m.xd.msky130_fd_pr__%s_01v8" % device
    return f"""gm/ID sweep
{header(process, res, cap, temp)}
Vd d 0 {pol * vds}
Vg g 0 0
Xd d g 0 0 sky130_fd_pr__{device}_01v8 w={WIDTH} l={length} {junction}
.control
set num_threads=1
save g {inst}[id] {inst}[gm] {inst}[gds] {inst}[cgg] {inst}[vth]
dc Vg 0 {pol * 1.8} {pol * 0.01}
let vgs = abs(v(g))
let id = abs({inst}[id])
let gm = {inst}[gm]
let gds = {inst}[gds]
let cgg = {inst}[cgg]
wrdata {out} vgs id gm gds cgg
.endc
.end
"""


def sweep(device, length, vds, corner):
    with tempfile.TemporaryDirectory() as work:
        out = os.path.join(work, "out.txt")
        path = os.path.join(work, "deck.sp")
        with open(path, "w") as handle:
            handle.write(deck(device, length, vds, corner, out))
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=work)
        if run.returncode != 0 or not os.path.exists(out):
            sys.exit(f"ngspice failed for {device} L={length} {corner}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        rows = []
        with open(out) as handle:
            for line in handle:
                fields = line.split()
                try:
                    float(fields[0])
                except (IndexError, ValueError):
                    continue
                vgs, idrain, gm, gds, cgg = (float(fields[i]) for i in (1, 3, 5, 7, 9))
                if idrain <= 0 or gm <= 0:
                    continue
                rows.append({
                    "vgs": vgs,
                    "id_per_w_ua_um": idrain / WIDTH * 1e6,
                    "gm_id": gm / idrain,
                    "gds_gm": gds / gm,
                    "ft_ghz": gm / (2 * 3.141592653589793 * abs(cgg)) / 1e9,
                    "cgg_ff_um": abs(cgg) / WIDTH * 1e15,
                })
        return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--vds", type=float, default=0.7, help="drain-source voltage, near an inverter's trip point")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for corner in args.corners:
        for device in ("nfet", "pfet"):
            path = os.path.join(args.out, f"{device}_{corner}.csv")
            with open(path, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs", "id_per_w_ua_um", "gm_id", "gds_gm", "ft_ghz", "cgg_ff_um"])
                for length in LENGTHS:
                    for row in sweep(device, length, args.vds, corner):
                        writer.writerow([length] + [f"{row[k]:.5g}" for k in
                                        ("vgs", "id_per_w_ua_um", "gm_id", "gds_gm", "ft_ghz", "cgg_ff_um")])
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
