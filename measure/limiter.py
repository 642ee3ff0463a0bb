"""gate_cs pulses that the driver's on-time limiter shortened, counted from a driver or limiter bench transient."""

import argparse
import os
import sys

import numpy as np

from . import rawfile
from .tx import MeasureError, crossings, vector

# a pulse counts as cut when it is this much shorter than the carrier's own high time;
# the chain's rise and fall delays differ by about 2 ps at ff
TOLERANCE = 10e-12


def high_times(time, values, level, start, stop):
    """Start and length of every high pulse that starts between start and stop."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    rises = rises[(rises >= start) & (rises < stop)]
    lengths = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise MeasureError(f"the pulse that starts at {rise * 1e9:.3f} ns never ends")
        lengths.append(later[0] - rise)
    return rises, np.array(lengths)


def cut_pulses(vectors, start, stop, ground=None, frequency=None):
    """(count, pulses, largest shortfall in s) of gate_cs pulses shorter than the carrier pulse before them.
    Both are taken against the ground vector where one is named, and the carrier's period is checked against
    frequency where one is given."""
    time = vector(vectors, "time")
    level = 0.5 * float(np.max(vector(vectors, "rail_level")))
    reference = vector(vectors, ground) if ground else 0.0
    carrier = vector(vectors, "rf_in") - reference
    carrier_starts, carrier_lengths = high_times(time, carrier, level, start - 2e-9, stop)
    pulse_starts, pulse_lengths = high_times(time, vector(vectors, "gate_cs") - reference, level, start, stop)
    if frequency is not None:
        periods = np.diff(carrier_starts)
        if not len(periods) or np.max(np.abs(periods * frequency - 1)) > 0.02:
            raise MeasureError(f"the carrier between {start * 1e9:.3f} and {stop * 1e9:.3f} ns does not run steadily at {frequency / 1e6:.6g} MHz")
    if not len(pulse_starts):
        raise MeasureError(f"gate_cs has no pulse between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    shortfalls = []
    for begin, length in zip(pulse_starts, pulse_lengths):
        earlier = carrier_starts < begin
        if not earlier.any():
            raise MeasureError(f"no carrier pulse precedes the gate_cs pulse at {begin * 1e9:.3f} ns")
        shortfalls.append(carrier_lengths[earlier][-1] - length)
    shortfalls = np.array(shortfalls)
    return int(np.count_nonzero(shortfalls > TOLERANCE)), len(shortfalls), max(0.0, float(shortfalls.max()))


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.limiter", description=__doc__)
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "driver.raw"))
    parser.add_argument("--from", dest="start", required=True, help="start of steady running (95n)")
    parser.add_argument("--to", dest="stop", required=True, help="end of steady running (150n)")
    parser.add_argument("--ground", help="the die's ground vector, where the bench has one (vss)")
    parser.add_argument("--frequency", type=float, default=os.environ.get("SIGNOFF_F0"),
                        help="the carrier frequency that the window must hold; signoff's f0 where a row sets it")
    args = parser.parse_args(argv)
    try:
        count, pulses, shortfall = cut_pulses(rawfile.read(args.raw), seconds(args.start), seconds(args.stop),
                                              args.ground, args.frequency)
    except (MeasureError, rawfile.RawError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: {count} of {pulses} gate_cs pulses end over {TOLERANCE * 1e12:.0f} ps before the carrier's own pulse would")
    print(f"cut_pulses = {count}")
    print(f"cut_shortfall_ps = {shortfall * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
