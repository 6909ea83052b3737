# ============================================================================
#  touchstone.py           strict Touchstone reading for simulated states
# ============================================================================

import os

import numpy as np
import skrf

from . import BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ, MeasurementError


def band_grid(points=BAND_POINTS, start=BAND_START_HZ, stop=BAND_STOP_HZ):
    return np.linspace(start, stop, points)


def read_two_port(path, grid=None):
    """Read one .s2p file and check it against the expected frequency grid.

    skrf accepts a file cut at a line boundary and returns fewer points, so the
    grid is compared here and every row must have all nine numbers.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"missing Touchstone file {path}")

    rows = 0
    with open(path) as handle:
        for line in handle:
            text = line.split("!", 1)[0].strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 9:
                raise MeasurementError(f"{path}: data row with {len(fields)} fields, expected 9")
            rows += 1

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
