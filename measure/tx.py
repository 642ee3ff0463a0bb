"""Output power, efficiency, supply power, device voltage and wake-up time from a tx or stuck transient."""

import argparse
import math
import os
import sys

import numpy as np

from . import netlist, rawfile

PERIODS = 36

# the 50 ohm load, after the pad and its bond wire
LOAD = "rf_load"


class MeasureError(Exception):
    pass


def vector(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveform has no vector {name}") from None


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    share = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def uniform(time, values, start, stop, count):
    """values resampled at count points over [start, stop), for a discrete Fourier sum."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def phasor(time, values, start, periods, frequency, per_period=64):
    """Complex amplitude of the component at frequency over a whole number of its periods."""
    grid, samples = uniform(time, values, start, start + periods / frequency, periods * per_period)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def amplitude(time, values, start, periods, frequency, per_period=64):
    """Amplitude of the component at frequency over a whole number of its periods."""
    return abs(phasor(time, values, start, periods, frequency, per_period))


def mean_power(time, volts, amperes, start, stop):
    """Mean of volts times amperes over [start, stop), by the trapezoid rule on the simulator's own points."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    product = np.interp(grid, time, volts) * np.interp(grid, time, amperes)
    return np.trapezoid(product, grid) / (stop - start)


def supply_power(vectors, node, source, start, stop):
    """Power that a supply source delivers. ngspice's branch current flows into the source's positive node."""
    time = vector(vectors, "time")
    power = mean_power(time, vector(vectors, node), -vector(vectors, f"{source}#branch"), start, stop)
    if not power > 0:
        raise MeasureError(f"the source {source} delivers {power * 1e3:.4g} mW; its current has the wrong sign or it is not connected")
    return power


def enable_edges(vectors, name):
    time, values = vector(vectors, "time"), vector(vectors, name)
    level = 0.5 * values.max()
    if not values.max() > 0.5:
        raise MeasureError(f"{name} never rises")
    return crossings(time, values, level, True), crossings(time, values, level, False)


def transmit_window(vectors, frequency):
    """Start and end of the last PERIODS whole periods before rf_en falls."""
    rises, falls = enable_edges(vectors, "xdut.rf_en")
    if not len(rises):
        raise MeasureError("rf_en never rises")
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise MeasureError("rf_en never falls, so the run has no end of transmission")
    stop = falls[0]
    start = stop - PERIODS / frequency
    if start < rises[0]:
        raise MeasureError(f"rf_en is high for less than {PERIODS} periods")
    return start, stop


def output_power(vectors, start, frequency, load, current=None):
    """Power of the component at frequency into the load: from its resistance, or from the current into it."""
    time = vector(vectors, "time")
    if current is None:
        volts = amplitude(time, vector(vectors, LOAD), start, PERIODS, frequency)
        return volts * volts / (2 * load)
    volts = phasor(time, vector(vectors, LOAD), start, PERIODS, frequency)
    amperes = phasor(time, vector(vectors, current), start, PERIODS, frequency)
    power = 0.5 * (volts * amperes.conjugate()).real
    if not power > 0:
        raise MeasureError(f"the load takes {power * 1e3:.4g} mW through {current}; its current has the wrong sign")
    return power


def wake_time(vectors, start, frequency):
    """bias_en rising to the start of the run of periods that stays within 1 dB of the final envelope."""
    time, out = vector(vectors, "time"), vector(vectors, LOAD)
    rises, _ = enable_edges(vectors, "xdut.bias_en")
    if not len(rises):
        raise MeasureError("bias_en never rises")
    enable = rises[0]
    final = amplitude(time, out, start, PERIODS, frequency)
    period = 1 / frequency
    count = int((start + PERIODS * period - enable) / period)
    settled = None
    for index in range(count):
        begin = enable + index * period
        level = amplitude(time, out, begin, 1, frequency)
        inside = level > 0 and abs(20 * math.log10(level / final)) <= 1
        if not inside:
            settled = None
        elif settled is None:
            settled = begin
    if settled is None:
        raise MeasureError("the output never stays within 1 dB of its final envelope")
    return settled - enable


def ready_time(vectors):
    """bias_en rising to ready rising."""
    if "ready" not in vectors:
        raise MeasureError("ready is not saved")
    bias, _ = enable_edges(vectors, "xdut.bias_en")
    ready, _ = enable_edges(vectors, "ready")
    ready = ready[ready > bias[0]] if len(bias) else ready
    if not len(bias) or not len(ready):
        raise MeasureError("ready never rises after bias_en")
    return ready[0] - bias[0]


def device_voltage(vectors, devices):
    """(volts, device, quantity, time) of the largest |Vds|, |Vdg| or |Vgs| of any MOS over the whole run."""
    time = vector(vectors, "time")
    zero = np.zeros_like(time)

    def volts(net):
        return zero if net == "0" else vector(vectors, net)

    worst = None
    for device in devices:
        drain, gate, source = volts(device.drain), volts(device.gate), volts(device.source)
        for quantity, difference in (("vds", drain - source), ("vdg", drain - gate), ("vgs", gate - source)):
            index = int(np.argmax(np.abs(difference)))
            value = abs(float(difference[index]))
            if worst is None or value > worst[0]:
                worst = (value, device.path, quantity, float(time[index]))
    return worst


def split_switch(devices, nets):
    """(switch, rest): the MOS whose drain or source is on one of the switch's inner nets, and every other MOS."""
    switch = [device for device in devices if device.drain in nets or device.source in nets]
    return switch, [device for device in devices if device not in switch]


def on_die(vectors, net, ground):
    """Voltage of net against the die's ground."""
    return vector(vectors, net) - vector(vectors, ground)


def figures(raw, netlist_path, under="xdut", frequency=900e6, load=50.0, transmission=True, stress=True, current=None,
            ground="vss", drain=None, mid=None, switch=None):
    """Every figure that the run allows, and notes on those it doesn't. Without transmission, only the device voltage;
    without stress, no device voltage."""
    vectors = rawfile.read(raw)
    found, notes = {}, []
    drain = (drain or f"{under}.drain").lower()
    mid = (mid or f"{under}.xcore.mid").lower()
    # the merged core joins the common-source drain to mid through its strap resistance
    switch = [net.lower() for net in (switch or [mid, f"{under}.xcore.drain_cs"])]
    if stress:
        devices = netlist.devices(netlist_path, under)
        value, where, quantity, moment = device_voltage(vectors, devices)
        found["stress_v"] = value
        notes.append(f"highest device voltage: {quantity} of {where} at {moment * 1e9:.3f} ns")
        notes.append(f"device voltage judged on {len(devices)} MOS under {under}")
        inside, rest = split_switch(devices, switch)
        for name, group in (("switch_stress_v", inside), ("aim_stress_v", rest)):
            if not group:
                notes.append(f"no {name}: no MOS {'on' if name == 'switch_stress_v' else 'off'} {' or '.join(switch)}")
                continue
            value, where, quantity, moment = device_voltage(vectors, group)
            found[name] = value
            notes.append(f"{name}: {quantity} of {where} at {moment * 1e9:.3f} ns, {len(group)} MOS")
    else:
        notes.append("device voltage not judged")
    for name, net in (("drain_min_v", drain), ("mid_min_v", mid)):
        if net in vectors:
            found[name] = float(np.min(on_die(vectors, net, ground)))
    if "drain_min_v" in found and "mid_min_v" in found:
        found["junction_min_v"] = min(found["drain_min_v"], found["mid_min_v"])
    if "vdig" in vectors:
        supply = on_die(vectors, "vdig", ground)
        found["vdig_peak_v"], found["vdig_dip_v"] = float(np.max(supply)), float(np.min(supply))
    if not transmission:
        return found, notes
    try:
        start, stop = transmit_window(vectors, frequency)
    except MeasureError as error:
        notes.append(f"no transmission figures: {error}")
        return found, notes
    pout = output_power(vectors, start, frequency, load, current)
    drain = supply_power(vectors, "vdd_supply", "vvdd", start, stop)
    logic = supply_power(vectors, "vdig_supply", "vvdig", start, stop)
    carrier = on_die(vectors, "rf_in", ground)
    drive = mean_power(vector(vectors, "time"), carrier, -vector(vectors, "vrf#branch"), start, stop)
    found["pout_dbm"] = 10 * math.log10(pout / 1e-3)
    found["drain_eff_pct"] = 100 * pout / drain
    found["pae_pct"] = 100 * (pout - drive) / (drain + logic)
    found["supply_mw"] = 1e3 * (drain + logic)
    found["rf_drive_mw"] = 1e3 * drive
    notes.append(f"transmission window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    try:
        found["wake_ns"] = 1e9 * wake_time(vectors, start, frequency)
    except MeasureError as error:
        notes.append(f"no wake_ns: {error}")
    try:
        if "wake_ns" in found:
            found["ready_margin_ns"] = 1e9 * ready_time(vectors) - found["wake_ns"]
    except MeasureError as error:
        notes.append(f"no ready_margin_ns: {error}")
    return found, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tx", description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--raw", default=os.path.join(folder, "tx.raw"))
    parser.add_argument("--netlist", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--under", default="xdut", help="the top-level instance whose MOS are judged")
    parser.add_argument("--frequency", type=float, default=float(os.environ.get("SIGNOFF_F0", 900e6)),
                        help="the carrier frequency; signoff's f0 where a row sets it, else 900 MHz")
    parser.add_argument("--load", type=float, default=50.0)
    parser.add_argument("--current", help="the current into the load, for a load that is no plain resistor (vantenna#branch)")
    parser.add_argument("--ground", default="vss", help="the die's ground, which the drain and mid minimums are taken against")
    parser.add_argument("--drain", help="the switch's drain net (UNDER.drain)")
    parser.add_argument("--mid", help="the switch's mid net (UNDER.xcore.mid)")
    parser.add_argument("--switch", nargs="+", help="the switch's inner nets, which tell its MOS from the rest "
                        "(the mid net and UNDER.xcore.drain_cs)")
    parser.add_argument("--stress-only", action="store_true", help="only the device voltage, for runs with no steady transmission")
    parser.add_argument("--no-stress", action="store_true", help="no device voltage, for a netlist whose nets the save "
                        "list does not name, such as one extracted with wire resistance")
    args = parser.parse_args(argv)
    if args.stress_only and args.no_stress:
        parser.error("--stress-only and --no-stress leave nothing to measure")
    try:
        found, notes = figures(args.raw, args.netlist, args.under, args.frequency, args.load, not args.stress_only,
                               not args.no_stress, args.current, args.ground, args.drain, args.mid, args.switch)
    except (MeasureError, rawfile.RawError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
