# ============================================================================
#  sensitivity.py          bit shifts against added wiring
# ============================================================================
# Usage: python -m lasquad_measure.sensitivity (as the command of a bench
# listing the bit cores, drv and ind_q15, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR set)
#
# Each bit alone with its driver is run in both states at 12.2 GHz, then
# again with 2 fF from one core node to vss, for every RF node of the core
# in turn, and once with every ground estimate of its wrapper at 1.5 times.
# The change of the bit's shift is printed for each. Gate nets are left out,
# because 2 fF behind 2.5 kohm does not reach the RF path.

import os
import re
import sys

from . import CENTRE_HZ, MeasurementError
from .ngspice import command_inputs, run_spice
from .sparams import s21_phase_deg, wrap_deg
from .touchstone import read_two_port

BITS = ["bit22", "bit45", "bit90", "bit180"]
ADDED_F = 2e-15
GROUND_SCALE = 1.5
GROUND_PREFIX = "lgnd"
FIXED_NODES = {"vss", "hp", "lp", "0"}

DECK = """Lasquad sensitivity run
.include {header}
.include {cells}
.include {wrapper}

.csparam Rbase=50
.param word=0

vport1  in     0  dc 0  ac 1  portnum 1  z0 50
vport2  out    0  dc 0  ac 1  portnum 2  z0 50
vword   sword  0  {{word*vdd}}
rword   sword  b  50
vdd     vdd    0  {{vdd}}

xdrv  b   hp   lp  vdd  0  drv
xbit  in  out  hp  lp   0  {bit}

.control
alterparam word=0
reset
sp lin {points} {start} {stop}
wrs2p {name}_hp.s2p
alterparam word=1
reset
sp lin {points} {start} {stop}
wrs2p {name}_lp.s2p
.endc
.end
"""


def subcircuit_lines(text, name):
    """The text's lines, with the line numbers of a subcircuit's .subckt and .ends."""
    lines = text.split("\n")
    start = end = None
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == name:
            start = number
        elif start is not None and words and words[0].lower() == ".ends":
            end = number
            break
    if start is None or end is None:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return lines, start, end


def rf_nodes(text, name):
    """Every node of the subcircuit but supplies, controls and MOS gates.

    An extracted core splits each net into many wire nodes (named like
    series1__label2xt15), so there only its ports, one node a net, are taken.
    """
    lines, start, end = subcircuit_lines(text, name)
    body = []
    for line in lines[start + 1:end]:
        stripped = line.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and body:
            body[-1] += " " + stripped[1:]
        else:
            body.append(stripped)
    nodes = [word for word in lines[start].split()[2:] if "=" not in word]
    gates = set()
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].lower()
        if kind in "xm":
            terminals = words[1:-1]
            if "mos" in words[-1].lower():
                gates.add(terminals[1])
        elif kind in "crl":
            terminals = words[1:3]
        else:
            continue
        nodes += terminals
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    if any("__" in node for node in nodes):
        nodes = ports
    ordered = []
    for node in nodes:
        if node not in ordered and node not in FIXED_NODES and node not in gates:
            ordered.append(node)
    return ordered


def with_capacitor(text, name, node):
    lines, _, end = subcircuit_lines(text, name)
    lines.insert(end, f"csense {node} vss {ADDED_F:.3g}")
    return "\n".join(lines)


def with_ground_scaled(text):
    """The wrapper with every ground estimate raised by GROUND_SCALE."""
    changed = []

    def scale(match):
        changed.append(match.group(1))
        return f"{match.group(1)}{match.group(2)}{{{GROUND_SCALE}*{match.group(3)}}}"

    pattern = re.compile(rf"^({GROUND_PREFIX}\w*)(\s+\S+\s+\S+\s+)(\S+)", re.MULTILINE | re.IGNORECASE)
    result = pattern.sub(scale, text)
    return result, changed


def shift(folder, name):
    high = read_two_port(os.path.join(folder, f"{name}_hp.s2p"), [CENTRE_HZ])
    low = read_two_port(os.path.join(folder, f"{name}_lp.s2p"), [CENTRE_HZ])
    return float((s21_phase_deg(high) - s21_phase_deg(low))[0])


def run_bit(folder, name, header, cells_text, wrapper_text, bit, points=1, start=CENTRE_HZ, stop=CENTRE_HZ):
    """One bit with its driver in both states, written to name_hp.s2p and name_lp.s2p."""
    cells = os.path.join(folder, f"{name}.cells.spice")
    wrapper = os.path.join(folder, f"{name}.wrapper.spice")
    with open(cells, "w") as handle:
        handle.write(cells_text)
    with open(wrapper, "w") as handle:
        handle.write(wrapper_text)
    run_spice(folder, name, DECK.format(header=header, cells=cells, wrapper=wrapper, bit=bit, name=name,
                                        points=points, start=f"{start:.6g}", stop=f"{stop:.6g}"))


def run(folder, name, header, cells_text, wrapper_text, bit):
    run_bit(folder, name, header, cells_text, wrapper_text, bit)
    return shift(folder, name)


def main():
    try:
        header, folder, cells_text = command_inputs()
    except MeasurementError as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1

    lines = []
    try:
        for bit in BITS:
            with open(os.path.join("spice", f"{bit}.spice")) as handle:
                wrapper_text = handle.read()
            base = run(folder, f"{bit}_base", header, cells_text, wrapper_text, bit)
            worst = 0.0
            for node in rf_nodes(cells_text, f"{bit}_core"):
                moved = wrap_deg(run(folder, f"{bit}_{node}", header,
                                     with_capacitor(cells_text, f"{bit}_core", node), wrapper_text, bit) - base)
                lines.append(f"{bit} {node:14s} +2 fF       {float(moved):+7.3f} deg")
                worst = max(worst, abs(float(moved)))
            scaled, names = with_ground_scaled(wrapper_text)
            if not names:
                raise MeasurementError(f"spice/{bit}.spice has no ground estimate named {GROUND_PREFIX}*")
            ground = float(wrap_deg(run(folder, f"{bit}_ground", header, cells_text, scaled, bit) - base))
            lines.append(f"{bit} {'+'.join(names):14s} x {GROUND_SCALE}      {ground:+7.3f} deg")
            lines.append(f"{bit}_worst_node_deg = {worst:.4g}")
            lines.append(f"{bit}_ground_deg = {abs(ground):.4g}")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
