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


DEVICE = re.compile(r"^X([NP])([1-6])\w* (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)")


def device(name, drain, gate, source, body, model, width, length):
    diffusion = f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"
    return f"{name} {drain} {gate} {source} {body} {model} w={width:.4g} l={length} {diffusion}"


def cell(name, ratio, share):
    """ip/rudlo_gm.spice with its cross-coupled pair at ratio times the diode loads, and share of its
    pfets' width on vddx. Every other device is taken from the product's cell as it stands."""
    devices = {}
    with open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "ip", "rudlo_gm.spice")) as handle:
        for line in handle:
            found = DEVICE.match(line)
            if found:
                side, index, drain, gate, source, body, model, width, length = found.groups()
                devices.setdefault(side + index, []).append((drain, gate, source, body, model, float(width), length))
    lines = [f".subckt {name} inp inn outp outn vdda vddx vss"]
    for key in ("N1", "P1", "N2", "P2", "N4", "P4", "N5", "P5"):
        (drain, gate, source, body, model, width, length), = devices[key]
        lines.append(device(f"X{key}", drain, gate, source, body, model, width, length))
    for cross, diode in (("3", "4"), ("6", "5")):
        drain, gate, source, body, model, _, length = devices["N" + cross][0]
        lines.append(device(f"XN{cross}", drain, gate, source, body, model, devices["N" + diode][0][5] * ratio, length))
        drain, gate, _, body, model, _, length = devices["P" + cross][0]
        width = devices["P" + diode][0][5] * ratio
        if share < 1:
            lines.append(device(f"XP{cross}", drain, gate, "vdda", body, model, width * (1 - share), length))
        lines.append(device(f"XP{cross}x", drain, gate, "vddx", body, model, width * share, length))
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
