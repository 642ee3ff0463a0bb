"""Records of the tx testbench on the drawn core's netlists: the merged extraction that the sign-off simulates against
signoff's own extraction with one MOS a finger, and the bounds of the core's wire resistance."""

import argparse
import functools
import glob
import os
import re
import shutil
import statistics
import subprocess
import sys

from records import revision, table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIG = "signoff/slomar.toml"
STORE = os.path.join(ROOT, "build", "records", "core")
OUTPUT = os.path.join(ROOT, "doc", "records")

EXTRACTED = re.compile(r'^extracted = "[^"]*"\n', re.MULTILINE)
TX_MINUTES = re.compile(r'(\[\[bench\]\]\nname = "tx"\n(?:[a-z]+ = .*\n)*?minutes = )\d+')
TX_POST = re.compile(r'(\[\[bench\]\]\nname = "tx"\n(?:[a-z]+ = .*\n)*?post = "python3 -m measure\.tx)"')
CORE_CONFIG = "signoff/slomar_core.toml"
PASS = re.compile(r"^\s*pass slomar_core: (.*)$", re.MULTILINE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# agreement that the merged netlist must show
POWER_STEP = 0.05
STRESS_STEP = 0.005

# the straps' cost, and output power at ss_hot with 1 dB kept above the specification's 7 dBm
STRAPS_STEP = 0.1
UPPER_POUT = 8

MERGED = "build/layout/slomar_core_merged.spice"
MULT = re.compile(r" mult=\d+")
STRAP = re.compile(r"^Rstrap_(\w+) (\w+) \w+ (\S+)\n", re.MULTILINE)
FINGER = re.compile(r"^(X\S* (?:\S+ ){4}sky130_fd_pr__[np]fet_\w+ .*)$", re.MULTILINE)


RENDER = False
REVISIONS = set()


class RecordError(Exception):
    pass


def write_netlist(name, text):
    """A netlist of the core under build/records/core, by its path from the project's root."""
    os.makedirs(STORE, exist_ok=True)
    path = os.path.join(STORE, name)
    with open(path, "w") as stream:
        stream.write(text)
    return os.path.relpath(path, ROOT)


def capacitance_only():
    """The merged netlist without the straps' lumped resistors, its switch terminals back on their nets."""
    with open(os.path.join(ROOT, MERGED)) as stream:
        merged = stream.read()
    straps = STRAP.findall(merged)
    if len(straps) != 3:
        raise RecordError(f"{MERGED} does not hold the straps' three resistors")
    alone = STRAP.sub("", merged)
    for net, node, _ in straps:
        alone = re.sub(rf"(?<=\s){node}(?=\s)", net, alone)
    return alone


def configuration(netlist):
    """The sign-off's configuration, or a copy of it under build/records/core with the core's netlist changed."""
    if netlist == "merged":
        return CONFIG
    with open(os.path.join(ROOT, CONFIG)) as stream:
        text = stream.read()
    if len(EXTRACTED.findall(text)) != 1:
        raise RecordError(f"{CONFIG} does not name the core's merged extraction exactly once")
    if netlist == "fingers":
        text = EXTRACTED.sub("", text)
    elif netlist == "m_only":
        # the merged netlist as ext2spice gives it, m alone, which draws one finger's mismatch for the whole device
        merged = capacitance_only()
        if not MULT.search(merged):
            raise RecordError(f"{MERGED} has no device with mult")
        text = EXTRACTED.sub(f'extracted = "{write_netlist("slomar_core_m_only.spice", MULT.sub("", merged))}"\n', text)
    elif netlist == "capacitance":
        text = EXTRACTED.sub(f'extracted = "{write_netlist("slomar_core_capacitance.spice", capacitance_only())}"\n', text)
    else:
        # signoff's resistance extraction, one MOS a finger, with the MOS's own source and drain resistance taken out,
        # so that Magic's resistors from each finger's terminal to its contacts count that path once
        # It splits each net into pieces that the save list does not name, so the device voltage is not judged there.
        with open(resistance_report()[1]) as stream:
            extraction = stream.read()
        fingers = FINGER.subn(r"\1 nrd=0 nrs=0", extraction)
        if fingers[1] < 300:
            raise RecordError(f"signoff's resistance extraction holds {fingers[1]} MOS, not one a finger")
        text = EXTRACTED.sub(f'extracted = "{write_netlist("slomar_core_rc_once.spice", fingers[0])}"\n', text)
        text, found = TX_MINUTES.subn(r"\g<1>240", text)
        text, posts = TX_POST.subn(r'\g<1> --no-stress"', text)
        if found != 1 or posts != 1:
            raise RecordError(f"{CONFIG} has no tx bench with its minutes and its post step")
    os.makedirs(STORE, exist_ok=True)
    path = os.path.join(STORE, f"slomar_{netlist}.toml")
    with open(path, "w") as stream:
        stream.write(text)
    return os.path.relpath(path, ROOT)


def timing_path():
    """A folder to put first on PATH, whose ngspice runs the real one under /usr/bin/time in the run's folder."""
    real = shutil.which("ngspice")
    if real is None:
        raise RecordError("ngspice is not on PATH")
    folder = os.path.join(STORE, "bin")
    os.makedirs(folder, exist_ok=True)
    wrapper = os.path.join(folder, "ngspice")
    if os.path.realpath(real) != os.path.realpath(wrapper):
        with open(wrapper, "w") as stream:
            stream.write(f'#!/bin/sh\nexec /usr/bin/time -f "%U %S" -o cpu_seconds.txt {real} "$@"\n')
        os.chmod(wrapper, 0o755)
    return folder


@functools.cache
def resistance_report():
    """What signoff's pex check reports on the core extracted with wire resistance, and the netlist it wrote."""
    with open(os.path.join(ROOT, CORE_CONFIG)) as stream:
        text = stream.read()
    if len(EXTRACTED.findall(text)) != 1:
        raise RecordError(f"{CORE_CONFIG} does not name the core's merged extraction exactly once")
    os.makedirs(STORE, exist_ok=True)
    path = os.path.join(STORE, "slomar_core_rc.toml")
    with open(path, "w") as stream:
        stream.write(EXTRACTED.sub('parasitics = "rc"\n', text))
    command = [SIGNOFF, "run", os.path.relpath(path, ROOT), "--only", "pex", "-v", "--out",
               os.path.relpath(os.path.join(STORE, "rc_pex"), ROOT)]
    print("+ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = PASS.search(result.stdout)
    if result.returncode != 0 or not found:
        raise RecordError(f"signoff's pex with wire resistance did not pass: {result.stdout.strip()[-300:]}")
    report, netlist = found.group(1).split(" in ")
    return report, os.path.join(ROOT, netlist.strip())


def simulate(record, netlist, corners, samples, jobs, needed=("pout_dbm", "stress_v")):
    """One signoff sim call at the corners given; the figures and CPU seconds of each of its runs, by run folder name,
    and the revision they were made at. With RENDER the runs of an earlier call are read again instead."""
    out = os.path.join(STORE, record, netlist)
    made = os.path.join(out, "revision.txt")
    tail = []
    if not RENDER:
        command = [SIGNOFF, "sim", configuration(netlist), "tx", "--corner", ",".join(corners), "--samples",
                   str(samples), "-j", str(jobs), "--out", os.path.relpath(out, ROOT)]
        environment = dict(os.environ, PATH=timing_path() + os.pathsep + os.environ["PATH"])
        here = revision()
        print("+ " + " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        with open(made, "w") as stream:
            stream.write(here + "\n")
    runs = {}
    for folder in sorted(glob.glob(os.path.join(out, "spec", "tx", "*"))):
        figures = {}
        try:
            with open(os.path.join(folder, "post.log")) as stream:
                for line in stream:
                    found = FIGURE.match(line.strip())
                    if found:
                        figures[found.group(1)] = float(found.group(2))
            with open(os.path.join(folder, "cpu_seconds.txt")) as stream:
                figures["cpu_s"] = sum(float(word) for word in stream.read().split()[-2:])
        except (OSError, ValueError):
            pass
        runs[os.path.basename(folder)] = figures
    # signoff sim exits non-zero when a row has no value, as stress_v on the copy with wire resistance, so a record
    # takes the runs that printed the figures it needs
    expected = len(corners) * (1 + samples)
    complete = [name for name, figures in runs.items() if {*needed, "cpu_s"} <= set(figures)]
    if len(complete) != expected or not os.path.exists(made):
        raise RecordError(f"{netlist} at {', '.join(corners)}: {len(complete)} of {expected} runs complete: "
                          f"{' / '.join(tail)} (see {os.path.relpath(out, ROOT)})")
    with open(made) as stream:
        REVISIONS.add(stream.read().strip())
    return runs


def header(title, text, command):
    lines = [title, "=" * len(title), "", text, ""]
    made = ", ".join(f"``{name}``" for name in sorted(REVISIONS))
    lines += [f"Made by ``make {command}`` at revision {made}. Each run is ``signoff sim`` of the tx "
              f"testbench with the driver, bias and load from their schematics and the kit cells from their extracted "
              f"layout. The CPU time is that of the run's ngspice, from /usr/bin/time.", ""]
    return lines


def pair_table(pairs, corners, limits):
    """Figures of two netlists side by side at each corner, with their differences held to limits."""
    first, second = pairs
    rows, misses = [], []
    for corner in corners:
        one, two = first[corner], second[corner]
        power = two["pout_dbm"] - one["pout_dbm"]
        row = [corner, f"{one['pout_dbm']:.3f}", f"{two['pout_dbm']:.3f}", f"{power:+.3f}"]
        if stress_limit := limits[1]:
            stress = two["stress_v"] - one["stress_v"]
            row += [f"{one['stress_v']:.4f}", f"{two['stress_v']:.4f}", f"{1e3 * stress:+.1f}"]
        else:
            efficiency = two["drain_eff_pct"] - one["drain_eff_pct"]
            row += [f"{one['drain_eff_pct']:.2f}", f"{two['drain_eff_pct']:.2f}", f"{efficiency:+.2f}"]
        rows.append(row + [f"{one['cpu_s']:.0f}", f"{two['cpu_s']:.0f}"])
        if abs(power) > limits[0]:
            misses.append(f"{corner}: output power differs by {power:+.3f} dB, more than {limits[0]} dB")
        if stress_limit and abs(stress) > stress_limit:
            misses.append(f"{corner}: stress_v differs by {1e3 * stress:+.1f} mV, more than {1e3 * stress_limit:.0f} mV")
    return rows, misses


def run_core_netlists(jobs):
    corners = ("ff_hot", "ss_hot")
    merged = simulate("run_core_netlists", "capacitance", corners, 0, jobs)
    fingers = simulate("run_core_netlists", "fingers", corners, 0, jobs)
    rows, misses = pair_table((merged, fingers), corners, (POWER_STEP, STRESS_STEP))
    lines = header(
        "Merged core against one MOS a finger",
        "The sign-off simulates the core from its own flattened extraction, in which Magic merges the parallel fingers "
        f"of each device (303 MOS become 4). Here the tx testbench is run on that netlist, without the straps' three "
        f"lumped resistors, and on signoff's own extraction of the same layout, which keeps one MOS a finger and "
        f"capacitance only, at ff_hot and ss_hot. The merged netlist is to "
        f"give the same output power within {POWER_STEP} dB and the same stress_v within {1e3 * STRESS_STEP:.0f} mV.",
        "run_core_netlists")
    lines += table(["Corner", "Pout merged (dBm)", "Pout fingers (dBm)", "Difference (dB)", "stress_v merged (V)",
                    "stress_v fingers (V)", "Difference (mV)", "CPU merged (s)", "CPU fingers (s)"], rows).splitlines()
    return "run_core_netlists", lines, misses


def spread(values):
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def run_core_mismatch(jobs):
    corner, samples = "ff_cold", 10
    netlists = ("capacitance", "fingers", "m_only")
    runs = {netlist: simulate("run_core_mismatch", netlist, [corner], samples, jobs) for netlist in netlists}
    label = {"capacitance": "merged", "m_only": "m only"}
    names = [corner] + [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
    rows = []
    for name in names:
        row = [name.replace(f"{corner}_", "").replace("_", " ")]
        for key, digits in (("pout_dbm", 3), ("stress_v", 4), ("cpu_s", 0)):
            row += [f"{runs[netlist][name][key]:.{digits}f}" for netlist in netlists]
        rows.append(row)
    spreads = {(netlist, key): spread([runs[netlist][name][key] for name in names[1:]])
               for netlist in netlists for key in ("pout_dbm", "stress_v")}
    summary = []
    for label, index in (("mean", 0), ("standard deviation", 1), ("least", 2), ("greatest", 3)):
        row = [label]
        for key, digits in (("pout_dbm", 3), ("stress_v", 4)):
            row += [f"{spreads[netlist, key][index]:.{digits}f}" for netlist in netlists]
        summary.append(row + [""] * len(netlists))
    summary.append(["CPU of all runs"] + [""] * (2 * len(netlists)) +
                   [f"{sum(runs[netlist][name]['cpu_s'] for name in names):.0f}" for netlist in netlists])
    ratios = []
    for netlist in ("capacitance", "m_only"):
        for key in ("pout_dbm", "stress_v"):
            reference = spreads["fingers", key][1]
            ratios.append(f"{key} {spreads[netlist, key][1] / reference:.2f} ({label[netlist]})" if reference > 0
                          else f"{key} (no spread with one MOS a finger)")
    lines = header(
        "Mismatch of the merged core",
        f"The kit's mismatch divides each device's threshold draw by the square root of its area, in which it counts "
        f"the parameter mult but not m. The merged core therefore carries mult equal to m on each device. Here the tx "
        f"testbench is run at {corner} with the {samples} fixed-seed mismatch samples of the sign-off on the merged "
        f"netlist without the straps' lumped resistors (merged), on signoff's own extraction with one MOS a finger (fingers), and, to show what mult does, "
        f"on the merged netlist with m alone (m only), whose devices each draw the mismatch of one finger. The samples "
        f"draw mismatch in every block, so single samples differ between the netlists, and their spreads are compared. "
        f"The nominal run has no mismatch and is left out of the statistics.",
        "run_core_mismatch")
    header_row = ["Sample"]
    for figure in ("Pout (dBm)", "stress_v (V)", "CPU (s)"):
        header_row += [f"{figure} {label.get(netlist, netlist)}" for netlist in netlists]
    lines += table(header_row, rows + summary).splitlines()
    lines += ["", f"Standard deviation over that with one MOS a finger: {', '.join(ratios)}."]
    return "run_core_mismatch", lines, []


def run_core_rc(jobs):
    corners = ("ff_hot", "ss_hot")
    netlists = ("capacitance", "merged", "rc_once")
    report = resistance_report()[0]
    with open(os.path.join(ROOT, MERGED)) as stream:
        straps = {net: float(ohm) for net, _, ohm in STRAP.findall(stream.read())}
    # the long runs first, so that a netlist that signoff refuses shows at once
    runs = {netlist: simulate("run_core_rc", netlist, corners, 0, jobs, needed=("pout_dbm", "drain_eff_pct"))
            for netlist in reversed(netlists)}
    rows, misses = [], []
    for corner in corners:
        figures = [runs[netlist][corner] for netlist in netlists]
        power = [figure["pout_dbm"] for figure in figures]
        rows.append([corner] + [f"{value:.3f}" for value in power] +
                    [f"{power[1] - power[0]:+.3f}", f"{power[2] - power[0]:+.3f}"] +
                    [f"{figure['drain_eff_pct']:.2f}" for figure in figures] +
                    [f"{figure['cpu_s']:.0f}" for figure in figures])
        if power[0] - power[1] > STRAPS_STEP:
            misses.append(f"{corner}: the straps cost {power[0] - power[1]:.3f} dB, more than {STRAPS_STEP} dB")
        if corner == "ss_hot" and power[2] < UPPER_POUT:
            misses.append(f"ss_hot: {power[2]:.3f} dBm at the upper bound, under {UPPER_POUT} dBm")
    lines = header(
        "Core with wire resistance",
        "The kit's nfet_01v8_lvt and nfet_01v8 hold each finger's source and drain resistance, from the middle of its "
        "contacts to its gate (nrd and nrs times rsh). Magic's resistance extraction puts its own resistors on that "
        "path (about 34 ohm for a 5 um finger), so the core's wire resistance is bounded by two netlists of the same "
        "layout, each against the merged netlist with capacitance only. The lower bound is the merged netlist that the "
        "sign-off simulates, whose straps, vias and contacts above the fingers are three lumped resistors from Magic's "
        f"resistance extraction with each finger's own path shorted ({', '.join(f'{net} {ohm:.3f} ohm' for net, ohm in straps.items())}, "
        "written by ``make layout``). The upper bound is signoff's extraction with wire resistance, one MOS a finger, "
        "with nrd = nrs = 0 on every MOS, so that the path counts once, by Magic's reckoning. signoff's pex check on "
        f"that extraction (a copy of the core's configuration with parasitics = \"rc\", ``--only pex``) reports "
        f"{report}. It splits each net into pieces that the tx save list does not name, so its runs measure the "
        "transmission figures and not the device voltage (``measure.tx --no-stress``). The straps are to cost at most "
        f"{STRAPS_STEP} dB, and output power at ss_hot is to stay at least {UPPER_POUT} dBm at the upper bound.",
        "run_core_rc")
    lines += table(["Corner", "Pout capacitance (dBm)", "Pout straps (dBm)", "Pout rc (dBm)", "Straps (dB)", "rc (dB)",
                    "Drain eff. capacitance (%)", "Drain eff. straps (%)", "Drain eff. rc (%)", "CPU capacitance (s)",
                    "CPU straps (s)", "CPU rc (s)"], rows).splitlines()
    return "run_core_rc", lines, misses


RECORDS = {"run_core_netlists": run_core_netlists, "run_core_mismatch": run_core_mismatch, "run_core_rc": run_core_rc}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/core_records.py", description=__doc__)
    parser.add_argument("records", nargs="+", choices=sorted(RECORDS))
    parser.add_argument("--jobs", type=int, default=1, help="runs of one signoff sim call side by side")
    parser.add_argument("--render", action="store_true", help="write the pages again from the runs in build/records/core, "
                        "simulating nothing")
    args = parser.parse_args(argv)
    global RENDER
    RENDER = args.render
    status = 0
    for name in args.records:
        REVISIONS.clear()
        try:
            name, lines, misses = RECORDS[name](args.jobs)
        except (RecordError, OSError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 1
            continue
        lines += [""]
        if misses:
            lines += ["Misses", "------", ""] + [f"* {miss}" for miss in misses] + [""]
            status = 1
        path = os.path.join(OUTPUT, f"{name}.rst")
        with open(path, "w") as stream:
            stream.write("\n".join(lines))
        print(f"{name}: wrote {os.path.relpath(path, ROOT)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
