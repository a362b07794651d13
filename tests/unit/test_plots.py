# ----------------------------------------------------------------------------
# test_plots.py   reading the runs behind the datasheet figures
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from twdoc import plots
from twdoc.plots import PlotError

ROOT      = Path(__file__).resolve().parents[2]
MODEL_RUN = ROOT / "tests/cases/plot_model_run"
SUPPLIES  = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def test_corner_supplies_from_the_limits():
    assert plots.corner_supplies() == SUPPLIES


def test_limits_of_the_plotted_rows():
    assert (plots.limit("offset_sigma"), plots.limit("ripple_shift"), plots.limit("supply_current")) == (8, 2, 150)


# ------------------------------------------------------------ offset

VALUES_HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(VALUES_HEADER + "".join(rows))
    return path


def test_offset_sigmas_known_answer(tmp_path):
    path = values_file(tmp_path, [
        "function,tt,0.0,,schematic\n",
        'offset_sigma,"tt cm=vdd-0.0075, sigma of 20 samples",2.03,mV,schematic\n',
        'offset_sigma,"tt cm=0.0025, sigma of 20 samples",1.28,mV,schematic\n',
        'offset_sigma,"ss_cold cm=vdd-0.0075, sigma of 20 samples",1.78,mV,schematic\n',
    ])
    found = plots.offset_sigmas(path, SUPPLIES)
    assert found["tt"] == [(0.0025, 1.28), (pytest.approx(1.1925), 2.03)]
    assert found["ss_cold"] == [(pytest.approx(1.0725), 1.78)]


@pytest.mark.parametrize("row", [
    'offset_sigma,"tt at 0.0025",1.28,mV,schematic\n',
    'offset_sigma,"nokit cm=0.0025, sigma of 20 samples",1.28,mV,schematic\n',
    'offset_sigma,"tt cm=0.0025, sigma of 20 samples",1.28,V,schematic\n',
    'offset_sigma,"tt cm=0.0025, sigma of 20 samples",,mV,schematic\n',
    'offset_sigma,"tt cm=2*vdd, sigma of 20 samples",1.28,mV,schematic\n',
])
def test_garbled_offset_row_fails(tmp_path, row):
    with pytest.raises(PlotError):
        plots.offset_sigmas(values_file(tmp_path, [row]), SUPPLIES)


def test_no_offset_row_fails(tmp_path):
    with pytest.raises(PlotError):
        plots.offset_sigmas(values_file(tmp_path, ["function,tt,0.0,,schematic\n"]), SUPPLIES)


# ------------------------------------------------------------ delay

def test_model_tables_read_every_corner_of_the_made_up_run():
    delays, trips = plots.model_tables(MODEL_RUN)
    assert len(delays) == 16 and len(trips) == 4
    assert {row["corner"] for row in delays} == {"tt", "ss_cold", "ff_hot"}
    first = next(row for row in delays if row["corner"] == "ss_cold" and row["overdrive"] == 5)
    assert (first["cm"], first["fitted"], first["transistor"], first["model"]) == (0.0025, True, 3.10, 3.14)
    assert sum(not row["fitted"] for row in delays) == 4


def test_worst_trip_error_in_both_orders():
    _, trips = plots.model_tables(MODEL_RUN)
    for rows in (trips, trips[::-1]):
        found = plots.worst_trip_error(rows)
        assert found["tt"] == pytest.approx(0.05)
        assert found["ss_cold"] == pytest.approx(0.07)
        assert found["ff_hot"] == pytest.approx(0.13)


def test_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "model_delays.csv"
    path.write_text("corner,cm_v,overdrive_mv,transistor_ns,model_ns\ntt,0.0025,5,1.7,1.7\n")
    with pytest.raises(PlotError):
        plots.table(path, plots.DELAY_COLUMNS)


def test_table_with_a_short_row_fails(tmp_path):
    path = tmp_path / "model_trips.csv"
    path.write_text(",".join(plots.TRIP_COLUMNS) + "\ntt,0.0025,1,-0.64\n")
    with pytest.raises(PlotError):
        plots.table(path, plots.TRIP_COLUMNS)


def test_model_run_without_trips_fails(tmp_path):
    folder = tmp_path / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "model_delays.csv").write_text((MODEL_RUN / "spec/model/tt/model_delays.csv").read_text())
    with pytest.raises(PlotError):
        plots.model_tables(tmp_path)


@pytest.mark.parametrize("text", ["maybe", ""])
def test_fitted_flag_must_be_a_boolean(text):
    with pytest.raises(PlotError):
        plots.flag(text, "row")


# ------------------------------------------------------------ ripple

def ripple_run(tmp_path, hertz=(1e7, 2.5e8), phases=8, per_phase=True):
    for frequency in hertz:
        folder = tmp_path / f"spec/ripple/tt_ripple_hz_{frequency}"
        folder.mkdir(parents=True)
        lines = []
        if per_phase:
            for name in ("mid_and_ground_hi", "supply_and_mid_lo"):
                lines += [f"shift_{name}_phase{slot}_mv = {0.125 * (slot - 3):.4f}" for slot in range(phases)]
        lines += ["shift_mv = 0.6250", "ripple_trials = 12"]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_ripple_phases_known_answer(tmp_path):
    found, folders = plots.ripple_phases(ripple_run(tmp_path), "tt")
    assert sorted(found) == [1e7, 2.5e8]
    assert found[1e7]["mid_and_ground_hi"] == [0.125 * (slot - 3) for slot in range(8)]
    assert len(folders) == 2


def test_ripple_run_without_phases_fails(tmp_path):
    with pytest.raises(PlotError):
        plots.ripple_phases(ripple_run(tmp_path, per_phase=False), "tt")


def test_ripple_run_with_a_phase_missing_fails(tmp_path):
    with pytest.raises(PlotError):
        plots.ripple_phases(ripple_run(tmp_path, phases=7), "tt")


def test_ripple_run_at_another_corner_fails(tmp_path):
    with pytest.raises(PlotError):
        plots.ripple_phases(ripple_run(tmp_path), "ff_hot")


def test_channel_labels_name_the_taps():
    labels = plots.channel_labels()
    assert labels["mid_and_ground_hi"] == "HI on tap 9"
    assert labels["mid_and_ground_lo"] == "LO on tap 1"
    assert labels["supply_and_mid_hi"] == "HI on tap 16"
    assert labels["supply_and_mid_lo"] == "LO on tap 8"


# ------------------------------------------------------------ supply current

def top_run(tmp_path, skip=None):
    folder = tmp_path / "spec/top/tt"
    folder.mkdir(parents=True)
    figures = {"errors": 0, "idd_ua": 138.828, "idd_core_hi_ua": 56.669, "idd_core_lo_ua": 57.147,
               "idd_thresholds_ua": 0.004, "iref_thresholds_ua": 20.007, "idd_bias_ua": 0.0,
               "idd_debounce_ua": 0.0, "ibias_ua": 5.0, "block_sum_error_ua": 0.0,
               "idd_debounce_transistors_ua": 1.555, "ip_idd_ua": 140.383}
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items() if name != skip))
    return tmp_path


def test_block_currents_known_answer(tmp_path):
    currents, (analog, total), _ = plots.block_currents(top_run(tmp_path), "tt")
    assert analog == 138.828
    assert total == 140.383
    assert currents["idd_core_lo_ua"] == 57.147
    assert sum(currents.values()) == pytest.approx(total, abs=2e-3)


@pytest.mark.parametrize("skip", ["idd_debounce_transistors_ua", "idd_ua", "ip_idd_ua"])
def test_block_currents_missing_figure_fails(tmp_path, skip):
    with pytest.raises(PlotError):
        plots.block_currents(top_run(tmp_path, skip), "tt")


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("idd_ua = 1\nidd_ua = 2\n")
    with pytest.raises(PlotError):
        plots.printed(path)


# ------------------------------------------------------------ netlist kind

def case(tmp_path, name, header):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(header + ".subckt tw_core VDD VSS\n.ends\n")
    return folder


EXTRACTED = "* The cells of bench top\n* tw_core, extracted by the project\n* tw_core\n"
SCHEMATIC = "* The cells of bench top\n* tw_core\n"


def test_netlist_kind_from_the_cells(tmp_path):
    assert plots.netlist_kind([case(tmp_path, "a", EXTRACTED)]) == "extracted core"
    assert plots.netlist_kind([case(tmp_path, "b", SCHEMATIC)]) == "schematic"
    both = case(tmp_path, "c", EXTRACTED)
    with open(both / "cells.spice", "a") as handle:
        handle.write("* tw_thresholds\n.subckt tw_thresholds VDD\n.ends\n* tw_bias\n.subckt tw_bias VDD\n.ends\n")
    assert plots.netlist_kind([both]) == "extracted core, tw_thresholds and tw_bias schematic"


def test_mixed_or_missing_netlists_fail(tmp_path):
    with pytest.raises(PlotError):
        plots.netlist_kind([case(tmp_path, "a", EXTRACTED), case(tmp_path, "b", SCHEMATIC)])
    with pytest.raises(PlotError):
        plots.netlist_kind([tmp_path / "none"])


def test_run_without_spec_folder_fails(tmp_path):
    with pytest.raises(PlotError):
        plots.spec_folder(tmp_path)
