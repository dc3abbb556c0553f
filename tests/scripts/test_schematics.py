import importlib
import os
import sys

import pytest

SCHEMATIC = os.path.join(os.path.dirname(__file__), "..", "..", "schematic")
sys.path.insert(0, SCHEMATIC)
import xsch  # noqa: E402


@pytest.mark.parametrize("name", ["reference"])
def test_committed_schematic_is_generated(name):
    cell = importlib.import_module(name).build()
    with open(os.path.join(SCHEMATIC, f"{name}.sch")) as committed:
        assert committed.read() == cell.schematic()
    with open(os.path.join(SCHEMATIC, f"{name}.sym")) as committed:
        assert committed.read() == cell.symbol()


def test_junction_areas_follow_fingers():
    params = xsch.mos_params("nfet", 4.0, 0.5, nf=2)
    # two fingers of 2 um: one shared drain, two outer sources
    assert float(params["ad"]) == pytest.approx(1 * 2.0 * 0.29)
    assert float(params["as"]) == pytest.approx(2 * 2.0 * 0.29)
    assert float(params["pd"]) == pytest.approx(2 * (2.0 + 0.29))
