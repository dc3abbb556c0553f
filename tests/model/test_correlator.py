import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from model import correlator, stream  # noqa: E402

NODE = 0xB4
FIRST_START = 159


def run(address, samples, start, en=None, ready=None, length=400):
    """flag after every clock, en and ready high from clock 0, samples from clock start."""
    q = [0] * length
    q[start:start + len(samples)] = samples
    return correlator.predict(address, en or [1] * length, ready or [1] * length, q[:length])


def rise(flags):
    return flags.index(1) if 1 in flags else None


def test_matching_frame_flags_on_sample_80():
    flags = run(NODE, stream.frame(NODE), 200)
    assert rise(flags) == 280
    assert all(flags[280:])


def test_frame_bits_are_sent_msb_first():
    assert correlator.frame_bits(0xB4) == [1, 1, 0, 1, 1, 0, 1, 0, 0, 0]
    assert correlator.frame_bits(0x01) == [1, 0, 0, 0, 0, 0, 0, 0, 1, 0]


def test_bit_votes_take_samples_3_to_5():
    samples = [0] * 80
    for s in (3, 4):
        samples[8 * 2 + s] = 1
    samples[8 * 6 + 5] = 1
    samples[8 * 7 + 0] = samples[8 * 7 + 1] = samples[8 * 7 + 2] = samples[8 * 7 + 6] = 1
    assert correlator.bit_votes(samples) == [0, 0, 1, 0, 0, 0, 0, 0, 0, 0]


def test_arming_after_hold_off_and_zero_run():
    assert rise(run(NODE, stream.frame(NODE), FIRST_START)) == FIRST_START + 80
    assert rise(run(NODE, stream.frame(NODE), FIRST_START - 1)) is None


def test_neighbours_never_flag():
    for bit in range(8):
        assert rise(run(NODE, stream.frame(NODE ^ (1 << bit)), 200)) is None
    assert rise(run(NODE ^ 1, stream.frame(NODE ^ 1), 200)) == 280


def test_zero_run_counts_from_the_last_one():
    high = [1] * 120
    assert rise(run(NODE, high + [0] * 63 + stream.frame(NODE), 0)) is None
    assert rise(run(NODE, high + [0] * 64 + stream.frame(NODE), 0)) == 184 + 80


def test_frame_under_way_at_arming_is_not_read():
    # 0x36 read from its fourth bit on looks like a frame for 0xB0
    for phase in range(8):
        assert rise(run(0xB0, stream.frame(0x36), 88 + phase, length=600)) is None
    assert rise(run(0xB0, stream.frame(0xB0), 250)) == 330


def test_back_to_back_frames_after_a_good_stop_bit():
    for stop in (6, 7, 8):
        first = stream.frame(0x36, stop_samples=stop)
        flags = run(NODE, first + stream.frame(NODE), 200, length=500)
        assert rise(flags) == 200 + len(first) + 80
    bad = stream.frame(0x36)
    bad[-8:] = [1] * 8
    assert rise(run(NODE, bad + stream.frame(NODE), 200, length=500)) is None


def test_first_of_two_frames_flags_on_its_own_sample_80():
    assert rise(run(NODE, stream.frame(NODE, stop_samples=6) + stream.frame(NODE ^ 1), 200, length=500)) == 280


def test_vote_window_decides():
    for bit in range(1, 10):
        outside = stream.frame(NODE)
        inside = stream.frame(NODE)
        for s in (0, 1, 2, 6, 7):
            outside[8 * bit + s] ^= 1
        for s in (3, 5):
            inside[8 * bit + s] ^= 1
        assert rise(run(NODE, outside, 200)) == 280
        assert rise(run(NODE, inside, 200)) is None


def test_flag_held_until_en_or_ready_falls():
    for pin in ("en", "ready"):
        low = [1] * 300 + [0] * 5 + [1] * 95
        flags = run(NODE, stream.frame(NODE), 200, **{pin: low})
        assert flags[280:300] == [1] * 20
        assert flags[300:] == [0] * 100


def test_reset_until_en_and_ready_are_both_high():
    ready = [0] * 100 + [1] * 500
    early = run(NODE, stream.frame(NODE), 100 + FIRST_START - 1, ready=ready, length=600)
    assert rise(early) is None
    late = run(NODE, stream.frame(NODE), 100 + FIRST_START, ready=ready, length=600)
    assert rise(late) == 100 + FIRST_START + 80


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        correlator.predict(NODE, [1, 1], [1, 1], [0, 2])
    with pytest.raises(ValueError):
        correlator.predict(NODE, [1, 1], [1, 1], [0, None])
    with pytest.raises(ValueError):
        correlator.predict(NODE, [1, 1], [1], [0, 0])
    with pytest.raises(ValueError):
        correlator.Correlator(0x100)
    with pytest.raises(TypeError):
        correlator.predict(NODE, [1, 1], [1, 1])
