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


@pytest.mark.parametrize("frame, figures, verdict", [
    ("0xB4", {"flag_peak_frac": 1.0, "flag_delay_us": 0.41}, "woke"),
    ("0xB4", {"flag_peak_frac": 1.0, "flag_delay_us": 1.2}, "woke, a miss"),
    ("0xB4", {"flag_peak_frac": 0.0}, "no flag, a miss"),
    ("0x88", {"flag_peak_frac": 1.0, "flag_delay_us": 0.41}, "flag rose, a false wake-up"),
    ("0x88", {"flag_peak_frac": 0.0}, "no flag"),
    ("0x88", {}, "no figure"),
])
def test_input_range_verdicts(frame, figures, verdict):
    assert sweep.range_verdict(frame, figures) == verdict


def test_stretch_twins_swap_the_false_wake_deck():
    deck = open(os.path.join(sweep.ROOT, "benches", "false_wake.sp")).read()
    for substitutions in sweep.STRETCH_TWINS.values():
        text = sweep.substitute(deck, {"amp_gate=400m": "amp_gate=600m", **substitutions})
        assert "amp_gate=600m" in text


def write_sample(spec, run, text):
    folder = spec / "offset" / run
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.log").write_text(text)


def test_sample_outcome_takes_the_figure_or_the_first_error():
    assert sweep.sample_outcome("offset_mv = -0.25\ndecisions_wrong = 0\n", "offset_mv") == (-0.25, None)
    assert sweep.sample_outcome("offset_mv = 1.2\nerror: 1 of 37 slicer decisions disagree\n", "offset_mv") == \
        (None, "error: 1 of 37 slicer decisions disagree")
    assert sweep.sample_outcome("threshold_mv = 6.8\n", "offset_mv") == (None, "no offset_mv printed")
    assert sweep.sample_outcome("", "offset_mv") == (None, "no offset_mv printed")


def test_sample_runs_group_by_corner_and_temperature(tmp_path):
    spec = tmp_path / "spec"
    write_sample(spec, "ss_cold_temp_-40.0_sample_10001",
                 "cm_error_mv = -3.5\noffset_mv = 1.0\ndecisions_checked = 37\ndecisions_wrong = 0\n")
    write_sample(spec, "ss_cold_temp_-40.0_sample_10002", "offset_mv = -1.0\n")
    write_sample(spec, "ss_cold_temp_85.0_sample_10001",
                 "cm_error_mv = -67.2\nerror: op_check: 2 of 384 nodes lie beyond the rails\n")
    write_sample(spec, "ss_cold_temp_85.0_sample_10002", None)
    write_sample(spec, "not_a_sample", "offset_mv = 9\n")
    sets = sweep.sample_runs(str(spec), "offset_mv", "cm_error_mv")
    assert sets[("ss_cold", -40.0)] == [(10001, 1.0, None, (37, 0), -3.5), (10002, -1.0, None, None, None)]
    assert sets[("ss_cold", 85.0)] == [(10001, None, "error: op_check: 2 of 384 nodes lie beyond the rails", None, -67.2),
                                       (10002, None, "no run log", None, None)]
    assert sweep.sample_statistics(run[1] for run in sets[("ss_cold", -40.0)]) == (0.0, pytest.approx(2 ** 0.5), 2)
    assert sweep.sample_statistics(run[1] for run in sets[("ss_cold", 85.0)]) == (None, None, 0)
    assert sweep.sample_statistics(run[4] for run in sets[("ss_cold", -40.0)]) == (None, None, 1)
    assert sweep.sample_runs(str(spec), "offset_mv")[("ss_cold", -40.0)][0] == (10001, 1.0, None, (37, 0), None)


def test_per_sample_table_puts_each_set_beside_the_others():
    sets = {"tt 27": {10001: (10001, 0.5, None, None, -2.0), 10002: (10002, None, "error", None, -66.8)},
            "ss_cold -40": {10001: (10001, -0.25, None, None, 1.5)}}
    header, rows = sweep.per_sample_table(sets)
    assert header == ["sample", "tt 27 offset", "tt 27 cm", "ss_cold -40 offset", "ss_cold -40 cm"]
    assert rows == [[10001, "0.5", "-2", "-0.25", "1.5"], [10002, "none", "-66.8", "-", "-"]]


def test_sample_runs_fail_without_runs(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.sample_runs(str(tmp_path / "spec"), "offset_mv")
    (tmp_path / "spec" / "offset").mkdir(parents=True)
    with pytest.raises(sweep.SweepError):
        sweep.sample_runs(str(tmp_path / "spec"), "offset_mv")


SHOW_LOG = """devices at 20 mV
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xfb.xmlo[1].msky13 m.xfb.xmlo[0].msky13 m.xota.x4.msky130_fd
      model xfb.xmlo[1]:nshort_ xfb.xmlo[0]:nshort_ xota.x4:pshort_mode
        vds              0.31              0.31             -0.42
      vdsat             0.049             0.049            -0.061
         id           2.0e-12           3.0e-12          -7.0e-06
     device m.xota.x14.msky130_f m.xfb.xmfo[0].msky13 m.xfb.xmlm[0].msky13
      model xota.x14:pshort_mo xfb.xmfo[0]:nshort_ xfb.xmlm[0]:nshort_
        vds                 0              0.30              0.31
      vdsat            -0.055             0.049             0.049
         id                 0           4.0e-12           1.0e-12
devices at 550 mV
     device m.xota.x4.msky130_fd m.xota.x31.msky130_f m.xota.x14.msky130_f m.xfb.xmlo[0].msky13 m.xfb.xmfo[0].msky13
        vds             -0.30              0.12                 0              0.25              0.20
      vdsat            -0.061              0.07            -0.055              0.08              0.09
         id          -7.0e-06           4.5e-06                 0           1.5e-06           5.0e-06
end of devices
"""


def test_show_tables_give_currents_and_the_least_saturation_margin():
    low = sweep.show_tables(SHOW_LOG, "devices at 20 mV", "devices at 550 mV")
    high = sweep.show_tables(SHOW_LOG, "devices at 550 mV", "end of devices")
    assert len(low) == 6 and len(high) == 5
    assert sweep.current_of(low, "m.xfb.xmlo") == pytest.approx(5e-12)
    assert sweep.current_of(low, "m.xfb.xmfo") == pytest.approx(4e-12)
    assert sweep.current_of(low, "m.xfb.xmlm") == pytest.approx(1e-12)
    # x14 has no Vds and x4 is taken as triode by design, so x31 at 50 mV is the least margin
    rest = [dict(device) for device in high]
    rest[0]["vds"] = -0.01
    margin, name = sweep.smallest_saturation_margin(high, "m.xota.", rest)
    assert margin == pytest.approx(0.05) and name.startswith("m.xota.x31")
    margin, name = sweep.smallest_saturation_margin(high, "m.xota.", high)
    assert margin == pytest.approx(0.05) and name.startswith("m.xota.x31")
    high[1]["vds"] = 0.0
    with pytest.raises(sweep.SweepError):
        sweep.smallest_saturation_margin(high, "m.xota.", rest[:2])


def test_show_tables_fail_on_missing_or_garbled_tables():
    with pytest.raises(sweep.SweepError):
        sweep.show_tables(SHOW_LOG, "devices at 20 mV", "no such marker")
    with pytest.raises(sweep.SweepError):
        sweep.show_tables("devices at 20 mV\ndevices at 550 mV\n", "devices at 20 mV", "devices at 550 mV")
    with pytest.raises(sweep.SweepError):
        sweep.show_tables(SHOW_LOG.replace("0.31              0.31", "0.31              nan?"),
                          "devices at 20 mV", "devices at 550 mV")
    with pytest.raises(sweep.SweepError):
        sweep.show_tables(SHOW_LOG.replace("         id           2.0e-12           3.0e-12          -7.0e-06\n", ""),
                          "devices at 20 mV", "devices at 550 mV")
    high = sweep.show_tables(SHOW_LOG, "devices at 550 mV", "end of devices")
    with pytest.raises(sweep.SweepError):
        sweep.current_of(high, "m.xfb.xmzz")


def test_collected_case_needs_a_finished_run(tmp_path):
    case = sweep.Case("twin_400mv", "benches/false_wake.sp", "ss_cold")
    assert sweep.finished_case(str(tmp_path), case)["not_run"]
    log = tmp_path / "runs" / "twin_400mv_ss_cold" / "spec" / "twin_400mv" / "ss_cold" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("flag_peak_frac = 0\n")
    assert sweep.finished_case(str(tmp_path), case)["not_run"]
    log.write_text("flag_peak_frac = 0\nTotal analysis time (seconds) = 400\n")
    assert sweep.finished_case(str(tmp_path), case)["figures"] == {"flag_peak_frac": 0.0}


def test_worst_phases_per_set():
    cases = [sweep.Case(f"phase{step}_60mv", "benches/wake.sp", "tt") for step in range(3)]
    cases.append(sweep.Case("phase0_50mv", "benches/wake50.sp", "ss_cold"))
    results = {case.label + "@" + case.corner: {"figures": {"flag_delay_us": 0.4 + 0.1 * index}}
               for index, case in enumerate(cases)}
    results["phase0_50mv@ss_cold"] = {"figures": {}}
    rows = sweep.worst_phases(cases, results)
    assert rows[0] == ["60 mV", "tt", "0.6", "phase2_60mv", "0.4", "3 of 3 run"]
    assert rows[1] == ["50 mV", "ss_cold", "none", "", "none", "0 of 1 run"]


def test_worst_phases_leave_out_cases_not_run():
    cases = [sweep.Case(f"phase{step}_50mv", "benches/wake50.sp", "ss_hot_low") for step in range(3)]
    results = {case.label + "@" + case.corner: {"figures": {"flag_delay_us": 0.9}} for case in cases}
    results["phase2_50mv@ss_hot_low"] = {"figures": {}, "not_run": True}
    assert sweep.worst_phases(cases, results)[0][-1] == "2 of 2 run"


def test_overload_levels_scale_the_deck_and_its_calibration():
    with open(os.path.join(sweep.ROOT, "benches", "overload.sp")) as source:
        deck = source.read()
    text = sweep.substitute(deck, sweep.overload_substitutions(1300))
    assert ".param tcar=2.5n amp_gate=1300m emf_cal=260m tbits=5u" in text
    assert "emf_cal=120m" in sweep.substitute(deck, sweep.overload_substitutions(600))
    for name in sweep.OVERLOAD_FIGURES:
        assert f'echo "{name} = $&{name}"' in deck


@pytest.mark.parametrize("figures, verdict", [
    ({"lone0_samples": 7, "lone1_samples": 8}, "holds"),
    ({"lone0_samples": 5, "lone1_samples": 6}, "holds"),
    ({"lone0_samples": 4, "lone1_samples": 8}, "lone 0 under 5"),
    ({"lone0_samples": 2, "lone1_samples": 5}, "lone 0 under 5, lone 1 under 6"),
    ({"settle_cm_mv": 91.0, "settle_ones": 4}, "no lone-bit count"),
    ({"lone0_samples": 8}, "no lone-bit count"),
])
def test_overload_verdicts(figures, verdict):
    assert sweep.overload_verdict(figures, 5, 6) == verdict


def test_overload_bars_come_from_the_rows():
    assert sweep.row_minimum("overload_lone0") >= 1
    with pytest.raises(sweep.SweepError):
        sweep.row_minimum("no_such_row")
    # a row with a max alone gives no bar
    with pytest.raises(sweep.SweepError):
        sweep.row_minimum("reject_false_wake")


def test_first_error_skips_ordinary_lines():
    log = "settle_cm_mv = 5.3\nthe chain has not settled before the bits\nerror: det has not settled\nError: x\n"
    assert sweep.first_error(log) == "error: det has not settled"
    assert sweep.first_error("lone0_samples = 7\n") is None
