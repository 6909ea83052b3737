# ============================================================================
#  transient.py            settling, idle current and compression
# ============================================================================

import glob
import os
import re

import numpy as np

from . import CENTRE_HZ, MeasurementError
from .demod import phasor, read_columns, word_edges
from .sparams import wrap_deg

SETTLE_DELAY_S  = 20e-9
WINDOW_CYCLES   = 10
IDLE_AVERAGE_S  = 5e-9
EDGE_GUARD_S    = 1e-9
SOURCE_OHM      = 50.0
LEVEL_LOW       = 0.1             # fractions of the logic supply
LEVEL_HIGH      = 0.9
LOAD_GUARD_S    = 0.5e-9


def settle_errors(time, source, output, bits, threshold, frequency, final_phase_deg,
                  delay=SETTLE_DELAY_S, cycles=WINDOW_CYCLES):
    """Phase distance from the final value at each word edge.

    The window of whole cycles ends at edge + delay, so no sample after that
    instant helps the figure. final_phase_deg maps a word to its S21 phase.
    Returns [(edge time, word, error in degrees)].
    """
    _, edges = word_edges(time, bits, threshold)
    if not edges:
        raise MeasurementError("no word edge in the record")
    half_window = 0.5 * cycles / frequency
    results = []
    for edge_time, word in edges:
        if word not in final_phase_deg:
            raise MeasurementError(f"no final phase for word {word:04b}")
        centre = edge_time + delay - half_window
        ratio = phasor(time, output, frequency, centre, cycles) / phasor(time, source, frequency, centre, cycles)
        error = wrap_deg(np.angle(ratio, deg=True) - final_phase_deg[word])
        results.append((edge_time, word, float(error)))
    return results


def rising_edges(time, signal, threshold):
    """Times where signal rises through threshold, interpolated between samples."""
    above = np.asarray(signal) > threshold
    edges = []
    for index in np.nonzero(~above[:-1] & above[1:])[0] + 1:
        fraction = (threshold - signal[index - 1]) / (signal[index] - signal[index - 1])
        edges.append(float(time[index - 1] + fraction * (time[index] - time[index - 1])))
    return edges


def register_levels(time, bits, words, load, reset, vdd_logic, delay=SETTLE_DELAY_S, guard=LOAD_GUARD_S):
    """b levels while each word is held: just before every load and delay after it.

    bits and words are lists of arrays, least significant first. Only loads
    after rst_n is released count. Each level must lie below 10 or above 90
    percent of vdd_logic and match the word last loaded, 0000 before the
    first. Returns [(time, description, levels, expected word)], or raises
    with every level that fails.
    """
    threshold = 0.5 * vdd_logic
    releases = rising_edges(time, reset, threshold)
    if not releases:
        raise MeasurementError("rst_n is never released")
    loads = [edge for edge in rising_edges(time, load, threshold) if edge > releases[0]]
    if not loads:
        raise MeasurementError("no load edge after rst_n is released")

    checks = []
    held = 0
    for edge in loads:
        loaded = sum(int(np.interp(edge, time, word) > threshold) << bit for bit, word in enumerate(words))
        checks.append((edge - guard, f"before the load at {edge * 1e9:.2f} ns", held))
        checks.append((edge + delay, f"{delay * 1e9:.0f} ns after the load at {edge * 1e9:.2f} ns", loaded))
        held = loaded

    results = []
    problems = []
    wrong = {bit: [] for bit in range(len(bits))}
    for instant, description, expected in checks:
        if not time[0] <= instant <= time[-1]:
            raise MeasurementError(f"the record ends before the check {description}")
        levels = [float(np.interp(instant, time, bit)) for bit in bits]
        for bit, level in enumerate(levels):
            share = level / vdd_logic
            if LEVEL_LOW < share < LEVEL_HIGH:
                problems.append(f"b{bit} at {level:.3f} V ({100 * share:.0f} percent of vdd_logic) {description}")
            elif (share >= LEVEL_HIGH) != bool((expected >> bit) & 1):
                wrong[bit].append((description, expected >> bit & 1))
        results.append((instant, description, levels, expected))

    for bit, misses in wrong.items():
        if not misses:
            continue
        ever_high = any(levels[bit] / vdd_logic >= LEVEL_HIGH for _, _, levels, _ in results)
        if not ever_high:
            problems.append(f"b{bit} never leaves reset, though a loaded word sets it")
        else:
            problems += [f"b{bit} is not {value} {description}" for description, value in misses]
    if problems:
        raise MeasurementError("; ".join(problems))
    return results


def held_word_offsets(time, source, output, bits, word, vdd_logic, final_phase_deg, centres,
                      frequency, cycles=WINDOW_CYCLES):
    """Phase against the word's own .sp over windows about each centre.

    Every b level of the record must stay on the word's side, below 10 or
    above 90 percent of vdd_logic. Returns one offset in degrees a centre.
    """
    for bit, level in enumerate(bits):
        share = np.asarray(level) / vdd_logic
        wanted = (word >> bit) & 1
        wrong = share < LEVEL_HIGH if wanted else share > LEVEL_LOW
        if np.any(wrong):
            instant = time[np.argmax(wrong)]
            raise MeasurementError(f"b{bit} leaves {wanted} at {instant * 1e9:.3f} ns, so word {word:04b} is not held")
    return [float(wrap_deg(transfer_phase_deg(time, source, output, frequency, centre, cycles) - final_phase_deg))
            for centre in centres]


def read_cost(path):
    """CPU seconds and time points of one transient, as ngspice's rusage prints them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for key, name in (("seconds", "Transient analysis time"), ("points", "Transient timepoints")):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{path}: {len(found)} lines of {name}, expected 1")
        try:
            values[key] = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{path}: {error}") from error
        if not np.isfinite(values[key]) or values[key] <= 0:
            raise MeasurementError(f"{path}: {name} of {found[0]}")
    return values["seconds"], int(values["points"])


def transfer_phase_deg(time, source, output, frequency, centre, cycles=WINDOW_CYCLES):
    """Phase of S21 from a transient, with a matched source and load."""
    ratio = phasor(time, output, frequency, centre, cycles) / phasor(time, source, frequency, centre, cycles)
    return float(np.angle(ratio, deg=True))


def idle_currents(time, supply_current, bits, threshold, average=IDLE_AVERAGE_S, guard=EDGE_GUARD_S):
    """Mean supply current over the last stretch of every held word.

    A word's edge is found where a pin crosses threshold, half-way up its
    ramp, so the window stops guard earlier to keep the start of the ramp out.
    Returns [(word, mean current in A)] in the order the words were held.
    """
    first_word, edges = word_edges(time, bits, threshold)
    starts = [(float(time[0]), first_word)] + edges
    results = []
    for number, (start, word) in enumerate(starts):
        if number + 1 < len(starts):
            stop = starts[number + 1][0] - guard
        else:
            stop = float(time[-1])
        if stop - start <= average:
            raise MeasurementError(f"word {word:04b} held {stop - start:.3g} s, too short to average")
        window = (time >= stop - average) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasurementError(f"word {word:04b}: too few samples to average")
        mean = np.trapezoid(supply_current[window], time[window]) / (time[window][-1] - time[window][0])
        results.append((word, float(mean)))
    return results


def available_power_dbm(emf_amplitude, source_ohm=SOURCE_OHM):
    return 10 * np.log10(emf_amplitude ** 2 / (8 * source_ohm) / 1e-3)


def gain_db(time, source, output, frequency, centre, cycles=WINDOW_CYCLES, load_ohm=SOURCE_OHM):
    """Transducer gain and available input power from one transient."""
    emf = abs(phasor(time, source, frequency, centre, cycles))
    out = abs(phasor(time, output, frequency, centre, cycles))
    input_dbm = available_power_dbm(emf)
    output_dbm = 10 * np.log10(out ** 2 / (2 * load_ohm) / 1e-3)
    return float(input_dbm), float(output_dbm - input_dbm)


def input_p1db(points):
    """Input power at which gain has fallen 1 dB below its small-signal value.

    points are (input dBm, gain dB); the lowest power sets the small-signal gain.
    """
    if len(points) < 3:
        raise MeasurementError("need at least three power points")
    ordered = sorted(points)
    small_signal = ordered[0][1]
    for (power_low, gain_low), (power_high, gain_high) in zip(ordered, ordered[1:]):
        drop_low = small_signal - gain_low
        drop_high = small_signal - gain_high
        if drop_high >= 1.0:
            if drop_low >= 1.0:
                return power_low
            fraction = (1.0 - drop_low) / (drop_high - drop_low)
            return power_low + fraction * (power_high - power_low)
    raise MeasurementError(f"gain never falls 1 dB up to {ordered[-1][0]:.1f} dBm")


def power_sweeps(folder, prefix, words, expected):
    """(input dBm, gain dB) of every record PREFIX_WORD_STEP.txt, by word.

    Each word of words must hold exactly the power steps of expected.
    """
    groups, steps = {}, {}
    for path in sorted(glob.glob(os.path.join(folder, f"{prefix}_*_*.txt"))):
        match = re.fullmatch(rf"{prefix}_([01]{{4}})_(\d+)\.txt", os.path.basename(path))
        if not match:
            raise MeasurementError(f"unexpected file {path}")
        steps.setdefault(match.group(1), set()).add(int(match.group(2)))
        columns = read_columns(path, ["time", "v(src)", "v(rfout)"])
        centre = columns["time"][-1] - 0.5 * WINDOW_CYCLES / CENTRE_HZ
        groups.setdefault(match.group(1), []).append(
            gain_db(columns["time"], columns["v(src)"], columns["v(rfout)"], CENTRE_HZ, centre))
    for word in words:
        if word not in groups:
            raise MeasurementError(f"no power sweep of word {word}")
        if steps[word] != set(expected):
            raise MeasurementError(f"word {word}: power steps {sorted(steps[word])}, expected {list(expected)}")
    return groups
