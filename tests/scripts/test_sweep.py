import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import sweep  # noqa: E402


def test_figures_take_the_last_value_of_each_name():
    log = "step_mv = 15.97\nnoise line = x\nthreshold_mv = 6.87\nstep_mv = 16.5\n  flag_delay_us = -2.5e-1  \n"
    assert sweep.read_figures(log) == {"step_mv": 16.5, "threshold_mv": 6.87, "flag_delay_us": -0.25}


@pytest.mark.parametrize("log", ["", "t_flag = not found\n", "offset_mv 0.3\n", "= 4\n"])
def test_garbled_or_missing_figures_give_nothing(log):
    assert sweep.read_figures(log) == {}


def test_threshold_below_half_step_sets_the_lower_margin():
    theta, lower, upper, smaller = sweep.threshold_margins(16.0, 6.0, 1.0)
    assert theta == pytest.approx(0.375)
    assert (lower, upper, smaller) == pytest.approx((6.0, 10.0, 6.0))


def test_threshold_above_half_step_sets_the_upper_margin():
    theta, lower, upper, smaller = sweep.threshold_margins(10.0, 7.0, 0.5)
    assert theta == pytest.approx(0.7)
    assert (lower, upper, smaller) == pytest.approx((14.0, 6.0, 6.0))


@pytest.mark.parametrize("step, sigma", [(0.0, 1.0), (-5.0, 1.0), (10.0, 0.0)])
def test_margins_refuse_a_missing_step_or_sigma(step, sigma):
    with pytest.raises(sweep.SweepError):
        sweep.threshold_margins(step, 3.0, sigma)


def test_substitution_must_find_its_text():
    deck = ".param tframe=60.014u amp_gate=60m\nlet tframe = 60.014u\n"
    changed = sweep.substitute(deck, {"tframe=60.014u": "tframe=60.045u", "let tframe = 60.014u": "let tframe = 60.045u"})
    assert changed == ".param tframe=60.045u amp_gate=60m\nlet tframe = 60.045u\n"
    with pytest.raises(sweep.SweepError):
        sweep.substitute(deck, {"amp_gate=50m": "amp_gate=40m"})


def test_corner_block_names_its_passives():
    block = sweep.corner_block("ff_rc_high_hot", "ff", 1.98, 85, "high")
    assert 'process = "ff"' in block and "temp = 85" in block and 'res = "high"' in block and 'cap = "high"' in block
    assert "res" not in sweep.corner_block("tt_p27", "tt", 1.8, 27, None)


def test_config_of_unchanged_decks_goes_into_a_new_folder(tmp_path):
    # a sweep of benches run as they stand writes no deck copy, so the folder must be made for the config alone
    folder = tmp_path / "sweeps" / "crossings"
    cases = [sweep.Case("ota_ol", "benches/ota_ol.sp", "ss_cold_high")]
    path = sweep.write_config(str(folder), cases, {"ss_cold_high": ("ss", 1.98, -40, None)})
    with open(path) as written:
        text = written.read()
    assert text.startswith("# Written by scripts/sweep.py") and 'name = "ss_cold_high"' in text
    assert not (folder / "decks").exists()


def test_offset_deck_takes_the_slow_ramp_and_fbnet_sensing():
    # the fbnet-current and margins sweeps rewrite the offset deck as it stands, so an edit
    # of the deck that drops one of their anchors must fail here rather than in a long sweep
    with open(os.path.join(sweep.ROOT, "benches", "offset.sp")) as source:
        deck = source.read()
    slow = sweep.substitute(deck, sweep.SLOW_OFFSET)
    assert "pwl(0 0 2u 0 4u 4m 36u 10m)" in slow and "tran 50n 36u" in slow
    assert slow.index(".options reltol=1e-4") < slow.index(".control")
    removed = sweep.substitute(deck, {**sweep.SLOW_OFFSET, **sweep.FBNET_SENSED, **sweep.FBNET_REMOVED})
    assert "xfb det_fb ref_fb inp inn outp outn 0 vdd ibias_fb fbnet" in removed
    assert "bfb_det det 0 i = -i(vfb_det)" in removed
    assert 'echo "sink_na = $&sink_na"' in removed and "gate_threshold_mv" in removed
