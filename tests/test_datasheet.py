import pytest

from datasheet import sweep

HEADER = "row,where,value,unit,netlist\n"
POINT = {"temp": -40, "vdd": 1.62}


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_value_of_the_asked_point(tmp_path):
    path = values(tmp_path, HEADER + "main_tt,ss temp=-40.0 vdd=1.62,2.038412,MHz,schematic\n")
    assert sweep.read_value(path, ["main_tt"], "ss", POINT) == pytest.approx(2.038412)


def test_value_of_another_corner(tmp_path):
    path = values(tmp_path, HEADER + "main_tt,ff temp=-40.0 vdd=1.62,2.038412,MHz,schematic\n")
    with pytest.raises(sweep.RunFailed, match="was asked for"):
        sweep.read_value(path, ["main_tt"], "ss", POINT)


def test_value_of_another_supply(tmp_path):
    path = values(tmp_path, HEADER + "main_tt,ss temp=-40.0 vdd=1.98,2.038412,MHz,schematic\n")
    with pytest.raises(sweep.RunFailed, match="was asked for"):
        sweep.read_value(path, ["main_tt"], "ss", POINT)


def test_values_missing(tmp_path):
    with pytest.raises(sweep.RunFailed, match="no values.csv"):
        sweep.read_value(tmp_path / "values.csv", ["main_tt"], "ss", POINT)


@pytest.mark.parametrize("text", ["", HEADER, HEADER + "hd3,ss temp=-40.0 vdd=1.62,-88.1,dBc,schematic\n"])
def test_values_without_the_row(tmp_path, text):
    with pytest.raises(sweep.RunFailed, match="no value of main_tt"):
        sweep.read_value(values(tmp_path, text), ["main_tt"], "ss", POINT)


@pytest.mark.parametrize("value", ["2.0x", "", "nan", "inf"])
def test_values_garbled(tmp_path, value):
    path = values(tmp_path, HEADER + f"main_tt,ss temp=-40.0 vdd=1.62,{value},MHz,schematic\n")
    with pytest.raises(sweep.RunFailed):
        sweep.read_value(path, ["main_tt"], "ss", POINT)


def test_values_wrong_columns(tmp_path):
    path = values(tmp_path, "name,value\nmain_tt,2.0\n")
    with pytest.raises(sweep.RunFailed, match="columns"):
        sweep.read_value(path, ["main_tt"], "ss", POINT)


def test_garbled_point():
    with pytest.raises(sweep.RunFailed, match="garbled"):
        sweep.parse_where("ss temp=cold")


def test_reason_of_a_failed_run():
    output = (
        "response tt vdd=0.6: ngspice: error: the filter sits in a dc state off vcm; see /tmp/run.log\n"
        "row main_tt, not measured: 1 of 1 runs gave no value\n"
    )
    assert sweep.failure_reason(output, "response", "tt") == "ngspice: error: the filter sits in a dc state off vcm"
    assert sweep.failure_reason(output, "response", "ss") is None


def test_codes_of_the_corners():
    config = sweep.load_config(sweep.ROOT / sweep.CONFIG)
    codes = {corner: sweep.trim_code(config, corner) for corner in sweep.CORNERS}
    assert codes == {"tt": 12, "ss": 0, "ff": 31, "ss_lowrc": 31, "ff_highrc": 0}


def test_unknown_corner():
    config = sweep.load_config(sweep.ROOT / sweep.CONFIG)
    with pytest.raises(sweep.SweepError, match="corner sf"):
        sweep.trim_code(config, "sf")


def test_crossed_passives():
    config = {"corner": [{"name": "odd", "process": "tt", "res": "low", "cap": "high"}]}
    with pytest.raises(sweep.SweepError, match="no code"):
        sweep.trim_code(config, "odd")


def test_figure_that_no_row_judges():
    config = sweep.load_config(sweep.ROOT / sweep.CONFIG)
    assert sweep.rows_of(config, "response.fc_mhz") == ["main_tt"]
    with pytest.raises(sweep.SweepError, match="no row"):
        sweep.rows_of(config, "response.gain_db")


def test_model_sweep_without_its_bench():
    config = {"bench": [{"name": "response"}], "corner": []}
    with pytest.raises(sweep.SweepError, match="no model bench"):
        sweep.sweep_model(config, 1)
