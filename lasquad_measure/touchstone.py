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
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIELDS = 9


def band_grid(points=BAND_POINTS, start=BAND_START_HZ, stop=BAND_STOP_HZ):
    return np.linspace(start, stop, points)


def read_two_port(path, grid=None, passive=True):
    """Read one .s2p file and check it against the expected frequency grid.

    Every Touchstone 1.x number is read, in plain decimals or exponent form
    and in any count of digits. skrf accepts a file cut at a line boundary
    and returns fewer points, so truncation is caught by the structure: nine
    numbers a row, the last row ended by a newline, and the frequency grid.
    Sets of another reference impedance are renormalised to 50 ohm. A
    passive network may not show |S| above 1.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"missing Touchstone file {path}")

    rows = 0
    with open(path, newline="") as handle:
        text = handle.read()
    for number, line in enumerate(text.splitlines(keepends=True), start=1):
        data = line.split("!", 1)[0].strip()
        if not data or data.startswith("#"):
            continue
        if not line.endswith("\n"):
            raise MeasurementError(f"{path}: line {number}: last data row not ended by a newline")
        fields = data.split()
        if len(fields) != FIELDS:
            raise MeasurementError(f"{path}: line {number}: data row with {len(fields)} fields, expected {FIELDS}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasurementError(f"{path}: line {number}: '{field}' is not a number")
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
    if passive and np.abs(network.s).max() > PASSIVE_LIMIT:
        raise MeasurementError(f"{path}: |S| of {np.abs(network.s).max():.4g}, above 1 in a passive network")

    if grid is not None:
        grid = np.asarray(grid, dtype=float)
        if len(network.f) != len(grid) or not np.allclose(network.f, grid, rtol=1e-6):
            raise MeasurementError(
                f"{path}: {len(network.f)} points from {network.f[0]:.4g} Hz, "
                f"expected {len(grid)} from {grid[0]:.4g} Hz")
    return network


def read_states(directory, pattern, count, grid=None, passive=True):
    """Read state files named pattern.format(n) for n in range(count)."""
    return [read_two_port(os.path.join(directory, pattern.format(n)), grid, passive) for n in range(count)]
