"""Recorded runs outside CI. Each record runs its benches through signoff sim and writes doc/records/NAME.rst."""

import argparse
import concurrent.futures
import glob
import json
import os
import re
import signal
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "bench/records/records.toml"
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
STORE = os.path.join(ROOT, "build", "records")
OUTPUT = os.path.join(ROOT, "doc", "records")

DEVICE_LIMIT = 1.98
POWER_LIMIT = 7.0
WHOLE = 0.9

# margin over a bench's own time-out before the whole signoff call is stopped
SPARE_SECONDS = 300

PAIR = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# a figure printed more than once with different values comes as least..greatest
SPAN = re.compile(r"^(\S+?)\.\.(\S+)$")
NOTE = re.compile(r"^\s*note:\s*(.*)$")

# figures that every run of a bench must print, so that a missing one is a failure and not a blank cell
NEEDED = {
    "rf_en_phases": ("stress_v", "pout_dbm", "drain_first_v", "drain_steady_v", "drain_last_v", "first_to_steady",
                     "last_to_steady", "first_width_ratio", "last_width_ratio"),
    "reset_mid_burst": ("stress_v", "drain_steady_v", "drain_last_v", "last_to_steady", "last_width_ratio",
                        "short_pulses", "partial_pulses"),
    "rf_en_sweep": ("stress_v", "first_pulse_ns", "pulses", "shortest_pulse_ns", "longest_pulse_ns", "short_pulses",
                    "partial_pulses"),
    "vdig_fall": ("stress_v", "pulses", "short_pulses", "partial_pulses"),
    "vdig_rise": ("stress_v", "pulses", "partial_pulses"),
    "bias": ("settle_ns",),
    "driver": ("stress_v",),
    "sleep": ("idd_ua",),
    "tx": ("pout_dbm", "drain_eff_pct", "pae_pct", "stress_v", "wake_ns"),
    "burst": ("stress_v", "pout_dbm", "drain_min_v"),
}

POOL = None


class RunError(Exception):
    pass


def revision():
    """HEAD, marked dirty only for changes outside doc/records, so that one record written by a rerun does not mark the next."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/records"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown") + ("-dirty" if changed else "")


def bench_minutes():
    with open(os.path.join(ROOT, CONFIG), "rb") as stream:
        return {entry["name"]: entry.get("minutes", 10) for entry in tomllib.load(stream)["bench"]}


def folder_of(record_name, bench, corner, at, stage=""):
    words = [stage, bench, corner] + [f"{name}_{value:g}" for name, value in at.items()]
    return os.path.join(STORE, record_name, ".".join(word for word in words if word))


def call(command, seconds):
    """signoff sim in its own process group, so that a time-out stops its ngspice too."""
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        try:
            output, _ = process.communicate(timeout=30)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            output, _ = process.communicate()
        raise RunError(f"timed out after {seconds} s") from None
    return process.returncode, output


def simulate(point):
    """Figures and notes of one signoff sim call at one corner and point, in the point's own run folder."""
    bench, corner, at, folder = point["bench"], point["corner"], point["at"], point["folder"]
    command = [SIGNOFF, "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", os.path.relpath(folder, ROOT)]
    for name, number in at.items():
        command += ["--at", f"{name}={number}"]
    print("+ " + " ".join(command), flush=True)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    code, output = call(command, 60 * bench_minutes()[bench] + SPARE_SECONDS)
    figures, spans, blank, reason = {}, {}, [], None
    for line in output.splitlines():
        if not line.startswith(f"{bench} ") or ": " not in line:
            continue
        summary = line.split(": ", 1)[1]
        pairs = [PAIR.match(item.strip()) for item in summary.split(", ")]
        if not (pairs and all(pairs)):
            reason = summary
            continue
        for pair in pairs:
            name, word = pair.groups()
            span = SPAN.match(word)
            if NUMBER.match(word):
                figures[name] = float(word)
            elif span and NUMBER.match(span.group(1)) and NUMBER.match(span.group(2)):
                spans[name] = [float(span.group(1)), float(span.group(2))]
                figures[name] = spans[name][1]
            elif word == "none":
                blank.append(name)
            else:
                reason = summary
    notes = []
    for log_path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "*.log"))):
        with open(log_path, errors="replace") as log:
            notes += [found.group(1).strip() for found in map(NOTE.match, log) if found]
    missing = blank + [name for name in NEEDED[bench] if name not in figures and name not in blank]
    if code != 0 or not figures or missing or reason:
        if reason is None:
            reason = f"no figure {', '.join(missing)}" if figures else (output.strip().splitlines() or ["no output"])[-1]
        raise RunError(f"exit {code}, {reason}")
    return figures, spans, notes


def attempt(point):
    """A failed run is kept as a row of the record, not dropped."""
    run = {"bench": point["bench"], "corner": point["corner"], "at": point["at"],
           "folder": os.path.relpath(point["folder"], ROOT), "figures": {}, "spans": {}, "notes": []}
    try:
        run["figures"], run["spans"], run["notes"] = simulate(point)
    except (RunError, OSError) as error:
        message = f"{point['bench']} at {point['corner']} {point['at'] or ''}: {error}"
        print("failed: " + message, file=sys.stderr, flush=True)
        run["error"] = str(error).replace("\n", " ")
    return run


def run_points(record_name, points, stage=""):
    """Independent runs side by side, each in its own folder, gathered in the order given."""
    prepared = [{"bench": bench, "corner": corner, "at": at or {},
                 "folder": folder_of(record_name, bench, corner, at or {}, stage)} for bench, corner, at in points]
    return list(POOL.map(attempt, prepared))


def value(run, name, digits=3, style="f"):
    found = run["figures"].get(name)
    if found is None:
        return "failed" if "error" in run else "-"
    if name in run.get("spans", {}):
        least, greatest = run["spans"][name]
        return f"{least:.{digits}{style}}..{greatest:.{digits}{style}}"
    return f"{found:.{digits}{style}}"


def least(run, name):
    """The lower end of a figure printed more than once, for a bound from below; the greatest is kept in figures."""
    return run.get("spans", {}).get(name, [run["figures"].get(name)])[0]


def stress_miss(run):
    found = run["figures"].get("stress_v")
    return found is not None and found > DEVICE_LIMIT


def runt(run):
    figures = run["figures"]
    if figures.get("partial_pulses", 0) > 0 or figures.get("short_pulses", 0) > 0:
        return True
    return False


def worst_device(run):
    for note in run["notes"]:
        if note.startswith("highest device voltage:"):
            return note.split(":", 1)[1].strip()
    return "-"


# records

def run_rf_en_phases():
    return run_points("run_rf_en_phases", [("rf_en_phases", "ff_cold", {"phase": phase}) for phase in (0, 0.25, 0.5, 0.75)]), {}


def rf_en_phases(runs, info):
    header = ["carrier delay (periods)", "first peak (V)", "steady peak (V)", "last peak (V)", "first / steady",
              "last / steady", "first width", "last width", "device (V)", "pout (dBm)"]
    rows, misses = [], []
    for run in runs:
        phase = run["at"]["phase"]
        rows.append([f"{phase}", value(run, "drain_first_v"), value(run, "drain_steady_v"), value(run, "drain_last_v"),
                     value(run, "first_to_steady"), value(run, "last_to_steady"), value(run, "first_width_ratio", 2),
                     value(run, "last_width_ratio", 2), value(run, "stress_v"), value(run, "pout_dbm", 2)])
        misses += common_misses(run, f"carrier delayed by {phase} period")
        figures = run["figures"]
        for edge in ("first", "last"):
            ratio = figures.get(f"{edge}_width_ratio")
            if ratio is not None and ratio < WHOLE:
                misses.append(f"carrier delayed by {phase} period: the {edge} gate_cs pulse is {ratio:.2f} of a steady one (runt)")
    return header, rows, misses, ""


def run_reset_mid_burst():
    return run_points("run_reset_mid_burst", [("reset_mid_burst", "ff_cold", {"phase": phase}) for phase in (0, 0.2, 0.4, 0.6, 0.8)]), {}


def reset_mid_burst(runs, info):
    header = ["rst_n delay (periods)", "steady peak (V)", "last peak (V)", "last / steady", "last width",
              "short pulses", "partial pulses", "device (V)"]
    rows, misses = [], []
    for run in runs:
        phase = run["at"]["phase"]
        rows.append([f"{phase}", value(run, "drain_steady_v"), value(run, "drain_last_v"), value(run, "last_to_steady"),
                     value(run, "last_width_ratio", 2), value(run, "short_pulses", 0), value(run, "partial_pulses", 0),
                     value(run, "stress_v")])
        misses += common_misses(run, f"rst_n delayed by {phase} period")
        if runt(run):
            misses.append(f"rst_n delayed by {phase} period: runt pulse (last width {value(run, 'last_width_ratio', 2)} of a steady one)")
    return header, rows, misses, ""


def first_pulses(offsets, runs):
    found = run_points("run_rf_en_sweep", [("rf_en_sweep", "ff_cold", {"offset": offset}) for offset in offsets], "search")
    runs += found
    return [run["figures"].get("first_pulse_ns") for run in found]


def run_rf_en_sweep():
    """Find the offset at which the first gate pulse moves by a period, then step 5 ps across 100 ps around it."""
    period_ps = 1e12 / 900e6
    probes = []
    low, high = 0.0, round(period_ps)
    first_low, first_high = first_pulses([low, high], probes)
    if first_low is None or first_high is None or abs(first_high - first_low) < 0.5 * period_ps * 1e-3:
        centre = None
    else:
        while high - low > 20:
            middle = round((low + high) / 2)
            found, = first_pulses([middle], probes)
            if found is None:
                break
            if abs(found - first_low) < 0.5 * period_ps * 1e-3:
                low = middle
            else:
                high = middle
        centre = round((low + high) / 2)
    found = centre is not None
    if not found:
        centre = round(period_ps / 2)
    steps = [centre - 50 + 5 * index for index in range(21)]
    runs = run_points("run_rf_en_sweep", [("rf_en_sweep", "ff_cold", {"offset": offset}) for offset in steps], "step")
    return runs, {"centre": centre, "found": found, "probes": probes}


def rf_en_sweep(runs, info):
    header = ["rf_en offset (ps)", "first pulse (ns)", "pulses", "shortest pulse (ns)", "longest pulse (ns)",
              "short pulses", "partial pulses", "device (V)"]
    rows, misses = [], []
    for run in runs:
        offset = run["at"]["offset"]
        rows.append([f"{offset}", value(run, "first_pulse_ns", 3), value(run, "pulses", 0), value(run, "shortest_pulse_ns", 3),
                     value(run, "longest_pulse_ns", 3), value(run, "short_pulses", 0), value(run, "partial_pulses", 0),
                     value(run, "stress_v")])
        misses += common_misses(run, f"offset {offset} ps")
        if runt(run):
            misses.append(f"offset {offset} ps: runt pulse (shortest {value(run, 'shortest_pulse_ns')} ns)")
    for run in info["probes"]:
        if "error" in run:
            misses.append(f"search at offset {run['at']['offset']:g} ps: {run['error']}")
    search = ", ".join(f"{run['at']['offset']:g} ps: {value(run, 'first_pulse_ns')} ns" for run in info["probes"])
    if info["found"]:
        extra = f"The search put the capturing edge at an offset of {info['centre']} ps."
    else:
        extra = (f"The search found no offset at which the first pulse moves by a period, so the steps are centred on "
                 f"{info['centre']} ps, half a period.")
    extra += f" First gate_cs pulse at each offset of the search: {search}."
    counts = [run["figures"].get("pulses") for run in runs if "pulses" in run["figures"]]
    usual = max(set(counts), key=counts.count) if counts else None
    odd = [f"{run['at']['offset']:g} ps ({run['figures']['pulses']:.0f})" for run in runs
           if "pulses" in run["figures"] and run["figures"]["pulses"] != usual]
    if odd:
        extra += (f" Most steps give {usual:.0f} whole pulses. Where the rising and the falling edge of rf_en are captured "
                  f"on different carrier periods the count differs by one: {', '.join(odd)}.")
    return header, rows, misses, extra


def run_vdig_collapse():
    return run_points("run_vdig_collapse", [("vdig_fall", "ff_cold", None), ("vdig_rise", "ff_cold", None)]), {}


def vdig_collapse(runs, info):
    header = ["case", "device (V)", "worst device", "pulses", "shortest pulse (ns)", "short pulses", "partial pulses"]
    rows, misses = [], []
    for run, label in zip(runs, ("vdig falls during a burst", "vdig rises with vdd up")):
        rows.append([label, value(run, "stress_v"), worst_device(run), value(run, "pulses", 0),
                     value(run, "shortest_pulse_ns"), value(run, "short_pulses", 0), value(run, "partial_pulses", 0)])
        misses += common_misses(run, label)
        if runt(run):
            misses.append(f"{label}: runt pulse (shortest {value(run, 'shortest_pulse_ns')} ns)")
    return header, rows, misses, ""


CROSSINGS = ("ss_cold_cross", "ss_hot_cross", "ff_cold_cross", "ff_hot_cross")

# figure, bound, kind of bound, what it is held to
CROSSING_ROWS = {
    "bias": [("settle_ns", 200, "max", "bias_startup")],
    "driver": [("stress_v", DEVICE_LIMIT, "max", "device_voltage")],
    "sleep": [("idd_ua", 5, "max", "sleep_current")],
    "tx": [("pout_dbm", 7, "min", "pout"), ("drain_eff_pct", 35, "min", "drain_efficiency"), ("pae_pct", 25, "min", "pae"),
           ("stress_v", DEVICE_LIMIT, "max", "device_voltage"), ("wake_ns", 200, "max", "wakeup")],
}


def run_block_crossings():
    return run_points("run_block_crossings", [(bench, corner, None) for bench in ("bias", "driver", "sleep", "tx") for corner in CROSSINGS]), {}


def block_crossings(runs, info):
    header = ["bench", "figure"] + list(CROSSINGS)
    rows, misses = [], []
    for bench in ("bias", "driver", "sleep", "tx"):
        mine = [run for run in runs if run["bench"] == bench]
        names = []
        for run in mine:
            names += [name for name in run["figures"] if name not in names]
        for name in names:
            rows.append([bench, name] + [value(run, name, 4, "g") for run in mine])
        for run in mine:
            if "error" in run:
                rows.append([bench, "run"] + ["failed" if other is run else "" for other in mine])
                misses.append(f"{bench} at {run['corner']}: {run['error']}")
            for figure, bound, kind, row in CROSSING_ROWS[bench]:
                found = least(run, figure) if kind == "min" else run["figures"].get(figure)
                if found is None:
                    continue
                if (kind == "max" and found > bound) or (kind == "min" and found < bound):
                    misses.append(f"{bench} at {run['corner']}: {figure} = {found:.3f} against the row {row} ({kind} {bound})")
    return header, rows, misses, ""


# antenna at vswr 2:1 on its capacitive side, together with the band edges and the carrier duty
COMBINED_PHASES = (225, 247.5, 270, 292.5, 315)
COMBINED_BANDS = (863e6, 928e6)
COMBINED_DUTIES = (0.45, 0.55)


def combined_case(at):
    text = f"{at['f0'] / 1e6:g} MHz, {100 * at['duty']:g} %"
    if "antenna_phase" in at:
        text = f"vswr 2:1 at {at['antenna_phase']:g} deg, " + text
    if "max_step" in at:
        text += f", largest step {at['max_step'] * 1e12:g} ps"
    return text


def run_antenna_combined():
    points = [("burst", "ff_cold", {"antenna_vswr": 2, "antenna_phase": phase, "f0": band, "duty": duty, "pad_cap": 0.42e-12})
              for phase in COMBINED_PHASES for band in COMBINED_BANDS for duty in COMBINED_DUTIES]
    points += [("burst", "ss_hot", {"f0": band, "duty": duty, "pad_cap": 0.62e-12})
               for band in COMBINED_BANDS for duty in COMBINED_DUTIES]
    runs = run_points("run_antenna_combined", points)
    # the deepest ring-down after the burst, where the common-gate device comes closest to its limit
    rung = [run for run in runs if run["corner"] == "ff_cold" and "drain_min_v" in run["figures"]]
    if rung:
        worst = min(rung, key=lambda run: run["figures"]["drain_min_v"])
        runs += run_points("run_antenna_combined", [("burst", "ff_cold", dict(worst["at"], max_step=10e-12))], "fine")
    return runs, {}


def antenna_combined(runs, info):
    header = ["corner", "case", "pads (pF)", "device (V)", "lowest drain (V)", "pout (dBm)"]
    rows, misses = [], []
    for run in runs:
        label = f"{run['corner']}, {combined_case(run['at'])}"
        rows.append([run["corner"], combined_case(run["at"]), f"{run['at']['pad_cap'] * 1e12:.2f}", value(run, "stress_v"),
                     value(run, "drain_min_v"), value(run, "pout_dbm", 2)])
        misses += common_misses(run, label)
    return header, rows, misses, ""


def common_misses(run, label):
    misses = []
    if "error" in run:
        misses.append(f"{label}: {run['error']}")
    if stress_miss(run):
        misses.append(f"{label}: device voltage {run['figures']['stress_v']:.3f} V ({worst_device(run)})")
    power = least(run, "pout_dbm")
    if power is not None and power < POWER_LIMIT:
        misses.append(f"{label}: output power {power:.2f} dBm")
    return misses


# pages

TEXT = {
    "run_rf_en_phases": (
        "rf_en at four carrier phases",
        "The tx testbench at ff_cold (bench/records/rf_en_phases.sp) is run four times with the carrier's start delayed by "
        "a quarter period each time, so rf_en reaches the driver's synchroniser at four phases of the carrier. The first "
        "and the last gate_cs pulse must be whole, and the drain peaks that follow them are compared with the steady peak "
        "of the last 36 periods. The width columns give each edge pulse's width as a share of a steady pulse "
        "(below 0.9 is a runt). The architecture's budget for the edge peaks is 5 % above the steady peak."),
    "run_reset_mid_burst": (
        "rst_n asserted mid-burst",
        "The tx testbench at ff_cold (bench/records/reset_mid_burst.sp) asserts rst_n for good 320 ns into the run, "
        "during the burst, delayed by a share of the carrier period in each run. The reset clears the sequencer at once, "
        "rf_en falls and the driver's latch must still end the burst on a whole pulse. The last peak is the highest drain "
        "voltage in the five periods after the last gate_cs pulse, against the steady peak of the 36 periods before rf_en falls. "
        "A short pulse is narrower than 0.9 of a steady one at half height, and a partial pulse rises above a fifth of the "
        "gate_cs swing without reaching half."),
    "run_rf_en_sweep": (
        "rf_en swept across the synchroniser's capturing edge",
        "bench/records/rf_en_sweep.sp drives the macro without its sequencer, so the enables come from sources with the "
        "sequencer's spacing and reach the analog blocks through the kit buffers as in the macro. rf_en is asserted for "
        "10 ns (exactly 9 carrier periods), so both of its edges cross the capturing edge together. The offset moves rf_en "
        "against a fixed carrier. The capturing edge is found first by bisection on the time of the first gate_cs pulse, "
        "which moves by one period across it, and rf_en is then stepped by 5 ps over 100 ps around it at ff_cold."),
    "run_vdig_collapse": (
        "vdig collapse and late vdig",
        "bench/records/vdig_fall.sp runs a burst at ff_cold and ramps vdig from 1.89 V to 0 V in 1 us, starting 300 ns "
        "into the run, with vdd held at 1.1 V. bench/records/vdig_rise.sp holds vdd at 1.1 V and ramps vdig from 0 V to "
        "1.89 V in 1 us, with wake asserted at 40 ns and the carrier from 500 ns. In both, clk, rst_n, wake and the "
        "carrier are scaled with vdig, as logic on that supply would drive them. The sequencer model's bridges keep their "
        "thresholds and output levels at vdig's nominal value, and the kit buffers after them run from the ramped vdig. "
        "The device voltage is taken over every MOS of the macro for the whole run."),
    "run_antenna_combined": (
        "Antenna, band edge and carrier duty together",
        "The sign-off runs the burst testbench with the antenna at vswr 2:1, at the band edges and at 45 and 55 % "
        "carrier duty one at a time. Here they are taken together at ff_cold, with the antenna on the capacitive side of "
        "vswr 2:1 (225 to 315 degrees, where the ring-down after the burst peaks highest), the band edges, both duties "
        "and the drain pad's low end (0.42 pF). The antenna's reactance is realised at 900 MHz, as in the sign-off. The "
        "run with the deepest ring-down is repeated with a largest time step of 10 ps against the testbench's 50 ps. At ss_hot the "
        "band edges and duties are run into 50 ohm with the pads at their high end (0.62 pF), for output power. The "
        "device voltage is taken over every MOS of the macro, through the first pulses, the burst and its ring-down."),
    "run_block_crossings": (
        "Block testbenches at the crossings of the ranges",
        "Each block's shortest testbench is run at four crossings that the specification's ranges allow but the corners "
        "do not contain: slow process with vdd at 1.1 V and vdig at 1.89 V, and fast process with vdd at 0.9 V and "
        "vdig at 1.71 V, each at 0 C and 70 C, with the passives on the other side of the transistors (resistors and "
        "capacitors low with ss, high with ff). The bias is run by its own testbench, the driver by its own, the "
        "sequencer and the sleep state by the sleep testbench, and the core and load by the tx testbench. The rows "
        "named in the misses are the specification's, applied here outside their corners."),
}


# what a record without misses has shown, where it checks less than the others
CLEAN = {"run_antenna_combined": "Every run met the device voltage row and gave at least 7 dBm."}


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def page(name, made, header, rows, misses, extra=""):
    title, text = TEXT[name]
    parts = [title, "=" * len(title), "", text, "",
             f"Made by ``make {name}`` at revision ``{made}``. The figures are from the extracted core and the other blocks' schematics, with the kit's models "
             f"through ``signoff sim`` and the corners of bench/records/records.toml.", ""]
    if extra:
        parts += [extra, ""]
    parts += [table(header, rows), ""]
    if misses:
        parts += ["Misses", "------", ""] + [f"* {miss}" for miss in misses] + [""]
    else:
        parts += [CLEAN.get(name, "Every run met the device voltage row, produced no runt pulse and, where it transmits, at least 7 dBm."), ""]
    return "\n".join(parts)


RECORDS = {
    "run_rf_en_phases": (run_rf_en_phases, rf_en_phases),
    "run_reset_mid_burst": (run_reset_mid_burst, reset_mid_burst),
    "run_rf_en_sweep": (run_rf_en_sweep, rf_en_sweep),
    "run_vdig_collapse": (run_vdig_collapse, vdig_collapse),
    "run_block_crossings": (run_block_crossings, block_crossings),
    "run_antenna_combined": (run_antenna_combined, antenna_combined),
}


def record(name):
    made = revision()
    runs, info = RECORDS[name][0]()
    os.makedirs(STORE, exist_ok=True)
    with open(os.path.join(STORE, f"{name}.json"), "w") as stored:
        json.dump({"revision": made, "runs": runs, "info": info}, stored, indent=1)
    return render(name)


def failed(kept):
    return [run for run in kept["runs"] + kept["info"].get("probes", []) if "error" in run]


def waveform(run):
    found = sorted(glob.glob(os.path.join(ROOT, run["folder"], "spec", run["bench"], "*", "tx.raw")))
    if len(found) != 1:
        return None
    sys.path.insert(0, ROOT)
    from measure import rawfile
    return rawfile.read(found[0])


def supply_edges(runs, swing=1.89):
    """Where the pulses of each vdig run begin to narrow and where they stop, with vdig and vcg there."""
    sys.path.insert(0, ROOT)
    from measure.burst import WHOLE, edges
    import numpy as np

    header = ["case", "first pulse (ns)", "vdig (V)", "first short pulse (ns)", "vdig (V)", "vcg (V)",
              "last pulse (ns)", "vdig (V)", "vcg (V)", "drain after it (V)"]
    rows = []
    for run, label in zip(runs, ("vdig falls during a burst", "vdig rises with vdd up")):
        vectors = waveform(run)
        if vectors is None:
            rows.append([label] + ["-"] * (len(header) - 1))
            continue
        time, vdig, vcg, drain = vectors["time"], vectors["vdig"], vectors["xdut.vcg"], vectors["xdut.drain"]
        rises, falls = edges(time, vectors["xdut.gate_cs"], 0.5, swing)
        if not len(rises):
            rows.append([label, "none"] + ["-"] * (len(header) - 2))
            continue
        widths = falls - rises
        steady = float(np.median(widths))
        short = np.nonzero(widths < WHOLE * steady)[0]

        def at(moment, values):
            return f"{float(np.interp(moment, time, values)):.2f}"

        row = [label, f"{rises[0] * 1e9:.1f}", at(rises[0], vdig)]
        row += [f"{rises[short[0]] * 1e9:.1f}", at(rises[short[0]], vdig), at(rises[short[0]], vcg)] if len(short) else ["none", "-", "-"]
        after = time >= falls[-1]
        row += [f"{rises[-1] * 1e9:.1f}", at(rises[-1], vdig), at(rises[-1], vcg), f"{float(drain[after].max()):.3f}"]
        rows.append(row)
    return table(header, rows)


def draw_vdig_collapse(runs, label):
    """vdig, vcg, drain and gate_cs of both vdig runs, from the waveforms in their run folders; the runs without one are returned."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(7, 5), dpi=90, sharey=True)
    lost = []
    for axis, run, title in zip(axes, runs, ("vdig falls during a burst", "vdig rises with vdd up")):
        axis.set_title(title, fontsize=9)
        axis.set_ylabel("voltage (V)")
        axis.grid(True, alpha=0.3)
        vectors = waveform(run)
        if vectors is None:
            lost.append(run)
            continue
        time = vectors["time"] * 1e9
        for name, shown in (("xdut.drain", "drain"), ("xdut.gate_cs", "gate_cs"), ("vdig", "vdig"), ("xdut.vcg", "vcg")):
            axis.plot(time, vectors[name], label=shown, linewidth=0.6 if shown in ("drain", "gate_cs") else 1.2)
        axis.legend(loc="upper right", fontsize=7, ncol=4)
    axes[1].set_xlabel("time (ns)")
    figure.suptitle(f"ff_cold, extracted core, {label}", fontsize=8)
    figure.tight_layout()
    path = os.path.join(OUTPUT, "run_vdig_collapse.png")
    figure.savefig(path)
    return os.path.basename(path), lost


def render(name):
    """Write the page from the stored results. Exit status 1 when a run failed or its waveform is gone, after the page is written."""
    with open(os.path.join(STORE, f"{name}.json")) as stored:
        kept = json.load(stored)
    header, rows, misses, extra = RECORDS[name][1](kept["runs"], kept["info"])
    broken = failed(kept)
    os.makedirs(OUTPUT, exist_ok=True)
    if name == "run_vdig_collapse":
        picture, lost = draw_vdig_collapse(kept["runs"], f"make {name} at {kept['revision']}")
        extra = (f".. image:: {picture}\n   :alt: vdig, vcg, drain and gate_cs in both runs\n\n"
                 f"Pulses are counted at half of vdig's top (1.89 V), and a short pulse is narrower than "
                 f"{WHOLE} of the median pulse of its run. The drain column is its highest value after the "
                 f"last pulse.\n\n" + supply_edges(kept["runs"]))
        misses += [f"{run['bench']}: no waveform in {run['folder']}" for run in lost if run not in broken]
        broken += [run for run in lost if run not in broken]
    with open(os.path.join(OUTPUT, f"{name}.rst"), "w") as written:
        written.write(page(name, kept["revision"], header, rows, misses, extra))
    for miss in misses:
        print(f"miss: {name}: {miss}")
    if broken:
        print(f"records: {name}: {len(broken)} run(s) failed, see the misses of doc/records/{name}.rst", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    global POOL
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", choices=sorted(RECORDS))
    parser.add_argument("--jobs", type=int, default=1, help="runs side by side, each one ngspice (default 1)")
    parser.add_argument("--render", action="store_true", help="write the pages again from the stored results, simulating nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    status = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as POOL:
        for name in args.records:
            status |= render(name) if args.render else record(name)
    return status


if __name__ == "__main__":
    sys.exit(main())
