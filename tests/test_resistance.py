# ============================================================================
#  test_resistance.py      arm list, deck and readings of the DC run
# ============================================================================

import os

import pytest

from lasquad_measure import MeasurementError
from lasquad_measure.dcpath import read_subcircuits
from lasquad_measure.resistance import arms, deck, figures, measure, read_ohms

CORE = """* cells
.subckt pi_core in out series mid shunt ground hp lp vss
xms1  series  gs1  mid     vss  sg13_lv_nmos  w=200u  l=0.13u  ng=40
xrs1  lp      gs1  vss     rppd  w=0.5u  l=4.65u  b=0
xme1  shunt   ge1  ground  vss  sg13_lv_nmos  w=75u  l=0.13u  ng=15
xre1  hp      ge1  vss     rppd  w=0.5u  l=4.65u  b=0
xmm1  ground  gm1  shunt   vss  sg13_lv_nmos  w=55u  l=0.13u  ng=11
xrm1  gm1     hp   vss     rppd  w=0.5u  l=4.65u  b=0
xcs1  series  mid  cap_cmim  w=9u  l=9u
.ends pi_core
"""

# Switches stand in as voltage-controlled switches of known on resistance,
# so the deck's port and control mapping is checked without the kit.
SWITCHED = """* switched resistors
.model onoff sw vt=0.5 vh=0.1 ron=1 roff=1e9
.subckt pi_core in out series mid shunt ground hp lp vss
s1  series  mid     lp  vss  onoff
r1  mid     wire1   2.5
s2  shunt   ground  hp  vss  onoff
r2  ground  wire2   7
.ends pi_core
"""


def core(tmp_path, text=CORE):
    path = tmp_path / "pi_core.spice"
    path.write_text(text)
    return read_subcircuits([str(path)])["pi_core"]


def test_arms_follow_their_controls(tmp_path):
    ports, instances = core(tmp_path)
    assert arms(ports, instances) == [("xms1", "series", "mid", "lp"), ("xme1", "shunt", "ground", "hp")]


def test_gate_feed_is_read_either_way_round(tmp_path):
    ports, instances = core(tmp_path, CORE.replace("xrs1  lp      gs1", "xrs1  gs1     lp "))
    assert arms(ports, instances)[0] == ("xms1", "series", "mid", "lp")


@pytest.mark.parametrize("cell", ["bit22_core", "bit45_core"])
def test_small_cores_bring_every_arm_to_ports(cell):
    path = os.path.join(os.path.dirname(__file__), "..", "spice", f"{cell}.spice")
    ports, instances = read_subcircuits([path])[cell]
    assert [arm[1:] for arm in arms(ports, instances)] == [
        ("series1", "series2", "lp"), ("balance", "series2", "hp"), ("shunt1", "ground1", "lp"), ("shunt2", "ground2", "lp")]


def test_switch_off_the_ports_fails(tmp_path):
    ports, instances = core(tmp_path, CORE.replace("xms1  series  gs1  mid", "xms1  series  gs1  inner"))
    with pytest.raises(MeasurementError, match="not a port"):
        arms(ports, instances)


def test_gate_without_feed_fails(tmp_path):
    ports, instances = core(tmp_path, CORE.replace("xre1  hp      ge1", "xre1  vss     ge1"))
    with pytest.raises(MeasurementError, match="not fed"):
        arms(ports, instances)


def test_known_arm_resistances(tmp_path):
    netlist = tmp_path / "switched.spice"
    netlist.write_text(SWITCHED)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    ports = ["in", "out", "series", "mid", "shunt", "ground", "hp", "lp", "vss"]
    arm_list = [("xms1", "series", "mid", "lp"), ("xme1", "shunt", "ground", "hp")]
    ohms = measure(str(tmp_path), str(header), str(netlist), "pi_core", ports, arm_list, 1.2, "netlist")

    # only the switch is in the path: the wire resistors hang off one end
    assert ohms == pytest.approx([1.0, 1.0], rel=1e-3)
    swapped = [("xms1", "series", "mid", "hp"), ("xme1", "shunt", "ground", "lp")]
    off = measure(str(tmp_path), str(header), str(netlist), "pi_core", ports, swapped, 1.2, "swapped")
    assert min(off) > 1e6


def test_series_wiring_adds(tmp_path):
    text = SWITCHED.replace("r1  mid     wire1   2.5", "r1  mid     inner   2.5").replace(
        "s1  series  mid     lp", "s1  series  inner   lp")
    netlist = tmp_path / "switched.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    ports = ["in", "out", "series", "mid", "shunt", "ground", "hp", "lp", "vss"]
    ohms = measure(str(tmp_path), str(header), str(netlist), "pi_core", ports,
                   [("xms1", "series", "mid", "lp")], 1.2, "wired")
    assert ohms == pytest.approx([3.5], rel=1e-3)


def test_deck_forces_one_port_and_grounds_the_other():
    text = deck("h.spice", "n.spice", "pi_core", ["in", "series", "mid", "hp", "lp", "vss"],
                [("xms1", "series", "mid", "lp")], 1.08)
    assert "x0  open0_in  a0  0  0  von  0  pi_core" in text
    assert "von  von  0  1.08" in text
    assert "i0  0  a0  0.001" in text


def test_figures_pick_the_largest_share_in_either_order():
    arm_list = [("xms1", "series", "mid", "lp"), ("xme1", "shunt", "ground", "hp")]
    lines, worst = figures("bit180_core", arm_list, [3.5, 10.0], [3.0, 8.0])
    assert worst == pytest.approx(0.25)
    assert "bit180_ms1_wiring_ohm = 0.5" in lines
    assert "bit180_me1_wiring_share = 0.25" in lines
    _, reverse = figures("bit180_core", arm_list[::-1], [10.0, 3.5], [8.0, 3.0])
    assert reverse == pytest.approx(0.25)


def test_figures_refuse_a_missing_reading():
    with pytest.raises(MeasurementError):
        figures("bit180_core", [("xms1", "series", "mid", "lp")], [3.5], [])


def test_log_readings(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\narm0 = 3.25\narm1 = 8.0e+00\n")
    assert read_ohms(str(log), 2) == [3.25, 8.0]


@pytest.mark.parametrize("text", ["arm0 = 3.25\n", "arm0 = 3.25\narm1 = nan-ish\n", "arm0 = 3.25\narm1 = -2\n", ""])
def test_missing_or_garbled_reading_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        read_ohms(str(log), 2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_ohms(os.path.join(str(tmp_path), "none.log"), 1)
