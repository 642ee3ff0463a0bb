"""gate_cs pulses shorter than a normal one, counted from a vdig collapse transient."""

import argparse
import os
import sys

import numpy as np

from . import rawfile
from .limiter import seconds
from .tx import MeasureError, crossings, vector

# a pulse is short below this share of the median pulse of the steady running
SHORT = 0.9

# a partial pulse rises above this on gate_cs without reaching half of vdig; the switch is lvt
PARTIAL_V = 0.3


def segments(above):
    """(first, last) sample indices of each run of True in above."""
    edges = np.diff(above.astype(np.int8))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    stops = list(np.nonzero(edges == -1)[0])
    if above[0]:
        starts.insert(0, 0)
    if above[-1]:
        stops.append(len(above) - 1)
    return list(zip(starts, stops))


def threshold(supply):
    """Half of the present supply, and never below PARTIAL_V, where the switch starts to conduct."""
    return np.maximum(0.5 * supply, PARTIAL_V)


def pulses(time, gate, supply, start, stop):
    """(start, width) of every gate_cs pulse that crosses the threshold and ends before the run does, and the
    start of a pulse that is still on at the end, or None."""
    level = gate - threshold(supply)
    rises = crossings(time, level, 0.0, True)
    falls = crossings(time, level, 0.0, False)
    found, held = [], None
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if not len(later):
            held = rise
            break
        found.append((rise, later[0] - rise))
    return found, held


def count(vectors, steady_from, steady_to, collapse_from):
    """Figures of the run: whole, short and partial pulses after collapse_from."""
    time = vector(vectors, "time")
    ground = vector(vectors, "vss")
    gate = vector(vectors, "xdut.gate_cs") - ground
    supply = vector(vectors, "vdig") - ground
    steady, _ = pulses(time, gate, supply, steady_from, steady_to)
    if len(steady) < 5:
        raise MeasureError(f"only {len(steady)} gate_cs pulses between {steady_from * 1e9:.3f} and {steady_to * 1e9:.3f} ns")
    normal = float(np.median([width for _, width in steady]))
    late, held = pulses(time, gate, supply, collapse_from, time[-1])
    short = [(start, width) for start, width in late if width < SHORT * normal]

    # partial pulses: gate_cs above PARTIAL_V but never above the threshold
    after = time >= collapse_from
    partial = 0
    for first, last in segments(after & (gate > PARTIAL_V)):
        if not np.any(gate[first:last + 1] > threshold(supply[first:last + 1])):
            partial += 1
    last_time = late[-1][0] if late else collapse_from
    return {
        "normal_pulse_ns": 1e9 * normal,
        "collapse_pulses": len(late),
        "short_pulses": len(short),
        "partial_pulses": partial,
        "runt_pulses": len(short) + partial,
        "shortest_ns": 1e9 * min([width for _, width in late], default=normal),
        "last_pulse_vdig_v": float(np.interp(last_time, time, supply)),
        "held_at_end": int(held is not None),
        "gate_end_v": float(gate[-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.collapse", description=__doc__)
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "vdig_collapse.raw"))
    parser.add_argument("--steady", nargs=2, required=True, metavar=("FROM", "TO"), help="steady running before vdig falls")
    parser.add_argument("--collapse", required=True, help="the time vdig starts to fall")
    args = parser.parse_args(argv)
    try:
        found = count(rawfile.read(args.raw), seconds(args.steady[0]), seconds(args.steady[1]), seconds(args.collapse))
    except (MeasureError, rawfile.RawError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
