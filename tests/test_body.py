# ============================================================================
#  test_body.py            body-network edits and moves
# ============================================================================

import numpy as np
import pytest
import skrf

from lasquad_measure import MeasurementError
from lasquad_measure.body import moves, state_figures, with_body_scaled
from lasquad_measure.touchstone import band_grid

CORE = """* cells
.subckt other a vss
R1 vss vss__x 100
.ends other
.subckt tee_core in out hp lp vss
X0 in g out vss__label1xt0 sg13_lv_nmos w=5u l=0.13u
Rw1 vss vss__label1xn3 0.25
Rw2 vss__label1xt0 vss__label1xn3 15.5
Rw3 vss__label1xt1 vss__label1xt0 2k
Rw4 in vss__label1xt0 40
Rw5 out out__label2xt1 1.5
.ends tee_core
"""


def resistor(text, name):
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == name:
            return float(words[3])
    raise AssertionError(f"no {name}")


# ----------------------------------------------------------------------------
#  Netlist edits
# ----------------------------------------------------------------------------

def test_only_vss_to_vss_resistors_of_the_core_are_scaled():
    scaled, count = with_body_scaled(CORE, "tee_core", 10)
    assert count == 3
    assert resistor(scaled, "Rw1") == pytest.approx(2.5)
    assert resistor(scaled, "Rw2") == pytest.approx(155)
    assert resistor(scaled, "Rw3") == pytest.approx(20000)
    assert resistor(scaled, "Rw4") == pytest.approx(40)
    assert resistor(scaled, "Rw5") == pytest.approx(1.5)
    assert resistor(scaled, "R1") == pytest.approx(100)


def test_shorting_divides_by_a_thousand():
    scaled, _ = with_body_scaled(CORE, "tee_core", 1e-3)
    assert resistor(scaled, "Rw2") == pytest.approx(0.0155)


def test_core_without_body_network_fails():
    text = CORE.replace("Rw1 vss vss__label1xn3", "Rw1 in vss__label1xn3").replace(
        "Rw2 vss__label1xt0", "Rw2 in").replace("Rw3 vss__label1xt1 vss__label1xt0", "Rw3 in out")
    with pytest.raises(MeasurementError):
        with_body_scaled(text, "tee_core", 10)


def test_garbled_resistor_value_fails():
    with pytest.raises(MeasurementError):
        with_body_scaled(CORE.replace("15.5", "15.5x"), "tee_core", 10)


def test_missing_core_fails():
    with pytest.raises(MeasurementError):
        with_body_scaled(CORE, "bit22_core", 10)


# ----------------------------------------------------------------------------
#  Figures and moves
# ----------------------------------------------------------------------------

def line(phase_deg, reflection, gain=0.9):
    frequency = skrf.Frequency.from_f(band_grid(), unit="hz")
    transfer = gain * np.exp(1j * np.radians(phase_deg))
    s = np.zeros((len(frequency.f), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = reflection
    s[:, 0, 1] = s[:, 1, 0] = transfer
    return skrf.Network(frequency=frequency, s=s)


def test_shift_sign_and_return_loss_cap():
    figures = state_figures(line(-10.0, 0.01), line(-55.0, 0.2, gain=0.8), "bit45")
    assert figures["shift_deg"] == pytest.approx(45.0)
    assert figures["return_loss_hp_db"] == pytest.approx(20.0)
    assert figures["return_loss_lp_db"] == pytest.approx(13.98, abs=0.01)
    assert figures["loss_difference_db"] == pytest.approx(20 * np.log10(0.9 / 0.8), abs=1e-6)


def test_shift_about_180_does_not_fold():
    figures = state_figures(line(0.0, 0.01), line(-181.0, 0.01), "bit180")
    assert figures["shift_deg"] == pytest.approx(181.0)


def run(shift, high, low, difference):
    return {"shift_deg": shift, "return_loss_hp_db": high, "return_loss_lp_db": low, "loss_difference_db": difference}


@pytest.mark.parametrize("order", [0, 1])
def test_moves_take_the_worst_in_either_order(order):
    scaled = [run(90.5, 14.0, 16.0, 0.20), run(89.2, 12.5, 17.0, 0.13)]
    if order:
        scaled.reverse()
    shift, return_loss, difference = moves([run(90.0, 14.5, 16.0, 0.15)] + scaled)
    assert shift == pytest.approx(0.8)
    assert return_loss == pytest.approx(2.0)
    assert difference == pytest.approx(0.05)


def test_moves_across_the_wrap():
    shift, _, _ = moves([run(179.5, 15, 15, 0.1), run(-179.5, 15, 15, 0.1)])
    assert shift == pytest.approx(1.0)


def test_moves_need_a_scaled_run():
    with pytest.raises(MeasurementError):
        moves([run(90.0, 14.5, 16.0, 0.15)])
