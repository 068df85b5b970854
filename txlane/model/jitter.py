"""Total jitter of a long PRBS31 run at the far-end node, as a dual-Dirac estimate."""

import dataclasses

import numpy as np
from scipy import fft, special, stats

from ..prbs import prbs
from . import link, params

CLOCK_JITTER = 0.5e-12
TARGET_BER = 1e-12
RUN_BITS = 1 << 20
SEED = 31
CHUNK_BITS = 1 << 15


def q_of(ber):
    """Q of a Gaussian tail, Q(1e-12) = 7.03."""
    return float(stats.norm.isf(ber))


def dual_dirac_tj(deterministic, sigma, ber=TARGET_BER):
    return deterministic + 2 * q_of(ber) * sigma


def bathtub(x, deterministic, sigma, ui=1.0):
    """Error rate against the sampling point x (same unit as ui) from the dual-Dirac model.

    Each crossing is taken as its outer Dirac alone with the whole transition weight, so the curve
    meets TARGET_BER exactly where the opening equals ui - TJ.
    """
    x = np.asarray(x, dtype=float)
    half = deterministic / 2
    left = special.ndtr(-(x - half) / sigma)
    right = special.ndtr(-(ui - x - half) / sigma)
    return left + right


def edge_rows(response):
    """Slope of the step response in the rows of the pulse response, volts per second per ampere.

    A step at UI 0 is the pulse at UI 0 plus the pulses at UIs 1, 2 and on, so the step is the
    pulse summed over shifts of whole UIs.
    """
    flat = response.rows.ravel()
    step = np.zeros_like(flat)
    for shift in range(response.rows.shape[0]):
        start = shift * link.STEPS
        step[start:] += flat[:len(flat) - start]
    slope = np.gradient(step, link.SAMPLE)
    return link.Response(slope.reshape(response.rows.shape), response.first)


def event_rows(response):
    """Slope of a driver term's own response, which one event starts, volts per second per ampere."""
    slope = np.gradient(response.rows.ravel(), link.SAMPLE)
    return link.Response(slope.reshape(response.rows.shape), response.first)


@dataclasses.dataclass
class Jitter:
    deterministic: float
    random: float
    total: float
    threshold: float
    crossings: np.ndarray
    clean_crossings: np.ndarray

    def in_ui(self):
        return {"dj_ui": self.deterministic / link.UI, "rj_ui": self.random / link.UI, "tj_ui": self.total / link.UI}


def shifted_rows(response, phase_offset):
    """The response rows moved by phase_offset samples, keeping the UI numbering of the rows."""
    flat = response.rows.ravel()
    moved = np.zeros_like(flat)
    if phase_offset >= 0:
        moved[:len(flat) - phase_offset] = flat[phase_offset:]
    else:
        moved[-phase_offset:] = flat[:len(flat) + phase_offset]
    return link.Response(moved.reshape(response.rows.shape), response.first)


def common_rows(responses):
    """The responses padded with zero rows so that they all start and end at the same UI."""
    first = min(response.first for response in responses.values())
    last = max(response.first + response.rows.shape[0] for response in responses.values())
    padded = {}
    for tap, response in responses.items():
        rows = np.zeros((last - first, link.STEPS))
        start = response.first - first
        rows[start:start + response.rows.shape[0]] = response.rows
        padded[tap] = link.Response(rows, first)
    return padded


class Convolver:
    """sum_j sequence[m - j] rows[j] over blocks of rows m, with every response's FFT taken once."""

    def __init__(self, first, length, count):
        self.first, self.length, self.count = first, length, count
        self.size = fft.next_fast_len(count + length - 1)

    def spectrum_of_rows(self, rows):
        return fft.rfft(rows, self.size, axis=0)

    def spectrum_of_sequence(self, sequence, first_row):
        low = first_row - self.first - (self.length - 1)
        high = low + self.count + self.length - 1
        segment = np.zeros(high - low)
        inside = slice(max(low, 0), min(high, len(sequence)))
        segment[inside.start - low:inside.stop - low] = sequence[inside]
        return fft.rfft(segment, self.size)

    def rows(self, spectrum):
        full = fft.irfft(spectrum, self.size, axis=0)
        return full[self.length - 1:self.length - 1 + self.count]


def crossing_times(wave, bits, previous, threshold):
    """Crossing time of each row whose bit differs from the one before, in samples from the row's middle.

    Row m runs from bit m-1's eye centre to bit m's. Where a row crosses the threshold more than once,
    the crossing nearest the middle is taken. A transition row with no crossing raises.
    """
    rows = np.nonzero(np.asarray(bits) != np.asarray(previous))[0]
    above = wave[rows] >= threshold
    changes = above[:, 1:] != above[:, :-1]
    if not np.all(changes.any(axis=1)):
        raise link.ModelError("a transition never crosses the threshold: the eye is closed")
    middle = link.STEPS // 2
    distance = np.where(changes, np.abs(np.arange(link.STEPS - 1) + 0.5 - middle), np.inf)
    index = np.argmin(distance, axis=1)
    before = wave[rows, index]
    after = wave[rows, index + 1]
    fraction = (threshold - before) / (after - before)
    slope = (after - before) / link.SAMPLE
    return rows, index + fraction - middle, slope


def eye_centre(responses, amperes):
    """Best phase of the PRBS7 eye and the threshold in the middle of its opening, as a far-end drop."""
    bits = prbs(7, 127)
    drop = sum(amperes[name] * wave for name, wave in link.code_waves(bits, responses).items())
    ones = bits == 1
    openings = drop[ones].min(axis=0) - drop[~ones].max(axis=0)
    centre = int(np.argmax(openings))
    if openings[centre] <= 0:
        raise link.ModelError("the PRBS7 eye is closed, so no crossing can be placed")
    return centre, float((drop[ones, centre].min() + drop[~ones, centre].max()) / 2)


def run(corner, responses, codes, bits=RUN_BITS, seed=SEED, clock_jitter=CLOCK_JITTER):
    """Crossings of a PRBS31 run with and without the random parts, and the dual-Dirac TJ.

    Assumed: white clock jitter at every UI boundary, common to the three taps, the 5 GHz duty
    moving every second boundary by (2 duty - 1) UI, and the driver noise as Gaussian voltage at the
    far end, turned into time through the slope at each crossing. The deterministic jitter is taken
    as the peak-to-peak of the clean crossings, an upper bound of the dual-Dirac DJ. A driver term's
    events move with main's boundary.
    """
    if bits < 4 * link.POSTCURSOR_UI:
        raise link.ModelError(f"a jitter run needs at least {4 * link.POSTCURSOR_UI} bits, not {bits}")
    rng = np.random.default_rng(seed)
    pattern = prbs(31, bits).astype(float)
    amperes = link.tap_amperes(corner, codes)
    centre, threshold = eye_centre(responses, amperes)

    # timing of every UI boundary
    duty = np.zeros(bits)
    duty[1::2] = (2 * corner.duty - 1) * link.UI
    clock = rng.normal(0.0, clock_jitter, bits)
    changes = np.diff(pattern, prepend=pattern[0])

    # Rows run from one bit's eye centre to the next, so each crossing sits near the middle of a row.
    # A tap's transition of bit k leaves at boundary k plus the tap's offset and takes that boundary's timing.
    # The correction is a bit's response, as a tap's is. A transition's or a lone bit's response starts
    # at its event, so its own slope, not a step's, carries the timing of that boundary.
    offsets = {"pre": -1, "post": 1}
    names = list(responses)
    stepped = set(params.TAPS) | {"correction"}
    rows = common_rows({name: shifted_rows(responses[name], centre - link.STEPS) for name in names})
    first, length = rows["main"].first, rows["main"].rows.shape[0]
    convolver = Convolver(first, length, CHUNK_BITS)
    sequences = {**dict.fromkeys(params.TAPS, pattern), **link.term_sequences(pattern)}
    events = {name: changes if name in stepped else sequences[name] for name in names}
    pulses = {name: amperes[name] * convolver.spectrum_of_rows(rows[name].rows) for name in names}
    edges = {name: amperes[name] * convolver.spectrum_of_rows(
                 (edge_rows(rows[name]) if name in stepped else event_rows(rows[name])).rows) for name in names}
    timed = {name: (events[name] * np.roll(duty, -offsets.get(name, 0)), events[name] * np.roll(clock, -offsets.get(name, 0)))
             for name in names}

    clean_times, jitter_times, jitter_slopes = [], [], []
    for first_row in range(length, bits, CHUNK_BITS):
        count = min(CHUNK_BITS, bits - first_row)
        clean = 0
        moved = 0
        for name in names:
            sequence_spectrum = convolver.spectrum_of_sequence(sequences[name], first_row)[:, None]
            duty_spectrum = convolver.spectrum_of_sequence(timed[name][0], first_row)[:, None]
            clock_spectrum = convolver.spectrum_of_sequence(timed[name][1], first_row)[:, None]
            clean = clean + sequence_spectrum * pulses[name] - duty_spectrum * edges[name]
            moved = moved - clock_spectrum * edges[name]
        clean = convolver.rows(clean)[:count]
        moved = convolver.rows(moved)[:count]
        window = pattern[first_row - 1:first_row + count]
        _, times, _ = crossing_times(clean, window[1:], window[:-1], threshold)
        _, shifted, slope = crossing_times(clean + moved, window[1:], window[:-1], threshold)
        clean_times.append(times)
        jitter_times.append(shifted)
        jitter_slopes.append(slope)

    clean_times = np.concatenate(clean_times) * link.SAMPLE
    slopes_all = np.concatenate(jitter_slopes)
    noise = rng.normal(0.0, corner.driver_noise, len(slopes_all))
    jitter_times = np.concatenate(jitter_times) * link.SAMPLE - noise / slopes_all

    deterministic = float(np.ptp(clean_times))
    random = float(np.std(jitter_times - clean_times))
    # crossings are given from the middle of the clean spread, where the dual-Dirac model centres them
    middle = (clean_times.max() + clean_times.min()) / 2
    return Jitter(deterministic, random, dual_dirac_tj(deterministic, random), threshold,
                  jitter_times - middle, clean_times - middle)
