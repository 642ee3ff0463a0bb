#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

TESTBENCH = Path(__file__).resolve().parent / "tb_reset.sv"
RESULT = re.compile(r"^reset test: (\d+) unknown of (\d+) output checks$", re.MULTILINE)


class ResetError(Exception):
    pass


def views(netlist):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    yield "rtl", [], [Path("rtl/slomar_seq.sv")]
    # the kit's functional models with unit delays, since its timing models need an SDF
    yield "netlist", ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], [
        netlist,
        cells / "primitives.v",
        cells / "sky130_fd_sc_hd.v",
    ]


def simulate(view, defines, sources, out):
    for source in sources:
        if not source.is_file():
            raise ResetError(f"{view}: {source} is missing")
    image = out / f"reset_{view}.vvp"
    image.unlink(missing_ok=True)
    commands = [
        ["iverilog", "-g2012", *defines, "-s", "tb_reset", "-o", str(image), str(TESTBENCH), *map(str, sources)],
        ["vvp", "-n", str(image)],
    ]
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        except (FileNotFoundError, subprocess.TimeoutExpired) as error:
            raise ResetError(f"{view}: {error}")
        if result.returncode != 0:
            raise ResetError(f"{view}: {command[0]} exit {result.returncode}\n{result.stdout}{result.stderr}")
    (out / f"reset_{view}.log").write_text(result.stdout)
    found = RESULT.findall(result.stdout)
    if len(found) != 1:
        raise ResetError(f"{view}: no result line\n{result.stdout}")
    unknown, checked = map(int, found[0])
    if checked == 0:
        raise ResetError(f"{view}: no output checked")
    return unknown, checked, [line for line in result.stdout.splitlines() if line.startswith("unknown output")]


def main():
    parser = argparse.ArgumentParser(description="reset test of the sequencer in Icarus, RTL and synthesised netlist")
    parser.add_argument("--out", default="build/sequencer/reset", type=Path)
    parser.add_argument("--netlist", default="build/seq/slomar_seq_netlist.v", type=Path)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    total = 0
    try:
        for view, defines, sources in views(arguments.netlist):
            unknown, checked, lines = simulate(view, defines, sources, arguments.out)
            print(f"reset test, {view}: {unknown} unknown of {checked} output checks")
            for line in lines:
                print(f"reset test, {view}: {line}")
            total += unknown
    except ResetError as error:
        print(f"sequencer reset test did not run: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
