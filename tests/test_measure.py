# ============================================================================
#  test_measure.py         tests of the measurement package
# ============================================================================

import os
import re
import shutil

import numpy as np
import pytest
import skrf

from lasquad_measure import MeasurementError, __main__ as cli
from lasquad_measure import sparams, transient
from lasquad_measure.demod import phasor, read_columns, word_edges
from lasquad_measure.touchstone import band_grid, read_states, read_two_port

CASES = os.path.join(os.path.dirname(__file__), "cases")
STATES = os.path.join(CASES, "states")
F0 = 12.2e9


def run_cli(capsys, *arguments):
    code = cli.main(list(arguments))
    return code, capsys.readouterr().out


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# ----------------------------------------------------------------------------
#  S-parameter figures
# ----------------------------------------------------------------------------

def test_known_state_errors(capsys):
    code, out = run_cli(capsys, "chain", "--dir", STATES)
    assert code == 0
    values = figures_of(out)
    # state 9 at 12.2 GHz; 11.7 GHz would give 9 degrees
    assert values["worst_state_error_deg"] == pytest.approx(6.0, abs=1e-3)
    # worst at 11.7 GHz, where states 3 and 9 are 2 and -9 degrees off
    assert values["rms_phase_error_deg"] == pytest.approx(np.sqrt(85 / 15), abs=1e-3)
    assert values["mean_insertion_loss_db"] == pytest.approx(8.0 - 0.5 / 16, abs=1e-3)
    # output port at 12.7 GHz, |S22| = 0.2, while S11 alone gives 20 dB
    assert values["min_return_loss_db"] == pytest.approx(-20 * np.log10(0.2), abs=1e-3)
    # state 5 is 1 dB above the rest at 12.7 GHz
    gains = np.zeros(16)
    gains[5] = 1.0
    assert values["rms_amplitude_error_db"] == pytest.approx(np.std(gains), abs=1e-4)
    assert values["lag_1111_deg"] == pytest.approx(337.5, abs=1e-3)


@pytest.mark.parametrize("error, lag", [(3.0, 334.5), (-25.0, 362.5)])
def test_lag_of_word_1111_does_not_fold(error, lag):
    figures = sparams.chain_figures(synthetic_states({15: error}))
    assert figures["lag_1111_deg"] == pytest.approx(lag, abs=1e-6)


def test_sign_of_state_error():
    states = read_states(STATES, "state_{:04b}.s2p", 16, band_grid())
    errors = sparams.state_phase_errors(states)
    assert errors[3, 10] == pytest.approx(4.0, abs=1e-3)
    assert errors[9, 10] == pytest.approx(-6.0, abs=1e-3)
    assert errors[9, 0] == pytest.approx(-9.0, abs=1e-3)


def synthetic_states(errors):
    """16 matched states with the given phase errors in degrees, by state."""
    frequency = skrf.Frequency.from_f(band_grid(), unit="hz")
    states = []
    for number in range(16):
        s21 = np.exp(1j * np.radians(-number * 22.5 + errors.get(number, 0.0))) * np.ones(len(band_grid()))
        matrix = np.zeros((len(band_grid()), 2, 2), dtype=complex)
        matrix[:, 1, 0] = matrix[:, 0, 1] = 0.5 * s21
        matrix[:, 0, 0] = matrix[:, 1, 1] = 0.05
        states.append(skrf.Network(frequency=frequency, s=matrix))
    return states


@pytest.mark.parametrize("errors", [{3: 4.0, 9: -6.0}, {3: -6.0, 9: 4.0}, {3: 6.0, 9: -4.0}])
def test_worst_state_in_both_orders(errors):
    figures = sparams.chain_figures(synthetic_states(errors))
    assert figures["worst_state_error_deg"] == pytest.approx(6.0, abs=1e-6)


def test_states_fed_in_reverse_give_same_figures():
    forward = read_states(STATES, "state_{:04b}.s2p", 16, band_grid())
    backward = {}
    for word in reversed(range(16)):
        backward[word] = read_two_port(os.path.join(STATES, f"state_{word:04b}.s2p"), band_grid())
    assert list(backward)[0] == 15
    assert sparams.chain_figures(backward) == sparams.chain_figures(forward)
    # the words must follow their networks: swapping two changes the figures
    swapped = dict(backward)
    swapped[3], swapped[9] = backward[9], backward[3]
    assert sparams.chain_figures(swapped) != sparams.chain_figures(forward)


@pytest.mark.parametrize("count", [15, 17])
def test_other_state_counts_fail(count):
    states = read_states(STATES, "state_{:04b}.s2p", 16, band_grid())
    states = (states + states)[:count]
    with pytest.raises(MeasurementError):
        sparams.chain_figures(states)


def test_truncated_file_fails(capsys):
    code, out = run_cli(capsys, "chain", "--dir", os.path.join(CASES, "truncated"))
    assert code != 0
    assert " = " not in out


@pytest.mark.parametrize("name", ["short_grid.s2p", "cut_exponent.s2p", "no_data.s2p", "active.s2p"])
def test_bad_touchstone_fails(name):
    with pytest.raises(MeasurementError):
        read_two_port(os.path.join(CASES, name), band_grid())


@pytest.mark.parametrize("name", ["state_0011_ma_ghz.s2p", "state_0011_db_mhz.s2p", "state_0011_ri_hz.s2p"])
def test_other_number_forms_read_the_same_set(name):
    reference = read_two_port(os.path.join(STATES, "state_0011.s2p"), band_grid())
    other = read_two_port(os.path.join(CASES, "formats", name), band_grid())
    assert np.allclose(other.f, reference.f)
    assert np.allclose(other.s, reference.s, atol=2e-6)
    # S12 carries its own phase, so a port slip in the reader shows here
    assert not np.allclose(other.s[:, 0, 1], reference.s[:, 1, 0], atol=1e-3)


@pytest.mark.parametrize("name", ["cut_in_exponent.s2p", "cut_after_row.s2p", "cut_to_eight.s2p", "cut_after_e.s2p"])
def test_truncated_by_structure_fails(name):
    with pytest.raises(MeasurementError):
        read_two_port(os.path.join(CASES, "formats", name), band_grid())


def test_zero_transmission_prints_no_figure(tmp_path, capsys):
    for number in range(16):
        shutil.copy(os.path.join(STATES, f"state_{number:04b}.s2p"), tmp_path)
    shutil.copy(os.path.join(CASES, "zero_s21.s2p"), tmp_path / "state_0000.s2p")
    code, out = run_cli(capsys, "chain", "--dir", str(tmp_path))
    assert code != 0
    assert " = " not in out


def test_other_reference_impedance_is_renormalised():
    reference = read_two_port(os.path.join(STATES, "state_0011.s2p"), band_grid())
    other = read_two_port(os.path.join(CASES, "state_0011_100ohm.s2p"), band_grid())
    assert np.allclose(other.z0, 50.0)
    assert np.allclose(other.s, reference.s, atol=1e-5)


def test_missing_state_fails(tmp_path, capsys):
    for number in range(15):
        shutil.copy(os.path.join(STATES, f"state_{number:04b}.s2p"), tmp_path)
    code, out = run_cli(capsys, "chain", "--dir", str(tmp_path))
    assert code != 0
    assert " = " not in out


def test_bit_shift_error_and_sign():
    states = read_states(STATES, "state_{:04b}.s2p", 16, band_grid())
    # states 0 and 8 differ by 180 degrees, states 0 and 3 by 67.5 less 2 to 6
    figures = sparams.bit_figures(states[0], states[8], 180.0)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-3)
    figures = sparams.bit_figures(states[0], states[3], 67.5)
    assert figures["phase_error_deg"] == pytest.approx(-6.0, abs=1e-3)
    figures = sparams.bit_figures(states[0], states[5], 112.5)
    assert figures["loss_hp_db"] - figures["loss_lp_db"] == pytest.approx(0.5, abs=1e-4)
    assert figures["loss_difference_db"] == pytest.approx(1.0, abs=1e-4)
    assert figures["return_loss_hp_db"] == pytest.approx(-20 * np.log10(0.2), abs=1e-3)


def test_shift_about_180_does_not_fold():
    shifts = sparams.shift_about_180(np.array([179.5, -179.5]), np.array([0.0, 0.0]))
    assert list(shifts) == pytest.approx([179.5, 180.5])
    assert np.std(shifts, ddof=1) == pytest.approx(0.71, abs=0.005)


def write_centre_point(path, phase_deg, loss_db=1.5):
    s21 = 10 ** (-loss_db / 20) * np.exp(1j * np.radians(phase_deg))
    values = [0.1, 0.0, s21.real, s21.imag, s21.real, s21.imag, 0.1, 0.0]
    with open(path, "w") as handle:
        handle.write("# Hz S RI R 50\n")
        handle.write(f" {F0:.6e} " + " ".join(f"{value: .6e}" for value in values) + "\n")


@pytest.mark.parametrize("name, high_pass, low_pass, error", [
    ("bit90", -30.0, -122.0, 2.0),
    ("bit90", 170.0, 81.0, -1.0),
    ("bit45", 10.0, -33.5, -1.5),
    ("bit180", 0.0, -181.0, 1.0),
])
def test_bit_phase_error_of_known_states(tmp_path, capsys, name, high_pass, low_pass, error):
    write_centre_point(tmp_path / f"{name}_hp.s2p", high_pass)
    write_centre_point(tmp_path / f"{name}_lp.s2p", low_pass)
    code, out = run_cli(capsys, "bit", "--name", name, "--dir", str(tmp_path))
    assert code == 0
    assert figures_of(out)["phase_error_deg"] == pytest.approx(error, abs=1e-4)


def test_bit_states_swapped_change_the_sign(tmp_path, capsys):
    # a low-pass state that leads instead of lagging is a slip of about 180 degrees, not a small error
    write_centre_point(tmp_path / "bit90_hp.s2p", -122.0)
    write_centre_point(tmp_path / "bit90_lp.s2p", -30.0)
    code, out = run_cli(capsys, "bit", "--name", "bit90", "--dir", str(tmp_path))
    assert code == 0
    assert figures_of(out)["phase_error_deg"] == pytest.approx(178.0, abs=1e-4)


@pytest.mark.parametrize("missing", ["bit90_hp.s2p", "bit90_lp.s2p"])
def test_bit_with_a_state_missing_fails(tmp_path, capsys, missing):
    for state in ("hp", "lp"):
        write_centre_point(tmp_path / f"bit90_{state}.s2p", 0.0)
    os.remove(tmp_path / missing)
    code, out = run_cli(capsys, "bit", "--name", "bit90", "--dir", str(tmp_path))
    assert code != 0
    assert " = " not in out


def test_bit_of_unknown_name_fails(tmp_path, capsys):
    for state in ("hp", "lp"):
        write_centre_point(tmp_path / f"bit90_{state}.s2p", 0.0)
    code, out = run_cli(capsys, "bit", "--name", "bit30", "--dir", str(tmp_path))
    assert code != 0
    assert " = " not in out


# ----------------------------------------------------------------------------
#  Demodulation and transients
# ----------------------------------------------------------------------------

def uniform_time(stop, step=1e-12):
    return np.arange(0.0, stop, step)


def test_demodulated_sine_of_known_phase():
    time = uniform_time(5e-9)
    signal = 0.3 * np.cos(2 * np.pi * F0 * time + np.radians(-37.0))
    value = phasor(time, signal, F0, 2.5e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value, deg=True) == pytest.approx(-37.0, abs=0.05)


def word_waveforms(time, schedule, vdd=1.2):
    """Bit levels for a schedule of (start time, word)."""
    bits = [np.zeros(len(time)) for _ in range(4)]
    for start, word in schedule:
        for bit in range(4):
            bits[bit][time >= start] = vdd * ((word >> bit) & 1)
    return bits


def test_word_edges_time_and_word():
    time = uniform_time(10e-9, 10e-12)
    bits = word_waveforms(time, [(0.0, 0b0111), (4e-9, 0b1000)])
    first, edges = word_edges(time, bits, 0.6)
    assert first == 0b0111
    assert len(edges) == 1
    assert edges[0][0] == pytest.approx(4e-9, abs=11e-12)
    assert edges[0][1] == 0b1000


@pytest.mark.parametrize("step_after_edge, expected", [(19e-9, 0.0), (21e-9, 30.0)])
def test_phase_step_of_known_time(step_after_edge, expected):
    time = uniform_time(30e-9, 2e-12)
    edge = 2e-9
    bits = word_waveforms(time, [(0.0, 0b0111), (edge, 0b1000)])
    final = -50.0
    phase = np.where(time < edge + step_after_edge, final - 30.0, final)
    source = np.cos(2 * np.pi * F0 * time)
    output = 0.4 * np.cos(2 * np.pi * F0 * time + np.radians(phase))
    results = transient.settle_errors(time, source, output, bits, 0.6, F0, {0b1000: final})
    assert len(results) == 1
    assert results[0][2] == pytest.approx(-expected, abs=0.05)


def test_idle_worst_word_in_both_orders():
    time = uniform_time(160e-9, 0.1e-9)
    schedule = [(index * 10e-9, word) for index, word in enumerate(range(16))]
    bits = word_waveforms(time, schedule)
    for large_word, small_word in ((4, 11), (11, 4)):
        current = np.full(len(time), 0.2e-6)
        for start, word in schedule:
            window = (time >= start) & (time < start + 10e-9)
            if word == large_word:
                current[window] = 0.9e-6
            elif word == small_word:
                current[window] = 0.5e-6
        results = dict(transient.idle_currents(time, current, bits, 0.6))
        worst = max(results, key=lambda word: abs(results[word]))
        assert worst == large_word
        assert results[worst] == pytest.approx(0.9e-6, rel=1e-6)
        assert results[small_word] == pytest.approx(0.5e-6, rel=1e-6)


def test_idle_current_only_from_the_last_stretch():
    # the charging spike at an edge starts before the pin crosses half-way,
    # and it must not count in either word
    time = uniform_time(40e-9, 0.01e-9)
    bits = word_waveforms(time, [(0.0, 0), (20e-9, 1)])
    current = np.where((time > 19.95e-9) & (time < 22e-9), 1e-3, 0.1e-6)
    results = transient.idle_currents(time, current, bits, 0.6)
    assert [value for _, value in results] == pytest.approx([0.1e-6, 0.1e-6], rel=1e-6)


def test_p1db_of_known_curve_in_both_orders():
    # gain falls 0.25 dB per dB above 0 dBm, so 1 dB down at +4 dBm
    powers = np.arange(-10.0, 12.0, 2.0)
    points = [(power, -9.0 - 0.25 * max(power, 0.0)) for power in powers]
    assert transient.input_p1db(points) == pytest.approx(4.0, abs=1e-9)
    assert transient.input_p1db(points[::-1]) == pytest.approx(4.0, abs=1e-9)


def test_p1db_without_compression_fails():
    with pytest.raises(MeasurementError):
        transient.input_p1db([(power, -9.0) for power in range(-10, 10, 2)])


def test_gain_from_transient():
    time = uniform_time(3e-9)
    emf = np.sqrt(8 * 50 * 1e-3)              # 0 dBm available
    source = emf * np.cos(2 * np.pi * F0 * time)
    output = 0.5 * emf / 2 * np.cos(2 * np.pi * F0 * time + 1.0)   # -6 dB
    power, gain = transient.gain_db(time, source, output, F0, 2e-9)
    assert power == pytest.approx(0.0, abs=0.01)
    assert gain == pytest.approx(-6.0206, abs=1e-3)


def test_garbled_transient_fails():
    with pytest.raises(MeasurementError):
        read_columns(os.path.join(CASES, "garbled_settle.txt"), ["time", "v(src)"])


def test_missing_transient_fails(tmp_path, capsys):
    code, out = run_cli(capsys, "settle", "--dir", str(tmp_path), "--vdd-logic", "1.2", "--loads", "0111", "1000")
    assert code != 0
    assert " = " not in out


# ----------------------------------------------------------------------------
#  Settling through the word register
# ----------------------------------------------------------------------------

VDD_LOGIC = 1.2
LOADS = [(5e-9 + 22e-9 * index, word) for index, word in enumerate([0b0111, 0b1000, 0b0111, 0b0000, 0b1111, 0b0000])]
CLOCK_TO_B_S = 0.3e-9
FINAL_DEG = {word: -30.0 - 22.5 * word for word in (0b0000, 0b0111, 0b1000, 0b1111)}
ALL_LOADS = ["--loads"] + [f"{word:04b}" for _, word in LOADS]


def register_record(time, stuck_bit=None, middle=None, loads=LOADS):
    """Register pins as the settle deck drives them: rst_n released at 2 ns,
    each word 2 ns ahead of its load, b following 0.3 ns after the load.
    stuck_bit stays at 0; middle = (bit, start, stop) sits at half supply."""
    ramp = 0.05e-9
    reset = np.interp(time, [2e-9 - ramp, 2e-9 + ramp], [0.0, VDD_LOGIC])
    strobe = []
    for edge, _ in loads:
        strobe += [(edge - ramp, 0.0), (edge + ramp, VDD_LOGIC), (edge + 5e-9 - ramp, VDD_LOGIC), (edge + 5e-9 + ramp, 0.0)]
    load = np.interp(time, [point[0] for point in strobe], [point[1] for point in strobe])
    words = [np.zeros(len(time)) for _ in range(4)]
    bits = [np.zeros(len(time)) for _ in range(4)]
    for edge, word in loads:
        for bit in range(4):
            level = VDD_LOGIC * ((word >> bit) & 1)
            words[bit][time >= edge - 2e-9] = level
            if bit != stuck_bit:
                bits[bit][time >= edge + CLOCK_TO_B_S] = level
    if middle is not None:
        bit, start, stop = middle
        bits[bit][(time >= start) & (time < stop)] = 0.5 * VDD_LOGIC
    return bits, words, load, reset


def test_register_levels_of_a_clean_record():
    time = uniform_time(136e-9, 0.05e-9)
    bits, words, load, reset = register_record(time)
    checks = transient.register_levels(time, bits, words, load, reset, VDD_LOGIC)
    assert len(checks) == 2 * len(LOADS)
    # before each load the word loaded last, 20 ns after it the new one
    expected = []
    held = 0
    for _, word in LOADS:
        expected += [held, word]
        held = word
    assert [check[3] for check in checks] == expected
    assert checks[0][0] == pytest.approx(4.5e-9, abs=0.06e-9)
    assert checks[1][0] == pytest.approx(25e-9, abs=0.06e-9)
    assert checks[3][2] == pytest.approx([0.0, 0.0, 0.0, VDD_LOGIC])


def test_b_pin_at_mid_level_fails():
    time = uniform_time(136e-9, 0.05e-9)
    bits, words, load, reset = register_record(time, middle=(2, 60e-9, 75e-9))
    with pytest.raises(MeasurementError, match=r"b2 at 0\.600 V \(50 percent of vdd_logic\) 20 ns after the load at 49"):
        transient.register_levels(time, bits, words, load, reset, VDD_LOGIC)


def test_b_pin_that_never_leaves_reset_is_named():
    time = uniform_time(136e-9, 0.05e-9)
    bits, words, load, reset = register_record(time, stuck_bit=3)
    with pytest.raises(MeasurementError, match="b3 never leaves reset"):
        transient.register_levels(time, bits, words, load, reset, VDD_LOGIC)


def test_b_pin_missing_one_load_is_not_called_stuck():
    time = uniform_time(136e-9, 0.05e-9)
    bits, words, load, reset = register_record(time)
    bits[0][(time > 90e-9) & (time < 116e-9)] = 0.0
    with pytest.raises(MeasurementError) as error:
        transient.register_levels(time, bits, words, load, reset, VDD_LOGIC)
    assert "never leaves reset" not in str(error.value)
    assert "b0 is not 1 20 ns after the load at 93.00 ns" in str(error.value)


def test_register_levels_without_a_reset_release_fail():
    time = uniform_time(136e-9, 0.05e-9)
    bits, words, load, _ = register_record(time)
    with pytest.raises(MeasurementError, match="never released"):
        transient.register_levels(time, bits, words, load, np.zeros(len(time)), VDD_LOGIC)


def write_final(folder, word, levels=None):
    """A 12.2 GHz .sp of word and the b levels it ran at."""
    s21 = 0.5 * np.exp(1j * np.radians(FINAL_DEG[word]))
    values = [0.05, 0.0, s21.real, s21.imag, s21.real, s21.imag, 0.05, 0.0]
    with open(folder / f"final_{word:04b}.s2p", "w") as handle:
        handle.write("! final state of a settle test\n# Hz S RI R 50\n")
        handle.write(f" {F0:.6e} " + " ".join(f"{value: .6e}" for value in values) + "\n")
    if levels is None:
        levels = [VDD_LOGIC * ((word >> bit) & 1) for bit in range(4)]
    with open(folder / f"final_{word:04b}_b.txt", "w") as handle:
        for bit in (3, 2, 1, 0):
            handle.write(f"v(b{bit}) = {levels[bit]:.10e}\n")


def write_settle_record(folder, errors, loads=LOADS, stop=136e-9, **faults):
    """A settle record whose phase sits errors[n] degrees from the final value
    of the n-th word loaded, from its edge to the next."""
    time = uniform_time(stop, 4e-12)
    bits, words, load, reset = register_record(time, loads=loads, **faults)
    phase = np.full(len(time), FINAL_DEG[0])
    for index, (edge, word) in enumerate(loads):
        phase[time >= edge + CLOCK_TO_B_S] = FINAL_DEG[word] + errors.get(index, 0.0)
    source = 0.2 * np.cos(2 * np.pi * F0 * time)
    output = 0.1 * np.cos(2 * np.pi * F0 * time + np.radians(phase))
    columns = [time, source, output] + bits + words + [load, reset]
    names = ["time", "v(src)", "v(rfout)"] + [f"v(b{bit})" for bit in range(4)] \
        + [f"v(word{bit})" for bit in range(4)] + ["v(load)", "v(rst_n)"]
    np.savetxt(folder / "settle.txt", np.column_stack(columns), header=" ".join(names), comments=" ")
    for word in FINAL_DEG:
        write_final(folder, word)


@pytest.mark.parametrize("errors", [{1: 2.0, 4: -3.5}, {1: -3.5, 4: 2.0}])
def test_settle_command_takes_the_worst_edge_in_both_orders(tmp_path, capsys, errors):
    write_settle_record(tmp_path, errors)
    code, out = run_cli(capsys, "settle", "--dir", str(tmp_path), "--vdd-logic", str(VDD_LOGIC), *ALL_LOADS)
    assert code == 0
    assert figures_of(out)["phase_error_deg"] == pytest.approx(3.5, abs=0.05)
    assert "b3 to b0 0.000 1.200 1.200 1.200 V, 0111, 20 ns after the load at 5.00 ns" in out
    assert "b3 to b0 1.200 0.000 0.000 0.000 V, 1000, before the load at 49.00 ns" in out
    assert out.count("edge at") == 2 * len(LOADS)


def test_settle_command_with_a_mid_level_b_prints_no_figure(tmp_path, capsys):
    write_settle_record(tmp_path, {}, middle=(1, 100e-9, 114e-9))
    code = cli.main(["settle", "--dir", str(tmp_path), "--vdd-logic", str(VDD_LOGIC), *ALL_LOADS])
    captured = capsys.readouterr()
    assert code != 0
    assert " = " not in captured.out
    assert "b1 at 0.600 V (50 percent of vdd_logic) 20 ns after the load at 93.00 ns" in captured.err


def test_settle_command_with_a_wrong_sp_state_fails(tmp_path, capsys):
    write_settle_record(tmp_path, {})
    write_final(tmp_path, 0b1000, levels=[0.0, 0.0, 0.0, 0.0])
    code, out = run_cli(capsys, "settle", "--dir", str(tmp_path), "--vdd-logic", str(VDD_LOGIC), *ALL_LOADS)
    assert code != 0
    assert " = " not in out


def test_settle_command_without_the_logic_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD_LOGIC", raising=False)
    write_settle_record(tmp_path, {})
    code, out = run_cli(capsys, "settle", "--dir", str(tmp_path), *ALL_LOADS)
    assert code != 0
    assert " = " not in out


EDGE_LOADS = [(5e-9, 0b0111), (27e-9, 0b1000)]


@pytest.mark.parametrize("errors, worst", [({0: 1.5, 1: -4.0}, 4.0), ({0: -4.0, 1: 1.5}, 4.0), ({0: 0.7, 1: 0.2}, 0.7)])
def test_edge_bench_takes_its_worst_edge_in_both_orders(tmp_path, capsys, errors, worst):
    write_settle_record(tmp_path, errors, loads=EDGE_LOADS, stop=48e-9)
    code, out = run_cli(capsys, "settle", "--dir", str(tmp_path), "--vdd-logic", str(VDD_LOGIC), "--loads", "0111", "1000")
    assert code == 0
    assert figures_of(out)["phase_error_deg"] == pytest.approx(worst, abs=0.05)
    edges = dict(re.findall(r"^edge at \S+ ns to ([01]{4}): (\S+) deg$", out, re.MULTILINE))
    assert float(edges["0111"]) == pytest.approx(errors[0], abs=0.05)
    assert float(edges["1000"]) == pytest.approx(errors[1], abs=0.05)


@pytest.mark.parametrize("error", [-2.6, 2.6])
def test_edge_bench_of_one_load_out_of_reset(tmp_path, capsys, error):
    write_settle_record(tmp_path, {0: error}, loads=[(5e-9, 0b1111)], stop=26e-9)
    code, out = run_cli(capsys, "settle", "--dir", str(tmp_path), "--vdd-logic", str(VDD_LOGIC), "--loads", "1111")
    assert code == 0
    assert figures_of(out)["phase_error_deg"] == pytest.approx(2.6, abs=0.05)
    assert f"edge at 5.30 ns to 1111: {error:+.3f} deg" in out


@pytest.mark.parametrize("loads", [["1000", "0111"], ["0111"], ["0111", "1000", "0000"], []])
def test_edge_bench_of_other_loads_prints_no_figure(tmp_path, capsys, loads):
    write_settle_record(tmp_path, {}, loads=EDGE_LOADS, stop=48e-9)
    code, out = run_cli(capsys, "settle", "--dir", str(tmp_path), "--vdd-logic", str(VDD_LOGIC), *(["--loads", *loads] if loads else []))
    assert code != 0
    assert " = " not in out


def test_edge_bench_with_a_stray_b_step_prints_no_figure(tmp_path, capsys):
    write_settle_record(tmp_path, {}, loads=EDGE_LOADS, stop=48e-9)
    path = tmp_path / "settle.txt"
    data = np.loadtxt(path, skiprows=1)
    with open(path) as handle:
        header = handle.readline()
    stray = (data[:, 0] > 36e-9) & (data[:, 0] < 38e-9)
    data[stray, 3] = VDD_LOGIC
    np.savetxt(path, data, header=header.strip(), comments=" ")
    code, out = run_cli(capsys, "settle", "--dir", str(tmp_path), "--vdd-logic", str(VDD_LOGIC), "--loads", "0111", "1000")
    assert code != 0
    assert " = " not in out


def test_cases_match_their_generator(tmp_path):
    import importlib.util
    specification = importlib.util.spec_from_file_location("make_cases", os.path.join(CASES, "make_cases.py"))
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    module.HERE = str(tmp_path)
    module.main()
    for name in ("states/state_0111.s2p", "truncated/state_1111.s2p", "short_grid.s2p", "garbled_settle.txt",
                 "cut_exponent.s2p", "no_data.s2p", "zero_s21.s2p", "active.s2p", "state_0011_100ohm.s2p"):
        with open(tmp_path / name) as fresh, open(os.path.join(CASES, name)) as committed:
            assert fresh.read() == committed.read()


def write_power_sweep(folder, words=("0000", "1111")):
    """p1db records whose gain falls 0.25 dB per dB above +4 and +2 dBm."""
    time = uniform_time(3e-9, 2e-12)
    for word, knee in zip(words, (4.0, 2.0)):
        for step in cli.POWER_OFFSETS:
            power = step - 10.0
            emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
            gain_db = -9.0 - 0.25 * max(power - knee + 4.0, 0.0)
            output = emf / 2 * 10 ** (gain_db / 20)
            columns = np.column_stack([time, emf * np.cos(2 * np.pi * F0 * time),
                                       output * np.cos(2 * np.pi * F0 * time - 0.7)])
            np.savetxt(folder / f"p1db_{word}_{step}.txt", columns, header="time v(src) v(rfout)", comments=" ")


TEE = ["--netlist", os.path.join(CASES, "netlists", "floating.spice"), "--top", "top"]


def write_swing(folder, columns=("xdut.xbit.mid", "xdut.xbit.tap")):
    """Every node of the tee in word 1111, where its switch xm1 is off."""
    time = uniform_time(3e-9, 2e-12)
    tone = np.sin(2 * np.pi * F0 * time)
    waves = {"xdut.xbit.mid": 0.1 + 0.8 * tone, "xdut.xbit.tap": 0.2 * tone, "rfin": 0.5 * tone}
    data = np.column_stack([time] + [waves[name] for name in columns])
    np.savetxt(folder / "swing_1111.txt", data, header=" ".join(("time",) + tuple(columns)), comments=" ")


def test_p1db_command_takes_the_lower_word(tmp_path, capsys):
    write_power_sweep(tmp_path)
    write_swing(tmp_path)
    code, out = run_cli(capsys, "p1db", "--dir", str(tmp_path), *TEE)
    assert code == 0
    values = figures_of(out)
    assert values["input_p1db_dbm"] == pytest.approx(2.0, abs=0.05)
    # vds of xm1 is 0.1 + 0.6 sin, so -0.5 to +0.7 V
    assert values["off_switch_vds_peak_v"] == pytest.approx(0.7, abs=0.01)
    assert "off switch xbit.xcore.xm1 at +4 dBm in 1111: vds -0.500 to +0.700 V" in out


def test_p1db_with_a_power_point_missing_fails(tmp_path, capsys):
    write_power_sweep(tmp_path)
    write_swing(tmp_path)
    os.remove(tmp_path / "p1db_1111_12.txt")
    code, out = run_cli(capsys, "p1db", "--dir", str(tmp_path), *TEE)
    assert code != 0
    assert " = " not in out


def test_swing_without_a_switch_node_fails(tmp_path, capsys):
    write_power_sweep(tmp_path)
    write_swing(tmp_path, columns=("xdut.xbit.mid", "rfin"))
    code, out = run_cli(capsys, "p1db", "--dir", str(tmp_path), *TEE)
    assert code != 0
    assert " = " not in out


# ----------------------------------------------------------------------------
#  Integrator offset of a held word
# ----------------------------------------------------------------------------

HELD_WORD = 0b1000
HELD_DELAY_S = 120e-12
OFFSETS_DEG = {"gear_1ps": -1.1, "gear_2ps": -3.7, "gear_4ps": -14.0,
               "trap_1ps": -0.25, "trap_2ps": -1.0, "trap_4ps": -4.2}


def held_phase_deg(frequency):
    return 40.0 - 360.0 * frequency * HELD_DELAY_S


def write_held_run(folder, offsets=OFFSETS_DEG, drop=None, bits_word=HELD_WORD):
    """An accuracy run of HELD_WORD whose transient sits offsets[name] from its .sp."""
    with open(folder / "held.s2p", "w") as handle:
        handle.write("! held word of an accuracy test\n# Hz S RI R 50\n")
        for frequency in (12.1e9, 12.2e9, 12.3e9):
            s21 = 0.5 * np.exp(1j * np.radians(held_phase_deg(frequency)))
            values = [0.05, 0.0, s21.real, s21.imag, s21.real, s21.imag, 0.05, 0.0]
            handle.write(f" {frequency:.6e} " + " ".join(f"{value: .6e}" for value in values) + "\n")
    with open(folder / "held_b.txt", "w") as handle:
        for bit in (3, 2, 1, 0):
            handle.write(f"v(b{bit}) = {VDD_LOGIC * ((HELD_WORD >> bit) & 1):.10e}\n")
    time = uniform_time(12e-9, 2e-12)
    names = ["time", "v(src)", "v(rfout)"] + [f"v(b{bit})" for bit in range(4)]
    for number, (name, offset) in enumerate(offsets.items()):
        if name == drop:
            continue
        source = 0.2 * np.cos(2 * np.pi * F0 * time)
        output = 0.1 * np.cos(2 * np.pi * F0 * time + np.radians(held_phase_deg(F0) + offset))
        bits = [np.full(len(time), VDD_LOGIC * ((bits_word >> bit) & 1)) for bit in range(4)]
        np.savetxt(folder / f"held_{name}.txt", np.column_stack([time, source, output] + bits),
                   header=" ".join(names), comments=" ")
        with open(folder / f"cost_{name}.txt", "w") as handle:
            handle.write(f"Transient analysis time = {10.0 * (number + 1)}\n\nTransient timepoints = {1000 * (number + 1)}\n")


def run_accuracy(capsys, folder, *words):
    return run_cli(capsys, "accuracy", "--dir", str(folder), "--vdd-logic", str(VDD_LOGIC),
                   "--words", *(words or ("1000",)))


def test_accuracy_offsets_and_costs_of_known_runs(tmp_path, capsys):
    write_held_run(tmp_path)
    code, out = run_accuracy(capsys, tmp_path)
    assert code == 0
    figures = figures_of(out)
    assert figures["group_delay_ps"] == pytest.approx(120.0, abs=0.1)
    for number, (name, offset) in enumerate(OFFSETS_DEG.items()):
        assert figures[f"offset_{name}_deg"] == pytest.approx(offset, abs=0.01)
        assert figures[f"cpu_{name}_s"] == pytest.approx(10.0 * (number + 1))
    # -1.1 deg over 120 ps at 12.2 GHz is the chain seen 0.209 percent high
    assert "+0.209 %" in [line for line in out.splitlines() if line.startswith("gear    1 ps")][0]


def test_accuracy_keeps_each_run_to_its_own_name(tmp_path, capsys):
    swapped = dict(OFFSETS_DEG, trap_1ps=OFFSETS_DEG["trap_2ps"], trap_2ps=OFFSETS_DEG["trap_1ps"])
    write_held_run(tmp_path, offsets=swapped)
    code, out = run_accuracy(capsys, tmp_path)
    assert code == 0
    assert figures_of(out)["offset_trap_1ps_deg"] == pytest.approx(-1.0, abs=0.01)
    assert figures_of(out)["offset_trap_2ps_deg"] == pytest.approx(-0.25, abs=0.01)


@pytest.mark.parametrize("drop", ["gear_4ps", "trap_1ps"])
def test_accuracy_with_a_run_missing_prints_no_figure(tmp_path, capsys, drop):
    write_held_run(tmp_path, drop=drop)
    code, out = run_accuracy(capsys, tmp_path)
    assert code != 0
    assert " = " not in out


def test_accuracy_with_a_garbled_cost_fails(tmp_path, capsys):
    write_held_run(tmp_path)
    with open(tmp_path / "cost_trap_2ps.txt", "w") as handle:
        handle.write("Transient analysis time = 1.2.3\n\nTransient timepoints = 1000\n")
    code, out = run_accuracy(capsys, tmp_path)
    assert code != 0
    assert " = " not in out


def test_accuracy_with_the_word_not_held_fails(tmp_path, capsys):
    write_held_run(tmp_path, bits_word=0b1001)
    code, out = run_accuracy(capsys, tmp_path)
    assert code != 0
    assert " = " not in out


@pytest.mark.parametrize("words", [("0111",), ("1000", "0111"), ("10x0",)])
def test_accuracy_of_another_word_fails(tmp_path, capsys, words):
    write_held_run(tmp_path)
    code, out = run_accuracy(capsys, tmp_path, *words)
    assert code != 0
    assert " = " not in out


def test_cost_of_a_known_rusage(tmp_path):
    path = tmp_path / "cost.txt"
    path.write_text("Transient analysis time = 191.95\n\nTransient timepoints = 12026\n")
    assert transient.read_cost(path) == (pytest.approx(191.95), 12026)


@pytest.mark.parametrize("text", ["Transient analysis time = 191.95\n",
                                  "Transient analysis time = 1\nTransient analysis time = 2\nTransient timepoints = 5\n",
                                  "Transient analysis time = 0\nTransient timepoints = 5\n"])
def test_cost_that_is_short_doubled_or_zero_fails(tmp_path, text):
    path = tmp_path / "cost.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        transient.read_cost(path)
