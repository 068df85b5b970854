import numpy as np
import pytest

from txlane import eye
from txlane.eye import MeasurementError

UI = 100e-12
LEVEL_ONE = 0.1
LEVEL_ZERO = 0.9
EDGE = 0.4 * UI
JITTER = 0.1 * UI
POINTS_PER_UI = 200


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def nrz(bits, isi=0.0, jitter=0.0, seed=1):
    """Active-low NRZ with raised-cosine edges of EDGE centred on the UI boundaries.

    A bit that follows a different bit stops short of its level by `isi`, and every
    edge moves early or late by `jitter`.
    """
    rng = np.random.default_rng(seed)
    levels = np.where(bits == 1, LEVEL_ONE, LEVEL_ZERO)
    changed = np.concatenate([[False], bits[1:] != bits[:-1]])
    levels = levels + np.where(changed, np.where(bits == 1, isi, -isi), 0.0)

    time = np.arange(len(bits) * POINTS_PER_UI) * UI / POINTS_PER_UI
    voltage = np.full_like(time, levels[0])
    for k in range(1, len(bits)):
        centre = k * UI + jitter * rng.choice([-1, 1])
        phase = np.clip((time - centre) / EDGE + 0.5, 0, 1)
        voltage += (levels[k] - levels[k - 1]) * (1 - np.cos(np.pi * phase)) / 2
    return time, voltage


# eye

def test_eye_height_with_isi():
    bits = prbs7(127)
    time, voltage = nrz(bits, isi=0.05)
    samples = eye.fold(time, voltage, 0.0, UI, len(bits) - 1)
    height = eye.eye_height(samples, bits[:-1])
    assert height == pytest.approx(LEVEL_ZERO - LEVEL_ONE - 2 * 0.05, abs=1e-6)


def test_eye_height_closed_with_wrong_polarity():
    bits = prbs7(127)
    time, voltage = nrz(bits)
    samples = eye.fold(time, voltage, 0.0, UI, len(bits) - 1)
    assert eye.eye_height(samples, bits[:-1], one_is_low=False) < -0.7


def test_eye_width_with_jitter():
    bits = prbs7(127)
    time, voltage = nrz(bits, jitter=JITTER)
    samples = eye.fold(time, voltage, 0.0, UI, len(bits) - 1)
    width = eye.eye_width(samples, bits[:-1])
    assert width == pytest.approx(1 - 2 * JITTER / UI, abs=0.015)
    assert eye.eye_height(samples, bits[:-1]) == pytest.approx(LEVEL_ZERO - LEVEL_ONE, abs=1e-6)


def test_eye_width_with_bits_one_late():
    bits = prbs7(127)
    time, voltage = nrz(bits, jitter=JITTER)
    samples = eye.fold(time, voltage, 0.0, UI, len(bits) - 2)
    assert eye.eye_width(samples, bits[1:-1]) == 0
    assert eye.eye_height(samples, bits[1:-1]) < 0


def test_eye_threshold_mid_opening():
    bits = prbs7(127)
    time, voltage = nrz(bits, isi=0.05)
    samples = eye.fold(time, voltage, 0.0, UI, len(bits) - 1)
    assert eye.eye_threshold(samples, bits[:-1]) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_eye_height_takes_worst_of_each_level(order):
    bits = np.array([0, 0, 1, 1])[order]
    samples = np.array([[0.9], [0.7], [0.1], [0.3]])[order]
    assert eye.eye_height(samples, bits) == pytest.approx(0.4)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_eye_height_takes_best_phase(order):
    bits = np.array([0, 1])
    samples = np.array([[0.6, 0.8], [0.4, 0.3]])[:, order]
    assert eye.eye_height(samples, bits) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_eye_width_takes_longest_run(order):
    bits = np.array([0, 1])
    zeros = np.array([1, 1, 0, 1, 1, 1, 1, 0, 0, 0], dtype=float)[order]
    samples = np.vstack([zeros, np.full(10, 0.5)])
    assert eye.eye_width(samples, bits) == pytest.approx(0.4)


def test_eye_width_does_not_wrap():
    bits = np.array([0, 1])
    zeros = np.array([1, 1, 1, 0, 0, 0, 0, 1, 1, 1], dtype=float)
    samples = np.vstack([zeros, np.full(10, 0.5)])
    assert eye.eye_width(samples, bits) == pytest.approx(0.3)


# alignment and errors

@pytest.mark.parametrize("lag", [-7, 0, 4])
def test_find_lag(lag):
    sent = prbs7(127)
    if lag >= 0:
        received = np.concatenate([np.zeros(lag, dtype=int), sent])[:100]
    else:
        received = sent[-lag:100 - lag]
    found = eye.find_lag(received, sent, range(-20, 21))
    assert found == lag
    assert eye.count_errors(received, sent, found) == (0, 100 - max(lag, 0))


def test_count_errors_counts_flipped_bits():
    sent = prbs7(127)
    received = sent[:-2].copy()
    received = np.concatenate([[0, 0], received])
    received[[20, 50, 90]] ^= 1
    errors, compared = eye.count_errors(received, sent, 2)
    assert (errors, compared) == (3, 125)


def test_find_lag_prefers_fewer_errors():
    sent = prbs7(127)
    received = np.concatenate([[1, 0, 1], sent[:100]])
    received[40] ^= 1
    assert eye.find_lag(received, sent, range(0, 8)) == 3
    assert eye.find_lag(received, sent, range(7, -1, -1)) == 3


def test_find_lag_rejects_ambiguous_pattern():
    sent = np.tile([0, 1], 50)
    with pytest.raises(MeasurementError):
        eye.find_lag(sent, sent, range(-4, 5))


def test_decide_polarity():
    samples = np.array([0.1, 0.9, 0.45, 0.55])
    assert list(eye.decide(samples, 0.5)) == [1, 0, 1, 0]
    assert list(eye.decide(samples, 0.5, one_is_low=False)) == [0, 1, 0, 1]


def test_tap_mismatches():
    bits = prbs7(127)
    pre = np.concatenate([bits[1:], [0]])
    post = np.concatenate([[0], bits[:-1]])
    counts = eye.tap_mismatches(pre, bits, post, bits)
    assert {name: count.errors for name, count in counts.items()} == \
        {"pre": 0, "main": 0, "post": 0}

    swapped = eye.tap_mismatches(post, bits, pre, bits)
    assert swapped["pre"].errors > 30
    assert swapped["post"].errors > 30
    assert swapped["main"].errors == 0


# edges and resampling

def test_edge_times_of_raised_cosine():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 0, 0])
    time, voltage = nrz(bits)
    edges = eye.edge_times(time, voltage)
    # 20-80% of a raised-cosine edge lasts acos(-0.6) - acos(0.6) over pi of its span
    expected = EDGE * (np.arccos(-0.6) - np.arccos(0.6)) / np.pi
    assert len(edges.fall) == 3 and len(edges.rise) == 3
    assert np.allclose(edges.fall, expected, rtol=0.01)
    assert np.allclose(edges.rise, expected, rtol=0.01)


@pytest.mark.parametrize("slow_first", [True, False])
def test_edge_times_keep_order(slow_first):
    time = np.linspace(0, 10, 1001)
    ramps = [(1.0, 2.0), (6.0, 6.5)] if slow_first else [(1.0, 1.5), (6.0, 7.0)]
    voltage = np.zeros_like(time)
    for start, stop in ramps:
        voltage += np.clip((time - start) / (stop - start), 0, 1)
    voltage = np.where(time > 4, voltage - 1, voltage)
    voltage = np.clip(voltage, 0, 1)
    edges = eye.edge_times(time, voltage, 0, 1)
    expected = [0.6, 0.3] if slow_first else [0.3, 0.6]
    assert np.allclose(edges.rise, expected, atol=0.02)


def test_edge_times_ignore_runt():
    time = np.linspace(0, 10, 1001)
    voltage = np.interp(time, [0, 1, 2, 3, 4, 5, 6], [0, 0, 0.5, 0, 0, 1, 1])
    edges = eye.edge_times(time, voltage, 0, 1)
    assert np.allclose(edges.rise, [0.6], atol=0.01)
    assert len(edges.fall) == 0


def test_resample():
    assert eye.resample([0, 1, 2], [0, 10, 0], [0.5, 1.5]) == pytest.approx([5, 5])


# bad input

@pytest.mark.parametrize("time, voltage", [
    (None, [1, 2, 3]),
    ([], []),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, 1], [0, 1, 2]),
    ([0, 2, 1], [0, 1, 2]),
    ([0], [1]),
    (["a", "b"], [0, 1]),
])
def test_bad_waveform_raises(time, voltage):
    with pytest.raises(MeasurementError):
        eye.resample(time, voltage, [0.5])
    with pytest.raises(MeasurementError):
        eye.edge_times(time, voltage)


def test_resample_outside_waveform_raises():
    with pytest.raises(MeasurementError):
        eye.resample([0, 1, 2], [0, 1, 0], [2.5])


def test_fold_beyond_waveform_raises():
    time, voltage = nrz(prbs7(20))
    with pytest.raises(MeasurementError):
        eye.fold(time, voltage, 0.0, UI, 21)


@pytest.mark.parametrize("received, sent", [
    (None, prbs7(100)),
    ([], prbs7(100)),
    ([0, 1, 2] * 30, prbs7(100)),
    ([0.0, np.nan] * 30, prbs7(100)),
    (prbs7(10), prbs7(10)),
])
def test_bad_bits_raise(received, sent):
    with pytest.raises(MeasurementError):
        eye.find_lag(received, sent, range(-2, 3))
    with pytest.raises(MeasurementError):
        eye.count_errors(received, sent, 0)


def test_eye_needs_both_levels_and_matching_rows():
    samples = np.ones((4, 10))
    with pytest.raises(MeasurementError):
        eye.eye_height(samples, [1, 1, 1, 1])
    with pytest.raises(MeasurementError):
        eye.eye_height(samples, [0, 1, 0])
    with pytest.raises(MeasurementError):
        eye.eye_width(np.full((2, 10), np.nan), [0, 1])


def test_edge_times_without_edge_raises():
    with pytest.raises(MeasurementError):
        eye.edge_times([0, 1, 2, 3], [0.0, 0.1, 0.0, 0.1], 0, 1)
