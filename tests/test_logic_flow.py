import json
from pathlib import Path

import pytest

from measure import logic_flow

CASES = Path(__file__).parent / "cases"
FINAL = CASES / "flow_final.json"
ROUTE = CASES / "flow_route.json"


def slack(check, corner=None):
    return f"finish__timing__{check}__ws" + (f"__corner:{corner}" if corner else "")


def final_with(tmp_path, changes):
    metrics = json.loads(FINAL.read_text())
    for name, value in changes.items():
        if value is None:
            del metrics[name]
        else:
            metrics[name] = value
    path = tmp_path / "final.json"
    path.write_text(json.dumps(metrics))
    return path


def test_known_answer():
    figures = logic_flow.read_figures(FINAL, ROUTE)
    assert figures == {
        "setup_slack_ns": 1998.65,
        "setup_slack_slow_ns": 1998.65,
        "setup_slack_fast_ns": 1999.48,
        "hold_slack_ns": 0.159192,
        "hold_slack_slow_ns": 0.634945,
        "hold_slack_fast_ns": 0.159192,
        "route_violations": 0,
        "cells": 152,
        "die_area_um2": 3600,
    }


@pytest.mark.parametrize("slow, fast", [(-0.3, 0.8), (0.8, -0.3)])
def test_worst_corner_taken(tmp_path, slow, fast):
    changes = {slack("setup", "slow"): slow, slack("setup", "fast"): fast, slack("hold", "slow"): slow + 1, slack("hold", "fast"): fast + 1}
    changes[slack("setup")], changes[slack("hold")] = -0.3, 0.7
    path = final_with(tmp_path, changes)
    figures = logic_flow.read_figures(path, ROUTE)
    assert figures["setup_slack_ns"] == -0.3
    assert figures["hold_slack_ns"] == 0.7


def test_missing_reports_fail(tmp_path):
    with pytest.raises(logic_flow.FlowError, match="is missing"):
        logic_flow.read_figures(tmp_path / "6_report.json", ROUTE)
    with pytest.raises(logic_flow.FlowError, match="is missing"):
        logic_flow.read_figures(FINAL, tmp_path / "5_2_route.json")


def test_missing_corner_fails(tmp_path):
    path = final_with(tmp_path, {slack("hold", "fast"): None})
    with pytest.raises(logic_flow.FlowError, match="has no finish__timing__hold__ws__corner:fast"):
        logic_flow.read_figures(path, ROUTE)


def test_garbled_report_fails():
    with pytest.raises(logic_flow.FlowError, match="does not parse"):
        logic_flow.read_figures(CASES / "flow_garbled.json", ROUTE)


@pytest.mark.parametrize("value", ["N/A", None, True, float("inf")])
def test_value_that_is_no_number_fails(tmp_path, value):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": value}))
    with pytest.raises(logic_flow.FlowError, match="not a number"):
        logic_flow.read_figures(FINAL, path)


def test_corners_below_the_flow_worst_fail(tmp_path):
    path = final_with(tmp_path, {slack("hold"): -0.2})
    with pytest.raises(logic_flow.FlowError, match="below every corner"):
        logic_flow.read_figures(path, ROUTE)


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        logic_flow.main([])
    assert stop.value.code == 1
    assert capsys.readouterr().out == "error: logic_flow: SIGNOFF_DIR is not set (use --folder to run by hand)\n"


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    work = tmp_path / "flow"
    (work / "logs").mkdir(parents=True)
    (work / logic_flow.FINAL).write_text(FINAL.read_text())
    (work / logic_flow.ROUTE).write_text(ROUTE.read_text())
    monkeypatch.setattr(logic_flow, "run_flow", lambda folder: work)
    logic_flow.main(["--folder", str(tmp_path)])
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 1998.65",
        "setup_slack_slow_ns = 1998.65",
        "setup_slack_fast_ns = 1999.48",
        "hold_slack_ns = 0.159192",
        "hold_slack_slow_ns = 0.634945",
        "hold_slack_fast_ns = 0.159192",
        "route_violations = 0",
        "cells = 152",
        "die_area_um2 = 3600",
    ]
