# ============================================================================
#  results.py              sign-off results, figure logs and worsts
# ============================================================================

import csv
import math
import os
import re
import tomllib

import numpy as np

from . import BAND_POINTS, STATES, MeasurementError
from .touchstone import band_grid

BITS = ["bit22", "bit45", "bit90", "bit180"]
BIT_DEGREES = {"bit22": 22.5, "bit45": 45.0, "bit90": 90.0, "bit180": 180.0}

# error budget per bit: phase share (deg), HP/LP loss difference (dB), mean loss (dB)
BIT_SHARES = {
    "bit180": {"phase_error_deg": 4.0, "loss_difference_db": 0.5, "mean_loss_db": 4.0},
    "bit90":  {"phase_error_deg": 2.5, "loss_difference_db": 0.4, "mean_loss_db": 3.0},
    "bit45":  {"phase_error_deg": 1.5, "loss_difference_db": 0.3, "mean_loss_db": 2.0},
    "bit22":  {"phase_error_deg": 1.0, "loss_difference_db": 0.2, "mean_loss_db": 1.5},
}

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_COLUMNS = ["word", "frequency_hz", "model_db", "model_deg", "chain_db", "chain_deg"]
FIGURE_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: value {text} is not finite")
    return value


# ----------------------------------------------------------------------------
#  Files that the runs leave
# ----------------------------------------------------------------------------

def read_figures(path):
    """Every "name = value" line of a bench log; other lines are free text."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing log {path}")
    figures = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            match = FIGURE_LINE.fullmatch(line.rstrip("\n"))
            if not match:
                continue
            name, text = match.group(1), match.group(2).strip()
            value = number(text, f"{path}:{line_number}: {name}")
            if name in figures and figures[name] != value:
                raise MeasurementError(f"{path}:{line_number}: {name} printed twice, {figures[name]} and {value}")
            figures[name] = value
    return figures


def read_values(path):
    """A sign-off values.csv as {(row, where): (value, unit, netlist)}."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing values {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise MeasurementError(f"{path}: header {header}, expected {VALUES_COLUMNS}")
        for line_number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_COLUMNS):
                raise MeasurementError(f"{path}:{line_number}: {len(fields)} fields, expected {len(VALUES_COLUMNS)}")
            row, where, text, unit, netlist = fields
            key = (row, where)
            if key in values:
                raise MeasurementError(f"{path}:{line_number}: {row} at {where} given twice")
            values[key] = (number(text, f"{path}:{line_number}"), unit, netlist)
    return values


def read_model_vs_chain(path):
    """S21 of the model and of the transistor chain, arrays [word, frequency]."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing table {path}")
    grid = band_grid()
    columns = {name: np.full((STATES, BAND_POINTS), np.nan) for name in MODEL_COLUMNS[2:]}
    with open(path) as handle:
        header = handle.readline().split()
        if header != MODEL_COLUMNS:
            raise MeasurementError(f"{path}: header {header}, expected {MODEL_COLUMNS}")
        for line_number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(MODEL_COLUMNS):
                raise MeasurementError(f"{path}:{line_number}: {len(fields)} fields, expected {len(MODEL_COLUMNS)}")
            # words are written in binary, b3 first, as the model bench prints them
            if len(fields[0]) != 4 or set(fields[0]) - {"0", "1"}:
                raise MeasurementError(f"{path}:{line_number}: '{fields[0]}' is not a 4-bit word")
            word = int(fields[0], 2)
            frequency = number(fields[1], f"{path}:{line_number}")
            points = np.flatnonzero(np.abs(grid - frequency) < 1e-6 * frequency)
            if len(points) != 1:
                raise MeasurementError(f"{path}:{line_number}: word {fields[0]} at {fields[1]} Hz is not on the grid")
            for name, text in zip(MODEL_COLUMNS[2:], fields[2:]):
                if not np.isnan(columns[name][int(word), points[0]]):
                    raise MeasurementError(f"{path}:{line_number}: word {fields[0]} at {fields[1]} Hz given twice")
                columns[name][int(word), points[0]] = number(text, f"{path}:{line_number}")
    missing = int(np.isnan(columns["model_db"]).sum())
    if missing:
        raise MeasurementError(f"{path}: {missing} of {STATES * BAND_POINTS} word and frequency points missing")
    return columns


# ----------------------------------------------------------------------------
#  Configurations
# ----------------------------------------------------------------------------

def read_config(path, root="."):
    """Corners, rows, benches and cells of a sign-off configuration, its includes first."""
    with open(os.path.join(root, path), "rb") as handle:
        config = tomllib.load(handle)
    includes = config.get("include", [])
    corners, specs, benches, cells, library = [], [], [], [], {}
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(include, root)
        corners += inner["corners"]
        specs += inner["specs"]
        benches += inner["benches"]
        cells += inner["cells"]
        library.update(inner["library"])
    library.update(config.get("library", {}))
    return {"corners": corners + config.get("corner", []),
            "specs": specs + config.get("spec", []),
            "benches": benches + config.get("bench", []),
            "cells": cells + config.get("cell", []),
            "library": library}


# ----------------------------------------------------------------------------
#  Worst of a set
# ----------------------------------------------------------------------------

def worst(values, sense):
    """(key, value) of the worst entry of a mapping.

    sense is "max" where the limit is an upper one, "min" where it is a lower
    one, and "magnitude" for a signed error, whose sign is kept.
    """
    if not values:
        raise MeasurementError("no value to take the worst of")
    if sense == "max":
        return max(values.items(), key=lambda item: item[1])
    if sense == "min":
        return min(values.items(), key=lambda item: item[1])
    if sense == "magnitude":
        return max(values.items(), key=lambda item: abs(item[1]))
    raise MeasurementError(f"unknown sense {sense}")
