#!/usr/bin/env python3
"""Write a yosys JSON netlist of sky130_fd_sc_hd cells as one SPICE subcircuit.

Cell pins follow the kit's own SPICE netlists, whose order differs from the
Liberty order that yosys's write_spice uses.
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdig", "VPB": "vdig"}
EXCLUDED_CELLS = re.compile(r"__(tap|tapvpwrvgnd|fill|decap|diode)")


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))


def net_names(module, supplies):
    names = {}
    taken = set(supplies)

    # ports first, then named wires, then generated wires
    ranked = sorted(
        module["netnames"].items(),
        key=lambda item: (item[0] not in module["ports"], item[1].get("hide_name", 0), item[0]),
    )
    for name, net in ranked:
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            if net.get("hide_name", 0):
                base = f"net{len(names)}"
            elif len(net["bits"]) == 1:
                base = spice_name(name)
            else:
                base = f"{spice_name(name)}_{index}"
            candidate = base
            suffix = 1
            while candidate in taken:
                candidate = f"{base}_{suffix}"
                suffix += 1
            names[bit] = candidate
            taken.add(candidate)
    return names


def convert(design, kit_pins, top, ports, power, ground):
    module = design["modules"][top]
    if set(module["ports"]) != set(ports):
        sys.exit(f"port list {ports} does not match module ports {list(module['ports'])}")

    names = net_names(module, {power, ground})
    for port in ports:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1 or names[bits[0]] != port:
            sys.exit(f"port {port} is not a single net of its own")

    supplies = {"vdig": power, "vss": ground}
    lines = [f".subckt {top} {' '.join(ports)} {power} {ground}"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in kit_pins:
            sys.exit(f"cell {instance} of type {kind} is not a kit cell")
        if EXCLUDED_CELLS.search(kind):
            sys.exit(f"cell {instance} of type {kind} must not be in the netlist")

        library_ports = design["modules"].get(kind, {}).get("ports", {})
        directions = {pin: port["direction"] for pin, port in library_ports.items()}
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(supplies[SUPPLY_PINS[pin]])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and directions.get(pin) == "output":
                nodes.append(f"open{number}_{pin.lower()}")
                continue
            if bits is None:
                sys.exit(f"pin {pin} of {instance} ({kind}) is not connected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"pin {pin} of {instance} ({kind}) is tied to a constant")
            nodes.append(names[bits[0]])

        unknown = set(cell["connections"]) - set(kit_pins[kind])
        if unknown:
            sys.exit(f"{instance} ({kind}) has pins {sorted(unknown)} not in the kit netlist")

        lines.append(f"X{number} {' '.join(nodes)} {kind}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def check_cell_types(design, top, listed):
    """Exits unless the netlist's kit cell types are exactly the listed ones (names without the kit prefix).

    The benches simulate each listed type from its extracted layout; a type outside the list would be
    simulated from the kit's own netlist, with no junction areas or wiring, and nothing would tell.
    """
    used = {cell["type"].removeprefix("sky130_fd_sc_hd__") for cell in design["modules"][top]["cells"].values()}
    unlisted = sorted(used - set(listed))
    unused = sorted(set(listed) - used)
    if unlisted or unused:
        sys.exit(f"the netlist's cell types differ from the extracted ones: not listed {unlisted}, listed but unused {unused}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, nargs="+")
    parser.add_argument("--power", default="vdig")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--cells", nargs="+", help="the kit cell types that the benches extract, without the kit prefix")
    arguments = parser.parse_args()

    with open(arguments.netlist) as netlist:
        design = json.load(netlist)
    if arguments.cells is not None:
        check_cell_types(design, arguments.top, arguments.cells)
    text = convert(
        design,
        read_kit_pins(arguments.kit),
        arguments.top,
        arguments.ports,
        arguments.power,
        arguments.ground,
    )
    with open(arguments.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main()
