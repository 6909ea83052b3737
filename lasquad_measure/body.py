# ============================================================================
#  body.py                 drawn bits against their switch-body network
# ============================================================================
# Usage: python -m lasquad_measure.body CORE [CORE ...] (as the command of a
# bench listing the bit cores, drv and ind_q15, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR set), naming the drawn cores
#
# The extracted network that joins the switch bodies to vss is every
# resistor of the core whose two nodes are both vss nodes. Each named bit is
# run alone with its driver across the band with that network as
# extracted, shorted (scaled by SCALES[1]) and at SCALES[2] times, and the
# move of its shift at 12.2 GHz, of each state's return loss and of its
# loss difference is printed against the run as extracted.

import os
import re
import sys

import numpy as np

from . import BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ, MeasurementError
from .results import BIT_DEGREES, BIT_SHARES
from .ngspice import command_inputs
from .sensitivity import run_bit, subcircuit_lines
from .sparams import bit_figures, centre_index, s21_phase_deg, wrap_deg
from .touchstone import band_grid, read_two_port

SCALES = (1.0, 1e-3, 10.0)
RETURN_LOSS_CAP_DB = 20.0
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SUFFIX = {"": 1.0, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "u": 1e-6}


def is_vss(node):
    return node == "vss" or node.startswith("vss__") or node.startswith("vss_")


def resistor_value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise MeasurementError(f"resistor value {text} cannot be read")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def with_body_scaled(text, cell, factor):
    """The netlist with every vss-to-vss resistor of cell scaled by factor.

    Returns the text and the count of resistors scaled. A core with no such
    resistor has no body network to judge, which is an error.
    """
    lines, start, end = subcircuit_lines(text, cell)
    count = 0
    for number in range(start + 1, end):
        words = lines[number].split()
        if len(words) < 4 or words[0][0].lower() != "r" or not (is_vss(words[1]) and is_vss(words[2])):
            continue
        if "=" in words[3]:
            raise MeasurementError(f"{cell}: resistor {words[0]} has no plain value")
        words[3] = f"{resistor_value(words[3]) * factor:.6g}"
        lines[number] = " ".join(words)
        count += 1
    if count == 0:
        raise MeasurementError(f"{cell}: no vss-to-vss resistor, so no body network to scale")
    return "\n".join(lines), count


def state_figures(high_pass, low_pass, bit):
    """Shift at 12.2 GHz, each state's return loss up to the cap, loss difference."""
    centre = centre_index(high_pass)
    nominal = BIT_DEGREES[bit]
    shift = nominal + float(wrap_deg(s21_phase_deg(high_pass) - s21_phase_deg(low_pass) - nominal)[centre])
    figures = bit_figures(high_pass, low_pass, nominal)
    return {
        "shift_deg": shift,
        "return_loss_hp_db": min(figures["return_loss_hp_db"], RETURN_LOSS_CAP_DB),
        "return_loss_lp_db": min(figures["return_loss_lp_db"], RETURN_LOSS_CAP_DB),
        "loss_difference_db": figures["loss_difference_db"],
        "loss_hp_db": figures["loss_hp_db"],
        "loss_lp_db": figures["loss_lp_db"],
    }


def moves(runs):
    """Largest move of shift, return loss and loss difference from runs[0]."""
    if len(runs) < 2:
        raise MeasurementError("need the run as extracted and at least one scaled run")
    base = runs[0]
    shift = max(abs(float(wrap_deg(run["shift_deg"] - base["shift_deg"]))) for run in runs[1:])
    return_loss = max(abs(run[key] - base[key]) for run in runs[1:]
                      for key in ("return_loss_hp_db", "return_loss_lp_db"))
    difference = max(abs(run["loss_difference_db"] - base["loss_difference_db"]) for run in runs[1:])
    return shift, return_loss, difference


def main(cores):
    if not cores:
        print("body: name the drawn cores to run", file=sys.stderr)
        return 1
    try:
        header, folder, cells_text = command_inputs()
    except MeasurementError as error:
        print(f"body: {error}", file=sys.stderr)
        return 1

    lines, worst = [], {"shift": 0.0, "return_loss": 0.0, "difference": 0.0}
    grid = band_grid()
    try:
        for cell in cores:
            bit = cell.removesuffix("_core")
            if bit not in BIT_SHARES:
                raise MeasurementError(f"{cell} is not a bit core")
            with open(os.path.join("spice", f"{bit}.spice")) as handle:
                wrapper_text = handle.read()
            runs = []
            for scale in SCALES:
                scaled, count = with_body_scaled(cells_text, cell, scale)
                name = f"{bit}_body_{scale:g}"
                run_bit(folder, name, header, scaled, wrapper_text, bit, BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ)
                high = read_two_port(os.path.join(folder, f"{name}_hp.s2p"), grid)
                low = read_two_port(os.path.join(folder, f"{name}_lp.s2p"), grid)
                run = state_figures(high, low, bit)
                runs.append(run)
                lines.append(f"{bit} body x {scale:<6g} {count:4d} resistors  shift {run['shift_deg']:8.3f} deg"
                             f"  loss {run['loss_hp_db']:.3f} / {run['loss_lp_db']:.3f} dB"
                             f"  return loss {run['return_loss_hp_db']:.2f} / {run['return_loss_lp_db']:.2f} dB"
                             f"  loss difference {run['loss_difference_db']:.3f} dB")
            shift, return_loss, difference = moves(runs)
            third = BIT_SHARES[bit]["phase_error_deg"] / 3
            lines += [f"{bit}_body_shift_move_deg = {shift:.4g}",
                      f"{bit}_body_return_loss_move_db = {return_loss:.4g}",
                      f"{bit}_body_loss_difference_move_db = {difference:.4g}"]
            worst["shift"] = max(worst["shift"], shift / third)
            worst["return_loss"] = max(worst["return_loss"], return_loss)
            worst["difference"] = max(worst["difference"], difference)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"body: {error}", file=sys.stderr)
        return 1
    if not all(np.isfinite(value) for value in worst.values()):
        print("body: a move is not finite", file=sys.stderr)
        return 1
    lines += [f"worst_shift_move_share = {worst['shift']:.4g}",
              f"worst_return_loss_move_db = {worst['return_loss']:.4g}",
              f"worst_loss_difference_move_db = {worst['difference']:.4g}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
