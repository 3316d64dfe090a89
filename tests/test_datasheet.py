# Datasheet results table

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, lamcaldac, unit_array=HEADER + 'unit_match,"tt_025C_1v80, mean of 30 samples",0.7,%,layout\n'):
    for config, text in (("lamcaldac", lamcaldac), ("unit_array", unit_array)):
        path = folder / config / "spec" / "values.csv"
        path.parent.mkdir(parents=True)
        path.write_text(text)


def rows(text):
    return {line.split(" | ")[0].strip("| "): line.split(" | ") for line in text.splitlines()[2:]}


def test_corners_samples_and_status(tmp_path, monkeypatch):
    print("settle_full by corner, sar_match samples in order, a missed row")
    monkeypatch.chdir(ROOT)
    write_run(tmp_path, HEADER
              + "settle_full,ff_085C_1v98,50.5,ns,schematic\n"
              + "settle_full,tt_025C_1v80,49.1,ns,schematic\n"
              + "settle_full,ss_n40C_1v62,70.7,ns,schematic\n"
              + "sar_match,tt_025C_1v80 sample 2,0.8,LSB/16,schematic\n"
              + "sar_match,tt_025C_1v80 sample 1,0.03,LSB/16,schematic\n")
    table = rows(datasheet_table.table(tmp_path, "test run", lambda text: None))
    assert table["settle_full"][3:6] == ["49.1", "70.7", "50.5"]
    assert table["settle_full"][-2:] == ["test run", "met |"]
    assert table["sar_match"][3] == "0.03, 0.8"
    assert table["unit_match"][3] == "0.7 (mean of 30 samples)"
    assert table["unit_match"][-1] == "missed |"
    assert table["calibrate"][3] == "pending" and table["calibrate"][4] == ""


def test_missing_values_fail(tmp_path, monkeypatch):
    print("a run without unit_array values")
    monkeypatch.chdir(ROOT)
    (tmp_path / "lamcaldac" / "spec").mkdir(parents=True)
    (tmp_path / "lamcaldac" / "spec" / "values.csv").write_text(HEADER)
    with pytest.raises(FileNotFoundError):
        datasheet_table.table(tmp_path, "test run", lambda text: None)


def test_unknown_corner_fails(tmp_path, monkeypatch):
    print("a value at a corner that the limits do not name")
    monkeypatch.chdir(ROOT)
    write_run(tmp_path, HEADER + "settle_full,ss_n40C_1v98,50.5,ns,schematic\n")
    with pytest.raises(ValueError):
        datasheet_table.table(tmp_path, "test run", lambda text: None)


def test_other_run_fills_missing_rows(tmp_path, monkeypatch):
    print("model rows from a signoff sim folder, named by their own run")
    monkeypatch.chdir(ROOT)
    write_run(tmp_path / "ci", HEADER + "settle_full,tt_025C_1v80,49.1,ns,schematic\n")
    model = tmp_path / "model" / "spec"
    model.mkdir(parents=True)
    (model / "values.csv").write_text(HEADER + "model_inl,tt_025C_1v80 sample 1,0.49,LSB,schematic\n"
                                      + "settle_full,tt_025C_1v80,99.0,ns,schematic\n")
    table = rows(datasheet_table.table(tmp_path / "ci", "ci run", lambda text: None, [(tmp_path / "model", "model run")]))
    assert table["model_inl"][3:6] == ["0.49", "pending", "pending"]
    assert table["model_inl"][-2] == "model run"
    assert table["settle_full"][3] == "49.1" and table["settle_full"][-2] == "ci run"
