"""Far-end response of each tap, the eye of a data pattern and the FFE code search."""

import dataclasses
import itertools
import os
import pathlib
import subprocess

import numpy as np

from .. import deck, eye
from ..prbs import prbs
from . import params

UI = 100e-12
STEPS = eye.PHASE_STEPS
SAMPLE = UI / STEPS
POINTS = 1 << 15
FREQ_STEP = 1 / (POINTS * SAMPLE)
# The channel's AC run stops near 61 GHz. Above that the tap edges and the coax leave nothing.
AC_POINTS = 2000
ROOT = pathlib.Path(__file__).resolve().parents[2]

# UIs of response kept ahead of and after the cursor
PRECURSOR_UI = 4
POSTCURSOR_UI = 200

# The driver's terms beyond its linear steps, each carried by the main tap's current: a correction of
# the bit's own response, one for every transition, and one for every lone bit (a bit that differs from
# both of its neighbours), all measured at the pad into R_L.
DRIVER_TERMS = ("correction", "transition", "lone")

# the physical bound: the specification's pad and ESD capacitance, and the ideal driver's edges
PAD_CAPACITANCE = 200e-15
IDEAL_EDGE = 20e-12

# the FFE search's ranges
SEARCH_MAIN = range(1, 128)
SEARCH_PRE = range(0, 32)
SEARCH_POST = range(0, 64)


class ModelError(RuntimeError):
    pass


def frequencies():
    return np.arange(POINTS // 2 + 1) * FREQ_STEP


# channel

@dataclasses.dataclass
class Channel:
    load: int
    freq: np.ndarray
    impedance: np.ndarray
    transfer: np.ndarray

    def on_grid(self):
        """Impedance and transfer on the FFT grid, the transfer zero past the AC run."""
        freq = frequencies()
        count = len(self.freq)
        if count > len(freq) or not np.allclose(self.freq, freq[:count], rtol=1e-5, atol=1e-3 * FREQ_STEP):
            raise ModelError(f"channel{self.load} was not run on the model's frequency grid")
        impedance = np.full(len(freq), self.impedance[-1], dtype=complex)
        transfer = np.zeros(len(freq), dtype=complex)
        impedance[:count] = self.impedance
        transfer[:count] = self.transfer
        return impedance, transfer


def channel_deck(load, table, dc_table):
    netlist = ROOT / "channel" / f"channel{load}.spice"
    if not netlist.is_file():
        raise ModelError(f"no channel netlist {netlist}")
    return "\n".join([
        f"channel{load} seen from the pad, receiver attached",
        f".include {netlist}",
        "iin 0 pad dc 1 ac 1",
        f"xchannel pad rx channel{load}",
        f"rrx rx 0 {load}",
        "crx rx 0 250f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"wrdata {dc_table} v(pad) v(rx)",
        f"ac lin {AC_POINTS} {FREQ_STEP:.9e} {AC_POINTS * FREQ_STEP:.9e}",
        f"wrdata {table} v(pad) v(rx)",
        ".endc",
        ".end",
    ]) + "\n"


def start_file(folder):
    """Outside signoff, ngspice gets the kit's compiled models from a start file in the run's folder."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    models = sorted(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise ModelError("no SPICE_USERINIT_DIR and no compiled models of the kit under PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(deck, folder, name):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start_file(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "Error" in log or "error:" in log:
        raise ModelError(f"ngspice failed on {path} (exit {done.returncode}), see {name}.log")
    return log


def read_table(path, columns):
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ModelError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name} is garbled")
    return data


def channel_ac(load, folder):
    """The channel's impedance from the pad and its transfer to the receiver node, from an AC run."""
    folder = pathlib.Path(folder)
    table, dc_table = folder / f"channel{load}_ac.txt", folder / f"channel{load}_dc.txt"
    for stale in (table, dc_table):
        stale.unlink(missing_ok=True)
    run_ngspice(channel_deck(load, table.name, dc_table.name), folder, f"channel{load}")
    ac = read_table(table, 5)
    dc = read_table(dc_table, 3)
    if len(ac) != AC_POINTS:
        raise ModelError(f"channel{load} AC run gave {len(ac)} points, not {AC_POINTS}")
    pad = np.concatenate([[dc[0, 1]], ac[:, 1] + 1j * ac[:, 2]])
    rx = np.concatenate([[dc[0, 2]], ac[:, 3] + 1j * ac[:, 4]])
    freq = np.concatenate([[0.0], ac[:, 0]])
    return Channel(load, freq, pad, rx / pad)


# pad

def replica_resistance(corner, tap, n, load):
    """REP's drop per ampere of the tap's pad-side current."""
    share = (corner.n0 / n + corner.beta(load)) / corner.replica_ratio
    return corner.r_rep * share * corner.replica_gain / corner.tap_gain[tap]


def bit_current(freq, edge):
    """Spectrum of one UI of unit tap current with linear edges of the given 20-80% time."""
    ramp = edge / 0.6
    return UI * np.sinc(freq * UI) * np.sinc(freq * ramp) * np.exp(-1j * np.pi * freq * (UI + ramp))


def pad_voltage(corner, tap, n, load, channel_impedance):
    """SDO's drop per ampere of tap current for one UI into the channel, on the FFT grid.

    Without a measured pad, the termination adds (D_REP - D_SDO) / Z_out to the tap current, with
    REP a single pole behind its own tap current. A measured pad step into R_L gives the Norton
    current instead, and its measured Z_out(f) the termination's admittance.
    """
    freq = frequencies()
    omega = 2 * np.pi * freq
    load_admittance = 1 / channel_impedance
    step = corner.waves.get(f"pad_step{load}_{tap}", corner.waves.get(f"pad_step{load}_main"))
    if step is None:
        zout = corner.zout(n, load)
        termination = 1 / zout + 1j * omega * corner.sdo_capacitance
        rep = replica_resistance(corner, tap, n, load) / (1 + 1j * omega * corner.rep_tau)
        norton = bit_current(freq, corner.tap_edge) * (1 + rep / zout)
        return norton / (termination + load_admittance)

    termination = 1 / measured_zout(corner, load, freq)
    pulse = measured_pulse(step)
    resistance = step["resistance"]
    return pulse * (termination + 1 / resistance) / (termination + load_admittance)


def held_step(step, count):
    """A measured step on the 1 ps grid from its start, zero before it and held at its last value after it."""
    time = np.arange(count) * SAMPLE
    return np.interp(time + step["time"][0], step["time"], step["drop"], left=0.0, right=step["drop"][-1])


def linear_pad_drop(corner, load, streams, codes):
    """SDO's drop into R_L that the measured steps give for tap streams of one UI a bit from t = 0.

    Each stream's first bit counts as held before the run, so the drop is right up to a constant. Pre and
    post take current out of SDO.
    """
    count = len(streams["main"]) * STEPS
    signs = {"pre": -1.0, "main": 1.0, "post": -1.0}
    total = np.zeros(count)
    for tap in params.TAPS:
        step = corner.waves.get(f"pad_step{load}_{tap}", corner.waves.get(f"pad_step{load}_main"))
        if step is None:
            raise ModelError(f"the corner holds no pad step at {load} ohm")
        bits = np.asarray(streams[tap], dtype=float)
        changes = np.zeros(count)
        changes[::STEPS] = np.diff(bits, prepend=bits[0])
        response = np.fft.irfft(np.fft.rfft(changes, 2 * count) * np.fft.rfft(held_step(step, count), 2 * count), 2 * count)
        total += signs[tap] * corner.tap_current(tap, getattr(codes, tap)) * response[:count]
    return total


def term_sequences(bits):
    """The main stream's events for each driver term: its bits, its transitions and its lone bits.

    Bit k's transition is the change from bit k - 1, and its lone bit is bit k - 1, so the pattern is
    taken as periodic, bit -1 being the last.
    """
    bits = np.asarray(bits, dtype=float)
    transition = (bits - np.roll(bits, 1)) ** 2
    return {"correction": bits, "transition": transition, "lone": transition * np.roll(transition, 1)}


def term_pad(corner, term, load, channel_impedance):
    """SDO's drop into the channel per ampere of main current for one event of a driver term, on the FFT grid.

    The term's rows were measured into R_L, so, as for a step, the drop becomes the Norton current
    through the termination's measured admittance.
    """
    terms = corner.waves[f"driver_terms{load}"]
    flat = np.asarray(terms[term], dtype=float).ravel()
    kernel = np.zeros(POINTS)
    np.add.at(kernel, (terms["first"] * STEPS + np.arange(len(flat))) % POINTS, flat)
    freq = frequencies()
    termination = 1 / measured_zout(corner, load, freq)
    return np.fft.rfft(kernel) * SAMPLE * (termination + 1 / terms["resistance"]) / (termination + 1 / channel_impedance)


def measured_zout(corner, load, freq):
    table = corner.waves[f"zout{load}"]
    real = np.interp(freq, table["freq"], table["zout"].real)
    imag = np.interp(freq, table["freq"], table["zout"].imag)
    return real + 1j * imag


def measured_pulse(step):
    """Spectrum of a one-UI pulse built from a measured step, per ampere of tap current.

    The step is zero before its first point and holds its last value after the run.
    """
    time = np.arange(POINTS) * SAMPLE
    start = step["time"][0]
    drop = np.interp(time + start, step["time"], step["drop"], left=0.0, right=step["drop"][-1])
    later = np.interp(time + start - UI, step["time"], step["drop"], left=0.0, right=step["drop"][-1])
    pulse = drop - later
    pulse -= pulse[-1]
    return np.fft.rfft(pulse) * SAMPLE


# far-end response

@dataclasses.dataclass
class Response:
    """Far-end drop per ampere of tap current, `rows[i]` being UI `first + i` after the bit."""

    rows: np.ndarray
    first: int

    def shifted(self, uis):
        return Response(self.rows, self.first + uis)


def far_end_pulse(corner, channel, tap, n, load):
    """Far-end drop against time (1 ps steps) for one UI of one ampere of tap current, or for one event
    of a driver term per ampere of main current."""
    impedance, transfer = channel.on_grid()
    if tap in DRIVER_TERMS:
        spectrum = term_pad(corner, tap, load, impedance) * transfer
    else:
        spectrum = pad_voltage(corner, tap, n, load, impedance) * transfer
    return np.fft.irfft(spectrum, POINTS) / SAMPLE


def cursor_index(pulse):
    return int(np.argmax(pulse))


def response_rows(pulse, cursor):
    """Rows of one UI each, row PRECURSOR_UI holding the cursor in its middle phase.

    The pulse comes from an inverse FFT, so it is periodic in its window and the rows may wrap.
    """
    start = cursor - STEPS // 2 - PRECURSOR_UI * STEPS
    count = PRECURSOR_UI + POSTCURSOR_UI + 1
    if count * STEPS > len(pulse):
        raise ModelError("the far-end pulse is shorter than the rows the model keeps")
    index = (start + np.arange(count * STEPS)) % len(pulse)
    return Response(pulse[index].reshape(count, STEPS), -PRECURSOR_UI)


def streams_of(corner, load):
    """The taps, and the driver terms where the corner holds them for the load."""
    return params.TAPS + (DRIVER_TERMS if f"driver_terms{load}" in corner.waves else ())


def tap_responses(corner, channel, n, load):
    """Response of each tap and driver term, cursors aligned on main's, with the tap's UI offset applied.

    Pre carries b(k+1) and post b(k-1), so a bit's pre pulse leaves one UI early and its post pulse
    one UI late. Pre and post subtract. A driver term's events are counted in main's UIs.
    """
    pulses = {name: far_end_pulse(corner, channel, name, n, load) for name in streams_of(corner, load)}
    cursor = cursor_index(pulses["main"])
    shifts = {"pre": -1, "post": 1}
    signs = {"pre": -1.0, "post": -1.0}
    responses = {}
    for name, pulse in pulses.items():
        rows = response_rows(pulse, cursor)
        responses[name] = Response(signs.get(name, 1.0) * rows.rows, rows.first + shifts.get(name, 0))
    return responses


def ideal_responses(channel, load, capacitance=PAD_CAPACITANCE, edge=IDEAL_EDGE):
    """Tap responses of an ideal driver: tap currents with linear edges, and a termination of exactly R_L
    that takes no signal current, so the Norton current is twice the tap's, beside the pad's capacitance."""
    impedance, transfer = channel.on_grid()
    freq = frequencies()
    pad = 2 * bit_current(freq, edge) / (1 / load + 2j * np.pi * freq * capacitance + 1 / impedance)
    pulse = np.fft.irfft(pad * transfer, POINTS) / SAMPLE
    rows = response_rows(pulse, cursor_index(pulse))
    return {"pre": Response(-rows.rows, rows.first - 1), "main": rows, "post": Response(-rows.rows, rows.first + 1)}


def folded(response, period):
    """A response folded onto a periodic pattern: row q sums every row j with j = q (mod period)."""
    rows = np.zeros((period, response.rows.shape[1]))
    for offset, row in enumerate(response.rows):
        rows[(response.first + offset) % period] += row
    return rows


def periodic_wave(bits, response):
    """Far-end drop of a repeated pattern, row m holding bit m's cursor in its middle phase."""
    bits = np.asarray(bits, dtype=float)
    rows = folded(response, len(bits))
    spectrum = np.fft.fft(bits)[:, None] * np.fft.fft(rows, axis=0)
    return np.real(np.fft.ifft(spectrum, axis=0))


def code_waves(bits, responses):
    """Far-end drop per ampere of each tap and driver term for a repeated pattern."""
    sequences = term_sequences(bits)
    return {name: periodic_wave(sequences.get(name, bits), response) for name, response in responses.items()}


def tap_amperes(corner, codes):
    """Current of each tap at its code, and of main for every driver term."""
    amperes = {tap: corner.tap_current(tap, codes[tap]) for tap in params.TAPS}
    return {**amperes, **{term: amperes["main"] for term in DRIVER_TERMS}}


def drop_wave(corner, codes, waves):
    amperes = tap_amperes(corner, codes)
    return sum(amperes[name] * wave for name, wave in waves.items())


@dataclasses.dataclass
class Eye:
    height: float
    width: float


def pattern_eye(bits, drop):
    """Eye of the far-end node as the lane bench measures it: a one is the low level."""
    samples = -np.asarray(drop)
    return Eye(eye.eye_height(samples, bits), eye.eye_width(samples, bits))


def prbs7_eye(corner, channel, codes, n, load):
    bits = prbs(7, 127)
    waves = code_waves(bits, tap_responses(corner, channel, n, load))
    return pattern_eye(bits, drop_wave(corner, codes, waves))


def ideal_eye(channel, codes, load):
    """PRBS7 eye of the ideal driver at the codes' tap currents, 125 uA a code."""
    bits = prbs(7, 127)
    waves = code_waves(bits, ideal_responses(channel, load))
    drop = sum(codes[tap] * deck.TAP_STEP_AMPS * waves[tap] for tap in params.TAPS)
    return pattern_eye(bits, drop)


def measured_pattern_eye(corner, channel, record, load):
    """PRBS7 eye at the far-end node from SDO's drop into R_L in a transistor run of every tap.

    The drop is one period of a periodic pattern, so its spectrum lies on the period's harmonics. It
    becomes the Norton current through the termination's admittance, which then drives the channel.
    The rows are turned so that the pattern's bits line up with the far end's.
    """
    bits, drop = np.asarray(record["bits"]), np.asarray(record["drop"], dtype=float)
    period, steps = drop.shape
    if steps != STEPS or period != len(bits):
        raise ModelError("the PRBS run's drop is not one period of rows on the model's grid")
    freq = np.fft.rfftfreq(period * steps, SAMPLE)
    termination = 1 / measured_zout(corner, load, freq)
    impedance = np.interp(freq, channel.freq, channel.impedance.real) + 1j * np.interp(freq, channel.freq, channel.impedance.imag)
    transfer = np.interp(freq, channel.freq, channel.transfer.real) + 1j * np.interp(freq, channel.freq, channel.transfer.imag)
    transfer[freq > channel.freq[-1]] = 0
    spectrum = np.fft.rfft(drop.ravel()) * (termination + 1 / record["resistance"]) / (termination + 1 / impedance)
    far = np.fft.irfft(spectrum * transfer, period * steps)

    # the shift that best lines the far end up with the bits, each held for a whole UI
    pattern = np.repeat(np.asarray(bits, dtype=float) - 0.5, steps)
    correlation = np.fft.irfft(np.fft.rfft(far - far.mean()) * np.conj(np.fft.rfft(pattern)), period * steps)
    shift = int(np.argmax(correlation))
    return pattern_eye(bits, np.roll(far, -shift).reshape(period, steps))


# FFE search

def best_ffe(corner, channel, n, load, peak_codes=None):
    """Codes (main, pre, post) of the highest PRBS7 eye with main + pre + post within the peak."""
    peak = params.PEAK_CODES[load] if peak_codes is None else peak_codes
    bits = prbs(7, 127)
    return search_codes(corner, bits, code_waves(bits, tap_responses(corner, channel, n, load)), peak)


def search_codes(corner, bits, waves, peak):
    """Every code set within the peak, post codes at once; the highest opening at any phase wins.

    The driver terms scale with main's current, so they join main's wave.
    """
    unit = {tap: corner.tap_current(tap, 1) * waves[tap] for tap in params.TAPS}
    unit["main"] = unit["main"] + sum(corner.tap_current("main", 1) * waves[term] for term in DRIVER_TERMS if term in waves)
    ones, zeros = bits == 1, bits == 0

    best = None
    for main, pre in itertools.product(SEARCH_MAIN, SEARCH_PRE):
        room = peak - main - pre
        if room < 0:
            continue
        posts = np.arange(SEARCH_POST.start, min(SEARCH_POST.stop, room + 1))
        drop = main * unit["main"] + pre * unit["pre"] + posts[:, None, None] * unit["post"]
        openings = drop[:, ones].min(axis=1) - drop[:, zeros].max(axis=1)
        heights = openings.max(axis=1)
        index = int(np.argmax(heights))
        if best is None or heights[index] > best[0]:
            best = (float(heights[index]), main, pre, int(posts[index]))
    if best is None:
        raise ModelError(f"no FFE codes fit a peak of {peak} codes")
    height, main, pre, post = best
    return {"main": main, "pre": pre, "post": post}, height
