# ============================================================================
#  test_sensitivity.py     node list and edits of the sensitivity runs
# ============================================================================

import pytest

from lasquad_measure import MeasurementError
from lasquad_measure.sensitivity import rf_nodes, with_capacitor, with_ground_scaled

CORE = """* cells
.subckt other a b vss
r1 a b 1k
.ends other
.subckt tee_core in out tap hp lp vss
xm1   in  gate  tap  vss  sg13_lv_nmos  w=10u  l=0.13u  ng=2
xr1   hp  gate  vss  rppd  w=0.5u  l=4.65u  b=0
xc1   in  mid   cap_cmim  w=5u  l=5u
xc2   mid
+     out  cap_cmim  w=5u  l=5u
cw1   tap  vss  2f
.ends tee_core
"""

WRAPPER = """.subckt tee in out hp lp vss
xcore  in out tap hp lp core_ground tee_core
lgnd_core  core_ground  vss  12p   ; estimate
lseries    in  out  100p
.ends tee
"""


def test_rf_nodes_leave_out_gates_and_controls():
    assert rf_nodes(CORE, "tee_core") == ["in", "out", "tap", "mid"]


def test_capacitor_goes_into_the_named_subcircuit():
    edited = with_capacitor(CORE, "tee_core", "mid")
    lines = edited.split("\n")
    assert lines[lines.index(".ends tee_core") - 1] == "csense mid vss 2e-15"
    assert edited.count("csense") == 1
    assert lines.index(".ends other") < lines.index("csense mid vss 2e-15")


def test_only_ground_estimates_are_scaled():
    scaled, names = with_ground_scaled(WRAPPER)
    assert names == ["lgnd_core"]
    assert "lgnd_core  core_ground  vss  {1.5*12p}" in scaled
    assert "lseries    in  out  100p" in scaled


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError):
        rf_nodes(CORE, "bit90_core")


EXTRACTED = """.subckt arm_core in out tap hp lp vss
X0 in__label1xt0 g__a_100_n20 tap__label2xt3 vss__label4xt0 sg13_lv_nmos w=5u l=0.13u
Rw1 in in__label1xt0 0.12
Rw2 tap tap__label2xt3 0.3
X1 hp g__a_100_n20 vss rppd w=0.5u l=4.65u b=0
C1 in__label1xt0 vss 1.2f
.ends arm_core
"""


def test_extracted_core_takes_its_ports_only():
    assert rf_nodes(EXTRACTED, "arm_core") == ["in", "out", "tap"]
