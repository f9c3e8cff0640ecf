"""Plot of the cell swing study: Gm and Go of one cell against its swing, from the figures that runs printed."""

import argparse
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            found = FIGURE.match(line)
            if found:
                values[found.group(1)] = float(found.group(2))
    return values


def series(values, phase, kind):
    pattern = re.compile(rf"^{phase}_{kind}_(\d+)mv_\w+$")
    points = sorted((int(found.group(1)), value) for name, value in values.items()
                    if (found := pattern.match(name)))
    return [point[0] for point in points], [point[1] for point in points]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("runs", nargs="+", help="CORNER=command.log of a cell_swing run")
    arguments = parser.parse_args()

    fig, (gm_axis, go_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for run, colour in zip(arguments.runs, ("tab:blue", "tab:red", "tab:green")):
        corner, path = run.split("=", 1)
        values = figures(path)
        for phase, style in (("passband", "--"), ("cutoff", "-")):
            amplitudes, gm = series(values, phase, "gm")
            gm_axis.plot(amplitudes, [100 * (value / gm[0] - 1) for value in gm], style, color=colour,
                         label=f"{corner}, {phase} tone")
            amplitudes, go = series(values, phase, "go")
            go_axis.plot(amplitudes, go, style, color=colour, label=f"{corner}, {phase} tone")
        for axis in (gm_axis, go_axis):
            axis.axvline(values["passband_n1_mv"], color=colour, linestyle=":", linewidth=0.8)
            axis.axvline(values["cutoff_n1_mv"], color=colour, linestyle="-.", linewidth=0.8)
    gm_axis.set_ylabel("Gm change from 5 mV (%)")
    go_axis.set_ylabel("Go over small-signal Gm (%)")
    for axis in (gm_axis, go_axis):
        axis.set_xlabel("swing, peak differential (mV)")
        axis.grid(True, linewidth=0.3)
    gm_axis.legend(fontsize=7)
    fig.suptitle("One drawn cell, in-phase describing functions; node 1 swing in phase G (dotted) and F (dash-dot)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(arguments.out, dpi=110)


if __name__ == "__main__":
    main()
