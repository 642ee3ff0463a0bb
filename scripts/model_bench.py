"""Model bench: block runs at one corner, the real-number model with their parameters, and the whole amplifier."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import rawfile, tx  # noqa: E402

DECKS = os.path.join(ROOT, "bench", "model")
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"(?<=\s)([A-Za-z_]\w*)=(\{[^}]*\}|\S+)")
CARRIER = 900e6
PERIODS = 36


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def run(command, folder, log, what):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode} (see {os.path.join(folder, log)})")
    return result.stdout, output


def signoff_values(line):
    """A .param line of a deck with each default that signoff sets for the run (SIGNOFF_NAME) replaced by its value."""
    if not line.startswith(".param "):
        return line

    def given(match):
        value = os.environ.get(f"SIGNOFF_{match.group(1).upper()}")
        return f"{match.group(1)}={value}" if value else match.group(0)

    return PARAMETER.sub(given, line)


def ngspice(folder, name, values, expected):
    """Runs bench/model/NAME.sp in folder with the corner's header and netlist and the given .params."""
    text = open(os.path.join(DECKS, f"{name}.sp")).read()
    text = text.replace("$SIGNOFF_HEADER", environment("SIGNOFF_HEADER"))
    text = text.replace("$SIGNOFF_NETLIST", environment("SIGNOFF_NETLIST"))
    text = text.replace("$ROOT", ROOT)
    title, _, body = text.partition("\n")
    body = "\n".join(signoff_values(line) for line in body.splitlines())
    lines = [f".param {key}={value:.9g}" for key, value in values.items()]
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join([title] + lines + [body]))
    stdout, output = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", f"{name}.sp")
    trouble = [line for line in output.splitlines()
               if re.search(r"\berror\b|failed|timestep too small|singular matrix|no such vector", line, re.I)]
    if trouble:
        raise BenchError(f"{name}.sp at {os.environ.get('SIGNOFF_CORNER')}: {trouble[0].strip()} "
                         f"(see {os.path.join(folder, name + '.log')})")
    found = figures(stdout)
    for key in expected:
        if key not in found or not math.isfinite(found[key]):
            raise BenchError(f"{name}.sp printed no {key} (see {os.path.join(folder, name + '.log')})")
    return found


def series_fit(switch, drive):
    """Common-gate resistance in series with a common-source conductance gain (v - vt), fitted to the gate sweep."""
    levels = np.array([drive * index / 20 for index in range(21)])
    shares = np.array([switch[f"share{index}"] for index in range(21)])
    full = switch["ron1"]
    used = shares > 0.2
    if used.sum() < 4:
        raise BenchError("the gate sweep has fewer than four points above a fifth of full conductance")
    resistance = full / shares[used]
    best = None
    for threshold in np.linspace(0.0, levels[used].min() - 0.01, 200):
        inverse = 1.0 / (levels[used] - threshold)
        slope, intercept = np.polyfit(inverse, resistance, 1)
        error = float(np.sum((intercept + slope * inverse - resistance) ** 2))
        if slope > 0 and intercept > 0 and (best is None or error < best[0]):
            best = (error, threshold, slope, intercept)
    if best is None:
        raise BenchError("the gate sweep does not fit a series common-gate and common-source switch")
    _, threshold, slope, intercept = best
    # share of half the full conductance, on the fitted curve
    total = intercept + slope / (drive - threshold)
    half = threshold + slope / (2 * total - intercept)
    return threshold, 1.0 / slope, intercept, half


def load_fit(load):
    """Die capacitances of the load and an r, l and c for its output branch, exact at the carrier and in reactance at 2 f0."""
    omega = 2 * math.pi * CARRIER
    capacitances = {}
    for name in ("pad_drain", "cseries", "pad_series"):
        values = [load[f"{name}_pf{harmonic}"] for harmonic in (1, 2, 3)]
        if min(values) <= 0 or max(values) > 1.01 * min(values):
            raise BenchError(f"{name} of the load ({', '.join(f'{value:.4g}' for value in values)} pF at 1 to 3 f0) "
                             "is not one capacitor")
        capacitances[name] = values[0] * 1e-12
    first, second = load["beyond_x1"], load["beyond_x2"]
    capacitive = (second - 2 * first) / 1.5
    inductive = first + capacitive
    if capacitive <= 0 or inductive <= 0:
        raise BenchError(f"the output branch ({first:.4g} and {second:.4g} ohm at 1 and 2 f0) is not an lc branch")
    return (capacitances["pad_drain"], capacitances["cseries"], capacitances["pad_series"],
            load["beyond_r1"], inductive / omega, 1.0 / (omega * capacitive))


def rest_impedance(fit, harmonic):
    """What the drain sees of the fitted load beyond its feed, at a harmonic of the carrier."""
    drain, series, pad, resistance, inductance, capacitance = fit
    omega = 2 * math.pi * CARRIER * harmonic
    output = resistance + 1j * (omega * inductance - 1 / (omega * capacitance))
    branch = 1 / (1j * omega * series) + 1 / (1j * omega * pad + 1 / output)
    return 1 / (1j * omega * drain + 1 / branch)


def parameters(bias, drain, switch, driver, load, fit, output, vdig):
    threshold, gain, common_gate, half = fit
    drain_pad, series, pad, resistance, inductance, capacitance = output
    settle = (bias["settle_ns"] - bias["half_ns"]) / math.log(50)
    clear = (bias["clear_tenth_ns"] - bias["clear_half_ns"]) / math.log(5)
    values = [
        ("carrier_hz", CARRIER, "carrier frequency"),
        ("vdig_corner_v", vdig, "vdig of the block runs"),
        ("vcg_bias_v", bias["vcg_v"], "settled vcg, bias"),
        ("bias_boost_ns", bias["boost_ns"], "bias_en to the end of the start-up boost, bias"),
        ("bias_tau_rise_ns", bias["half_ns"] / math.log(2), "vcg to half its level, bias"),
        ("bias_tau_ns", max(settle, 0.1), "vcg from half to within 1 %, bias"),
        ("bias_hold_ns", max(bias["clear_half_ns"] - clear * math.log(2), 0.0), "bias_en fall to the clamp, bias"),
        ("bias_tau_clear_ns", clear, "vcg clear by the clamp, bias"),
        ("bias_current_a", bias["ibias_ua"] * 1e-6, "settled current from vdig, bias"),
        ("bias_boost_current_a", bias["boost_ua"] * 1e-6, "mean current from vdig during the boost, bias"),
        ("good_trip_v", driver["good_trip_v"], "vcg when bias-good rises, driver"),
        ("driver_start_ns", driver["driver_start_ns"], "drv_en to vdrv at 90 % of vdig, driver"),
        ("driver_hold_ns", driver["driver_hold_ns"], "drv_en fall to the header off, driver"),
        ("driver_current_a", driver["driver_current_a"], "mean current from vdig while switching, driver"),
        ("rf_drive_w", driver["rf_drive_w"], "power from the carrier source into rf_in, driver"),
        ("duty", driver["duty"], "share of the period with gate_cs above gate_half_v, driver"),
        ("gate_rise_s", driver["rise_ps"] * 1e-12, "gate_cs 10 to 90 % of vdig, driver"),
        ("gate_fall_s", driver["fall_ps"] * 1e-12, "gate_cs 90 to 10 % of vdig, driver"),
        ("gate_high_v", driver["gate_high_v"], "gate_cs top, driver"),
        ("gate_half_v", half, "gate_cs at half the switch's full conductance, core"),
        ("switch_vt_v", threshold, "common-source threshold of the series fit, core"),
        ("switch_gain_s_per_v", gain, "common-source conductance per volt of gate drive, core"),
        ("switch_rcg_ohm", common_gate, "common-gate share of the on-resistance, core"),
    ]
    values += [(f"switch_{10 * index}ma_v", switch[f"ron{index}"] * 0.01 * index,
                f"drain at {10 * index} mA with gate_cs at vdig, core") for index in range(1, 9)]
    values += [
        ("cdrain_f", drain["cdrain_pf"] * 1e-12, "drain charge over the hump's rise with the gate network, core"),
        ("lfeed_h", load["feed_x1"] / (2 * math.pi * CARRIER), "feed reactance at f0, load"),
        ("rfeed_ohm", load["feed_r1"], "feed resistance at f0, load"),
        ("cpad_drain_f", drain_pad, "drain pad and wiring, load"),
        ("cseries_f", series, "series capacitor, load"),
        ("cpad_series_f", pad, "series pad and wiring, load"),
        ("loutput_h", inductance, "output branch reactance at f0 and 2 f0, load"),
        ("coutput_f", capacitance, "output branch reactance at f0 and 2 f0, load"),
        ("routput_ohm", resistance, "output branch resistance at f0, load"),
        ("load_per_ampere", load["load_per_ampere"], "antenna amplitude per ampere of output current, load"),
        ("load_ohm", 50.0, "the board's load"),
    ]
    return values


def write_parameters(path, values, command):
    width = max(len(name) for name, _, _ in values)
    with open(path, "w") as handle:
        handle.write(f"// generated by {command}\n")
        for name, value, reason in values:
            handle.write(f"parameter real {name.ljust(width)} = {value:.6e};  // {reason}\n")


def model(folder, vdd, vdig):
    """Compiles the model with the corner's parameters ahead of the committed ones and runs its bench."""
    build = ["iverilog", "-g2012", "-I", folder, "-I", os.path.join(ROOT, "model"), "-o", "model.vvp",
             os.path.join(ROOT, "model", "slomar.sv"), os.path.join(ROOT, "rtl", "slomar_seq.sv"),
             os.path.join(DECKS, "slomar_tb.sv")]
    run(build, folder, "iverilog.log", "iverilog")
    stdout, _ = run(["vvp", "-n", "model.vvp", f"+vdd={vdd}", f"+vdig={vdig}"], folder, "model.log", "the model")
    found = figures(stdout)
    for key in ("pout_dbm", "supply_mw", "wake_ns", "drain_eff_pct", "pae_pct"):
        if key not in found or not math.isfinite(found[key]):
            raise BenchError(f"the model printed no {key} (see {os.path.join(folder, 'model.log')})")
    return found


def transistors(folder):
    """Output power over whole periods of the last 40 ns of the whole amplifier, as the tx bench measures it."""
    vectors = rawfile.read(os.path.join(folder, "amplifier.raw"))
    time = tx.vector(vectors, "time")
    stop = float(time[-1])
    start = stop - PERIODS / CARRIER
    pout = tx.output_power(vectors, start, CARRIER, 50.0)
    drain = tx.supply_power(vectors, "vdd_supply", "vvdd", start, stop)
    logic = tx.supply_power(vectors, "vdig_supply", "vvdig", start, stop)
    return 10 * math.log10(pout / 1e-3), 1e3 * (drain + logic), 100 * pout / drain


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/model_bench.py", description=__doc__)
    parser.add_argument("--stop", type=float, default=216e-9, help="end of the whole amplifier's run, s")
    parser.add_argument("--blocks-only", action="store_true", help="the block runs and the model, not the whole amplifier")
    args = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        vdig = float(environment("SIGNOFF_VDIG"))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

        # block runs
        bias = ngspice(folder, "bias", {}, ["vcg_v", "ibias_ua", "boost_ua", "boost_ns", "half_ns",
                                             "settle_ns", "clear_half_ns", "clear_tenth_ns"])
        drain = ngspice(folder, "core_drain", {"vcg_level": bias["vcg_v"]}, ["cdrain_pf", "gate_share"])
        level = bias["vcg_v"] - drain["gate_share"] * vdd
        switch = ngspice(folder, "core_switch", {"gate_level": level, "gate_share": drain["gate_share"]},
                         [f"share{index}" for index in range(21)] + [f"ron{index}" for index in range(1, 11)])
        fit = series_fit(switch, vdig)
        driver = ngspice(folder, "driver", {"vcg_level": bias["vcg_v"], "gate_half": fit[3],
                                            "tau_rise": bias["half_ns"] * 1e-9 / math.log(2)},
                         ["good_ns", "good_trip_v", "driver_start_ns", "driver_hold_ns", "duty", "rise_ps", "fall_ps",
                          "driver_current_a", "rf_drive_w", "gate_high_v"])
        if driver["good_ns"] > 90:
            raise BenchError(f"bias-good rose at {driver['good_ns']:.1f} ns in the driver run, after its steady window starts")
        load = ngspice(folder, "load", {}, [f"{name}{harmonic}" for harmonic in (1, 2, 3) for name in
                                             ("feed_r", "feed_x", "rest_r", "rest_x", "beyond_r", "beyond_x",
                                              "pad_drain_pf", "cseries_pf", "pad_series_pf")] + ["load_per_ampere"])
        output = load_fit(load)

        # the model with them
        values = parameters(bias, drain, switch, driver, load, fit, output, vdig)
        corner = environment("SIGNOFF_CORNER")
        command = f"the model bench, signoff sim signoff/slomar.toml model --corner {corner}"
        if corner == "tt":
            command += " (make model-parameters)"
        write_parameters(os.path.join(folder, "slomar_parameters.svh"), values, command)
        found = model(folder, vdd, vdig)
        if args.blocks_only:
            for key, value in found.items():
                print(f"{key} = {value:.6g}")
            return 0

        # the whole amplifier
        ngspice(folder, "amplifier", {"tstop": args.stop}, [])
        pout_dbm, supply_mw, efficiency = transistors(folder)

        for name, value, _ in values:
            print(f"note: {name} = {value:.6g}")
        for harmonic in (1, 2, 3):
            fitted = rest_impedance(output, harmonic)
            print(f"note: load beyond the feed at {harmonic} f0, load run {load[f'rest_r{harmonic}']:.4g} "
                  f"{load[f'rest_x{harmonic}']:+.4g}j ohm, model {fitted.real:.4g} {fitted.imag:+.4g}j ohm")
        for key in ("drain_peak_v", "drain_eff_pct", "ring_up_ns"):
            if key in found:
                print(f"note: model {key} = {found[key]:.6g}")
        print(f"note: transistors drain_eff_pct = {efficiency:.6g}")
        print(f"pout_dbm = {found['pout_dbm']:.6g}")
        print(f"supply_mw = {found['supply_mw']:.6g}")
        print(f"wake_ns = {found['wake_ns']:.6g}")
        print(f"tx_pout_dbm = {pout_dbm:.6g}")
        print(f"tx_supply_mw = {supply_mw:.6g}")
        print(f"pout_error_db = {abs(found['pout_dbm'] - pout_dbm):.6g}")
    except (BenchError, rawfile.RawError, tx.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
