"""Known-answer tests of the datasheet table."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
from datasheet_table import Row, TableError, Value  # noqa: E402


def run_folder(tmp_path, text=None):
    folder = tmp_path / "readout"
    (folder / "spec" / "ac" / "tt").mkdir(parents=True)
    (folder / "spec" / "ac" / "tt" / "cells.spice").write_text("* The cells of bench ac\n* ftd_stage, extracted by Magic\n")
    if text is None:
        shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    else:
        (folder / "spec" / "values.csv").write_text(text)
    return folder


def run(*folders):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet_table.py"), *map(str, folders),
                           "--config", str(CASES / "datasheet_config.toml"), "--root", str(ROOT)],
                          capture_output=True, text=True)


def table_rows(text):
    """{first cell: [other cells]} from the list-table."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[current[0]] = current
        elif line.startswith("     -"):
            current.append(line[7:])
    return {name: cells[1:] for name, cells in rows.items()}


# Known answer

def test_every_row_at_every_corner(tmp_path):
    done = run(run_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    rows = table_rows(done.stdout)
    assert rows["Row"] == ["Limit", "slow", "tt", "fast", "Worst margin", "Source"]
    assert rows["Mid-band gain"] == ["26 dB min", "30", "34.5", "28", "+2 dB", "ftd_stage extracted, other blocks schematic"]
    assert rows["noise"] == ["3.5 nV/rtHz max", "3.2", "2.7", "3", "+0.3 nV/rtHz", "schematic"]
    assert rows["ratio"] == ["0.3 to 0.85", "0.4", "0.49", "0.8", "+0.05", "ftd_stage extracted, other blocks schematic"]
    assert rows["op1db_mismatch"] == ["400 mVppd min", "", "820 to 985", "", "+420 mVppd", "schematic"]
    assert rows["power"] == ["43 mW max", "", "40", "", "+3 mW", "schematic"]
    assert rows["startup"] == ["2 us max, stretch", "1.2 to 2.5", "0.9 to 1", "0.8 to 0.85", "-0.5 us", "extracted layout"]
    assert rows["powerdown"] == ["1 uA max", "not run", "0.03", "not run", "+0.97 uA", "configured netlist"]


def test_spec_folder_and_file_read_alike(tmp_path):
    folder = run_folder(tmp_path)
    whole = table_rows(run(folder).stdout)
    assert table_rows(run(folder / "spec").stdout) == whole
    assert table_rows(run(folder / "spec" / "values.csv").stdout) == whole


def test_row_with_no_value_is_not_run(tmp_path):
    rows = table_rows(run(run_folder(tmp_path)).stdout)
    assert rows["model_gain"] == ["1 dB max", "not run", "not run", "not run", "not run", ""]


def test_model_row_comes_from_the_model(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text() + "model_gain,tt,0.4,dB,configured\n"
    rows = table_rows(run(run_folder(tmp_path, text)).stdout)
    assert rows["model_gain"] == ["1 dB max", "not run", "0.4", "not run", "+0.6 dB", "model against the transistors"]


# Worst margin

@pytest.mark.parametrize("row, values, margin", [
    (Row("gain", min=26), [30.0, 27.0], 1.0),
    (Row("noise", max=3.5), [2.7, 3.4], 0.1),
    (Row("ratio", min=0.3, max=0.85), [0.8, 0.4], 0.05),
    (Row("ratio", min=0.3, max=0.85), [0.5, 0.32], 0.02),
])
def test_worst_margin_in_both_orders(row, values, margin):
    rows, corners = [row], ["slow", "fast"]
    for ordered in (values, values[::-1]):
        found = [Value(row.name, corner, corner, value, "", "layout", Path(".")) for corner, value in zip(corners, ordered)]
        table = datasheet_table.build(rows, corners, "slow", found)
        assert float(table[1][4]) == pytest.approx(margin)


def test_missed_row_has_a_negative_margin():
    assert Row("gain", min=26).margin(24.0) == pytest.approx(-2.0)
    assert Row("noise", max=3.5).margin(4.0) == pytest.approx(-0.5)


# Bad input

def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "none")
    assert done.returncode != 0
    assert "cannot read the values" in done.stderr


def test_missing_column_fails(tmp_path):
    text = "row,where,value,unit\ngain,tt,34.5,dB\n"
    done = run(run_folder(tmp_path, text))
    assert done.returncode != 0
    assert "the header is not" in done.stderr


def test_garbled_number_fails(tmp_path):
    text = "row,where,value,unit,netlist\ngain,tt,34.5x,dB,schematic\n"
    done = run(run_folder(tmp_path, text))
    assert done.returncode != 0
    assert "'34.5x' is not a number" in done.stderr


def test_short_line_fails(tmp_path):
    with pytest.raises(TableError, match="4 fields"):
        datasheet_table.read_values(run_folder(tmp_path, "row,where,value,unit,netlist\ngain,tt,34.5,dB\n"))


def test_unknown_corner_fails(tmp_path):
    rows, corners, typical = datasheet_table.read_config(CASES / "datasheet_config.toml", ROOT)
    values = datasheet_table.read_values(run_folder(tmp_path, "row,where,value,unit,netlist\ngain,hot,30,dB,layout\n"))
    with pytest.raises(TableError, match="a corner the configuration does not have"):
        datasheet_table.build(rows, corners, typical, values)


def test_two_values_at_one_place_fail(tmp_path):
    rows, corners, typical = datasheet_table.read_config(CASES / "datasheet_config.toml", ROOT)
    values = datasheet_table.read_values(run_folder(tmp_path, "row,where,value,unit,netlist\ngain,tt,30,dB,layout\ngain,tt,31,dB,layout\n"))
    with pytest.raises(TableError, match="two values at tt"):
        datasheet_table.build(rows, corners, typical, values)


def test_unit_other_than_the_configuration_fails(tmp_path):
    rows, corners, typical = datasheet_table.read_config(CASES / "datasheet_config.toml", ROOT)
    values = datasheet_table.read_values(run_folder(tmp_path, "row,where,value,unit,netlist\ngain,tt,30,mV,layout\n"))
    with pytest.raises(TableError, match="unit 'mV'"):
        datasheet_table.build(rows, corners, typical, values)


def test_config_reads_included_rows_first():
    rows, corners, typical = datasheet_table.read_config(CASES / "datasheet_config.toml", ROOT)
    assert [row.name for row in rows] == ["gain", "noise", "ratio", "op1db_mismatch", "power", "model_gain", "hold_slack", "startup", "powerdown"]
    assert corners == ["slow", "tt", "fast"]
    assert typical == "tt"


def test_flow_row_comes_from_the_flow(tmp_path):
    text = (CASES / "datasheet_values.csv").read_text() + "hold_slack,tt,0.09,ns,configured\n"
    rows = table_rows(run(run_folder(tmp_path, text)).stdout)
    assert rows["Worst hold slack"] == ["0 ns min", "", "0.09", "", "+0.09 ns", "routed logic, OpenROAD"]
