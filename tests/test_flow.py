"""Readout slice flow figures"""

import json
import shutil
from pathlib import Path

import pytest

from gerstrip import flow
from gerstrip.flow import (FlowError, figures, folders, metric, parse_corner_slack, parse_die, parse_drc_count,
                           parse_elapsed, read_metrics)

CASES = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def finished_run(tmp_path):
    # Lay out a finished run from the captured report excerpts
    place = folders(tmp_path)
    for folder in place.values():
        folder.mkdir(parents=True)
    for name in ("5_2_route.json", "6_report.json", "5_2_route.log", "6_report.log"):
        shutil.copy(CASES / name, place["logs"] / name)
    for name in ("6_corner_slack.rpt", "6_drc_count.rpt"):
        shutil.copy(CASES / name, place["reports"] / name)
    shutil.copy(CASES / "6_final.def", place["results"] / "6_final.def")
    return tmp_path


def test_worst_slack_is_taken_over_both_libraries(finished_run):
    found = figures(finished_run)
    assert found["setup_slack_ns"] == pytest.approx(0.7467)
    assert found["hold_slack_ns"] == pytest.approx(0.1158)
    assert found["setup_slack_fast_ns"] == pytest.approx(3.4470)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.5073)


def test_size_and_count_come_from_the_final_report(finished_run):
    found = figures(finished_run)
    assert found["area_um2"] == 8000
    assert found["width_um"] == pytest.approx(100.0)
    assert found["height_um"] == pytest.approx(80.0)
    assert found["cells"] == 299
    assert found["utilization_pct"] == pytest.approx(40.5596)


def test_run_time_adds_the_logged_steps(finished_run):
    assert figures(finished_run)["runtime_s"] == pytest.approx(22.45 + 2.97)


def test_violations_add_routing_drc_and_antennas(finished_run):
    place = folders(finished_run)
    route = json.loads((place["logs"] / "5_2_route.json").read_text())
    route["detailedroute__route__drc_errors"] = 3
    route["detailedroute__antenna__violating__nets"] = 2
    (place["logs"] / "5_2_route.json").write_text(json.dumps(route))
    (place["reports"] / "6_drc_count.rpt").write_text("5\n")
    found = figures(finished_run)
    assert (found["route_drc_errors"], found["drc_errors"], found["antenna_nets"]) == (3, 5, 2)
    assert found["violations"] == 10


@pytest.mark.parametrize("folder, name", [
    ("reports", "6_corner_slack.rpt"),
    ("reports", "6_drc_count.rpt"),
    ("logs", "5_2_route.json"),
    ("logs", "6_report.json"),
    ("results", "6_final.def"),
])
def test_a_missing_report_fails(finished_run, folder, name):
    (folders(finished_run)[folder] / name).unlink()
    with pytest.raises(FlowError, match="missing"):
        figures(finished_run)


def test_no_step_logs_fail(finished_run):
    for log in folders(finished_run)["logs"].glob("*.log"):
        log.unlink()
    with pytest.raises(FlowError, match="no step logs"):
        figures(finished_run)


def test_corner_slack_needs_every_library_and_check():
    text = (CASES / "6_corner_slack.rpt").read_text()
    assert parse_corner_slack(text)[("fast", "hold")] == pytest.approx(0.1158)
    partial = "\n".join(line for line in text.splitlines() if not line.startswith("fast hold"))
    with pytest.raises(FlowError, match="no hold slack for the fast library"):
        parse_corner_slack(partial)


def test_corner_slack_keeps_negative_values():
    text = "slow setup -0.2500\nslow hold 0.0100\nfast setup 1.0000\nfast hold -0.0300\n"
    slack = parse_corner_slack(text)
    assert slack[("slow", "setup")] == pytest.approx(-0.25)
    assert slack[("fast", "hold")] == pytest.approx(-0.03)


def test_an_unparsed_slack_line_fails():
    with pytest.raises(FlowError, match="unparsed slack line"):
        parse_corner_slack("slow setup INF\n")


@pytest.mark.parametrize("text", ["", "\n", "0 0\n", "none\n", "-1\n"])
def test_drc_count_must_be_one_count(text):
    with pytest.raises(FlowError):
        parse_drc_count(text)


def test_drc_count_reads_zero_as_written():
    assert parse_drc_count((CASES / "6_drc_count.rpt").read_text()) == 0


def test_metric_is_never_defaulted():
    metrics = read_metrics(CASES / "6_report.json")
    assert metric(metrics, "finish__design__instance__count__stdcell") == 299
    with pytest.raises(FlowError, match="missing"):
        metric(metrics, "finish__design__instance__count__macros")
    with pytest.raises(FlowError, match="not a number"):
        metric({"value": "ERR"}, "value")
    with pytest.raises(FlowError, match="not a number"):
        metric({"value": None}, "value")


def test_unreadable_metrics_fail(tmp_path):
    broken = tmp_path / "6_report.json"
    broken.write_text('{"finish__design__die__area": ')
    with pytest.raises(FlowError, match="unreadable"):
        read_metrics(broken)


def test_die_is_read_in_the_def_units():
    text = (CASES / "6_final.def").read_text()
    assert parse_die(text) == pytest.approx((100.0, 80.0))
    assert parse_die(text.replace("MICRONS 1000", "MICRONS 2000")) == pytest.approx((50.0, 40.0))


def test_a_def_without_die_fails():
    with pytest.raises(FlowError, match="DIEAREA"):
        parse_die("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nEND DESIGN\n")


@pytest.mark.parametrize("line, seconds", [
    ("Elapsed time: 0:22.45[h:]min:sec. CPU time: user 33.48 sys 0.83 (152%). Peak memory: 650720KB.", 22.45),
    ("Elapsed time: 3:05.50[h:]min:sec. CPU time: user 1 sys 0 (99%). Peak memory: 1KB.", 185.5),
    ("Elapsed time: 1:02:03[h:]min:sec. CPU time: user 1 sys 0 (99%). Peak memory: 1KB.", 3723),
])
def test_elapsed_time_forms(line, seconds):
    assert parse_elapsed(line + "\n") == pytest.approx(seconds)


def test_a_log_without_one_elapsed_time_fails():
    with pytest.raises(FlowError, match="found 0"):
        parse_elapsed("done\n")
    line = (CASES / "6_report.log").read_text()
    with pytest.raises(FlowError, match="found 2"):
        parse_elapsed(line + line)


def test_failed_figures_print_nothing(finished_run, capsys):
    (folders(finished_run)["reports"] / "6_corner_slack.rpt").write_text("slow setup\n")
    assert flow.main(["--report", "--work", str(finished_run)]) == 1
    assert capsys.readouterr().out == ""


def test_figures_print_as_name_and_number(finished_run, capsys):
    assert flow.main(["--report", "--work", str(finished_run)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.7467" in lines
    assert "violations = 0" in lines
    assert "cells = 299" in lines
