"""Capacitance of the rf pad, sky130_ef_io__analog_noesd_pad, from its layout extracted in Magic."""

import argparse
import os
import re
import subprocess
import sys

PAD = "sky130_ef_io__analog_noesd_pad"
# the bond pad and its strap to the core, joined in the pad by a metal5 short
NETS = ("P_PAD", "P_CORE")

EXTRACT = """gds readonly true
addpath {library}
load {pad}
flatten pad_flat
load pad_flat
select top cell
extract do local
extract all
ext2spice cthresh 0
ext2spice -o pad_flat.spice
quit -noprompt
"""

VALUE = re.compile(r"^([0-9.eE+-]+)([afpn]?)$")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


class PadError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise PadError(f"unreadable capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def coupling(spice):
    """Capacitance from the pad's nets to every other net, from the extracted netlist's C lines."""
    total = {}
    for line in spice.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        first, second, value = words[1], words[2], farads(words[3])
        for net, other in ((first, second), (second, first)):
            if net in NETS and other not in NETS:
                total[other] = total.get(other, 0.0) + value
    return total


def substrate(ext):
    """Capacitance of the pad's nets to the substrate, from the node lines of Magic's .ext file (aF)."""
    total = 0.0
    found = set()
    for line in ext.splitlines():
        words = line.split()
        if len(words) > 3 and words[0] == "node" and words[1].strip('"') in NETS:
            total += float(words[3]) * 1e-18
            found.add(words[1].strip('"'))
    if found != set(NETS):
        raise PadError(f"the extraction has no node for {', '.join(sorted(set(NETS) - found))}")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/pad_capacitance.py", description=__doc__)
    parser.add_argument("--out", default="build/pad", help="work folder")
    args = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_io", "mag")
    rcfile = os.path.join(root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "extract.tcl"), "w") as handle:
        handle.write(EXTRACT.format(library=library, pad=PAD))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"],
                          cwd=args.out, capture_output=True, text=True)
    with open(os.path.join(args.out, "magic.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    try:
        if done.returncode != 0:
            raise PadError(f"magic exited with {done.returncode} (see {args.out}/magic.log)")
        spice = open(os.path.join(args.out, "pad_flat.spice")).read()
        ext = open(os.path.join(args.out, "pad_flat.ext")).read()
        nets = coupling(spice)
        ground = substrate(ext)
    except (OSError, PadError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(nets.items(), key=lambda item: -item[1]):
        print(f"note: to {net} {value * 1e15:.1f} fF")
    print(f"note: to the substrate {ground * 1e15:.1f} fF")
    print(f"pad_cap_ff = {(sum(nets.values()) + ground) * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
