import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import merged_netlist  # noqa: E402

EXTRACTED = """* NGSPICE file created from ota_flat.ext - technology: sky130A

.subckt ota_flat vss vdd outp inp
X0 vdd a_1# outp vdd sky130_fd_pr__pfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=8 M=112
X1 outp inp vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.5 as=0.7 ps=5.5 w=2.5 l=18
C0 outp vss 1.5f
.ends
"""
SCHEMATIC = """** sch_path: ota.sch
.subckt ota vdd vss inp
+ outp
*.PININFO vdd:B
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 L=18 W=2.5 nf=1 mult=1 m=1
.ends
"""


def test_ports_follow_the_schematic_and_m_gets_mult():
    text = merged_netlist.merged_cell(EXTRACTED, SCHEMATIC, "ota")
    lines = text.splitlines()
    assert lines[0] == ".subckt ota vdd vss inp outp"
    assert lines[1].endswith(" w=3 l=8 m=112 mult=112")
    # an unmerged device keeps no multiplier, and capacitors stay as they are
    assert lines[2].endswith(" w=2.5 l=18")
    assert lines[3] == "C0 outp vss 1.5f"
    assert lines[-1] == ".ends ota"


def test_continued_subckt_line_is_read_whole():
    assert merged_netlist.subckt_ports(SCHEMATIC, "ota") == ["vdd", "vss", "inp", "outp"]


@pytest.mark.parametrize("extracted, message", [
    (EXTRACTED.replace(" inp\n", " inn\n", 1), "differ"),
    (EXTRACTED.replace(".subckt", "*"), "no subcircuit"),
    (EXTRACTED.replace("M=112", "M=112 mult=4"), "mult"),
])
def test_garbled_extractions_fail(extracted, message):
    with pytest.raises(merged_netlist.NetlistError, match=message):
        merged_netlist.merged_cell(extracted, SCHEMATIC, "ota")


def test_missing_schematic_cell_fails():
    with pytest.raises(merged_netlist.NetlistError):
        merged_netlist.merged_cell(EXTRACTED, SCHEMATIC, "det_pair")
