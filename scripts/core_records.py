"""Records of the tx testbench on the drawn core's netlists: the merged extraction that the sign-off simulates against
signoff's own extraction with one MOS a finger, and against signoff's extraction with wire resistance."""

import argparse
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
RC_STEP = 0.1

MERGED = "build/layout/slomar_core_merged.spice"
MULT = re.compile(r" mult=\d+")


RENDER = False
REVISIONS = set()


class RecordError(Exception):
    pass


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
        with open(os.path.join(ROOT, MERGED)) as stream:
            merged = stream.read()
        if not MULT.search(merged):
            raise RecordError(f"{MERGED} has no device with mult")
        os.makedirs(STORE, exist_ok=True)
        alone = os.path.join(STORE, "slomar_core_m_only.spice")
        with open(alone, "w") as stream:
            stream.write(MULT.sub("", merged))
        text = EXTRACTED.sub(f'extracted = "{os.path.relpath(alone, ROOT)}"\n', text)
    else:
        # signoff's resistance extraction gives about 11,000 resistors and 307 MOS, several times the run time of
        # the bench's own limit
        # The extraction splits each net into pieces that the save list does not name, so the device voltage is
        # not judged there.
        text = EXTRACTED.sub('parasitics = "rc"\n', text)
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


def resistance_report():
    """What signoff's pex check reports on the core extracted with wire resistance."""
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
    return found.group(1).split(" in ")[0]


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
    merged = simulate("run_core_netlists", "merged", corners, 0, jobs)
    fingers = simulate("run_core_netlists", "fingers", corners, 0, jobs)
    rows, misses = pair_table((merged, fingers), corners, (POWER_STEP, STRESS_STEP))
    lines = header(
        "Merged core against one MOS a finger",
        "The sign-off simulates the core from its own flattened extraction, in which Magic merges the parallel fingers "
        f"of each device (303 MOS become 4). Here the tx testbench is run on that netlist and on signoff's own "
        f"extraction of the same layout, which keeps one MOS a finger, at ff_hot and ss_hot. The merged netlist is to "
        f"give the same output power within {POWER_STEP} dB and the same stress_v within {1e3 * STRESS_STEP:.0f} mV.",
        "run_core_netlists")
    lines += table(["Corner", "Pout merged (dBm)", "Pout fingers (dBm)", "Difference (dB)", "stress_v merged (V)",
                    "stress_v fingers (V)", "Difference (mV)", "CPU merged (s)", "CPU fingers (s)"], rows).splitlines()
    return "run_core_netlists", lines, misses


def spread(values):
    return statistics.mean(values), statistics.stdev(values), min(values), max(values)


def run_core_mismatch(jobs):
    corner, samples = "ff_cold", 10
    netlists = ("merged", "fingers", "m_only")
    runs = {netlist: simulate("run_core_mismatch", netlist, [corner], samples, jobs) for netlist in netlists}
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
    for netlist in ("merged", "m_only"):
        for key in ("pout_dbm", "stress_v"):
            reference = spreads["fingers", key][1]
            ratios.append(f"{key} {spreads[netlist, key][1] / reference:.2f} ({netlist})" if reference > 0
                          else f"{key} (no spread with one MOS a finger)")
    lines = header(
        "Mismatch of the merged core",
        f"The kit's mismatch divides each device's threshold draw by the square root of its area, in which it counts "
        f"the parameter mult but not m. The merged core therefore carries mult equal to m on each device. Here the tx "
        f"testbench is run at {corner} with the {samples} fixed-seed mismatch samples of the sign-off on the merged "
        f"netlist (merged), on signoff's own extraction with one MOS a finger (fingers), and, to show what mult does, "
        f"on the merged netlist with m alone (m only), whose devices each draw the mismatch of one finger. The samples "
        f"draw mismatch in every block, so single samples differ between the netlists, and their spreads are compared. "
        f"The nominal run has no mismatch and is left out of the statistics.",
        "run_core_mismatch")
    header_row = ["Sample"]
    for figure in ("Pout (dBm)", "stress_v (V)", "CPU (s)"):
        header_row += [f"{figure} {netlist.replace('_', ' ')}" for netlist in netlists]
    lines += table(header_row, rows + summary).splitlines()
    lines += ["", f"Standard deviation over that with one MOS a finger: {', '.join(ratios)}."]
    return "run_core_mismatch", lines, []


def series_resistance(path):
    """Effective series resistance (ohm) that the extraction with wire resistance puts in the switch's path on vss, mid
    and drain: as extracted, and with the resistor from each finger's terminal to its contact shorted, which leaves
    the straps' own share. Each finger's terminal takes an equal share of the switch current."""
    import numpy as np

    networks, mos = {}, []
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0].startswith("R") and len(words) >= 4:
                networks.setdefault(words[1].split("__")[0], []).append((words[1], words[2], float(words[3])))
            elif words[0].startswith("X") and len(words) > 5 and "fet_" in words[5]:
                mos.append((words[1:5], words[5]))
    terminals = {node for nodes, _ in mos for node in (nodes[0], nodes[2])}

    def effective(net, injected, ground, shorted):
        nodes = sorted({node for edge in networks.get(net, []) for node in edge[:2]} | set(injected) | {ground})
        index = {node: position for position, node in enumerate(nodes)}
        conductance = np.zeros((len(nodes), len(nodes)))
        for first, second, ohm in networks.get(net, []):
            if shorted and (first in terminals) != (second in terminals):
                ohm = 1e-4
            one, two, g = index[first], index[second], 1 / max(ohm, 1e-6)
            conductance[one, one] += g
            conductance[two, two] += g
            conductance[one, two] -= g
            conductance[two, one] -= g
        current = np.zeros(len(nodes))
        for node, share in injected.items():
            current[index[node]] += share
        keep = [position for position in range(len(nodes)) if position != index[ground]]
        volts = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
        return float(current[keep] @ volts)

    def shares(select, net):
        found = {}
        for nodes, model in mos:
            if select(nodes, model):
                for node in (nodes[0], nodes[2]):
                    if node.split("__")[0] == net:
                        found[node] = found.get(node, 0) + 1
        total = sum(found.values())
        if not total:
            raise RecordError(f"{path}: no switch terminal on {net}")
        return {node: count / total for node, count in found.items()}

    common_source = lambda nodes, model: model.endswith("nfet_01v8_lvt")
    common_gate = lambda nodes, model: model.endswith("nfet_01v8") and nodes[1].startswith("gate_cg")
    mid = shares(common_source, "mid")
    for node, share in shares(common_gate, "mid").items():
        mid[node] = mid.get(node, 0) - share
    cases = {"vss": (shares(common_source, "vss"), "vss"), "mid": (mid, next(iter(mid))),
             "drain": (shares(common_gate, "drain"), "drain")}
    return {net: tuple(effective(net, injected, ground, shorted) for shorted in (False, True))
            for net, (injected, ground) in cases.items()}


def run_core_rc(jobs):
    corners = ("ff_hot", "ss_hot")
    report = resistance_report()
    merged = simulate("run_core_rc", "merged", corners, 0, jobs)
    wired = simulate("run_core_rc", "rc", corners, 0, jobs, needed=("pout_dbm", "drain_eff_pct"))
    rows, misses = pair_table((merged, wired), corners, (RC_STEP, None))
    lines = header(
        "Core with wire resistance",
        "The sign-off's extraction of the core is capacitance only. Here the tx testbench is run on a copy of the "
        "sign-off's configuration whose core drops the merged extraction and takes signoff's extraction with wire "
        "resistance (parasitics = \"rc\", one MOS a finger), against the merged netlist of the same layout. The straps "
        f"are to keep the output power within {RC_STEP} dB of the merged netlist's. signoff's pex check on the same "
        f"extraction (a copy of the core's configuration with parasitics = \"rc\", ``--only pex``) reports {report}. "
        "That extraction splits each net into pieces that the tx save list does not name, so its runs measure the "
        "transmission figures and not the device voltage (``measure.tx --no-stress``).",
        "run_core_rc")
    lines += table(["Corner", "Pout merged (dBm)", "Pout rc (dBm)", "Difference (dB)", "Drain efficiency merged (%)",
                    "Drain efficiency rc (%)", "Difference (points)", "CPU merged (s)", "CPU rc (s)"], rows).splitlines()
    extracted = os.path.join(STORE, "run_core_rc", "rc", "netlists", "slomar_core.spice")
    found = series_resistance(extracted)
    lines += ["", "Where the resistance sits", "-------------------------", "",
              "The resistance that the extraction puts in the switch's path is taken from its netlist "
              f"(``{os.path.relpath(extracted, ROOT)}``) as the effective series resistance of each net with the "
              "switch current shared equally by the fingers' terminals. Magic joins each finger's source or drain to "
              "its contact column through a resistor of its own (34.3 ohm for a 5 um n-channel finger), so the second "
              "column shorts those resistors and leaves the straps, vias and contacts above them.", ""]
    lines += table(["Net", "As extracted (ohm)", "Finger terminals shorted (ohm)"],
                   [[net, f"{whole:.3f}", f"{straps:.3f}"] for net, (whole, straps) in found.items()]).splitlines()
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
