import json
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "flow", "figures.py")
ROUTE = {"detailedroute__route__drc_errors": 0}
REPORT = {"finish__timing__setup__ws": 22.3187, "finish__timing__hold__ws": 0.188454}


def flow_run(tmp_path, route=ROUTE, report=REPORT, spef="*SPEF \"ieee 1481-1999\"\n"):
    logs = tmp_path / "logs" / "sky130hd" / "slomar_seq" / "base"
    logs.mkdir(parents=True)
    results = tmp_path / "results" / "sky130hd" / "slomar_seq" / "base"
    results.mkdir(parents=True)
    if spef is not None:
        (results / "6_final.spef").write_text(spef)
    for name, content in (("5_2_route.json", route), ("6_report.json", report)):
        if content is None:
            continue
        text = content if isinstance(content, str) else json.dumps(content)
        (logs / name).write_text(text)
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)


def test_complete_run_prints_the_three_figures(tmp_path):
    result = flow_run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 22.3187",
        "hold_slack_ns = 0.188454",
        "violations = 0",
    ]


def test_violations_are_counted(tmp_path):
    result = flow_run(tmp_path, route={"detailedroute__route__drc_errors": 3})
    assert result.returncode == 0, result.stderr
    assert "violations = 3" in result.stdout.splitlines()


@pytest.mark.parametrize(
    "route, report, says",
    [
        (None, REPORT, "5_2_route.json is missing"),
        (ROUTE, None, "6_report.json is missing"),
        (ROUTE, "{\"finish__timing__setup__ws\": 22.3", "cannot be read"),
        (ROUTE, {"finish__timing__setup__ws": 22.3}, "no finish__timing__hold__ws"),
        (ROUTE, {**REPORT, "finish__timing__hold__ws": "N/A"}, "'N/A'"),
        ({"detailedroute__route__drc_errors": 1.5}, REPORT, "not a count"),
        ({}, REPORT, "no detailedroute__route__drc_errors"),
    ],
)
def test_broken_run_fails_without_figures(tmp_path, route, report, says):
    result = flow_run(tmp_path, route=route, report=report)
    assert result.returncode != 0
    assert result.stdout == ""
    assert says in result.stderr


def test_nan_slack_fails(tmp_path):
    result = flow_run(tmp_path, report="{\"finish__timing__setup__ws\": NaN, \"finish__timing__hold__ws\": 0.2}")
    assert result.returncode != 0
    assert result.stdout == ""


def test_untimed_design_fails(tmp_path):
    result = flow_run(tmp_path, report={**REPORT, "finish__timing__setup__ws": 1e30})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no path was timed" in result.stderr


@pytest.mark.parametrize("spef", [None, ""])
def test_slacks_without_extraction_fail(tmp_path, spef):
    result = flow_run(tmp_path, spef=spef)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not from the extracted block" in result.stderr
