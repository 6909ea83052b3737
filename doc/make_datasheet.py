# ============================================================================
#  make_datasheet.py       datasheet and README tables from the runs
# ============================================================================
# Writes every table between "<!-- generated: NAME -->" and
# "<!-- end generated -->" in doc/datasheet.md and README.md from the runs
# left in build/: `signoff run` of signoff/lasquad.toml, of
# signoff/lasquad_rx.toml and of every signoff/*_slice.toml, `make layout`
# and `make sensitivity`.
# Usage: .venv/bin/python doc/make_datasheet.py [--build build] [--pending signoff/pending]

import argparse
import fnmatch
import glob
import json
import os
import re
import sys
from dataclasses import dataclass

from lasquad_measure import CENTRE_HZ, LSB_DEG, STATES, MeasurementError
from lasquad_measure import sparams
from lasquad_measure.results import (BIT_DEGREES, BIT_SHARES, BITS, FIGURE_LINE, read_config, read_figures,
                                     read_values, worst)
from lasquad_measure.touchstone import band_grid, read_states

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOCKED = "signoff/lasquad.limits.toml"
OUTPUTS = ["doc/datasheet.md", "README.md"]
CHANNEL = "lasquad_rx"
MAIN_CONFIGS = ["lasquad", CHANNEL]
STAGE_SLICE = "amp_slice"

# what each bench simulates; a bench named after one bit runs its slice
SOURCES = {"sparams": "chain", "settle": "chain", "settle_0000_1111": "chain", "idle": "chain", "p1db": "chain",
           "model": "model", "ctrl": "RTL", "flow": "routed", "resistance": "extracted cores",
           "body": "extracted cores", "rx_sparams": "channel", "rx_p1db": "channel", "amp_sparams": "stage",
           "amp_startup": "stage", "amp_enable": "stage", "amp_current": "stage", "amp_noise": "stage",
           "rx_model": "model", "amp_slice": "drawn stage"}
SLICE_BENCH = re.compile(r"bit\d+")
LOGIC_BENCHES = {"ctrl", "flow"}
MODEL_FIGURES = [("phase_error_deg", "Phase error", "magnitude", "deg"),
                 ("loss_difference_db", "HP/LP loss difference", "max", "dB"),
                 ("mean_loss_db", "Mean loss", "max", "dB"),
                 ("return_loss_db", "Return loss", "min", "dB")]
CHAIN_COLUMNS = {"phase_error_deg": ("states", "chain worst state"),
                 "loss_difference_db": ("amplitude_error", "chain RMS amplitude"),
                 "mean_loss_db": ("insertion_loss", "chain loss"),
                 "return_loss_db": ("return_loss", "chain return loss")}

UNIT_DECIMALS = {"deg": 2, "dB": 2, "dBm": 2, "uA": 3, "ns": 3, "V": 3, "ohm": 2}

SIZE_LINE = re.compile(r"(\w+): (\d+\.\d+) x (\d+\.\d+) um")
P1DB_LINE = re.compile(r"word ([01]{4}): input P1dB ([-+]?\d+\.\d+) dBm")
SWING_LINE = re.compile(r"off switch (\S+) at ([-+]\d+) dBm in ([01]{4}): vds ([-+]\d+\.\d+) to ([-+]\d+\.\d+) V")
SENSITIVITY_LINE = re.compile(r"(bit\d+) (\S+)\s+(\+\d+ fF|x [\d.]+)\s+([-+]\d+\.\d+) deg")
BODY_LINE = re.compile(r"(bit\d+) body x (\S+)\s+(\d+) resistors  shift\s+(-?[\d.]+) deg  loss ([\d.]+) / ([\d.]+) dB"
                       r"  return loss ([\d.]+) / ([\d.]+) dB  loss difference ([\d.]+) dB")
BODY_SCALES = ["1", "0.001", "10"]
ARM_LINE = re.compile(r"(bit\d+)_(\w+)_(netlist_ohm|schematic_ohm|wiring_ohm|wiring_share)")
ARM_FIGURES = ("netlist_ohm", "schematic_ohm", "wiring_ohm", "wiring_share")
MARKER = re.compile(r"<!-- generated: (\w+) -->\n.*?<!-- end generated -->", re.S)


class NotBuilt:
    """A figure that is absent because its part stands in signoff/pending."""

    def __init__(self, reason):
        self.reason = reason


class NotMeasured(NotBuilt):
    """A stretch row that the run could not measure, which gates nothing."""


@dataclass
class Row:
    config: str
    name: str
    bench: str
    low: float
    high: float
    unit: str
    about: str
    corners: list
    samples: int
    statistic: str
    stretch: bool

    @property
    def sense(self):
        if self.low is not None and self.high is not None:
            return "range"
        return "max" if self.high is not None else "min"

    @property
    def limit(self):
        if self.sense == "range":
            raise MeasurementError(f"row {self.name} has two limits, and this table takes one")
        return self.high if self.sense == "max" else self.low


def source(bench):
    if SLICE_BENCH.fullmatch(bench):
        return "slice"
    if bench not in SOURCES:
        raise MeasurementError(f"bench {bench} has no source in this generator")
    return SOURCES[bench]


def row_worst(entries, row):
    """(where, value) of a row's worst entry; a two-sided row keeps its sign."""
    if row.sense != "range":
        return worst(entries, row.sense)
    if not entries:
        raise MeasurementError("no value to take the worst of")
    # nearest a bound, which is the largest magnitude for a symmetric limit
    return min(entries.items(), key=lambda item: min(item[1] - row.low, row.high - item[1]))


def row_least(entries, row):
    """(where, value) of a row's entry farthest inside its limit."""
    if row.sense != "range":
        return worst(entries, "min" if row.sense == "max" else "max")
    if not entries:
        raise MeasurementError("no value to take the least of")
    return max(entries.items(), key=lambda item: min(item[1] - row.low, row.high - item[1]))


# ----------------------------------------------------------------------------
#  Formatting
# ----------------------------------------------------------------------------

def fmt(value, unit="", signed=False):
    """A figure in the decimals of its unit, and at least two significant digits."""
    if isinstance(value, NotBuilt):
        return "not measured" if isinstance(value, NotMeasured) else "not built"
    digits = UNIT_DECIMALS.get(unit, 2)
    while 0 < abs(value) < 10.0 ** (1 - digits) and digits < 6:
        digits += 1
    value = round(value, digits) + 0.0
    return f"{value:+.{digits}f}" if signed else f"{value:.{digits}f}"


def shown(value, unit, signed=False):
    """A row's figure with its unit; a count has no unit and no decimals."""
    if isinstance(value, NotBuilt):
        return fmt(value)
    return with_unit(fmt(value, unit, signed), unit) if unit else f"{value:g}"


def shown_row(value, row):
    return shown(value, row.unit, signed=row.sense == "range")


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    if row.sense == "range":
        return with_unit(f"{row.low:g} to {row.high:g}", row.unit)
    return with_unit(f"{row.sense} {row.limit:g}", row.unit)


def listed(words):
    """Words joined as in a sentence: a, b and c."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def table(header, rows, align=None):
    """A markdown table with its columns aligned; align holds l or r a column."""
    align = align or "l" * len(header)
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(3, max(len(row[column]) for row in cells)) for column in range(len(header))]

    def line(row):
        return "| " + " | ".join(cell.rjust(width) if side == "r" else cell.ljust(width)
                                 for cell, width, side in zip(row, widths, align)) + " |"

    rule = "|" + "|".join("-" * (width + 1) + (":" if side == "r" else "-") for width, side in zip(widths, align)) + "|"
    return [line(cells[0]), rule] + [line(row) for row in cells[1:]]


def pending_note(cells):
    """The sentence that gives the reason for every figure marked not built."""
    reasons = []
    for cell in cells:
        if isinstance(cell, NotBuilt) and cell.reason not in reasons:
            reasons.append(cell.reason)
    if not reasons:
        return []
    if len(reasons) == 1:
        return ["", f"Figures marked \"not built\" stand in signoff/pending: {reasons[0]}."]
    return ["", "Figures marked \"not built\" stand in signoff/pending for these reasons:", ""] + \
        [f"- {reason}" for reason in reasons]


def not_built_text(reason):
    if isinstance(reason, NotMeasured):
        return [f"This part was not measured in the run, so the table is left out ({reason.reason})."]
    return [f"This part is not built yet, so the table is left out (signoff/pending: {reason})."]


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

def config_names(root=ROOT):
    """The shifter, the channel and every slice configuration, the slices in name order."""
    slices = glob.glob(os.path.join(root, "signoff", "*_slice.toml"))
    return MAIN_CONFIGS + sorted(os.path.basename(path).removesuffix(".toml") for path in slices)


class Run:
    def __init__(self, build, pending, root=ROOT):
        self.build = build
        self.pending = read_pending(pending)
        self.names = config_names(root)
        self.slices = self.names[len(MAIN_CONFIGS):]
        self.configs = {name: read_config(f"signoff/{name}.toml", root) for name in self.names}
        self.locked = [corner["name"] for corner in read_config(LOCKED, root)["corners"]]
        self.rows = {name: [make_row(name, spec, self.configs[name]) for spec in self.configs[name]["specs"]]
                     for name in self.names}
        self.values = {name: read_values(self.path(name, "spec", "values.csv")) for name in self.names}
        self.reports = {}
        for name in self.names:
            report = self.path(name, "report.json")
            if not os.path.isfile(report):
                raise MeasurementError(f"missing report {report}")
            with open(report) as handle:
                self.reports[name] = json.load(handle)

    def path(self, config, *parts):
        return os.path.join(self.build, "signoff", config, *parts)

    def corners(self, config="lasquad"):
        return [corner["name"] for corner in self.configs[config]["corners"]]

    def row(self, config, name):
        for row in self.rows[config]:
            if row.name == name:
                return row
        raise MeasurementError(f"signoff/{config}.toml has no row {name}")

    # pending rows and benches
    def row_pending(self, row):
        for pattern, reason in self.pending.items():
            if fnmatch.fnmatchcase(f"{row.config}:spec:{row.name}", pattern):
                return reason
        return None

    def unmeasured(self, row):
        """The run's note on a stretch row that it could not measure, or None."""
        if not row.stretch:
            return None
        for note in self.reports[row.config]["checks"]["spec"]["notes"]:
            prefix = f"stretch row {row.name}, not measured: "
            if note.startswith(prefix):
                return NotMeasured(note[len(prefix):])
        return None

    def bench_pending(self, config, bench):
        for row in self.rows[config]:
            if row.bench == bench and self.row_pending(row):
                return self.row_pending(row)
            if row.bench == bench and self.unmeasured(row):
                return self.unmeasured(row)
        return None

    # figures of a row, by corner or sample
    def entries(self, row):
        found = {where: value for (name, where), (value, _, _) in self.values[row.config].items() if name == row.name}
        reason = self.row_pending(row) or self.unmeasured(row)
        source = f"{self.path(row.config, 'spec', 'values.csv')}: row {row.name}"
        if row.samples:
            expected = 1 if row.statistic else row.samples
            if not found and reason:
                return {"": reason if isinstance(reason, NotBuilt) else NotBuilt(reason)}
            if len(found) != expected:
                raise MeasurementError(f"{source} has {len(found)} values, expected {expected}")
            return found
        unexpected = sorted(set(found) - set(row.corners))
        if unexpected:
            raise MeasurementError(f"{source} has values at {', '.join(unexpected)}, not a corner of the row")
        entries = {}
        for corner in row.corners:
            if corner in found:
                entries[corner] = found[corner]
            elif reason:
                entries[corner] = reason if isinstance(reason, NotBuilt) else NotBuilt(reason)
            else:
                raise MeasurementError(f"{source} has no value at {corner}, and the row is not pending")
        return entries

    def worst(self, row):
        entries = self.entries(row)
        measured = {where: value for where, value in entries.items() if not isinstance(value, NotBuilt)}
        if not measured:
            return "", next(iter(entries.values()))
        return row_worst(measured, row)

    def status(self, row):
        report = self.reports[row.config]["checks"]["spec"]
        built = not isinstance(self.worst(row)[1], NotBuilt)
        if not built:
            missing = self.worst(row)[1]
            if isinstance(missing, NotMeasured):
                return f"not measured (stretch): {missing.reason}"
            return f"not yet built: {self.row_pending(row)}"
        if row.stretch:
            for note in report["notes"]:
                match = re.match(rf"stretch row {row.name}, (met|missed) on ", note)
                if match:
                    return f"{match.group(1)} (stretch)"
        for item in report["items"]:
            if item["name"] == row.name:
                if item["status"] == "pass":
                    return "met"
                return "missed, pending" if "pending" in item else "missed"
        raise MeasurementError(f"{self.path(row.config, 'report.json')} holds no verdict on row {row.name}")

    # a figure of a bench log at one corner
    def log_figures(self, bench, corner, config="lasquad"):
        folder = self.path(config, "spec", bench, corner)
        entries = [entry for entry in self.configs[config]["benches"] if entry["name"] == bench]
        if entries:
            log = "command.log" if "command" in entries[0] else "post.log"
        else:
            log = "command.log" if os.path.isfile(os.path.join(folder, "command.log")) else "post.log"
        if os.path.isfile(os.path.join(folder, log)):
            return read_figures(os.path.join(folder, log))
        reason = self.bench_pending(config, bench)
        if reason:
            return reason if isinstance(reason, NotBuilt) else NotBuilt(reason)
        if not entries:
            raise MeasurementError(f"signoff/{config}.toml has no bench {bench}, and none of its rows is pending")
        raise MeasurementError(f"missing log {os.path.join(folder, log)}")

    def log_figure(self, bench, corner, name, config="lasquad"):
        figures = self.log_figures(bench, corner, config)
        if isinstance(figures, NotBuilt):
            return figures
        if name not in figures:
            raise MeasurementError(f"{self.path(config, 'spec', bench, corner)}: no figure {name}")
        return figures[name]

    def value(self, config, name, corner):
        return self.entries(self.row(config, name))[corner]


def read_pending(path):
    pending = {}
    with open(path) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                if not reason.strip():
                    raise MeasurementError(f"{path}: {key} has no reason")
                pending[key] = reason.strip()
    return pending


def make_row(config, spec, configuration):
    if "min" not in spec and "max" not in spec:
        raise MeasurementError(f"row {spec['name']} has no limit")
    low, high = (float(spec[sense]) if sense in spec else None for sense in ("min", "max"))
    if low is not None and high is not None and not low < high:
        raise MeasurementError(f"row {spec['name']}: min {low:g} is not below max {high:g}")
    bench = spec["figure"].partition(".")[0]
    try:
        source(bench)
    except MeasurementError as error:
        raise MeasurementError(f"row {spec['name']}: {error}") from None
    return Row(config=config, name=spec["name"], bench=bench, low=low, high=high,
               unit=spec.get("unit", ""), about=spec.get("about", spec["name"]),
               corners=spec.get("corners") or [corner["name"] for corner in configuration["corners"]],
               samples=spec.get("samples", 0), statistic=spec.get("statistic", ""), stretch=spec.get("stretch", False))


# ----------------------------------------------------------------------------
#  Operating conditions
# ----------------------------------------------------------------------------

def corners_block(run):
    lines = ["The corners below are those of `signoff/lasquad.toml`. The first four are the locked corners of "
             "the specification, the others the crossings of MOS against passive corners, and every row without "
             "a corner list of its own is judged at all of them.", ""]
    rows = []
    for corner in run.configs["lasquad"]["corners"]:
        passives = {corner.get("res", "typ"), corner.get("cap", "typ")}
        rows.append([corner["name"], "locked" if corner["name"] in run.locked else "crossing", corner["process"],
                     f"{corner['vdd']:.2f} V", f"{corner.get('params', {}).get('vdd_logic', corner['vdd']):.2f} V",
                     f"{corner['temp']} C", " and ".join(sorted(passives))])
    return lines + table(["Corner", "Kind", "Process", "vdd", "vdd_logic", "Temperature", "Passives"],
                         rows, "lllrrrl")


# ----------------------------------------------------------------------------
#  Electrical characteristics
# ----------------------------------------------------------------------------

def summary_rows(run, rows):
    lines = []
    for row in rows:
        where, value = run.worst(row)
        lines.append([row.name, row.about, limit_text(row), shown_row(value, row), where, source(row.bench),
                      row.config, run.status(row)])
    return lines


def verdicts_text(run, names):
    """The runs of names and the verdict that each ended in, as one clause."""
    runs = [f"`signoff run signoff/{name}.toml`" for name in names]
    verdicts = [f"SIGNOFF {run.reports[name]['verdict']}" for name in names]
    return listed([f"{runs[0]} ended in {verdicts[0]}"] +
                  [f"{text} in {verdict}" for text, verdict in zip(runs[1:], verdicts[1:])])


def summary_block(run):
    rows = [row for name in run.names for row in run.rows[name]]
    lines = ["The table below holds every row of the specification with the worst figure over its corners or "
             f"samples, and a two-sided row the figure nearest a limit with its sign. {verdicts_text(run, run.names)}. "
             "Run names the configuration, Source the netlist (section 4.1), and Status is the verdict of that run.",
             ""]
    return lines + table(["Row", "Description", "Limit", "Worst", "At", "Source", "Run", "Status"],
                         summary_rows(run, rows), "llrrllll")


def corner_rows(run):
    every = run.corners()
    return [row for row in run.rows["lasquad"] if not row.samples and row.corners == every]


def by_corner_block(run):
    rows = corner_rows(run)
    lines = ["The table below holds every row that is judged at all corners, by corner, from "
             "`signoff run signoff/lasquad.toml`. Columns are named by row as in section 4.2.", ""]
    cells = []
    for corner in run.corners():
        cells.append([corner] + [run.value("lasquad", row.name, corner) for row in rows])
    header = ["Corner"] + [with_unit(row.name, f"({row.unit})" if row.unit else "") for row in rows]
    body = [[line[0]] + [fmt(value, row.unit, signed=row.sense == "range") for value, row in zip(line[1:], rows)]
            for line in cells]
    lines += table(header, body, "l" + "r" * len(rows))
    return lines + pending_note([value for line in cells for value in line[1:]])


def words_block(run):
    folder = run.path("lasquad", "spec", "sparams", "tt")
    lines = ["The table below holds every word at tt across the band, reduced by the measurement package from the "
             "Touchstone files of the sparams bench of `signoff run signoff/lasquad.toml` (source chain).", ""]
    states = read_states(folder, "state_{:04b}.s2p", STATES, band_grid())
    errors = sparams.state_phase_errors(states)
    centre = sparams.centre_index(states[0], CENTRE_HZ)
    rows = []
    for word, network in enumerate(states):
        band_error = errors[word][abs(errors[word]).argmax()]
        figures = [word * LSB_DEG - errors[word, centre], errors[word, centre], band_error,
                   -sparams.s21_db(network)[centre], sparams.return_loss_db(network).min()]
        figures = [round(float(value), 2) + 0.0 for value in figures]
        rows.append([f"{word:04b}", f"{word * LSB_DEG:.1f}", f"{figures[0]:.2f}", f"{figures[1]:+.2f}",
                     f"{figures[2]:+.2f}", f"{figures[3]:.2f}", f"{figures[4]:.2f}"])
    header = ["Word", "Ideal lag (deg)", "Lag at 12.2 GHz (deg)", "Error at 12.2 GHz (deg)",
              "Worst error in band (deg)", "Loss at 12.2 GHz (dB)", "Return loss, worst in band (dB)"]
    return lines + table(header, rows, "lrrrrrr")


def open_block(run):
    if not run.pending:
        return ["Nothing stands in signoff/pending."]
    lines = ["The table below lists every item that stands in signoff/pending, with its reason.", ""]
    return lines + table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in run.pending.items()])


# ----------------------------------------------------------------------------
#  Error budget across the bits
# ----------------------------------------------------------------------------

def model_grid(run, name):
    """{corner: {bit: value}} of one per-bit figure of the model bench."""
    return {corner: {bit: run.log_figure("model", corner, f"{bit}_{name}") for bit in BITS} for corner in run.corners()}


def all_not_built(cells):
    cells = list(cells)
    return cells and all(isinstance(cell, NotBuilt) for cell in cells)


def budget_block(run):
    grids = {name: model_grid(run, name) for name, _, _, _ in MODEL_FIGURES}
    cells = [value for grid in grids.values() for line in grid.values() for value in line.values()]
    if all_not_built(cells):
        return not_built_text(cells[0].reason)
    lines = ["The table below holds each bit's worst figure over the corners against its share of the error "
             "budget. The figures come from the block runs of the model bench of `signoff run "
             "signoff/lasquad.toml`, each bit alone with its driver at the corner and its drawn cells extracted as "
             "in the chain. The return-loss share is set from the chain at each corner, so the "
             "chain's worst return loss stands beside it.", ""]
    rows = []
    for bit in reversed(BITS):
        for name, title, sense, unit in MODEL_FIGURES:
            measured = {corner: line[bit] for corner, line in grids[name].items() if not isinstance(line[bit], NotBuilt)}
            corner, value = worst(measured, sense) if measured else ("", NotBuilt(""))
            share = BIT_SHARES[bit].get(name)
            rows.append([f"{BIT_DEGREES[bit]:g}", title, "from the chain" if share is None else f"{share:g} {unit}",
                         with_unit(fmt(value, unit, signed=sense == "magnitude"), unit), corner])
    chain = run.row("lasquad", "return_loss")
    corner, value = run.worst(chain)
    rows.append(["chain", "Return loss", limit_text(chain), shown_row(value, chain), corner])
    lines += table(["Bit (deg)", "Figure", "Share", "Worst", "At"], rows, "lllrl")
    return lines + pending_note(cells)


def budget_corners_block(run):
    lines = []
    titles = {"phase_error_deg": "signed worst phase-shift error across the band (deg)",
              "loss_difference_db": "worst HP/LP loss difference across the band (dB)",
              "mean_loss_db": "mean loss of the two states (dB)",
              "return_loss_db": "worst return loss of either state and port across the band (dB)"}
    for name, _, sense, unit in MODEL_FIGURES:
        grid = model_grid(run, name)
        cells = [value for line in grid.values() for value in line.values()]
        if all_not_built(cells):
            return not_built_text(cells[0].reason)
        chain_row, chain_title = CHAIN_COLUMNS[name]
        lines += [f"The table below holds each bit's {titles[name]} by corner from the model bench, with the "
                  f"{chain_title} of the sparams bench ({chain_row}) at the same corner.", ""]
        rows = []
        for corner, line in grid.items():
            rows.append([corner] + [fmt(line[bit], unit, signed=sense == "magnitude") for bit in BITS]
                        + [fmt(run.value("lasquad", chain_row, corner), run.row("lasquad", chain_row).unit)])
        lines += table(["Corner"] + BITS + [chain_row], rows, "lrrrrr") + pending_note(cells) + [""]
    return lines[:-1]


# ----------------------------------------------------------------------------
#  Mismatch, switching and linearity
# ----------------------------------------------------------------------------

def mismatch_block(run):
    lines = ["The table below holds every mismatch row, each from fixed seeds at tt. A row without a statistic "
             "must hold in every sample, so its worst and least samples are given.", ""]
    rows = []
    for config in run.names:
        for row in run.rows[config]:
            if not row.samples:
                continue
            entries = run.entries(row)
            first = next(iter(entries.values()))
            if isinstance(first, NotBuilt):
                figure, least = fmt(first), ""
            elif row.statistic:
                figure, least = shown_row(first, row), ""
            else:
                where, value = row_worst(entries, row)
                low_where, low = row_least(entries, row)
                figure, least = f"{shown_row(value, row)} ({where})", f"{shown_row(low, row)} ({low_where})"
            rows.append([row.name, row.config, source(row.bench), str(row.samples),
                         row.statistic or "every sample", figure, least, limit_text(row)])
    return lines + table(["Row", "Run", "Source", "Samples", "Statistic", "Figure", "Least", "Limit"],
                         rows, "lllrlrrr")


def switching_block(run):
    names = ["transition_error_deg"] + [f"{bit}_tau_ns" for bit in BITS]
    grid = {corner: [run.log_figure("model", corner, name) for name in names] for corner in run.corners()}
    cells = [value for line in grid.values() for value in line]
    if all_not_built(cells):
        return not_built_text(cells[0].reason)
    lines = ["The table below holds, by corner, the phase error that the model prints for its timed state "
             "change (transition_error_deg) and the gate time constant that it takes for each bit from the "
             "block transient, from the model bench of `signoff run signoff/lasquad.toml` (source model).", ""]
    header = ["Corner", "Transition error (deg)"] + [f"{bit} tau (ns)" for bit in BITS]
    units = ["deg"] + ["ns"] * len(BITS)
    body = [[corner] + [fmt(value, unit) for value, unit in zip(line, units)] for corner, line in grid.items()]
    lines += table(header, body, "lrrrrr")
    return lines + pending_note(cells)


def linearity_block(run):
    figures = run.log_figures("p1db", "tt")
    if isinstance(figures, NotMeasured):
        return not_built_text(figures)
    if isinstance(figures, NotBuilt):
        return not_built_text(figures.reason)
    path = run.path("lasquad", "spec", "p1db", "tt", "post.log")
    compression, swings = [], []
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            text = line.rstrip("\n")
            if P1DB_LINE.fullmatch(text):
                compression.append(P1DB_LINE.fullmatch(text).groups())
            elif SWING_LINE.fullmatch(text):
                swings.append(SWING_LINE.fullmatch(text).groups())
            elif " = " not in text:
                raise MeasurementError(f"{path}:{line_number}: unexpected line '{text}'")
    if not compression or not swings:
        raise MeasurementError(f"{path}: {len(compression)} compression and {len(swings)} swing lines")
    lines = ["The table below holds the input 1 dB compression point of each word swept, from the 12.2 GHz "
             "transient power sweep of the p1db bench at tt in `signoff run signoff/lasquad.toml` (source chain).", ""]
    lines += table(["Word", "Input P1dB (dBm)"], [[word, f"{float(value):+.2f}"] for word, value in compression], "lr")
    power, word = swings[0][1], swings[0][2]
    lines += ["", f"The table below holds the drain-source swing of every switch that is off in word {word}, over the "
              f"last nanosecond of the same bench at {power} dBm input.", ""]
    rows = [[f"`{name}`", f"{float(low):+.3f}", f"{float(high):+.3f}"] for name, _, _, low, high in swings]
    return lines + table(["Switch", "Vds least (V)", "Vds greatest (V)"], rows, "lrr")


# ----------------------------------------------------------------------------
#  Control register and layout
# ----------------------------------------------------------------------------

def register_block(run):
    lines = ["The table below holds the rows of the control register from the ctrl and flow benches of "
             "`signoff run signoff/lasquad.toml`. Neither bench has a process corner, so each row is given once.", ""]
    rows = [row for row in run.rows["lasquad"] if row.bench in LOGIC_BENCHES]
    return lines + table(["Row", "Description", "Limit", "Value", "At", "Source", "Run", "Status"],
                         summary_rows(run, rows), "llrrllll")


def read_sizes(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}: run make layout")
    sizes = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            match = SIZE_LINE.fullmatch(line.rstrip("\n"))
            if not match:
                raise MeasurementError(f"{path}:{line_number}: unexpected line '{line.rstrip()}'")
            if match.group(1) in sizes:
                raise MeasurementError(f"{path}:{line_number}: {match.group(1)} given twice")
            sizes[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if not sizes:
        raise MeasurementError(f"{path}: no cell")
    return sizes


def parasitics(entry, config):
    return entry.get("parasitics", config["library"].get("parasitics", "c")) or "c"


def listed_cells(config):
    return config["library"].get("cells", []) + [entry["name"] for entry in config["cells"]]


def cell_entry(config, cell):
    entries = [entry for entry in config["cells"] if entry["name"] == cell]
    return entries[0] if entries else {}


def chain_cells(run, config="lasquad"):
    """The cells that a configuration simulates from their layout, as a phrase."""
    entries = run.configs[config]
    drawn = [entry for entry in entries["cells"] if entry.get("layout")]
    if not drawn:
        raise MeasurementError(f"signoff/{config}.toml lists no cell with a layout")
    resistive = [f"`{entry['name']}`" for entry in drawn if parasitics(entry, entries) == "rc"]
    capacitive = [f"`{entry['name']}`" for entry in drawn if parasitics(entry, entries) != "rc"]
    first = resistive or capacitive
    text = f"{listed(first)} extracted from {'its' if len(first) == 1 else 'their'} layout with " + \
        ("wire resistance" if resistive else "capacitance only")
    if resistive and capacitive:
        text += f" and {listed(capacitive)} with capacitance only"
    return text


def core_order(cell):
    return -BIT_DEGREES.get(cell.removesuffix("_core"), 0.0), cell


def cell_owners(run, sizes, size_path):
    """{cell: the first slice configuration in name order that lists it}, one for every drawn cell."""
    owners = {}
    for name in run.slices:
        for cell in listed_cells(run.configs[name]):
            owners.setdefault(cell, name)
    unlisted = sorted(set(sizes) - set(owners))
    if unlisted:
        raise MeasurementError(f"{size_path}: {', '.join(unlisted)} drawn, but listed by no slice configuration")
    undrawn = sorted(set(owners) - set(sizes))
    if undrawn:
        raise MeasurementError(f"{size_path}: no size of {', '.join(undrawn)}, which a slice configuration lists")
    return owners


def cell_row(run, cell, owner, sizes):
    """Size, checks, wiring and extraction of one drawn cell from the run of its slice configuration."""
    report = run.reports[owner]
    where = run.path(owner, "report.json")
    verdicts = {}
    for check in ("drc", "lvs", "pex"):
        items = [item for item in report["checks"].get(check, {}).get("items", []) if item["name"] == cell]
        if len(items) != 1:
            raise MeasurementError(f"{where}: {len(items)} {check} items for {cell}, expected 1")
        verdicts[check] = items[0]
    area = report.get("figures", {}).get(f"{cell}.area_um2")
    wiring = report.get("figures", {}).get(f"{cell}.wiring_fF")
    if area is None or wiring is None:
        raise MeasurementError(f"{where}: no area or wiring figure of {cell}")

    # the shifter and the channel must extract a cell as its slice does, or the column would hold for one only
    kind = parasitics(cell_entry(run.configs[owner], cell), run.configs[owner])
    for config in MAIN_CONFIGS:
        entry = cell_entry(run.configs[config], cell)
        if entry.get("layout") and parasitics(entry, run.configs[config]) != kind:
            raise MeasurementError(f"{cell}: parasitics {kind} in signoff/{owner}.toml but "
                                   f"{parasitics(entry, run.configs[config])} in signoff/{config}.toml")

    width, height = sizes[cell]
    return [f"`{cell}`", f"{width:.2f}", f"{height:.2f}", f"{area:.0f}",
            f"{verdicts['drc']['status']}, {verdicts['drc']['text']}",
            f"{verdicts['lvs']['status']}, {verdicts['lvs']['text']}", f"{wiring:.1f}",
            "yes" if kind == "rc" else "no", owner]


CELL_HEADER = ["Cell", "Width (um)", "Height (um)", "Area (um2)", "DRC", "LVS", "Wiring (fF)", "Wire resistance", "Run"]
CELL_ALIGN = "lrrrllrll"


def slice_block(run):
    """Every drawn cell, checked by the first slice configuration in name order that lists it."""
    size_path = os.path.join(run.build, "layout", "size.txt")
    sizes = read_sizes(size_path)
    owners = cell_owners(run, sizes, size_path)
    rows = [cell_row(run, cell, owners[cell], sizes) for cell in sorted(sizes, key=core_order)]
    sources = sorted({source(row.bench) for name in run.slices for row in run.rows[name]})
    lines = ["The table below holds every drawn cell. Width and height are those of the layout drawn by "
             "`make layout`. Area, checks and wiring capacitance come from the slice configuration under Run, "
             "the first in name order that lists the cell, and Wire resistance says whether its extraction holds "
             f"the resistance of the wiring as well as its capacitance. {verdicts_text(run, run.slices)} "
             f"({'source' if len(sources) == 1 else 'sources'} {listed(sources)}).", ""]
    return lines + table(CELL_HEADER, rows, CELL_ALIGN)


def read_arms(path):
    """{(core, arm): {figure: value}} of a resistance log, and its worst_wiring_share."""
    figures = read_figures(path)
    arms = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            match = FIGURE_LINE.fullmatch(line.rstrip("\n"))
            if not match or match.group(1) == "worst_wiring_share":
                continue
            arm = ARM_LINE.fullmatch(match.group(1))
            if not arm:
                raise MeasurementError(f"{path}:{line_number}: unexpected figure {match.group(1)}")
            core, name, figure = arm.groups()
            arms.setdefault((f"{core}_core", name), {})[figure] = figures[match.group(1)]
    if not arms:
        raise MeasurementError(f"{path}: no arm")
    if "worst_wiring_share" not in figures:
        raise MeasurementError(f"{path}: no worst_wiring_share")

    # printed to four digits, so each check allows a few parts in ten thousand
    for (core, name), found in arms.items():
        missing = [figure for figure in ARM_FIGURES if figure not in found]
        if missing:
            raise MeasurementError(f"{path}: arm {name} of {core} has no {', '.join(missing)}")
        netlist, schematic, wiring, share = (found[figure] for figure in ARM_FIGURES)
        if not schematic > 0:
            raise MeasurementError(f"{path}: arm {name} of {core} reads {schematic:g} ohm on the schematic")
        if abs(wiring - (netlist - schematic)) > 1e-3 * (abs(netlist) + abs(schematic)):
            raise MeasurementError(f"{path}: arm {name} of {core}, wiring {wiring:g} ohm is not "
                                   f"{netlist:g} - {schematic:g} ohm")
        if abs(share - wiring / schematic) > 2e-3 * abs(share) + 1e-6:
            raise MeasurementError(f"{path}: arm {name} of {core}, share {share:g} is not "
                                   f"{wiring:g} / {schematic:g} ohm")
    return arms, figures["worst_wiring_share"]


def wiring_block(run):
    row = run.row("lasquad", "arm_wiring")
    path = run.path("lasquad", "spec", "resistance", "tt", "command.log")
    if not os.path.isfile(path) and run.row_pending(row):
        return not_built_text(run.row_pending(row))
    arms, printed = read_arms(path)
    (core, name), found = max(arms.items(), key=lambda item: (item[1]["wiring_share"], item[0]))
    if abs(printed - found["wiring_share"]) > 1e-3 * abs(printed) + 1e-4:
        raise MeasurementError(f"{path}: worst_wiring_share {printed:g}, but arm {name} of {core} "
                               f"has {found['wiring_share']:g}")

    rows = []
    for (cell, arm), figures in sorted(arms.items(), key=lambda item: (core_order(item[0][0]), item[0][1])):
        rows.append([f"`{cell}`", f"`{arm}`"] + [fmt(figures[figure], "ohm") for figure in ARM_FIGURES[:3]]
                    + [f"{figures['wiring_share']:.3f}", "yes" if figures["wiring_share"] <= row.limit else "no"])
    config = run.configs["lasquad"]
    cores = [entry["name"] for entry in config["cells"]
             if re.fullmatch(r"bit\d+_core", entry["name"]) and entry.get("layout")]
    absent = [cell for cell in cores if cell not in {core for core, _ in arms}]
    if absent:
        raise MeasurementError(f"{path}: no arm of {', '.join(absent)}")
    extracted = [f"`{cell}`" for cell in cores]
    drawn = (f"The drawn cores {listed(extracted)} are measured, each extracted from its layout. A core that is "
             "still schematic has no wiring of its own." if extracted else
             "No core is drawn, so no arm is measured.")
    lines = ["The table below holds the DC resistance of every switched arm at tt, port to port through its on "
             "switch, from the resistance bench of `signoff run signoff/lasquad.toml` (source extracted cores). "
             "Each arm is read on the netlist that the chain simulates and on the core's schematic, whose arm is "
             "the switch's own Ron. The wiring is their difference, and its share is taken of that Ron. "
             f"{drawn}", ""]
    lines += table(["Core", "Arm", "Netlist (ohm)", "Schematic (ohm)", "Wiring (ohm)", "Share of Ron",
                    f"Within {row.limit:g}"], rows, "llrrrrl")
    return lines + ["", f"The worst arm is `{name}` of `{core}`, whose wiring adds {found['wiring_share']:.3f} of "
                    f"its switch's Ron against the limit of {row.limit:g} (row arm_wiring)."]


def sensitivity_block(run):
    path = os.path.join(run.build, "signoff", "lasquad.sim.sensitivity", "spec", "sensitivity", "tt", "command.log")
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}: run make sensitivity")
    rows = []
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            text = line.rstrip("\n")
            match = SENSITIVITY_LINE.fullmatch(text)
            if match:
                bit, node, change, shift = match.groups()
                # nodes of the extracted core that carry no device terminal read zero
                if not (node.startswith("net_") and abs(float(shift)) < 0.0005):
                    rows.append([bit, node, change, shift])
            elif " = " not in text:
                raise MeasurementError(f"{path}:{line_number}: unexpected line '{text}'")
    read_figures(path)
    missing = [bit for bit in BITS if bit not in {row[0] for row in rows}]
    if missing:
        raise MeasurementError(f"{path}: no line of {', '.join(missing)}")
    lines = ["The table below holds the change of each bit's shift at 12.2 GHz for 2 fF added to one core node, "
             "and for every ground estimate of the wrapper at 1.5 times, from `make sensitivity` at tt. A drawn core "
             "takes the capacitor at each of its ports, one node a net, and nodes that carry no device terminal "
             "read 0.000 degree and are left out.", ""]
    return lines + table(["Bit", "Node or estimate", "Change", "Shift (deg)"], rows, "lllr")


def body_block(run):
    row = run.row("lasquad", "body_shift")
    path = run.path("lasquad", "spec", "body", "tt", "command.log")
    if not os.path.isfile(path) and run.row_pending(row):
        return not_built_text(run.row_pending(row))
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}")
    figures = read_figures(path)
    found = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            text = line.rstrip("\n")
            match = BODY_LINE.fullmatch(text)
            if match:
                bit, scale = match.group(1), match.group(2)
                if (bit, scale) in found:
                    raise MeasurementError(f"{path}:{line_number}: {bit} at x {scale} given twice")
                found[(bit, scale)] = match.groups()[2:]
            elif " = " not in text:
                raise MeasurementError(f"{path}:{line_number}: unexpected line '{text}'")
    bits = sorted({bit for bit, _ in found}, key=lambda bit: core_order(bit + "_core"))
    if not bits:
        raise MeasurementError(f"{path}: no body run")
    rows = []
    for bit in bits:
        missing = [scale for scale in BODY_SCALES if (bit, scale) not in found]
        if missing:
            raise MeasurementError(f"{path}: {bit} has no run at x {', '.join(missing)}")
        for name in ("shift_move_deg", "return_loss_move_db", "loss_difference_move_db"):
            if f"{bit}_body_{name}" not in figures:
                raise MeasurementError(f"{path}: no figure {bit}_body_{name}")
        for scale in BODY_SCALES:
            count, shift, loss_hp, loss_lp, return_hp, return_lp, difference = found[(bit, scale)]
            rows.append([bit, f"x {scale}", count, shift, loss_hp, loss_lp, return_hp, return_lp, difference])
    config = run.configs["lasquad"]
    cores = [entry["name"].removesuffix("_core") for entry in config["cells"]
             if re.fullmatch(r"bit\d+_core", entry["name"]) and entry.get("layout")]
    absent = [bit for bit in cores if bit not in bits]
    if absent:
        raise MeasurementError(f"{path}: no body run of {', '.join(absent)}")
    lines = ["The table below holds each drawn bit alone with its driver at tt, from the body bench of "
             "`signoff run signoff/lasquad.toml` (source extracted cores). Every resistor of the extracted core "
             "whose two nodes are both vss nodes is the network from the switch bodies to vss. It is taken as "
             "extracted, shorted (x 0.001) and at ten times. Shift is at 12.2 GHz, loss at 12.2 GHz, return "
             "loss the worst across the band taken up to 20 dB, and loss difference the largest across the band.",
             ""]
    lines += table(["Bit", "Body network", "Resistors", "Shift (deg)", "HP loss (dB)", "LP loss (dB)",
                    "HP return loss (dB)", "LP return loss (dB)", "Loss difference (dB)"], rows, "llrrrrrrr")
    moves = []
    for bit in bits:
        moves.append([bit, fmt(figures[f"{bit}_body_shift_move_deg"], "deg"),
                      fmt(BIT_SHARES[bit]["phase_error_deg"] / 3, "deg"),
                      fmt(figures[f"{bit}_body_return_loss_move_db"], "dB"),
                      fmt(figures[f"{bit}_body_loss_difference_move_db"], "dB")])
    lines += ["", "The largest move of each bit from the run as extracted is given below against its bounds: a third "
              "of the bit's phase share, 1.5 dB of return loss in either state and 0.1 dB of loss difference "
              "(rows body_shift, body_return_loss and body_loss_difference).", ""]
    return lines + table(["Bit", "Shift move (deg)", "Third of share (deg)", "Return-loss move (dB)",
                          "Loss-difference move (dB)"],
                         moves, "lrrrr")


# ----------------------------------------------------------------------------
#  Gain stage and receive channel
# ----------------------------------------------------------------------------

def channel_run(run):
    return f"`signoff run signoff/{CHANNEL}.toml`, which ended in SIGNOFF {run.reports[CHANNEL]['verdict']}"


def channel_corner_rows(run):
    every = run.corners(CHANNEL)
    return [row for row in run.rows[CHANNEL] if not row.samples and row.corners == every]


def rx_by_corner_block(run):
    rows = channel_corner_rows(run)
    corners = run.corners(CHANNEL)
    lines = ["The table below holds every row of the channel and the stage that is judged at all corners, by "
             f"corner, from {channel_run(run)}. Source names the netlist (section 4.1), and the worst corner of "
             "each row is given in section 4.2.", ""]
    cells, body = [], []
    for row in rows:
        values = [run.value(CHANNEL, row.name, corner) for corner in corners]
        cells += values
        body.append([row.name, source(row.bench), limit_text(row)] +
                    [fmt(value, row.unit, signed=row.sense == "range") for value in values])
    lines += table(["Row", "Source", "Limit"] + corners, body, "lll" + "r" * len(corners))
    return lines + pending_note(cells)


def rx_typical_block(run):
    judged = {row.name for row in channel_corner_rows(run)}
    rows = [row for row in run.rows[CHANNEL] if row.name not in judged]
    lines = ["The table below holds the rows of the channel and the stage that are judged at fewer corners, each "
             f"with its figure, from {channel_run(run)}.", ""]
    return lines + table(["Row", "Description", "Limit", "Value", "At", "Source", "Run", "Status"],
                         summary_rows(run, rows), "llrrllll")


def drawn_stage_block(run):
    size_path = os.path.join(run.build, "layout", "size.txt")
    sizes = read_sizes(size_path)
    owners = cell_owners(run, sizes, size_path)
    cells = [cell for cell in dict.fromkeys(listed_cells(run.configs[STAGE_SLICE])) if owners.get(cell) == STAGE_SLICE]
    if not cells:
        raise MeasurementError(f"signoff/{STAGE_SLICE}.toml lists no cell that it checks first")
    lines = [f"The table below holds the rows of the drawn core from `signoff run signoff/{STAGE_SLICE}.toml`, "
             f"which ended in SIGNOFF {run.reports[STAGE_SLICE]['verdict']} (source drawn stage).", ""]
    lines += table(["Row", "Description", "Limit", "Value", "At", "Source", "Run", "Status"],
                   summary_rows(run, run.rows[STAGE_SLICE]), "llrrllll")
    lines += ["", "The table below holds the drawn core's size from `make layout`, and its checks and wiring "
              "capacitance from the same run.", ""]
    return lines + table(CELL_HEADER, [cell_row(run, cell, STAGE_SLICE, sizes) for cell in cells], CELL_ALIGN)


# ----------------------------------------------------------------------------
#  README
# ----------------------------------------------------------------------------

def headline_block(run):
    rows = [row for row in run.rows["lasquad"] if row.bench not in LOGIC_BENCHES]
    lines = ["The table below holds the worst figure of each row over its corners or samples, from "
             f"`signoff run signoff/lasquad.toml`, which ended in SIGNOFF {run.reports['lasquad']['verdict']}. "
             f"Source chain is the schematic with {chain_cells(run)}, slice each drawn bit with its driver alone, "
             "extracted cores the DC resistance of the cores' switched arms, and model the real-number model "
             "against the chain.", ""]
    body = [[line[1], line[2], line[3], line[4], line[5], line[7]] for line in summary_rows(run, rows)]
    return lines + table(["Row", "Limit", "Worst", "At", "Source", "Status"], body, "lrrlll")


def headline_rx_block(run):
    lines = ["The table below holds the worst figure of each row of the receive channel over its corners, from "
             f"{channel_run(run)}. Source channel is `lasquad_rx` with {chain_cells(run, CHANNEL)}, stage the "
             "gain stage alone between 50 ohm ports, and model the real-number model against the channel.", ""]
    body = [[line[1], line[2], line[3], line[4], line[5], line[7]] for line in summary_rows(run, run.rows[CHANNEL])]
    return lines + table(["Row", "Limit", "Worst", "At", "Source", "Status"], body, "lrrlll")


BLOCKS = {"corners": corners_block, "summary": summary_block, "by_corner": by_corner_block,
          "words": words_block, "open": open_block, "budget": budget_block,
          "budget_corners": budget_corners_block, "mismatch": mismatch_block, "switching": switching_block,
          "linearity": linearity_block, "register": register_block, "slice": slice_block, "wiring": wiring_block,
          "sensitivity": sensitivity_block, "body": body_block, "rx_by_corner": rx_by_corner_block,
          "rx_typical": rx_typical_block, "drawn_stage": drawn_stage_block, "headline": headline_block,
          "headline_rx": headline_rx_block}


# ----------------------------------------------------------------------------
#  Writing
# ----------------------------------------------------------------------------

def generate(build, pending, root=ROOT):
    run = Run(build, pending, root)
    return {name: "\n".join(block(run)) for name, block in BLOCKS.items()}


def fill(text, blocks, name="text"):
    """Replace the body of every generated marker pair of text with its block."""
    found = MARKER.findall(text)
    unknown = [block for block in found if block not in blocks]
    if unknown:
        raise MeasurementError(f"{name}: no generator for block {', '.join(unknown)}")
    if text.count("<!-- generated:") != len(found) or text.count("<!-- end generated -->") != len(found):
        raise MeasurementError(f"{name}: a generated marker has no partner")
    return MARKER.sub(lambda match: f"<!-- generated: {match.group(1)} -->\n{blocks[match.group(1)]}\n"
                      "<!-- end generated -->", text), found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make_datasheet")
    parser.add_argument("--build", default=os.path.join(ROOT, "build"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    arguments = parser.parse_args(argv)
    try:
        blocks = generate(arguments.build, arguments.pending)
        texts = {}
        used = set()
        for output in OUTPUTS:
            with open(os.path.join(ROOT, output)) as handle:
                texts[output], found = fill(handle.read(), blocks, output)
            used.update(found)
        unused = sorted(set(blocks) - used)
        if unused:
            raise MeasurementError(f"no marker for block {', '.join(unused)}")
    except KeyError as error:
        print(f"make_datasheet: a run's report.json has no entry {error}", file=sys.stderr)
        return 1
    except (MeasurementError, OSError, ValueError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    for output, text in texts.items():
        with open(os.path.join(ROOT, output), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
