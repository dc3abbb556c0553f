import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import step_check  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
DONE = "Total analysis time (seconds) = 12.5\n"


def include_text():
    with open(os.path.join(ROOT, "benches", "include", "slicer_decisions.inc")) as source:
        return source.read()


def test_earlier_deck_puts_back_the_old_breakpoints():
    deck = "* wake\n.option trtol=2\n" + include_text()
    earlier = step_check.earlier_deck(deck, "wake")
    assert ".option trtol=0.3\n" in earlier
    assert "vslicer_steps_rise" not in earlier
    assert earlier.count("vslicer_steps") == 5


def test_the_include_holds_the_present_breakpoints_once():
    assert len(step_check.PRESENT_STEPS.findall(include_text())) == 1


def test_offset_keeps_its_trtol():
    deck = "* offset\n" + include_text()
    assert ".option trtol" not in step_check.earlier_deck(deck, "offset")


@pytest.mark.parametrize("deck", ["* no breakpoints\n.option trtol=2\n", "* nothing\n"])
def test_a_deck_without_the_settings_fails(deck):
    with pytest.raises(step_check.CheckError):
        step_check.earlier_deck(deck, "wake")


def test_two_trtol_lines_fail():
    with pytest.raises(step_check.CheckError):
        step_check.earlier_deck(".option trtol=2\n.option trtol=1\n" + include_text(), "wake")


def test_log_outcome():
    figures, problem = step_check.log_outcome("step_mv = 450\n" + DONE)
    assert figures["step_mv"] == 450.0 and problem is None
    assert step_check.log_outcome("step_mv = 450\n")[1] == "the run did not finish"
    assert step_check.log_outcome("error: op_check: node x at 3 V\n" + DONE)[1].startswith("error:")


def wake_figures(**changes):
    figures = {"step_mv": 450.0, "flag_delay_us": 0.656, "lone0_bit2": 8, "lone0_bit5": 8, "lone1_bit6": 8,
               "decisions_checked": 290, "decisions_wrong": 0}
    figures.update(changes)
    return figures, None


def verdicts(rows):
    return {row[0]: row[-1] for row in rows}


def test_wake_within_tolerances():
    rows = step_check.compare_run("wake", wake_figures(step_mv=453.0, flag_delay_us=0.66), wake_figures())
    assert all(row[-1].startswith("held") for row in rows)


@pytest.mark.parametrize("changes, figure", [
    ({"step_mv": 455.0}, "step_mv"),
    ({"flag_delay_us": 0.906}, "flag_delay_us"),
    ({"lone0_bit5": 7}, "lone0_bit5"),
])
def test_wake_beyond_tolerances(changes, figure):
    rows = step_check.compare_run("wake", wake_figures(**changes), wake_figures())
    assert verdicts(rows)[figure].startswith("miss")


def test_wrong_decision_or_error_misses():
    rows = step_check.compare_run("wake", wake_figures(decisions_wrong=1), wake_figures())
    assert any(row[-1].startswith("miss") for row in rows)
    rows = step_check.compare_run("wake", (wake_figures()[0], "error: no flag"), wake_figures())
    assert any(row[-1].startswith("miss") for row in rows)


def test_missing_figure_misses():
    present = wake_figures()[0]
    del present["flag_delay_us"]
    rows = step_check.compare_run("wake", (present, None), wake_figures())
    assert verdicts(rows)["flag_delay_us"].startswith("miss")


def test_overload_stretch():
    base = {"stretch_ns": 150.0, "lone0_samples": 8, "lone1_samples": 8, "decisions_checked": 40,
            "decisions_wrong": 0}
    held = step_check.compare_run("overload", (dict(base, stretch_ns=158.0), None), (base, None))
    missed = step_check.compare_run("overload", (dict(base, stretch_ns=161.0), None), (base, None))
    assert verdicts(held)["stretch_ns"].startswith("held")
    assert verdicts(missed)["stretch_ns"].startswith("miss")


def offset_runs(values):
    return {("offset", f"s{index}"): ({"offset_mv": value, "decisions_checked": 37, "decisions_wrong": 0}, None)
            for index, value in enumerate(values)}


def test_offset_sigma():
    values = [0.1 * index for index in range(-5, 6)]
    rows = step_check.compare_offset(offset_runs(values), offset_runs([value * 1.01 for value in values]))
    assert rows[0][-1].startswith("held")
    rows = step_check.compare_offset(offset_runs(values), offset_runs([value * 1.2 for value in values]))
    assert rows[0][-1].startswith("miss")


def test_offset_lost_sample_misses():
    present = offset_runs([0.1, -0.2, 0.3])
    present[("offset", "s1")] = ({}, "error: the amplifier has not settled before the ramp")
    rows = step_check.compare_offset(present, offset_runs([0.1, -0.2, 0.3]))
    assert rows[0][-1].startswith("miss")
