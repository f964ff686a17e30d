import pytest

from glecor import datasheet
from glecor.spice import ROOT

CASES = ROOT / "tests/cases/datasheet"
GAIN = {"name": "corr_gain", "min": 15}
FLATNESS = {"name": "corr_flatness", "min": -3, "max": 3}
SLEEP = {"name": "sleep_current", "max": 10}


def test_worst_of_a_floor_and_a_window():
    measured = datasheet.values(CASES / "values.csv")
    assert datasheet.worst(GAIN, measured["corr_gain"]) == ("ss_hot", 19.5)
    # 2.8 dB lies 0.2 dB inside the window, closer than -2.5 dB
    assert datasheet.worst(FLATNESS, measured["corr_flatness"]) == ("ff_hot", 2.8)


@pytest.mark.parametrize("row, low, high, expected", [
    (GAIN, 16.0, 30.0, 16.0),
    (SLEEP, 1.0, 9.0, 9.0),
    (FLATNESS, -2.9, 1.0, -2.9),
    (FLATNESS, -1.0, 2.9, 2.9),
])
def test_worst_in_both_orders(row, low, high, expected):
    first = datasheet.worst(row, [("a", low, ""), ("b", high, "")])
    second = datasheet.worst(row, [("b", high, ""), ("a", low, "")])
    assert first[1] == second[1] == expected


def test_status_and_limits():
    assert datasheet.status(GAIN, 14.9) == "missed"
    assert datasheet.status(GAIN, 15.0) == "met"
    assert datasheet.status(dict(SLEEP, stretch=True), 11) == "missed (stretch, gates nothing)"
    assert datasheet.limit_text(dict(FLATNESS, unit="dB")) == "within 3 dB"
    assert datasheet.limit_text(dict(GAIN, unit="V/V")) == "at least 15 V/V"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.margin(1.0, {"name": "loose"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(GAIN, [])


def test_compression_curve_is_sorted():
    points = datasheet.compression_curve(CASES / "compress.log")
    assert points == [(22.361, 25.75), (47.287, 23.11), (100.0, 13.56)]
    assert datasheet.log_figures(CASES / "compress.log", ("p1db_mv",))["p1db_mv"] == 46.4


@pytest.mark.parametrize("text", [
    "tried 22.361 mV: 25.75 V/V\ntried 47.287 mV: nan V/V\n",
    "tried 22.361 mV: 25.75 V/V\ntried 47.287 mV 23.11\n",
    "tried 22.361 mV: 25.75 V/V\n",
])
def test_garbled_compression_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compression_curve(path)


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ncorr_gain,tt,failed,V/V,schematic\n",
    "row,where,value,unit,netlist\ncorr_gain,tt,nan,V/V,schematic\n",
    "name,value\ncorr_gain,26\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.verdict(tmp_path, "glecor")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.command_log(tmp_path, "model", "tt")
