import pytest

from klover import flow

REPORT = """setup_slack_ns = 7762.473834540571
hold_slack_ns = 0.10084666720475477
routing_drc_violations = 3
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
antenna_violations = 2
"""


def test_report_known_answer():
    figures = flow.read_report(REPORT)
    assert figures == {"setup_slack_ns": pytest.approx(7762.4738, rel=1e-6), "hold_slack_ns": pytest.approx(0.100847, rel=1e-4),
                       "routing_drc_violations": 3, "antenna_violations": 2}
    assert isinstance(figures["antenna_violations"], int)


def test_negative_slack_kept():
    figures = flow.read_report(REPORT.replace("hold_slack_ns = 0.1008", "hold_slack_ns = -0.1008"))
    assert figures["hold_slack_ns"] == pytest.approx(-0.100847, rel=1e-4)


@pytest.mark.parametrize("text", [
    REPORT.replace("hold_slack_ns = 0.10084666720475477\n", ""),
    REPORT.replace("antenna_violations = 2", "antenna_violations = 2.5"),
    REPORT.replace("setup_slack_ns = 7762.473834540571", "setup_slack_ns = INF"),
    REPORT.replace("setup_slack_ns = 7762.473834540571", "setup_slack_ns = 1e+30"),
    REPORT + "Error: report.tcl, 3 STA-0357\n",
    REPORT + "routing_drc_violations = 0\n",
    "",
])
def test_report_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.read_report(text)


def test_variable_known_answer():
    text = "SLOW_LIB_FILES: /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
    assert flow.read_variable(text, "SLOW_LIB_FILES") == "/pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib"


@pytest.mark.parametrize("text", ["", "SLOW_LIB_FILES: \n", "SLOW_LIB_FILES: a.lib b.lib\n"])
def test_variable_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.read_variable(text, "SLOW_LIB_FILES")
