"""Gain string law: the units below vdda of each gain code's tap, from the cell's Go/Gm against vddx.

Reads the cell_knob_split runs (make cell-knob-split) at the four corners for one cell design. The
first code sits as deep as it can while every corner still starts at least REACH below its null.
Each next code then takes the largest whole number of units that moves Go/Gm by at most STEP at
every corner. The law holds if code 31 ends at least REACH above every corner's null.
"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

import gain_string  # noqa: E402

CORNERS = ("tt", "ss_1v71_0c", "ss_1v71_85c", "ff_1v89_0c")
REACH = 2.83  # % of Gm: 0.5 dB of DC gain plus 3 sigma of cell Go/Gm under mismatch
STEP = 0.41  # % of Gm a code, inside the 0.43% budget
# vdda per unit of the string that tools/gain_string.py writes with its present law
FRACTION = 1 / (gain_string.tap_units()[-1] + gain_string.REST_UNITS * gain_string.REST_OHM / gain_string.UNIT_OHM)


def curve(log, label):
    """Offsets in mV and Go/Gm in % of one design, and vdda, from a cell_knob_split command.log."""
    text = open(log).read()
    vdda = float(re.search(r"^vdda_v = (\S+)", text, flags=re.MULTILINE).group(1))
    points = sorted((int(offset) * (-1 if sign == "m" else 1), float(value)) for sign, offset, value in
                    re.findall(rf"^go_gm_pct_{label}_([mp])(\d+)mv = (\S+)", text, flags=re.MULTILINE))
    if len(points) < 10:
        raise SystemExit(f"{log}: {len(points)} points of {label}")
    offsets, go = (np.array(values) for values in zip(*points))
    return offsets, go, vdda


def law(curves, fraction):
    """Units of each code's tap and Go/Gm at every code and corner; fraction is vdda per unit."""
    def go(corner, units):
        offsets, values, vdda = curves[corner]
        return np.interp(-units * fraction * vdda * 1e3, offsets, values, left=np.nan, right=np.nan)

    top = 0
    while max(go(corner, top + 1) for corner in CORNERS) <= -REACH:
        top += 1
    codes = [top]
    for _ in range(31):
        step = 1
        while max(go(corner, codes[-1] + step + 1) - go(corner, codes[-1]) for corner in CORNERS) <= STEP:
            step += 1
        codes.append(codes[-1] + step)
    table = {corner: np.array([go(corner, units) for units in codes]) for corner in CORNERS}
    return codes, table


def null_code(values):
    crossing = np.where(np.diff(np.sign(values)))[0]
    if not len(crossing):
        return float("nan")
    index = crossing[0]
    return index + values[index] / (values[index] - values[index + 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--design", default="r1p28_f0p50", help="label of the cell design in the logs")
    parser.add_argument("logs", nargs=4, help="command.log of tt, ss_1v71_0c, ss_1v71_85c and ff_1v89_0c")
    arguments = parser.parse_args()
    curves = {corner: curve(log, arguments.design) for corner, log in zip(CORNERS, arguments.logs)}
    codes, table = law(curves, FRACTION)

    print(f"design {arguments.design}, unit vdda/{1 / FRACTION:.0f}, step at most {STEP}% of Gm a code")
    print("CODE_UNITS =", codes)
    print("| Corner | Go/Gm at code 0 | at code 31 | largest step | null at code |")
    print("|---|---|---|---|---|")
    for corner in CORNERS:
        values = table[corner]
        print(f"| {corner} | {values[0]:+.2f}% | {values[-1]:+.2f}% | {np.max(np.diff(values)):.3f}% | "
              f"{null_code(values):.1f} |")
    reached = all(table[corner][0] <= -REACH and table[corner][-1] >= REACH for corner in CORNERS)
    print("reach", "met" if reached else "missed", f"(+-{REACH}% of Gm about every null)")
    if not reached:
        raise SystemExit("the law does not reach every corner's null")
    if codes != gain_string.CODE_UNITS:
        print("tools/gain_string.py holds another law; copy CODE_UNITS above into it")


if __name__ == "__main__":
    main()
