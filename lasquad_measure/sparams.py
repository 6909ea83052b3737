# ============================================================================
#  sparams.py              phase, amplitude and match figures
# ============================================================================

import numpy as np

from . import CENTRE_HZ, LSB_DEG, STATES, MeasurementError


def finite(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"figure {name} is {value}")
    return figures


def by_word(states):
    """A list of networks in word order, from a list or from a mapping of word to network."""
    if isinstance(states, dict):
        if sorted(states) != list(range(len(states))):
            raise MeasurementError(f"words {sorted(states)} are not 0 to {len(states) - 1}")
        return [states[word] for word in range(len(states))]
    return list(states)


def wrap_deg(angle):
    """Wrap degrees into [-180, 180)."""
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def s21_phase_deg(network):
    return np.angle(network.s[:, 1, 0], deg=True)


def s21_db(network):
    return 20 * np.log10(np.abs(network.s[:, 1, 0]))


def return_loss_db(network):
    """Worse of the two ports' return loss at each frequency."""
    s11 = -20 * np.log10(np.abs(network.s[:, 0, 0]))
    s22 = -20 * np.log10(np.abs(network.s[:, 1, 1]))
    return np.minimum(s11, s22)


def centre_index(network, centre=CENTRE_HZ):
    index = int(np.argmin(np.abs(network.f - centre)))
    if abs(network.f[index] - centre) > 1e-6 * centre:
        raise MeasurementError(f"no point at {centre:.4g} Hz")
    return index


def state_phase_errors(states):
    """Phase error of every state against the ideal lag from state 0.

    Returns an array [state, frequency] in degrees.
    """
    states = by_word(states)
    if len(states) < 2:
        raise MeasurementError("need the reference state and at least one shifted state")
    reference = s21_phase_deg(states[0])
    errors = []
    for number, network in enumerate(states):
        if len(network.f) != len(states[0].f) or not np.allclose(network.f, states[0].f):
            raise MeasurementError(f"state {number} has another frequency grid")
        measured = s21_phase_deg(network) - reference
        errors.append(wrap_deg(measured + number * LSB_DEG))
    return np.array(errors)


def chain_figures(states):
    """The figures of the S-parameter bench for a set of 16 states.

    states is a list in word order or a mapping of word to network.
    """
    states = by_word(states)
    if len(states) != STATES:
        raise MeasurementError(f"{len(states)} states, expected {STATES}")
    errors = state_phase_errors(states)
    gains = np.array([s21_db(network) for network in states])
    centre = centre_index(states[0])

    rms_phase = np.sqrt(np.mean(errors[1:] ** 2, axis=0))
    amplitude = gains - gains.mean(axis=0)
    rms_amplitude = np.sqrt(np.mean(amplitude ** 2, axis=0))
    return_loss = np.array([return_loss_db(network) for network in states])

    return finite({
        "lag_1111_deg":           float((STATES - 1) * LSB_DEG - errors[-1, centre]),
        "rms_phase_error_deg":    float(rms_phase.max()),
        "rms_amplitude_error_db": float(rms_amplitude.max()),
        "mean_insertion_loss_db": float(-gains[:, centre].mean()),
        "min_return_loss_db":     float(return_loss.min()),
        "worst_state_error_deg":  float(np.abs(errors[:, centre]).max()),
    })


def bit_figures(high_pass, low_pass, nominal_deg):
    """Phase-shift error, loss and match of one bit from its two states."""
    shift = wrap_deg(s21_phase_deg(high_pass) - s21_phase_deg(low_pass) - nominal_deg)
    centre = centre_index(high_pass)
    loss_high = -s21_db(high_pass)
    loss_low = -s21_db(low_pass)
    return finite({
        "phase_error_deg":   float(shift[np.argmax(np.abs(shift))]),
        "loss_hp_db":        float(loss_high[centre]),
        "loss_lp_db":        float(loss_low[centre]),
        "loss_difference_db": float(np.abs(loss_high - loss_low).max()),
        "return_loss_hp_db": float(return_loss_db(high_pass).min()),
        "return_loss_lp_db": float(return_loss_db(low_pass).min()),
    })


def shift_about_180(high_pass_deg, low_pass_deg):
    """The 180 degree bit's shift, printed as 180 plus the wrapped difference from 180.

    Samples either side of 180 then never fold across the +-180 boundary.
    """
    return 180.0 + wrap_deg(np.asarray(high_pass_deg) - np.asarray(low_pass_deg) - 180.0)
