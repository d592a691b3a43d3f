# ============================================================================
# test_flowreport.py      figures of the routed logic from written reports
# ============================================================================

import shutil
from pathlib import Path

import pytest

import flowreport

CASE = Path(__file__).resolve().parent / "cases" / "flow"
DESIGN = "ihp-sg13g2/sevtank_ctrl/base"
PLACES = {"6_finish.rpt": "reports", "6_report.log": "logs", "5_2_route.log": "logs",
          "6_final.sdc": "results", "6_final.def": "results"}


def _work(tmp_path, edit=None):
    """The written reports laid out as the flow lays them out, one edited."""
    for name, kind in PLACES.items():
        folder = tmp_path / kind / DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        text = (CASE / name).read_text()
        if edit and edit[0] == name:
            text = edit[1](text)
        (folder / name).write_text(text)
    return tmp_path


def test_figures_of_the_written_reports(tmp_path):
    found = flowreport.figures(_work(tmp_path))
    assert found["setup_slack_ns"] == 0.26 and found["setup_corner"] == "slow"
    assert found["hold_slack_ns"] == 0.05 and found["hold_corner"] == "slow"
    assert found["route_violations"] == 0
    assert found["routed_cells"] == 14085 - 11586
    assert found["routed_area_um2"] == 32383 and found["utilisation_pct"] == 44
    assert found["die_area_um2"] == pytest.approx(307.48 * 250.0)


def test_least_slack_in_either_order(tmp_path):
    # the late paths swapped: the least is still found, with its corner
    def swap(text):
        return (text.replace("0.26   slack (MET)", "@@A@@").replace("4.88   slack (MET)", "0.26   slack (MET)")
                .replace("@@A@@", "4.88   slack (MET)"))
    found = flowreport.figures(_work(tmp_path, ("6_finish.rpt", swap)))
    assert found["setup_slack_ns"] == 0.26 and found["setup_corner"] == "fast"


def test_hold_worst_is_the_least_not_the_last(tmp_path):
    # the least hold path moved first: 0.05 must still win over 0.13 and 0.07
    def move(text):
        return text.replace("0.13   slack", "@@B@@").replace("0.05   slack", "0.13   slack").replace("@@B@@", "0.05   slack")
    found = flowreport.figures(_work(tmp_path, ("6_finish.rpt", move)))
    assert found["hold_slack_ns"] == 0.05 and found["hold_corner"] == "fast"


def test_negative_slack_read_with_its_sign(tmp_path):
    def violate(text):
        return (text.replace("0.26   slack (MET)", "-0.31   slack (VIOLATED)")
                .replace("worst slack max 0.26", "worst slack max -0.31"))
    found = flowreport.figures(_work(tmp_path, ("6_finish.rpt", violate)))
    assert found["setup_slack_ns"] == -0.31


def test_last_route_count_is_taken(tmp_path):
    def left(text):
        return text.replace("Number of violations = 0.", "Number of violations = 2.")
    assert flowreport.figures(_work(tmp_path, ("5_2_route.log", left)))["route_violations"] == 2


@pytest.mark.parametrize("name, edit", [
    ("6_finish.rpt", lambda t: t.replace("Corner: fast\n", "Corner: typ\n")),           # a corner missing
    ("6_finish.rpt", lambda t: t.replace("0.07   slack (MET)", "0.07   slack")),         # garbled slack
    ("6_finish.rpt", lambda t: t.replace("4.88   slack (MET)", "-4.88   slack (MET)")),  # sign against verdict
    ("6_finish.rpt", lambda t: t.replace("worst slack max 0.26", "worst slack max 0.52")),  # disagreement
    ("6_finish.rpt", lambda t: t.replace("finish report_checks -path_delay min", "finish other")),
    ("6_final.sdc", lambda t: t.replace("-late 1.0500", "-late 1.1000")),              # wrong derate
    ("6_final.sdc", lambda t: t.replace("set_timing_derate -early 0.9500\n", "")),     # derate missing
    ("5_2_route.log", lambda t: t.replace("Number of violations", "violations")),
    ("6_report.log", lambda t: t.replace("Design area", "Area")),
    ("6_report.log", lambda t: ""),
    ("6_final.def", lambda t: t.replace("UNITS DISTANCE MICRONS 1000 ;\n", "")),
    ("6_final.def", lambda t: t.replace("( 307480 250000 )", "( 0 250000 )")),
])
def test_garbled_or_missing_input_fails(tmp_path, name, edit):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(_work(tmp_path, (name, edit)))


def test_missing_report_fails(tmp_path):
    work = _work(tmp_path)
    (work / "logs" / DESIGN / "5_2_route.log").unlink()
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures(work)
