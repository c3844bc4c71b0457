import math

import pytest

from skamix_meas import MeasurementError
from skamix_meas.runs import bench_of, holds, limit_text, list_table, read_config, read_printed, read_values

CASES = "tests/cases"


def test_values_split_corner_and_detail():
    values = read_values(f"{CASES}/sweep_offset.csv")
    assert len(values) == 8
    first = values[0]
    assert (first.row, first.corner, first.detail, first.value, first.unit, first.netlist) == \
        ("offset_1m", "tt", "3sigma of 30 samples", -10.4, "mV", "schematic")
    assert read_values(f"{CASES}/sweep_crossings.csv")[0].detail == ""


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ngain,tt,1.5\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\ngain,tt,1.5,\n",
    "row,where,value,unit,netlist\ngain,tt,high,,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,nan,,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,1.5,,schematic,extra\n",
    "row,where,value,unit,netlist\n,tt,1.5,,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "values.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_values(tmp_path / "values.csv")


def test_config_follows_its_include():
    rows, corners = read_config(f"{CASES}/sweep.toml")
    assert list(corners) == ["tt", "ss_low_hot_bcs", "fs_low_hot"]
    assert rows["pm_dm"]["min"] == 55
    assert bench_of(rows["thd_stretch"]) == "thd"


def test_config_that_includes_itself_fails(tmp_path):
    (tmp_path / "loop.toml").write_text(f'include = "{tmp_path / "loop.toml"}"\n')
    with pytest.raises(MeasurementError):
        read_config(tmp_path / "loop.toml", root=tmp_path)


@pytest.mark.parametrize("text", ["[[spec]]\nname = 1.5 x\n", '[[spec]]\nname = "gain"\nfigure = "gain"\n'])
def test_garbled_config_fails(tmp_path, text):
    (tmp_path / "bad.toml").write_text(text)
    with pytest.raises(MeasurementError):
        read_config(tmp_path / "bad.toml")


def test_missing_config_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_config(tmp_path / "absent.toml")


def test_limits_hold_at_both_ends():
    row = {"min": -90, "max": 90}
    assert holds(row, -90) and holds(row, 90) and holds(row, 0)
    assert not holds(row, -90.01) and not holds(row, 90.01)
    assert holds({"min": 55}, 1e9) and not holds({"min": 55}, 54.9)
    assert holds({"max": -60}, -math.inf) and not holds({"max": -60}, -59.9)
    assert holds({}, 12345)


def test_limit_text():
    assert limit_text({"min": -90, "max": 90, "unit": "mV"}) == "-90 to 90 mV"
    assert limit_text({"min": 55, "unit": "deg"}) == "at least 55 deg"
    assert limit_text({"max": -60}) == "at most -60"
    assert limit_text({}) == "no limit"


def test_list_table():
    lines = list_table("T", ["a", "b"], [["1", "2"]], [1, 1])
    assert lines == [".. list-table:: T", "   :header-rows: 1", "   :widths: 1 1", "",
                     "   * - a", "     - b", "   * - 1", "     - 2", ""]


# printed figures

def test_read_printed_reads_every_figure_and_checks_the_named_ones(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("g_1m = 1.57\ntranscript line\ntransistor_cpu_s = 128.2\nmodel_cpu_s = 0.43\n")
    assert read_printed(log, ("transistor_cpu_s", "model_cpu_s")) == {"g_1m": 1.57, "transistor_cpu_s": 128.2,
                                                                      "model_cpu_s": 0.43}


@pytest.mark.parametrize("text", ["model_cpu_s = 0.43\n", "transistor_cpu_s = fast\nmodel_cpu_s = 0.43\n",
                                  "transistor_cpu_s = 1\ntransistor_cpu_s = 2\nmodel_cpu_s = 0.43\n"])
def test_read_printed_fails_on_missing_garbled_or_repeated_figures(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        read_printed(log, ("transistor_cpu_s", "model_cpu_s"))


def test_read_printed_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_printed(tmp_path / "command.log")
