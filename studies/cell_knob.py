"""Study bench: Go/Gm of a drawn cell against vddx - vdda, with today's cross-coupled ratio and a smaller one."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import bench  # noqa: E402
from cell_swing import levels  # noqa: E402
from filter import drawn_cell  # noqa: E402

RATIOS = (1.25, 1.16)  # cross-coupled over diode loads: today's, and the one centred by knob_centring.py
OFFSETS_MV = (-24, -20, -16, -12, -8, -4, 0, 4, 8, 12)
CROSS = re.compile(r"^(X[NP][36]f\d+ .* )w=(\S+) l=(\S+) ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)$")


def scaled_cell(ratio, name):
    """The drawn cell with its cross-coupled fingers scaled from today's 1.25 to ratio."""
    scale = ratio / 1.25
    if re.search(r"^X[NP][36]x", drawn_cell(), flags=re.MULTILINE):
        raise bench.BenchError("the drawn cell has cross-coupled pfets on vddx and on vdda; this study scales the cell before that split")
    lines = []
    for line in drawn_cell().splitlines():
        line = line.replace("rudlo_gm_drawn", name)
        found = CROSS.match(line)
        if found:
            head, width, length, *diffusion = found.groups()
            ad, area_source, pd, ps = (float(value) * scale for value in diffusion)
            line = (f"{head}w={float(width) * scale:.4g} l={length} ad={ad:.4g} as={area_source:.4g} "
                    f"pd={pd:.4g} ps={ps:.4g}")
        lines.append(line)
    return "\n".join(lines)


def knob_probe(tag, vddx, cell, echo):
    """Deck lines of one cell type's Gm and Go probes with vddx at this level, and control lines that
    print them after echo. The deck must hold cella (vdda), incm (vcm) and the AC inputs ip and in."""
    lines = [f"Vx{tag} x{tag} 0 {vddx:.6f}",
             f"Xself{tag} sn{tag} sp{tag} sp{tag} sn{tag} cella x{tag} 0 {cell}",
             f"Etrip{tag} trip{tag} 0 sp{tag} 0 1",
             f"Xgm{tag} ip in gp{tag} gn{tag} cella x{tag} 0 {cell}",
             f"Vgp{tag} gp{tag} trip{tag} 0", f"Vgn{tag} gn{tag} trip{tag} 0",
             f"Xgo{tag} incm incm op{tag} on{tag} cella x{tag} 0 {cell}",
             f"Vop{tag} op{tag} trip{tag} dc 0 ac 0.5", f"Von{tag} on{tag} trip{tag} dc 0 ac -0.5"]
    prints = [f"let gm = real(vgp{tag}#branch - vgn{tag}#branch)",
              f"let go = real(von{tag}#branch - vop{tag}#branch)",
              f"echo {echo} $&gm $&go"]
    return lines, prints


def measure(setting):
    # rail levels with the ladder on the regulators at gain code 16
    level = levels(setting, 16)
    lines = [f"Vcella cella 0 {level['vdda']:.6f}", f"Vincm incm 0 {level['vcm']:.6f}",
             "Vip ip incm dc 0 ac 0.5", "Vin in incm dc 0 ac -0.5"]
    prints = []
    for index, ratio in enumerate(RATIOS):
        name = f"rudlo_gm_r{index}"
        lines.append(scaled_cell(ratio, name))
        for offset in OFFSETS_MV:
            probe, echoes = knob_probe(f"{index}_{offset + 100}", level["vdda"] + offset * 1e-3, name,
                                       f"knob {ratio} {offset}")
            lines += probe
            prints += echoes
    body = "\n".join(lines) + "\n.control\nset num_threads=1\nac lin 1 1k 1k\n" + "\n".join(prints) + "\n.endc"
    log = bench.ngspice("knob", bench.deck("Rudlo cell knob: Go/Gm against vddx", body, setting, parents=()), setting)
    found = re.findall(r"^knob (\S+) (\S+) (\S+) (\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != len(RATIOS) * len(OFFSETS_MV):
        raise bench.BenchError(f"knob: {len(found)} of {len(RATIOS) * len(OFFSETS_MV)} points printed")
    bench.figure("vdda_v", level["vdda"])
    for ratio, offset, gm, go in found:
        label = f"r{ratio.replace('.', 'p')}_{'m' if int(offset) < 0 else 'p'}{abs(int(offset))}mv"
        bench.figure(f"go_gm_pct_{label}", 100 * float(go) / float(gm))


if __name__ == "__main__":
    bench.main(measure)
