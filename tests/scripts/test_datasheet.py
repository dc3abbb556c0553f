import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import datasheet  # noqa: E402


def write(folder, text, name="values.csv"):
    path = folder / name
    path.write_text(text)
    return path


def test_values_keep_every_corner(tmp_path):
    write(tmp_path, "row,where,value,unit,netlist\ngain,tt,66.7,dB,schematic\ngain,ff_hot,65.4,dB,schematic\n")
    assert datasheet.read_values(str(tmp_path)) == {"gain": [("tt", 66.7), ("ff_hot", 65.4)]}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))
    write(tmp_path, "row,where,value\ngain,tt,high\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))
    write(tmp_path, "name,value\ngain,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path))


def test_typical_is_tt_at_27_c():
    assert datasheet.typical_of([("ss_cold", 1.0), ("tt", 2.0), ("ff_hot", 3.0)]) == 2.0
    points = [("tt temp=-40, sigma of 30 samples", 0.97), ("tt temp=27, sigma of 30 samples", 0.92)]
    assert datasheet.typical_of(points) == 0.92
    assert datasheet.typical_of([("ss_cold", 1.0)]) is None


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_table_takes_min_and_max_in_either_order(tmp_path, monkeypatch, order):
    values = {"tt": 66.7, "ff_hot": -65.4}
    write(tmp_path, "row,where,value\n" + "".join(f"gain,{corner},{values[corner]}\n" for corner in order))
    monkeypatch.setattr(datasheet, "read_rows", lambda config: [
        {"name": "gain", "figure": "ota_ol.gain_db", "about": "gain", "min": 50, "unit": "dB"}])
    [row] = datasheet.table_rows("any", str(tmp_path))
    assert row[2:] == ["at least 50", "-65.4", "66.7", "66.7", "dB", "extracted"]


def test_wrdata_columns_and_garbled_lines(tmp_path):
    path = write(tmp_path, "1 0.5 1 -90\n10 0.25 10 -120\n", "loop.txt")
    columns = datasheet.read_columns(str(path), ["t_mag", "t_phase"])
    assert columns == {"x": [1.0, 10.0], "t_mag": [0.5, 0.25], "t_phase": [-90.0, -120.0]}
    write(tmp_path, "1 0.5 1\n", "short.txt")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(str(tmp_path / "short.txt"), ["t_mag", "t_phase"])
    write(tmp_path, "1 0.5 1 nope\n", "bad.txt")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_columns(str(tmp_path / "bad.txt"), ["t_mag", "t_phase"])


RANGE_RECORD = """Written by scripts/sweep.py input-range
====  =======  =============  ============  ==============  =============  ==========  ==========  ==========  ==========
mV    corner   frame          gate_peak_mv  flag_peak_frac  flag_delay_us  lone0_bit2  lone0_bit5  lone1_bit6  verdict
====  =======  =============  ============  ==============  =============  ==========  ==========  ==========  ==========
60    tt       0xB4           61.2          1               0.41           8           8           8           woke
60    tt       0x88 for 0xCC  61.2          0               none           8           1           8           no flag
600   ss_cold  0xB4           701           0               none           0           0           8           no flag, a miss
600   tt       0xB4           none          none            none           none        none        none        not run
"""


def test_range_points_of_matching_frames(tmp_path):
    path = write(tmp_path, RANGE_RECORD, "input-range.txt")
    assert datasheet.range_points(str(path)) == [(60, "tt", True), (600, "ss_cold", False)]


@pytest.mark.parametrize("text", ["", RANGE_RECORD.replace("woke\n", "\n"), RANGE_RECORD.replace("600   ss_cold", "6x0   ss_cold")])
def test_garbled_range_record_fails(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.range_points(str(write(tmp_path, text, "input-range.txt")))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.range_points(str(tmp_path / "nothing.txt"))
