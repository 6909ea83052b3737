# ============================================================================
#  test_amp.py             gain stage and channel figures
# ============================================================================

import numpy as np
import pytest

from lasquad_measure import MeasurementError, __main__ as cli
from lasquad_measure import amp
from lasquad_measure.amp import BOLTZMANN
from lasquad_measure.touchstone import band_grid

F0 = 12.2e9


def run_cli(capsys, *arguments):
    code = cli.main(list(arguments))
    return code, capsys.readouterr().out


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def write_two_port(path, frequencies, s11, s21, s12, s22):
    rows = np.broadcast_arrays(frequencies, s11, s21, s12, s22)
    with open(path, "w") as handle:
        handle.write("# Hz S RI R 50\n")
        for f, a, b, c, d in zip(*rows):
            values = [a.real, a.imag, b.real, b.imag, c.real, c.imag, d.real, d.imag]
            handle.write(f" {f.real:.9e} " + " ".join(f"{value: .9e}" for value in values) + "\n")


def matrix(s11, s21, s12, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


# ----------------------------------------------------------------------------
#  Stability
# ----------------------------------------------------------------------------

def test_matched_attenuator_has_mu_of_four():
    mu, mu_prime = amp.stability_factors(matrix(0, 0.5, 0.5, 0))
    assert mu[0] == pytest.approx(4.0)
    assert mu_prime[0] == pytest.approx(4.0)


def test_mu_and_mu_prime_are_not_swapped():
    # delta = -0.2, so mu = 0.75 / (0.1 + 0.2) and mu' = 1 / (0.5 + 0.2)
    mu, mu_prime = amp.stability_factors(matrix(0.5, 2.0, 0.1, 0.0))
    assert mu[0] == pytest.approx(2.5)
    assert mu_prime[0] == pytest.approx(1 / 0.7)


def test_high_feedback_is_potentially_unstable():
    mu, mu_prime = amp.stability_factors(matrix(0.9, 5.0, 0.2, 0.9))
    assert mu[0] == pytest.approx(0.19 / 2.071, rel=1e-3)
    assert mu[0] < 1 and mu_prime[0] < 1


def wide_stage(dip_ghz, dip_value):
    """A matched attenuator whose mu dips at one frequency, by its reflection there."""
    grid = amp.wide_grid()
    s11 = np.zeros(len(grid), dtype=complex)
    index = int(np.argmin(np.abs(grid - dip_ghz * 1e9)))
    # S11 = r, S22 = 0 and S21 = S12 = 0.5 give mu = 4 (1 - r) and mu' = 1 / (r + 0.25)
    s11[index] = 1 - dip_value / 4
    return grid, s11


@pytest.mark.parametrize("dip_ghz", [0.3, 5.0, 39.0])
def test_stability_is_judged_from_1_ghz_and_mu_from_100_mhz(tmp_path, capsys, dip_ghz):
    grid, s11 = wide_stage(dip_ghz, 1.02)
    write_two_port(tmp_path / "stage_wide.s2p", grid, s11, 0.5, 0.5, 0)
    band = band_grid()
    write_two_port(tmp_path / "stage.s2p", band, 0.1, 3.0, 0.05, 0.2)
    write_two_port(tmp_path / "stage_ground.s2p", band, 0.15, 3.0, 0.05, 0.25)
    code, out = run_cli(capsys, "stage", "--dir", str(tmp_path))
    assert code == 0
    values = figures_of(out)
    assert values["min_mu_from_100mhz"] == pytest.approx(1.02, abs=1e-5)
    if dip_ghz < 1:
        assert values["min_stability"] == pytest.approx(4.0, abs=1e-6)
    else:
        assert values["min_stability"] == pytest.approx(1 / (1.25 - 1.02 / 4), abs=1e-5)
        assert values["min_stability_ghz"] == pytest.approx(dip_ghz, abs=0.06)


@pytest.mark.parametrize("order", [("stage.s2p", "stage_ground.s2p"), ("stage_ground.s2p", "stage.s2p")])
def test_stage_match_takes_the_worse_ground_in_both_orders(tmp_path, capsys, order):
    grid, s11 = wide_stage(5.0, 2.0)
    write_two_port(tmp_path / "stage_wide.s2p", grid, s11, 0.5, 0.5, 0)
    band = band_grid()
    write_two_port(tmp_path / order[0], band, 0.1, 3.0, 0.05, 0.2)
    write_two_port(tmp_path / order[1], band, 0.2, 3.0, 0.05, 0.1)
    code, out = run_cli(capsys, "stage", "--dir", str(tmp_path))
    assert code == 0
    values = figures_of(out)
    assert values["input_return_loss_db"] == pytest.approx(20 * np.log10(1 / 0.2), abs=1e-6)
    assert values["output_return_loss_db"] == pytest.approx(20 * np.log10(1 / 0.2), abs=1e-6)
    assert values["gain_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-4)


def test_stage_without_its_wide_sweep_fails(tmp_path, capsys):
    band = band_grid()
    write_two_port(tmp_path / "stage.s2p", band, 0.1, 3.0, 0.05, 0.2)
    write_two_port(tmp_path / "stage_ground.s2p", band, 0.1, 3.0, 0.05, 0.2)
    write_two_port(tmp_path / "stage_wide.s2p", np.linspace(0.1e9, 20e9, 400), 0.1, 0.5, 0.5, 0.1)
    code, out = run_cli(capsys, "stage", "--dir", str(tmp_path))
    assert code != 0
    assert " = " not in out


# ----------------------------------------------------------------------------
#  Channel
# ----------------------------------------------------------------------------

def write_channel(folder, gain_db=2.0, tilt_db=0.0, tilted_word=5):
    band = band_grid()
    slope = np.linspace(-0.5, 0.5, len(band))
    for word in range(16):
        tilt = tilt_db * slope if word == tilted_word else 0.0
        s21 = 10 ** ((gain_db + tilt) / 20) * np.exp(-1j * np.radians(word * 22.5 + 40 * (band - F0) / 1e9))
        write_two_port(folder / f"state_{word:04b}.s2p", band, 0.1, s21, 0.01, 0.2)


def test_channel_gain_and_flatness(tmp_path, capsys):
    write_channel(tmp_path, gain_db=2.5, tilt_db=1.2)
    code, out = run_cli(capsys, "channel", "--dir", str(tmp_path))
    assert code == 0
    values = figures_of(out)
    assert values["mean_gain_db"] == pytest.approx(2.5, abs=1e-6)
    assert values["gain_flatness_db"] == pytest.approx(1.2, abs=1e-6)
    assert values["rms_phase_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert values["min_return_loss_db"] == pytest.approx(20 * np.log10(1 / 0.2), abs=1e-6)
    assert "mean_insertion_loss_db" not in values


def test_channel_loss_is_a_negative_gain(tmp_path, capsys):
    write_channel(tmp_path, gain_db=-1.5)
    code, out = run_cli(capsys, "channel", "--dir", str(tmp_path))
    assert code == 0
    assert figures_of(out)["mean_gain_db"] == pytest.approx(-1.5, abs=1e-6)


def test_channel_with_a_word_missing_fails(tmp_path, capsys):
    write_channel(tmp_path)
    (tmp_path / "state_1011.s2p").unlink()
    code, out = run_cli(capsys, "channel", "--dir", str(tmp_path))
    assert code != 0
    assert " = " not in out


# ----------------------------------------------------------------------------
#  Noise
# ----------------------------------------------------------------------------

def density(noise_figure_db, circuit_k, ohm=50.0):
    factor = 10 ** (noise_figure_db / 10)
    return np.sqrt(4 * BOLTZMANN * ohm * (circuit_k + 290.0 * (factor - 1)))


@pytest.mark.parametrize("circuit_k", [233.15, 300.15, 378.15])
def test_noise_figure_of_known_density(circuit_k):
    assert amp.noise_figure_db(density(3.0, circuit_k), 50.0, circuit_k) == pytest.approx(3.0, abs=1e-9)


def test_noise_below_the_source_fails():
    with pytest.raises(MeasurementError):
        amp.noise_figure_db(0.5 * density(0.0, 300.15), 50.0, 300.15)


def test_noise_command_reads_the_printed_density(tmp_path, capsys, monkeypatch):
    (tmp_path / "noise.txt").write_text(f"inoise_spectrum = {density(4.0, 300.15):.9e}\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code, out = run_cli(capsys, "noise", "--dir", str(tmp_path))
    assert code == 0
    assert figures_of(out)["noise_figure_db"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("text", ["", "inoise_spectrum = nan\n", "inoise_spectrum = 1e-9\ninoise_spectrum = 2e-9\n",
                                  "inoise_spectrum = 1.2e-9x\n"])
def test_garbled_noise_fails(tmp_path, capsys, monkeypatch, text):
    (tmp_path / "noise.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code, out = run_cli(capsys, "noise", "--dir", str(tmp_path))
    assert code != 0
    assert " = " not in out


# ----------------------------------------------------------------------------
#  Start-up, enable and current
# ----------------------------------------------------------------------------

def startup_record(ramp_end, delay_after_ramp, tau, final=5e-3, stop_after=4e-6):
    time = np.linspace(0, ramp_end + stop_after, 20001)
    start = ramp_end + delay_after_ramp
    current = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, current


def test_startup_of_known_time_constant():
    # started 1 us after the ramp with a 0.5 us time constant, so 2 us after it the current is 1 - e^-2 of final
    time, current = startup_record(1e-6, 1e-6, 0.5e-6, stop_after=8e-6)
    assert amp.startup_error_pct(time, current, 1e-6) == pytest.approx(100 * np.exp(-2), rel=2e-3)


def test_startup_check_is_timed_from_the_ramp_end():
    time, current = startup_record(100e-6, 0.0, 0.5e-6, stop_after=8e-6)
    assert amp.startup_error_pct(time, current, 100e-6) == pytest.approx(100 * np.exp(-4), rel=2e-3)
    assert amp.startup_error_pct(time, current, 99e-6) == pytest.approx(100 * np.exp(-2), rel=2e-3)


def test_stage_that_never_starts_fails():
    time = np.linspace(0, 5e-6, 1001)
    with pytest.raises(MeasurementError, match="never started"):
        amp.startup_error_pct(time, np.full_like(time, 2e-9), 1e-6)


def test_startup_record_too_short_fails():
    time, current = startup_record(1e-6, 0.0, 0.1e-6, stop_after=1.5e-6)
    with pytest.raises(MeasurementError):
        amp.startup_error_pct(time, current, 1e-6)


def enable_record(enable_time, tau, gain_db=10.0, stop=200e-9, step=2e-12):
    time = np.arange(0, stop + step / 2, step)
    emf = 0.02 * np.sin(2 * np.pi * F0 * time)
    envelope = np.where(time > enable_time, 1 - np.exp(-(time - enable_time) / tau), 0.0)
    output = 0.5 * 10 ** (gain_db / 20) * envelope * 0.02 * np.sin(2 * np.pi * F0 * time - 1.0)
    return time, emf, output


def test_enable_gain_error_of_known_envelope():
    time, emf, output = enable_record(20e-9, 40e-9)
    # the window of 10 cycles ends at 120 ns, so the envelope there is about 1 - e^-2.5
    error = amp.enable_gain_error_db(time, emf, output, 20e-9, 10.0, F0)
    assert error == pytest.approx(20 * np.log10(1 - np.exp(-(100e-9 - 5 / F0) / 40e-9)), abs=0.01)
    assert error < 0


def test_enable_gain_error_of_a_settled_stage_is_zero():
    time, emf, output = enable_record(20e-9, 1e-9)
    assert amp.enable_gain_error_db(time, emf, output, 20e-9, 10.0, F0) == pytest.approx(0.0, abs=0.01)


def test_residual_of_a_clean_tone_and_of_a_second_tone():
    time = np.arange(0, 10e-9, 1e-12)
    clean = 0.3 * np.sin(2 * np.pi * F0 * time + 0.4) + 0.01
    assert amp.residual_db(time, clean, F0, time[-1], 2e-9) < -60
    second = clean + 0.03 * np.sin(2 * np.pi * 5.3e9 * time)
    assert amp.residual_db(time, second, F0, time[-1], 2e-9) == pytest.approx(-20.0, abs=1.0)


def write_current(path, off_a, on_a, enable_time=300e-9, stop=800e-9):
    time = np.linspace(0, stop, 8001)
    en = np.clip((time - enable_time) / 100e-12, 0, 1) * 1.2
    supply = np.where(time < enable_time, off_a, on_a)
    columns = np.column_stack([time, -supply, en])
    np.savetxt(path, columns, header="time i(vdd) v(en)", comments=" ")


def test_current_with_en_low_and_high(tmp_path, capsys):
    write_current(tmp_path / "current.txt", 0.3e-6, 5.2e-3)
    code, out = run_cli(capsys, "current", "--dir", str(tmp_path), "--vdd", "1.2")
    assert code == 0
    values = figures_of(out)
    assert values["off_current_ua"] == pytest.approx(0.3, rel=1e-6)
    assert values["supply_current_ma"] == pytest.approx(5.2, rel=1e-6)


def test_current_without_an_en_edge_fails(tmp_path, capsys):
    write_current(tmp_path / "current.txt", 0.3e-6, 5.2e-3, enable_time=900e-9)
    code, out = run_cli(capsys, "current", "--dir", str(tmp_path), "--vdd", "1.2")
    assert code != 0
    assert " = " not in out


# ----------------------------------------------------------------------------
#  Channel compression
# ----------------------------------------------------------------------------

def write_compression(folder, knee_dbm, words=("0000",), skip=None):
    time = np.arange(0, 3e-9, 2e-12)
    for word in words:
        for step in cli.COMPRESSION_OFFSETS:
            if step == skip:
                continue
            power = step - 20.0
            emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
            gain_db = 2.0 - 0.5 * max(power - knee_dbm + 2.0, 0.0)
            output = emf / 2 * 10 ** (gain_db / 20)
            columns = np.column_stack([time, emf * np.cos(2 * np.pi * F0 * time),
                                       output * np.cos(2 * np.pi * F0 * time - 0.3)])
            np.savetxt(folder / f"compression_{word}_{step}.txt", columns, header="time v(src) v(rfout)", comments=" ")


def test_channel_compression_of_known_knee(tmp_path, capsys):
    write_compression(tmp_path, -1.0)
    code, out = run_cli(capsys, "compression", "--dir", str(tmp_path), "--words", "0000")
    assert code == 0
    assert figures_of(out)["input_p1db_dbm"] == pytest.approx(-1.0, abs=0.05)


def test_channel_compression_with_a_point_missing_fails(tmp_path, capsys):
    write_compression(tmp_path, -1.0, skip=18)
    code, out = run_cli(capsys, "compression", "--dir", str(tmp_path), "--words", "0000")
    assert code != 0
    assert " = " not in out
