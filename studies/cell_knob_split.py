"""Study bench: Go/Gm of one schematic cell against vddx - vdda, with part of the cross-coupled pfets on vddx."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import bench  # noqa: E402
from cell_knob import knob_probe  # noqa: E402
from cell_swing import levels  # noqa: E402

# cross-coupled over diode loads, and the share of the cross-coupled pfets on vddx
DESIGNS = ((1.25, 1.0), (1.15, 1 / 3), (1.20, 1 / 3), (1.25, 1 / 3), (1.20, 0.4), (1.25, 0.4), (1.30, 0.4),
           (1.20, 0.5), (1.25, 0.5), (1.28, 0.5), (1.30, 0.5))
OFFSETS_MV = tuple(range(-160, 41, 5))


def nfet(name, drain, gate, width):
    return (f"{name} {drain} {gate} vss vss sky130_fd_pr__nfet_01v8 w={width:.4g} l=0.25 "
            f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")


def pfet(name, drain, gate, source, width):
    return (f"{name} {drain} {gate} {source} vdda sky130_fd_pr__pfet_01v8 w={width:.4g} l=0.18 "
            f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")


def cell(name, ratio, share):
    """The unit cell of ip/rudlo_gm.spice with its cross-coupled pfets split between vdda and vddx."""
    lines = [f".subckt {name} inp inn outp outn vdda vddx vss",
             nfet("XN1", "outn", "inp", 23), pfet("XP1", "outn", "inp", "vdda", 46),
             nfet("XN2", "outp", "inn", 23), pfet("XP2", "outp", "inn", "vdda", 46),
             nfet("XN4", "outn", "outn", 11.5), pfet("XP4", "outn", "outn", "vdda", 23),
             nfet("XN5", "outp", "outp", 11.5), pfet("XP5", "outp", "outp", "vdda", 23),
             nfet("XN3", "outn", "outp", 11.5 * ratio), nfet("XN6", "outp", "outn", 11.5 * ratio)]
    for tag, drain, gate in (("3", "outn", "outp"), ("6", "outp", "outn")):
        if share < 1:
            lines.append(pfet(f"XP{tag}", drain, gate, "vdda", 23 * ratio * (1 - share)))
        lines.append(pfet(f"XP{tag}x", drain, gate, "vddx", 23 * ratio * share))
    return "\n".join(lines + [f".ends {name}"])


def measure(setting):
    # rail levels with the ladder on the regulators at gain code 16
    level = levels(setting, 16)
    bench.figure("vdda_v", level["vdda"])

    # one deck a design, because a deck of every design's cells needs about 10 GB
    for index, (ratio, share) in enumerate(DESIGNS):
        name = f"rudlo_gm_s{index}"
        lines = [f"Vcella cella 0 {level['vdda']:.6f}", f"Vincm incm 0 {level['vcm']:.6f}",
                 "Vip ip incm dc 0 ac 0.5", "Vin in incm dc 0 ac -0.5", cell(name, ratio, share)]
        prints = []
        for offset in OFFSETS_MV:
            probe, echoes = knob_probe(f"{offset + 200}", level["vdda"] + offset * 1e-3, name, f"knob {offset}")
            lines += probe
            prints += echoes
        body = "\n".join(lines) + "\n.control\nset num_threads=1\nac lin 1 1k 1k\n" + "\n".join(prints) + "\n.endc"
        log = bench.ngspice(f"knob_{index}", bench.deck("Rudlo cell knob: split cross-coupled pfets", body, setting,
                                                        parents=()), setting)
        found = re.findall(r"^knob (\S+) (\S+) (\S+)\s*$", log, flags=re.MULTILINE)
        if len(found) != len(OFFSETS_MV):
            raise bench.BenchError(f"knob_{index}: {len(found)} of {len(OFFSETS_MV)} points printed")
        for offset, gm, go in found:
            label = f"r{ratio:.2f}_f{share:.2f}".replace(".", "p") + f"_{'m' if int(offset) < 0 else 'p'}{abs(int(offset))}mv"
            bench.figure(f"go_gm_pct_{label}", 100 * float(go) / float(gm))
            bench.figure(f"gm_ms_{label}", 1e3 * float(gm))


if __name__ == "__main__":
    bench.main(measure)
