# ============================================================================
#  __main__.py             command line of the measurement package
# ============================================================================
# Every command reads the files that a bench wrote in its run folder and
# prints "name = value" lines. Any missing or garbled input raises, prints no
# figure and exits non-zero.

import argparse
import glob
import os
import re
import sys

import numpy as np

from . import CENTRE_HZ, STATES, MeasurementError
from . import amp, sparams, transient
from .cascade import cascade_figures, rank_orders
from .dcpath import SWITCH_MODELS, flatten, gate_levels, read_subcircuits
from .demod import read_columns, word_edges
from .results import read_figures
from .touchstone import band_grid, read_states, read_two_port

BITS           = {"bit22": 22.5, "bit45": 45.0, "bit90": 90.0, "bit180": 180.0}
WORD_COLUMNS   = ["v(b0)", "v(b1)", "v(b2)", "v(b3)"]
WORD_INPUTS    = ["v(word0)", "v(word1)", "v(word2)", "v(word3)"]
WORD_PINS      = {"b0": 0, "b1": 1, "b2": 2, "b3": 3}
POWER_OFFSETS  = (0, 10, 12, 14, 16, 18, 20, 22)   # -10 dBm, then 0 to +12 dBm, as the p1db deck sweeps
COMPRESSION_OFFSETS = (0, 14, 16, 18, 20)   # -20 dBm, then -6 to 0 dBm, as the rx_p1db deck sweeps
SCHEMES        = ("gear", "trap")    # methods and maximum steps of the step_accuracy deck
STEPS_PS       = (1, 2, 4)
HELD_GRID      = (12.1e9, 12.2e9, 12.3e9)
HELD_CENTRES_S = (4e-9, 8e-9, 11.5e-9)


def figure(name, value):
    return f"{name} = {value:.6g}"


def threshold(arguments):
    vdd = arguments.vdd if arguments.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasurementError("supply unknown: give --vdd or set SIGNOFF_VDD")
    return 0.5 * float(vdd)


def logic_supply(arguments):
    vdd_logic = arguments.vdd_logic if arguments.vdd_logic is not None else os.environ.get("SIGNOFF_VDD_LOGIC")
    if vdd_logic is None:
        raise MeasurementError("logic supply unknown: give --vdd-logic or set SIGNOFF_VDD_LOGIC")
    return float(vdd_logic)


def check_final_levels(path, word, vdd_logic):
    """The b levels that the .sp of word ran at, as printed by the deck, must be the word."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    levels = dict(re.findall(r"^v\((b[0-3])\)\s*=\s*(\S+)\s*$", text, re.MULTILINE))
    for bit in range(4):
        if f"b{bit}" not in levels:
            raise MeasurementError(f"{path}: no level of b{bit}")
        try:
            level = float(levels[f"b{bit}"])
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
        share = level / vdd_logic
        high = (word >> bit) & 1
        if (high and share < transient.LEVEL_HIGH) or (not high and share > transient.LEVEL_LOW):
            raise MeasurementError(f"the .sp of {word:04b} ran with b{bit} at {level:.3f} V")


def single_point_phase(path):
    network = read_two_port(path, [CENTRE_HZ])
    return float(sparams.s21_phase_deg(network)[0])


# ----------------------------------------------------------------------------
#  Commands
# ----------------------------------------------------------------------------

def chain(arguments):
    states = read_states(arguments.dir, "state_{:04b}.s2p", STATES, band_grid())
    errors = sparams.state_phase_errors(states)
    centre = sparams.centre_index(states[0])
    lines = ["word   phase error (deg)   loss (dB)   return loss (dB)",
             "       at 12.2 GHz         at 12.2 GHz worst in band"]
    for word, network in enumerate(states):
        lines.append(f"{word:04b}   {errors[word, centre]:+8.2f}            "
                     f"{-sparams.s21_db(network)[centre]:6.2f}      {sparams.return_loss_db(network).min():6.2f}")
    return lines + [figure(name, value) for name, value in sparams.chain_figures(states).items()]


def bit_blocks(folder):
    return {(bit, state): read_two_port(os.path.join(folder, f"{bit}_{state}.s2p"), band_grid())
            for bit in BITS for state in ("hp", "lp")}


def bits(arguments):
    lines = []
    blocks = bit_blocks(arguments.dir)
    for bit, nominal in BITS.items():
        for name, value in sparams.bit_figures(blocks[(bit, "hp")], blocks[(bit, "lp")], nominal).items():
            lines.append(figure(f"{bit}_{name}", value))
    for name, value in cascade_figures(blocks).items():
        lines.append(figure(f"cascade_{name}", value))
    return lines


def orders(arguments):
    """The chain cascade in every bit order over the corner folders of a bits run."""
    corners = sorted(name for name in os.listdir(arguments.dir) if os.path.isdir(os.path.join(arguments.dir, name)))
    ranked = rank_orders({corner: bit_blocks(os.path.join(arguments.dir, corner)) for corner in corners})
    lines = [f"{len(corners)} corners: {', '.join(corners)}", "order from rfin                     return loss    at                  worst state"]
    for order, loss, corner, state in ranked:
        lines.append(f"{' '.join(bit for bit, _ in order):34s} {loss:8.2f} dB   {corner:18s} {state:6.2f} deg")
    return lines


def short_name(name):
    for suffix in ("_error_deg", "_loss_db", "_db", "_deg"):
        if name.endswith(suffix):
            name = name[: -len(suffix)]
            break
    return name.replace("cascade_", "chain_").replace("return_loss_", "rl_").replace("_difference", "_diff")


def table(arguments):
    """One row a corner folder of a bench run, from the figures in its post.log."""
    corners = sorted(name for name in os.listdir(arguments.dir)
                     if os.path.isfile(os.path.join(arguments.dir, name, "post.log")))
    if not corners:
        raise MeasurementError(f"no corner folder with a post.log in {arguments.dir}")
    rows = {}
    for corner in corners:
        values = read_figures(os.path.join(arguments.dir, corner, "post.log"))
        missing = [name for name in arguments.figures if name not in values]
        if missing:
            raise MeasurementError(f"{corner}: no figure {', '.join(missing)}")
        rows[corner] = [values[name] for name in arguments.figures]
    headers = [short_name(name) for name in arguments.figures]
    width = max(len(header) for header in headers) + 2
    lines = ["corner".ljust(18) + "".join(header.rjust(width) for header in headers)]
    for corner, values in rows.items():
        lines.append(corner.ljust(18) + "".join(f"{value:{width}.2f}" for value in values))
    return lines


def bit180(arguments):
    high_pass = single_point_phase(os.path.join(arguments.dir, "bit180_hp.s2p"))
    low_pass = single_point_phase(os.path.join(arguments.dir, "bit180_lp.s2p"))
    return [figure("phase_shift_deg", float(sparams.shift_about_180(high_pass, low_pass)))]


def bit(arguments):
    """One bit's phase-shift error at 12.2 GHz, from its two states' single-point runs."""
    if arguments.name not in BITS:
        raise MeasurementError(f"no bit {arguments.name}, expected one of {', '.join(BITS)}")
    high_pass = single_point_phase(os.path.join(arguments.dir, f"{arguments.name}_hp.s2p"))
    low_pass = single_point_phase(os.path.join(arguments.dir, f"{arguments.name}_lp.s2p"))
    error = sparams.wrap_deg(high_pass - low_pass - BITS[arguments.name])
    return [f"shift {sparams.wrap_deg(high_pass - low_pass):.3f} deg against {BITS[arguments.name]:g} deg",
            figure("phase_error_deg", float(error))]


def settle(arguments):
    """Phase error after every edge of the record, which must load exactly the words of --loads."""
    if not arguments.loads or not all(re.fullmatch(r"[01]{4}", word) for word in arguments.loads):
        raise MeasurementError(f"give the words the deck loads, as --loads 0111 1000, not {' '.join(arguments.loads) or 'none'}")
    vdd_logic = logic_supply(arguments)
    columns = read_columns(os.path.join(arguments.dir, "settle.txt"),
                           ["time", "v(src)", "v(rfout)"] + WORD_COLUMNS + WORD_INPUTS + ["v(load)", "v(rst_n)"])
    bits = [columns[name] for name in WORD_COLUMNS]

    # b levels through the register, from reset on
    checks = transient.register_levels(columns["time"], bits, [columns[name] for name in WORD_INPUTS],
                                       columns["v(load)"], columns["v(rst_n)"], vdd_logic)
    lines = [f"b3 to b0 {' '.join(f'{round(level, 3) + 0.0:.3f}' for level in reversed(levels))} V, {expected:04b}, {description}"
             for _, description, levels, expected in checks]
    # the checks come in pairs, before each load and after it
    loaded = [f"{expected:04b}" for _, _, _, expected in checks[1::2]]
    if loaded != arguments.loads:
        raise MeasurementError(f"the record loads {' '.join(loaded) or 'no word'}, not {' '.join(arguments.loads)}")

    finals = {}
    for path in glob.glob(os.path.join(arguments.dir, "final_*.s2p")):
        match = re.fullmatch(r"final_([01]{4})\.s2p", os.path.basename(path))
        if match:
            word = int(match.group(1), 2)
            check_final_levels(os.path.join(arguments.dir, f"final_{match.group(1)}_b.txt"), word, vdd_logic)
            finals[word] = single_point_phase(path)

    half_logic = 0.5 * vdd_logic
    edges = transient.settle_errors(
        columns["time"], columns["v(src)"], columns["v(rfout)"], bits, half_logic, CENTRE_HZ, finals)
    if [f"{word:04b}" for _, word, _ in edges] != arguments.loads:
        raise MeasurementError(f"b steps to {' '.join(f'{word:04b}' for _, word, _ in edges)}, not {' '.join(arguments.loads)}")
    lines += [f"edge at {edge_time * 1e9:.2f} ns to {word:04b}: {error:+.3f} deg" for edge_time, word, error in edges]
    # the settled phase just before each edge against the .sp of the word held,
    # a check of the transient's own accuracy
    start_word, _ = word_edges(columns["time"], bits, half_logic)
    held = [start_word] + [word for _, word, _ in edges[:-1]]
    for (edge_time, _, _), word in zip(edges, held):
        centre = edge_time - 0.5 * transient.WINDOW_CYCLES / CENTRE_HZ - 0.1e-9
        measured = transient.transfer_phase_deg(columns["time"], columns["v(src)"], columns["v(rfout)"], CENTRE_HZ, centre)
        if word in finals:
            lines.append(f"before edge at {edge_time * 1e9:.2f} ns, {word:04b} against its .sp: "
                         f"{sparams.wrap_deg(measured - finals[word]):+.3f} deg")
    worst = max(edges, key=lambda edge: abs(edge[2]))
    return lines + [figure("phase_error_deg", abs(worst[2]))]


def accuracy(arguments):
    """Transient phase of the held word against its .sp, for every method and step."""
    if len(arguments.words) != 1 or not re.fullmatch(r"[01]{4}", arguments.words[0]):
        raise MeasurementError(f"give the one held word, as --words 1000, not {' '.join(arguments.words)}")
    word = int(arguments.words[0], 2)
    vdd_logic = logic_supply(arguments)
    check_final_levels(os.path.join(arguments.dir, "held_b.txt"), word, vdd_logic)
    network = read_two_port(os.path.join(arguments.dir, "held.s2p"), HELD_GRID)
    phase = np.unwrap(np.radians(sparams.s21_phase_deg(network)))
    final = float(sparams.s21_phase_deg(network)[1])
    group_delay = -(phase[2] - phase[0]) / (2 * np.pi * (HELD_GRID[2] - HELD_GRID[0]))
    if not group_delay > 0:
        raise MeasurementError(f"group delay of {group_delay:.4g} s from {os.path.join(arguments.dir, 'held.s2p')}")

    lines = [f"word {word:04b}: S21 {final:+.3f} deg at 12.2 GHz, group delay {group_delay * 1e12:.1f} ps",
             "offset of the transient phase from the .sp, in degrees, over windows centred at",
             "method  step" + "".join(f"{f'{centre * 1e9:.1f} ns':>10s}" for centre in HELD_CENTRES_S)
             + "     f shift    CPU (s)   points"]
    figures = []
    for scheme in SCHEMES:
        for step in STEPS_PS:
            name = f"{scheme}_{step}ps"
            columns = read_columns(os.path.join(arguments.dir, f"held_{name}.txt"),
                                   ["time", "v(src)", "v(rfout)"] + WORD_COLUMNS)
            offsets = transient.held_word_offsets(
                columns["time"], columns["v(src)"], columns["v(rfout)"], [columns[column] for column in WORD_COLUMNS],
                word, vdd_logic, final, HELD_CENTRES_S, CENTRE_HZ)
            seconds, points = transient.read_cost(os.path.join(arguments.dir, f"cost_{name}.txt"))
            # a higher apparent frequency reads as extra lag over the group delay
            shift = -offsets[-1] / (360.0 * CENTRE_HZ * group_delay)
            lines.append(f"{scheme:6s}  {step} ps" + "".join(f"{offset:+10.3f}" for offset in offsets)
                         + f"   {100 * shift:+7.3f} %  {seconds:9.1f}   {points:6d}")
            figures += [figure(f"offset_{name}_deg", offsets[-1]), figure(f"cpu_{name}_s", seconds)]
    return lines + [figure("group_delay_ps", group_delay * 1e12)] + figures


def idle(arguments):
    columns = read_columns(os.path.join(arguments.dir, "idle.txt"), ["time", "i(vdd)"] + WORD_COLUMNS)
    # ngspice gives the current into the source's positive node, so negate it
    results = transient.idle_currents(
        columns["time"], -columns["i(vdd)"], [columns[name] for name in WORD_COLUMNS], threshold(arguments))
    if len({word for word, _ in results}) != STATES:
        raise MeasurementError(f"{len(results)} words held, not all {STATES}")
    lines = [f"word {word:04b}: {current * 1e6:.4f} uA" for word, current in results]
    worst = max(results, key=lambda result: abs(result[1]))
    return lines + [figure("driver_current_ua", abs(worst[1]) * 1e6)]


def p1db(arguments):
    groups = transient.power_sweeps(arguments.dir, "p1db", arguments.words, POWER_OFFSETS)
    compression = {word: transient.input_p1db(groups[word]) for word in arguments.words}
    lines = [f"word {word}: input P1dB {value:.2f} dBm" for word, value in compression.items()]
    netlists = arguments.netlist or sorted(glob.glob(os.path.join("spice", "*.spice")))
    swings = off_switch_swings(os.path.join(arguments.dir, "swing_1111.txt"), netlists, arguments.top, 0b1111)
    lines += [f"off switch {name} at +4 dBm in 1111: vds {low:+.3f} to {high:+.3f} V" for name, low, high in swings]
    peak = max(max(-low, high) for _, low, high in swings)
    return lines + [figure("input_p1db_dbm", min(compression.values())), figure("off_switch_vds_peak_v", peak)]


def off_switch_swings(path, netlists, top, word):
    """Drain-source range of every switch that is off in word, over the last nanosecond."""
    devices = flatten(read_subcircuits(netlists), top)
    levels = gate_levels(devices, word, WORD_PINS, "vss")

    # the bench's own nets keep their names, the macro's inner ones sit under xdut
    def column(node):
        return node if node in ("vss", "rfin", "rfout") else f"xdut.{node}"

    off = [(instance, (column(nodes[0]), column(nodes[2]))) for cell, nodes, instance in devices
           if cell in SWITCH_MODELS and levels.get(nodes[1]) == 0]
    if not off:
        raise MeasurementError(f"no switch is off in word {word:04b}")
    wanted = sorted({terminal for _, terminals in off for terminal in terminals if terminal != "vss"})
    columns = read_columns(path, ["time"] + wanted)
    window = columns["time"] >= columns["time"][-1] - 1e-9
    swings = []
    for instance, (first, second) in off:
        vds = (columns[first] if first != "vss" else 0.0) - (columns[second] if second != "vss" else 0.0)
        vds = np.broadcast_to(vds, columns["time"].shape)[window]
        swings.append((instance, float(vds.min()), float(vds.max())))
    return swings


# ----------------------------------------------------------------------------
#  Gain stage and channel
# ----------------------------------------------------------------------------

def channel(arguments):
    states = read_states(arguments.dir, "state_{:04b}.s2p", STATES, band_grid(), passive=False)
    centre = sparams.centre_index(states[0])
    errors = sparams.state_phase_errors(states)
    lines = ["word   phase error (deg)   gain (dB)     return loss (dB)",
             "       at 12.2 GHz         at 12.2 GHz   worst in band"]
    for word, network in enumerate(states):
        lines.append(f"{word:04b}   {errors[word, centre]:+8.2f}            "
                     f"{sparams.s21_db(network)[centre]:+6.2f}        {sparams.return_loss_db(network).min():6.2f}")
    return lines + [figure(name, value) for name, value in amp.channel_figures(states).items()]


def stage(arguments):
    band = [read_two_port(os.path.join(arguments.dir, name), band_grid(), passive=False)
            for name in ("stage.s2p", "stage_ground.s2p")]
    wide = read_two_port(os.path.join(arguments.dir, "stage_wide.s2p"), amp.wide_grid(), passive=False)
    figures = amp.stage_figures(band, wide)
    return [figure(name, value) for name, value in figures.items()]


def printed_value(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} values of {name}, expected 1")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error


def corner_kelvin():
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasurementError("temperature unknown: set SIGNOFF_TEMP")
    return float(temperature) + 273.15


def noise(arguments):
    density = printed_value(os.path.join(arguments.dir, "noise.txt"), "inoise_spectrum")
    value = amp.noise_figure_db(density, transient.SOURCE_OHM, corner_kelvin())
    return [f"input-referred noise {density * 1e9:.4f} nV/rtHz at 12.2 GHz",
            figure("noise_figure_db", value)]


def startup(arguments):
    lines, worst = [], 0.0
    for name, ramp_end in (("startup_1us.txt", 1e-6), ("startup_100us.txt", 100e-6)):
        columns = read_columns(os.path.join(arguments.dir, name), ["time", "i(vdd)"])
        error = amp.startup_error_pct(columns["time"], -columns["i(vdd)"], ramp_end)
        lines.append(f"{name}: {error:.3f} percent from final 2 us after the ramp")
        worst = max(worst, error)
    return lines + [figure("startup_error_pct", worst)]


def enable(arguments):
    columns = read_columns(os.path.join(arguments.dir, "enable.txt"), ["time", "v(src)", "v(rfout)", "v(en)"])
    time = columns["time"]
    edges = transient.rising_edges(time, columns["v(en)"], threshold(arguments))
    if len(edges) != 1:
        raise MeasurementError(f"{len(edges)} rising edges of en, expected 1")
    final = read_two_port(os.path.join(arguments.dir, "enable.s2p"), [CENTRE_HZ], passive=False)
    final_db = float(sparams.s21_db(final)[0])
    error = amp.enable_gain_error_db(time, columns["v(src)"], columns["v(rfout)"], edges[0], final_db, CENTRE_HZ)
    quiet = amp.residual_db(time, columns["v(rfout)"], CENTRE_HZ, time[-1], 2e-9)
    return [f"en rises at {edges[0] * 1e9:.3f} ns; enabled gain {final_db:.3f} dB",
            figure("gain_error_db", abs(error)), figure("residual_db", quiet)]


def current(arguments):
    columns = read_columns(os.path.join(arguments.dir, "current.txt"), ["time", "i(vdd)", "v(en)"])
    time, supply = columns["time"], -columns["i(vdd)"]
    edges = transient.rising_edges(time, columns["v(en)"], threshold(arguments))
    if len(edges) != 1:
        raise MeasurementError(f"{len(edges)} rising edges of en, expected 1")
    off = amp.window_mean(time, supply, edges[0] - transient.EDGE_GUARD_S, 100e-9)
    on = amp.window_mean(time, supply, time[-1], 100e-9)
    return [figure("off_current_ua", off * 1e6), figure("supply_current_ma", on * 1e3)]


def compression(arguments):
    groups = transient.power_sweeps(arguments.dir, "compression", arguments.words, COMPRESSION_OFFSETS)
    values = {word: transient.input_p1db(groups[word]) for word in arguments.words}
    lines = [f"word {word}: input P1dB {value:.2f} dBm" for word, value in values.items()]
    return lines + [figure("input_p1db_dbm", min(values.values()))]


COMMANDS = {"chain": chain, "bits": bits, "orders": orders, "table": table, "bit": bit, "bit180": bit180,
            "settle": settle, "accuracy": accuracy, "idle": idle, "p1db": p1db,
            "channel": channel, "stage": stage, "noise": noise, "startup": startup, "enable": enable,
            "current": current, "compression": compression}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lasquad_measure")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vdd-logic", type=float)
    parser.add_argument("--words", nargs="+", default=["0000", "1111"])
    parser.add_argument("--loads", nargs="+", default=[])
    parser.add_argument("--figures", nargs="+", default=[])
    parser.add_argument("--netlist", nargs="+", default=[])
    parser.add_argument("--top", default="lasquad")
    parser.add_argument("--name", default="")
    arguments = parser.parse_args(argv)
    try:
        lines = COMMANDS[arguments.command](arguments)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"lasquad_measure: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
