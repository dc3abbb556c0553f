import os

import pytest

from conftest import CASES
from model import detector, netlist, topology


def extracted():
    return open(os.path.join(CASES, "det_pair_extracted.spice")).read()


def test_detector_groups_of_an_extraction():
    shapes = topology.shapes(topology.detector_groups(extracted()))
    assert shapes["main"] == ("nfet", 7.0, 1.25, 6)
    assert shapes["replica"] == ("nfet", 7.0, 1.25, 7)
    assert shapes["main_sinks"] == ("nfet", 4.0, 8.0, 5)
    assert shapes["replica_sinks"] == ("nfet", 4.0, 8.0, 5)
    assert detector.width_ratio(shapes["main"], shapes["replica"], shapes["main_sinks"], shapes["replica_sinks"]) == pytest.approx(7 / 6)


def test_detector_groups_of_a_schematic_with_swapped_halves():
    text = """.subckt det_pair vdd vss rf vgate det ref ibias
XMmain[1] vdd rf det det sky130_fd_pr__nfet_01v8 L=1.25 W=7 nf=1 mult=1 m=1
XMmain[0] vdd rf det det sky130_fd_pr__nfet_01v8 L=1.25 W=7 nf=1 mult=1 m=1
XMrep[0] vdd vgate ref ref sky130_fd_pr__nfet_01v8 L=1.25 W=7 nf=1 mult=1 m=1
XMsink_det[0] det ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 mult=1 m=1
XMsink_ref[0] ref ibias vss vss sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 mult=1 m=1
.ends det_pair
"""
    shapes = topology.shapes(topology.detector_groups(text))
    assert shapes["main"][3] == 2 and shapes["replica"][3] == 1


TAPPED = """.subckt det_pair vdd vss rf vgate det ref ibias
XMmain[0] vdd rf det det sky130_fd_pr__nfet_01v8 L=1.25 W=7 nf=1 mult=1 m=1
X3 ref vgate vdd w_n5351_n869# sky130_fd_pr__nfet_01v8 w=7 l=1.25 m=7 mult=7
XRb[1] ref rb[1] vss sky130_fd_pr__res_high_po_0p35 L=82 mult=1 m=1
XRb[2] rb[1] w_n5351_n869# vss sky130_fd_pr__res_high_po_0p35 L=82 mult=1 m=1
X7 a_1# w_n5351_n869# vss sky130_fd_pr__res_high_po_0p35 l=82
X8 a_1# a_2# vss sky130_fd_pr__res_high_po_0p35 l=82
X9 vgate a_2# vss sky130_fd_pr__res_high_po_0p35 l=82
X10 vss vss vss sky130_fd_pr__res_high_po_0p35 l=82
.ends det_pair
"""


def test_replica_tap_of_a_divider():
    share, low, high, unit = topology.replica_tap(TAPPED)
    assert (low, high) == (2, 3) and share == pytest.approx(0.4)
    assert unit.w == pytest.approx(0.35) and unit.l == pytest.approx(82)


def test_replica_tap_of_a_body_on_ref():
    assert topology.replica_tap(extracted())[:3] == (0.0, 0, 0)


def test_replica_tap_with_a_broken_divider_fails():
    with pytest.raises(netlist.NetlistError):
        topology.replica_tap(TAPPED.replace("X8 a_1# a_2#", "X8 a_1# a_3#"))


def test_continuation_lines_are_joined():
    device = next(d for d in netlist.cell_devices(extracted(), "det_pair") if d.name == "X4")
    assert device.units == 5 and device.number("ps") == pytest.approx(8.58)


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError):
        topology.detector_groups(".subckt ota a b\n.ends ota\n")


def test_mixed_units_fail():
    text = extracted().replace("X6 det rf", "X9 det rf vdd det sky130_fd_pr__nfet_01v8 w=5 l=1.25 m=1 mult=1\nX6 det rf")
    with pytest.raises(netlist.NetlistError):
        topology.shapes(topology.detector_groups(text))


def test_series_strings_from_a_shared_node():
    devices = netlist.cell_devices(open(os.path.join(CASES, "fbnet_short.spice")).read(), "fbnet")
    assert netlist.series_units(devices, "det", "inn", "sky130_fd_pr__res") == 2
    assert netlist.series_units(devices, "inn", "outp", "sky130_fd_pr__res") == 5
    with pytest.raises(netlist.NetlistError):
        netlist.series_units(devices, "det", "outn", "sky130_fd_pr__res")


def test_feedback_strings_beside_a_limiter_and_fall_sink():
    # taps, MOS devices on inn and det and a resistor of another length must not disturb the strings
    text = open(os.path.join(CASES, "fbnet_limiter.spice")).read()
    rin, rf, unit = topology.feedback_strings(text)
    assert (rin, rf) == (2, 3) and unit.l == pytest.approx(89.4)
    with pytest.raises(netlist.NetlistError):
        topology.feedback_strings(text.replace("XRf_p_3 outn rf_p_2", "XRf_p_3 outn rf_p_1"))


def test_fixed_width_from_the_model_name():
    device = netlist.Device("X28", "sky130_fd_pr__res_xhigh_po_0p35", ("a", "outn", "vss"), {"l": "340"})
    assert device.w == pytest.approx(0.35) and device.l == 340


def test_replace_units_in_a_scratch_copy():
    changed = netlist.replace_units(extracted(), "det_pair", "X3", 8)
    shapes = topology.shapes(topology.detector_groups(changed))
    assert shapes["replica"][3] == 8 and shapes["main"][3] == 6
    with pytest.raises(netlist.NetlistError):
        netlist.replace_units(extracted(), "det_pair", "X99", 8)
