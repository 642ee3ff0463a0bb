"""The flattened core that Magic extracted with its parallel fingers merged, as the slomar_core that the benches simulate."""

import argparse
import collections
import re
import sys

import numpy as np

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")

# switch terminals that the straps' lumped resistance moves off the wiring's net, by gate net and net
STRAP_NODES = {("gate_cs", "vss"): "source_cs", ("gate_cs", "mid"): "drain_cs", ("gate_cg", "drain"): "drain_cg"}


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


def network(text):
    """Resistors of each net and the nodes of each MOS in Magic's resistance extraction (nodes net.tN and net.nN)."""
    resistors, devices = collections.defaultdict(list), []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Rr":
            resistors[words[1].split(".")[0]].append((words[1], words[2], float(words[3])))
        elif len(words) > 5 and words[0][0] in "Xx" and MOS.match(words[5]):
            devices.append(words[1:5])
    return resistors, devices


def effective(edges, injected, ground):
    """Resistance that a unit current, shared between the nodes as injected, meets on its way to ground.
    Conjugate gradients on the nodal equations, since a net holds several thousand nodes."""
    nodes = sorted({node for edge in edges for node in edge[:2]} | set(injected) | {ground})
    index = {node: position for position, node in enumerate(nodes)}
    first = np.array([index[edge[0]] for edge in edges])
    second = np.array([index[edge[1]] for edge in edges])
    conductance = np.array([1 / edge[2] for edge in edges])
    free = np.ones(len(nodes))
    free[index[ground]] = 0

    def product(volts):
        flow = conductance * (volts[first] - volts[second])
        return (np.bincount(first, flow, len(nodes)) - np.bincount(second, flow, len(nodes))) * free

    diagonal = np.bincount(first, conductance, len(nodes)) + np.bincount(second, conductance, len(nodes))
    current = np.zeros(len(nodes))
    for node, share in injected.items():
        current[index[node]] += share
    current *= free
    volts, residual = np.zeros(len(nodes)), current.copy()
    step = residual / diagonal * free
    direction, fit = step.copy(), residual @ step
    for _ in range(20 * len(nodes)):
        change = product(direction)
        length = fit / (direction @ change)
        volts += length * direction
        residual -= length * change
        if np.linalg.norm(residual) < 1e-12 * np.linalg.norm(current):
            return float(current @ volts)
        step = residual / diagonal * free
        fit, last = residual @ step, fit
        direction = step + fit / last * direction
    raise ValueError("the straps' network did not converge")


def straps(text):
    """Lumped resistance (ohm) of vss, mid and drain in the switch's path, from Magic's resistance extraction
    with one MOS a finger, each finger taking an equal share of the switch current.

    The path from each finger's terminal through its diffusion and contacts to its local interconnect is
    shorted, because the transistor model already holds it (nrd and nrs times rsh), and the rest is the
    straps, the vias and the contacts above them.
    """
    resistors, devices = network(text)
    terminals = {node for nodes in devices for node in (nodes[0], nodes[2])}
    fingers = set(terminals)
    for edges in resistors.values():
        for first, second, _ in edges:
            if first in terminals or second in terminals:
                fingers.update((first, second))
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for edges in resistors.values():
        for first, second, _ in edges:
            if first in fingers or second in fingers:
                one, two = root(first), root(second)
                if one != two:
                    parent[one] = two

    def shares(gate, net):
        found = collections.Counter()
        for drain, gate_node, source, _ in devices:
            if gate_node.split(".")[0] == gate:
                found.update(node for node in (drain, source) if node.split(".")[0] == net)
        total = sum(found.values())
        if not total:
            raise ValueError(f"the resistance extraction has no {gate} finger on {net}")
        return {node: count / total for node, count in found.items()}

    mid = collections.Counter(shares("gate_cs", "mid"))
    mid.subtract(shares("gate_cg", "mid"))
    cases = {"vss": (shares("gate_cs", "vss"), "vss"), "mid": (mid, next(iter(mid))),
             "drain": (shares("gate_cg", "drain"), "drain")}
    found = {}
    for net, (injected, ground) in cases.items():
        edges = [(root(first), root(second), ohm) for first, second, ohm in resistors[net] if root(first) != root(second)]
        joined = collections.Counter()
        for node, share in injected.items():
            joined[root(node)] += share
        found[net] = effective(edges, joined, root(ground))
    return found


def rewrite(merged, fingers, schematic, cell, resistance=None):
    """Give the merged extraction the schematic's name and port order, each merged MOS mult equal to its m,
    and junctions that add up to those of its fingers. Given the straps' resistance of each net, the switch's
    terminals on that net move to a node of their own, joined to the net by a resistor of that value.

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
        if resistance:
            for position in (1, 3):
                words[position] = STRAP_NODES.get((nodes[1], words[position]), words[position])
        words += [f"{name}={sizes[name] / copies:.6g}" for name in ("ad", "pd", "as", "ps")]
        words += [f"w={values['w']}", f"l={values['l']}"]
        if copies > 1:
            words += [f"m={copies}", f"mult={copies}"]
        lines[index] = " ".join(words)
    if not seen:
        raise ValueError("the merged extraction holds no MOS")
    if seen != counts:
        raise ValueError("the merged devices do not add up to the fingers of the unmerged extraction")
    moved = {word for line in lines for word in line.split()[1:5] if word in STRAP_NODES.values()}
    if resistance and len(moved) != len(STRAP_NODES):
        raise ValueError("the merged extraction lacks a switch terminal on vss, mid or drain")
    text = [f"* {cell}, flattened and extracted by Magic, parallel fingers merged"]
    for line in lines:
        if line.lower().startswith(".subckt"):
            line = f".subckt {cell} {' '.join(wanted)}"
        elif line.lower().startswith(".ends"):
            for (_, net), node in STRAP_NODES.items() if resistance else ():
                text.append(f"Rstrap_{net} {node} {net} {resistance[net]:.4g}")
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
    parser.add_argument("--network", help="Magic's resistance extraction of the same cell, one MOS a finger, "
                        "for the straps' lumped resistance")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        texts = []
        for path in (args.merged, args.fingers, args.schematic) + ((args.network,) if args.network else ()):
            with open(path) as stream:
                texts.append(stream.read())
        resistance = straps(texts.pop()) if args.network else None
        if resistance:
            print(" ".join(f"{net} {ohm:.4f} ohm" for net, ohm in resistance.items()))
        text = rewrite(*texts, args.cell, resistance)
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
