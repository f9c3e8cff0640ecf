#!/usr/bin/env python3
"""First sizing of the cross-coupled ratio and the gain step that put code 16 at vddx = vdda, from gm/ID tables."""

import argparse
import csv
import os
import re

import numpy as np

# drawn widths per unit of the cell (um) and lengths, as in ip/rudlo_gm.spice
INPUT = {"n": 23.0, "p": 46.0}
DIODE = {"n": 11.5, "p": 23.0}
LENGTH = {"n": 0.25, "p": 0.18}
RATIO = 1.25  # cross-coupled over diode today

# DC-gain nulls of today's cell (filter bench, extracted ladder) as gain codes, and the knob's
# vddx - vdda at the trimmed code (cell swing study), so that the null's offset can be read in mV
NULL_CODE = {"tt": 17.41, "ss_1v71_85c": 24.59, "ss_1v71_0c": 16.97, "ff_1v89_0c": 10.30}

# budgets of the gain trim
REACH_PCT = 1.43 + 1.4  # 0.5 dB of DC gain and 3 sigma of Go/Gm, beyond each corner's null
STEP_MAX_PCT = 0.43
HALF_SPAN = 15.5  # steps from code 16 (half step on) to either end, on average

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def table(folder, device, corner):
    rows = {}
    with open(os.path.join(folder, f"{device}_{corner}.csv")) as handle:
        for row in csv.DictReader(handle):
            if abs(float(row["l_um"]) - LENGTH[device[0]]) < 1e-6:
                rows.setdefault("vgs", []).append(float(row["vgs"]))
                gm = float(row["gm_id"]) * float(row["id_per_w_ua_um"]) * 1e-6
                rows.setdefault("gm", []).append(gm)
                rows.setdefault("gds", []).append(float(row["gds_gm"]) * gm)
    return {key: np.array(values) for key, values in rows.items()}


def per_um(rows, kind, vgs):
    return float(np.interp(vgs, rows["vgs"], rows[kind]))


def levels(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            found = FIGURE.match(line)
            if found:
                values[found.group(1)] = float(found.group(2))
    return values


def cell(tables, level, ratio, offset):
    """Gm and net DM Go of a cell in S from the tables, cross-coupled pfets at vddx = vdda + offset."""
    nfet, pfet = tables
    vcm, trip, vdda = level["vcm_v"], level["trip_v"], level["vdda_v"]
    gm = INPUT["n"] * per_um(nfet, "gm", vcm) + INPUT["p"] * per_um(pfet, "gm", vdda - vcm)
    go = INPUT["n"] * per_um(nfet, "gds", vcm) + INPUT["p"] * per_um(pfet, "gds", vdda - vcm)
    go += DIODE["n"] * (per_um(nfet, "gm", trip) + per_um(nfet, "gds", trip))
    go += DIODE["p"] * (per_um(pfet, "gm", vdda - trip) + per_um(pfet, "gds", vdda - trip))
    # the cross-coupled pair's gate sits on the other output, so its gm subtracts
    go += ratio * DIODE["n"] * (per_um(nfet, "gds", trip) - per_um(nfet, "gm", trip))
    go += ratio * DIODE["p"] * (per_um(pfet, "gds", vdda + offset - trip) - per_um(pfet, "gm", vdda + offset - trip))
    return gm, go


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gmid", required=True, help="folder of make gmid's tables")
    parser.add_argument("runs", nargs="+", help="CORNER=command.log of a cell_swing run")
    arguments = parser.parse_args()

    corners = {}
    for run in arguments.runs:
        corner, path = run.split("=", 1)
        level = levels(path)
        tables = (table(arguments.gmid, "nfet", corner), table(arguments.gmid, "pfet", corner))
        gm, _ = cell(tables, level, RATIO, 0.0)
        # slopes of Go/Gm (%) per unit of ratio and per mV of vddx, from the tables
        per_ratio = 100 * (cell(tables, level, RATIO + 0.01, 0)[1] - cell(tables, level, RATIO - 0.01, 0)[1]) / 0.02 / gm
        per_mv = 100 * (cell(tables, level, RATIO, 1e-3)[1] - cell(tables, level, RATIO, -1e-3)[1]) / 2 / gm
        # today's null in mV: vddx - vdda at the trimmed code, moved by the regulator's step to the null code
        step_mv = 1e3 * level["vdda_v"] * 2 / 2870
        offset = 1e3 * (level["vddx_v"] - level["vdda_v"]) - (NULL_CODE[corner] - level["gain_code"]) * step_mv
        corners[corner] = {"per_ratio": per_ratio, "per_mv": per_mv, "null_mv": offset, "step_mv": step_mv}
        print(f"{corner}: today's null at vddx - vdda = {offset:+.1f} mV, Go/Gm {per_ratio:+.2f}% per unit of "
              f"ratio and {per_mv:+.3f}% per mV (tables), Go/Gm at vddx = vdda {-per_mv * offset:+.2f}%")

    # Go/Gm (%) at vddx = vdda + offset mV with ratio r, linear about today's null
    def go_pct(corner, ratio, offset):
        entry = corners[corner]
        return entry["per_ratio"] * (ratio - RATIO) + entry["per_mv"] * (offset - entry["null_mv"])

    # each corner's null moves linearly with the ratio; put vddx = vdda midway between the cold corners' nulls
    def null_mv(corner, ratio):
        return -go_pct(corner, ratio, 0) / corners[corner]["per_mv"]

    low, high = "ff_1v89_0c", "ss_1v71_0c"
    slope = sum(null_mv(corner, RATIO + 1) - null_mv(corner, RATIO) for corner in (low, high))
    ratio = RATIO - (null_mv(low, RATIO) + null_mv(high, RATIO)) / slope
    print(f"ratio centred between {low} and {high}: {ratio:.3f}")

    # reach from code 16 to each null plus the budget, for a step of fixed mV and for a step of fixed Go/Gm
    need_mv, need_pct = 0.0, 0.0
    for corner, entry in corners.items():
        null = null_mv(corner, ratio)
        at_vdda = go_pct(corner, ratio, 0)
        reach_mv = abs(null) + REACH_PCT / abs(entry["per_mv"])
        need_mv = max(need_mv, reach_mv / HALF_SPAN)
        need_pct = max(need_pct, (abs(at_vdda) + REACH_PCT) / HALF_SPAN)
        print(f"{corner}: null at vddx - vdda = {null:+.1f} mV, Go/Gm at vddx = vdda {at_vdda:+.2f}%, "
              f"code {16 - null / entry['step_mv']:.1f} at today's step, reach {reach_mv:.1f} mV from code 16")
    largest = max(abs(entry["per_mv"]) for entry in corners.values())
    print(f"step of fixed mV: {need_mv:.2f} mV, which is {need_mv * largest:.2f}% of Go/Gm at the strongest corner "
          f"(budget {STEP_MAX_PCT}%)")
    print(f"step of fixed Go/Gm: {need_pct:.2f}% (budget {STEP_MAX_PCT}%)")

if __name__ == "__main__":
    main()
