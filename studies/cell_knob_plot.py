"""Plot of the cell knob study, and the ratio that centres the cold corners' nulls on vdda, interpolated from its runs."""

import argparse
import re

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

REACH_PCT = 1.43 + 1.4  # 0.5 dB of DC gain and 3 sigma of Go/Gm beyond each null
POINT = re.compile(r"^go_gm_pct_r(\d)p(\d+)_([mp])(\d+)mv = (\S+)\s*$")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("runs", nargs="+", help="CORNER=command.log of a cell_knob run")
    arguments = parser.parse_args()

    fig, axis = plt.subplots(figsize=(6.5, 4))
    nulls = {}
    colours = ("tab:blue", "tab:orange", "tab:red", "tab:green")
    for run, colour in zip(arguments.runs, colours):
        corner, path = run.split("=", 1)
        curves = {}
        with open(path) as handle:
            for line in handle:
                found = POINT.match(line)
                if found:
                    whole, fraction, sign, offset, value = found.groups()
                    ratio = f"{whole}.{fraction}"
                    curves.setdefault(ratio, []).append(((-1 if sign == "m" else 1) * int(offset), float(value)))
        for ratio, style in zip(sorted(curves, reverse=True), ("--", "-")):
            points = sorted(curves[ratio])
            offsets, values = np.array(points).T
            null = float(np.interp(0, values[::-1], offsets[::-1]))
            slope = float(np.interp(null, (offsets[1:] + offsets[:-1]) / 2, np.diff(values) / np.diff(offsets)))
            nulls.setdefault(corner, {})[float(ratio)] = (null, slope)
            axis.plot([point[0] for point in points], [point[1] for point in points], style, color=colour,
                      label=f"{corner}, ratio {ratio}")
    axis.axhline(0, color="black", linewidth=0.6)
    axis.axvline(0, color="black", linewidth=0.6)
    axis.set_xlabel("vddx - vdda (mV)")
    axis.set_ylabel("Go over Gm (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("One drawn cell on ideal rails at gain code 16's levels", fontsize=8)
    fig.tight_layout()
    fig.savefig(arguments.out, dpi=110)

    # each null is linear in the ratio between the two runs
    low, high = nulls["ff_1v89_0c"], nulls["ss_1v71_0c"]
    first, second = sorted(low)
    total = [low[ratio][0] + high[ratio][0] for ratio in (first, second)]
    centre = first + (second - first) * total[0] / (total[0] - total[1])
    print(f"ratio that centres ff_1v89_0c and ss_1v71_0c on vdda: {centre:.3f}")
    for corner, by_ratio in nulls.items():
        weight = (centre - first) / (second - first)
        null = by_ratio[first][0] + weight * (by_ratio[second][0] - by_ratio[first][0])
        slope = by_ratio[first][1] + weight * (by_ratio[second][1] - by_ratio[first][1])
        print(f"{corner}: null {null:+.1f} mV, Go/Gm at vddx = vdda {-slope * null:+.2f}%, "
              f"reach {abs(null) + REACH_PCT / abs(slope):.1f} mV from code 16")


if __name__ == "__main__":
    main()
