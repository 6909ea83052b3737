# ============================================================================
#  test_datasheet.py       datasheet tables and plots from a synthetic run
# ============================================================================

import importlib.util
import os
import shutil

import numpy as np
import pytest

from lasquad_measure import MeasurementError, plots
from lasquad_measure.results import BITS, read_figures, read_model_vs_chain, worst

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "tests", "cases", "run")
MODEL = os.path.join("signoff", "lasquad", "spec", "model")
VALUES = os.path.join("signoff", "lasquad", "spec", "values.csv")

loader = importlib.util.spec_from_file_location("make_datasheet", os.path.join(ROOT, "doc", "make_datasheet.py"))
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


@pytest.fixture
def run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "pending").write_text("")
    return tmp_path


def generate(folder):
    return datasheet.generate(str(folder / "run"), str(folder / "pending"))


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
