"""Tests of the flow figures on written reports with known answers."""

import pytest

from casweep import flow_report

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 24.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def write_run(folder, slow=(-0.25, 0.125), fast=(0.5, -0.0625), derates=(5.0, 5.0), cells="396",
              last="0"):
    for corner, (setup, hold), derate in zip(("slow", "fast"), (slow, fast), derates):
        (folder / f"sta_{corner}.log").write_text(
            f"Startpoint: decision\nslack (MET)\ncorner = {corner}\nderate_pct = {derate}\n"
            f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")
    (folder / "cells.log").write_text(f"[INFO ORD-0030] Using 1 thread(s).\ncells = {cells}\narea_um2 = 6343.1\n")
    route = folder / "5_2_route.log"
    route.write_text(ROUTE_LOG.format(last=last))
    return route


def as_dict(lines):
    return dict(line.split(" = ") for line in lines)


def test_figures_known_answer(tmp_path):
    route = write_run(tmp_path)
    figures = as_dict(flow_report.figures(tmp_path, route))
    assert figures == {
        "route_violations": "0", "derate_pct": "5",
        "setup_slack_slow_ns": "-0.2500", "hold_slack_slow_ns": "0.1250",
        "setup_slack_fast_ns": "0.5000", "hold_slack_fast_ns": "-0.0625",
        "cells": "396", "area_um2": "6343.1"}


def test_corners_are_not_swapped(tmp_path):
    route = write_run(tmp_path, slow=(0.5, -0.0625), fast=(-0.25, 0.125))
    figures = as_dict(flow_report.figures(tmp_path, route))
    assert figures["setup_slack_slow_ns"] == "0.5000"
    assert figures["setup_slack_fast_ns"] == "-0.2500"
    assert figures["hold_slack_slow_ns"] == "-0.0625"


def test_last_violation_count_wins(tmp_path):
    route = write_run(tmp_path, last="3")
    assert as_dict(flow_report.figures(tmp_path, route))["route_violations"] == "3"


@pytest.mark.parametrize("derates", [(5.0, 2.5), (2.5, 5.0)])
def test_least_derate_in_either_order(tmp_path, derates):
    route = write_run(tmp_path, derates=derates)
    assert as_dict(flow_report.figures(tmp_path, route))["derate_pct"] == "2.5"


def test_missing_corner_report_fails(tmp_path):
    route = write_run(tmp_path)
    (tmp_path / "sta_fast.log").unlink()
    with pytest.raises(flow_report.ReportError, match="missing"):
        flow_report.figures(tmp_path, route)


def test_missing_figure_fails(tmp_path):
    route = write_run(tmp_path)
    path = tmp_path / "sta_slow.log"
    path.write_text(path.read_text().replace("hold_slack_ns", "hold_slack"))
    with pytest.raises(flow_report.ReportError, match="hold_slack_ns"):
        flow_report.figures(tmp_path, route)


@pytest.mark.parametrize("text", ["nan", "-", "1e+30", "INF"])
def test_garbled_or_untimed_slack_fails(tmp_path, text):
    route = write_run(tmp_path, slow=(text, 0.1))
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(tmp_path, route)


def test_wrong_corner_fails(tmp_path):
    route = write_run(tmp_path)
    path = tmp_path / "sta_fast.log"
    path.write_text(path.read_text().replace("corner = fast", "corner = slow"))
    with pytest.raises(flow_report.ReportError, match="not fast"):
        flow_report.figures(tmp_path, route)


def test_route_log_without_count_fails(tmp_path):
    route = write_run(tmp_path)
    route.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_report.ReportError, match="no violation count"):
        flow_report.figures(tmp_path, route)


def test_unfinished_route_fails(tmp_path):
    route = write_run(tmp_path)
    route.write_text(ROUTE_LOG.format(last="0").replace("Complete detail routing", "Start"))
    with pytest.raises(flow_report.ReportError, match="complete"):
        flow_report.figures(tmp_path, route)


def test_no_cells_fails(tmp_path):
    route = write_run(tmp_path, cells="0")
    with pytest.raises(flow_report.ReportError, match="no placed design"):
        flow_report.figures(tmp_path, route)


def test_main_exits_non_zero_without_reports(tmp_path, capsys):
    assert flow_report.main([str(tmp_path), str(tmp_path / "5_2_route.log")]) == 1
    assert "missing" in capsys.readouterr().err
