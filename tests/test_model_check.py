import numpy as np
import pytest

from txlane.model import blocks, check, link

UI = link.UI


def far_end(sent, delay, swing=0.2, edge=30e-12, first_bit=0):
    """Active-low NRZ of the sent bits with straight edges, arriving `delay` after the bench's start."""
    time = np.arange(0, check.START + delay + (first_bit + len(sent) + 4) * UI, 1e-12)
    levels = np.where(np.asarray(sent) == 1, -swing / 2, swing / 2)
    index = np.clip(((time - check.START - delay) / UI).astype(int) - first_bit, 0, len(sent) - 1)
    voltage = levels[index]
    # straight edges by a moving average over the edge time
    width = int(edge / 1e-12)
    voltage = np.convolve(voltage, np.ones(width) / width, mode="same")
    return time, voltage


def test_eye_of_a_clean_stream_is_its_swing_at_any_delay():
    sent = np.array(link.prbs(7, 127))
    for delay in (2.0e-9, 2.333e-9):
        time, voltage = far_end(sent, delay)
        found = check.aligned_eye(time, voltage, sent, 0)
        assert found.height == pytest.approx(0.2, rel=0.01)
        # with straight edges centred on the boundaries the eye closes only at the boundary itself
        assert found.width == pytest.approx(0.98, abs=0.02)


def test_eye_of_a_stream_with_isi_is_the_swing_less_twice_the_isi():
    sent = np.array(link.prbs(7, 127))
    time, voltage = far_end(sent, 2.1e-9)
    previous = np.concatenate([[sent[0]], sent[:-1]])
    # the level of every bit leans 20 mV towards the bit before it
    lean = np.where(previous == 1, -0.02, 0.02)
    index = np.clip(((time - check.START - 2.1e-9) / UI).astype(int), 0, len(sent) - 1)
    found = check.aligned_eye(time, voltage + lean[index], sent, 0)
    assert found.height == pytest.approx(0.2 - 2 * 0.02, rel=0.01)


def test_stream_shorter_than_the_compared_bits_fails():
    sent = np.array(link.prbs(7, 127))
    time, voltage = far_end(sent[:20], 2.0e-9)
    with pytest.raises(link.ModelError):
        check.aligned_eye(time[:500], voltage[:500], sent, 0)


def test_streams_carry_the_next_and_the_last_bit():
    bits = np.array([0, 1, 1, 0, 1])
    found = blocks.tap_streams(bits)
    assert found["main"].tolist() == [1, 1, 0]
    assert found["pre"].tolist() == [1, 0, 1]
    assert found["post"].tolist() == [0, 1, 1]


def test_data_source_changes_only_at_transitions():
    lines = check.data_source("mainp", "mainp_x", np.array([1, 1, 0, 0, 1]), 1)
    points = lines[0].split("pwl(")[1].rstrip(")").split()
    # the start point and two points for each of the two transitions
    assert len(points) == 2 * (1 + 2 * 2)
    assert points[1] == "{vcc}"


def test_open_centre_of_a_run_that_wraps():
    openings = -np.ones(100)
    openings[80:] = 1.0
    openings[:10] = 1.0
    assert check.open_centre(openings) == 95
    openings = -np.ones(100)
    openings[20:30] = 1.0
    openings[50:90] = 0.5
    assert check.open_centre(openings) == 70
