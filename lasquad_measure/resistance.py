# ============================================================================
#  resistance.py           DC resistance of every switched arm
# ============================================================================
# Usage: python -m lasquad_measure.resistance CORE [CORE ...] (as the
# command of a bench listing the bit cores, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR set), naming the drawn cores
#
# An arm is the path between two core ports through the switches that one
# gate control turns on. 1 mA is forced into one port with the other at 0 V
# and the control at vdd, once on the netlist that signoff simulates (the
# extraction of a drawn core) and once on the core's schematic. The
# difference is the wiring of the drawn core.

import os
import re
import sys

from . import MeasurementError
from .dcpath import SWITCH_MODELS, read_subcircuits
from .ngspice import run_spice

CONTROLS = ("hp", "lp")
FORCED_A = 1e-3
RESULT = re.compile(r"^(arm\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def arms(ports, instances):
    """Switched arms of a core: [(name, port a, port b, control)], netlist order.

    Switches with the same terminals and control are one arm (a split pair).
    Every switch must sit between two ports, and its gate must be fed by one
    rppd from hp or lp, so that the arm can be reached on any netlist.
    """
    feeds = {}
    for instance, nodes, cell in instances:
        if cell == "rppd":
            for control, gate in ((nodes[0], nodes[1]), (nodes[1], nodes[0])):
                if control in CONTROLS:
                    feeds[gate] = control
    found = {}
    for instance, nodes, cell in instances:
        if cell not in SWITCH_MODELS:
            continue
        drain, gate, source = nodes[:3]
        for terminal in (drain, source):
            if terminal not in ports:
                raise MeasurementError(f"{instance}: terminal {terminal} is not a port, so its arm cannot be measured")
        if gate not in feeds:
            raise MeasurementError(f"{instance}: gate {gate} is not fed from hp or lp through an rppd")
        key = (frozenset((drain, source)), feeds[gate])
        if key not in found:
            found[key] = (instance, drain, source, feeds[gate])
    if not found:
        raise MeasurementError("no switched arm")
    return list(found.values())


def deck(header, netlist, cell, ports, arm_list, vdd):
    """One instance of the core per arm, each forced and read on its own."""
    lines = [f"Lasquad arm resistance of {cell}", f".include {header}", f".include {netlist}",
             ".option rshunt=1e12", f"von  von  0  {vdd}"]
    for number, (_, port_a, port_b, control) in enumerate(arm_list):
        nodes = []
        for port in ports:
            if port == port_a:
                nodes.append(f"a{number}")
            elif port in (port_b, "vss"):
                nodes.append("0")
            elif port == control:
                nodes.append("von")
            elif port in CONTROLS:
                nodes.append("0")
            else:
                nodes.append(f"open{number}_{port}")
        lines.append(f"x{number}  {'  '.join(nodes)}  {cell}")
        lines.append(f"i{number}  0  a{number}  {FORCED_A:g}")
    lines += [".control", "op"]
    for number in range(len(arm_list)):
        lines.append(f"let arm{number} = v(a{number})/{FORCED_A:g}")
        lines.append(f'echo "arm{number} = $&arm{number}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_ohms(path, count):
    """The arm resistances echoed into an ngspice log, in arm order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = dict(RESULT.findall(text))
    ohms = []
    for number in range(count):
        if f"arm{number}" not in values:
            raise MeasurementError(f"{path}: no resistance of arm {number}")
        try:
            value = float(values[f"arm{number}"])
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
        if not value > 0:
            raise MeasurementError(f"{path}: arm {number} reads {value} ohm")
        ohms.append(value)
    return ohms


def measure(folder, header, netlist, cell, ports, arm_list, vdd, label):
    name = f"{cell}_{label}"
    run_spice(folder, name, deck(header, netlist, cell, ports, arm_list, vdd))
    return read_ohms(os.path.join(folder, f"{name}.log"), len(arm_list))


def arm_name(instance):
    return instance[1:] if instance[:1].lower() == "x" else instance


def figures(cell, arm_list, netlist_ohms, schematic_ohms):
    """Printed lines of one core, and the largest wiring share of its arms."""
    if not len(arm_list) == len(netlist_ohms) == len(schematic_ohms):
        raise MeasurementError(f"{cell}: {len(arm_list)} arms against {len(netlist_ohms)} and {len(schematic_ohms)} readings")
    lines, worst = [], None
    for (instance, _, _, _), netlist_ohm, schematic_ohm in zip(arm_list, netlist_ohms, schematic_ohms):
        wiring = netlist_ohm - schematic_ohm
        share = wiring / schematic_ohm
        worst = share if worst is None else max(worst, share)
        prefix = f"{cell.removesuffix('_core')}_{arm_name(instance)}"
        lines += [f"{prefix}_netlist_ohm = {netlist_ohm:.4g}", f"{prefix}_schematic_ohm = {schematic_ohm:.4g}",
                  f"{prefix}_wiring_ohm = {wiring:.4g}", f"{prefix}_wiring_share = {share:.4g}"]
    return lines, worst


def main(cores):
    if not cores:
        print("resistance: name the drawn cores to measure", file=sys.stderr)
        return 1
    try:
        header = os.environ["SIGNOFF_HEADER"]
        folder = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"resistance: {error}", file=sys.stderr)
        return 1

    lines, shares = [], []
    try:
        for cell in cores:
            schematic = os.path.abspath(os.path.join("spice", f"{cell}.spice"))
            ports, instances = read_subcircuits([schematic])[cell]
            arm_list = arms(ports, instances)
            drawn = measure(folder, header, netlist, cell, ports, arm_list, vdd, "netlist")
            plain = measure(folder, header, schematic, cell, ports, arm_list, vdd, "schematic")
            cell_lines, worst = figures(cell, arm_list, drawn, plain)
            lines += cell_lines
            shares.append(worst)
    except (MeasurementError, OSError) as error:
        print(f"resistance: {error}", file=sys.stderr)
        return 1
    lines.append(f"worst_wiring_share = {max(shares):.4g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
