import shutil
from pathlib import Path

import pytest

from komtrim import flowreport
from komtrim.flowreport import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def run_folder(tmp_path, timing="komtrim_flow.rpt", route="5_2_route.json"):
    """A flow run folder holding the given cases as its reports."""
    reports = tmp_path / "reports" / flowreport.STAGE
    logs = tmp_path / "logs" / flowreport.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if timing:
        shutil.copy(CASES / timing, reports / "komtrim_flow.rpt")
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    return tmp_path


def test_worst_slack_over_both_corners_and_the_route_count(tmp_path):
    values = flowreport.figures(run_folder(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(47.3075)
    assert values["hold_slack_ns"] == pytest.approx(0.2053)
    assert values["slow_hold_slack_ns"] == pytest.approx(0.4232)
    assert values["route_violations"] == 3


def test_a_negative_slack_is_reported_as_it_is(tmp_path):
    values = flowreport.figures(run_folder(tmp_path, timing="hold_missed.rpt"))
    assert values["hold_slack_ns"] == pytest.approx(-0.042)
    assert values["setup_slack_ns"] == pytest.approx(12.5)


@pytest.mark.parametrize("case, words", [
    ("garbled.rpt", "not understood"),
    ("slack_nan.rpt", "not finite"),
    ("fast_corner_missing.rpt", "corner fast"),
    ("untimed.rpt", "nothing was timed"),
    ("buffers_removed.rpt", "4 binary buffers"),
])
def test_a_bad_timing_report_fails(tmp_path, case, words):
    with pytest.raises(ReportError, match=words):
        flowreport.figures(run_folder(tmp_path, timing=case))


@pytest.mark.parametrize("case, words", [
    ("5_2_route_no_count.json", "no count detailedroute__route__drc_errors"),
    ("5_2_route_no_antenna.json", "no count detailedroute__antenna__violating__nets"),
    ("5_2_route_cut.json", "not JSON"),
])
def test_a_bad_route_report_fails(tmp_path, case, words):
    with pytest.raises(ReportError, match=words):
        flowreport.figures(run_folder(tmp_path, route=case))


@pytest.mark.parametrize("missing", ["timing", "route"])
def test_a_missing_report_fails(tmp_path, missing):
    with pytest.raises(ReportError, match="missing"):
        flowreport.figures(run_folder(tmp_path, **{missing: None}))


def test_the_command_exits_non_zero_without_reports(tmp_path, capsys):
    assert flowreport.main(["flowreport", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_antenna_violations_count_as_route_violations(tmp_path):
    values = flowreport.figures(run_folder(tmp_path, route="5_2_route_antenna.json"))
    assert values["route_violations"] == 3 + 4
