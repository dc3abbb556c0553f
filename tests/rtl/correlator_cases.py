"""Cases of the correlator's cocotb bench: input levels one a clock, and what the specification expects."""
import dataclasses
import os
import random
import sys

from scipy.optimize import brentq

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path[:0] = [ROOT, os.path.join(ROOT, "scripts")]

import frame_pwl  # noqa: E402
from model import stream, tables  # noqa: E402
from model.correlator import SAMPLES_PER_BIT  # noqa: E402

CLOCK_NS = 250
FRAMES = os.path.join(ROOT, "tests", "cases", "frames")

# clocks after the release, counted from the clock in which en and ready are both high
FIRST_START = 159
QUIET_START = 200
TAIL = 120

NOISY_CASES = 64
NOISY_SEED = 5
NOISY_FLIP_PROBABILITIES = (0.02, 0.05, 0.1)

# frames drawn by the chain's model at tt
CHAIN = os.path.join(ROOT, "tests", "cases", "model", "chain_tt.txt")
CHANNEL_OFFSET_SIGMA = 3
CHANNEL_ONE_WRONG = (0.02, 0.1, 0.3)
CHANNEL_SEEDS = (11, 12, 13, 14)


@dataclasses.dataclass
class Case:
    name: str
    address: int
    skew_ns: int
    en: list
    ready: list
    q: list
    # "wake": flag rises 0 to 1 us after the frame that ends in clock wake_end;
    # "quiet": flag never rises; "model": only the model's prediction holds
    expect: str
    wake_end: int = None


class Builder:
    """Input levels for one case. Level k is driven skew_ns after rising edge k and
    registered on the falling edge that follows."""

    def __init__(self, name, address, skew_ns=50):
        self.name, self.address, self.skew_ns = name, address, skew_ns
        self.en, self.ready, self.q = [], [], []
        self.level_en = self.level_ready = 0
        self.release = None
        self.expect, self.wake_end = "quiet", None
        self.drive([0] * 3)

    def levels(self, en=None, ready=None):
        self.level_en = self.level_en if en is None else en
        self.level_ready = self.level_ready if ready is None else ready
        if self.level_en and self.level_ready and self.release is None:
            self.release = len(self.q)
        return self

    def drive(self, samples):
        for sample in samples:
            self.en.append(self.level_en)
            self.ready.append(self.level_ready)
            self.q.append(sample)
        return self

    def idle(self, count):
        return self.drive([0] * count)

    def at(self, clock):
        """Idle up to this clock after the release."""
        missing = self.release + clock - len(self.q)
        if missing < 0:
            raise ValueError(f"{self.name}: clock {clock} after the release has passed")
        return self.idle(missing)

    def send(self, samples, wakes=False):
        """A frame whose first sample is its sample 0; it ends with its last sample."""
        if wakes and self.wake_end is None:
            self.expect, self.wake_end = "wake", len(self.q) + len(samples)
        return self.drive(samples)

    def case(self, expect=None):
        self.idle(TAIL)
        return Case(self.name, self.address, self.skew_ns, self.en, self.ready, self.q,
                    expect or self.expect, self.wake_end)


def armed(name, address, skew_ns=50):
    return Builder(name, address, skew_ns).levels(en=1, ready=1)


def load(name):
    with open(os.path.join(FRAMES, name)) as file:
        return frame_pwl.read_frame(file.read())[0]


def with_flips(samples, bit, offsets):
    flipped = list(samples)
    for offset in offsets:
        flipped[SAMPLES_PER_BIT * bit + offset] ^= 1
    return flipped


def reversed_byte(value):
    return int(f"{value:08b}"[::-1], 2)


def cases():
    wake = load("wake.txt")
    near = load("near.txt")
    midframe = load("midframe.txt")
    with open(os.path.join(ROOT, "tests", "cases", "node_address.txt")) as file:
        node = frame_pwl.read_address(file.read())
    if node != wake:
        raise ValueError(f"the node address 0x{node:02X} differs from the wake frame's 0x{wake:02X}")
    listed = []

    # Sample phases
    for phase in range(SAMPLES_PER_BIT):
        listed.append(armed(f"phase_{phase}", node, 5 + 15 * phase)
                      .at(QUIET_START + phase).send(stream.frame(wake), wakes=True).case())

    # Address and its neighbours
    listed.append(armed(f"address_0x{wake:02X}", node, 30).at(QUIET_START).send(stream.frame(wake), wakes=True).case())
    for bit in range(8):
        neighbour = node ^ (1 << bit)
        listed.append(armed(f"neighbour_0x{neighbour:02X}", node, 10 + 12 * bit)
                      .at(QUIET_START + bit).send(stream.frame(neighbour)).case())
    listed.append(armed(f"near_frame_0x{near:02X}", node, 30).at(QUIET_START).send(stream.frame(near)).case())
    listed.append(armed("reversed_addr_bus", reversed_byte(node), 45).at(QUIET_START).send(stream.frame(wake)).case())
    for address in (reversed_byte(node), 0x00, 0xFF):
        listed.append(armed(f"node_0x{address:02X}", address, 45)
                      .at(QUIET_START).send(stream.frame(address), wakes=True).case())

    # Arming
    listed.append(armed("no_carrier", node).idle(600).case())
    listed.append(armed("first_accepted_clock", node, 40).at(FIRST_START).send(stream.frame(wake), wakes=True).case())
    listed.append(armed("one_clock_before_arming", node, 40).at(FIRST_START - 1).send(stream.frame(wake)).case())
    for name, clocks in (("q_high_1_5us", 6), ("q_high_18us", 72)):
        listed.append(armed(name, node).drive([1] * clocks).at(FIRST_START).send(stream.frame(wake), wakes=True).case())
    # q held high past the hold-off, so the zero run starts when q falls
    for zeros, wakes in ((63, False), (64, True)):
        listed.append(armed(f"q_high_30us_then_{zeros}_zeros", node).drive([1] * 120)
                      .at(120 + zeros).send(stream.frame(wake), wakes=wakes).case())

    # Hold-off ending inside the start bit of a frame for another node
    other = 0xB0
    for phase in range(SAMPLES_PER_BIT):
        listed.append(armed(f"midframe_phase_{phase}", other, 5 + 15 * phase)
                      .at(88 + phase).send(stream.frame(midframe)).idle(200).case())
    listed.append(armed(f"node_0x{other:02X}_after_quiet", other, 25)
                  .at(250).send(stream.frame(other), wakes=True).case())

    # Reset by en and ready
    case = Builder("en_rises_mid_frame", node).levels(ready=1).idle(20)
    frame = stream.frame(wake)
    case.drive(frame[:40]).levels(en=1).drive(frame[40:])
    listed.append(case.at(QUIET_START).send(stream.frame(wake), wakes=True).case())
    case = Builder("ready_rises_mid_frame", node).levels(en=1).idle(20)
    case.drive(frame[:40]).levels(ready=1).drive(frame[40:])
    listed.append(case.at(QUIET_START).send(stream.frame(wake), wakes=True).case())
    case = Builder("frame_while_ready_low", node).levels(en=1).drive([1] * 40).idle(70).drive(frame).idle(20)
    case.levels(ready=1).at(FIRST_START - 1).send(frame).idle(100)
    listed.append(case.send(stream.frame(wake), wakes=True).case())
    for name, pin in (("en_falls_clears_flag", "en"), ("ready_falls_clears_flag", "ready")):
        case = armed(name, node, 35).at(QUIET_START).send(stream.frame(wake), wakes=True).idle(10)
        listed.append(case.levels(**{pin: 0}).idle(20).case())
    listed.append(armed("flag_held_after_other_frames", node, 35).at(QUIET_START)
                  .send(stream.frame(wake), wakes=True).send(stream.frame(near)).idle(70)
                  .send(stream.frame(near)).case())

    # Back-to-back frames
    for stop in (6, 7, 8):
        listed.append(armed(f"back_to_back_stop_{stop}", node, 60).at(QUIET_START)
                      .send(stream.frame(midframe, stop_samples=stop)).send(stream.frame(wake), wakes=True).case())
    listed.append(armed("near_then_wake_stop_7", node, 95).at(QUIET_START)
                  .send(stream.frame(near, stop_samples=7)).send(stream.frame(wake), wakes=True).case())
    listed.append(armed("wake_then_near_stop_6", node, 60).at(QUIET_START)
                  .send(stream.frame(wake, stop_samples=6), wakes=True).send(stream.frame(near)).case())
    bad_stop = stream.frame(midframe)
    bad_stop[-SAMPLES_PER_BIT:] = [1] * SAMPLES_PER_BIT
    listed.append(armed("bad_stop_then_wake", node, 60).at(QUIET_START)
                  .send(bad_stop).send(stream.frame(wake)).case())
    stop_high = stream.frame(wake)
    stop_high[-SAMPLES_PER_BIT:] = [1] * SAMPLES_PER_BIT
    listed.append(armed("stop_bit_1", node, 80).at(QUIET_START).send(stop_high).case())
    listed.append(armed("glitch_then_wake", node, 60).at(QUIET_START).drive([1, 1, 0, 0, 0, 0, 0])
                  .send(stream.frame(wake)).idle(70).send(stream.frame(wake), wakes=True).case())

    # Lone bits stretched and shrunk
    for widen in range(-3, 4):
        listed.append(armed(f"widen_{widen:+d}", node, 70).at(QUIET_START + 10)
                      .send(stream.frame(wake, widen=widen), wakes=True).case())
    short_start = stream.frame(wake)
    short_start[6:8] = [0, 0]
    listed.append(armed("start_bit_6_samples", node, 80).at(QUIET_START).send(short_start, wakes=True).case())

    # Vote window. Samples 0 to 2 of the start bit are left alone, since they move sample 0.
    for bit in range(10):
        outside = (6, 7) if bit == 0 else (0, 1, 2, 6, 7)
        listed.append(armed(f"bit_{bit}_wrong_outside_votes", node, 20 + 9 * bit).at(QUIET_START)
                      .send(with_flips(stream.frame(wake), bit, outside), wakes=True).case())
        for pair in ((3, 4), (4, 5), (3, 5)):
            listed.append(armed(f"bit_{bit}_wrong_in_samples_{pair[0]}_{pair[1]}", node, 20 + 9 * bit).at(QUIET_START)
                          .send(with_flips(stream.frame(wake), bit, pair)).case())

    # Noisy frames, against the model alone
    draw = random.Random(NOISY_SEED)
    for index in range(NOISY_CASES):
        case = armed(f"noisy_{index:02d}", node, draw.randrange(5, 111)).at(QUIET_START)
        for frame_index in range(1 + (draw.random() < 0.3)):
            address = node if draw.random() < 0.5 else draw.choice([node ^ (1 << bit) for bit in range(8)] + [draw.randrange(256)])
            case.drive(stream.draw(address, phase=draw.randrange(SAMPLES_PER_BIT), widen=draw.randint(-3, 3),
                                   flip_probability=draw.choice(NOISY_FLIP_PROBABILITIES), seed=draw.randrange(2**31),
                                   stop_samples=draw.choice((6, 7, 8)), lead=8 * (frame_index == 0), tail=0))
        listed.append(case.idle(24).case(expect="model"))

    # Frames as the chain's model gives them at the carrier levels where a chain 3 sigma off
    # misreads 2, 10 and 30% of its 1 samples, against the model alone
    chain = tables.chain_from(open(CHAIN).read(), stretch=False)
    offset = CHANNEL_OFFSET_SIGMA * chain.offset_sigma
    for share in CHANNEL_ONE_WRONG:
        amplitude = brentq(lambda level: stream.level_flips(chain, level, offset)[0] - share, 0.02, 0.1)
        one_wrong, zero_wrong = stream.level_flips(chain, amplitude, offset)
        for seed in CHANNEL_SEEDS:
            samples = stream.flipped_by_level(stream.frame(wake, phase=seed % SAMPLES_PER_BIT),
                                              one_wrong, zero_wrong, seed)
            name = f"channel_{1e3 * amplitude:.2f}mv_seed{seed}".replace(".", "p")
            listed.append(armed(name, node, 30).at(QUIET_START).send(samples).idle(24).case(expect="model"))

    names = [case.name for case in listed]
    if len(set(names)) != len(names):
        raise ValueError("two cases share a name")
    return listed
