# ============================================================================
#  test_model.py           real-number model and its comparison
# ============================================================================

import os

import numpy as np
import pytest
import skrf

from lasquad_measure import MeasurementError
from lasquad_measure import model as model_bench
from lasquad_measure.cascade import CHAIN_ORDER, word_network
from lasquad_measure.model import (BITS, EDGE_WORDS, build_model, compare, crossing_delay, gate_probes,
                                   read_model_edges, read_model_sweep, run_model, stage_deck,
                                   transition_error, write_block_file)
from lasquad_measure.touchstone import band_grid

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = np.array([11.7e9, 12.2e9, 12.7e9])
CENTRE = 1
CHAIN = [word_bit for _, word_bit in CHAIN_ORDER]
EDGE_SPACING_NS = 22.0
CHECK_NS = 20.0


# ----------------------------------------------------------------------------
#  Two-ports
# ----------------------------------------------------------------------------

def network(s11, s21, s12, s22, grid=GRID):
    matrix = np.zeros((len(grid), 2, 2), dtype=complex)
    matrix[:, 0, 0], matrix[:, 1, 0], matrix[:, 0, 1], matrix[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(grid, unit="hz"), s=matrix)


def line(degrees):
    s21 = np.exp(-1j * np.radians(degrees))
    return network(0, s21, s21, 0)


def line_abcd(degrees):
    angle = np.radians(degrees)
    return np.array([[np.cos(angle), 1j * np.sin(angle)], [1j * np.sin(angle), np.cos(angle)]])


def shunt_abcd(admittance):
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


def abcd_to_s(abcd):
    """S11, S12, S21, S22 of a normalised ABCD matrix, independent of the model's T-matrix route."""
    (a, b), (c, d) = abcd
    denominator = a + b + c + d
    return ((a + b - c - d) / denominator, 2 * (a * d - b * c) / denominator,
            2 / denominator, (-a + b - c + d) / denominator)


def s_to_abcd(s11, s12, s21, s22):
    return np.array([[(1 + s11) * (1 - s22) + s12 * s21, (1 + s11) * (1 + s22) - s12 * s21],
                     [(1 - s11) * (1 - s22) - s12 * s21, (1 - s11) * (1 + s22) + s12 * s21]]) / (2 * s21)


def from_abcd(abcd, grid=GRID):
    s11, s12, s21, s22 = abcd_to_s(abcd)
    return network(s11, s21, s12, s22, grid)


def same_in_both_states(by_word_bit):
    return {(word_bit, state): block for word_bit, block in by_word_bit.items() for state in ("hp", "lp")}


# ----------------------------------------------------------------------------
#  Model runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def program(tmp_path_factory):
    return build_model(str(tmp_path_factory.mktemp("model_build")), ROOT)


TAUS = {word_bit: (1e-9, 1e-9) for word_bit in range(4)}


def run(program, folder, blocks, taus=TAUS):
    path = os.path.join(folder, "blocks.txt")
    write_block_file(path, blocks, taus)
    sweep, edges = run_model(program, str(folder), path)
    return read_model_sweep(sweep, GRID), read_model_edges(edges)


def test_matched_lines_add_their_phase(program, tmp_path):
    blocks = {}
    for word_bit in range(4):
        blocks[(word_bit, "hp")] = line(10.0 * (word_bit + 1))
        blocks[(word_bit, "lp")] = line(10.0 * (word_bit + 1) + 22.5 * 2 ** word_bit)
    model, _ = run(program, tmp_path, blocks)
    for word in range(16):
        s11, s21, s22 = model[word]
        expected = np.angle(np.exp(-1j * np.radians(100.0 + 22.5 * word)), deg=True)
        assert np.angle(s21, deg=True) == pytest.approx(np.full(len(GRID), expected), abs=1e-6)
        assert np.abs(s21) == pytest.approx(np.ones(len(GRID)), abs=1e-9)
        assert np.abs(s11).max() < 1e-12 and np.abs(s22).max() < 1e-12
    assert np.angle(model[0][1][CENTRE], deg=True) == pytest.approx(-100.0, abs=1e-6)


def test_reflections_between_bits_interact(program, tmp_path):
    # Unequal shunt susceptances with lines between them, and one block that
    # is neither symmetric nor reciprocal. The product of the four
    # transmissions is off by more than 0.05, and so is the same cascade in
    # the reverse order.
    one_way = s_to_abcd(0.1 + 0.05j, 0.3 - 0.2j, 0.7 + 0.1j, -0.2 + 0.15j)
    parts = {CHAIN[0]: shunt_abcd(0.8j) @ line_abcd(60.0), CHAIN[1]: one_way,
             CHAIN[2]: shunt_abcd(0.5j) @ line_abcd(40.0), CHAIN[3]: line_abcd(30.0) @ shunt_abcd(-0.3j)}
    model, _ = run(program, tmp_path, same_in_both_states({bit: from_abcd(abcd) for bit, abcd in parts.items()}))

    ordered = parts[CHAIN[0]] @ parts[CHAIN[1]] @ parts[CHAIN[2]] @ parts[CHAIN[3]]
    reverse = parts[CHAIN[3]] @ parts[CHAIN[2]] @ parts[CHAIN[1]] @ parts[CHAIN[0]]
    s11, _, s21, s22 = abcd_to_s(ordered)
    product = np.prod([abcd_to_s(abcd)[2] for abcd in parts.values()])

    for word in (0, 15):
        assert model[word][0] == pytest.approx(np.full(len(GRID), s11), abs=1e-9)
        assert model[word][1] == pytest.approx(np.full(len(GRID), s21), abs=1e-9)
        assert model[word][2] == pytest.approx(np.full(len(GRID), s22), abs=1e-9)
    assert abs(product - s21) > 0.05
    assert abs(abcd_to_s(reverse)[0] - s11) > 0.05


def expected_edges(high_pass, low_pass, taus):
    """Chain S21 phase CHECK_NS after each edge, for matched bits of the given S21."""
    word = 0b0111
    start = {bit: low_pass[bit] if (word >> bit) & 1 else high_pass[bit] for bit in range(4)}
    target = dict(start)
    edge_at = {bit: -1e9 for bit in range(4)}
    tau = {bit: 1.0 for bit in range(4)}

    def value(bit, time):
        return target[bit] + (start[bit] - target[bit]) * np.exp(-(time - edge_at[bit]) / tau[bit])

    results = []
    for number, new in enumerate(EDGE_WORDS):
        time = number * EDGE_SPACING_NS
        word = int(new, 2)
        for bit in range(4):
            level = (word >> bit) & 1
            goal = low_pass[bit] if level else high_pass[bit]
            if goal != target[bit]:
                start[bit], target[bit], edge_at[bit] = value(bit, time), goal, time
                tau[bit] = taus[bit][level] * 1e9
        phase = np.angle(np.prod([value(bit, time + CHECK_NS) for bit in range(4)]), deg=True)
        settled = np.angle(np.prod([target[bit] for bit in range(4)]), deg=True)
        results.append((word, phase, settled))
    return results


def test_transition_follows_each_bit_and_direction(program, tmp_path):
    high_pass = {bit: np.exp(-1j * np.radians(15.0 * (bit + 1))) for bit in range(4)}
    low_pass = {bit: high_pass[bit] * np.exp(-1j * np.radians(22.5 * 2 ** bit)) for bit in range(4)}
    blocks = {}
    for bit in range(4):
        blocks[(bit, "hp")] = network(0, high_pass[bit], high_pass[bit], 0)
        blocks[(bit, "lp")] = network(0, low_pass[bit], low_pass[bit], 0)
    taus = {bit: ((2.0 + bit) * 1e-9, (5.0 + 2 * bit) * 1e-9) for bit in range(4)}
    _, edges = run(program, tmp_path, blocks, taus)

    expected = expected_edges(high_pass, low_pass, taus)
    assert [word for _, word, _, _ in edges] == [word for word, _, _ in expected]
    for (_, _, phase, settled), (_, want_phase, want_settled) in zip(edges, expected):
        assert phase == pytest.approx(want_phase, abs=1e-6)
        assert settled == pytest.approx(want_settled, abs=1e-6)
    worst = max(abs((phase - settled + 180) % 360 - 180) for _, phase, settled in expected)
    assert worst > 1.0
    assert transition_error(edges) == pytest.approx(worst, abs=1e-6)


def good_block_file(folder):
    path = os.path.join(folder, "blocks.txt")
    write_block_file(path, same_in_both_states({bit: line(30.0) for bit in range(4)}), TAUS)
    with open(path) as handle:
        return path, handle.read()


@pytest.mark.parametrize("damage", ["cut in a row", "cut at a row", "letter in a number", "two points in a number",
                                    "missing state"])
def test_damaged_block_file_stops_the_model(program, tmp_path, damage):
    path, text = good_block_file(tmp_path)
    rows = text.splitlines()
    if damage == "cut in a row":
        text = text[: len(text) - len(rows[-1]) - 40]
    elif damage == "cut at a row":
        text = "\n".join(rows[:-3]) + "\n"
    elif damage == "letter in a number":
        text = text.replace("e-01", "e-0l", 1)
    elif damage == "two points in a number":
        rows[5] = rows[5].replace(".", ".1.", 1)
        text = "\n".join(rows) + "\n"
    else:
        text = text.replace("lp\n", "", 1)
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(MeasurementError, match="model stopped"):
        run_model(program, str(tmp_path), path)


# ----------------------------------------------------------------------------
#  Gain stage
# ----------------------------------------------------------------------------

def stage_network(grid=GRID):
    """+9 dB at -60 degrees with some reflection and reverse leakage, varying a little over the band."""
    slope = np.linspace(-0.2, 0.2, len(grid))
    s21 = 10 ** ((9.0 + slope) / 20) * np.exp(1j * np.radians(-60.0 + 10 * slope))
    return network(0.20 + 0.10j, s21, 0.05 - 0.02j, -0.15 + 0.20j + 0.1 * slope, grid)


def mismatched_bits(grid=GRID):
    """Blocks of unequal reflection in each state, keyed as the block file and as the cascade."""
    blocks = {}
    for bit, word_bit, nominal in BITS:
        for state, extra in (("hp", 0.0), ("lp", nominal)):
            susceptance = 0.2 * (word_bit + 1) * (1 if state == "hp" else -1)
            blocks[(word_bit, state)] = from_abcd(
                shunt_abcd(1j * susceptance) @ line_abcd(20.0 + extra) @ shunt_abcd(0.1j), grid)
    by_name = {(bit, state): blocks[(word_bit, state)] for bit, word_bit, _ in BITS for state in ("hp", "lp")}
    return blocks, by_name


def test_stage_follows_the_bits_as_a_t_matrix(program, tmp_path):
    blocks, by_name = mismatched_bits()
    stage = stage_network()
    path = os.path.join(tmp_path, "blocks.txt")
    write_block_file(path, blocks, TAUS, stage)
    sweep, _ = run_model(program, str(tmp_path), path, stage=True)
    model = read_model_sweep(sweep, GRID)

    for word in range(16):
        expected = word_network(by_name, word) ** stage
        for value, index in zip(model[word], ((0, 0), (1, 0), (1, 1))):
            assert value == pytest.approx(expected.s[:, index[0], index[1]], abs=1e-9)

    # the stage's reflection reaches the chain input, so a product of transmissions is not enough
    shifter = word_network(by_name, 0)
    assert abs(model[0][1][CENTRE] - shifter.s[CENTRE, 1, 0] * stage.s[CENTRE, 1, 0]) > 1e-3
    assert 20 * np.log10(abs(model[0][1][CENTRE] / shifter.s[CENTRE, 1, 0])) == pytest.approx(9.0, abs=1.5)


def test_without_a_stage_the_bits_alone(program, tmp_path):
    blocks, by_name = mismatched_bits()
    path = os.path.join(tmp_path, "blocks.txt")
    write_block_file(path, blocks, TAUS)
    sweep, _ = run_model(program, str(tmp_path), path)
    model = read_model_sweep(sweep, GRID)
    for word in range(16):
        expected = word_network(by_name, word)
        assert model[word][1] == pytest.approx(expected.s[:, 1, 0], abs=1e-9)
        assert model[word][0] == pytest.approx(expected.s[:, 0, 0], abs=1e-9)


@pytest.mark.parametrize("has_stage, expected", [(True, False), (False, True)])
def test_model_that_read_another_stage_fails(program, tmp_path, has_stage, expected):
    blocks, _ = mismatched_bits()
    path = os.path.join(tmp_path, "blocks.txt")
    write_block_file(path, blocks, TAUS, stage_network() if has_stage else None)
    with pytest.raises(MeasurementError, match="stage"):
        run_model(program, str(tmp_path), path, stage=expected)


def stage_block_file(folder):
    path = os.path.join(folder, "blocks.txt")
    write_block_file(path, same_in_both_states({bit: line(30.0) for bit in range(4)}), TAUS, stage_network())
    with open(path) as handle:
        return path, handle.read().splitlines()


@pytest.mark.parametrize("damage", ["letter in a number", "two points in a number", "point left out",
                                    "other frequency", "cut in a row", "no end", "words after the end",
                                    "bit with gain"])
def test_damaged_stage_entry_stops_the_model(program, tmp_path, damage):
    path, rows = stage_block_file(tmp_path)
    first = rows.index("stage") + 1
    if damage == "letter in a number":
        rows[first + 1] = rows[first + 1].replace("e-01", "e-0l", 1)
    elif damage == "two points in a number":
        rows[first] = rows[first].replace(".", ".1.", 1)
    elif damage == "point left out":
        del rows[first + 1]
    elif damage == "other frequency":
        rows[first + 1] = rows[first + 1].replace("1.220000000000e+10", "1.230000000000e+10", 1)
    elif damage == "cut in a row":
        rows = rows[:first + 2] + [rows[first + 2][:60]]
    elif damage == "no end":
        rows = rows[:-1]
    elif damage == "words after the end":
        rows.append("stage")
    else:
        # a bit's own matrix is still held to passivity
        rows[6] = " ".join(rows[6].split()[:3] + ["1.100000000000e+00"] + rows[6].split()[4:])
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError, match="model stopped"):
        run_model(program, str(tmp_path), path, stage=True)


def test_stage_on_another_grid_is_not_written(tmp_path):
    with pytest.raises(MeasurementError):
        write_block_file(os.path.join(tmp_path, "blocks.txt"),
                         same_in_both_states({bit: line(30.0) for bit in range(4)}), TAUS,
                         stage_network(np.array([11.7e9, 12.2e9, 12.8e9])))


def test_stage_deck_runs_the_band_with_en_high():
    deck = stage_deck("header.lib", "cells.spice", "/root")
    assert deck.startswith("Lasquad model bench, gain stage alone\n.include header.lib\n.include cells.spice\n")
    assert ".include /root/spice/lasquad_amp.spice" in deck
    assert "xstage  rfin  rfout  en  vdd  0  lasquad_amp" in deck
    assert "ven    sen    0  {vdd}" in deck and "ren    sen    en  50" in deck
    assert "sp lin 21 1.17e+10 1.27e+10\nwrs2p stage.s2p" in deck


# ----------------------------------------------------------------------------
#  Channel mode
# ----------------------------------------------------------------------------
# ngspice is replaced by a writer of synthetic Touchstone files, so that the
# bench runs the real model against a channel of known difference.

OFF_WORD = 5
OFF_DEG = 0.8
OFF_DB = 0.1


def fake_spice(blocks, stage, leave_out=()):
    grid = band_grid()

    def run_spice(folder, name, text):
        def write(network, file_name):
            if file_name not in leave_out:
                network.write_touchstone(os.path.join(folder, file_name), form="ri")

        if name == "blocks":
            for bit, _, _ in BITS:
                for state in ("hp", "lp"):
                    write(blocks[(bit, state)], f"{bit}_{state}.s2p")
        elif name == "stage":
            assert "lasquad_amp" in text
            write(stage, "stage.s2p")
        elif name == "chain":
            channel = text.startswith("Lasquad channel")
            for word in range(16):
                state = word_network(blocks, word)
                if channel:
                    state = state ** stage
                if word == OFF_WORD:
                    offset = 10 ** (OFF_DB / 20) * np.exp(1j * np.radians(OFF_DEG))
                    state = skrf.Network(frequency=state.frequency, s=state.s * np.array([[1, 1], [offset, 1]]))
                write(state, f"state_{word:04b}.s2p")
        assert len(grid) == len(blocks[("bit22", "hp")].f)
    return run_spice


@pytest.fixture
def channel_bench(program, monkeypatch):
    def arrange(leave_out=()):
        _, by_name = mismatched_bits(band_grid())
        stage = stage_network(band_grid())
        monkeypatch.setattr(model_bench, "run_spice", fake_spice(by_name, stage, leave_out))
        monkeypatch.setattr(model_bench, "gate_probes", lambda netlist, root: {})
        monkeypatch.setattr(model_bench, "time_constants",
                            lambda path, probes, vdd: {bit: (1e-9, 2e-9) for bit, _, _ in BITS})
        monkeypatch.setattr(model_bench, "build_model", lambda folder, root: program)
    return arrange


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


@pytest.mark.parametrize("channel", [True, False])
def test_bench_finds_the_known_difference(channel_bench, tmp_path, channel):
    channel_bench()
    lines = model_bench.bench(str(tmp_path), "header.lib", "cells.spice", 1.2, ROOT, channel=channel)
    values = figures(lines)
    assert values["phase_error_deg"] == pytest.approx(OFF_DEG, abs=1e-4)
    assert values["gain_error_db"] == pytest.approx(OFF_DB, abs=1e-5)
    assert values["bit180_tau_ns"] == pytest.approx(2.0)
    assert ("stage" in (tmp_path / "blocks.txt").read_text().split()) == channel
    assert any(line.startswith("stage alone at 12.2 GHz: 9.000 dB, -60.000 deg") for line in lines) == channel
    table = (tmp_path / "model_vs_chain.txt").read_text().splitlines()
    assert table[0] == "word frequency_hz model_db model_deg chain_db chain_deg"
    assert len(table) == 1 + 16 * len(band_grid())


def test_channel_without_the_stage_file_fails(channel_bench, tmp_path, monkeypatch, capsys):
    channel_bench(leave_out=("stage.s2p",))
    with pytest.raises(MeasurementError, match="stage.s2p"):
        model_bench.bench(str(tmp_path), "header.lib", "cells.spice", 1.2, ROOT, channel=True)

    monkeypatch.setenv("SIGNOFF_HEADER", "header.lib")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)
    assert model_bench.main(["--channel"]) == 1
    assert " = " not in capsys.readouterr().out


# ----------------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------------

def words_with(phase_offsets, gain_offsets):
    chain = 0.5 * np.exp(-1j * np.radians(22.5 * np.arange(16)))
    model = chain * 10 ** (np.array(gain_offsets) / 20) * np.exp(1j * np.radians(phase_offsets))
    return model, chain


@pytest.mark.parametrize("first, second", [(1.5, -0.7), (-0.7, 1.5)])
def test_comparison_takes_the_worst_word(first, second):
    phases = np.zeros(16)
    gains = np.zeros(16)
    phases[3], phases[9] = first, second
    gains[3], gains[9] = first / 10, second / 10
    rows, phase_error, gain_error = compare(*words_with(phases, gains))
    assert phase_error == pytest.approx(1.5, abs=1e-9)
    assert gain_error == pytest.approx(0.15, abs=1e-9)
    assert rows[3][4] == pytest.approx(first, abs=1e-9)
    assert rows[9][5] == pytest.approx(second / 10, abs=1e-9)


@pytest.mark.parametrize("model_deg, chain_deg, difference", [(179.0, -179.0, -2.0), (-179.0, 179.0, 2.0),
                                                              (-170.0, 175.0, 15.0)])
def test_phase_difference_wraps(model_deg, chain_deg, difference):
    rows, phase_error, _ = compare([np.exp(1j * np.radians(model_deg))], [np.exp(1j * np.radians(chain_deg))])
    assert rows[0][4] == pytest.approx(difference, abs=1e-9)
    assert phase_error == pytest.approx(abs(difference), abs=1e-9)


def write_sweep(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def sweep_lines():
    lines = ["word frequency_hz s11_re s11_im s21_re s21_im s22_re s22_im"]
    for word in range(16):
        for hz in GRID:
            lines.append(f"{word:04b} {hz:.9e} 0.1 0.0 0.5 -0.5 0.1 0.0")
    return lines + ["end"]


def test_model_sweep_is_read(tmp_path):
    path = tmp_path / "model_sweep.txt"
    write_sweep(path, sweep_lines())
    model = read_model_sweep(str(path), GRID)
    assert model[15][1] == pytest.approx(np.full(len(GRID), 0.5 - 0.5j))


@pytest.mark.parametrize("damage", ["missing", "no end", "cut in a row", "word left out", "other grid"])
def test_damaged_model_sweep_fails(tmp_path, damage):
    path = tmp_path / "model_sweep.txt"
    lines = sweep_lines()
    if damage == "no end":
        lines = lines[:-1]
    elif damage == "cut in a row":
        lines = lines[:-2] + [lines[-2][:20], "end"]
    elif damage == "word left out":
        lines = [row for row in lines if not row.startswith("0101 ")]
    elif damage == "other grid":
        lines = [row.replace("1.270000000e+10", "1.280000000e+10") for row in lines]
    if damage != "missing":
        write_sweep(path, lines)
    with pytest.raises(MeasurementError):
        read_model_sweep(str(path), GRID)


def test_truncated_model_edges_fail(tmp_path):
    path = tmp_path / "model_edges.txt"
    rows = [f"{22.0 * number:.3f} {word} 10.0 10.5" for number, word in enumerate(EDGE_WORDS)]
    write_sweep(path, ["edge_ns word phase_deg settled_deg"] + rows + ["end"])
    assert transition_error(read_model_edges(str(path))) == pytest.approx(0.5)
    write_sweep(path, ["edge_ns word phase_deg settled_deg"] + rows[:-1] + ["end"])
    with pytest.raises(MeasurementError):
        read_model_edges(str(path))


# ----------------------------------------------------------------------------
#  Gate time constants
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_gate_delay_of_a_known_exponential(rising):
    tau = 0.8e-9
    edge = 1e-9
    time = np.linspace(0, 12e-9, 4001)
    fraction = np.where(time > edge, 1 - np.exp(-(time - edge) / tau), 0.0)
    voltage = 1.2 * fraction if rising else 1.2 * (1 - fraction)
    assert crossing_delay(time, voltage, edge, 12e-9, min_swing=0.6) == pytest.approx(tau, rel=2e-3)


def test_gate_that_never_moves_fails():
    time = np.linspace(0, 12e-9, 101)
    with pytest.raises(MeasurementError):
        crossing_delay(time, np.full(len(time), 1.2), 1e-9, 12e-9, min_swing=0.6)


def test_gates_are_read_from_the_netlist(tmp_path):
    # extracted names for the 180 degree core, a plain one for the others
    cells = [".subckt bit180_core in out hp lp vss",
             "X0 in net_79_635_21_38 out vss sg13_lv_nmos w=5u l=0.13u",
             "X1 out gs1 in vss sg13_lv_nmos w=5u l=0.13u",
             "X2 hp net_79_635_21_38 vss rppd w=0.5u l=4.65u",
             "Cw0 in vss 1f",
             ".ends bit180_core"]
    (tmp_path / "spice").mkdir()
    for bit in ("bit22", "bit45", "bit90"):
        cells += [f".subckt {bit}_core in out hp vss", "xm1 in gate out vss sg13_lv_nmos w=10u l=0.13u",
                  "xrg hp gate vss rppd w=0.5u l=4.65u", f".ends {bit}_core"]
    for bit in ("bit22", "bit45", "bit90", "bit180"):
        (tmp_path / "spice" / f"{bit}.spice").write_text(
            f".subckt {bit} in out hp lp vss\nxinner in out hp lp vss {bit}_core\n.ends {bit}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    probes = gate_probes(str(netlist), str(tmp_path))
    assert probes["bit180"] == ["v(xbit180.xinner.gs1)", "v(xbit180.xinner.net_79_635_21_38)"]
    assert probes["bit22"] == ["v(xbit22.xinner.gate)"]
