# ============================================================================
#  plots.py                datasheet plots from a 16-state sweep
# ============================================================================
# Usage: python -m lasquad_measure.plots RUN_FOLDER OUTPUT_FOLDER LABEL

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import LSB_DEG, STATES  # noqa: E402
from . import sparams  # noqa: E402
from .touchstone import band_grid, read_states  # noqa: E402


def main(run_folder, output_folder, label):
    states = read_states(run_folder, "state_{:04b}.s2p", STATES, band_grid())
    frequency = states[0].f / 1e9
    errors = sparams.state_phase_errors(states)
    os.makedirs(output_folder, exist_ok=True)

    # relative phase
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for word in range(STATES):
        axis.plot(frequency, word * LSB_DEG - errors[word], color="tab:blue", linewidth=1)
        axis.axhline(word * LSB_DEG, color="0.8", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("phase lag from word 0000 (deg)")
    axis.set_title(f"Relative phase, 16 words, {label}")
    axis.set_yticks(np.arange(0, 361, 45))
    figure.tight_layout()
    figure.savefig(os.path.join(output_folder, "phase.png"))
    plt.close(figure)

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
    figure.tight_layout()
    figure.savefig(os.path.join(output_folder, "loss.png"))
    plt.close(figure)


if __name__ == "__main__":
    main(*sys.argv[1:4])
