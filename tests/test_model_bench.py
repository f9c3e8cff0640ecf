from pathlib import Path

import pytest

from rudlo_model import ladder
from rudlo_model import parameters as extract

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def case_lines():
    return extract.subcircuit((CASES / "model_ladder.spice").read_text(), "rudlo_ladder")


# NETLISTS

def test_fixed_units_of_the_extracted_form():
    assert extract.fixed_mim_units(case_lines()) == (1, 2, 1)


def test_wire_capacitance_of_the_extracted_form():
    node1, node2, node3 = extract.wire_capacitance(case_lines())
    # sides to ground averaged, across the node twice, coupling to node 2 as to ground
    assert node1 == pytest.approx((10e-15 + 4e-15 + 20e-15) / 2 + 2 * 5e-15, rel=1e-12)
    assert node2 == pytest.approx((4e-15 + 15e-15 + 15e-15) / 2, rel=1e-12)
    assert node3 == pytest.approx(3e-15 + 2 * 1e-15, rel=1e-12)


def test_ladder_schematic_matches_the_model_topology():
    lines = extract.subcircuit((ROOT / "ip" / "rudlo_ladder.spice").read_text(), "rudlo_ladder")
    assert extract.cell_pins(lines) == tuple(zip(ladder.CELL_INPUTS, ladder.CELL_OUTPUTS))
    assert extract.bank_count(lines) == ladder.BANKS
    assert extract.fixed_mim_units(lines) == (2, 42, 2)
    assert extract.wire_capacitance(lines) == (0, 0, 0)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        extract.subcircuit("* nothing\n.subckt rudlo_gm a b\n.ends\n", "rudlo_ladder")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        extract.subcircuit(".subckt rudlo_ladder a b\nC1 a b 1f\n", "rudlo_ladder")


def test_unequal_sides_fail():
    lines = [line for line in case_lines() if not line.startswith("X7 ")]
    with pytest.raises(ValueError, match="different numbers"):
        extract.fixed_mim_units(lines)


def test_garbled_capacitor_fails():
    lines = case_lines() + ["Cw10 n1p vss ten"]
    with pytest.raises(ValueError, match="cannot read"):
        extract.wire_capacitance(lines)


def test_cell_on_half_a_node_fails():
    with pytest.raises(ValueError, match="one node's two sides"):
        extract.cell_pins(["X1 inp inn n1p n2n vdda vddx vss rudlo_gm"])


@pytest.mark.parametrize("text, value", [("200f", 200e-15), ("1.5e-14", 1.5e-14), ("2p", 2e-12), ("3.2fF", 3.2e-15)])
def test_capacitor_values(text, value):
    assert extract.value_of(text) == pytest.approx(value, rel=1e-12)


# PRINTED VALUES

LOG = """Circuit: Rudlo model blocks
c_in = 8.972650e-14
c_out = 1.852790e-13
No. of Data Rows : 1
c_bank_00 = 2.707300e-14
"""


def test_printed_values():
    values = extract.printed(LOG, ("c_in", "c_out", "c_bank_00"))
    assert values == {"c_in": 8.97265e-14, "c_out": 1.85279e-13, "c_bank_00": 2.7073e-14}


def test_missing_value_fails():
    with pytest.raises(ValueError, match="not printed: c_bank_31"):
        extract.printed(LOG, ("c_in", "c_bank_31"))


@pytest.mark.parametrize("line", ["c_in = nan", "c_in = 1.0e-14,2.0e-15", "c_in = 1e-14\nc_in = 1e-14"])
def test_garbled_value_fails(line):
    with pytest.raises(ValueError):
        extract.printed(line, ("c_in",))


# BENCH

def model_bench():
    import importlib.util
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_reads_the_next_stage_and_the_topology():
    bench = model_bench()
    assert bench.next_stage({"vdd": 1.8}) == pytest.approx(200e-15, rel=1e-12)
    bench.check_topology()


def test_block_deck_prints_every_capacitance_once():
    bench = model_bench()
    text = bench.block_lines({"vdd": 1.8}, 17)
    printed = [name for line in text.splitlines() if line.startswith("print") for name in line.split()[1:]]
    assert sorted(printed) == sorted(bench.CAPACITANCES)
