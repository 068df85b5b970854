"""Bit alignment, error count, eye and edge measurements of the lane bench."""

from typing import NamedTuple

import numpy as np

PHASE_STEPS = 100
MIN_OVERLAP = 16


class MeasurementError(ValueError):
    pass


class BitCount(NamedTuple):
    errors: int
    compared: int


class EdgeTimes(NamedTuple):
    rise: np.ndarray
    fall: np.ndarray


# input checks

def _samples(name, values, minimum=1, dimensions=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric") from error
    if array.ndim != dimensions:
        raise MeasurementError(f"{name} must have {dimensions} dimension(s), not {array.ndim}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if len(array) < minimum:
        raise MeasurementError(f"{name} has {len(array)} entries, at least {minimum} needed")
    return array


def _bits(name, values, minimum=1):
    array = _samples(name, values, minimum)
    if not np.all((array == 0) | (array == 1)):
        raise MeasurementError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def _waveform(time, voltage):
    time = _samples("time", time, minimum=2)
    voltage = _samples("voltage", voltage, minimum=2)
    if len(time) != len(voltage):
        raise MeasurementError(f"time has {len(time)} points but voltage has {len(voltage)}")
    if not np.all(np.diff(time) > 0):
        raise MeasurementError("time must increase strictly")
    return time, voltage


def _positive(name, number):
    if number is None or not np.isfinite(number) or number <= 0:
        raise MeasurementError(f"{name} must be a positive number, not {number}")
    return float(number)


# resampling and decisions

def resample(time, voltage, times):
    """Voltage at the given times, linear between points. No extrapolation."""
    time, voltage = _waveform(time, voltage)
    times = _samples("times", times)
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasurementError(
            f"times {times.min():.4g} to {times.max():.4g} fall outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g})")
    return np.interp(times, time, voltage)


def decide(samples, threshold, one_is_low=True):
    """Bits from sampled voltages. At the pad and at the receiver a one is the low level."""
    samples = _samples("samples", samples)
    if threshold is None or not np.isfinite(threshold):
        raise MeasurementError(f"threshold must be a number, not {threshold}")
    ones = samples < threshold if one_is_low else samples > threshold
    return ones.astype(int)


# alignment and errors

def _overlap(received, sent, lag):
    """Indices k of received for which sent[k - lag] exists."""
    first = max(0, lag)
    last = min(len(received), len(sent) + lag)
    return np.arange(first, last)


def count_errors(received, sent, lag):
    """Errors where received[k] differs from sent[k - lag], over the overlap."""
    received = _bits("received", received)
    sent = _bits("sent", sent)
    index = _overlap(received, sent, int(lag))
    if len(index) < MIN_OVERLAP:
        raise MeasurementError(f"only {len(index)} bits overlap at lag {lag}")
    errors = int(np.count_nonzero(received[index] != sent[index - int(lag)]))
    return BitCount(errors, len(index))


def find_lag(received, sent, lags):
    """Lag L with the lowest error ratio of received[k] against sent[k - L]."""
    received = _bits("received", received, MIN_OVERLAP)
    sent = _bits("sent", sent, MIN_OVERLAP)
    lags = [int(lag) for lag in lags]
    if not lags:
        raise MeasurementError("no lags to search")

    ratios = {}
    for lag in lags:
        index = _overlap(received, sent, lag)
        if len(index) >= MIN_OVERLAP:
            errors = np.count_nonzero(received[index] != sent[index - lag])
            ratios[lag] = errors / len(index)
    if not ratios:
        raise MeasurementError(f"fewer than {MIN_OVERLAP} bits overlap at every lag")

    best = min(ratios.values())
    winners = [lag for lag, ratio in ratios.items() if ratio == best]
    if len(winners) > 1:
        raise MeasurementError(f"alignment is ambiguous between lags {winners}")
    return winners[0]


def tap_mismatches(pre, main, post, bits):
    """Mismatch counts of the tap streams against bits k+1, k and k-1."""
    bits = _bits("bits", bits)
    counts = {}
    for name, stream, shift in (("pre", pre, 1), ("main", main, 0), ("post", post, -1)):
        # stream[k] carries bits[k + shift], which is received-against-sent at lag -shift
        counts[name] = count_errors(_bits(name, stream), bits, -shift)
    return counts


# eye

def fold(time, voltage, start, ui, count, steps=PHASE_STEPS):
    """Samples of `count` UIs from `start`, `steps` phases per UI, one row per UI.

    Rows are bits, so start should sit about half a UI ahead of the eye centre.
    """
    ui = _positive("ui", ui)
    if count is None or int(count) < 2:
        raise MeasurementError(f"count must be at least 2, not {count}")
    phases = np.arange(steps) * ui / steps
    times = float(start) + np.arange(int(count))[:, None] * ui + phases
    return resample(time, voltage, times.ravel()).reshape(int(count), steps)


def eye_openings(samples, bits, one_is_low=True):
    """Opening at each phase: lowest zero minus highest one when ones are low."""
    samples = _samples("samples", samples, minimum=2, dimensions=2)
    bits = _bits("bits", bits, minimum=2)
    if len(bits) != samples.shape[0]:
        raise MeasurementError(f"{len(bits)} bits for {samples.shape[0]} rows of samples")
    if bits.min() == bits.max():
        raise MeasurementError("bits need both zeros and ones")

    zeros = samples[bits == 0]
    ones = samples[bits == 1]
    if one_is_low:
        return zeros.min(axis=0) - ones.max(axis=0)
    return ones.min(axis=0) - zeros.max(axis=0)


def eye_height(samples, bits, one_is_low=True):
    """Opening at the best phase, in volts. Negative when the eye is closed."""
    return float(eye_openings(samples, bits, one_is_low).max())


def eye_width(samples, bits, one_is_low=True):
    """Longest run of phases with a positive opening, in UI.

    The run does not wrap round the end of the UI, because a row belongs to one bit.
    """
    openings = eye_openings(samples, bits, one_is_low)
    longest = run = 0
    for is_open in openings > 0:
        run = run + 1 if is_open else 0
        longest = max(longest, run)
    return longest / len(openings)


def eye_threshold(samples, bits, one_is_low=True):
    """Threshold in the middle of the opening at the best phase."""
    samples = _samples("samples", samples, minimum=2, dimensions=2)
    openings = eye_openings(samples, bits, one_is_low)
    best = int(np.argmax(openings))
    bits = _bits("bits", bits)
    column = samples[:, best]
    if one_is_low:
        return float((column[bits == 0].min() + column[bits == 1].max()) / 2)
    return float((column[bits == 1].min() + column[bits == 0].max()) / 2)


# edges

def _crossings(time, voltage, level):
    above = voltage >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times, rising


def edge_times(time, voltage, low=None, high=None):
    """20-80% rise and fall times of every complete edge, in waveform order.

    The levels default to the waveform's minimum and maximum. A crossing of one level
    that turns back before the other level is not an edge.
    """
    time, voltage = _waveform(time, voltage)
    low = float(voltage.min()) if low is None else float(low)
    high = float(voltage.max()) if high is None else float(high)
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise MeasurementError(f"high level {high} must be above low level {low}")

    level_20 = low + 0.2 * (high - low)
    level_80 = low + 0.8 * (high - low)
    times_20, rising_20 = _crossings(time, voltage, level_20)
    times_80, rising_80 = _crossings(time, voltage, level_80)

    events = sorted([(t, 20, r) for t, r in zip(times_20, rising_20)]
                    + [(t, 80, r) for t, r in zip(times_80, rising_80)])
    rise, fall = [], []
    for (start, start_level, start_up), (end, end_level, end_up) in zip(events, events[1:]):
        if start_up and end_up and (start_level, end_level) == (20, 80):
            rise.append(end - start)
        elif not start_up and not end_up and (start_level, end_level) == (80, 20):
            fall.append(end - start)
    if not rise and not fall:
        raise MeasurementError("no complete 20-80% edge in the waveform")
    return EdgeTimes(np.array(rise), np.array(fall))
