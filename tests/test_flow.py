import re
import shutil
from pathlib import Path

import pytest

from antalon import flow

CASES = Path(__file__).parent / "cases"


def work_tree(tmp_path):
    """A flow folder holding the report excerpts where the flow leaves its reports."""
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_corners.rpt", reports / "6_finish_corners.rpt")
    return tmp_path, reports


def sections(text):
    return re.split(r"\n(?==+\ncorner )", text)


# KNOWN ANSWER

def test_figures_of_the_excerpts(tmp_path):
    work, _ = work_tree(tmp_path)
    assert flow.figures(work) == (2, 71.22, 0.10)


def test_empty_drc_report_is_no_violation():
    assert flow.route_violations("", '{"detailedroute__route__drc_errors": 0}') == 0


# WORST OF BOTH CORNERS

def test_worst_slack_in_either_corner_order():
    text = (CASES / "flow_corners.rpt").read_text()
    reordered = "\n".join(reversed(sections(text)))
    for report in (text, reordered):
        slacks = flow.corner_slacks(report)
        assert flow.worst_slack(slacks, "max") == 71.22    # slow is worse
        assert flow.worst_slack(slacks, "min") == 0.10     # fast is worse


def test_group_name_with_a_space():
    text = (CASES / "flow_corners.rpt").read_text().replace("group asynchronous", "group path delay")
    assert flow.worst_slack(flow.corner_slacks(text), "max") == 71.22


def test_violated_slack_is_read_negative():
    text = (CASES / "flow_corners.rpt").read_text()
    text = text.replace("   0.10 (MET)", "  -0.30 (VIOLATED)")
    assert flow.worst_slack(flow.corner_slacks(text), "min") == -0.30


# MISSING OR GARBLED REPORTS

def test_missing_report_fails(tmp_path):
    work, reports = work_tree(tmp_path)
    (reports / "6_finish_corners.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_missing_corner_fails():
    text = (CASES / "flow_corners.rpt").read_text()
    kept = "\n".join(part for part in sections(text) if "corner fast report_checks -path_delay min" not in part)
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack(flow.corner_slacks(kept), "min")


@pytest.mark.parametrize("old, new", [
    ("   0.10 (MET)", "   0.1O (MET)"),
    ("min_delay/hold group clk", "min_delay/hold groop clk"),
    ("chgh (output)  ", "chgh (output) ?"),
])
def test_garbled_corner_report_fails(old, new):
    text = (CASES / "flow_corners.rpt").read_text()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text.replace(old, new, 1))


def test_garbled_drc_report_fails():
    text = (CASES / "flow_route_drc.rpt").read_text() + "Error: router stopped\n"
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, (CASES / "flow_route.json").read_text())


def test_drc_count_against_metrics():
    text = (CASES / "flow_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, '{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, '{"detailedroute__route__wirelength": 2874}')
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, '{"detailedroute__route__drc_errors": 2')


def test_slack_against_metrics():
    slacks = flow.corner_slacks((CASES / "flow_corners.rpt").read_text())
    with pytest.raises(flow.FlowError):
        flow.checked_slack(slacks, "min", '{"finish__timing__hold__ws": 0.23}')
    with pytest.raises(flow.FlowError):
        flow.checked_slack(slacks, "max", '{"finish__timing__setup__ws": "n/a"}')
