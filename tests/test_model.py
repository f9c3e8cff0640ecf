import math

import numpy as np
import pytest

from rudlo_model import ladder

GM = 2e-3
CUTOFF = 264e6


def ideal(gm=GM, cutoff=CUTOFF, go=0.0):
    return gm, go, ladder.design_capacitance(gm, cutoff)


def nodal_gain(frequency, gm, go, capacitance):
    """|v3 / vin| from the half circuit's admittance matrix, solved at one frequency."""
    c1, c2, c3 = capacitance
    s = 2j * math.pi * frequency
    matrix = np.array([[s * c1 + 4 * go + gm, gm, 0],
                       [-gm, s * c2 + 2 * go, gm],
                       [0, -gm, s * c3 + 2 * go + gm]])
    drive = np.array([2 * gm, 0, 0])
    return abs(np.linalg.solve(matrix, drive)[2])


def nodal_f3db(gm, go, capacitance):
    level = nodal_gain(1.0, gm, go, capacitance) / math.sqrt(2)
    low, high = 1e6, 10e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if nodal_gain(middle, gm, go, capacitance) > level else (low, middle)
    return math.sqrt(low * high)


# DESIGN POINT

def test_design_capacitance_is_prototype_times_gm_over_omega():
    c1, c2, c3 = ladder.design_capacitance(GM, CUTOFF)
    assert c1 == pytest.approx(1.2057e-12, rel=1e-4)
    assert c2 == pytest.approx(2 * c1, rel=1e-12)
    assert c3 == pytest.approx(c1, rel=1e-12)


def test_ideal_ladder_is_butterworth_at_its_design_point():
    assert ladder.f3db(*ideal()) == pytest.approx(CUTOFF, rel=1e-9)
    assert ladder.dc_gain_db(*ideal()) == pytest.approx(0.0, abs=1e-9)


def test_ideal_denominator_is_twice_the_butterworth_polynomial():
    gm, go, capacitance = ideal()
    omega = 2 * math.pi * CUTOFF
    coefficients = ladder.denominator(gm, go, capacitance) / gm ** 3 * omega ** np.arange(4)
    assert coefficients == pytest.approx([2, 4, 4, 2], rel=1e-9)


@pytest.mark.parametrize("frequency", [50e6, 264e6, 528e6])
def test_ideal_response_is_maximally_flat(frequency):
    gain = abs(ladder.response(frequency, *ideal()))
    assert gain == pytest.approx(1 / math.sqrt(1 + (frequency / CUTOFF) ** 6), rel=1e-9)


def test_cutoff_scales_with_gm_over_c():
    gm, go, capacitance = ideal()
    assert ladder.f3db(gm, go, [2 * value for value in capacitance]) == pytest.approx(CUTOFF / 2, rel=1e-9)
    assert ladder.f3db(2 * gm, go, capacitance) == pytest.approx(2 * CUTOFF, rel=1e-9)


# OUTPUT CONDUCTANCE

def test_dc_gain_with_go_by_hand():
    # Go = 1% of Gm: y1 = 1.04, y2 = 0.02, y3 = 1.02 (in Gm), D(0) = 1.04 * 1.0204 + 1.02 = 2.081216
    assert ladder.dc_gain_db(*ideal(go=0.01 * GM)) == pytest.approx(20 * math.log10(2 / 2.081216), abs=1e-9)


@pytest.mark.parametrize("fraction", [-0.02, -0.005, 0.005, 0.02])
def test_cutoff_with_go_against_the_nodal_solution(fraction):
    arguments = ideal(go=fraction * GM)
    assert ladder.f3db(*arguments) == pytest.approx(nodal_f3db(*arguments), rel=1e-7)


def test_loss_lowers_the_cutoff_and_gain_raises_it():
    # one figure of each side pins the sign: loss of 1% of Gm takes the cutoff down by 1.0%
    assert ladder.f3db(*ideal(go=0.01 * GM)) / CUTOFF == pytest.approx(0.990075, abs=2e-6)
    assert ladder.f3db(*ideal(go=-0.01 * GM)) > CUTOFF


def test_latching_go_fails():
    with pytest.raises(ValueError, match="stable DC point"):
        ladder.f3db(*ideal(go=-0.6 * GM))


# NODE CAPACITANCE

def parameters(**changes):
    values = dict(gm=GM, go=0.0, c_in=90e-15, c_out=185e-15, c_mim=21e-15, c_bank0=27e-15,
                  c_bank31=27e-15 + 31 * 20.5e-15, fixed_units=(2, 42, 2), wire=(226e-15, 240e-15, 145e-15),
                  load=215e-15)
    values.update(changes)
    return ladder.Parameters(**values)


def test_node_capacitance_by_hand():
    node1, node2, node3 = ladder.node_capacitance(parameters(), 16)
    bank = 27e-15 + 16 * 20.5e-15
    assert node1 == pytest.approx(2 * 21e-15 + bank + 2 * 90e-15 + 4 * 185e-15 + 226e-15, rel=1e-12)
    assert node2 == pytest.approx(42 * 21e-15 + 2 * bank + 2 * 90e-15 + 2 * 185e-15 + 240e-15, rel=1e-12)
    assert node3 == pytest.approx(2 * 21e-15 + bank + 2 * 90e-15 + 2 * 185e-15 + 145e-15 + 215e-15, rel=1e-12)


def test_bank_is_linear_between_its_ends():
    assert ladder.bank_capacitance(parameters(), 0) == pytest.approx(27e-15)
    assert ladder.bank_capacitance(parameters(), 31) == pytest.approx(27e-15 + 31 * 20.5e-15)
    assert parameters().c_step == pytest.approx(20.5e-15)


def test_cutoff_falls_with_the_code():
    cutoffs = [ladder.cutoff(parameters(), code) for code in range(32)]
    assert all(later < earlier for earlier, later in zip(cutoffs, cutoffs[1:]))


@pytest.mark.parametrize("code", [-1, 32, 1.5, "3"])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError, match="code"):
        ladder.cutoff(parameters(), code)


@pytest.mark.parametrize("changes", [
    dict(gm=0.0), dict(gm=float("nan")), dict(c_in=-1e-15), dict(c_bank31=20e-15), dict(wire=(1e-15, 2e-15)),
    dict(fixed_units=(2, float("inf"), 2)), dict(go=None), dict(load=-1e-15),
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ValueError):
        parameters(**changes)
