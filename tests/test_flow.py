import json
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "flow", "figures.py")
ROUTE = {"detailedroute__route__drc_errors": 0}
REPORT = {"finish__timing__setup__ws": 22.3187, "finish__timing__hold__ws": 0.188454}
LIBERTY = "library (sky130_fd_sc_hd__ff_100C_1v95) {\n    nom_temperature : 100.00000000;\n    nom_voltage : 1.9500000000;\n}\n"
POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.577788e-06 0.000000e+00 3.182371e-07 1.896025e-06  59.5%
Combinational        0.000000e+00 1.747100e-08 2.146791e-07 2.321501e-07   7.3%
Clock                1.004830e-06 0.000000e+00 5.205364e-08 1.056884e-06  33.2%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.582618e-06 1.747100e-08 5.849697e-07 3.185059e-06 100.0%
                            81.1%         0.5%        18.4%
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.568034e-06 0.000000e+00 3.605797e-08 1.604092e-06 wake_meta$_DFF_PN0_
 1.004830e-06 0.000000e+00 2.643282e-08 1.031263e-06 clock_gate.latch_gate
"""


def flow_run(tmp_path, route=ROUTE, report=REPORT, spef="*SPEF \"ieee 1481-1999\"\n", power=POWER, liberty=LIBERTY):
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
    if power is not None:
        reports = tmp_path / "reports" / "sky130hd" / "slomar_seq" / "base"
        reports.mkdir(parents=True)
        (reports / "sleep_power.rpt").write_text(power)
    library = tmp_path / "sleep.lib"
    if liberty is not None:
        library.write_text(liberty)
    return subprocess.run(
        [sys.executable, SCRIPT, str(tmp_path), "--sleep-liberty", str(library)], capture_output=True, text=True
    )


def test_complete_run_prints_the_four_figures(tmp_path):
    result = flow_run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 22.3187",
        "hold_slack_ns = 0.188454",
        "violations = 0",
        "sleep_current_ua = 1.6334",
    ]


def test_sleep_current_follows_the_liberty_supply(tmp_path):
    result = flow_run(tmp_path, liberty=LIBERTY.replace("1.9500000000", "1.6000000000"))
    assert result.returncode == 0, result.stderr
    assert "sleep_current_ua = 1.9907" in result.stdout.splitlines()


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


@pytest.mark.parametrize(
    "power, says",
    [
        (None, "sleep_power.rpt is missing"),
        ("", "not a power report"),
        (POWER.split("Total ")[0], "0 total rows"),
        (POWER.replace("3.185059e-06 100.0%", "-nan 100.0%"), "0 total rows"),
        (POWER.replace("3.185059e-06 100.0%", "0.000000e+00 100.0%"), "total power of 0 W"),
        (POWER.replace("(Watts)", "(mW)"), "not a power report in watts"),
        (POWER + POWER, "2 total rows"),
    ],
)
def test_broken_power_report_fails_without_figures(tmp_path, power, says):
    result = flow_run(tmp_path, power=power)
    assert result.returncode != 0
    assert result.stdout == ""
    assert says in result.stderr


@pytest.mark.parametrize(
    "liberty, says",
    [
        (None, "sleep.lib is missing"),
        ("library (x) {\n}\n", "has no nom_voltage"),
        (LIBERTY.replace("1.9500000000", "0.0"), "nom_voltage as 0"),
    ],
)
def test_sleep_liberty_without_supply_fails(tmp_path, liberty, says):
    result = flow_run(tmp_path, liberty=liberty)
    assert result.returncode != 0
    assert result.stdout == ""
    assert says in result.stderr
