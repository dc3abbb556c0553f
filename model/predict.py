"""Margins and wake-up probabilities of the chain, from its parameters at one corner."""
import dataclasses

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

from . import detector

ADDRESS = 0xB4
NEIGHBOUR = 0xB5
SAMPLES_VOTED = 3
WAKE_TARGET = 1e-3


class PredictionError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Chain:
    """One corner's model: slope factor, temperature, threshold, gain, offset and noise (volts), and the
    share of a detector step that survives fbnet's load (threshold is already loaded)."""
    n: float
    temp_c: float
    threshold: float
    closed_loop_gain: float
    offset_sigma: float
    noise_sigma: float
    loading: float = 1.0

    def step(self, amplitude):
        return self.loading * float(detector.conversion_step(amplitude, self.n, self.temp_c))

    def slicer_step(self, amplitude):
        """Differential step at the slicer inputs, outp - outn with carrier less without: the chain inverts."""
        return -self.closed_loop_gain * self.step(amplitude)


def margins(threshold, step, sigma):
    """Lower margin (the threshold) and upper margin (step less threshold), in units of SIGMA."""
    if sigma <= 0:
        raise PredictionError("the offset sigma must be positive")
    return threshold / sigma, (step - threshold) / sigma


def smaller_margin(lower, upper):
    """The smaller margin and which one it is."""
    return (lower, "lower") if lower <= upper else (upper, "upper")


def frame_bits(address):
    """Start bit, eight address bits MSB first, stop bit."""
    if not 0 <= address <= 0xFF:
        raise PredictionError(f"address {address} is not eight bits")
    return [1] + [(address >> (7 - k)) & 1 for k in range(8)] + [0]


def sample_error(bit, step, threshold, offset, noise_sigma):
    """Chance that one slicer sample reads BIT wrong, with the threshold moved by OFFSET."""
    if noise_sigma <= 0:
        raise PredictionError("the noise sigma must be positive")
    level = (step if bit else 0.0) - threshold - offset
    return norm.sf(level / noise_sigma) if bit else norm.sf(-level / noise_sigma)


def bit_error(sample):
    """A bit is the majority of three samples, so two or three must be wrong."""
    return sample ** 2 * (3 - 2 * sample)


def _offsets(sigma, points=4001, span=12.0):
    offsets = np.linspace(-span * sigma, span * sigma, points)
    weights = norm.pdf(offsets / sigma) / sigma
    return offsets, weights


def _averaged(function, chain):
    offsets, weights = _offsets(chain.offset_sigma)
    return float(np.trapezoid(function(offsets) * weights, offsets))


def miss_given_offset(chain, amplitude, offset):
    """Chance that a matching frame is read wrong at a given offset (any bit wrong)."""
    step = chain.step(amplitude)
    right = np.ones_like(np.asarray(offset, dtype=float))
    for bit in frame_bits(ADDRESS):
        right = right * (1 - bit_error(sample_error(bit, step, chain.threshold, offset, chain.noise_sigma)))
    return 1 - right


def miss_probability(chain, amplitude):
    """Missed wake-up on a matching frame, over the noise and the offset distribution."""
    return _averaged(lambda offsets: miss_given_offset(chain, amplitude, offsets), chain)


def false_wake_idle(chain):
    """A frame window with no carrier read as the address: every 1 of the frame must be misread."""
    def given(offsets):
        wrong = bit_error(sample_error(0, 0.0, chain.threshold, offsets, chain.noise_sigma))
        chance = np.ones_like(offsets)
        for bit in frame_bits(ADDRESS):
            chance = chance * (wrong if bit else 1 - wrong)
        return chance
    return _averaged(given, chain)


def false_wake_neighbour(chain, amplitude):
    """The neighbour's frame read as the address: its differing bits wrong, the rest right."""
    step = chain.step(amplitude)

    def given(offsets):
        chance = np.ones_like(offsets)
        for sent, wanted in zip(frame_bits(NEIGHBOUR), frame_bits(ADDRESS)):
            wrong = bit_error(sample_error(sent, step, chain.threshold, offsets, chain.noise_sigma))
            chance = chance * (wrong if sent != wanted else 1 - wrong)
        return chance
    return _averaged(given, chain)


def wake_level(chain, offset_sigmas=3.0, target=WAKE_TARGET):
    """Smallest carrier that still wakes a chain whose offset sits OFFSET_SIGMAS against the carrier,
    with at most TARGET of its matching frames missed."""
    offset = offset_sigmas * chain.offset_sigma

    def excess(amplitude):
        return float(np.log(miss_given_offset(chain, amplitude, offset) + 1e-300) - np.log(target))

    low, high = 1e-3, 0.05
    while excess(high) > 0:
        high *= 1.5
        if high > 2.0:
            raise PredictionError("no carrier up to 2 V wakes this chain")
    if excess(low) < 0:
        raise PredictionError("even 1 mV wakes this chain, so its threshold sits below its offset")
    return brentq(excess, low, high, xtol=1e-7)


def miss_curve(chain, amplitudes):
    """Missed wake-up against carrier peak at the gate, for the datasheet."""
    return [(float(amplitude), miss_probability(chain, amplitude)) for amplitude in amplitudes]


def recovery_allowance(bandwidth, samples=3, clock_period=250e-9):
    """Time for det to fall back under the threshold after a 1, so that a lone 0 still reads five of its
    eight samples with one kept for the slicer's phase, less the amplifier's delay."""
    return samples * clock_period - 1 / (2 * np.pi * bandwidth)


def slew_limited_level(chain, slew, allowance):
    """Largest carrier after which det falls back under the threshold within ALLOWANCE (seconds)
    at the hold capacitor's slew (V/s). This bounds the detector alone. The amplifier's own
    recovery from a fully steered pair is not in the model and sets a lower level on transistors."""
    if slew <= 0 or allowance <= 0:
        raise PredictionError("slew and allowance must be positive")
    return detector.amplitude_for_step((chain.threshold + slew * allowance) / chain.loading, chain.n, chain.temp_c)
