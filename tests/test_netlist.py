# ============================================================================
#  test_netlist.py         DC return of the chain in every word
# ============================================================================

import glob
import os

import pytest

from lasquad_measure import MeasurementError
from lasquad_measure.dcpath import check_all_words

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "netlists")
WORD_PINS = {"b0": 0, "b1": 1, "b2": 2, "b3": 3}


def test_every_node_returns_to_vss_in_every_word():
    paths = sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice")))
    result = check_all_words(paths, "lasquad", WORD_PINS)
    assert len(result) == 16
    floating = {f"{word:04b}": nodes for word, nodes in result.items() if nodes}
    assert floating == {}


def test_switched_return_is_found_missing_in_one_word():
    result = check_all_words([os.path.join(CASES, "floating.spice")], "top", {"b0": 0})
    # hp is high in word 0 only, so mid floats in word 1
    assert result == {0: [], 1: ["xbit.mid"]}


def test_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "unknown.spice"
    netlist.write_text(".subckt top rfin rfout b0 vdd vss\nxbit rfin rfout hp lp vss missing_bit\n.ends top\n")
    with pytest.raises(MeasurementError):
        check_all_words([str(netlist)], "top", {"b0": 0})


def test_shunt_rppd_is_a_return_and_a_gate_resistor_is_not():
    result = check_all_words([os.path.join(CASES, "resistor_return.spice")], "top", {"b0": 0})
    # xrr returns mid in both words; side hangs on a driver net through xrg
    assert result == {0: ["xbit.xcore.side"], 1: ["xbit.xcore.side"]}
