# ============================================================================
#  plots.py                datasheet plots from sweeps and the model bench
# ============================================================================
# Usage: python -m lasquad_measure.plots sweep RUN_FOLDER OUTPUT_FOLDER LABEL
#        python -m lasquad_measure.plots model MODEL_VS_CHAIN OUTPUT_FOLDER LABEL
#        python -m lasquad_measure.plots budget BUILD_FOLDER OUTPUT_FOLDER LABEL

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import CENTRE_HZ, LSB_DEG, STATES, MeasurementError  # noqa: E402
from . import sparams  # noqa: E402
from .results import BIT_DEGREES, BIT_SHARES, BITS, read_config, read_figures, read_model_vs_chain  # noqa: E402
from .results import read_values, worst  # noqa: E402
from .touchstone import band_grid, read_states  # noqa: E402

CONFIG = "signoff/lasquad.toml"


def save(figure, output_folder, name):
    os.makedirs(output_folder, exist_ok=True)
    figure.tight_layout()
    figure.savefig(os.path.join(output_folder, name))
    plt.close(figure)


def lag_deg(phase_deg, reference_deg):
    """Lag of each word from word 0000, kept near its ideal step so that word 0 never reads 360."""
    ideal = np.arange(STATES)[:, None] * LSB_DEG
    return ideal + sparams.wrap_deg(reference_deg[None, :] - phase_deg - ideal)


# ----------------------------------------------------------------------------
#  16-word sweep
# ----------------------------------------------------------------------------

def sweep(run_folder, output_folder, label):
    states = read_states(run_folder, "state_{:04b}.s2p", STATES, band_grid())
    frequency = states[0].f / 1e9
    errors = sparams.state_phase_errors(states)

    # relative phase
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for word in range(STATES):
        axis.plot(frequency, word * LSB_DEG - errors[word], color="tab:blue", linewidth=1)
        axis.axhline(word * LSB_DEG, color="0.8", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("phase lag from word 0000 (deg)")
    axis.set_title(f"Relative phase, 16 words, {label}")
    axis.set_yticks(np.arange(0, 361, 45))
    save(figure, output_folder, "phase.png")

    # insertion and return loss
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for network in states:
        axis.plot(frequency, -sparams.s21_db(network), color="tab:red", linewidth=1)
        axis.plot(frequency, sparams.return_loss_db(network), color="tab:green", linewidth=1)
    axis.axhline(10, color="0.5", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("loss (dB)")
    axis.set_title(f"Insertion loss (red) and worse-port return loss (green), {label}")
    axis.title.set_fontsize(9)
    save(figure, output_folder, "loss.png")


# ----------------------------------------------------------------------------
#  Model against transistors
# ----------------------------------------------------------------------------

def model(table_path, output_folder, label):
    columns = read_model_vs_chain(table_path)
    frequency = band_grid() / 1e9
    rows = {spec["name"]: spec for spec in read_config(CONFIG)["specs"]}
    model_lag = lag_deg(columns["model_deg"], columns["model_deg"][0])
    chain_lag = lag_deg(columns["chain_deg"], columns["chain_deg"][0])
    phase_difference = sparams.wrap_deg(columns["model_deg"] - columns["chain_deg"])
    gain_difference = columns["model_db"] - columns["chain_db"]

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=80, sharex=True)
    for word in range(STATES):
        axes[0, 0].plot(frequency, chain_lag[word], ".", color="0.4", markersize=3)
        axes[0, 0].plot(frequency, model_lag[word], color="tab:blue", linewidth=1)
        axes[0, 1].plot(frequency, -columns["chain_db"][word], ".", color="0.4", markersize=3)
        axes[0, 1].plot(frequency, -columns["model_db"][word], color="tab:blue", linewidth=1)
        axes[1, 0].plot(frequency, phase_difference[word], color="tab:blue", linewidth=1)
        axes[1, 1].plot(frequency, gain_difference[word], color="tab:blue", linewidth=1)

    # the limits hold at 12.2 GHz only
    for axis, row in ((axes[1, 0], "model_phase"), (axes[1, 1], "model_gain")):
        limit = rows[row]["max"]
        axis.plot([CENTRE_HZ / 1e9] * 2, [-limit, limit], color="tab:red", linewidth=3)
        axis.axhline(0, color="0.8", linewidth=0.5)

    axes[0, 0].set_ylabel("phase lag from word 0000 (deg)")
    axes[0, 0].set_yticks(np.arange(0, 361, 45))
    axes[0, 1].set_ylabel("insertion loss (dB)")
    axes[1, 0].set_ylabel("S21 phase, model - chain (deg)")
    axes[1, 1].set_ylabel("|S21|, model - chain (dB)")
    for axis in axes[1]:
        axis.set_xlabel("frequency (GHz)")
    figure.suptitle(f"Model (lines) against chain (dots), 16 words, limit bar at 12.2 GHz, {label}", fontsize=9)
    save(figure, output_folder, "model.png")


# ----------------------------------------------------------------------------
#  Budget per bit
# ----------------------------------------------------------------------------

def budget(build_folder, output_folder, label):
    config = read_config(CONFIG)
    corners = [corner["name"] for corner in config["corners"]]
    spec = os.path.join(build_folder, "signoff", "lasquad", "spec")
    logs = {corner: read_figures(os.path.join(spec, "model", corner, "command.log")) for corner in corners}

    def worst_of(bit, name, sense):
        values = {}
        for corner, figures in logs.items():
            if f"{bit}_{name}" not in figures:
                raise MeasurementError(f"model bench at {corner}: no figure {bit}_{name}")
            values[corner] = figures[f"{bit}_{name}"]
        return worst(values, sense)[1]

    values = read_values(os.path.join(spec, "values.csv"))
    chain = {corner: values[("return_loss", corner)][0] for corner in corners if ("return_loss", corner) in values}
    if len(chain) != len(corners):
        raise MeasurementError(f"return_loss at {len(chain)} of {len(corners)} corners")
    limit = [row for row in config["specs"] if row["name"] == "return_loss"][0]["min"]

    names = [f"{BIT_DEGREES[bit]:g}" for bit in BITS]
    positions = np.arange(len(BITS))
    panels = [("phase_error_deg", "magnitude", "phase-shift error (deg)"),
              ("loss_difference_db", "max", "HP/LP loss difference (dB)"),
              ("mean_loss_db", "max", "mean loss (dB)")]
    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=80)
    for axis, (name, sense, title) in zip(axes.flat, panels):
        figures = [abs(worst_of(bit, name, sense)) for bit in BITS]
        shares = [BIT_SHARES[bit][name] for bit in BITS]
        axis.bar(positions, figures, width=0.6, color="tab:blue", label="worst over corners")
        axis.plot(positions, shares, "_", color="tab:red", markersize=30, markeredgewidth=2, label="share")
        axis.set_xticks(positions, names)
        axis.set_ylabel(title)
    axes[0, 0].legend(fontsize=8)

    # return loss has no share of its own, so the chain's figure stands beside the bits
    axis = axes[1, 1]
    figures = [worst_of(bit, "return_loss_db", "min") for bit in BITS] + [worst(chain, "min")[1]]
    axis.bar(np.arange(len(figures)), figures, width=0.6, color=["tab:blue"] * len(BITS) + ["tab:green"])
    axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axis.set_xticks(np.arange(len(figures)), names + ["chain"])
    axis.set_ylabel("return loss, least over corners (dB)")
    for axis in axes[1]:
        axis.set_xlabel("bit (deg)")
    figure.suptitle(f"Error budget per bit, worst over {len(corners)} corners, {label}", fontsize=9)
    save(figure, output_folder, "budget.png")


COMMANDS = {"sweep": sweep, "model": model, "budget": budget}


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in COMMANDS:
        sys.exit(f"usage: python -m lasquad_measure.plots {{{','.join(COMMANDS)}}} INPUT OUTPUT_FOLDER LABEL")
    try:
        COMMANDS[sys.argv[1]](*sys.argv[2:5])
    except (MeasurementError, OSError) as error:
        sys.exit(f"plots: {error}")
