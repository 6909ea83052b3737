# ============================================================================
#  model.py                model bench: blocks, model and chain
# ============================================================================
# Usage: python -m lasquad_measure.model [--channel] [--blocks PATH] (as the
# command of a bench listing the bit cores, drv and ind_q15, and with
# --channel lasquad_amp_core too, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_VDD set). With --channel the gain stage follows the
# bits in the model and the transistor channel is the reference. With
# --blocks it only runs the blocks and writes the model's block file.

import argparse
import os
import subprocess
import sys

import numpy as np

from . import BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ, STATES, MeasurementError
from .dcpath import SWITCH_MODELS, read_subcircuits
from .demod import read_columns
from .ngspice import bench_deck, run_spice
from .sparams import bit_figures, centre_index, wrap_deg
from .touchstone import band_grid, read_two_port

# bit, word bit and nominal shift
BITS = [("bit22", 0, 22.5), ("bit45", 1, 45.0), ("bit90", 2, 90.0), ("bit180", 3, 180.0)]
WRAPPERS = [bit for bit, _, _ in BITS]

MODEL_SOURCES = ["model/lasquad_complex.sv", "model/lasquad_model.sv", "model/model_sweep.sv"]
MODEL_TOP     = "model_sweep"
EDGE_WORDS    = ["1000", "0111", "0000", "1111", "0000"]

# gate transients, word pins up at GATE_RISE_S and down at GATE_FALL_S
EDGE_S         = 100e-12
GATE_RISE_S    = 1e-9
GATE_FALL_S    = 31e-9
GATE_STOP_S    = 61e-9
GATE_FRACTION  = 1 - np.exp(-1)
GATE_MIN_SWING = 0.5              # of vdd

# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

GATE_STAGE = """* {bit}
rword_{bit}  sword      b_{bit}    50
rin_{bit}    in_{bit}   0          50
rout_{bit}   out_{bit}  0          50
xdrv_{bit}   b_{bit}    hp_{bit}   lp_{bit}  vdd  0  drv
x{bit}       in_{bit}   out_{bit}  hp_{bit}  lp_{bit}  0  {bit}
"""

GATE_DECK = """Lasquad model bench, gate transients
{includes}

.option method=gear reltol=1e-4

* word pins through 50 ohm, 100 ps edges
vword  sword  0  pwl(0 0  {rise:.4g} 0  {rise_end:.4g} {{vdd}}  {fall:.4g} {{vdd}}  {fall_end:.4g} 0)

vdd    vdd    0  {{vdd}}

{stages}
.control
set wr_singlescale
set wr_vecnames
save {probes}
tran 50p {stop:.4g}
wrdata gates.txt {probes}
.endc

.end
"""


STAGE_DECK = """Lasquad model bench, gain stage alone
{includes}

.csparam Rbase=50

* RF ports
vport1  rfin   0  dc 0  ac 1  portnum 1  z0 50
vport2  rfout  0  dc 0  ac 1  portnum 2  z0 50

* en through 50 ohm
ven    sen    0  {{vdd}}
ren    sen    en  50

vdd    vdd    0  {{vdd}}

xstage  rfin  rfout  en  vdd  0  lasquad_amp

.control
sp lin {points} {start:.6g} {stop:.6g}
wrs2p stage.s2p
.endc

.end
"""


def includes(header, cells, root, names):
    lines = [f".include {header}", f".include {cells}"]
    lines += [f".include {os.path.join(root, 'spice', name + '.spice')}" for name in names]
    return "\n".join(lines)


def gate_deck(header, cells, root, probes):
    stages = "\n".join(GATE_STAGE.format(bit=bit) for bit in WRAPPERS)
    return GATE_DECK.format(includes=includes(header, cells, root, WRAPPERS), stages=stages,
                            probes=" ".join(probe for bit in probes for probe in probes[bit]),
                            rise=GATE_RISE_S, rise_end=GATE_RISE_S + EDGE_S,
                            fall=GATE_FALL_S, fall_end=GATE_FALL_S + EDGE_S, stop=GATE_STOP_S)


def stage_deck(header, cells, root):
    return STAGE_DECK.format(includes=includes(header, cells, root, ["lasquad_amp"]),
                             points=BAND_POINTS, start=BAND_START_HZ, stop=BAND_STOP_HZ)


# ----------------------------------------------------------------------------
#  Gate time constants
# ----------------------------------------------------------------------------

def gate_probes(netlist, root):
    """Vectors of every switch gate of each bit's core, as the gate deck names them."""
    cells = read_subcircuits([netlist])
    probes = {}
    for bit, _, _ in BITS:
        core = f"{bit}_core"
        wrapper = read_subcircuits([os.path.join(root, "spice", f"{bit}.spice")])
        if bit not in wrapper or core not in cells:
            raise MeasurementError(f"no subcircuit {bit} or {core}")
        instances = [instance for instance, _, cell in wrapper[bit][1] if cell == core]
        if len(instances) != 1:
            raise MeasurementError(f"{bit} holds {len(instances)} instances of {core}, expected 1")
        ports, devices = cells[core]
        gates = sorted({nodes[1].lower() for _, nodes, cell in devices if cell in SWITCH_MODELS})
        if not gates:
            raise MeasurementError(f"{core} has no switch")
        for gate in gates:
            if gate in (port.lower() for port in ports):
                raise MeasurementError(f"switch gate {gate} of {core} is a port, not a node behind its gate resistor")
        probes[bit] = [f"v(x{bit}.{instances[0].lower()}.{gate})" for gate in gates]
    return probes


def crossing_delay(time, voltage, edge, stop, fraction=GATE_FRACTION, min_swing=0.0):
    """Time from edge until voltage has covered fraction of its swing up to stop."""
    before = time < edge
    window = (time >= edge) & (time <= stop)
    if not np.any(before) or np.count_nonzero(window) < 2:
        raise MeasurementError(f"no samples either side of the edge at {edge:.4g} s")
    initial = voltage[before][-1]
    final = voltage[window][-1]
    swing = final - initial
    if abs(swing) < min_swing:
        raise MeasurementError(f"the gate moves {abs(swing):.3g} V after the edge at {edge:.4g} s")
    progress = (voltage[window] - initial) / swing
    reached = np.nonzero(progress >= fraction)[0]
    if len(reached) == 0 or reached[0] == 0:
        raise MeasurementError(f"no clean crossing after the edge at {edge:.4g} s")
    index = reached[0]
    times = time[window]
    t0, t1 = times[index - 1], times[index]
    p0, p1 = progress[index - 1], progress[index]
    return float(t0 + (fraction - p0) * (t1 - t0) / (p1 - p0) - edge)


def time_constants(path, probes, vdd):
    """{bit: (into high-pass, into low-pass)} in seconds, the slowest gate of each."""
    columns = read_columns(path, ["time"] + [probe for bit in probes for probe in probes[bit]])
    time = columns["time"]

    # edges timed half-way up the ramp
    rise = GATE_RISE_S + 0.5 * EDGE_S
    fall = GATE_FALL_S + 0.5 * EDGE_S

    results = {}
    for bit, vectors in probes.items():
        into_lp = max(crossing_delay(time, columns[vector], rise, GATE_FALL_S, min_swing=GATE_MIN_SWING * vdd)
                      for vector in vectors)
        into_hp = max(crossing_delay(time, columns[vector], fall, GATE_STOP_S, min_swing=GATE_MIN_SWING * vdd)
                      for vector in vectors)
        results[bit] = (into_hp, into_lp)
    return results


# ----------------------------------------------------------------------------
#  Block file and the model
# ----------------------------------------------------------------------------

def block_rows(network):
    rows = []
    for hz, s in zip(network.f, network.s):
        values = [hz] + [part for term in (s[0, 0], s[1, 0], s[0, 1], s[1, 1]) for part in (term.real, term.imag)]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    return rows


def write_block_file(path, blocks, taus, stage=None):
    """blocks maps (word bit, 'hp' or 'lp') to a two-port, taus a word bit to (into hp, into lp) in s.

    stage is the gain stage's two-port, cascaded after the last bit.
    """
    grid = blocks[(0, "hp")].f
    lines = ["lasquad_blocks", f"points {len(grid)}"]
    for word_bit in range(4):
        into_hp, into_lp = taus[word_bit]
        lines.append(f"block {word_bit} tau_hp_ns {into_hp * 1e9:.6e} tau_lp_ns {into_lp * 1e9:.6e}")
        for state in ("hp", "lp"):
            lines.append(state)
            lines += block_rows(blocks[(word_bit, state)])
    if stage is not None:
        if len(stage.f) != len(grid) or not np.allclose(stage.f, grid, rtol=1e-9):
            raise MeasurementError(f"the stage has {len(stage.f)} points, "
                                   f"not the bits' {len(grid)} from {grid[0]:.4g} Hz")
        lines.append("stage")
        lines += block_rows(stage)
    lines.append("end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def build_model(folder, root):
    """Verilate the model and its sweep into folder; returns the program."""
    objects = os.path.join(folder, "obj_dir")
    sources = [os.path.join(root, source) for source in MODEL_SOURCES]
    result = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "--top-module", MODEL_TOP,
                             "--Mdir", objects] + sources, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "verilator.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    program = os.path.join(objects, f"V{MODEL_TOP}")
    if result.returncode != 0 or not os.path.isfile(program):
        raise MeasurementError(f"Verilator build failed, see {os.path.join(folder, 'verilator.log')}")
    return program


def run_model(program, folder, block_file, stage=False):
    """Run the sweep; returns the paths of its S-parameter and edge records.

    stage says whether the block file holds a gain stage, which the model
    must report having read.
    """
    sweep = os.path.join(folder, "model_sweep.txt")
    edges = os.path.join(folder, "model_edges.txt")
    for path in (sweep, edges):
        if os.path.exists(path):
            os.remove(path)
    result = subprocess.run([program, f"+blocks={block_file}", f"+sweep={sweep}", f"+edges={edges}"],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model stopped: {(result.stdout + result.stderr).strip()[-300:]}")
    read = [line.split() for line in result.stdout.splitlines() if line.startswith("blocks ")]
    if len(read) != 1 or len(read[0]) != 5 or read[0][4] != str(int(stage)):
        raise MeasurementError(f"the model did not report reading {'a' if stage else 'no'} stage")
    return sweep, edges


def read_record(path, header, width):
    """Rows of a model record that has exactly this header and ends in 'end'."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing model record {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != header.split():
        raise MeasurementError(f"{path}: header is not '{header}'")
    if lines[-1] != ["end"]:
        raise MeasurementError(f"{path}: ends early")
    rows = lines[1:-1]
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasurementError(f"{path}: line {number} has {len(row)} fields, expected {width}")
    return rows


def read_model_sweep(path, grid):
    """{word: (s11, s21, s22)} as complex arrays over grid."""
    rows = read_record(path, "word frequency_hz s11_re s11_im s21_re s21_im s22_re s22_im", 8)
    if len(rows) != STATES * len(grid):
        raise MeasurementError(f"{path}: {len(rows)} rows, expected {STATES * len(grid)}")
    words = {}
    for number, row in enumerate(rows):
        word = int(row[0], 2)
        values = np.array(row[1:], dtype=float)
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: non-finite value in word {row[0]}")
        words.setdefault(word, []).append(values)
    if sorted(words) != list(range(STATES)):
        raise MeasurementError(f"{path}: words {sorted(words)}, expected 0 to {STATES - 1}")
    results = {}
    for word, values in words.items():
        values = np.array(values)
        if len(values) != len(grid) or not np.allclose(values[:, 0], grid, rtol=1e-9):
            raise MeasurementError(f"{path}: word {word:04b} is not on the chain's frequency grid")
        results[word] = tuple(values[:, column] + 1j * values[:, column + 1] for column in (1, 3, 5))
    return results


def read_model_edges(path):
    """[(edge in ns, word, model phase, settled phase)] in degrees."""
    rows = read_record(path, "edge_ns word phase_deg settled_deg", 4)
    words = [row[1] for row in rows]
    if words != EDGE_WORDS:
        raise MeasurementError(f"{path}: edges to {words}, expected {EDGE_WORDS}")
    return [(float(row[0]), int(row[1], 2), float(row[2]), float(row[3])) for row in rows]


# ----------------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------------

def compare(model_s21, chain_s21):
    """Per-word differences of S21 and the worst of each.

    Both are complex arrays in word order. Returns (rows, worst phase,
    worst gain), a row being (model dB, model deg, chain dB, chain deg,
    phase difference, gain difference).
    """
    model_s21 = np.asarray(model_s21, dtype=complex)
    chain_s21 = np.asarray(chain_s21, dtype=complex)
    if model_s21.shape != chain_s21.shape or model_s21.size == 0:
        raise MeasurementError(f"{model_s21.size} model words against {chain_s21.size} chain words")
    if np.any(model_s21 == 0) or np.any(chain_s21 == 0):
        raise MeasurementError("S21 of zero has no phase")
    model_db = 20 * np.log10(np.abs(model_s21))
    chain_db = 20 * np.log10(np.abs(chain_s21))
    model_deg = np.angle(model_s21, deg=True)
    chain_deg = np.angle(chain_s21, deg=True)
    phase = wrap_deg(model_deg - chain_deg)
    gain = model_db - chain_db
    rows = list(zip(model_db, model_deg, chain_db, chain_deg, phase, gain))
    return rows, float(np.abs(phase).max()), float(np.abs(gain).max())


def transition_error(edges):
    """Largest phase distance of the model from the settled new word, 20 ns after an edge."""
    if not edges:
        raise MeasurementError("no edge in the model record")
    return float(max(abs(wrap_deg(phase - settled)) for _, _, phase, settled in edges))


def bit_budget(high_pass, low_pass, nominal, taus):
    figures = bit_figures(high_pass, low_pass, nominal)
    return {
        "phase_error_deg":    figures["phase_error_deg"],
        "loss_difference_db": figures["loss_difference_db"],
        "mean_loss_db":       0.5 * (figures["loss_hp_db"] + figures["loss_lp_db"]),
        "return_loss_db":     min(figures["return_loss_hp_db"], figures["return_loss_lp_db"]),
        "tau_ns":             max(taus) * 1e9,
    }


def write_comparison(path, model, chain, grid):
    lines = ["word frequency_hz model_db model_deg chain_db chain_deg"]
    for word in range(STATES):
        model_s21 = model[word][1]
        chain_s21 = chain[word].s[:, 1, 0]
        for point, hz in enumerate(grid):
            lines.append(f"{word:04b} {hz:.6e} "
                         f"{20 * np.log10(abs(model_s21[point])):.6f} {np.angle(model_s21[point], deg=True):.6f} "
                         f"{20 * np.log10(abs(chain_s21[point])):.6f} {np.angle(chain_s21[point], deg=True):.6f}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def figure(name, value):
    return f"{name} = {value:.6g}"


def block_runs(folder, header, netlist, vdd, root, block_file, channel=False):
    """Each bit with its driver in both states, its gate transient and with channel the stage.

    Writes the block file and returns the bits' two-ports, their time
    constants and the stage's two-port or None.
    """
    grid = band_grid()
    run_spice(folder, "blocks", bench_deck(root, "bits.sp", header, netlist))
    networks = {(bit, state): read_two_port(os.path.join(folder, f"{bit}_{state}.s2p"), grid)
                for bit, _, _ in BITS for state in ("hp", "lp")}
    probes = gate_probes(netlist, root)
    run_spice(folder, "gates", gate_deck(header, netlist, root, probes))
    taus = time_constants(os.path.join(folder, "gates.txt"), probes, vdd)

    stage = stage_run(folder, header, netlist, root) if channel else None

    blocks = {(word_bit, state): networks[(bit, state)] for bit, word_bit, _ in BITS for state in ("hp", "lp")}
    write_block_file(block_file, blocks, {word_bit: taus[bit] for bit, word_bit, _ in BITS}, stage)
    return networks, taus, stage


def stage_run(folder, header, netlist, root):
    """The gain stage alone between 50 ohm ports with en high."""
    run_spice(folder, "stage", stage_deck(header, netlist, root))
    return read_two_port(os.path.join(folder, "stage.s2p"), band_grid(), passive=False)


def bench(folder, header, netlist, vdd, root, channel=False):
    grid = band_grid()

    # blocks and gate transients
    block_file = os.path.join(folder, "blocks.txt")
    networks, taus, stage = block_runs(folder, header, netlist, vdd, root, block_file, channel)

    # transistor chain or channel
    deck = "rx_sparams.sp" if channel else "sparams.sp"
    run_spice(folder, "chain", bench_deck(root, deck, header, netlist))
    chain = [read_two_port(os.path.join(folder, f"state_{word:04b}.s2p"), grid, passive=not channel)
             for word in range(STATES)]

    # model
    program = build_model(folder, root)
    sweep, edges_path = run_model(program, folder, block_file, channel)
    model = read_model_sweep(sweep, grid)
    edges = read_model_edges(edges_path)

    # comparison
    centre = centre_index(chain[0])
    rows, phase_error, gain_error = compare([model[word][1][centre] for word in range(STATES)],
                                            [network.s[centre, 1, 0] for network in chain])
    write_comparison(os.path.join(folder, "model_vs_chain.txt"), model, chain, grid)

    lines = ["word   model dB  model deg   chain dB  chain deg   diff deg  diff dB   at 12.2 GHz"]
    for word, (model_db, model_deg, chain_db, chain_deg, phase, gain) in enumerate(rows):
        lines.append(f"{word:04b}  {model_db:8.3f}  {model_deg:9.3f}  {chain_db:8.3f}  {chain_deg:9.3f}  "
                     f"{phase:+8.4f}  {gain:+8.5f}")
    if stage is not None:
        stage_s21 = stage.s[centre, 1, 0]
        lines.append(f"stage alone at 12.2 GHz: {20 * np.log10(abs(stage_s21)):.3f} dB, "
                     f"{np.angle(stage_s21, deg=True):.3f} deg")
    for edge_ns, word, phase, settled in edges:
        lines.append(f"model edge at {edge_ns:.1f} ns to {word:04b}: {wrap_deg(phase - settled):+.4f} deg at 20 ns")
    lines.append(figure("phase_error_deg", phase_error))
    lines.append(figure("gain_error_db", gain_error))
    lines.append(figure("transition_error_deg", transition_error(edges)))
    for bit, _, nominal in BITS:
        budget = bit_budget(networks[(bit, "hp")], networks[(bit, "lp")], nominal, taus[bit])
        lines += [figure(f"{bit}_{name}", value) for name, value in budget.items()]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m lasquad_measure.model")
    parser.add_argument("--channel", action="store_true")
    parser.add_argument("--blocks", metavar="PATH")
    options = parser.parse_args(arguments)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        folder = os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        if options.blocks:
            block_runs(folder, header, netlist, vdd, os.getcwd(), os.path.abspath(options.blocks), options.channel)
            lines = [f"block file {options.blocks}"]
        else:
            lines = bench(folder, header, netlist, vdd, os.getcwd(), options.channel)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
