import math

import numpy as np
import pytest

from model import detector

UT27 = detector.thermal_voltage(27.0)


def averaged_step(amplitude, n, temp_c):
    """The source step that keeps the mean of exp((A sin - step) / n UT) at one, by brute force."""
    slope = n * detector.thermal_voltage(temp_c)
    phase = np.linspace(0, 2 * math.pi, 200001)[:-1]
    return slope * math.log(np.mean(np.exp(amplitude * np.sin(phase) / slope)))


def test_thermal_voltage_at_27_c():
    assert UT27 == pytest.approx(25.865e-3, rel=1e-4)


@pytest.mark.parametrize("amplitude", [10e-3, 60e-3, 300e-3])
def test_step_matches_the_averaged_exponential(amplitude):
    assert detector.conversion_step(amplitude, 1.7, 27.0) == pytest.approx(averaged_step(amplitude, 1.7, 27.0), rel=1e-6)


def test_small_carrier_gives_the_square_law_limit():
    amplitude, n = 2e-3, 1.5
    assert detector.conversion_step(amplitude, n, 27.0) == pytest.approx(amplitude ** 2 / (4 * n * UT27), rel=1e-3)


def test_fit_recovers_a_known_slope_factor():
    levels = [40e-3, 50e-3, 60e-3, 80e-3]
    steps = detector.conversion_step(levels, 1.83, -40.0)
    n, residual = detector.fit_slope_factor(levels, steps, -40.0)
    assert n == pytest.approx(1.83, rel=1e-6)
    assert residual < 1e-6


def test_fit_refuses_steps_that_no_single_n_fits():
    levels = [40e-3, 50e-3, 60e-3, 80e-3]
    steps = detector.conversion_step(levels, 2.0, 27.0)
    with pytest.raises(detector.FitError):
        detector.fit_slope_factor(levels, steps * np.array([1.0, 1.0, 2.0, 2.0]), 27.0)


@pytest.mark.parametrize("steps", [[7e-3, 11e-3, -16e-3, 27e-3], [7e-3, 11e-3, float("nan"), 27e-3], [7e-3, 11e-3]])
def test_fit_refuses_garbled_steps(steps):
    with pytest.raises(detector.FitError):
        detector.fit_slope_factor([40e-3, 50e-3, 60e-3, 80e-3], steps, 27.0)


def test_fit_refuses_a_lone_point():
    with pytest.raises(detector.FitError):
        detector.fit_slope_factor([60e-3], [16e-3], 27.0)


def test_amplitude_for_step_inverts_the_conversion():
    amplitude = detector.amplitude_for_step(12.3e-3, 2.0, 85.0)
    assert detector.conversion_step(amplitude, 2.0, 85.0) == pytest.approx(12.3e-3, rel=1e-6)


def test_width_ratio_of_seven_to_six_units():
    main, replica = ("nfet", 7.0, 1.25, 6), ("nfet", 7.0, 1.25, 7)
    sinks = ("nfet", 4.0, 8.0, 5)
    assert detector.width_ratio(main, replica, sinks, sinks) == pytest.approx(7 / 6)
    assert detector.width_ratio(replica, main, sinks, sinks) == pytest.approx(6 / 7)


def test_width_ratio_counts_the_sink_currents():
    main, replica = ("nfet", 7.0, 1.25, 6), ("nfet", 7.0, 1.25, 6)
    assert detector.width_ratio(main, replica, ("nfet", 4.0, 8.0, 6), ("nfet", 4.0, 8.0, 5)) == pytest.approx(6 / 5)


def test_replica_slope_factor_and_ratio_step():
    n = detector.replica_slope_factor(1 / (1.6 * UT27), 0.0, 0.0, 27.0)
    assert n == pytest.approx(1.6)
    assert detector.ratio_step(n, 27.0, 35 / 36, 40 / 36) == pytest.approx(1.6 * UT27 * math.log(8 / 7))
    assert detector.ratio_step(n, 27.0, 40 / 36, 35 / 36) < 0


def test_body_tap_takes_back_part_of_the_slope():
    plain = detector.replica_slope_factor(20.0, 0.5, 0.0, 27.0)
    tapped = detector.replica_slope_factor(20.0, 0.5, 6 / 90, 27.0)
    assert tapped == pytest.approx(plain / (1 + 0.5 * 6 / 90))


@pytest.mark.parametrize("gm_over_id, gmbs_over_gm, share", [(0.0, 0.5, 0.1), (20.0, -0.1, 0.1), (20.0, 0.5, 1.0)])
def test_replica_slope_factor_refuses_nonsense(gm_over_id, gmbs_over_gm, share):
    with pytest.raises(detector.FitError):
        detector.replica_slope_factor(gm_over_id, gmbs_over_gm, share, 27.0)


def test_fbnet_loading_of_a_follower():
    assert detector.fbnet_loading(110e-6, 180e3) == pytest.approx(19.8 / 20.8)
    assert detector.fbnet_loading(1.0, 1e12) == pytest.approx(1.0)
    with pytest.raises(detector.FitError):
        detector.fbnet_loading(0.0, 180e3)
