# ---------------------------------------------------------------------------
# test_datasheet_table.py  Tests of the datasheet's table generator
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table as dt  # noqa: E402
from datasheet_table import TableError  # noqa: E402

ROWS = {"gain": dt.Row("Gain", 30, None, "dB", "loop"),
        "peak": dt.Row("Peak", None, 1.6, "V", "startup"),
        "vout": dt.Row("Output", 1.455, 1.545, "V", "vout")}


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("order", [(1.2, 1.7), (1.7, 1.2)])
def test_worst_under_a_max_is_the_greatest(order):
    assert dt.worst(list(order), None, 1.6) == 1.7


@pytest.mark.parametrize("order", [(33.6, 47.0), (47.0, 33.6)])
def test_worst_over_a_min_is_the_least(order):
    assert dt.worst(list(order), 30, None) == 33.6


@pytest.mark.parametrize("order", [(1.50, 1.46, 1.54), (1.54, 1.50, 1.46)])
def test_worst_in_a_window_is_nearest_an_edge(order):
    assert dt.worst(list(order), 1.455, 1.545) in (1.46, 1.54)
    assert dt.worst(list(order) + [1.56], 1.455, 1.545) == 1.56


def test_table_per_corner_marks_misses(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "gain,tt iload=0.003,40,dB,schematic\n"
                 "gain,ss_cold iload=0.003,29,dB,schematic\n"
                 "peak,ff_hot iload=1e-05,1.7,V,schematic\n"
                 "peak,ff_hot iload=0.003,1.5,V,schematic\n")
    lines = dt.table("run X", ROWS, dt.values([path]))
    gain = next(line for line in lines if line.startswith("| Gain"))
    assert "| 40 | 29 * | - | - | - |" in gain
    peak = next(line for line in lines if line.startswith("| Peak"))
    assert peak.endswith("| - | - | - | - | 1.7 * | extracted core |")
    assert any(line.startswith("| Output") and "no figure" in line for line in lines)
    assert "run X" in lines[0]


@pytest.mark.parametrize("text", ["row,where,value\ngain,tt,4x\n",
                                  "row,where,value\ngain,nokit,4\n",
                                  "row,where,value\ngain,tt,nan\n",
                                  "name,value\ngain,4\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(TableError):
        dt.values([write(tmp_path, text)])


def test_missing_file_and_stray_row_fail(tmp_path):
    with pytest.raises(TableError):
        dt.values([str(tmp_path / "none.csv")])
    path = write(tmp_path, "row,where,value\nother,tt,1\n")
    with pytest.raises(TableError):
        dt.table("run", ROWS, dt.values([path]))


def test_rows_left_out_of_values_come_from_run_folders(tmp_path):
    rows = {"startup_time": dt.Row("Start-up", None, 20, "us", "startup",
                                   figure="settle_us"),
            "startup_time_1v95": dt.Row("Start-up at 1.95 V", None, 20, "us",
                                        "startup", figure="settle_us", vdd=1.95)}
    runs = {"tt_iload_1e-05": "settle_us = 10.6\npeak_v = 1.52\n",
            "tt_iload_0.003": "settle_us = 12.5\n",
            "ss_hot_iload_1e-05": "startup.py: error: no regulation\n",
            "ss_hot_iload_0.003": "settle_us = 11.0\n",
            "ff_hot_iload_1e-05": "startup.py: error: no regulation\n",
            "ss_cold_iload_1e-05_vdd_1.95": "settle_us = 30.0\n"}
    for name, text in runs.items():
        (tmp_path / "startup" / name).mkdir(parents=True)
        (tmp_path / "startup" / name / "post.log").write_text(text)
    found = dt.run_folders(tmp_path, rows, {})
    assert found[("startup_time", "tt")] == [12.5, 10.6]
    assert found[("startup_time", "ff_hot")] == [None]
    assert found[("startup_time_1v95", "ss_cold")] == [30.0]
    assert ("startup_time", "ss_cold") not in found
    lines = dt.table("run", rows, found)
    first = next(line for line in lines if line.startswith("| Start-up |"))
    assert found[("startup_time", "ss_hot")] == [11.0, None]
    assert "| 12.5 | - | 11, no value * | - | no value * |" in first
    second = next(line for line in lines if line.startswith("| Start-up at"))
    assert "| - | 30 * | - |" in second


@pytest.mark.parametrize("order", [("29", "40"), ("40", "29")])
def test_summary_names_the_worst_run(tmp_path, order):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 f"gain,tt iload=0.003,{order[0]},dB,schematic\n"
                 f"gain,ss_cold iload=0.001,{order[1]},dB,schematic\n"
                 "peak,ff_hot iload=1e-05,1.5,V,schematic\n"
                 "peak,tt iload=1e-05,1.58,V,schematic\n")
    places = {}
    measured = dt.values([path], places)
    lines = dt.summary("run X", ROWS, measured, places)
    gain = next(line for line in lines if line.startswith("| Gain"))
    where = "tt iload=0.003" if order[0] == "29" else "ss_cold iload=0.001"
    assert gain == f"| Gain | at least 30 dB | 29 dB | {where} | missed |"
    peak = next(line for line in lines if line.startswith("| Peak"))
    assert peak == "| Peak | at most 1.6 V | 1.58 V | tt iload=1e-05 | met |"
    output = next(line for line in lines if line.startswith("| Output"))
    assert output.endswith("| - | - | no figure |")
    assert "run X" in lines[0]


def test_summary_marks_runs_without_a_value():
    rows = {"peak": ROWS["peak"]}
    measured = {("peak", "tt"): [1.5, None]}
    places = {("peak", "tt"): ["tt_iload_0.003", "tt_iload_1e-05"]}
    line = dt.summary("run", rows, measured, places)[-1]
    assert line == ("| Peak | at most 1.6 V | 1.5 V | tt_iload_0.003 | "
                    "missed; no value at tt_iload_1e-05 |")


def test_summary_needs_its_markers(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("no markers here\n")
    with pytest.raises(TableError):
        dt.replace_between(path, dt.SUMMARY_BEGIN, dt.SUMMARY_END, ["x"])
    path.write_text(f"a\n{dt.SUMMARY_BEGIN}\nold\n{dt.SUMMARY_END}\nb\n")
    dt.replace_between(path, dt.SUMMARY_BEGIN, dt.SUMMARY_END, ["new"])
    assert path.read_text() == f"a\n{dt.SUMMARY_BEGIN}\nnew\n{dt.SUMMARY_END}\nb\n"
