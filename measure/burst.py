"""Drain peaks of the first and last pulse of a burst against the steady peak, and whether the first pulse is whole."""

import argparse
import os
import sys

import numpy as np

from . import rawfile
from .tx import MeasureError, crossings, transmit_window, vector

# a first pulse narrower than this share of a steady one is a runt
WHOLE = 0.9

# periods after the last pulse in which the load rings down
RING = 5

# a pulse that passes this share of the gate swing without reaching half of it is partial
PARTIAL = 0.2


def edges(time, gate, share, swing):
    level = share * swing
    rises, falls = crossings(time, gate, level, True), crossings(time, gate, level, False)
    if len(rises) and len(falls) and falls[0] < rises[0]:
        falls = falls[1:]
    count = min(len(rises), len(falls))
    return rises[:count], falls[:count]


def pulses(time, gate, least=2):
    """(rise, fall) times of every gate pulse at half its highest level."""
    rises, falls = edges(time, gate, 0.5, gate.max())
    if len(rises) < least:
        raise MeasureError(f"the switch gate has fewer than {least} pulses")
    return rises, falls


def pulse_figures(time, gate, swing):
    """Count, widths and partial pulses of the gate, judged against the full swing (vdig), so a run with no pulse still reads."""
    rises, falls = edges(time, gate, 0.5, swing)
    low_rises, _ = edges(time, gate, PARTIAL, swing)
    widths = falls - rises
    found = {"pulses": float(len(rises)), "partial_pulses": float(max(len(low_rises) - len(rises), 0))}
    if len(widths):
        found["shortest_pulse_ns"] = 1e9 * float(widths.min())
        found["longest_pulse_ns"] = 1e9 * float(widths.max())
    return found


def peak(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no point between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(values[inside].max())


def burst(time, gate, drain, frequency, window=None):
    """Figures of the burst. The steady pulses are those inside window (start, stop), or without it every pulse but the first and last."""
    period = 1 / frequency
    rises, falls = pulses(time, gate)
    widths = falls - rises
    if window:
        start, stop = window
        steady = (rises >= start) & (falls <= stop)
    else:
        steady = np.zeros(len(rises), bool)
        steady[1:-1] = True
    if steady.sum() < 4:
        raise MeasureError("fewer than four steady pulses")
    steady_width = float(np.median(widths[steady]))
    if window:
        steady_peak = peak(time, drain, start, stop)
    else:
        steady_peak = max(peak(time, drain, falls[index], rises[index + 1]) for index in np.nonzero(steady)[0])
    first = peak(time, drain, falls[0], rises[1])
    last = peak(time, drain, falls[-1], min(falls[-1] + RING * period, time[-1]))
    found = pulse_figures(time, gate, gate.max())
    found.update({
        "drain_steady_v": steady_peak,
        "drain_first_v": first,
        "drain_last_v": last,
        "first_to_steady": first / steady_peak,
        "last_to_steady": last / steady_peak,
        "first_pulse_ns": 1e9 * float(rises[0]),
        "first_width_ratio": float(widths[0]) / steady_width,
        "last_width_ratio": float(widths[-1]) / steady_width,
        "first_whole": float(widths[0] >= WHOLE * steady_width),
        "short_pulses": float((widths < WHOLE * steady_width).sum()),
    })
    return found


def figures(raw, frequency=900e6, short=False, swing=None):
    vectors = rawfile.read(raw)
    time = vector(vectors, "time")
    if swing:
        return pulse_figures(time, vector(vectors, "xdut.gate_cs"), swing)
    window = None if short else transmit_window(vectors, frequency)
    return burst(time, vector(vectors, "xdut.gate_cs"), vector(vectors, "xdut.drain"), frequency, window)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.burst", description=__doc__)
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tx.raw"))
    parser.add_argument("--frequency", type=float, default=900e6)
    parser.add_argument("--short", action="store_true", help="a burst shorter than the steady window: every pulse but the first and last is steady")
    parser.add_argument("--swing", type=float, help="only count and time the pulses, judged against this gate swing (V), for runs with few or no pulses")
    args = parser.parse_args(argv)
    try:
        found = figures(args.raw, args.frequency, args.short, args.swing)
    except (MeasureError, rawfile.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
