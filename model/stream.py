"""Slicer samples that the channel gives for a frame, with the chain's stretch and its noise."""
import random

from model.correlator import SAMPLES_PER_BIT, frame_bits


def frame(address, phase=0, widen=0, stop_samples=SAMPLES_PER_BIT, lead=0, tail=0):
    """Clean samples of one frame.

    The first 1 lands on sample lead + phase. Every run of 1s ends widen samples
    late, or early where widen is negative, so a lone 1 reads 8 + widen samples
    and a lone 0 after a 1 reads 8 - widen.
    """
    _whole("phase", phase, 0, SAMPLES_PER_BIT - 1)
    _whole("widen", widen, 1 - SAMPLES_PER_BIT, SAMPLES_PER_BIT - 1)
    _whole("stop_samples", stop_samples, 1, SAMPLES_PER_BIT)
    _whole("lead", lead, 0, None)
    _whole("tail", tail, 0, None)
    bits = frame_bits(address)
    samples = [bit for bit in bits[:-1] for _ in range(SAMPLES_PER_BIT)] + [bits[-1]] * stop_samples
    return [0] * (lead + phase) + widened(samples + [0] * tail, widen)


def widened(samples, widen):
    result = list(samples)
    starts = [i for i, sample in enumerate(samples) if sample and (i == 0 or not samples[i - 1])]
    ends = [i for i in range(1, len(samples) + 1) if samples[i - 1] and (i == len(samples) or not samples[i])]
    for start, end in zip(starts, ends):
        if widen > 0:
            result[end:end + widen] = [1] * len(result[end:end + widen])
        elif widen < 0:
            cut = max(start, end + widen)
            result[cut:end] = [0] * (end - cut)
    return result


def flipped(samples, probability, seed):
    """Each sample inverted with this probability, from a seeded generator of its own."""
    if not isinstance(probability, (int, float)) or not 0 <= probability <= 1:
        raise ValueError(f"flip probability must lie in [0, 1], got {probability!r}")
    _whole("seed", seed, 0, None)
    generator = random.Random(seed)
    return [sample ^ (generator.random() < probability) for sample in samples]


def flipped_by_level(samples, one_wrong, zero_wrong, seed):
    """Each 1 inverted with chance one_wrong and each 0 with chance zero_wrong, from a seeded generator."""
    for name, value in (("one_wrong", one_wrong), ("zero_wrong", zero_wrong)):
        if not isinstance(value, (int, float)) or not 0 <= value <= 1:
            raise ValueError(f"{name} must lie in [0, 1], got {value!r}")
    _whole("seed", seed, 0, None)
    generator = random.Random(seed)
    return [sample ^ (generator.random() < (one_wrong if sample else zero_wrong)) for sample in samples]


def level_flips(chain, amplitude, offset):
    """Chances that a 1 and a 0 sample read wrong at a carrier level, from the chain's model with its
    threshold moved by offset (volts)."""
    from model import predict
    step = chain.step(amplitude)
    return (float(predict.sample_error(1, step, chain.threshold, offset, chain.noise_sigma)),
            float(predict.sample_error(0, step, chain.threshold, offset, chain.noise_sigma)))


def draw(address, phase=0, widen=0, flip_probability=0.0, seed=0, stop_samples=SAMPLES_PER_BIT, lead=0, tail=0):
    """One frame as the channel gives it: stretched, then with single samples flipped."""
    return flipped(frame(address, phase, widen, stop_samples, lead, tail), flip_probability, seed)


def _whole(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or value < low or (high is not None and value > high):
        span = f"{low} to {high}" if high is not None else f"{low} or more"
        raise ValueError(f"{name} must be a whole number from {span}, got {value!r}")
