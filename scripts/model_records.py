"""The real-number model's records: a sweep of vdd and temperature with block runs at each point, and a burst's envelope."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

from records import revision, table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
STORE = os.path.join(ROOT, "build", "records")
OUTPUT = os.path.join(ROOT, "doc", "records")

SUPPLIES = (0.9, 0.95, 1.0, 1.05, 1.1)
TEMPERATURES = (0, 27, 70)
FIGURES = ("pout_dbm", "drain_eff_pct", "pae_pct", "supply_mw")
PAIR = re.compile(r"([a-z_]+)=([-+0-9.eE]+)")


class RecordError(Exception):
    pass


def record_table(header, rows):
    return table(header, rows).splitlines()


def sweep_temperature(temperature):
    """The model bench's block runs and the model at every vdd of one temperature, typical process and passives."""
    out = os.path.join(STORE, "model_sweep", f"temp_{temperature:g}")
    supplies = ",".join(f"{vdd:g}" for vdd in SUPPLIES)
    # one core a sweep, so that --jobs is the number of simulations at once
    command = [SIGNOFF, "sim", "bench/records/model.toml", "model", "--corner", "tt", "--samples", "0", "-j", "1",
               "--at", f"vdd={supplies}", "--at", f"temp={temperature}", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^model tt .*vdd=([0-9.]+):(.*)$", line)
        if match:
            found[float(match.group(1))] = dict((name, float(value)) for name, value in PAIR.findall(match.group(2)))
    for vdd in SUPPLIES:
        missing = [name for name in FIGURES if name not in found.get(vdd, {})]
        if result.returncode != 0 or missing:
            raise RecordError(f"vdd {vdd} V, {temperature} C: no {', '.join(missing) or 'run'} (see {out})")
    return found


def sweep(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(TEMPERATURES, pool.map(sweep_temperature, TEMPERATURES)))
    rows = []
    for temperature in TEMPERATURES:
        for vdd in SUPPLIES:
            found = results[temperature][vdd]
            rows.append([f"{temperature:g}", f"{vdd:.2f}", f"{found['pout_dbm']:.2f}", f"{found['drain_eff_pct']:.1f}",
                         f"{found['pae_pct']:.1f}", f"{found['supply_mw']:.1f}"])
    lines = [
        "Record: the model over supply and temperature",
        "=============================================",
        "",
        "Output power, drain efficiency and PAE of the real-number model at typical process and passives,",
        "with vdd from 0.9 to 1.1 V and vdig at 1.8 V. At each point the model bench's block runs (bias, core,",
        "driver and load, with the extracted core) are made at that supply and temperature and give the model",
        "its parameters. The whole amplifier is not simulated here, so these figures are the model's.",
        "",
        f"Made by ``make run_model_sweep`` (``signoff sim bench/records/model.toml model --corner tt -j 1 --at",
        f"vdd=0.9,0.95,1,1.05,1.1 --at temp=T``) at revision {revision()}.",
        "",
    ]
    lines += record_table(["Temperature (C)", "vdd (V)", "Output power (dBm)", "Drain efficiency (%)", "PAE (%)",
                    "Supply power (mW)"], rows)
    return "run_model_sweep", lines


def burst():
    """The model with its committed tt parameters through one burst under the sequencer."""
    folder = os.path.join(STORE, "model_burst")
    os.makedirs(folder, exist_ok=True)
    build = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", os.path.join(folder, "burst.vvp"),
             os.path.join(ROOT, "model", "slomar.sv"), os.path.join(ROOT, "rtl", "slomar_seq.sv"),
             os.path.join(ROOT, "bench", "model", "burst_tb.sv")]
    for command in (build, ["vvp", "-n", os.path.join(folder, "burst.vvp")]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[:300]}")
    events, rows = [], []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:1] == ["event"] and float(words[3]) > 0:
            events.append([f"{float(words[3]):.2f}", words[1], "rises" if words[2] == "1" else "falls"])
        elif words[:1] == ["row"]:
            time, enables, vcg, envelope, pout, idd, idig = words[1:]
            moment = float(time)
            if moment % 20 == 0 or 208 <= moment <= 216 or 458 <= moment <= 464:
                rows.append([f"{moment:g}", enables, f"{float(vcg):.3f}", f"{float(envelope):.3f}",
                             f"{1e3 * float(pout):.2f}", f"{1e3 * float(idd):.2f}", f"{1e3 * float(idig):.3f}"])
    if not any(event[1] == "switching" for event in events):
        raise RecordError("the carrier never reached the switch in the burst")
    lines = [
        "Record: the model's burst envelope",
        "==================================",
        "",
        "The real-number model with its committed tt parameters (model/slomar_parameters.svh, from the model",
        "bench's block runs at tt) through one burst under the sequencer's RTL: reset released at 20 ns, wake",
        "rising at 40 ns and falling at 380 ns, a 32 MHz clock and the 900 MHz carrier running throughout,",
        "vdd 1.0 V and vdig 1.8 V. The enables column reads bias_en, drv_en and rf_en.",
        "",
        f"Made by ``make run_model_burst`` (Icarus, ``bench/model/burst_tb.sv``) at revision {revision()}.",
        "",
        "Events",
        "------",
        "",
    ]
    lines += record_table(["Time (ns)", "Signal", "Edge"], events)
    lines += ["", "Envelope", "--------", ""]
    lines += record_table(["Time (ns)", "Enables", "vcg (V)", "Envelope", "Output (mW)", "idd (mA)", "idig (mA)"], rows)
    return "run_model_burst", lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/model_records.py", description=__doc__)
    parser.add_argument("records", nargs="+", choices=["run_model_sweep", "run_model_burst"])
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    status = 0
    for record in args.records:
        try:
            name, lines = sweep(args.jobs) if record == "run_model_sweep" else burst()
        except (RecordError, subprocess.TimeoutExpired, OSError) as error:
            print(f"{record}: {error}", file=sys.stderr)
            status = 1
            continue
        path = os.path.join(OUTPUT, f"{name}.rst")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"{record}: wrote {os.path.relpath(path, ROOT)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
