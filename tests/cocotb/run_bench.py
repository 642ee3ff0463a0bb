#!/usr/bin/env python3
import argparse
import ast
import json
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "sequencer_cases.py"
TIMEOUT = 600


class BenchError(Exception):
    pass


def declared_cases():
    tree = ast.parse(CASES.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb test in {CASES}")
    return names


def reported_cases(results):
    if not results.is_file():
        raise BenchError(f"{results} was not written")
    outcome = {}
    for case in ElementTree.parse(results).iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        outcome[case.get("name")] = "skipped" if skipped else "failed" if failed else "passed"
    return outcome


def recorded_cases(checks):
    if not checks.is_file():
        raise BenchError(f"{checks} was not written")
    records = {}
    for line in checks.read_text().splitlines():
        record = json.loads(line)
        if record["case"] in records:
            raise BenchError(f"case {record['case']} recorded twice")
        records[record["case"]] = record
    return records


def run(out, model, make):
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.xml"
    checks = out / "checks.jsonl"
    log = out / "cocotb.log"
    for stale in (results, checks):
        stale.unlink(missing_ok=True)

    command = [
        make, "-C", str(HERE),
        f"SIM_BUILD={out / 'sim_build'}",
        f"COCOTB_RESULTS_FILE={results}",
        f"SEQUENCER_CHECKS={checks}",
    ]
    if model is not None:
        command.append(f"MODEL={Path(model).resolve()}")
    # the simulation must be rebuilt from the sources as they are now
    shutil.rmtree(out / "sim_build", ignore_errors=True)
    with open(log, "w") as stream:
        try:
            status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
        except FileNotFoundError as error:
            raise BenchError(f"cannot start {make}: {error}")
        except subprocess.TimeoutExpired:
            raise BenchError(f"no result within {TIMEOUT} s (see {log})")

    expected = declared_cases()
    outcome = reported_cases(results)
    records = recorded_cases(checks)
    failures = []
    for case in expected:
        if case not in outcome:
            raise BenchError(f"case {case} did not run (make exit {status}, see {log})")
        if case not in records:
            raise BenchError(f"case {case} ended before its checks ({outcome[case]}, see {log})")
        record = records[case]
        if record["checks"] == 0:
            raise BenchError(f"case {case} made no check")
        if not record["failures"] and outcome[case] != "passed":
            raise BenchError(f"case {case} {outcome[case]} with every check met (see {log})")
        failures += [(case, text) for text in record["failures"]]
    if status != 0 and not failures:
        raise BenchError(f"make exit {status} with every check met (see {log})")
    return expected, records, failures


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of the sequencer around the real-number model")
    parser.add_argument("--out", default="build/sequencer/cocotb", type=Path)
    parser.add_argument("--model", help="model source in place of model/slomar.sv")
    parser.add_argument("--make", default="make")
    arguments = parser.parse_args()
    try:
        expected, records, failures = run(arguments.out, arguments.model, arguments.make)
    except (BenchError, ElementTree.ParseError, json.JSONDecodeError, KeyError) as error:
        print(f"sequencer bench did not run: {error}", file=sys.stderr)
        return 1

    for case in expected:
        record = records[case]
        print(f"sequencer case {case}: {len(record['failures'])} of {record['checks']} checks failed")
        for text in record.get("measured", []):
            print(f"sequencer case {case}, {text}")
    for case, text in failures:
        print(f"sequencer failed check, {case}: {text}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
