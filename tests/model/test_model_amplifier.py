import numpy as np
import pytest

from model import amplifier

FREQUENCY = np.logspace(3, 8, 101)


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole)


def test_gain_and_bandwidth_of_a_single_pole():
    dc, bandwidth = amplifier.closed_loop(FREQUENCY, single_pole(-29.7, 0.8e6))
    assert dc == pytest.approx(29.7, rel=1e-4)
    assert bandwidth == pytest.approx(0.8e6, rel=0.01)


def test_response_that_never_falls_fails():
    with pytest.raises(amplifier.ResponseError):
        amplifier.closed_loop(FREQUENCY, np.full(FREQUENCY.size, 30.0 + 0j))


@pytest.mark.parametrize("frequency, gain", [(FREQUENCY[::-1], single_pole(30, 1e6)), (FREQUENCY[:2], single_pole(30, 1e6)[:2]),
                                             (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 30.0))])
def test_garbled_response_fails(frequency, gain):
    with pytest.raises(amplifier.ResponseError):
        amplifier.closed_loop(frequency, gain)


def test_white_noise_over_a_band():
    frequency = np.linspace(1e3, 1e6 + 1e3, 11)
    assert amplifier.integrated_noise(frequency, np.full(11, 50e-9)) == pytest.approx(50e-9 * 1e3, rel=1e-9)


def test_noise_through_a_single_pole_and_its_bandwidth():
    frequency = np.logspace(0, 11, 20001)
    density = 100e-9 / np.sqrt(1 + (frequency / 1e6) ** 2)
    assert amplifier.integrated_noise(frequency, density) == pytest.approx(100e-9 * np.sqrt(np.pi / 2 * 1e6), rel=1e-3)
    assert amplifier.noise_bandwidth(frequency, 30 / (1 + 1j * frequency / 1e6)) == pytest.approx(np.pi / 2 * 1e6, rel=1e-3)


def test_noise_with_a_missing_point_fails():
    with pytest.raises(amplifier.ResponseError):
        amplifier.integrated_noise([1e3, 1e4, 1e5], [1e-9, 1e-9])
