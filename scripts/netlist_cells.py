#!/usr/bin/env python3
import argparse
from collections import Counter
import json
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


def read_cell_pins(spice_path):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    with open(spice_path) as spice:
        for line in spice:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "net"


def bit_names(name, bits):
    if len(bits) == 1:
        return [spice_name(name)]
    return [f"{spice_name(name)}_{index}" for index in range(len(bits))]


class Netlist:
    def __init__(self, module):
        self.module = module
        self.names = {}
        self.used = set(SUPPLY_PINS.values())
        self.ports = []

    def claim(self, wanted):
        name = wanted
        suffix = 1
        while name in self.used:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.used.add(name)
        return name

    def name_ports(self):
        for port, info in self.module["ports"].items():
            if info["direction"] not in ("input", "output"):
                raise ValueError(f"port {port}: direction {info['direction']} is not supported")
            names = bit_names(port, info["bits"])
            # Vectors are listed from the most significant bit.
            for bit, name in reversed(list(zip(info["bits"], names))):
                if isinstance(bit, str):
                    raise ValueError(f"port {port} is tied to constant {bit}")
                if bit in self.names:
                    raise ValueError(f"ports {self.names[bit]} and {name} are one net; buffer one of them")
                if name in self.used:
                    raise ValueError(f"port name {name} is not unique")
                self.used.add(name)
                self.names[bit] = name
                self.ports.append(name)

    def name_wires(self):
        # Visible names first, then the generated ones, each taking its shortest.
        netnames = sorted(self.module["netnames"].items(),
                          key=lambda item: (item[1].get("hide_name", 0), len(item[0]), item[0]))
        for name, info in netnames:
            for bit, bit_name in zip(info["bits"], bit_names(name, info["bits"])):
                if isinstance(bit, int) and bit not in self.names:
                    self.names[bit] = self.claim(f"net{bit}" if info.get("hide_name") else bit_name)

    def net(self, bit, where):
        if isinstance(bit, str):
            raise ValueError(f"{where} is tied to constant {bit}; map constants to tie cells")
        return self.names[bit]


def subcircuit(design, top, name, cell_pins):
    if top not in design["modules"]:
        raise ValueError(f"module {top} is not in the netlist")
    module = design["modules"][top]
    netlist = Netlist(module)
    netlist.name_ports()
    netlist.name_wires()

    lines = []
    instances = set()
    numbers = Counter()
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in cell_pins:
            raise ValueError(f"cell {cell_name} of type {kind} is not a kit cell")
        connections = cell["connections"]
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections and connections[pin]:
                if len(connections[pin]) != 1:
                    raise ValueError(f"cell {cell_name} pin {pin} is wider than one bit")
                nodes.append(netlist.net(connections[pin][0], f"cell {cell_name} pin {pin}"))
            elif cell.get("port_directions", {}).get(pin) == "output":
                nodes.append(netlist.claim(f"open_{spice_name(cell_name)}_{pin.lower()}"))
            else:
                raise ValueError(f"cell {cell_name} pin {pin} is not connected")
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise ValueError(f"cell {cell_name} has pins {sorted(unknown)} that {kind} lacks")
        # Generated cell names are long, so those cells are numbered by type.
        if cell.get("hide_name"):
            instance = f"X{kind.removeprefix('sg13g2_')}_{numbers[kind]}"
            numbers[kind] += 1
        else:
            instance = "X" + spice_name(cell_name)
        while instance in instances:
            instance += "_"
        instances.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    if not lines:
        raise ValueError(f"module {top} has no cells")

    ports = netlist.ports + list(SUPPLY_PINS.values())
    text = [f".subckt {name} {' '.join(ports)}"] + lines + [f".ends {name}"]
    return "\n".join(text) + "\n", len(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--name", help="subcircuit name, the module name by default")
    parser.add_argument("--cells", required=True, help="the kit's standard cell SPICE netlist")
    parser.add_argument("--output", "-o", required=True)
    args = parser.parse_args()

    try:
        with open(args.json) as source:
            design = json.load(source)
        cell_pins = read_cell_pins(args.cells)
        if not cell_pins:
            raise ValueError(f"no .subckt found in {args.cells}")
        text, count = subcircuit(design, args.top, args.name or args.top, cell_pins)
        # Written only when complete, so a failed run leaves no target for make to trust.
        with open(args.output, "w") as output:
            output.write(text)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"netlist_cells: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cells = {count}")


if __name__ == "__main__":
    main()
