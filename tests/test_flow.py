import json

import pytest

from lismon import flow
from lismon.flow import FlowError

REPORT = """[WARNING STA-1551] 'clock_gate/B' is not a valid endpoint.
setup_slack_slow = 9.1988
hold_slack_slow = 0.3157
setup_slack_fast = 9.6828
hold_slack_fast = 0.1315
cells = 82
cell_area_um2 = 1408.0
clock_port_loads = 1
clock port load: clock_gate/A sg13g2_or2_1
"""


def test_worst_of_both_corners():
    values = flow.report_values(REPORT)
    result = flow.figures(values, flow.route_violations(json.dumps({flow.ROUTE_ERRORS: 0})), 75.4)
    assert result["setup_slack_ns"] == pytest.approx(9.1988)
    assert result["hold_slack_ns"] == pytest.approx(0.1315)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3157)
    assert result["route_violations"] == 0
    assert result["cells"] == 82
    assert result["runtime_s"] == 75


def test_report_lacking_a_corner_fails():
    with pytest.raises(FlowError):
        flow.report_values(REPORT.replace("hold_slack_fast = 0.1315\n", ""))


def test_a_buffer_ahead_of_the_clock_gate_fails():
    report = REPORT.replace("clock_gate/A sg13g2_or2_1", "input1/A sg13g2_buf_1")
    with pytest.raises(FlowError):
        flow.report_values(report)


def test_garbled_report_fails():
    with pytest.raises(FlowError):
        flow.report_values(REPORT.replace("9.6828", "nine"))
    with pytest.raises(FlowError):
        flow.report_values("")


def test_route_metrics_must_hold_a_count():
    assert flow.route_violations(json.dumps({flow.ROUTE_ERRORS: 3})) == 3
    for text in ("{", json.dumps({}), json.dumps({flow.ROUTE_ERRORS: "many"})):
        with pytest.raises(FlowError):
            flow.route_violations(text)


def test_missing_folder_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
