#!/usr/bin/env python3
"""Write a yosys JSON netlist of kit standard cells as one SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_cells(path):
    """Port lists and transistor counts of every subcircuit in the kit's SPICE file."""
    cells = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = {"ports": words[2:], "transistors": 0}
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x") and any("fet" in word for word in words):
                cells[current]["transistors"] += 1
    return cells


def node_name(name):
    """half_logic[3] -> half_logic3, with anything else SPICE dislikes replaced."""
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def parse_buffers(items):
    buffers = {}
    for item in items:
        port, _, cell = item.partition("=")
        if not cell:
            raise SystemExit(f"--buffer wants PORT=CELL, got {item!r}")
        buffers[port] = cell
    return buffers


def build(module, top, cells, buffers, order=None):
    ports = []
    names = {}
    port_items = list(module["ports"].items())
    if order is not None:
        if sorted(order) != sorted(port for port, _ in port_items):
            raise SystemExit("the port order names other ports than the netlist")
        position = {port: index for index, port in enumerate(order)}
        port_items.sort(key=lambda item: position[item[0]])
    for port, info in port_items:
        if len(info["bits"]) != 1:
            raise SystemExit(f"port {port} is not split into bits (run splitnets -ports)")
        bit = info["bits"][0]
        if isinstance(bit, str):
            raise SystemExit(f"port {port} is tied to a constant; insert a buffer or tie cell")
        node = node_name(port)
        ports.append((node, info["direction"]))
        if bit in names:
            raise SystemExit(f"ports {names[bit]} and {node} share a net; run insbuf")
        names[bit] = node

    # Buffered inputs: the port feeds one cell, every sink sees its output.
    lines = []
    for port, cell in buffers.items():
        node = node_name(port)
        bits = [bit for bit, name in names.items() if name == node]
        if not bits:
            raise SystemExit(f"--buffer names {port}, which is not a port")
        if cell not in cells:
            raise SystemExit(f"buffer cell {cell} is not in the kit")
        names[bits[0]] = node + "_buf"
        pins = {"A": node, "X": node + "_buf"}
        nodes = [SUPPLY.get(pin) or pins[pin] for pin in cells[cell]["ports"]]
        lines.append(f"Xbuf_{node} {' '.join(nodes)} {cell}")

    for name, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        for offset, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            suffix = str(offset) if len(info["bits"]) > 1 else ""
            names[bit] = node_name(name) + suffix

    used = set(names.values())
    if len(used) != len(names):
        raise SystemExit("two nets map to one node name")

    def net(bit):
        if isinstance(bit, str):
            raise SystemExit(f"constant {bit} reaches a cell pin; run hilomap and setundef")
        if bit not in names:
            names[bit] = f"net{bit}"
        return names[bit]

    cell_count = len(lines)
    transistors = sum(cells[cell]["transistors"] for cell in buffers.values())
    open_pins = 0
    for index, (name, info) in enumerate(sorted(module["cells"].items())):
        cell = info["type"]
        if cell not in cells:
            raise SystemExit(f"cell {cell} is not in the kit's SPICE library")
        connections = info["connections"]
        nodes = []
        for pin in cells[cell]["ports"]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                nodes.append(net(connections[pin][0]))
            elif info.get("port_directions", {}).get(pin, "output") == "output":
                open_pins += 1
                nodes.append(f"open{open_pins}")
            else:
                raise SystemExit(f"input {pin} of {name} ({cell}) is not connected")
        extra = set(connections) - set(cells[cell]["ports"])
        if extra:
            raise SystemExit(f"{cell} has no pins {sorted(extra)} in the kit's SPICE")
        lines.append(f"Xc{index} {' '.join(nodes)} {cell}")
        cell_count += 1
        transistors += cells[cell]["transistors"]

    header = [f".subckt {top} " + " ".join(node for node, _ in ports) + " vdd vss"]
    return header + lines + [f".ends {top}"], cell_count, transistors, ports


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="half_logic")
    parser.add_argument("--buffer", action="append", default=[], metavar="PORT=CELL")
    parser.add_argument("--ports", help="write the port order here")
    parser.add_argument("--order", help="yosys JSON whose module gives the port order")
    args = parser.parse_args()

    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        raise SystemExit(f"no module {args.top} in {args.json}")
    order = None
    if args.order:
        with open(args.order) as handle:
            order = list(json.load(handle)["modules"][args.top]["ports"])
    cells = kit_cells(args.kit_spice)
    lines, cell_count, transistors, ports = build(
        design["modules"][args.top], args.top, cells, parse_buffers(args.buffer), order)

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}: {cell_count} kit cells, {transistors} transistors\n")
        handle.write("\n".join(lines) + "\n")
    if args.ports:
        with open(args.ports, "w") as handle:
            for node, direction in ports:
                handle.write(f"{node} {direction}\n")
    print(f"{args.top}: cells = {cell_count}, transistors = {transistors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
