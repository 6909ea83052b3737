# ============================================================================
#  plots.py                datasheet plots from sweeps and the model bench
# ============================================================================
# Usage: python -m lasquad_measure.plots sweep RUN_FOLDER OUTPUT_FOLDER LABEL
#        python -m lasquad_measure.plots model MODEL_VS_CHAIN OUTPUT_FOLDER LABEL
#        python -m lasquad_measure.plots budget BUILD_FOLDER OUTPUT_FOLDER LABEL
#        python -m lasquad_measure.plots channel RUN_FOLDER OUTPUT_FOLDER LABEL
#        python -m lasquad_measure.plots stability STAGE_WIDE_S2P OUTPUT_FOLDER LABEL
#        python -m lasquad_measure.plots compression RUN_FOLDER OUTPUT_FOLDER LABEL
#        python -m lasquad_measure.plots startup RUN_FOLDER OUTPUT_FOLDER LABEL

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import CENTRE_HZ, LSB_DEG, STATES, MeasurementError  # noqa: E402
from . import amp, sparams, transient  # noqa: E402
from .__main__ import COMPRESSION_OFFSETS  # noqa: E402
from .demod import read_columns  # noqa: E402
from .results import BIT_DEGREES, BIT_SHARES, BITS, read_config, read_figures, read_model_vs_chain  # noqa: E402
from .results import read_values, worst  # noqa: E402
from .touchstone import band_grid, read_states, read_two_port  # noqa: E402

CONFIG = "signoff/lasquad.toml"
CHANNEL_CONFIG = "signoff/lasquad_rx.toml"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STARTUP_RECORDS = (("startup_1us.txt", 1e-6, "1 us ramp"), ("startup_100us.txt", 100e-6, "100 us ramp"))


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


# ----------------------------------------------------------------------------
#  Gain stage and channel
# ----------------------------------------------------------------------------

def channel_limit(name, sense):
    rows = [row for row in read_config(CHANNEL_CONFIG, ROOT)["specs"] if row["name"] == name]
    if len(rows) != 1 or sense not in rows[0]:
        raise MeasurementError(f"{CHANNEL_CONFIG} has no {sense} limit of row {name}")
    return rows[0][sense]


def channel(run_folder, output_folder, label):
    states = read_states(run_folder, "state_{:04b}.s2p", STATES, band_grid(), passive=False)
    frequency = states[0].f / 1e9

    figure, (gain_axis, loss_axis) = plt.subplots(2, 1, figsize=(6, 6), dpi=100, sharex=True)
    for network in states:
        gain_axis.plot(frequency, sparams.s21_db(network), color="tab:blue", linewidth=1)
        loss_axis.plot(frequency, -20 * np.log10(np.abs(network.s[:, 0, 0])), color="tab:green", linewidth=1)
        loss_axis.plot(frequency, -20 * np.log10(np.abs(network.s[:, 1, 1])), color="tab:purple", linewidth=1)
    for limit in (channel_limit("channel_gain", "min"), channel_limit("channel_gain", "max")):
        gain_axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
    loss_axis.axhline(channel_limit("channel_return_loss", "min"), color="0.5", linestyle="--", linewidth=0.8)
    gain_axis.set_ylabel("gain (dB)")
    loss_axis.set_ylabel("return loss (dB)")
    loss_axis.set_xlabel("frequency (GHz)")
    gain_axis.set_title(f"Channel gain, and input (green) and output (purple) return loss, 16 words\n{label}",
                        fontsize=9)
    save(figure, output_folder, "channel.png")


def stability(stage_wide, output_folder, label):
    """mu and mu' of the stage; returns the smaller of the two and its frequency over the judged span."""
    network = read_two_port(stage_wide, amp.wide_grid(), passive=False)
    frequency = network.f / 1e9
    mu, mu_prime = amp.stability_factors(network.s)
    judged = (network.f >= amp.STABILITY_FROM_HZ * (1 - 1e-9)) & (network.f <= amp.STABILITY_TO_HZ * (1 + 1e-9))
    smaller = np.minimum(mu, mu_prime)[judged]
    worst = int(np.argmin(smaller))

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(frequency, mu, color="tab:blue", linewidth=1, label="mu")
    axis.plot(frequency, mu_prime, color="tab:orange", linewidth=1, label="mu'")
    axis.plot([amp.STABILITY_FROM_HZ / 1e9, amp.STABILITY_TO_HZ / 1e9], [channel_limit("stage_stability", "min")] * 2,
              color="tab:red", linestyle="--", linewidth=1, label="limit, 1 to 40 GHz")
    axis.plot(frequency[judged][worst], smaller[worst], "o", color="tab:red", markersize=5)
    axis.axhline(1, color="0.8", linewidth=0.5)
    lowest = float(np.minimum(mu, mu_prime).min())
    axis.set_ylim(min(0.9, 0.95 * lowest), max(2.0, min(4.0, 1.2 * float(smaller.max()))))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("stability factor")
    axis.set_title(f"Gain stage mu and mu', 0.1 to 40 GHz, least over 1 to 40 GHz marked\n{label}", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, output_folder, "stability.png")
    return float(smaller[worst]), float(frequency[judged][worst])


def compression(run_folder, output_folder, label, word="0000"):
    """Gain against available input power of one word; returns its input 1 dB compression point."""
    ordered = sorted(transient.power_sweeps(run_folder, "compression", [word], COMPRESSION_OFFSETS)[word])
    p1db = transient.input_p1db(ordered)
    power = np.array([point[0] for point in ordered])
    gain = np.array([point[1] for point in ordered])

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(power, gain, "o-", color="tab:blue", linewidth=1, markersize=4)
    axis.axhline(gain[0] - 1, color="0.5", linestyle="--", linewidth=0.8)
    axis.axvline(channel_limit("channel_p1db", "min"), color="tab:red", linestyle="--", linewidth=1)
    axis.plot([p1db], [gain[0] - 1], "o", color="tab:red", markersize=6)
    axis.annotate(f"P1dB {p1db:+.2f} dBm", (p1db, gain[0] - 1), textcoords="offset points", xytext=(6, 6), fontsize=8)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("transducer gain (dB)")
    axis.set_title(f"Channel compression at 12.2 GHz, word {word}, limit dashed red\n{label}", fontsize=9)
    save(figure, output_folder, "compression.png")
    return p1db


def startup(run_folder, output_folder, label):
    """Supply current after each vdd ramp; returns each record's distance from its final value in percent."""
    records = {}
    for name, ramp_end, title in STARTUP_RECORDS:
        columns = read_columns(os.path.join(run_folder, name), ["time", "i(vdd)"])
        current = -columns["i(vdd)"]
        error = amp.startup_error_pct(columns["time"], current, ramp_end)
        final = amp.window_mean(columns["time"], current, columns["time"][-1], amp.STARTUP_FINAL_S)
        records[name] = (columns["time"] - ramp_end, current, final, error, title)

    limit = channel_limit("reference_startup", "max")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for (after, current, final, error, title), colour in zip(records.values(), ("tab:blue", "tab:orange")):
        shown = after >= -1e-6
        axis.plot(after[shown] * 1e6, current[shown] * 1e3, color=colour, linewidth=1,
                  label=f"{title}, {error:.2f} percent at 2 us")
        axis.axhspan(final * (1 - limit / 100) * 1e3, final * (1 + limit / 100) * 1e3, color=colour, alpha=0.1)
    axis.axvline(amp.STARTUP_DELAY_S * 1e6, color="tab:red", linestyle="--", linewidth=1)
    axis.set_xlabel("time after the end of the vdd ramp (us)")
    axis.set_ylabel("supply current (mA)")
    axis.set_title(f"Gain stage start-up, en high, band of {limit:g} percent about the final current\n{label}",
                   fontsize=9)
    axis.legend(fontsize=8)
    save(figure, output_folder, "startup.png")
    return {name: record[3] for name, record in records.items()}


COMMANDS = {"sweep": sweep, "model": model, "budget": budget, "channel": channel, "stability": stability,
            "compression": compression, "startup": startup}


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in COMMANDS:
        sys.exit(f"usage: python -m lasquad_measure.plots {{{','.join(COMMANDS)}}} INPUT OUTPUT_FOLDER LABEL")
    try:
        COMMANDS[sys.argv[1]](*sys.argv[2:5])
    except (MeasurementError, OSError) as error:
        sys.exit(f"plots: {error}")
