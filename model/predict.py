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
SAMPLE_PERIOD = 250e-9


class PredictionError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Stretch:
    """How much longer a 1 lasts at the slicer input than on air, against the detector step. It is
    measured at a few steps and taken as linear between them, from zero at the threshold, and held
    beyond the largest. It need not grow with the step, because the fall sink and the limiter act
    only on large steps."""
    steps: tuple = ()
    stretches: tuple = ()

    def of(self, step, threshold):
        if not self.steps:
            return 0.0
        return float(np.interp(step, (threshold, *self.steps), (0.0, *self.stretches)))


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
    stretch: Stretch = Stretch()

    def step(self, amplitude):
        return self.loading * float(detector.conversion_step(amplitude, self.n, self.temp_c))

    def stretch_of(self, amplitude):
        return self.stretch.of(self.step(amplitude), self.threshold)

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


def stretch_points(steps, stretches, threshold):
    """The stretch measured at detector STEPS, which must rise and lie above the threshold."""
    steps, stretches = np.asarray(steps, dtype=float), np.asarray(stretches, dtype=float)
    if steps.size < 1 or steps.shape != stretches.shape or not np.all(np.isfinite(stretches)):
        raise PredictionError("the stretch needs one or more steps, each with its stretch")
    if steps[0] <= threshold or np.any(np.diff(steps) <= 0):
        raise PredictionError(f"stretch steps {steps} must rise from above the threshold {threshold:.4g}")
    return Stretch(tuple(float(step) for step in steps), tuple(float(value) for value in stretches))


def stretch_error(stretch, period=SAMPLE_PERIOD):
    """Chance over the slicer's phase that a stretch misreads a bit. The vote is wrong once samples 3 and 4
    of a 0 after a 1 still read 1 (stretch beyond 4 periods plus the phase), or once samples 4 and 5 of a
    lone 1 already read 0 (a 1 shortened by more than 3 periods less the phase)."""
    long_one = np.clip((stretch - 4 * period) / period, 0.0, 1.0)
    short_one = np.clip((-stretch - 3 * period) / period, 0.0, 1.0)
    return float(long_one + short_one)


def miss_given_offset(chain, amplitude, offset):
    """Chance that a matching frame is read wrong at a given offset (any bit wrong). Every 1 of the
    frame is stretched alike and the slicer's phase is the same for every bit, so the stretch misreads
    the frame once, not bit by bit."""
    step = chain.step(amplitude)
    right = np.full_like(np.asarray(offset, dtype=float), 1 - stretch_error(chain.stretch_of(amplitude)))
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


def stretched_reading(frame_address):
    """What a frame reads as when every 1 lasts one bit longer: the start bit runs into the MSB."""
    bits = frame_bits(frame_address)
    read = [bits[0]] + [bits[k] | bits[k - 1] for k in range(1, len(bits))]
    return read[1:9], read[9]


def false_wake_stretched(chain, amplitude, frame_address, period=SAMPLE_PERIOD):
    """Chance over the slicer's phase that a frame whose stretched reading is the node's address wakes
    the node: each 0 after a 1 must read 1 (stretch beyond 4 periods plus the phase), while a 1 must not
    run over two bits (12 periods) and the stop bit must stay 0 (the frame's LSB is 0)."""
    address_bits, stop = stretched_reading(frame_address)
    if stop or frame_address & 1:
        raise PredictionError(f"frame 0x{frame_address:02X} ends in a 1, so its stretched stop bit fails")
    stretch = chain.stretch_of(amplitude)
    if stretch >= 12 * period:
        return 0.0
    return float(np.clip((stretch - 4 * period) / period, 0.0, 1.0))


def stretched_address(frame_address):
    bits, _ = stretched_reading(frame_address)
    return int("".join(str(bit) for bit in bits), 2)


def range_level(chain, top=1.0, period=SAMPLE_PERIOD):
    """Smallest carrier after which a lone 0 no longer reads five of its eight samples at every phase,
    that is a stretch beyond 3 periods. TOP if no carrier up to it stretches that far. The stretch need
    not grow with the level, so the first crossing is bracketed on a grid before it is refined."""
    def excess(amplitude):
        return chain.stretch_of(amplitude) - 3 * period

    levels = np.geomspace(1e-3, top, 400)
    over = [index for index, level in enumerate(levels) if excess(level) > 0]
    if not over:
        return top
    if over[0] == 0:
        raise PredictionError("even 1 mV stretches a 1 past three samples")
    return brentq(excess, levels[over[0] - 1], levels[over[0]], xtol=1e-6)
