# ============================================================================
#  test_cascade.py         chain cascade and inductor winding estimate
# ============================================================================

import numpy as np
import pytest
import skrf

from lasquad_measure import spiral
from lasquad_measure.cascade import CHAIN_ORDER, cascade_figures, word_network
from lasquad_measure.touchstone import band_grid

NOMINAL = {"bit22": 22.5, "bit45": 45.0, "bit90": 90.0, "bit180": 180.0}


def two_port(s11, s21, s22=None, s12=None):
    points = len(band_grid())
    matrix = np.zeros((points, 2, 2), dtype=complex)
    matrix[:, 0, 0] = s11
    matrix[:, 1, 0] = s21
    matrix[:, 0, 1] = s21 if s12 is None else s12
    matrix[:, 1, 1] = s11 if s22 is None else s22
    return skrf.Network(frequency=skrf.Frequency.from_f(band_grid(), unit="hz"), s=matrix)


def matched_blocks(errors=None):
    errors = errors or {}
    blocks = {}
    for bit, nominal in NOMINAL.items():
        blocks[(bit, "hp")] = two_port(1e-4, 0.9 * np.exp(-0.3j))
        lag = np.radians(nominal - errors.get(bit, 0.0))
        blocks[(bit, "lp")] = two_port(1e-4, 0.9 * np.exp(-0.3j - 1j * lag))
    return blocks


def test_matched_bits_add_their_phase():
    network = word_network(matched_blocks(), 0b1011)
    expected = -4 * 0.3 - np.radians(22.5 + 45 + 180)
    assert np.angle(network.s[10, 1, 0]) == pytest.approx(np.angle(np.exp(1j * expected)), abs=1e-6)
    assert abs(network.s[10, 1, 0]) == pytest.approx(0.9 ** 4, rel=1e-6)


@pytest.mark.parametrize("errors, worst", [({"bit90": 3.0, "bit22": -1.0}, 3.0), ({"bit90": -1.0, "bit22": 3.0}, 3.0)])
def test_bit_error_reaches_the_words_that_use_it(errors, worst):
    figures = cascade_figures(matched_blocks(errors))
    assert figures["worst_state_error_deg"] == pytest.approx(worst, abs=1e-4)


def test_reflections_between_bits_interact():
    # two shunt susceptances of y = 0.4j with no line between act as one of 0.8j,
    # which a product of the two transmissions alone would miss
    admittance = 0.4j
    shunt = two_port(-admittance / (2 + admittance), 2 / (2 + admittance))
    blocks = matched_blocks()
    first, second = CHAIN_ORDER[0][0], CHAIN_ORDER[1][0]
    blocks[(first, "hp")] = shunt
    blocks[(second, "hp")] = shunt
    network = word_network(blocks, 0)
    pair = blocks[(first, "hp")] ** blocks[(second, "hp")]
    assert pair.s[0, 1, 0] == pytest.approx(2 / (2 + 2 * admittance), abs=1e-12)
    assert pair.s[0, 0, 0] == pytest.approx(-2 * admittance / (2 + 2 * admittance), abs=1e-12)
    assert abs(network.s[0, 0, 0]) == pytest.approx(abs(2 * admittance / (2 + 2 * admittance)), abs=1e-3)


def test_winding_estimate_of_known_spirals():
    # 6 um lines: about 14 fF per terminal at 0.3 nH and 38 fF at 1.3 nH
    assert 0.5 * spiral.least_capacitance(0.3e-9)[0] == pytest.approx(14.1e-15, rel=0.03)
    assert 0.5 * spiral.least_capacitance(1.3e-9)[0] == pytest.approx(38.2e-15, rel=0.03)
    scale, exponent = spiral.fit(np.geomspace(0.2e-9, 8e-9, 5))
    assert scale == pytest.approx(37.9e-15, rel=0.01)
    assert exponent == pytest.approx(0.675, abs=0.01)
