# ============================================================================
#  test_cascade.py         chain cascade and inductor winding estimate
# ============================================================================

import numpy as np
import pytest
import skrf

from lasquad_measure import spiral
from lasquad_measure import MeasurementError
from lasquad_measure.cascade import CHAIN_ORDER, cascade_figures, rank_orders, word_network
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


def reflecting_blocks(scale):
    # a shunt susceptance on two bits, so that their spacing in the chain
    # sets how their reflections add
    blocks = matched_blocks()
    for bit in ("bit22", "bit180"):
        for state in ("hp", "lp"):
            admittance = scale * 0.5j
            shunt = two_port(-admittance / (2 + admittance), 2 / (2 + admittance))
            blocks[(bit, state)] = blocks[(bit, state)] ** shunt
    return blocks


def test_orders_are_ranked_by_their_worst_corner():
    corners = {"mild": reflecting_blocks(0.5), "strong": reflecting_blocks(1.0)}
    ranked = rank_orders(corners)
    assert len(ranked) == 24
    losses = [loss for _, loss, _, _ in ranked]
    assert losses == sorted(losses, reverse=True)
    assert losses[0] > losses[-1] + 0.5
    for order, loss, corner, state in (ranked[0], ranked[-1]):
        assert corner == "strong"
        figures = cascade_figures(corners["strong"], order)
        assert loss == pytest.approx(figures["min_return_loss_db"])
        assert state == pytest.approx(max(cascade_figures(blocks, order)["worst_state_error_deg"]
                                          for blocks in corners.values()))


def test_corner_order_does_not_change_the_ranking():
    forward = rank_orders({"mild": reflecting_blocks(0.5), "strong": reflecting_blocks(1.0)})
    backward = rank_orders({"strong": reflecting_blocks(1.0), "mild": reflecting_blocks(0.5)})
    assert forward == backward


def test_default_order_is_the_chain():
    blocks = reflecting_blocks(1.0)
    assert cascade_figures(blocks) == cascade_figures(blocks, CHAIN_ORDER)


def test_no_corner_fails():
    with pytest.raises(MeasurementError):
        rank_orders({})
