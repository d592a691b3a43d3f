# ============================================================================
# test_settled.py      known-answer tests of the settled starts
# ============================================================================

from pathlib import Path

import pytest

import settled
from measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_internal_nodes_of_a_subcircuit():
    assert settled.internal_nodes(CASES / "core_nodes.spice") == ["mid", "tail"]


def test_core_nodes_leave_out_the_tuning_node_and_the_filtered_gate():
    nodes = settled.core_nodes()
    assert "xcore.gate_f" in nodes and "xcore.source" in nodes and "xcore.byp_b" in nodes
    assert "xcore.tune" not in nodes and "xcore.gate_t" not in nodes
    assert not any(node.split(".")[-1] in ("outp", "outn", "vctrl", "vdd", "vss") for node in nodes)


def test_tank_nets_sit_one_level_up():
    assert settled.tank_nets("xvco") == ["outp", "outn"]
    assert settled.tank_nets("xpll.xvco") == ["xpll.outp", "xpll.outn"]


def test_capture_and_read_round_trip():
    nodes = ["xcore.gate_t", "xcore.source"]
    lines = settled.capture("xpll.xvco", 30e-9, nodes)
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "avg v(xpll.xvco.xcore.source) from=2.800000e-08 to=3.000000e-08" in lines[2]
    assert "snap_outn avg v(xpll.outn)" in lines[4]
    log = ("snap_0              =  4.684308e-01 from=  2.8e-08 to=  3.0e-08\n"
           "snap_1              =  2.289094e-01 from=  2.8e-08 to=  3.0e-08\n"
           "snap_outp           =  6.4e-01 from=  2.8e-08 to=  3.0e-08\n"
           "snap_outn           =  6.2e-01 from=  2.8e-08 to=  3.0e-08\n")
    assert settled.read(log, nodes) == {"xcore.gate_t": pytest.approx(0.4684308),
                                        "xcore.source": pytest.approx(0.2289094),
                                        "tank": pytest.approx(0.63)}


@pytest.mark.parametrize("log", [
    "snap_0 = 0.46 from= 1 to= 2\nsnap_outp = 0.6 from= 1 to= 2\nsnap_outn = 0.6 from= 1 to= 2\n",
    "snap_0 = 0.46 from= 1 to= 2\nsnap_1 = 0.22 from= 1 to= 2\nsnap_outp = 0.6 from= 1 to= 2\n",
])
def test_read_refuses_a_missing_mean(log):
    with pytest.raises(MeasureError):
        settled.read(log, ["xcore.gate_t", "xcore.source"])


OPEN = {"xcore.gate_f": 0.4684, "xcore.byp": 0.0, "xcore.byp_b": 1.2}


def test_initial_lines():
    snapshot = {**OPEN, "xcore.gate_t": 0.4678, "xcore.source": 0.2289094, "tank": 0.633}
    lines = settled.initial(snapshot, "xpll.xvco")
    assert lines[0] == (".ic v(xpll.xvco.xcore.gate_f)=0.4684 v(xpll.xvco.xcore.byp)=0 v(xpll.xvco.xcore.byp_b)=1.2"
                        " v(xpll.xvco.xcore.source)=0.228909")
    assert "gate_t" not in lines[0]
    assert lines[1] == ".ic v(xpll.outp)=0.653 v(xpll.outn)=0.613"
    assert ".option gminsteps=0" in lines


@pytest.mark.parametrize("snapshot", [{}, {"xcore.source": 0.2}, {**OPEN, "xcore.gate t": 0.4, "tank": 0.6},
                                      {**OPEN, "xcore.source": 7.0, "tank": 0.6},
                                      {**OPEN, "xcore.source": float("nan"), "tank": 0.6},
                                      {"xcore.byp": 0.0, "xcore.byp_b": 1.2, "tank": 0.6}])
def test_initial_refuses_a_bad_snapshot(snapshot):
    with pytest.raises(MeasureError):
        settled.initial(snapshot, "xvco")


@pytest.mark.parametrize("nmos, pmos", [(1.2, 0.0), (1.2, 1.2), (0.0, 0.0), (0.6, 1.2), (0.0, 0.3)])
def test_initial_refuses_a_bypassed_snapshot(nmos, pmos):
    # either switch on its conducting side of gate_f means the bypass was closed
    snapshot = {**OPEN, "xcore.byp": nmos, "xcore.byp_b": pmos, "tank": 0.6}
    with pytest.raises(MeasureError, match="bypassed"):
        settled.initial(snapshot, "xvco")


def test_bypass_open_while_the_gates_slew_from_off():
    # the loop's lead leaves the switch gates about a tenth of the way toward on
    assert settled.bypass_open({**OPEN, "xcore.byp": 0.13, "xcore.byp_b": 1.07})


@pytest.mark.parametrize("message, failed", [
    ('doAnalyses: TRAN:  Timestep too small; time = 5e-14, timestep = 6.25e-24: trouble with node "x.tune"', True),
    ('doAnalyses: TRAN:  Timestep too small; time = 3.2e-09, timestep = 1e-20: trouble with node "x.tune"', False),
    ("ngspice failed (exit 1): Error: incomplete or empty netlist", False),
    ("Timestep too small; time = , timestep", False),
    ("Timestep too small; time = e-14, timestep", False),
])
def test_first_step_failure_is_told_from_a_later_one(message, failed):
    assert settled.first_step_failed(message) is failed
