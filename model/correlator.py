"""Behavioural model of the address correlator, one falling clock edge at a time."""

SAMPLES_PER_BIT = 8
FRAME_BITS = 10
HOLDOFF_CLOCKS = 96
ARM_ZEROS = 64
VOTED = (3, 4, 5)
LAST_VOTE = SAMPLES_PER_BIT * (FRAME_BITS - 1) + VOTED[-1]
FLAG_SAMPLE = SAMPLES_PER_BIT * FRAME_BITS


def frame_bits(address):
    """Start bit, the address MSB first, stop bit."""
    if not 0 <= address <= 0xFF:
        raise ValueError(f"address 0x{address:X} is not eight bits")
    return [1] + [(address >> (7 - k)) & 1 for k in range(8)] + [0]


def bit_votes(samples):
    """Each bit of a frame as the majority of its samples 3 to 5."""
    return [int(sum(samples[SAMPLES_PER_BIT * k + s] for s in VOTED) >= 2) for k in range(FRAME_BITS)]


class Correlator:
    def __init__(self, address):
        self.pattern = frame_bits(address)
        self.reset()

    def reset(self):
        self.flag = 0
        self.registered = 0
        self.clocks = 0
        self.zeros = 0
        self.waived = False
        self.frame = None
        self.flag_due = 0

    def clock(self, en, ready, q):
        """One falling edge with these input levels; returns flag after the edge."""
        for name, value in (("en", en), ("ready", ready), ("q", q)):
            if value not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1, got {value!r}")
        if not (en and ready):
            self.reset()
            return self.flag

        # A passing frame raises flag two clocks after its sample 77 is read,
        # on the edge that registers its sample 80.
        if self.flag_due:
            self.flag_due -= 1
            if not self.flag_due:
                self.flag = 1

        # The logic reads each sample one clock after registering it, so the
        # first sample that it reads after the hold-off is the one registered
        # on the 96th edge.
        sample, self.registered = self.registered, q
        if self.clocks < HOLDOFF_CLOCKS:
            self.clocks += 1
        elif self.frame is not None:
            self.frame.append(sample)
            if len(self.frame) == LAST_VOTE + 1:
                self.judge()
        elif sample:
            if self.waived or self.zeros == ARM_ZEROS:
                self.frame = [sample]
                self.waived = False
            self.zeros = 0
        else:
            self.zeros = min(self.zeros + 1, ARM_ZEROS)
        return self.flag

    def judge(self):
        bits = bit_votes(self.frame)
        framed = bits[0] == 1 and bits[-1] == 0
        # good start and stop bits waive the zero run for the next frame
        self.waived = framed
        if bits == self.pattern:
            self.flag_due = FLAG_SAMPLE - (LAST_VOTE + 1)
        self.frame = None
        self.zeros = 0


def predict(address, en, ready, q):
    """flag after every falling edge, for input levels given one a clock."""
    if not len(en) == len(ready) == len(q):
        raise ValueError(f"en, ready and q differ in length ({len(en)}, {len(ready)}, {len(q)})")
    model = Correlator(address)
    return [model.clock(*levels) for levels in zip(en, ready, q)]
