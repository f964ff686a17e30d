import json

import pytest

from glecor import datasheet
from glecor.spice import ROOT
from test_model import ideal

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


def test_row_text_adds_the_conditions_of_its_figure():
    wake = {"name": "wake_gain", "about": "Gain in the first window after READY", "max": 5}
    flatness = dict(FLATNESS, about="Gain at 1 GHz relative to 100 MHz")
    assert datasheet.row_text(wake) == "Gain in the first window after READY, first window 24 ns after READY"
    assert datasheet.row_text(flatness).endswith("100 MHz, at one echo phase against the window")
    assert datasheet.row_text(dict(GAIN, about="Gain")) == "Gain"
    table = datasheet.performance_table([(wake, "ss_hot", 0.63, "extracted core"),
                                         (dict(GAIN, about="Gain"), None, None, "not measured")])
    assert "| Gain in the first window after READY, first window 24 ns after READY | at most 5 | 0.630 |" in table
    assert "| Gain | at least 15 | | | | | not measured |" in table


def test_conditions_need_their_rows():
    lines = [({"name": name, "about": name}, "tt", 1.0, "") for name in datasheet.CONDITIONS]
    assert datasheet.check_conditions(lines) == lines
    with pytest.raises(datasheet.DatasheetError, match="corr_flatness"):
        datasheet.check_conditions([line for line in lines if line[0]["name"] != "corr_flatness"])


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


# I and Q mode

def iq_data():
    corners = datasheet.CORNERS
    rows = {"active_power": 9.0, "iq_power": 18.0, "iq_gain_i": 26.0, "iq_gain_q": 25.5, "iq_match_gain": -0.02,
            "iq_match_phase": 0.03, "iq_match_gain_100m": -0.01, "iq_match_phase_100m": 0.06, "iq_quadrature": -0.09}
    figures = dict.fromkeys(datasheet.IQ_MODEL_NAMES, 0.5) | {"iq_delay_i_ps": 318.0, "iq_delay_q_ps": 321.0}
    return {"values": {name: [(corner, value, "") for corner in corners] for name, value in rows.items()},
            "model": {corner: figures for corner in corners},
            "iq_printed": {corner: {"quad_error_100m_deg": 4.65} for corner in corners},
            "sleep": {"idd_ua": 3.3, "seq_ua": 0.1}}


def test_modes_table_gives_each_mode_its_current():
    text = datasheet.modes_table(iq_data())
    # 9 mW and 18 mW at 1.8 V
    assert "| I | low | low | I |" in text and "5.00 mA at tt" in text
    assert "| I and Q | high | low |" in text and "10.00 mA at tt" in text
    assert "3.30 uA at ff_hot" in text


def test_iq_tables_take_every_corner():
    data = iq_data()
    text = datasheet.iq_table(data)
    assert text.count("| 26.00, 25.50 V/V |") == 4 and "+4.65 deg" in text
    assert datasheet.timing_table(data).count("| 318, 321 ps |") == 4


@pytest.mark.parametrize("name", ["iq_power", "iq_quadrature"])
def test_iq_tables_need_their_rows(name):
    data = iq_data()
    del data["values"][name]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.modes_table(data) if name == "iq_power" else datasheet.iq_table(data)


def test_iq_figures_need_the_model_bench_paths(tmp_path):
    folder = tmp_path / "glecor/spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "parameters.json").write_text(json.dumps(ideal()))
    with pytest.raises(datasheet.DatasheetError, match="parameters_iq"):
        datasheet.corner_models(tmp_path)
