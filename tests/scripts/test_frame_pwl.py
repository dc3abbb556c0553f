import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import frame_pwl  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "frames")


def test_wake_frame_edges():
    address, bits = frame_pwl.read_frame(open(os.path.join(CASES, "wake.txt")).read())
    assert address == 0xB4
    points = frame_pwl.envelope_points(bits)
    rises = [t for (t, a), (_, b) in zip(points[1::2], points[2::2]) if b == 1]
    falls = [t for (t, a), (_, b) in zip(points[1::2], points[2::2]) if b == 0]
    # 1 10110100 0: carrier on in bits 0-1, 3-4, 6
    assert rises == pytest.approx([0.0, 6e-6, 12e-6])
    assert falls == pytest.approx([4e-6, 10e-6, 14e-6])


def test_edges_rise_and_fall_in_order():
    points = frame_pwl.envelope_points("1000000000")
    assert points == [(0.0, 0), (0.0, 0), (5e-9, 1), (2e-6, 1), (2e-6 + 5e-9, 0)]


def test_near_frame_differs_in_last_address_bit():
    _, wake = frame_pwl.read_frame(open(os.path.join(CASES, "wake.txt")).read())
    address, near = frame_pwl.read_frame(open(os.path.join(CASES, "near.txt")).read())
    assert address == 0xB5
    assert [i for i in range(10) if wake[i] != near[i]] == [8]


@pytest.mark.parametrize("text", [
    "addr 0xB4\n",
    "addr 0xB4\nbits 110110100\n",
    "addr 0xB4\nbits 1101101001\n",
    "addr 0xB5\nbits 1101101000\n",
    "addr 0xB4\nbits 11011010x0\n",
    "address 0xB4\nbits 1101101000\n",
])
def test_garbled_frames_fail(text):
    with pytest.raises(frame_pwl.FrameError):
        frame_pwl.read_frame(text)


def test_back_to_back_frames_in_sending_order():
    frames = frame_pwl.read_frames(open(os.path.join(CASES, "back_to_back.txt")).read())
    assert [address for address, _ in frames] == [0xB5, 0xB4]
    bits = "".join(frame for _, frame in frames)
    points = frame_pwl.envelope_points(bits)
    # the second start bit follows the first frame's stop bit at once, 20 us in
    rises = [t for (t, a), (_, b) in zip(points[1::2], points[2::2]) if b == 1]
    assert rises[4] == pytest.approx(20e-6)
    assert len(rises) == 4 + 3


@pytest.mark.parametrize("text", [
    "addr 0xB5\nbits 1101101010\naddr 0xB4\n",
    "addr 0xB5\naddr 0xB4\nbits 1101101000\n",
    "bits 1101101010\naddr 0xB5\n",
])
def test_garbled_frame_sequences_fail(text):
    with pytest.raises(frame_pwl.FrameError):
        frame_pwl.read_frames(text)


def test_single_frame_reader_refuses_two():
    with pytest.raises(frame_pwl.FrameError):
        frame_pwl.read_frame(open(os.path.join(CASES, "back_to_back.txt")).read())


def test_subcircuit_times_follow_tframe():
    text = frame_pwl.subcircuit("frame_x", "1000000000")
    assert "{tframe+0} 0 {tframe+5e-09} 1 {tframe+2e-06} 1 {tframe+2.005e-06} 0" in text


def test_address_pins_msb_first():
    text = frame_pwl.address_subcircuit(0xB4)
    ties = [line.split()[2] for line in text.splitlines() if line.startswith("ra")]
    # 0xB4 = 1011 0100, a7 first
    assert ties == ["vdd", "vss", "vdd", "vdd", "vss", "vdd", "vss", "vss"]


@pytest.mark.parametrize("text", ["addr B4", "addr 0xB", "addr 0xB4 0xB5", ""])
def test_garbled_address_fails(text):
    with pytest.raises(frame_pwl.FrameError):
        frame_pwl.read_address(text)


def test_address_file_is_bench_address():
    text = open(os.path.join(CASES, "..", "node_address.txt")).read()
    assert frame_pwl.read_address(text) == 0xB4
