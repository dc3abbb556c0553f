import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import op_check  # noqa: E402

# a batch log as ngspice prints it before a transient, cut down
LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
op_check_vdd                               1.8
xref.net5                             0.884138
xref.xrg.t2                           {far_end}
vdd#branch                        -3.55342e-05


No. of Data Rows : 1623
"""


def test_operating_point_within_the_rails_passes():
    tables = op_check.transient_tables(LOG.format(far_end="0.895319"))
    assert op_check.check(tables) == (4, [])


def test_false_operating_point_is_named():
    tables = op_check.transient_tables(LOG.format(far_end="-670.0"))
    assert op_check.check(tables) == (4, [("xref.xrg.t2", -670.0)])


def test_tolerance_of_a_tenth_of_a_volt():
    assert op_check.check(op_check.transient_tables(LOG.format(far_end="-0.09")))[1] == []
    assert op_check.check(op_check.transient_tables(LOG.format(far_end="1.91")))[1] == [("xref.xrg.t2", 1.91)]


def test_extremes_leave_out_the_rail_node():
    tables = op_check.transient_tables(LOG.format(far_end="-0.004"))
    assert op_check.extremes(tables) == (("xref.xrg.t2", -0.004), ("vdd", 1.8))


def test_branch_currents_are_not_nodes():
    text = LOG.format(far_end="0.9").replace("-3.55342e-05", "-5")
    assert op_check.check(op_check.transient_tables(text))[1] == []


def test_every_table_is_checked():
    text = LOG.format(far_end="0.9") + LOG.format(far_end="2.5")
    checked, beyond = op_check.check(op_check.transient_tables(text))
    assert checked == 8 and beyond == [("xref.xrg.t2", 2.5)]


def test_printed_operating_point():
    text = "op_check_vdd = 1.98\nvdd#branch = -1.0e-05\nx1.mid = 3.3e-01\nx1.t2 = -2.0e+00\n"
    assert op_check.check([op_check.printed_plot(text)]) == (3, [("x1.t2", -2.0)])


def test_missing_or_garbled_input_fails():
    with pytest.raises(op_check.CheckError):
        op_check.check(op_check.transient_tables("No. of Data Rows : 10\n"))
    with pytest.raises(op_check.CheckError):
        op_check.transient_tables(LOG.format(far_end="lots"))
    with pytest.raises(op_check.CheckError):
        op_check.transient_tables(LOG.format(far_end="0.9").split("vdd#branch")[0])
    with pytest.raises(op_check.CheckError):
        op_check.check(op_check.transient_tables(LOG.format(far_end="0.9").replace("op_check_vdd", "vdd_ota")))
    with pytest.raises(op_check.CheckError):
        op_check.printed_plot("op_check_vdd 1.8\n")


def test_main_prints_an_error_line(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG.format(far_end="-670"))
    assert op_check.main(["log", str(log)]) == 1
    assert capsys.readouterr().out.startswith("error: op_check: 1 of 4 nodes")
    log.write_text(LOG.format(far_end="0.9"))
    assert op_check.main(["log", str(log)]) == 0
    assert "lowest 0.8841 V (xref.net5)" in capsys.readouterr().out
    assert op_check.main(["log", str(tmp_path / "none.log")]) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("error: op_check:")
