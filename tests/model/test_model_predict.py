import math

import pytest
from scipy.stats import norm

from model import detector, predict


def flat(stretch):
    """A stretch that is the same at every step above the threshold."""
    return predict.Stretch((7.0e-3, 10.0), (stretch, stretch))


def chain(**changes):
    values = dict(n=2.0, temp_c=27.0, threshold=6.9e-3, closed_loop_gain=29.8, offset_sigma=0.95e-3, noise_sigma=0.09e-3)
    values.update(changes)
    return predict.Chain(**values)


def test_margins_and_the_smaller_one_in_both_orders():
    lower, upper = predict.margins(6e-3, 16e-3, 1e-3)
    assert (lower, upper) == (pytest.approx(6.0), pytest.approx(10.0))
    assert predict.smaller_margin(lower, upper) == (pytest.approx(6.0), "lower")
    assert predict.smaller_margin(9.0, 4.0) == (4.0, "upper")
    assert predict.smaller_margin(4.0, 9.0) == (4.0, "lower")


def test_margins_need_a_sigma():
    with pytest.raises(predict.PredictionError):
        predict.margins(6e-3, 16e-3, 0.0)


def test_frame_of_the_address():
    assert predict.frame_bits(0xB4) == [1, 1, 0, 1, 1, 0, 1, 0, 0, 0]
    assert predict.frame_bits(0xB5) == [1, 1, 0, 1, 1, 0, 1, 0, 1, 0]
    with pytest.raises(predict.PredictionError):
        predict.frame_bits(0x1B4)


def test_sample_error_and_its_sign():
    assert predict.sample_error(1, 16e-3, 6e-3, 0.0, 2e-3) == pytest.approx(norm.sf(5.0))
    assert predict.sample_error(0, 16e-3, 6e-3, 0.0, 2e-3) == pytest.approx(norm.sf(3.0))
    assert predict.sample_error(0, 16e-3, 6e-3, 2e-3, 2e-3) == pytest.approx(norm.sf(4.0))
    assert predict.sample_error(1, 16e-3, 6e-3, 2e-3, 2e-3) == pytest.approx(norm.sf(4.0))
    with pytest.raises(predict.PredictionError):
        predict.sample_error(1, 16e-3, 6e-3, 0.0, 0.0)


def test_majority_of_three():
    assert predict.bit_error(0.5) == pytest.approx(0.5)
    assert predict.bit_error(1e-3) == pytest.approx(3e-6, rel=1e-2)


def test_slicer_step_is_inverted_and_scaled():
    model = chain()
    assert model.slicer_step(60e-3) == pytest.approx(-29.8 * detector.conversion_step(60e-3, 2.0, 27.0))


def test_miss_probability_with_a_large_offset_is_the_offset_tail():
    model = chain(noise_sigma=1e-6, offset_sigma=2e-3)
    step = model.step(60e-3)
    expected = norm.sf((step - 6.9e-3) / 2e-3) + norm.sf(6.9e-3 / 2e-3)
    assert predict.miss_probability(model, 60e-3) == pytest.approx(expected, rel=0.02)


def test_miss_probability_falls_with_the_carrier():
    model = chain()
    curve = predict.miss_curve(model, [40e-3, 50e-3, 60e-3])
    assert curve[0][1] > curve[1][1] > curve[2][1]
    assert curve[0][1] > 0.1


def test_false_wakes_are_rarer_than_misses():
    model = chain()
    assert predict.false_wake_idle(model) < predict.miss_probability(model, 60e-3)
    assert 0 < predict.false_wake_neighbour(model, 60e-3) < 1e-9


def test_wake_level_with_little_noise_meets_three_sigmas():
    model = chain(noise_sigma=1e-6)
    level = predict.wake_level(model)
    assert model.step(level) == pytest.approx(6.9e-3 + 3 * 0.95e-3, rel=1e-3)
    assert predict.wake_level(chain(noise_sigma=1e-6, offset_sigma=1.5e-3)) > level


def test_wake_level_of_a_chain_with_no_threshold_fails():
    with pytest.raises(predict.PredictionError):
        predict.wake_level(chain(threshold=-5e-3))


def test_stretch_between_measured_steps():
    stretch = predict.stretch_points([0.05, 0.2, 0.4], [400e-9, 150e-9, 100e-9], 0.01)
    assert stretch.of(0.05, 0.01) == pytest.approx(400e-9)
    assert stretch.of(0.03, 0.01) == pytest.approx(200e-9)
    assert stretch.of(0.3, 0.01) == pytest.approx(125e-9)
    assert stretch.of(0.9, 0.01) == pytest.approx(100e-9)
    assert stretch.of(0.005, 0.01) == 0.0
    assert predict.Stretch().of(0.3, 0.01) == 0.0


@pytest.mark.parametrize("steps, stretches", [([], []), ([0.1, 0.2], [1e-7, float("nan")]), ([0.2, 0.1], [1e-7, 2e-7]),
                                              ([5e-3, 0.1], [1e-7, 2e-7]), ([0.1], [1e-7, 2e-7])])
def test_stretch_needs_rising_steps_above_threshold(steps, stretches):
    with pytest.raises(predict.PredictionError):
        predict.stretch_points(steps, stretches, 6.9e-3)


def test_stretch_error_over_the_phase():
    assert predict.stretch_error(0.0) == 0.0
    assert predict.stretch_error(1.0e-6) == 0.0
    assert predict.stretch_error(1.125e-6) == pytest.approx(0.5)
    assert predict.stretch_error(2.0e-6) == 1.0
    assert predict.stretch_error(-0.75e-6) == 0.0
    assert predict.stretch_error(-0.875e-6) == pytest.approx(0.5)


def test_stretch_misses_the_frame_once():
    long = chain(stretch=flat(1.125e-6))
    assert predict.miss_given_offset(long, 60e-3, 0.0) == pytest.approx(0.5, abs=1e-6)
    assert predict.miss_probability(chain(stretch=flat(2e-6)), 60e-3) == pytest.approx(1.0)


def test_stretched_reading_of_the_twin_frames():
    assert predict.stretched_address(0x88) == 0xCC
    assert predict.stretched_address(0x94) == 0xDE
    assert predict.stretched_address(0x00) == 0x80
    with pytest.raises(predict.PredictionError):
        predict.false_wake_stretched(chain(), 0.4, 0x89)


def test_false_wake_of_a_stretched_twin():
    assert predict.false_wake_stretched(chain(), 0.4, 0x88) == 0.0
    assert predict.false_wake_stretched(chain(stretch=flat(2.0e-6)), 0.4, 0x88) == 1.0
    assert predict.false_wake_stretched(chain(stretch=flat(1.1e-6)), 0.4, 0x88) == pytest.approx(0.4)
    assert predict.false_wake_stretched(chain(stretch=flat(3.0e-6)), 0.4, 0x88) == 0.0


def test_range_level_where_the_stretch_reaches_three_samples():
    model = chain(stretch=predict.Stretch((0.1069, 0.5069), (0.0, 1.5e-6)))
    level = predict.range_level(model)
    assert model.step(level) == pytest.approx(0.1069 + 0.2, rel=1e-4)
    assert predict.range_level(chain()) == 1.0
    hump = chain(stretch=predict.Stretch((0.1069, 0.3069, 0.5069), (1.0e-6, 0.2e-6, 1.5e-6)))
    assert hump.step(predict.range_level(hump)) < 0.1069
    assert hump.stretch_of(predict.range_level(hump)) == pytest.approx(0.75e-6, rel=1e-4)


def test_loading_scales_the_step():
    assert chain(loading=0.95).step(60e-3) == pytest.approx(0.95 * chain().step(60e-3))
