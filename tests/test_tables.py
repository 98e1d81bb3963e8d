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
        results_table.main(garbled)
