"""Tests of the transistor count and the results table."""

import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).parents[1] / "tools")]

import count_transistors
import results_table

CASE = Path(__file__).parent / "cases" / "count_netlist.spice"


def _library():
    library = count_transistors.subcircuits(count_transistors.KIT_CELLS.read_text())
    library.update(count_transistors.subcircuits(CASE.read_text()))
    return library


def test_count_expands_own_and_kit_cells():
    # two leaves of two devices and a kit inverter of two; the capacitor and the comment count nothing
    assert count_transistors.count("top", _library(), {}) == 6


def test_count_refuses_an_undefined_cell():
    with pytest.raises(SystemExit):
        count_transistors.count("broken", _library(), {})


def test_limit_text_of_a_window():
    assert results_table.limit({"min": 0.475, "max": 0.525}) == ">= 0.475 and <= 0.525"
    assert results_table.limit({"max": 40, "unit": "ns"}) == "<= 40 ns"


def test_table_refuses_a_garbled_values_file(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("name,value\nota1_settle,25\n")
    with pytest.raises(KeyError):
        results_table.main(["sdm", str(garbled)])


def test_table_places_each_corner_and_names_the_netlist(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "ota1_settle_extracted,ss_hot,26.86,ns,layout\n"
                      "ota1_settle_extracted,tt,16.77,ns,layout\n")
    line = next(line for line in results_table.table([("integ1", values)]) if "ota1_settle_extracted" in line)
    assert line == "| ota1_settle_extracted | <= 40 ns | 16.77 |  | 26.86 |  | extracted core |"


def test_table_marks_a_row_without_figures(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    line = next(line for line in results_table.table([("integ1", values)]) if "ota1_settle_extracted" in line)
    assert "not measured" in line


def test_table_names_the_extracted_integrator_in_modulator_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsine_track,tt,0.02,% FS,schematic\nphase_gap_min,tt,1.7,ns,schematic\n"
                      "ota1_cm_powerup,ff_cold temp=85 vdd=1.62,9.4,mV,schematic\n")
    lines = results_table.table([("sdm", values)])
    assert next(line for line in lines if line.startswith("| sine_track |")).endswith("| extracted integ1 and integ2, other blocks schematic |")
    assert next(line for line in lines if line.startswith("| ota1_cm_powerup |")).endswith("| extracted integ1 and integ2, other blocks schematic |")
    assert next(line for line in lines if line.startswith("| phase_gap_min |")).endswith("| schematic |")


def test_table_tells_the_two_otas_of_the_stability_bench_apart(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nota1_pm,tt,71.7,deg,schematic\nota2_pm,tt,83.9,deg,schematic\n")
    lines = results_table.table([("sdm", values)])
    assert next(line for line in lines if line.startswith("| ota1_pm |")).endswith("| schematic OTA1 core |")
    assert next(line for line in lines if line.startswith("| ota2_pm |")).endswith("| schematic OTA2, extracted integ1 as its load |")


def test_table_names_the_model_and_its_comparisons(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nsndr_osr128,tt,90.6,dB,schematic\n"
                      "model_agreement,tt,0.01,% FS,schematic\ndc_mean,tt,0.006,% FS,schematic\n")
    lines = results_table.table([("sdm", values)])
    assert next(line for line in lines if line.startswith("| sndr_osr128 |")).endswith(
        "| model, from block runs of extracted integ1 and integ2 and schematic blocks |")
    assert next(line for line in lines if line.startswith("| model_agreement |")).endswith(
        "| model against extracted integ1 and integ2, other blocks schematic |")
    assert next(line for line in lines if line.startswith("| dc_mean |")).endswith("| extracted integ1 and integ2, other blocks schematic |")


def test_characteristics_take_the_range_over_corners_in_any_order(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nota1_settle,ss_cold,27.6,ns,schematic\n"
                      "ota1_settle,tt,16.7,ns,schematic\nota1_settle,ff_cold,12.4,ns,schematic\n")
    lines = results_table.characteristics([("sdm", values)], {"ota1_settle"})
    assert lines[2].startswith("| ota1_settle | 12.4 | 16.7 | 27.6 | <= 40 ns |")


def test_characteristics_refuse_a_row_without_figures(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nota1_settle,tt,16.7,ns,schematic\n")
    with pytest.raises(SystemExit):
        results_table.characteristics([("sdm", values)], {"power"})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_lists_the_points_of_a_row_run_at_other_supplies(tmp_path, order):
    records = ["ota1_cm_wake_fast_hot,ff_cold temp=85 vdd=1.62,6.822,mV,schematic",
               "ota1_cm_wake_fast_hot,ff_cold temp=85 vdd=1.98,3.798,mV,schematic"]
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "\n".join(records[k] for k in order) + "\n")
    line = next(line for line in results_table.table([("sdm", values)]) if "ota1_cm_wake_fast_hot" in line)
    assert line.startswith("| ota1_cm_wake_fast_hot | <= 20 mV |  |  |  | 6.822 (1.62 V 85 C) / 3.798 (1.98 V 85 C) |")


def test_table_refuses_an_unknown_point_setting(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nota1_cm_wake_fast_hot,ff_cold cload=1p,6.8,mV,schematic\n")
    with pytest.raises(SystemExit):
        results_table.table([("sdm", values)])
