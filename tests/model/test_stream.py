import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", ".."))
from model import correlator, stream  # noqa: E402

NODE = 0xB4


def text(samples):
    return "".join(map(str, samples))


def runs(samples):
    """(level, length) of each run"""
    found = []
    for sample in samples:
        if found and found[-1][0] == sample:
            found[-1][1] += 1
        else:
            found.append([sample, 1])
    return [tuple(run) for run in found]


def test_wake_frame_at_eight_samples_a_bit():
    assert text(stream.frame(NODE)) == "1" * 16 + "0" * 8 + "1" * 16 + "0" * 8 + "1" * 8 + "0" * 24


def test_phase_and_lead_put_the_first_one():
    for phase in range(8):
        samples = stream.frame(NODE, phase=phase, lead=16)
        assert samples.index(1) == 16 + phase
        assert len(samples) == 16 + phase + 80


def test_short_stop_bit():
    samples = stream.frame(NODE, stop_samples=6, tail=3)
    assert len(samples) == 72 + 6 + 3


def test_strong_carrier_stretches_ones():
    # lone 0s in bits 2 and 5, lone 1 in bit 6
    assert runs(stream.frame(NODE, widen=3)) == [(1, 19), (0, 5), (1, 19), (0, 5), (1, 11), (0, 21)]
    assert runs(stream.frame(NODE, widen=-3)) == [(1, 13), (0, 11), (1, 13), (0, 11), (1, 5), (0, 27)]


def test_stretch_runs_into_the_tail():
    # 0x01: the last address bit is a lone 1 before the stop bit
    samples = stream.frame(0x01, widen=2, tail=4)
    assert text(samples[56:]) == "0" * 8 + "1" * 10 + "0" * 10


def test_flips_are_seeded_single_samples():
    clean = stream.frame(NODE, tail=20000)
    noisy = stream.draw(NODE, flip_probability=0.05, seed=11, tail=20000)
    assert noisy == stream.draw(NODE, flip_probability=0.05, seed=11, tail=20000)
    assert noisy != stream.draw(NODE, flip_probability=0.05, seed=12, tail=20000)
    rate = sum(a != b for a, b in zip(clean, noisy)) / len(clean)
    assert 0.045 < rate < 0.055
    assert stream.draw(NODE, flip_probability=0.0, seed=3) == stream.frame(NODE)
    assert stream.draw(NODE, flip_probability=1.0, seed=3) == [1 - s for s in stream.frame(NODE)]


def test_stretched_frames_still_wake():
    for widen in range(-3, 4):
        q = [0] * 200 + stream.frame(NODE, widen=widen) + [0] * 20
        flags = correlator.predict(NODE, [1] * len(q), [1] * len(q), q)
        assert flags.index(1) == 280


@pytest.mark.parametrize("arguments", [
    {"phase": 8}, {"phase": -1}, {"phase": 1.5}, {"widen": 8}, {"widen": -8},
    {"stop_samples": 0}, {"stop_samples": 9}, {"lead": -1}, {"tail": None},
])
def test_garbled_frame_arguments_fail(arguments):
    with pytest.raises(ValueError):
        stream.frame(NODE, **arguments)


@pytest.mark.parametrize("probability, seed", [(1.5, 0), (-0.1, 0), ("0.1", 0), (None, 0), (0.1, None), (0.1, "7")])
def test_garbled_noise_arguments_fail(probability, seed):
    with pytest.raises(ValueError):
        stream.draw(NODE, flip_probability=probability, seed=seed)


def test_address_must_be_a_byte():
    with pytest.raises(ValueError):
        stream.frame(0x1B4)


def test_flipped_by_level_inverts_only_the_ones_at_certainty():
    samples = [1, 0, 1, 1, 0, 0]
    assert stream.flipped_by_level(samples, 1.0, 0.0, seed=3) == [0, 0, 0, 0, 0, 0]
    assert stream.flipped_by_level(samples, 0.0, 1.0, seed=3) == [1, 1, 1, 1, 1, 1]


def test_flipped_by_level_rejects_a_garbled_chance():
    with pytest.raises(ValueError):
        stream.flipped_by_level([1, 0], 1.5, 0.0, seed=1)
    with pytest.raises(ValueError):
        stream.flipped_by_level([1, 0], 0.1, "0.1", seed=1)


def test_level_flips_follow_the_offset_sign():
    from model import predict
    chain = predict.Chain(n=2.0, temp_c=27, threshold=6.5e-3, closed_loop_gain=30, offset_sigma=1e-3,
                          noise_sigma=0.1e-3)
    step = chain.step(60e-3)
    # threshold moved up to the step: half of the 1s read wrong, no 0 does
    one_wrong, zero_wrong = stream.level_flips(chain, 60e-3, step - chain.threshold)
    assert abs(one_wrong - 0.5) < 1e-9 and zero_wrong < 1e-12
    # threshold moved down to the idle level: half of the 0s read wrong, no 1 does
    one_wrong, zero_wrong = stream.level_flips(chain, 60e-3, -chain.threshold)
    assert abs(zero_wrong - 0.5) < 1e-9 and one_wrong < 1e-12
