import os

import numpy as np
import pytest

from conftest import CASES
from model import spice_io


def test_printed_values_take_the_last_line():
    text = "op_det = 3.0e-01\nsomething else\nop_det = 3.1e-01\nr_unit_fb = 9.0e+04 ohm\n"
    assert spice_io.printed_values(text, ["op_det", "r_unit_fb"]) == {"op_det": 0.31, "r_unit_fb": 9.0e4}


@pytest.mark.parametrize("text", ["op_det = soon\n", "op_ref = 0.3\n", ""])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(spice_io.SpiceError):
        spice_io.printed_values(text, ["op_det"])


def test_device_tables_in_their_order():
    rows = spice_io.marked_tables(open(os.path.join(CASES, "show.log")).read())
    assert rows[0] == {"gm": 0.000135575, "id": 7.33674e-06, "vth": -0.986421}
    assert rows[1]["gm"] == pytest.approx(7.5431e-06)
    assert rows[1]["vth"] == pytest.approx(0.612345)


def test_a_table_with_a_garbled_number_fails():
    text = open(os.path.join(CASES, "show.log")).read().replace("7.33674e-06", "7.3x")
    with pytest.raises(spice_io.SpiceError):
        spice_io.marked_tables(text)


def test_a_marker_without_its_table_fails():
    with pytest.raises(spice_io.SpiceError):
        spice_io.marked_tables("device_row 0\nNote: nothing matched\n")


# an ASCII transient of three points, blank lines between them as ngspice writes them
TRANSIENT_RAW = """Title: * transient known answer
Date: typed for the model tests
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
	0	time	time
	1	v(det)	voltage
	2	v(ref)	voltage
Values:
 0	0.000000000000000e+00
	3.000000000000000e-01
	3.100000000000000e-01

 1	1.000000000000000e-06
	3.200000000000000e-01
	3.100000000000000e-01

 2	3.000000000000000e-06
	3.200000000000000e-01
	3.050000000000000e-01

"""


def test_transient_raw_with_blank_lines(tmp_path):
    path = tmp_path / "transient.raw"
    path.write_text(TRANSIENT_RAW)
    name, vectors = spice_io.read_raw(str(path))[0]
    assert name == "Transient Analysis"
    assert np.allclose(vectors["time"], [0, 1e-6, 3e-6])
    assert np.allclose(vectors["v(det)"], [0.30, 0.32, 0.32])
    assert np.allclose(vectors["v(ref)"], [0.31, 0.31, 0.305])


def write_complex_raw(path, frequency, columns):
    names = list(columns)
    lines = ["Title: * test", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{k + 1}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.15e},0.0")
        lines += [f"\t{columns[name][point].real:.15e},{columns[name][point].imag:.15e}" for name in names]
        lines.append("")
    with open(path, "w") as raw:
        raw.write("\n".join(lines) + "\n")


def test_complex_raw_round_trip(tmp_path):
    frequency = np.logspace(3, 5, 5)
    gain = 2 - 1j * frequency / 1e4
    write_complex_raw(tmp_path / "ac.raw", frequency, {"v(out)": gain})
    vectors = spice_io.plot(spice_io.read_raw(tmp_path / "ac.raw"), "AC")
    assert np.allclose(vectors["v(out)"], gain)


def test_truncated_raw_fails(tmp_path):
    text = TRANSIENT_RAW
    (tmp_path / "short.raw").write_text(text[: text.rindex(" 2\t")])
    with pytest.raises(spice_io.SpiceError):
        spice_io.read_raw(tmp_path / "short.raw")


def test_garbled_raw_value_fails(tmp_path):
    text = TRANSIENT_RAW.replace("3.200000000000000e-01", "three", 1)
    (tmp_path / "bad.raw").write_text(text)
    with pytest.raises(spice_io.SpiceError):
        spice_io.read_raw(tmp_path / "bad.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice_io.SpiceError):
        spice_io.read_raw(tmp_path / "none.raw")


def test_analysis_seconds():
    assert spice_io.analysis_seconds("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(spice_io.SpiceError):
        spice_io.analysis_seconds("Note: no time\n")
