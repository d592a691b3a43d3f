# ============================================================================
# test_bank_reduce.py      known answers of the bank netlist reduction
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bank_reduce  # noqa: E402

NETLIST = """* bank, extracted by Magic
.subckt bank outp outn vss b0
X0 node_p mid vss rhigh l=9u w=0.5u
X1 mid vss vss rhigh l=27u w=0.5u
X2 node_p b0 node_n vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
X3 node_n b0 node_p vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=5u l=0.13u
X4 outp node_p cap_cmim l=5.3u w=5.3u
X5 outn node_n cap_cmim l=5.3u w=5.3u
C0 mid outp 4e-15
C1 node_p node_n 2e-15
C2 node_n b0 0.06e-15
C3 outp vss 10e-15
Rfloat0 node_n 0 1e15
.ends bank
"""


def reduced(text=NETLIST, threshold=1e-16):
    out, total, held = bank_reduce.reduce(text, threshold)
    lines = [line.split() for line in out.split("\n") if line and not line.startswith("*")]
    return lines, total, held


def test_resistor_chain_merged():
    lines, _, _ = reduced()
    resistors = [fields for fields in lines if "rhigh" in fields]
    assert len(resistors) == 1
    assert sorted(resistors[0][1:3]) == ["node_p", "vss"]
    assert "l=36u" in resistors[0]


def test_fingers_merged_in_either_orientation():
    lines, _, _ = reduced()
    switches = [fields for fields in lines if "sg13_lv_nmos" in fields]
    assert len(switches) == 1
    assert "w=8u" in switches[0] and "ng=2" in switches[0]


def test_midpoint_capacitance_split_to_chain_ends():
    lines, _, _ = reduced()
    caps = {(fields[1], fields[2]): float(fields[3]) for fields in lines if fields[0].startswith("Cr")}
    assert caps[("outp", "vss")] == pytest.approx(10e-15 + 2e-15)
    assert caps[("node_p", "outp")] == pytest.approx(2e-15)


def test_small_coupling_lumped_half_at_each_end():
    lines, total, held = reduced()
    lumps = {fields[1]: float(fields[3]) for fields in lines if fields[0].startswith("Cl")}
    assert lumps == {"b0": pytest.approx(0.03e-15), "node_n": pytest.approx(0.03e-15)}
    assert total == pytest.approx(16.06e-15)
    assert held == pytest.approx(total)


def test_threshold_zero_keeps_every_coupling():
    lines, _, _ = reduced(threshold=0.0)
    assert not [fields for fields in lines if fields[0].startswith("Cl")]


def test_floating_node_resistor_kept():
    lines, _, _ = reduced()
    assert ["Rfloat0", "node_n", "0", "1e15"] in lines


def test_garbled_line_fails():
    with pytest.raises(bank_reduce.ReduceError):
        bank_reduce.reduce(NETLIST.replace("C3 outp vss 10e-15", "C3 outp vss ten"), 1e-16)
    with pytest.raises(bank_reduce.ReduceError):
        bank_reduce.reduce(NETLIST.replace("C3 outp vss 10e-15", "L3 outp vss 1n"), 1e-16)


def test_missing_subcircuit_fails():
    with pytest.raises(bank_reduce.ReduceError):
        bank_reduce.reduce(NETLIST.replace(".subckt bank outp outn vss b0\n", ""), 1e-16)
