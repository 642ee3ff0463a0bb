"""The flattened core that Magic extracted with its parallel fingers merged, as the slomar_core that the benches simulate."""

import argparse
import collections
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def ports(text, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError(f"no .subckt {name}")
    return [word for word in found.group(1).split() if "=" not in word]


def transistors(text):
    """(line index, nodes, model, {parameter: text}) of every MOS line."""
    found = []
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if len(words) < 6 or not line.startswith("X") or not MOS.match(words[5]):
            continue
        values = {}
        for word in words[6:]:
            name, _, value = word.partition("=")
            values[name.lower()] = value
        found.append((index, words[1:5], words[5], values))
    return found


def group(nodes, model, values):
    """Fingers in parallel: same model, gate, body, size and the same pair of diffusion nets."""
    drain, gate, source, body = nodes
    return model, gate, body, values["w"], values["l"], frozenset((drain, source))


def junctions(fingers):
    """Summed diffusion area and perimeter of every net of each group of parallel fingers."""
    totals = collections.defaultdict(lambda: collections.defaultdict(float))
    counts = collections.Counter()
    for _, nodes, model, values in transistors(fingers):
        key = group(nodes, model, values)
        counts[key] += 1
        totals[key][nodes[0], "a"] += float(values["ad"])
        totals[key][nodes[0], "p"] += float(values["pd"])
        totals[key][nodes[2], "a"] += float(values["as"])
        totals[key][nodes[2], "p"] += float(values["ps"])
    return totals, counts


def rewrite(merged, fingers, schematic, cell):
    """Give the merged extraction the schematic's name and port order, each merged MOS mult equal to its m,
    and junctions that add up to those of its fingers.

    The kit's mismatch divides by sqrt(l*w*mult) and m does not set mult, so without it a device of 80
    fingers would draw the mismatch of one. Magic gives a merged device the areas of one finger, edge
    fingers included, which is up to 70 % off on a net.
    """
    flat = re.search(r"^\.subckt\s+(\S+)", merged, re.MULTILINE)
    if not flat:
        raise ValueError("the merged extraction holds no .subckt")
    drawn, wanted = ports(merged, flat.group(1)), ports(schematic, cell)
    if sorted(drawn) != sorted(wanted):
        raise ValueError(f"the layout's ports {' '.join(drawn)} are not the schematic's {' '.join(wanted)}")
    totals, counts = junctions(fingers)
    lines = merged.splitlines()
    seen = collections.Counter()
    for index, nodes, model, values in transistors(merged):
        key = group(nodes, model, values)
        copies = int(float(values.get("m", "1")))
        seen[key] += copies
        total = totals.get(key)
        if total is None:
            raise ValueError(f"no fingers of {' '.join(lines[index].split()[:6])} in the unmerged extraction")
        drain, source = nodes[0], nodes[2]
        sizes = {"ad": total[drain, "a"], "pd": total[drain, "p"], "as": total[source, "a"], "ps": total[source, "p"]}
        words = lines[index].split()[:6]
        words += [f"{name}={sizes[name] / copies:.6g}" for name in ("ad", "pd", "as", "ps")]
        words += [f"w={values['w']}", f"l={values['l']}"]
        if copies > 1:
            words += [f"m={copies}", f"mult={copies}"]
        lines[index] = " ".join(words)
    if not seen:
        raise ValueError("the merged extraction holds no MOS")
    if seen != counts:
        raise ValueError("the merged devices do not add up to the fingers of the unmerged extraction")
    text = [f"* {cell}, flattened and extracted by Magic, parallel fingers merged"]
    for line in lines:
        if line.lower().startswith(".subckt"):
            line = f".subckt {cell} {' '.join(wanted)}"
        elif line.lower().startswith(".ends"):
            line = f".ends {cell}"
        elif line.startswith("*"):
            continue
        text.append(line)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("merged", help="ext2spice output of the flattened cell, fingers merged")
    parser.add_argument("fingers", help="ext2spice output of the same cell, one device a finger")
    parser.add_argument("schematic")
    parser.add_argument("--cell", default="slomar_core")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in (args.merged, args.fingers, args.schematic):
            with open(path) as stream:
                texts.append(stream.read())
        text = rewrite(*texts, args.cell)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
