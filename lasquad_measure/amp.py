# ============================================================================
#  amp.py                  gain stage and channel figures
# ============================================================================

import numpy as np

from . import MeasurementError
from .demod import phasor
from .sparams import by_word, centre_index, chain_figures, finite, s21_db

STABILITY_FROM_HZ   = 1e9
STABILITY_TO_HZ     = 40e9
WIDE_START_HZ       = 0.1e9
WIDE_STOP_HZ        = 40e9
WIDE_POINTS         = 400
STARTUP_DELAY_S     = 2e-6
STARTUP_FINAL_S     = 0.2e-6
RUNNING_FLOOR_A     = 1e-3
ENABLE_DELAY_S      = 100e-9
BOLTZMANN           = 1.380649e-23
NOISE_REFERENCE_K   = 290.0


# ----------------------------------------------------------------------------
#  Small signal
# ----------------------------------------------------------------------------

def wide_grid(points=WIDE_POINTS, start=WIDE_START_HZ, stop=WIDE_STOP_HZ):
    return np.linspace(start, stop, points)


def stability_factors(s):
    """Edwards-Sinsky mu (looking into port 1's load) and mu' at each frequency.

    s is an array [frequency, 2, 2]. Either factor above 1 is the necessary
    and sufficient condition for unconditional stability.
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)
    return mu, mu_prime


def stage_figures(band_networks, wide):
    """Match over the band, the worst of each network given, and stability over the wide sweep.

    band_networks are the stage at nominal and at each varied ground
    estimate, on the band grid. wide runs from 0.1 to 40 GHz.
    """
    if not band_networks:
        raise MeasurementError("no band sweep of the stage")
    input_loss = min(float((-20 * np.log10(np.abs(network.s[:, 0, 0]))).min()) for network in band_networks)
    output_loss = min(float((-20 * np.log10(np.abs(network.s[:, 1, 1]))).min()) for network in band_networks)
    nominal = band_networks[0]
    gain = float(s21_db(nominal)[centre_index(nominal)])

    mu, mu_prime = stability_factors(wide.s)
    inside = (wide.f >= STABILITY_FROM_HZ * (1 - 1e-9)) & (wide.f <= STABILITY_TO_HZ * (1 + 1e-9))
    if wide.f[0] > STABILITY_FROM_HZ or wide.f[-1] < STABILITY_TO_HZ * (1 - 1e-9):
        raise MeasurementError(f"the wide sweep runs {wide.f[0]:.4g} to {wide.f[-1]:.4g} Hz, "
                               f"short of 1 to 40 GHz")
    worst = int(np.argmin(np.minimum(mu, mu_prime)[inside]))
    return finite({
        "gain_db":                gain,
        "input_return_loss_db":   input_loss,
        "output_return_loss_db":  output_loss,
        "min_stability":          float(np.minimum(mu, mu_prime)[inside].min()),
        "min_stability_ghz":      float(wide.f[inside][worst] / 1e9),
        "min_mu_from_100mhz":     float(mu.min()),
    })


def channel_figures(states):
    """The shifter's figures of the channel, with its gain and flatness."""
    states = by_word(states)
    figures = chain_figures(states)
    centre = centre_index(states[0])
    gains = np.array([s21_db(network) for network in states])
    figures["mean_gain_db"] = float(gains[:, centre].mean())
    figures["gain_flatness_db"] = float((gains.max(axis=1) - gains.min(axis=1)).max())
    del figures["mean_insertion_loss_db"]
    return finite(figures)


# ----------------------------------------------------------------------------
#  Noise
# ----------------------------------------------------------------------------

def noise_figure_db(input_noise, source_ohm, circuit_k):
    """Noise figure from the .noise input-referred density in V/sqrt(Hz), referred to 290 K.

    input_noise is the total noise referred to the source's EMF, which holds
    the source resistor's own 4kTR at the circuit's temperature. That share
    is taken out and counted again at 290 K.
    """
    values = np.array([input_noise, source_ohm, circuit_k], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError(f"noise inputs {values} are not all positive")
    added = input_noise ** 2 - 4 * BOLTZMANN * circuit_k * source_ohm
    if added < 0:
        raise MeasurementError(f"input noise {input_noise:.4g} V/rtHz is below the source resistor's own")
    return float(10 * np.log10(1 + added / (4 * BOLTZMANN * NOISE_REFERENCE_K * source_ohm)))


# ----------------------------------------------------------------------------
#  Transients
# ----------------------------------------------------------------------------

def window_mean(time, signal, stop, length):
    window = (time >= stop - length) & (time <= stop)
    if np.count_nonzero(window) < 2 or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the record has no {length:.3g} s window ending at {stop:.4g} s")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def startup_error_pct(time, supply_current, ramp_end, delay=STARTUP_DELAY_S, final=STARTUP_FINAL_S,
                      floor=RUNNING_FLOOR_A):
    """Distance of the current delay after the ramp from the record's last stretch, in percent.

    supply_current is drawn from vdd, positive. A last stretch below floor
    means the stage never started, which is not a figure.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    settled = window_mean(time, current, time[-1], final)
    if settled < floor:
        raise MeasurementError(f"the stage draws {settled * 1e3:.4f} mA at the end of the record, so it never started")
    check = ramp_end + delay
    if time[-1] < check + final:
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before {check + final:.4g} s")
    at_check = float(np.interp(check, time, current))
    return 100 * abs(at_check - settled) / settled


def enable_gain_error_db(time, source, output, enable_time, final_gain_db, frequency,
                         delay=ENABLE_DELAY_S, cycles=10):
    """Gain from a transient, delay after en rises, less the gain of the enabled stage.

    The window of whole cycles ends at enable_time + delay. The source is
    the EMF behind a matched source and the output is across a matched load,
    so the transducer gain is twice the voltage ratio.
    """
    centre = enable_time + delay - 0.5 * cycles / frequency
    if time[-1] < enable_time + delay:
        raise MeasurementError("the record ends before the gain is judged")
    ratio = 2 * abs(phasor(time, output, frequency, centre, cycles)) / abs(phasor(time, source, frequency, centre, cycles))
    return float(20 * np.log10(ratio) - final_gain_db)


def residual_db(time, output, frequency, stop, length):
    """Power of the output left over a sine at frequency, against that sine, in dB.

    A stage that oscillates leaves the fundamental and adds its own tone.
    """
    window = (time >= stop - length) & (time <= stop)
    if np.count_nonzero(window) < 16:
        raise MeasurementError("too few samples in the residual window")
    grid = np.linspace(stop - length, stop, 64 * int(round(length * frequency)) + 1)
    wave = np.interp(grid, time, output)
    basis = np.column_stack([np.cos(2 * np.pi * frequency * grid), np.sin(2 * np.pi * frequency * grid),
                             np.ones_like(grid)])
    coefficients, *_ = np.linalg.lstsq(basis, wave, rcond=None)
    fitted = basis @ coefficients
    tone = np.mean((fitted - coefficients[2]) ** 2)
    rest = np.mean((wave - fitted) ** 2)
    if tone <= 0:
        raise MeasurementError("no output at the drive frequency")
    return float(10 * np.log10(max(rest, 1e-30) / tone))
