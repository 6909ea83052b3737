# ============================================================================
#  touchstone.py           strict Touchstone reading for simulated states
# ============================================================================

import os
import re

import numpy as np
import skrf

from . import BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ, MeasurementError

REFERENCE_OHM = 50.0
PASSIVE_LIMIT = 1.0 + 1e-3
NUMBER = re.compile(r"[-+]?(\d*)\.(\d+)[eE]([-+])(\d+)")


def band_grid(points=BAND_POINTS, start=BAND_START_HZ, stop=BAND_STOP_HZ):
    return np.linspace(start, stop, points)


def read_two_port(path, grid=None):
    """Read one .s2p file and check it against the expected frequency grid.

    skrf accepts a file cut at a line boundary and returns fewer points, so the
    grid is compared here and every row must have all nine numbers. A number
    cut short can still be a valid float (5.2e-0), so every number must be
    written in the same digits as the first one. Sets of another reference
    impedance are renormalised to 50 ohm.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"missing Touchstone file {path}")

    rows = 0
    shape = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("!", 1)[0].strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 9:
                raise MeasurementError(f"{path}: data row with {len(fields)} fields, expected 9")
            for field in fields:
                match = NUMBER.fullmatch(field)
                if not match:
                    raise MeasurementError(f"{path}: line {number}: '{field}' is not a number in exponent form")
                digits = (len(match.group(1)), len(match.group(2)), len(match.group(4)))
                shape = shape or digits
                if digits != shape:
                    raise MeasurementError(f"{path}: line {number}: '{field}' is written in other digits than the rest")
            rows += 1
    if rows == 0:
        raise MeasurementError(f"{path}: no data rows")

    try:
        network = skrf.Network(path)
    except Exception as error:  # skrf raises several types on garbled input
        raise MeasurementError(f"{path}: unreadable ({error})") from error

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) != rows:
        raise MeasurementError(f"{path}: {rows} rows but {len(network.f)} points read")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: non-finite S-parameters")
    if not np.allclose(network.z0, REFERENCE_OHM):
        network.renormalize(REFERENCE_OHM)
    if np.abs(network.s).max() > PASSIVE_LIMIT:
        raise MeasurementError(f"{path}: |S| of {np.abs(network.s).max():.4g}, above 1 in a passive network")

    if grid is not None:
        grid = np.asarray(grid, dtype=float)
        if len(network.f) != len(grid) or not np.allclose(network.f, grid, rtol=1e-6):
            raise MeasurementError(
                f"{path}: {len(network.f)} points from {network.f[0]:.4g} Hz, "
                f"expected {len(grid)} from {grid[0]:.4g} Hz")
    return network


def read_states(directory, pattern, count, grid=None):
    """Read state files named pattern.format(n) for n in range(count)."""
    return [read_two_port(os.path.join(directory, pattern.format(n)), grid) for n in range(count)]
