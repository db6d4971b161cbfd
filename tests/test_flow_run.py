import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
BASE = ("ihp-sg13g2", "grulla_seq", "base")


def work_tree(root, corners="flow_corners.rpt", metrics=None, drc=None, log="flow_route_clean.log"):
    """A WORK_HOME holding the case files where the flow writes its reports."""
    reports = root.joinpath("reports", *BASE)
    logs = root.joinpath("logs", *BASE)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners:
        shutil.copy(os.path.join(CASES, corners), reports / "6_finish_corners.rpt")
    if drc:
        shutil.copy(os.path.join(CASES, drc), reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    if log:
        shutil.copy(os.path.join(CASES, log), logs / "5_2_route.log")
    if isinstance(metrics, dict):
        (logs / "6_report.json").write_text(json.dumps(metrics))
    else:
        shutil.copy(os.path.join(CASES, metrics or "flow_metrics.json"), logs / "6_report.json")
    return root


def run(root, capsys):
    status = flow_run.main(["--work", str(root)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, figures


def test_known_run(tmp_path, capsys):
    status, figures = run(work_tree(tmp_path), capsys)
    assert status == 0
    assert figures == {"route_violations": "0", "slack_slow_ns": "0.3710", "slack_fast_ns": "0.1248"}


def test_worst_of_setup_and_hold_either_order(tmp_path, capsys):
    # setup is the worse at slow and hold at fast, with the sections and lines in the other order
    metrics = {"finish__timing__setup__ws": -0.215, "finish__timing__hold__ws": 0.052}
    status, figures = run(work_tree(tmp_path, "flow_corners_swapped.rpt", metrics), capsys)
    assert status == 0
    assert float(figures["slack_slow_ns"]) == pytest.approx(-0.2150, abs=1e-6)
    assert float(figures["slack_fast_ns"]) == pytest.approx(0.0520, abs=1e-6)


def test_router_count_is_the_last_one(tmp_path, capsys):
    status, figures = run(work_tree(tmp_path, drc="flow_route_drc.rpt", log="flow_route.log"), capsys)
    assert status == 0
    assert figures["route_violations"] == "3"


@pytest.mark.parametrize("case", [
    {"corners": "flow_corners_missing.rpt"},
    {"corners": "flow_corners_garbled.rpt"},
    {"corners": None},
    {"log": None},
    {"drc": "flow_route_drc.rpt"},
    {"metrics": {"finish__timing__setup__ws": 1.72643, "finish__timing__hold__ws": 0.3710}},
    {"metrics": {"finish__timing__setup__ws": 1.72643}},
], ids=["missing_line", "garbled_line", "no_corner_report", "no_router_log", "count_mismatch",
        "metrics_disagree", "metrics_missing_hold"])
def test_bad_reports_fail(tmp_path, capsys, case):
    status, figures = run(work_tree(tmp_path, **case), capsys)
    assert status == 1
    assert not figures


def test_garbled_drc_line_fails(tmp_path, capsys):
    root = work_tree(tmp_path, drc="flow_route_drc.rpt", log="flow_route.log")
    drc = root.joinpath("reports", *BASE, "5_route_drc.rpt")
    drc.write_text(drc.read_text().replace("bbox = (52.3200", "bbox = (52.32#0"))
    status, figures = run(root, capsys)
    assert status == 1
    assert not figures


def test_unconstrained_hold_fails(tmp_path, capsys):
    # with no hold path OpenSTA reports 1e30, and the setup slack alone would pass as the worst
    root = work_tree(tmp_path, metrics={"finish__timing__setup__ws": 1.72643, "finish__timing__hold__ws": 1e30})
    report = root.joinpath("reports", *BASE, "6_finish_corners.rpt")
    text = report.read_text().replace("worst slack min 0.1248", "worst slack min 1e+30")
    report.write_text(text.replace("worst slack min 0.3710", "worst slack min 1e+30"))
    status, figures = run(root, capsys)
    assert status == 1
    assert not figures


def test_missing_flow_home_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert flow_run.main([]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("recipe", ["exit 2", "true"], ids=["flow_fails", "flow_leaves_no_reports"])
def test_flow_without_reports_fails(tmp_path, capsys, monkeypatch, recipe):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"all:\n\t{recipe}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    (tmp_path / "run").mkdir()
    assert flow_run.main([]) == 1
    assert " = " not in capsys.readouterr().out
