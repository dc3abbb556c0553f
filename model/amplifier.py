"""Closed amplifier: gain and bandwidth from an AC run, noise from a .noise run."""
import numpy as np


class ResponseError(ValueError):
    pass


def _checked(frequency, values, what):
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values)
    if frequency.size < 3 or frequency.shape != values.shape:
        raise ResponseError(f"{what}: too few points or unequal lengths")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ResponseError(f"{what}: frequencies must rise from above zero")
    if not np.all(np.isfinite(values)):
        raise ResponseError(f"{what}: the response holds nan or inf")
    return frequency, values


def closed_loop(frequency, gain):
    """DC gain (its magnitude at the lowest frequency) and the -3 dB frequency, interpolated in log f."""
    frequency, gain = _checked(frequency, gain, "closed loop")
    magnitude = np.abs(gain)
    dc = magnitude[0]
    below = np.nonzero(magnitude < dc / np.sqrt(2))[0]
    if dc <= 0 or below.size == 0:
        raise ResponseError("the response never falls 3 dB below its low-frequency gain")
    k = below[0]
    if k == 0:
        raise ResponseError("the response starts below its own -3 dB level")
    level = np.log(dc / np.sqrt(2))
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(dc), float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def integrated_noise(frequency, density):
    """rms of a noise density (V/sqrt(Hz)) over the swept band, by the trapezoid rule on its square."""
    frequency, density = _checked(frequency, density, "noise")
    density = np.abs(density)
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


def noise_bandwidth(frequency, gain):
    """Equivalent noise bandwidth of a response: the integral of |H|^2 over |H(0)|^2."""
    frequency, gain = _checked(frequency, gain, "noise bandwidth")
    magnitude = np.abs(gain)
    return float(np.trapezoid((magnitude / magnitude[0]) ** 2, frequency))
