from pathlib import Path

import pytest

from receiver_measure import gain_flow
from receiver_measure.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return gain_flow.read(CASES / name)


def test_worst_slack_is_the_hold_path_when_it_is_worse():
    assert gain_flow.worst_slack(case("gain_flow_slack_hold_worse.rpt")) == pytest.approx(0.3365)


def test_worst_slack_is_the_setup_path_when_it_is_worse():
    assert gain_flow.worst_slack(case("gain_flow_slack_setup_worse.rpt")) == pytest.approx(-0.5)


def test_a_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        gain_flow.worst_slack(case("gain_flow_slack_garbled.rpt"))


def test_a_report_without_hold_paths_fails():
    text = case("gain_flow_slack_hold_worse.rpt")
    setup_only = text[:text.index("Path Type: min")]
    with pytest.raises(MeasurementError, match="setup and hold"):
        gain_flow.worst_slack(setup_only)


def test_period_and_derate_from_the_final_sdc():
    assert gain_flow.clock_period(case("gain_flow_final.sdc")) == pytest.approx(38.46)
    assert gain_flow.derate_pct(case("gain_flow_final.sdc")) == pytest.approx(5.0)
    assert gain_flow.derate_pct(case("gain_flow_early_smaller.sdc")) == pytest.approx(3.0)
    with pytest.raises(MeasurementError, match="late"):
        gain_flow.derate_pct(case("gain_flow_no_late.sdc"))


def test_route_violations_are_the_last_counts():
    assert gain_flow.route_violations(case("gain_flow_route.log")) == (0, 0)
    assert gain_flow.route_violations(case("gain_flow_route_violations.log")) == (3, 1)
    assert gain_flow.drc_markers(case("gain_flow_route_drc.rpt")) == 3
    with pytest.raises(MeasurementError, match="detailed-route"):
        gain_flow.route_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_design_rule_violators_and_cell_usage():
    assert gain_flow.design_rule_violators(case("gain_flow_finish.rpt")) == 0
    assert gain_flow.design_rule_violators(case("gain_flow_finish_violated.rpt")) == 2
    assert gain_flow.cell_usage(case("gain_flow_report.log")) == (pytest.approx(285), 19)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="was not written"):
        gain_flow.figures(tmp_path)
