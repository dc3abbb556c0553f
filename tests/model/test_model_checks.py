import io
import os

import pytest

from conftest import CASES
from model import offset, ratio_check, spice_io, tables, topology


def test_one_more_replica_unit():
    text = open(os.path.join(CASES, "det_pair_extracted.spice")).read()
    changed, old_ratio, new_ratio = ratio_check.one_more_replica_unit(text)
    assert (old_ratio, new_ratio) == (pytest.approx(7 / 6), pytest.approx(8 / 6))
    assert topology.shapes(topology.detector_groups(changed))["replica"][3] == 8


def test_replica_of_separate_units_is_refused():
    text = open(os.path.join(CASES, "det_pair_extracted.spice")).read().replace(
        "X6 det rf", "X8 ref vgate vdd ref sky130_fd_pr__nfet_01v8 w=7 l=1.25 m=1 mult=1\nX6 det rf")
    with pytest.raises(ratio_check.CheckError):
        ratio_check.one_more_replica_unit(text)


def test_slow_copy_needs_the_bench_ramp(tmp_path):
    nominal = tmp_path / "nominal"
    nominal.mkdir()
    (nominal / "run.sp").write_text("* offset\nvramp lp_ramp vgate dc 0 pwl(0 0 2u 0 12u 16m)\ntran 50n 10u 0 50n\n.end\n")
    with pytest.raises(ratio_check.CheckError):
        ratio_check.slow_copy(str(nominal), str(tmp_path / "slow"))


def test_relative_miss_in_both_directions():
    assert ratio_check.relative_miss(6.2, 6.0) == pytest.approx(1 / 30)
    assert ratio_check.relative_miss(5.8, 6.0) == pytest.approx(-1 / 30)
    with pytest.raises(ratio_check.CheckError):
        ratio_check.relative_miss(1.0, 0.0)


def model_log(**skip):
    lines = [f"offset_{offset.group_key(group)}_mv = {0.1 * (k + 1):.3f}  (model)" for k, group in enumerate(offset.GROUPS)]
    lines += [f"offset_share_{offset.group_key(group)}_pct = {10.0 * (k + 1):.1f}  (model)" for k, group in enumerate(offset.GROUPS)]
    lines += ["offset_sigma_mv = 0.95  (model)", "temperature_c = 27  (corner temperature)"]
    return "\n".join(line for line in lines if line.split()[0] not in skip) + "\n"


def test_shares_table_lists_every_group():
    out = io.StringIO()
    tables.shares(model_log(), out)
    text = out.getvalue()
    for group in offset.GROUPS:
        assert group in text
    assert "0.950" in text


def test_shares_table_without_a_group_fails():
    with pytest.raises(spice_io.SpiceError):
        tables.shares(model_log(offset_slicer_mv=True), io.StringIO())


CHAIN_LOG = """detector_n = 2.01
temperature_c = 27
threshold_mv = 7.73
closed_loop_gain = 29.7
offset_sigma_mv = 0.95
noise_uv = 91
detector_loading = 0.955
"""
STRETCH_LOG = """stretch_step_100mv_mv = 38.2
stretch_step_200mv_mv = 113.7
stretch_step_600mv_mv = 466.9
stretch_100mv_ns = 356.7
stretch_200mv_ns = 180.8
stretch_600mv_ns = 149.7
"""


def test_chain_from_a_model_log_with_its_stretch():
    chain = tables.chain_from(CHAIN_LOG + STRETCH_LOG)
    assert chain.threshold == pytest.approx(7.73e-3)
    assert chain.stretch.steps == pytest.approx((38.2e-3, 113.7e-3, 466.9e-3))
    assert chain.stretch.of(0.1137, chain.threshold) == pytest.approx(180.8e-9)


def test_chain_without_its_stretch_only_when_asked():
    assert tables.chain_from(CHAIN_LOG, stretch=False).stretch.steps == ()
    with pytest.raises(spice_io.SpiceError):
        tables.chain_from(CHAIN_LOG)
