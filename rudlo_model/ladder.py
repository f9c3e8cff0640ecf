"""Third-order Butterworth Gm-C ladder: node capacitances, transfer function and -3 dB frequency."""

import math
from dataclasses import dataclass

import numpy as np
from numpy.polynomial import polynomial

PROTOTYPE = (1.0, 2.0, 1.0)  # C1, L2, C3 of the doubly terminated lowpass
CODE_MAX = 31

# LADDER TOPOLOGY
# Per node, on one side of the differential half circuit: the cell outputs and inputs that it
# carries and the trim banks on it. Node 1 holds the two input cells, its termination and X21,
# node 2 the gyrator's two outputs and two inputs, node 3 the termination and X23.
CELL_OUTPUTS = (4, 2, 2)
CELL_INPUTS = (2, 2, 2)
BANKS = (1, 2, 1)
INPUT_CELLS = 2


def design_capacitance(gm, cutoff_hz):
    """C_k = g_k Gm / omega_c for each node."""
    omega = 2 * math.pi * cutoff_hz
    return tuple(value * gm / omega for value in PROTOTYPE)


@dataclass(frozen=True)
class Parameters:
    """Per-side values of the half circuit, in S and F."""
    gm: float              # one cell's Gm
    go: float              # one cell's net output conductance, positive for loss
    c_in: float            # one cell input
    c_out: float           # one cell output
    c_mim: float           # one fixed MIM unit to ground
    c_bank0: float         # one trim bank at code 0, half-LSB unit on
    c_bank31: float        # the same bank at code 31
    fixed_units: tuple     # fixed MIM units at nodes 1, 2, 3
    wire: tuple            # extracted wire capacitance at nodes 1, 2, 3
    load: float = 0.0      # next stage and detector at node 3

    def __post_init__(self):
        for name in ("gm", "go", "c_in", "c_out", "c_mim", "c_bank0", "c_bank31", "load"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, not {value!r}")
        if self.gm <= 0:
            raise ValueError("gm must be positive")
        for name in ("c_in", "c_out", "c_mim", "c_bank0", "load"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if self.c_bank31 <= self.c_bank0:
            raise ValueError("the trim bank must grow from code 0 to code 31")
        for name in ("fixed_units", "wire"):
            values = getattr(self, name)
            if len(values) != 3 or any(not math.isfinite(value) or value < 0 for value in values):
                raise ValueError(f"{name} must hold three finite values of at least 0")

    @property
    def c_step(self):
        """One code of a trim bank: one MIM unit throughout, so the bank is linear in the code."""
        return (self.c_bank31 - self.c_bank0) / CODE_MAX


def bank_capacitance(parameters, code):
    if not (isinstance(code, int) and 0 <= code <= CODE_MAX):
        raise ValueError(f"code must be an integer from 0 to {CODE_MAX}, not {code!r}")
    return parameters.c_bank0 + code * parameters.c_step


def node_capacitance(parameters, code):
    """Per-side capacitance of nodes 1, 2, 3: fixed MIM, trim banks, cell pins, wire and load."""
    bank = bank_capacitance(parameters, code)
    nodes = []
    for index in range(3):
        mim = parameters.fixed_units[index] * parameters.c_mim + BANKS[index] * bank
        cells = CELL_INPUTS[index] * parameters.c_in + CELL_OUTPUTS[index] * parameters.c_out
        nodes.append(mim + cells + parameters.wire[index])
    nodes[2] += parameters.load
    return tuple(nodes)


def denominator(gm, go, capacitance):
    """Coefficients of D(s), lowest power first, with H(s) = 2 Gm^3 / D(s).

    Node equations of the half circuit, y_k the admittance of node k to ground:
        y1 v1 = 2 Gm vin - Gm v2      y1 = s C1 + 4 Go + Gm (termination)
        y2 v2 = Gm v1 - Gm v3         y2 = s C2 + 2 Go
        y3 v3 = Gm v2                 y3 = s C3 + 2 Go + Gm (termination)
    which give D = y1 (y2 y3 + Gm^2) + Gm^2 y3.
    """
    c1, c2, c3 = capacitance
    y1 = np.array([CELL_OUTPUTS[0] * go + gm, c1])
    y2 = np.array([CELL_OUTPUTS[1] * go, c2])
    y3 = np.array([CELL_OUTPUTS[2] * go + gm, c3])
    inner = polynomial.polyadd(polynomial.polymul(y2, y3), [gm ** 2])
    return polynomial.polyadd(polynomial.polymul(y1, inner), gm ** 2 * y3)


def numerator(gm):
    return INPUT_CELLS * gm ** 3


def response(frequency, gm, go, capacitance):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return numerator(gm) / polynomial.polyval(s, denominator(gm, go, capacitance))


def dc_gain_db(gm, go, capacitance):
    return 20 * math.log10(abs(numerator(gm) / denominator(gm, go, capacitance)[0]))


def f3db(gm, go, capacitance):
    """The lowest frequency at which |H| is 3.0103 dB below its DC value.

    With D(j w) = A(w) + j B(w), |D|^2 = A^2 + B^2 is a polynomial in w, and the cutoff is its
    lowest positive root of |D(j w)|^2 = 2 D(0)^2.
    """
    if gm <= 0 or any(not math.isfinite(value) or value <= 0 for value in capacitance):
        raise ValueError("gm and every node capacitance must be positive")
    coefficients = denominator(gm, go, capacitance)
    if coefficients[0] <= 0:
        raise ValueError("D(0) is not positive: the cells' Go leaves the ladder without a stable DC point")
    real = np.zeros(len(coefficients))
    imaginary = np.zeros(len(coefficients))
    for power, value in enumerate(coefficients):
        # (j w)^k is 1, j, -1, -j for k = 0, 1, 2, 3 modulo 4
        sign = 1 if power % 4 in (0, 1) else -1
        (real if power % 2 == 0 else imaginary)[power] = sign * value
    magnitude = polynomial.polyadd(polynomial.polymul(real, real), polynomial.polymul(imaginary, imaginary))
    equation = polynomial.polysub(magnitude, [2 * coefficients[0] ** 2])
    roots = polynomial.polyroots(equation)
    positive = [root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0]
    if not positive:
        raise ValueError("the response never falls 3 dB below its DC value")
    return min(positive) / (2 * math.pi)


def cutoff(parameters, code):
    """-3 dB frequency of the ladder at a trim code."""
    return f3db(parameters.gm, parameters.go, node_capacitance(parameters, code))
