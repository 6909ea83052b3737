# ============================================================================
#  dcpath.py               DC return of every RF node, per word
# ============================================================================
# Every node of the RF path must reach vss through inductors, on-state
# switches or shunt rppd returns in every control word. Capacitors never
# carry the return, and gate resistors belong to the gate network, not to
# the RF path.

import itertools
import os
import re

from . import MeasurementError

SWITCH_MODELS = {"sg13_lv_nmos"}
INDUCTOR_CELLS = {"ind_q15", "l"}
CAPACITOR_CELLS = {"cap_cmim"}
RESISTOR_CELLS = {"rppd"}
DRIVER_CELLS = {"drv"}
LEAF_CELLS = SWITCH_MODELS | INDUCTOR_CELLS | CAPACITOR_CELLS | RESISTOR_CELLS | DRIVER_CELLS | {"sg13_lv_pmos", "c", "r"}


def read_subcircuits(paths):
    """Subcircuits of SPICE files: name -> (ports, [(instance, nodes, cell)])."""
    subcircuits = {}
    for path in paths:
        if not os.path.isfile(path):
            raise MeasurementError(f"missing netlist {path}")
        lines = []
        with open(path) as handle:
            for raw in handle:
                text = raw.split(";", 1)[0].rstrip()
                if not text.strip() or text.lstrip().startswith("*"):
                    continue
                if text.lstrip().startswith("+") and lines:
                    lines[-1] += " " + text.lstrip()[1:]
                else:
                    lines.append(text.strip())
        current = None
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise MeasurementError(f"{path}: .subckt line without a name")
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] in "xrcl":
                if keyword[0] == "x":
                    subcircuits[current][1].append((words[0], words[1:-1], words[-1]))
                else:
                    subcircuits[current][1].append((words[0], words[1:3], keyword[0]))
    return subcircuits


def flatten(subcircuits, top):
    """Leaf devices of top, with nets named by their path: [(cell, nodes, instance path)]."""
    if top not in subcircuits:
        raise MeasurementError(f"no subcircuit {top}")
    devices = []

    def walk(name, mapping, prefix):
        ports, instances = subcircuits[name]
        for instance, nodes, cell in instances:
            resolved = [mapping[node] if node in mapping else ("vss" if node == "0" else prefix + node)
                        for node in nodes]
            if cell in subcircuits and cell not in DRIVER_CELLS | INDUCTOR_CELLS:
                inner_ports = subcircuits[cell][0]
                if len(inner_ports) != len(resolved):
                    raise MeasurementError(f"{prefix}{instance}: {len(resolved)} nodes for {len(inner_ports)} ports of {cell}")
                walk(cell, dict(zip(inner_ports, resolved)), f"{prefix}{instance}.")
            elif cell in LEAF_CELLS:
                devices.append((cell, resolved, prefix + instance))
            else:
                raise MeasurementError(f"{prefix}{instance}: no subcircuit or known device {cell}")

    top_ports = subcircuits[top][0]
    walk(top, {port: port for port in top_ports}, "")
    return devices


def gate_levels(devices, word, word_pins, ground):
    """Logic level of every net that a driver output reaches through resistors.

    Ground is no source here, so a shunt return resistor stays an RF device.
    """
    levels = {}
    for cell, nodes, _ in devices:
        if cell in DRIVER_CELLS:
            pin, high_pass, low_pass = nodes[0], nodes[1], nodes[2]
            if pin not in word_pins:
                raise MeasurementError(f"driver input {pin} is not a word pin")
            bit = (word >> word_pins[pin]) & 1
            levels[high_pass] = 1 - bit
            levels[low_pass] = bit
    changed = True
    while changed:
        changed = False
        for cell, nodes, _ in devices:
            if cell in RESISTOR_CELLS:
                first, second = nodes[0], nodes[1]
                for source, target in ((first, second), (second, first)):
                    if source in levels and target not in levels and target != ground:
                        levels[target] = levels[source]
                        changed = True
    return levels


def floating_nodes(devices, word, word_pins, ground="vss"):
    """RF nodes with no inductive or on-switch path to ground in this word."""
    levels = gate_levels(devices, word, word_pins, ground)
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    rf_nodes = set()
    for cell, nodes, _ in devices:
        if cell in INDUCTOR_CELLS:
            join(nodes[0], nodes[1])
            rf_nodes.update(nodes[:2])
        elif cell in CAPACITOR_CELLS:
            rf_nodes.update(nodes[:2])
        elif cell in RESISTOR_CELLS and nodes[0] not in levels and nodes[1] not in levels:
            join(nodes[0], nodes[1])
            rf_nodes.update(nodes[:2])
        elif cell in SWITCH_MODELS:
            drain, gate, source = nodes[0], nodes[1], nodes[2]
            rf_nodes.update((drain, source))
            if gate not in levels:
                raise MeasurementError(f"switch gate {gate} is driven by no driver output")
            if levels[gate]:
                join(drain, source)
    rf_nodes.discard(ground)
    return sorted(node for node in rf_nodes if find(node) != find(ground))


def check_all_words(paths, top, word_pins, ground="vss"):
    """{word: [floating nodes]} over every word of the pins."""
    devices = flatten(read_subcircuits(paths), top)
    words = range(1 << len(word_pins))
    return {word: floating_nodes(devices, word, word_pins, ground) for word in words}
