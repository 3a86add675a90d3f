import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
import flow_figures  # noqa: E402


def write_run(folder, finish=None, route=None):
    finish = {"finish__timing__setup__ws": 9.39026, "finish__timing__hold__ws": 0.102781,
              "finish__timing__setup__tns": 0} if finish is None else finish
    route = {"detailedroute__route__drc_errors": 0,
             "detailedroute__antenna__violating__nets": 0} if route is None else route
    if finish is not False:
        (folder / "6_report.json").write_text(json.dumps(finish))
    if route is not False:
        (folder / "5_2_route.json").write_text(json.dumps(route))
    return folder


def test_clean_run_reads_back(tmp_path):
    figures = flow_figures.flow_figures(write_run(tmp_path))
    assert figures == {"setup_slack_ns": pytest.approx(9.39026), "hold_slack_ns": pytest.approx(0.102781),
                       "violations": 0}


def test_negative_hold_slack_keeps_its_sign(tmp_path):
    write_run(tmp_path, finish={"finish__timing__setup__ws": 4.5, "finish__timing__hold__ws": -0.031})
    figures = flow_figures.flow_figures(tmp_path)
    assert figures["hold_slack_ns"] == pytest.approx(-0.031)
    assert figures["setup_slack_ns"] == pytest.approx(4.5)


@pytest.mark.parametrize("drc, antenna", [(3, 2), (2, 3)])
def test_violations_add_routing_and_antenna(tmp_path, drc, antenna):
    write_run(tmp_path, route={"detailedroute__route__drc_errors": drc,
                               "detailedroute__antenna__violating__nets": antenna})
    assert flow_figures.flow_figures(tmp_path)["violations"] == 5


def test_printed_lines(tmp_path, capsys):
    write_run(tmp_path, route={"detailedroute__route__drc_errors": 1,
                               "detailedroute__antenna__violating__nets": 0})
    assert flow_figures.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 9.3903", "hold_slack_ns = 0.1028", "violations = 1"]


@pytest.mark.parametrize("which", ["finish", "route"])
def test_missing_report_fails(tmp_path, which):
    write_run(tmp_path, **{which: False})
    with pytest.raises(flow_figures.ReportError):
        flow_figures.flow_figures(tmp_path)
    assert flow_figures.main([str(tmp_path)]) == 1


def test_garbled_report_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 9.3')
    with pytest.raises(flow_figures.ReportError):
        flow_figures.flow_figures(tmp_path)


@pytest.mark.parametrize("value", [None, "9.39", float("nan"), True])
def test_slack_that_is_not_a_number_fails(tmp_path, value):
    finish = {"finish__timing__setup__ws": 9.39, "finish__timing__hold__ws": value}
    if value is None:
        del finish["finish__timing__hold__ws"]
    write_run(tmp_path, finish=finish)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.flow_figures(tmp_path)


@pytest.mark.parametrize("value", [-1, 0.5])
def test_violation_count_that_is_not_a_count_fails(tmp_path, value):
    write_run(tmp_path, route={"detailedroute__route__drc_errors": value,
                               "detailedroute__antenna__violating__nets": 0})
    with pytest.raises(flow_figures.ReportError):
        flow_figures.flow_figures(tmp_path)
