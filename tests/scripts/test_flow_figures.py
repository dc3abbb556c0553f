import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import flow_figures  # noqa: E402

LAYOUT = {"drc_markers": "2", "antenna_nets": "1", "unrouted_nets": "0", "cells": "187",
          "cell_area_um2": "1889.3", "die_area_um2": "4815.0"}


def corner(name, setup, hold, **extra):
    values = {"corner": name, "setup_slack_ns": str(setup), "hold_slack_ns": str(hold), "setup_endpoints": "68",
              "constraint_lines": "0", "slew_violations": "0", "capacitance_violations": "0"}
    values.update({key: str(value) for key, value in extra.items()})
    return values


def write(folder, name, values):
    (folder / f"{name}.txt").write_text("".join(f"{key} {value}\n" for key, value in values.items()))


@pytest.fixture
def folder(tmp_path):
    write(tmp_path, "layout", LAYOUT)
    write(tmp_path, "slow", corner("slow", 8.96, 0.68, slew_violations=1))
    write(tmp_path, "fast", corner("fast", 9.57, 0.18, capacitance_violations=2))
    write(tmp_path, "typical", corner("typical", 9.36, 0.31, power_w="8.82e-06"))
    return tmp_path


def test_known_figures(folder):
    found = dict(flow_figures.flow_figures(folder))
    assert found["route_violations"] == 3
    assert found["setup_slack_ns"] == pytest.approx(8.96)
    assert found["hold_slack_ns"] == pytest.approx(0.18)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.68)
    assert found["electrical_violations"] == 3
    assert found["power_uw"] == pytest.approx(8.82)
    assert found["cell_count"] == 187


@pytest.mark.parametrize("slow, fast", [((1.0, 0.5), (2.0, 0.2)), ((2.0, 0.2), (1.0, 0.5))])
def test_worst_corner_in_either_order(folder, slow, fast):
    write(folder, "slow", corner("slow", *slow))
    write(folder, "fast", corner("fast", *fast))
    found = dict(flow_figures.flow_figures(folder))
    assert found["setup_slack_ns"] == pytest.approx(1.0)
    assert found["hold_slack_ns"] == pytest.approx(0.2)


def test_negative_slack_is_kept(folder):
    write(folder, "fast", corner("fast", 9.0, -0.05))
    assert dict(flow_figures.flow_figures(folder))["hold_slack_ns"] == pytest.approx(-0.05)


@pytest.mark.parametrize("name, values", [
    ("slow", corner("slow", 1e30, 0.5)),
    ("fast", corner("fast", 1.0, "nan")),
    ("fast", corner("fast", 1.0, "lots")),
    ("slow", corner("slow", 1.0, 0.5, constraint_lines=2)),
    ("slow", corner("slow", 1.0, 0.5, setup_endpoints=0)),
    ("fast", corner("slow", 1.0, 0.5)),
    ("typical", corner("typical", 1.0, 0.5)),
    ("typical", corner("typical", 1.0, 0.5, power_w=0)),
    ("layout", {key: value for key, value in LAYOUT.items() if key != "unrouted_nets"}),
    ("layout", dict(LAYOUT, drc_markers="1.5")),
])
def test_bad_input_fails(folder, name, values):
    write(folder, name, values)
    with pytest.raises(flow_figures.CheckError):
        flow_figures.flow_figures(folder)


def test_garbled_line_fails(folder):
    (folder / "slow.txt").write_text("corner slow\nsetup_slack_ns\n")
    with pytest.raises(flow_figures.CheckError):
        flow_figures.flow_figures(folder)


def test_missing_corner_fails(folder):
    os.remove(folder / "fast.txt")
    with pytest.raises(flow_figures.CheckError):
        flow_figures.flow_figures(folder)


def test_main_prints_nothing_on_failure(folder, capsys):
    assert flow_figures.main(["flow_figures.py", str(folder)]) == 0
    assert "hold_slack_ns = 0.1800" in capsys.readouterr().out
    os.remove(folder / "layout.txt")
    assert flow_figures.main(["flow_figures.py", str(folder)]) == 1
    assert capsys.readouterr().out == ""
