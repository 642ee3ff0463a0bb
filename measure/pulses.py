"""gate_cs pulses that reach the switch after rf_en, counted from a burst start transient."""

import argparse
import os
import sys

from . import rawfile
from .collapse import pulses
from .limiter import seconds
from .tx import MeasureError, vector


def count(vectors, start):
    """Figures of the run: gate_cs pulses that cross half of vdig after start, a pulse still on at the end
    included, and whether there is none."""
    time = vector(vectors, "time")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{start * 1e9:.3f} ns lies outside the run")
    ground = vector(vectors, "vss")
    found, held = pulses(time, vector(vectors, "xdut.gate_cs") - ground, vector(vectors, "vdig") - ground, start, time[-1])
    total = len(found) + (held is not None)
    return {"gate_pulses": total, "no_pulse": int(total == 0)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.pulses", description=__doc__)
    parser.add_argument("--raw", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "burst_start.raw"))
    parser.add_argument("--from", dest="start", required=True, help="rf_en's rise (15n)")
    args = parser.parse_args(argv)
    try:
        found = count(rawfile.read(args.raw), seconds(args.start))
    except (MeasureError, rawfile.RawError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
