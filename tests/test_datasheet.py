import pytest

from oshtap import datasheet

ROW = {"name": "psrr_1mhz", "figure": "psrr.psrr_1mhz_db", "min": 20, "unit": "dB", "about": "PSRR at 1 MHz"}


def signoff_folder(tmp_path, extracted=True):
    run = tmp_path / "spec" / "psrr" / "tt_code_7"
    run.mkdir(parents=True)
    label = "extracted by Magic" if extracted else "from its schematic"
    run.joinpath("cells.spice").write_text("".join(f"* {leaf}, {label}\n" for leaf in datasheet.ANALOG_LEAVES))
    return tmp_path


def test_characteristics_take_least_typical_and_greatest(tmp_path):
    folder = signoff_folder(tmp_path)
    values = {"psrr_1mhz": [("ff code=7", 33.1, "dB"), ("tt code=7", 36.1, "dB"), ("ss code=7", 42.1, "dB"),
                            ("tt code=7 temp=125", 35.0, "dB")]}
    table = datasheet.characteristics({"rows": [ROW]}, values, {"PSRR at 1 MHz": "met on the schematic"}, folder, "run-1")
    line = table.splitlines()[2]
    assert "| 33.1 | 35 | 42.1 | dB | at least 20 | met | extracted, run-1 |" in line


def test_a_schematic_run_is_labelled_schematic(tmp_path):
    folder = signoff_folder(tmp_path, extracted=False)
    assert datasheet.source_of(folder, "psrr") == "schematic"
    assert datasheet.source_of(folder, "model") == "model"


def test_a_partly_drawn_circuit_names_its_schematic_leaves(tmp_path):
    folder = signoff_folder(tmp_path)
    cells = folder / "spec" / "psrr" / "tt_code_7" / "cells.spice"
    cells.write_text(cells.read_text().replace("* oshtap_buffer, extracted by Magic", "* oshtap_buffer, from its schematic"))
    assert datasheet.source_of(folder, "psrr") == "extracted but oshtap_buffer"


def test_a_bench_without_runs_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of(tmp_path, "psrr")


def test_a_row_missing_from_the_table_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.characteristics({"rows": [ROW]}, {}, {}, folder, "run-1")


def test_a_garbled_table_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| PSRR at 1 MHz | at least 20 |\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_status(table)


def test_a_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npsrr_1mhz,tt code=7,3x,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(values)
