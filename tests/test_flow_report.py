"""Short tests of measure/flow_report.py: known answers from hand-written
reports (tests/cases/flow_*), the worst path picked in both orders, and a
missing section, a garbled line, a cut report and disagreeing reports, which
must fail."""
import json
import os

import pytest

from measure import flow_report
from measure.flow_report import FlowReportError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def slack_line(value):
    return f"{value:15.2f}   slack ({'MET' if value >= 0 else 'VIOLATED'})"


# ---------------------------------------------------------------- corners
def test_corners_known_answer():
    got = flow_report.parse_corners(case("flow_corners_good.rpt"))
    # setup and hold, slow and fast: four unequal values, none may swap
    assert got == {"slow": {"setup": 0.1234, "hold": 0.0567, "t_setup": 0.4567},
                   "fast": {"setup": 1.2345, "hold": 0.0089, "t_setup": 1.5012}}


@pytest.mark.parametrize("values, worst", [
    ([0.50, -0.25], -0.25),
    ([-0.25, 0.50], -0.25),
    ([0.12, 0.88], 0.12),
    ([0.88, 0.12], 0.12),
])
def test_worst_path_both_orders(values, worst):
    lines = ["Startpoint: a", slack_line(values[0]), "", "Startpoint: b", slack_line(values[1])]
    assert flow_report.worst_path_slack(lines) == worst


def test_slack_sign_against_met_fails():
    with pytest.raises(FlowReportError):
        flow_report.worst_path_slack(["          -0.10   slack (MET)"])


def test_missing_section_fails():
    with pytest.raises(FlowReportError, match="no hold paths for corner fast"):
        flow_report.parse_corners(case("flow_corners_no_fast_hold.rpt"))


def test_missing_t_path_section_fails():
    with pytest.raises(FlowReportError, match="no t_setup paths for corner slow"):
        flow_report.parse_corners(case("flow_corners_no_slow_t.rpt"))


def test_t_path_without_path_fails(tmp_path):
    # find_timing_paths found no path from T: the script writes "none"
    p = edited(tmp_path, "corner slow t_setup_slack_ns 0.4567", "corner slow t_setup_slack_ns none")
    with pytest.raises(FlowReportError, match="not a number"):
        flow_report.parse_corners(p)


def test_t_path_below_worst_setup_fails(tmp_path):
    # a T path worse than the corner's worst setup slack: the two reports disagree
    p = edited(tmp_path, "corner fast t_setup_slack_ns 1.5012", "corner fast t_setup_slack_ns 1.0012")
    p2 = tmp_path / "b.rpt"
    p2.write_text(open(p).read().replace("           1.50   slack (MET)", "           1.00   slack (MET)"))
    with pytest.raises(FlowReportError, match="below the corner's worst setup"):
        flow_report.parse_corners(str(p2))


def test_garbled_slack_line_fails():
    with pytest.raises(FlowReportError, match="unread slack line"):
        flow_report.parse_corners(case("flow_corners_garbled.rpt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FlowReportError, match="no report"):
        flow_report.parse_corners(str(tmp_path / "6_corners.rpt"))


def edited(tmp_path, old, new):
    with open(case("flow_corners_good.rpt")) as f:
        text = f.read()
    assert old in text
    p = tmp_path / "6_corners.rpt"
    p.write_text(text.replace(old, new, 1))
    return str(p)


def test_cut_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="no 'end'"):
        flow_report.parse_corners(edited(tmp_path, "\nend\n", "\n"))


def test_summary_against_paths_fails(tmp_path):
    # the summary says 0.0567 but a path is at -0.06: the two disagree
    p = edited(tmp_path, "           0.06   slack (MET)", "          -0.06   slack (VIOLATED)")
    with pytest.raises(FlowReportError, match="worst path slack"):
        flow_report.parse_corners(p)


def test_untimed_corner_fails(tmp_path):
    p = edited(tmp_path, "corner fast setup_slack_ns 1.2345", "corner fast setup_slack_ns 1e+30")
    with pytest.raises(FlowReportError, match="no timed path"):
        flow_report.parse_corners(p)


def test_unread_summary_line_fails(tmp_path):
    p = edited(tmp_path, "corner slow hold_slack_ns 0.0567", "corner slow hold_slack 0.0567")
    with pytest.raises(FlowReportError, match="unread line"):
        flow_report.parse_corners(p)


# ---------------------------------------------------------------- DRC report
def test_drc_known_counts():
    assert flow_report.parse_drc(case("flow_drc_clean.rpt")) == 0
    assert flow_report.parse_drc(case("flow_drc_two.rpt")) == 2


def test_drc_garbled_fails():
    with pytest.raises(FlowReportError):
        flow_report.parse_drc(case("flow_drc_garbled.rpt"))


def test_drc_missing_fails(tmp_path):
    with pytest.raises(FlowReportError, match="no report"):
        flow_report.parse_drc(str(tmp_path / "5_route_drc.rpt"))


# ---------------------------------------------------------------- all figures
def run_figures(tmp_path, drc="flow_drc_clean.rpt", antenna="flow_antenna_clean.log",
                route=None, final=None):
    def json_file(name, edits):
        with open(case(name)) as f:
            data = json.load(f)
        data.update(edits or {})
        p = tmp_path / name
        p.write_text(json.dumps(data))
        return str(p)
    return dict(flow_report.figures(case("flow_corners_good.rpt"), case(drc), case(antenna),
                                    json_file("flow_route.json", route),
                                    json_file("flow_final.json", final)))


def test_figures_known_answer(tmp_path):
    got = run_figures(tmp_path)
    assert got == {"setup_slow_ns": 0.1234, "hold_slow_ns": 0.0567,
                   "setup_fast_ns": 1.2345, "hold_fast_ns": 0.0089,
                   "t_setup_slow_ns": 0.4567, "t_setup_fast_ns": 1.5012,
                   "drc_violations": 0, "antenna_violations": 0, "violations": 0,
                   "cells": 98, "area_um2": 894.608, "wirelength_um": 890}


def test_violations_sum_drc_and_antenna(tmp_path):
    got = run_figures(tmp_path, drc="flow_drc_two.rpt",
                      route={"detailedroute__route__drc_errors": 2,
                             "detailedroute__antenna__violating__nets": 1,
                             "detailedroute__antenna__violating__pins": 3})
    assert (got["drc_violations"], got["antenna_violations"], got["violations"]) == (2, 3, 5)


def test_drc_report_against_metrics_fails(tmp_path):
    with pytest.raises(FlowReportError, match="holds 2 violations"):
        run_figures(tmp_path, drc="flow_drc_two.rpt")


def test_missing_metric_fails(tmp_path):
    with open(case("flow_route.json")) as f:
        data = json.load(f)
    del data["detailedroute__antenna__violating__pins"]
    route = tmp_path / "5_2_route.json"
    route.write_text(json.dumps(data))
    with pytest.raises(FlowReportError, match="no metric"):
        flow_report.figures(case("flow_corners_good.rpt"), case("flow_drc_clean.rpt"),
                            case("flow_antenna_clean.log"), str(route), case("flow_final.json"))


def test_antenna_report_against_metrics_fails(tmp_path):
    log = tmp_path / "ant.log"
    log.write_text("Net: _12_\n  Pin: _40_/A\n")
    with pytest.raises(FlowReportError, match="not empty"):
        flow_report.figures(case("flow_corners_good.rpt"), case("flow_drc_clean.rpt"), str(log),
                            case("flow_route.json"), case("flow_final.json"))


def test_final_worst_slack_against_corners_fails(tmp_path):
    # the final metrics' worst setup slack must be the worse corner's (slow, 0.1234)
    with pytest.raises(FlowReportError, match="finish__timing__setup__ws"):
        run_figures(tmp_path, final={"finish__timing__setup__ws": 1.2345})


def test_main_exits_nonzero_on_missing_report(tmp_path, capsys):
    rc = flow_report.main(["--corners", str(tmp_path / "none.rpt"), "--drc", case("flow_drc_clean.rpt"),
                           "--antenna", case("flow_antenna_clean.log"),
                           "--route-metrics", case("flow_route.json"),
                           "--final-metrics", case("flow_final.json")])
    assert rc == 1
    assert capsys.readouterr().out == ""
