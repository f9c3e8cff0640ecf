"""Bar plot of the IM3 split from the lines that make im3-split leaves in each corner's folder."""

import argparse
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = [("extracted", "baseline, extracted"), ("schematic", "baseline, schematic"),
        ("ideal_input", "ideal input"), ("input_cell", "input cell alone"), ("vddx_vdda", "vddx = vdda"),
        ("ideal_input_vddx_vdda", "ideal input, vddx = vdda"), ("quiet_vdda", "quiet vdda"),
        ("quiet_vddx", "quiet vddx"), ("quiet_rails", "quiet vdda and vddx")]


def im3(folder, run):
    """The ladder's IM3 of a run, or the probe's own in the input cell's run."""
    name = "cell_im3_dbc" if run == "input_cell" else "im3_dbc"
    with open(os.path.join(folder, f"{run}.txt")) as handle:
        found = re.search(rf"^im3 .*[:,] {name}=([-0-9.]+)", handle.read(), flags=re.MULTILINE)
    if not found:
        raise SystemExit(f"{folder}/{run}.txt: no {name} printed")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("folders", nargs="+", help="CORNER=folder of make im3-split")
    arguments = parser.parse_args()

    fig, axis = plt.subplots(figsize=(9, 3.8))
    width = 0.8 / len(arguments.folders)
    for index, entry in enumerate(arguments.folders):
        corner, folder = entry.split("=", 1)
        values = [im3(folder, run) for run, _ in RUNS]
        places = [position + index * width for position in range(len(RUNS))]
        axis.bar(places, [value + 20 for value in values], width, bottom=-20, label=corner)
        for place, value in zip(places, values):
            axis.text(place, value - 0.6, f"{value:.1f}", ha="center", va="top", fontsize=6)
    axis.axhline(-40, color="black", linewidth=0.8)
    axis.axhline(-46, color="black", linewidth=0.8, linestyle="--")
    axis.set_xticks([position + 0.4 - width / 2 for position in range(len(RUNS))])
    axis.set_xticklabels([label for _, label in RUNS], rotation=20, ha="right", fontsize=7)
    axis.set_ylabel("IM3 (dBc)")
    axis.set_ylim(-50, -20)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Two tones of 50 mV peak differential at 30 and 40 MHz; -40 dBc row, -46 dBc aim", fontsize=8)
    fig.tight_layout()
    fig.savefig(arguments.out, dpi=110)


if __name__ == "__main__":
    main()
