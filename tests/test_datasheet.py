# ============================================================================
#  test_datasheet.py       datasheet tables and plots from a synthetic run
# ============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from lasquad_measure import MeasurementError, plots
from lasquad_measure.results import BITS, read_config, read_figures, read_model_vs_chain, worst

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "tests", "cases", "run")
MODEL = os.path.join("signoff", "lasquad", "spec", "model")
VALUES = os.path.join("signoff", "lasquad", "spec", "values.csv")
RESISTANCE = os.path.join("signoff", "lasquad", "spec", "resistance", "tt", "command.log")
SIZES = os.path.join("layout", "size.txt")

loader = importlib.util.spec_from_file_location("make_datasheet", os.path.join(ROOT, "doc", "make_datasheet.py"))
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


@pytest.fixture
def run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "pending").write_text("")
    return tmp_path


def generate(folder, root=ROOT):
    return datasheet.generate(str(folder / "run"), str(folder / "pending"), str(root))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_lines(path, start):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(start)))


def cells_of(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def table_line(block, *wanted):
    """The one table line of block that holds every cell given."""
    lines = [line for line in block.splitlines()
             if line.startswith("|") and all(cell in cells_of(line) for cell in wanted)]
    assert len(lines) == 1, (wanted, lines)
    return lines[0]


# ----------------------------------------------------------------------------
#  Worst of a set
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sense, values, expected", [
    ("max", {"tt": 1.5, "ss_hot": 4.4}, ("ss_hot", 4.4)),
    ("min", {"tt": 13.4, "ff_cold": 11.4}, ("ff_cold", 11.4)),
    ("magnitude", {"tt": 2.3, "ss_hot": -3.7}, ("ss_hot", -3.7)),
    ("magnitude", {"tt": -1.1, "ff_cold": 4.1}, ("ff_cold", 4.1)),
])
def test_worst_in_both_orders(sense, values, expected):
    assert worst(values, sense) == expected
    assert worst(dict(reversed(list(values.items()))), sense) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst({}, "max")


PHASE_ROW = {"name": "bit90_phase", "figure": "bit90.phase_error_deg", "min": -2.5, "max": 2.5, "unit": "deg",
             "corners": ["tt", "ss_hot"]}


@pytest.mark.parametrize("values, expected", [
    ({"tt": 1.2, "ss_hot": -2.1}, ("ss_hot", -2.1)),
    ({"tt": 2.2, "ss_hot": -1.9}, ("tt", 2.2)),
])
def test_two_sided_worst_keeps_its_sign_in_both_orders(values, expected):
    row = datasheet.make_row("bit90_slice", PHASE_ROW, {"corners": []})
    assert datasheet.limit_text(row) == "-2.5 to 2.5 deg"
    assert datasheet.row_worst(values, row) == expected
    assert datasheet.row_worst(dict(reversed(list(values.items()))), row) == expected
    least = next(where for where in values if where != expected[0])
    assert datasheet.row_least(values, row)[0] == least


def test_two_sided_worst_is_the_figure_nearest_its_bound():
    row = datasheet.make_row("bit90_slice", dict(PHASE_ROW, min=-1.0, max=3.0), {"corners": []})
    assert datasheet.row_worst({"tt": 2.5, "ss_hot": -0.8}, row) == ("ss_hot", -0.8)
    assert datasheet.row_worst({"ss_hot": -0.8, "tt": 2.5}, row) == ("ss_hot", -0.8)


def test_two_sided_row_with_crossed_limits_fails():
    with pytest.raises(MeasurementError, match="bit90_phase"):
        datasheet.make_row("bit90_slice", dict(PHASE_ROW, min=2.5, max=-2.5), {"corners": []})


# ----------------------------------------------------------------------------
#  Tables of a complete run
# ----------------------------------------------------------------------------

def test_worst_over_corners_and_samples(run):
    blocks = generate(run)
    assert "4.82 deg | ss_bcs_hot_low" in table_line(blocks["summary"], "states")
    # a lower limit takes the least figure
    assert "11.40 dB | ff_cold" in table_line(blocks["summary"], "return_loss")
    assert "1.32 deg (tt sample 17)" in table_line(blocks["mismatch"], "states_mismatch")
    assert "1.01 deg (tt sample 11)" in table_line(blocks["mismatch"], "states_mismatch")
    assert "missed (stretch)" in table_line(blocks["summary"], "p1db_stretch")


def test_bit_worsts_keep_their_sign(run):
    blocks = generate(run)
    assert "-1.28 deg | ss_bcs_hot_low" in table_line(blocks["budget"], "22.5", "Phase error")
    assert "+3.71 deg | ff_cold" in table_line(blocks["budget"], "180", "Phase error")
    assert "10.95 dB | ff_wcs_cold_low" in table_line(blocks["budget"], "180", "Return loss")
    assert cells_of(table_line(blocks["budget_corners"], "ss_hot", "-2.31"))[BITS.index("bit90") + 1] == "-2.31"


def test_words_at_tt_from_their_touchstone_files(run):
    block = generate(run)["words"]
    # state 3 leads by 4 degrees at 12.2 GHz and 6 at 12.7 GHz, state 9 lags by 6 and 9
    assert cells_of(table_line(block, "0011"))[2:5] == ["63.50", "+4.00", "+6.00"]
    assert cells_of(table_line(block, "1001"))[2:5] == ["208.50", "-6.00", "-9.00"]
    assert cells_of(table_line(block, "0101"))[5] == "7.50"


def test_values_in_reverse_order_give_the_same_tables(run):
    before = generate(run)
    for path in [run / "run" / VALUES] + [run / "run" / MODEL / corner / "command.log"
                                          for corner in os.listdir(run / "run" / MODEL)]:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert generate(run) == before


def test_two_sided_row_of_a_slice_in_the_summary(run):
    line = table_line(generate(run)["summary"], "bit90_phase")
    assert cells_of(line)[2:] == ["-2.5 to 2.5 deg", "-1.87 deg", "tt", "slice", "bit90_slice", "met"]


def test_drawn_cells_with_their_checks_and_extraction(run):
    block = generate(run)["slice"]
    assert cells_of(table_line(block, "`bit180_core`"))[1:] == [
        "112.66", "80.96", "9121", "pass, no violation", "pass, 20 devices and 14 ports match", "223.4", "yes",
        "bit180_slice"]
    assert cells_of(table_line(block, "`drv`"))[6:] == ["6.6", "no", "bit180_slice"]
    assert cells_of(table_line(block, "`bit90_core`"))[6:] == ["145.5", "yes", "bit90_slice"]


def test_wiring_table_of_a_known_log(run):
    block = generate(run)["wiring"]
    assert "`signoff run signoff/lasquad.toml`" in block.splitlines()[0]
    assert cells_of(table_line(block, "`bit90_core`", "`mp1`"))[2:] == ["12.12", "10.00", "2.12", "0.212", "yes"]
    assert cells_of(table_line(block, "`bit180_core`", "`ms1`"))[2:] == ["3.62", "3.05", "0.57", "0.187", "yes"]
    assert cells_of(table_line(block, "`bit22_core`", "`ma2`"))[2:] == ["13.70", "12.19", "1.51", "0.124", "yes"]
    assert "The worst arm is `mp1` of `bit90_core`, whose wiring adds 0.212" in block


def raise_arm(log):
    """bit180's ms1 over the quarter: 1.00 ohm of wiring on 3.05 ohm."""
    edit(log, "bit180_ms1_netlist_ohm = 3.62", "bit180_ms1_netlist_ohm = 4.05")
    edit(log, "bit180_ms1_wiring_ohm = 0.57", "bit180_ms1_wiring_ohm = 1")
    edit(log, "bit180_ms1_wiring_share = 0.1869", "bit180_ms1_wiring_share = 0.3279")
    edit(log, "worst_wiring_share = 0.212", "worst_wiring_share = 0.3279")


@pytest.mark.parametrize("raised", [False, True])
def test_worst_arm_found_in_either_order(run, raised):
    log = run / "run" / RESISTANCE
    if raised:
        raise_arm(log)
    before = generate(run)["wiring"]
    lines = log.read_text().splitlines()
    log.write_text("\n".join(lines[::-1]) + "\n")
    after = generate(run)["wiring"]
    assert after == before
    if raised:
        assert "The worst arm is `ms1` of `bit180_core`, whose wiring adds 0.328" in after
        assert cells_of(table_line(after, "`bit180_core`", "`ms1`"))[5:] == ["0.328", "no"]
    else:
        assert "The worst arm is `mp1` of `bit90_core`" in after


@pytest.mark.parametrize("old, new, reason", [
    ("bit90_mp1_wiring_share = 0.212", "bit90_mp1_wiring_share = 0.424", "share 0.424 is not"),
    ("bit90_mp1_wiring_share = 0.212", "bit90_mp1_wiring_share = 0.2.12", "is not a number"),
    ("bit90_mp1_wiring_share = 0.212", "bit90_mp1_wiring_share 0.212", "has no wiring_share"),
    ("bit90_mp1_wiring_ohm = 2.12", "bit90_mp1_wiring_ohm = -2.12", "wiring -2.12 ohm is not"),
    ("bit90_mp1_netlist_ohm = 12.12", "bit90_mp1_netlist_ohm = 11.12", "wiring 2.12 ohm is not"),
    ("bit90_mp1_schematic_ohm = 10", "bit90_mp1_schematic_ohm = 0", "reads 0 ohm on the schematic"),
    ("bit90_mp1_wiring_ohm = 2.12", "bit90_mp1_gate_ohm = 2.12", "unexpected figure"),
    ("worst_wiring_share = 0.212", "worst_wiring_share = 0.1869", "but arm mp1 of bit90_core has 0.212"),
    ("worst_wiring_share = 0.212", "worst_share = 0.212", "unexpected figure"),
])
def test_garbled_resistance_log_fails(run, old, new, reason):
    edit(run / "run" / RESISTANCE, old, new)
    with pytest.raises(MeasurementError, match=reason):
        generate(run)


def test_resistance_log_without_a_drawn_core_fails(run):
    drop_lines(run / "run" / RESISTANCE, "bit22_")
    with pytest.raises(MeasurementError, match="no arm of bit22_core"):
        generate(run)


def test_missing_resistance_log_fails_unless_its_row_is_pending(run):
    os.remove(run / "run" / RESISTANCE)
    with pytest.raises(MeasurementError, match="missing log"):
        generate(run)
    (run / "pending").write_text("lasquad:spec:arm_wiring   the resistance bench waits for the drawn cores\n")
    block = generate(run)["wiring"]
    assert block.startswith("This part is not built yet")
    assert "the resistance bench waits for the drawn cores" in block


def test_drawn_cell_absent_from_every_slice_configuration_fails(run):
    with open(run / "run" / SIZES, "a") as handle:
        handle.write("spare_core: 40.00 x 30.00 um\n")
    with pytest.raises(MeasurementError, match="spare_core drawn, but listed by no slice configuration"):
        generate(run)


def test_listed_cell_without_size_or_figure_fails(run):
    drop_lines(run / "run" / SIZES, "drv:")
    with pytest.raises(MeasurementError, match="no size of drv"):
        generate(run)


def test_listed_cell_without_wiring_figure_fails(run):
    edit(run / "run" / "signoff" / "bit180_slice" / "report.json", '"drv.wiring_fF"', '"drv.wiring"')
    with pytest.raises(MeasurementError, match="no area or wiring figure of drv"):
        generate(run)


def test_another_slice_configuration_is_taken_in(run, tmp_path):
    root = tmp_path / "root"
    shutil.copytree(os.path.join(ROOT, "signoff"), root / "signoff")

    # the 45 degree slice comes back as a copy of the 180 degree one
    os.remove(root / "signoff" / "bit45_slice.toml")
    shutil.rmtree(run / "run" / "signoff" / "bit45_slice")
    for name in ("bit180_slice.toml", "bit180_slice.limits.toml"):
        text = (root / "signoff" / name).read_text()
        (root / "signoff" / name.replace("bit180", "bit45")).write_text(text.replace("bit180", "bit45"))
    shutil.copytree(run / "run" / "signoff" / "bit180_slice", run / "run" / "signoff" / "bit45_slice")
    for name in ("report.json", os.path.join("spec", "values.csv")):
        path = run / "run" / "signoff" / "bit45_slice" / name
        path.write_text(path.read_text().replace("bit180", "bit45").replace('"PASS"', '"OPEN"'))
    blocks = generate(run, root)
    assert "`signoff run signoff/bit45_slice.toml` in SIGNOFF OPEN" in blocks["summary"]
    assert "bit45_slice" in table_line(blocks["summary"], "bit45_spread")
    assert cells_of(table_line(blocks["slice"], "`bit45_core`"))[-2:] == ["yes", "bit45_slice"]
    assert cells_of(table_line(blocks["slice"], "`drv`"))[-1] == "bit180_slice"


# ----------------------------------------------------------------------------
#  Missing, pending and garbled input
# ----------------------------------------------------------------------------

def test_missing_bit_figure_fails(run):
    drop_lines(run / "run" / MODEL / "ss_hot" / "command.log", "bit22_tau_ns")
    with pytest.raises(MeasurementError, match="bit22_tau_ns"):
        generate(run)


def test_missing_corner_of_a_row_fails(run):
    drop_lines(run / "run" / VALUES, "states,ff_cold,")
    with pytest.raises(MeasurementError, match="ff_cold"):
        generate(run)


def test_absent_model_without_pending_row_fails(run):
    shutil.rmtree(run / "run" / MODEL)
    drop_lines(run / "run" / VALUES, "model_")
    with pytest.raises(MeasurementError):
        generate(run)


def test_pending_row_prints_as_not_built(run):
    shutil.rmtree(run / "run" / MODEL)
    drop_lines(run / "run" / VALUES, "model_")
    (run / "pending").write_text("lasquad:spec:model_phase   the model bench waits for its blocks\n"
                                 "lasquad:spec:model_gain    the model bench waits for its blocks\n")
    blocks = generate(run)
    assert "not yet built: the model bench waits for its blocks" in table_line(blocks["summary"], "model_phase")
    assert "not built" in table_line(blocks["by_corner"], "tt")
    assert "signoff/pending: the model bench waits for its blocks" in blocks["by_corner"]
    for name in ("budget", "budget_corners", "switching"):
        assert blocks[name].startswith("This part is not built yet")
        assert "the model bench waits for its blocks" in blocks[name]


@pytest.mark.parametrize("relative, old, new", [
    (os.path.join(MODEL, "tt", "command.log"), "bit22_tau_ns = 0.21", "bit22_tau_ns = 0.2.1"),
    (os.path.join(MODEL, "tt", "command.log"), "bit22_tau_ns = 0.21", "bit22_tau_ns = "),
    (os.path.join(MODEL, "tt", "command.log"), "bit22_tau_ns = 0.21", "bit22_tau_ns = 0.21 ns"),
    (os.path.join(MODEL, "tt", "command.log"), "bit22_tau_ns = 0.21", "bit22_tau_ns = nan"),
    (VALUES, "states,tt,", "states,tt,x"),
    (VALUES, "states_typical,tt,1.18,deg,schematic", "states_typical,tt,1.18"),
    (os.path.join("signoff", "lasquad", "spec", "p1db", "tt", "post.log"), "6.21 dBm", "6.21"),
    (os.path.join("signoff", "lasquad.sim.sensitivity", "spec", "sensitivity", "tt", "command.log"),
     "bit90 shunt1         +2 fF        -0.287 deg", "bit90 shunt1 +2 fF -0.2"),
    (os.path.join("layout", "size.txt"), "drv: 12.90 x 8.74 um", "drv: 12.90 x"),
])
def test_garbled_line_fails(run, relative, old, new):
    edit(run / "run" / relative, old, new)
    with pytest.raises(MeasurementError):
        generate(run)


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gain_error_db = 0.1\nfree text with = in it\ngain_error_db = 0.2\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_figures(str(log))


# ----------------------------------------------------------------------------
#  Marker replacement
# ----------------------------------------------------------------------------

def test_fill_replaces_only_the_marked_text():
    text = "intro\n<!-- generated: open -->\nold\n<!-- end generated -->\nafter\n"
    filled, found = datasheet.fill(text, {"open": "new table"})
    assert filled == "intro\n<!-- generated: open -->\nnew table\n<!-- end generated -->\nafter\n"
    assert found == ["open"]


@pytest.mark.parametrize("text", [
    "<!-- generated: nothing -->\nold\n<!-- end generated -->\n",
    "<!-- generated: open -->\nold\n",
    "<!-- generated: open -->\nold\n<!-- end generated -->\n<!-- end generated -->\n",
])
def test_fill_with_an_unknown_or_unmatched_marker_fails(text):
    with pytest.raises(MeasurementError):
        datasheet.fill(text, {"open": "new table"})


# ----------------------------------------------------------------------------
#  Model table and plots
# ----------------------------------------------------------------------------

def test_model_against_chain_of_known_offset():
    columns = read_model_vs_chain(os.path.join(RUN, MODEL, "tt", "model_vs_chain.txt"))
    centre = 10
    assert np.allclose(columns["model_deg"][:, centre] - columns["chain_deg"][:, centre], 0.4, atol=1e-3)
    assert np.allclose(columns["model_db"][:, centre] - columns["chain_db"][:, centre], 0.05, atol=1e-4)
    # state 9 lags by 6 degrees more than its step at 12.2 GHz
    lag = columns["chain_deg"][0, centre] - columns["chain_deg"][9, centre]
    assert (lag - 9 * 22.5 - 6.0 + 180) % 360 - 180 == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("cut", ["last row", "header"])
def test_model_table_short_or_garbled_fails(tmp_path, cut):
    lines = open(os.path.join(RUN, MODEL, "tt", "model_vs_chain.txt")).read().splitlines()
    lines = lines[:-1] if cut == "last row" else ["word frequency model_db model_deg chain_db chain_deg"] + lines[1:]
    path = tmp_path / "model_vs_chain.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_model_vs_chain(str(path))


def test_plots_from_the_case_run(tmp_path):
    plots.model(os.path.join(RUN, MODEL, "tt", "model_vs_chain.txt"), str(tmp_path), "case")
    plots.budget(RUN, str(tmp_path), "case")
    assert (tmp_path / "model.png").stat().st_size > 1000
    assert (tmp_path / "budget.png").stat().st_size > 1000


def test_budget_plot_with_a_figure_missing_fails(run, tmp_path):
    drop_lines(run / "run" / MODEL / "ff_cold" / "command.log", "bit180_mean_loss_db")
    with pytest.raises(MeasurementError, match="bit180_mean_loss_db"):
        plots.budget(str(run / "run"), str(tmp_path), "case")


BODY = os.path.join("signoff", "lasquad", "spec", "body", "tt", "command.log")


def test_body_table_of_a_known_log(run):
    block = generate(run)["body"]
    assert "`signoff run signoff/lasquad.toml`" in block.splitlines()[0]
    assert cells_of(table_line(block, "bit180", "x 0.001"))[2:] == [
        "19", "180.120", "3.230", "3.160", "11.85", "16.40", "0.455"]
    assert cells_of(table_line(block, "bit90", "x 10"))[3] == "89.380"
    assert cells_of(table_line(block, "bit90", "0.34"))[2:] == ["0.83", "0.62", "0.019"]


@pytest.mark.parametrize("old, new, reason", [
    ("bit90 body x 10", "bit90 body x 100", "bit90 has no run at x 10"),
    ("shift   89.380 deg", "shift   89.380 dg", "unexpected line"),
    ("bit180_body_shift_move_deg = 0.228", "bit180_shift_move_deg = 0.228", "no figure bit180_body_shift_move_deg"),
    ("bit180 body x 0.001", "bit180 body x 1    ", "given twice"),
])
def test_garbled_body_log_fails(run, old, new, reason):
    edit(run / "run" / BODY, old, new)
    with pytest.raises(MeasurementError, match=reason):
        generate(run)


def test_body_log_without_a_drawn_bit_fails(run):
    drop_lines(run / "run" / BODY, "bit180")
    with pytest.raises(MeasurementError, match="no body run of bit180"):
        generate(run)


def test_stretch_row_not_measured_prints_the_run_note(run):
    drop_lines(run / "run" / VALUES, "p1db_stretch,")
    os.remove(run / "run" / "signoff" / "lasquad" / "spec" / "p1db" / "tt" / "post.log")
    report = run / "run" / "signoff" / "lasquad" / "report.json"
    edit(report, "stretch row p1db_stretch, missed on the schematic: synthetic figure",
         "stretch row p1db_stretch, not measured: 1 of 1 runs gave no value")
    blocks = generate(run)
    assert blocks["linearity"].startswith("This part was not measured in the run")
    assert "1 of 1 runs gave no value" in blocks["linearity"]
    assert "not measured (stretch): 1 of 1 runs gave no value" in blocks["headline"]


def test_stretch_row_without_value_or_note_fails(run):
    drop_lines(run / "run" / VALUES, "p1db_stretch,")
    with pytest.raises(MeasurementError, match="row p1db_stretch has no value at tt"):
        generate(run)


# ----------------------------------------------------------------------------
#  Gain stage and receive channel
# ----------------------------------------------------------------------------

RX = os.path.join("signoff", "lasquad_rx")
RX_VALUES = os.path.join(RX, "spec", "values.csv")
RX_SPEC = os.path.join(RUN, RX, "spec")

case_loader = importlib.util.spec_from_file_location("make_run", os.path.join(ROOT, "tests", "cases", "make_run.py"))
cases = importlib.util.module_from_spec(case_loader)
case_loader.loader.exec_module(cases)


def channel_specs():
    return [spec for name in ("lasquad_rx", "amp_slice")
            for spec in read_config(f"signoff/{name}.toml", ROOT)["specs"]]


@pytest.mark.parametrize("spec", channel_specs(), ids=lambda spec: spec["name"])
def test_worst_of_each_channel_row_at_its_place(run, spec):
    name = spec["name"]
    corner, value = cases.CORNER_WORSTS.get(name) or cases.TWO_SIDED_WORSTS.get(name) or \
        ("tt", cases.SINGLE_VALUES[name])
    cells = cells_of(table_line(generate(run)["summary"], name))
    assert cells[4] == corner
    assert float(cells[3].split()[0]) == pytest.approx(value, abs=0.006)


def test_channel_values_in_reverse_order_give_the_same_tables(run):
    before = generate(run)
    path = run / "run" / RX_VALUES
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert generate(run) == before


def test_channel_tables_of_the_case_run(run):
    blocks = generate(run)
    assert "`signoff run signoff/lasquad_rx.toml`, which ended in SIGNOFF PASS" in blocks["rx_by_corner"]
    gain = cells_of(table_line(blocks["rx_by_corner"], "channel_gain"))
    assert gain[1:4] == ["channel", "0 to 4 dB", "+2.85"]
    assert gain[-2] == "+3.71"
    assert cells_of(table_line(blocks["rx_by_corner"], "stage_quiet"))[5] == "-41.50"
    assert cells_of(table_line(blocks["rx_typical"], "channel_p1db"))[3:] == [
        "-2.50 dBm", "tt", "channel", "lasquad_rx", "met"]
    assert "channel_gain" not in blocks["rx_typical"]
    assert cells_of(table_line(blocks["headline_rx"], "+3.71 dB"))[3:] == ["ss_bcs_typ", "channel", "met"]


def test_drawn_stage_with_its_row_and_checks(run):
    block = generate(run)["drawn_stage"]
    assert "`signoff run signoff/amp_slice.toml`" in block.splitlines()[0]
    assert cells_of(table_line(block, "amp_input_return_loss"))[3:] == [
        "15.60 dB", "tt", "drawn stage", "amp_slice", "met"]
    assert cells_of(table_line(block, "`lasquad_amp_core`"))[1:] == [
        "96.40", "88.20", "8502", "pass, no violation", "pass, 43 devices and 7 ports match", "312.7", "yes",
        "amp_slice"]


def test_drawn_stage_without_its_size_fails(run):
    drop_lines(run / "run" / SIZES, "lasquad_amp_core:")
    with pytest.raises(MeasurementError, match="no size of lasquad_amp_core"):
        generate(run)


def test_channel_extracting_the_core_otherwise_than_its_slice_fails(run, tmp_path):
    root = tmp_path / "root"
    shutil.copytree(os.path.join(ROOT, "signoff"), root / "signoff")
    edit(root / "signoff" / "lasquad_rx.toml", 'layout     = "build/layout/lasquad_amp_core.gds"\nparasitics = "rc"',
         'layout     = "build/layout/lasquad_amp_core.gds"\nparasitics = "c"')
    with pytest.raises(MeasurementError, match="parasitics rc in signoff/amp_slice.toml but c in "
                                               "signoff/lasquad_rx.toml"):
        generate(run, root)


@pytest.mark.parametrize("relative", ["report.json", os.path.join("spec", "values.csv")])
def test_missing_channel_report_or_values_fails(run, relative):
    os.remove(run / "run" / RX / relative)
    with pytest.raises(MeasurementError, match="lasquad_rx"):
        generate(run)


@pytest.mark.parametrize("old, new", [
    ("channel_gain,tt,2.855,", "channel_gain,tt,2.8.55,"),
    ("channel_gain,tt,2.855,", "channel_gain,tx,2.855,"),
    ("stage_stability,ff_cold,1.13,", "stage_stability,ff_cold,1.13"),
])
def test_garbled_channel_values_fail(run, old, new):
    edit(run / "run" / RX_VALUES, old, new)
    with pytest.raises(MeasurementError):
        generate(run)


def test_missing_corner_of_a_channel_row_fails(run):
    drop_lines(run / "run" / RX_VALUES, "stage_stability,ff_cold,")
    with pytest.raises(MeasurementError, match="stage_stability has no value at ff_cold"):
        generate(run)


def test_pending_channel_row_prints_as_not_built(run):
    drop_lines(run / "run" / RX_VALUES, "channel_gain,")
    drop_lines(run / "run" / RX_VALUES, "stage_noise_figure,")
    (run / "pending").write_text("lasquad_rx:spec:channel_gain         the channel waits for the drawn stage\n"
                                 "lasquad_rx:spec:stage_noise_figure   the noise bench waits for its deck\n")
    blocks = generate(run)
    assert "not yet built: the channel waits for the drawn stage" in table_line(blocks["summary"], "channel_gain")
    assert cells_of(table_line(blocks["rx_by_corner"], "channel_gain"))[3:] == ["not built"] * 12
    assert "signoff/pending: the channel waits for the drawn stage" in blocks["rx_by_corner"]
    assert "not yet built: the noise bench waits for its deck" in table_line(blocks["rx_typical"],
                                                                             "stage_noise_figure")
    assert "not yet built: the channel waits for the drawn stage" in blocks["headline_rx"]


def test_channel_plots_of_known_figures(tmp_path):
    plots.channel(os.path.join(RX_SPEC, "rx_sparams", "tt"), str(tmp_path), "case")
    worst, where = plots.stability(os.path.join(RX_SPEC, "amp_sparams", "tt", "stage_wide.s2p"), str(tmp_path), "case")
    assert (worst, where) == (pytest.approx(1.469, abs=1e-3), pytest.approx(30.0))
    # 2 ps samples read the source 0.017 dB low, which moves the point by as much
    assert plots.compression(os.path.join(RX_SPEC, "rx_p1db", "tt"), str(tmp_path), "case") == \
        pytest.approx(-2.5, abs=0.03)
    errors = plots.startup(os.path.join(RX_SPEC, "amp_startup", "tt"), str(tmp_path), "case")
    assert errors == {"startup_1us.txt": pytest.approx(2.35, abs=0.01),
                      "startup_100us.txt": pytest.approx(1.2, abs=0.01)}
    for name in ("channel.png", "stability.png", "compression.png", "startup.png"):
        assert (tmp_path / name).stat().st_size > 1000


@pytest.mark.parametrize("command, folder, removed, whole", [
    ("channel", os.path.join("rx_sparams", "tt"), "state_1011.s2p", False),
    ("stability", os.path.join("amp_sparams", "tt"), "stage_wide.s2p", True),
    ("compression", os.path.join("rx_p1db", "tt"), "compression_0000_18.txt", False),
    ("startup", os.path.join("amp_startup", "tt"), "startup_100us.txt", False),
])
def test_channel_plot_with_a_missing_input_fails(run, tmp_path, command, folder, removed, whole):
    spec = run / "run" / RX / "spec" / folder
    os.remove(spec / removed)
    argument = spec / removed if whole else spec
    with pytest.raises(MeasurementError):
        plots.COMMANDS[command](str(argument), str(tmp_path / "plots"), "case")
    result = subprocess.run([sys.executable, "-m", "lasquad_measure.plots", command, str(argument),
                             str(tmp_path / "plots"), "case"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("plots: ")


def test_every_block_has_its_marker_in_the_documents(run):
    blocks = generate(run)
    used = []
    for output in datasheet.OUTPUTS:
        with open(os.path.join(ROOT, output)) as handle:
            used += datasheet.fill(handle.read(), blocks, output)[1]
    assert sorted(used) == sorted(blocks)
