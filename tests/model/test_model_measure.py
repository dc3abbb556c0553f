import numpy as np
import pytest

from model import measure


def test_average_of_a_sine_over_whole_cycles_is_its_offset():
    time = np.linspace(0, 1e-6, 4001)
    values = 0.3 + 0.06 * np.sin(2 * np.pi * 400e6 * time)
    assert measure.window_average(time, values, 0.2e-6, 0.7e-6) == pytest.approx(0.3, abs=1e-6)


def test_average_of_a_ramp_on_uneven_points():
    time = np.sort(np.concatenate(([0, 1.0], np.random.default_rng(7).uniform(0, 1, 50))))
    assert measure.window_average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0, rel=1e-9)


def test_step_has_the_sign_of_the_change():
    time = np.array([0, 1e-6, 1.001e-6, 3e-6])
    values = np.array([0.1, 0.1, 0.6, 0.6])
    assert measure.step(time, values, (0, 1e-6), (2e-6, 3e-6)) == pytest.approx(0.5)
    assert measure.step(time, values, (2e-6, 3e-6), (0, 1e-6)) == pytest.approx(-0.5)


def test_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_average([0, 1e-6], [0, 1], 0.5e-6, 2e-6)


@pytest.mark.parametrize("time, values", [([0, 1e-6], [0, float("nan")]), ([0, 2e-6, 1e-6], [0, 1, 2]), ([0], [1])])
def test_garbled_waveforms_fail(time, values):
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, values, 0, 0.5e-6)


def test_falling_slew_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    values = np.where(time < 0.2e-6, 0.5, np.maximum(0.5 - (time - 0.2e-6) * 0.8e6, 0.3))
    assert measure.falling_slew(time, values, 0.1e-6, 0.45, 0.35) == pytest.approx(0.8e6, rel=1e-6)


def test_falling_slew_needs_a_fall():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.falling_slew(time, np.full(11, 0.5), 0, 0.45, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.falling_slew(time, np.full(11, 0.5), 0, 0.35, 0.45)
