"""Model parameters from the ladder's netlists and from the printed results of block simulations."""

import math
import re

NODES = (("n1p", "n1n"), ("n2p", "n2n"), ("outp", "outn"))
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6, "": 1.0}


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if found:
                raise ValueError(f"subcircuit {name} is defined twice")
            inside = found = True
            lines = [line]
            continue
        if inside:
            lines.append(line)
            if words[0].lower() == ".ends":
                inside = False
                body = lines
    if not found:
        raise ValueError(f"no subcircuit {name}")
    if inside:
        raise ValueError(f"subcircuit {name} has no .ends")
    return body


def value_of(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnaum]?)f?", text.lower())
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    number, prefix = found.groups()
    return float(number) * (1e6 if prefix == "meg" else UNITS[prefix])


def cell_pins(lines, cell="rudlo_gm"):
    """Cell inputs and outputs on the p side of each node: ((inputs, outputs) per node).

    A cell instance reads inp inn outp outn vdda vddx vss; a pin on either side of a node counts
    once for that node's half circuit.
    """
    pins = [[0, 0] for _ in NODES]
    cells = 0
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X") or words[-1] != cell:
            continue
        if len(words) != 9:
            raise ValueError(f"a {cell} instance with {len(words) - 2} pins: {line}")
        cells += 1
        for role, (first, second) in enumerate(((words[1], words[2]), (words[3], words[4]))):
            for index, pair in enumerate(NODES):
                if first in pair or second in pair:
                    if {first, second} != set(pair):
                        raise ValueError(f"a cell pin pair is not one node's two sides: {line}")
                    pins[index][role] += 1
    if cells == 0:
        raise ValueError(f"no {cell} instance")
    return tuple(tuple(pair) for pair in pins)


def bank_count(lines, cell="rudlo_trim_bank"):
    """Trim banks on each node."""
    banks = [0 for _ in NODES]
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X") or words[-1] != cell:
            continue
        for index, pair in enumerate(NODES):
            if (words[1], words[2]) == pair:
                banks[index] += 1
                break
        else:
            raise ValueError(f"a trim bank on no ladder node: {line}")
    return tuple(banks)


def fixed_mim_units(lines, ground="vss"):
    """MIM units from each side of a node straight to ground, averaged over the two sides."""
    counts = {name: 0 for pair in NODES for name in pair}
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X") or MIM_MODEL not in words:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"a MIM without w and l: {line}")
        plates = {words[1], words[2]}
        for name in counts:
            if plates == {name, ground}:
                counts[name] += 1
    units = tuple((counts[plus] + counts[minus]) / 2 for plus, minus in NODES)
    if any(counts[plus] != counts[minus] for plus, minus in NODES):
        raise ValueError(f"the two sides of a node hold different numbers of fixed MIM units: {counts}")
    if not all(units):
        raise ValueError(f"a node without fixed MIM: {counts}")
    return units


def wire_capacitance(lines):
    """Per-side wire capacitance of each node from the extracted capacitors.

    A capacitor between the two sides of a node counts twice in the differential half circuit.
    Every other capacitor counts as one to ground, couplings to other ladder nodes included.
    A schematic netlist has none, which gives zero.
    """
    sides = {name: 0.0 for pair in NODES for name in pair}
    across = [0.0 for _ in NODES]
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise ValueError(f"a capacitor without a value: {line}")
        first, second, value = words[1], words[2], value_of(words[3])
        for index, pair in enumerate(NODES):
            if {first, second} == set(pair):
                across[index] += value
                break
        else:
            for name in (first, second):
                if name in sides:
                    sides[name] += value
    return tuple((sides[plus] + sides[minus]) / 2 + 2 * across[index]
                 for index, (plus, minus) in enumerate(NODES))


def printed(log, names):
    """Values that ngspice printed as 'name = number', each exactly once."""
    values = {}
    for line in log.splitlines():
        found = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if not found or found.group(1) not in names:
            continue
        name = found.group(1)
        if name in values:
            raise ValueError(f"{name} is printed twice")
        try:
            value = float(found.group(2))
        except ValueError:
            raise ValueError(f"{name} is printed as {found.group(2)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {value}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return values
