"""Flow report reader tests"""

from pathlib import Path

import pytest

from crissa import flowreport
from crissa.flowreport import ReportError

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# Timing reports

def test_slow_report_gives_slack_in_ns_and_counts():
    found = flowreport.read_timing(text("flow_timing_slow.txt"), "slow")
    assert found["setup_ns"] == pytest.approx(0.050835)
    assert found["hold_ns"] == pytest.approx(0.0125)
    assert (found["antenna"], found["slew"], found["capacitance"]) == (0, 0, 0)


def test_report_in_ns_is_not_scaled_and_worst_listed_first_is_found():
    found = flowreport.read_timing(text("flow_timing_fast.txt"), "fast")
    assert found["setup_ns"] == pytest.approx(0.323)
    assert found["hold_ns"] == pytest.approx(0.020)
    assert (found["slew"], found["capacitance"]) == (2, 1)


def test_violated_path_keeps_its_sign():
    found = flowreport.read_timing(text("flow_timing_violated.txt"), "slow")
    assert found["setup_ns"] == pytest.approx(-0.033306)
    assert found["hold_ns"] == pytest.approx(0.042762)
    assert found["antenna"] == 3


def test_report_for_another_corner_raises():
    with pytest.raises(ReportError, match="corner"):
        flowreport.read_timing(text("flow_timing_slow.txt"), "fast")


@pytest.mark.parametrize("name, message", [
    ("flow_timing_sign.txt", "marked VIOLATED"),
    ("flow_timing_cut.txt", "no hold or checks"),
    ("flow_timing_no_units.txt", "time units"),
    ("flow_timing_missing_path.txt", "differs"),
])
def test_garbled_timing_report_raises(name, message):
    with pytest.raises(ReportError, match=message):
        flowreport.read_timing(text(name), "slow")


def test_empty_timing_report_raises():
    with pytest.raises(ReportError):
        flowreport.read_timing("", "slow")


def test_unreadable_slack_raises():
    garbled = text("flow_timing_slow.txt").replace("50.835   slack", "5O.835   slack")
    with pytest.raises(ReportError):
        flowreport.read_timing(garbled, "slow")


# Route log and DRC report

def test_route_log_gives_the_last_count_not_the_largest():
    assert flowreport.route_violations(text("flow_route_log.txt"), "") == 0


def test_route_log_gives_the_last_count_not_the_smallest():
    assert flowreport.route_violations(text("flow_route_log_rising.txt"), "") == 7


def test_drc_report_entries_count_when_the_log_says_fewer():
    assert flowreport.route_violations(text("flow_route_log.txt"), text("flow_route_drc.txt")) == 2


def test_route_log_without_a_count_raises():
    with pytest.raises(ReportError, match="no count"):
        flowreport.route_violations(text("flow_route_log_cut.txt"), "")


# Figures of a whole run

def write_run(folder, slow, fast, log="flow_route_log.txt"):
    (folder / "timing_slow.rpt").write_text(slow)
    (folder / "timing_fast.rpt").write_text(fast)
    (folder / "route.log").write_text(text(log))
    (folder / "drc.rpt").write_text("")
    return flowreport.figures(folder, folder / "route.log", folder / "drc.rpt")


def test_figures_of_a_run(tmp_path):
    found = write_run(tmp_path, text("flow_timing_slow.txt"), text("flow_timing_fast.txt"))
    assert found["setup_slack_slow_ns"] == pytest.approx(0.050835)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0125)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.323)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.020)
    assert found["violations"] == 3


def test_violations_take_the_worse_corner_in_both_orders(tmp_path):
    clean = text("flow_timing_slow.txt")
    dirty = text("flow_timing_fast.txt")
    first = write_run(tmp_path, clean, dirty)["violations"]
    second = write_run(tmp_path, dirty.replace(" fast", " slow"), clean.replace(" slow", " fast"))["violations"]
    assert first == second == 3


def test_route_violations_add_to_the_checks(tmp_path):
    found = write_run(tmp_path, text("flow_timing_slow.txt"), text("flow_timing_fast.txt"),
                      log="flow_route_log_rising.txt")
    assert found["violations"] == 10


def test_missing_corner_report_raises(tmp_path):
    (tmp_path / "timing_slow.rpt").write_text(text("flow_timing_slow.txt"))
    (tmp_path / "route.log").write_text(text("flow_route_log.txt"))
    (tmp_path / "drc.rpt").write_text("")
    with pytest.raises(ReportError, match="missing"):
        flowreport.figures(tmp_path, tmp_path / "route.log", tmp_path / "drc.rpt")
