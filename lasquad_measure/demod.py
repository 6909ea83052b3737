# ============================================================================
#  demod.py                I/Q demodulation of RF transients
# ============================================================================

import numpy as np

from . import MeasurementError


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of the named columns; every row must be complete.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    if not header:
        raise MeasurementError(f"{path}: empty file")
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}, have {header}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    width = len(header)
    for number, row in enumerate(rows):
        if len(row) != width:
            raise MeasurementError(f"{path}: row {number + 2} has {len(row)} fields, expected {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in names}


def phasor(time, signal, frequency, centre, cycles=10, points_per_cycle=64):
    """Complex amplitude of one tone over a whole number of cycles about centre.

    The signal is resampled on a uniform grid, because ngspice steps are not.
    """
    period = 1.0 / frequency
    start = centre - 0.5 * cycles * period
    stop = centre + 0.5 * cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    count = cycles * points_per_cycle
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, signal)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def word_edges(time, bits, threshold):
    """Times where the word changes and the word after each change.

    bits is a list of arrays, least significant first; each level is judged
    against threshold. Returns [(time, word)], plus the word at the start.
    """
    levels = np.array([np.asarray(bit) > threshold for bit in bits])
    words = np.zeros(len(time), dtype=int)
    for weight, level in enumerate(levels):
        words |= level.astype(int) << weight
    changes = np.nonzero(np.diff(words))[0] + 1
    edges = []
    for index in changes:
        # a bit that crosses a sample later than its neighbours is one edge, not two
        if edges and time[index] - edges[-1][0] < 1e-9:
            edges[-1] = (edges[-1][0], int(words[index]))
        else:
            edges.append((float(time[index]), int(words[index])))
    return int(words[0]), edges
