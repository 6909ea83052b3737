# ============================================================================
#  gate_netlist.py         Yosys netlist to a standard-cell SPICE subcircuit
# ============================================================================
# Usage: python -m lasquad_measure.gate_netlist NETLIST.json --kit CELLS.spice
#        --top NAME --ports P1 P2 ... --supply VDD=net --supply VSS=net
#        --output OUT.spice
#
# Every instance takes its pin order from the .subckt line of its cell in
# the kit's SPICE file, never from Yosys. Pins are matched by name, and the
# supply pins, which the netlist does not carry, go to the named nets.

import argparse
import json
import os
import re
import sys

from . import MeasurementError
from .dcpath import read_subcircuits

SOURCE = "python -m lasquad_measure.gate_netlist"


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE file: name -> [pins]."""
    cells = {name: ports for name, (ports, _) in read_subcircuits([path]).items()}
    if not cells:
        raise MeasurementError(f"{path}: no .subckt line")
    return cells


def port_bits(module):
    """Name of every port bit, as word3 for bit 3 of word: bit id -> name."""
    names = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise MeasurementError(f"port {port} is tied to constant {bit!r}")
            number = offset + (len(bits) - 1 - index if entry.get("upto") else index)
            name = port if len(bits) == 1 else f"{port}{number}"
            if bit in names:
                raise MeasurementError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
    return names


def output_pins(design, cell):
    """Pins that a cell's library module declares as outputs."""
    module = design["modules"].get(cell["type"], {})
    directions = dict(cell.get("port_directions", {}))
    for port, entry in module.get("ports", {}).items():
        directions.setdefault(port, entry["direction"])
    return {pin for pin, direction in directions.items() if direction == "output"}


def convert(design, top, kit_pins, ports, supplies):
    """Lines of a subcircuit for module top of a Yosys JSON design.

    ports is the subcircuit's order of the module's port bits, and supplies
    maps a kit supply pin to a net; both nets are appended to the ports.
    """
    if top not in design.get("modules", {}):
        raise MeasurementError(f"no module {top} in the netlist")
    module = design["modules"][top]
    names = port_bits(module)

    declared = set(names.values())
    if sorted(ports) != sorted(declared):
        missing = sorted(declared - set(ports))
        unknown = sorted(set(ports) - declared)
        raise MeasurementError(f"port order does not match {top}: missing {missing}, unknown {unknown}")

    def net(bit):
        if not isinstance(bit, int):
            raise MeasurementError(f"constant {bit!r} on a cell pin; tie cells must drive it")
        return names.get(bit, f"net{bit}")

    instances = []
    used = set()
    for number, (name, cell) in enumerate(module.get("cells", {}).items()):
        kind = cell["type"]
        if kind not in kit_pins:
            raise MeasurementError(f"cell {kind} ({name}) is not in the kit's SPICE")
        connections = cell["connections"]
        extra = sorted(set(connections) - set(kit_pins[kind]))
        if extra:
            raise MeasurementError(f"{kind} ({name}): pins {extra} are not in the kit's .subckt")

        # the first output net names the instance
        outputs = output_pins(design, cell)
        driven = [pin for pin in kit_pins[kind] if pin in outputs and pin in connections]
        instance = f"x{net(connections[driven[0]][0])}" if driven else f"xcell{number}"
        if instance in used:
            raise MeasurementError(f"two cells drive {instance[1:]}")
        used.add(instance)

        nodes = []
        for pin in kit_pins[kind]:
            if pin in supplies:
                nodes.append(supplies[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise MeasurementError(f"{kind} ({name}): pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            elif pin in outputs:
                nodes.append(f"{instance}_{pin.lower()}")
            else:
                raise MeasurementError(f"{kind} ({name}): input {pin} is not connected")
        instances.append(f"{instance}  {'  '.join(nodes)}  {kind}")

    if not instances:
        raise MeasurementError(f"module {top} holds no cell")
    header = f".subckt {top} {' '.join(ports)} {' '.join(dict.fromkeys(supplies.values()))}"
    return [header] + instances + [f".ends {top}"]


def write_netlist(path, top, lines, source, kit):
    banner = "* " + "=" * 76
    title = f"*  {os.path.basename(path):<24}{top} on the kit's standard cells"
    with open(path, "w") as handle:
        handle.write(f"* Generated by {SOURCE} from {source}. Do not edit.\n")
        handle.write(f"{banner}\n{title}\n{banner}\n\n")
        handle.write(f".include {kit}\n\n")
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lasquad_measure.gate_netlist")
    parser.add_argument("netlist")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", nargs="+", required=True)
    parser.add_argument("--supply", action="append", default=[], required=True)
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        supplies = {}
        for entry in arguments.supply:
            match = re.fullmatch(r"(\w+)=(\w+)", entry)
            if not match:
                raise MeasurementError(f"supply {entry!r} is not PIN=NET")
            supplies[match.group(1)] = match.group(2)
        try:
            with open(arguments.netlist) as handle:
                design = json.load(handle)
        except (OSError, ValueError) as error:
            raise MeasurementError(f"cannot read {arguments.netlist}: {error}") from error
        lines = convert(design, arguments.top, read_cell_pins(arguments.kit), arguments.ports, supplies)
        write_netlist(arguments.output, arguments.top, lines, arguments.netlist, os.path.abspath(arguments.kit))
    except MeasurementError as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
