import argparse
import json
import math
import re
import sys
from pathlib import Path

RUN = Path("sky130hd/slomar_seq/base")

# OpenSTA reports a slack of 1e30 when no path was timed
UNTIMED = 1e29

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def metric(path, key):
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} cannot be read: {error}") from None
    if key not in metrics:
        raise ValueError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path} gives {key} as {value!r}")
    return value


def supply_voltage(liberty):
    liberty = Path(liberty)
    if not liberty.is_file():
        raise ValueError(f"{liberty} is missing")
    with liberty.open() as text:
        for line in text:
            found = re.match(rf"\s*nom_voltage\s*:\s*({NUMBER})\s*;", line)
            if found:
                volts = float(found.group(1))
                if not volts > 0:
                    raise ValueError(f"{liberty} gives nom_voltage as {volts:g}")
                return volts
    raise ValueError(f"{liberty} has no nom_voltage")


def sleep_power(report):
    if not report.is_file():
        raise ValueError(f"{report} is missing")
    text = report.read_text()
    if "(Watts)" not in text:
        raise ValueError(f"{report} is not a power report in watts")

    # The group table ends in one Total row of internal, switching, leakage and
    # total power, and the per-instance table that follows has no such row.
    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.MULTILINE)
    if len(totals) != 1:
        raise ValueError(f"{report} has {len(totals)} total rows, not one")
    watts = float(totals[0][3])
    if not math.isfinite(watts) or watts <= 0:
        raise ValueError(f"{report} gives a total power of {watts:g} W")
    return watts


def figures(work, liberty):
    logs = Path(work) / "logs" / RUN

    # The final report times estimated wiring when extraction does not run, so
    # the slacks are taken only when the extracted SPEF is there.
    spef = Path(work) / "results" / RUN / "6_final.spef"
    if not spef.is_file() or spef.stat().st_size == 0:
        raise ValueError(f"{spef} is missing or empty, so the slacks are not from the extracted block")

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if violations != int(violations) or violations < 0:
        raise ValueError(f"violation count {violations!r} is not a count")
    values = {
        "setup_slack_ns": metric(logs / "6_report.json", "finish__timing__setup__ws"),
        "hold_slack_ns": metric(logs / "6_report.json", "finish__timing__hold__ws"),
        "violations": int(violations),
    }
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) >= UNTIMED:
            raise ValueError(f"{name} is {values[name]:g}, so no path was timed")

    watts = sleep_power(Path(work) / "reports" / RUN / "sleep_power.rpt")
    values["sleep_current_ua"] = round(watts / supply_voltage(liberty) * 1e6, 4)
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", help="WORK_HOME of the flow run")
    parser.add_argument("--sleep-liberty", required=True, help="Liberty of the sleep power report")
    args = parser.parse_args()
    try:
        values = figures(args.work, args.sleep_liberty)
    except ValueError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
