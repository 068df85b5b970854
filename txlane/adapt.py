"""The adapt bench: codes found by training at the corner, then tx_driver on transistors at those codes."""

import argparse
import dataclasses
import math
import os
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy as np

from . import driver, eye, netlist, soa
from .deck import CABLES, DEFAULT_CODES, UI, VCC, Codes
from .driver import Setup, SimulationError
from .model.blocks import SKIP_NEWTON

MODES = {75: 0, 50: 1}
# beta registers, code / 128
BETA = {load: codes.beta for load, codes in DEFAULT_CODES.items()}
WAVE = 0.150
ZOUT_FREQUENCY = 100e6
BAND = (10e6, 5e9)
# 10 MHz steps, so the band's ends and 100 MHz are grid points
SWEEP = "ac lin 500 10meg 5g"
LINE_DELAY = 0.5e-9
# far-end steps of the wave run: (time, wave in units of WAVE); each is read before it reaches the pad and after
STEPS = ((1e-9, 1), (3.5e-9, 0), (6e-9, -1), (8.5e-9, 0))
SETTLED = (1.0e-9, 1.5e-9)
# Long runs of 40 UI are read from 1.5 ns to 3.5 ns after they start, which is settled and ends before the
# edge's echo from the far end returns to the pad (about 4 ns).
LAUNCH_RUNS = (0, 1, 0)
LAUNCH_RUN_BITS = 40
LAUNCH_WINDOW = (1.5e-9, 3.5e-9)
STRESS_TIME = 2e-9
# training runs
MISSION_DENSITY = 0.25
MISSION_US = 20.0
TRAINING_LIMIT_US = 300.0
# Training drives n to the bottom on an open cable and to the top on 25 ohm; the pad is checked there.
STRESS_LOADS = {"open": None, "low": 25.0}


class MeasurementError(ValueError):
    pass


# measurements

def output_impedance(total, load):
    """Impedance into the driver from the impedance at its pad with the load and the load's own."""
    total, load = np.asarray(total, dtype=complex), np.asarray(load, dtype=complex)
    if total.shape != load.shape or total.size == 0:
        raise MeasurementError("impedances of the pad and of the load must be equal, non-empty sweeps")
    if not np.all(np.isfinite(total)) or not np.all(np.isfinite(load)):
        raise MeasurementError("impedance sweep holds NaN or infinite values")
    return 1 / (1 / total - 1 / load)


def impedance_at(frequency, impedance, target=ZOUT_FREQUENCY):
    """Magnitude of the impedance at a frequency that must lie on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasurementError(f"the sweep has no point at {target:g} Hz")
    return float(abs(impedance[index]))


def return_loss_db(frequency, impedance, reference, band=BAND):
    """Smallest return loss against the reference over the band, both ends included."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency.min() > band[0] * (1 + 1e-9) or frequency.max() < band[1] * (1 - 1e-9):
        raise MeasurementError(f"the sweep does not reach from {band[0]:g} Hz to {band[1]:g} Hz")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    impedance = np.asarray(impedance, dtype=complex)[inside]
    reflection = abs((impedance - reference) / (impedance + reference))
    return float(-20 * np.log10(reflection.max()))


def wave_reflection(before, after, wave):
    """Reflection coefficient of a wave that moves the pad from before to after."""
    if wave == 0:
        raise MeasurementError("a wave of zero size has no reflection")
    return (after - before) / wave - 1


def wave_return_loss_db(reflections):
    """Return loss of the largest of several reflections."""
    reflections = np.asarray(reflections, dtype=float)
    if reflections.size == 0 or not np.all(np.isfinite(reflections)):
        raise MeasurementError("no usable reflection")
    return float(-20 * np.log10(max(abs(reflections).max(), 1e-12)))


def furthest(impedances, load):
    """The impedance furthest from the load."""
    if not impedances:
        raise MeasurementError("no impedance to compare")
    return max(impedances, key=lambda value: abs(value - load))


def window_mean(time, voltage, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two samples between {start:g} s and {stop:g} s")
    return float(np.mean(voltage[inside]))


def launch_swing(time, voltage, runs, length, window=LAUNCH_WINDOW):
    """Mean pad level over the runs of zeros less that over the runs of ones, volts.

    Run k lasts from k x length, and is read inside the window counted from its start.
    """
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    levels = {0: [], 1: []}
    for index, bit in enumerate(runs):
        if bit not in levels:
            raise MeasurementError(f"run {index} is not a bit: {bit!r}")
        start = index * length
        levels[bit].append(window_mean(time, voltage, start + window[0], start + window[1]))
    if not levels[0] or not levels[1]:
        raise MeasurementError("the launch run needs a run of ones and a run of zeros")
    return float(np.mean(levels[0]) - np.mean(levels[1]))


# tables written by ngspice

def read_table(path, rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, with at least the rows asked for."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[0] < rows or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds no usable table")
    return {name: data[:, index] for index, name in enumerate(names)}


# transistor runs

class Sweep(NamedTuple):
    frequency: np.ndarray
    impedance: np.ndarray
    balance: float


class Wave(NamedTuple):
    reflections: list
    drift: float


@dataclasses.dataclass
class Runs:
    """tx_driver runs at one corner, with the devices whose safe-operating limits are checked."""

    setup: Setup
    devices: list = dataclasses.field(default_factory=list)
    over: dict = dataclasses.field(default_factory=dict)

    def at(self, cable):
        return dataclasses.replace(self.setup, cable=cable)

    def saves(self, vectors):
        """The run's own vectors, and the nodes and collector currents that the safe-operating checks read.

        Only these are saved, and the checks run on them in Python, because each let line of a check in
        ngspice searches every saved vector, which took longer than the transient itself.
        """
        nodes = {node for device in self.devices for node in device.nodes.values() if node not in netlist.GLOBAL_NODES}
        names = [f"v({node})" for node in sorted(nodes)]
        names += [soa.collector_current(device) for device in self.devices if device.model.startswith("npn")]
        names += [vector for vector in vectors if vector not in names]
        return [".save " + " ".join(names[index:index + 8]) for index in range(0, len(names), 8)]

    def check(self, raw, name):
        table = soa.read_raw(raw)
        for path, failed in soa.violations_in(table, self.devices, table["time"] >= 0).items():
            self.over.setdefault(path, []).extend(f"{check} in {name}" for check in failed)

    def sweep(self, codes, cable, ones, name, band=True):
        """Z_out of the driver in one static state, over the band (with SDO - REP at DC) or at 100 MHz alone."""
        setup = self.at(cable)
        lines = driver.common(setup, f"tx_driver impedance, {cable} ohm") + driver.static_inputs(ones) + [driver.driver_call(codes)]
        lines.append(SKIP_NEWTON)
        # The load alone sits beside the driver on nodes of its own, so one AC run gives both impedances.
        lines += ["iac 0 sdo dc 0 ac 1", *driver.channel_load(cable, "load_sdo", "load_"), "iload 0 load_sdo dc 0 ac 1"]
        table = setup.folder / f"{name}.txt"
        lines += [".control", "set num_threads=1"]
        if band:
            # The AC run keeps its operating point as a plot of its own, so SDO - REP is read there and the
            # point, which takes longer than the sweep, is solved once.
            lines += ["option keepopinfo", SWEEP, "setplot op1", "let sdo_minus_rep = v(sdo_stage) - v(rep)",
                      "print sdo_minus_rep", "setplot ac1"]
        else:
            lines.append(f"ac lin 1 {ZOUT_FREQUENCY:g} {ZOUT_FREQUENCY:g}")
        lines += ["set wr_singlescale", "set wr_vecnames", "let total_re = real(v(sdo))", "let total_im = imag(v(sdo))",
                  "let load_re = real(v(load_sdo))", "let load_im = imag(v(load_sdo))",
                  f"wrdata {table} total_re total_im load_re load_im", ".endc"]
        log = driver.run(setup.folder, name, lines)
        balance = driver.values(log, ["sdo_minus_rep"])["sdo_minus_rep"] if band else math.nan
        column = read_table(table, rows=1)
        total = column["total_re"] + 1j * column["total_im"]
        load = column["load_re"] + 1j * column["load_im"]
        return Sweep(np.real(column["frequency"]), output_impedance(total, load), balance)

    def wave(self, codes, cable, ones, name):
        """Reflections of a wave from an ideal line of the cable's impedance, up and then down, in one static state."""
        setup = self.at(cable)
        source = ["0 {vcc}"]
        for when, size in STEPS:
            previous = source[-1].split()[1]
            level = f"{{vcc+{2 * WAVE * size:g}}}" if size else "{vcc}"
            source += [f"{when:.4e} {previous}", f"{when + 30e-12:.4e} {level}"]
        lines = driver.supplies(setup, f"tx_driver wave from the cable, {cable} ohm") + driver.static_inputs(ones)
        lines += [driver.driver_call(codes), f"tline sdo 0 line_far 0 z0={cable} td={LINE_DELAY:g}",
                  f"rline line_far line_src {cable}", f"vline line_src 0 pwl({' '.join(source)})", SKIP_NEWTON]
        stop = STEPS[-1][0] + LINE_DELAY + SETTLED[1]
        table = setup.folder / f"{name}.txt"
        raw = setup.folder / f"{name}.raw"
        lines += self.saves(["v(sdo)"]) + [".control", "set num_threads=1", f"tran 5p {stop:.4e} 0 20p", "set wr_singlescale",
                                            "set wr_vecnames", f"wrdata {table} v(sdo)", "set filetype=binary",
                                            f"write {raw}", ".endc"]
        driver.run(setup.folder, name, lines)
        self.check(raw, name)
        column = read_table(table)
        time, pad = column["time"], column["v(sdo)"]
        reflections, drift = [], 0.0
        middle = (SETTLED[0] + SETTLED[1]) / 2
        for when, size in STEPS:
            arrival = when + LINE_DELAY
            before = window_mean(time, pad, arrival - 0.4e-9, arrival - 0.05e-9)
            after = window_mean(time, pad, arrival + SETTLED[0], arrival + SETTLED[1])
            halves = [window_mean(time, pad, arrival + start, arrival + stop) for start, stop in ((SETTLED[0], middle), (middle, SETTLED[1]))]
            drift = max(drift, abs(halves[1] - halves[0]))
            if size:
                reflections.append(wave_reflection(before, after, size * WAVE))
        return Wave(reflections, drift)

    def stress(self, codes, load, ones, name):
        """A short run with the pad open (load None) or on a resistor to vcc, for the safe-operating count; SDO's level."""
        setup = self.setup
        lines = driver.supplies(setup, f"tx_driver on a {'open' if load is None else f'{load:g} ohm'} load")
        lines += driver.static_inputs(ones) + [driver.driver_call(codes), SKIP_NEWTON]
        if load is not None:
            lines.append(f"rload sdo {VCC} {load:g}")
        raw = setup.folder / f"{name}.raw"
        lines += self.saves(["v(sdo)"]) + [".control", "set num_threads=1", f"tran 10p {STRESS_TIME:.4e} 0 50p",
                                            f"meas tran sdo_v find v(sdo) at={STRESS_TIME:.4e}", "set filetype=binary",
                                            f"write {raw}", ".endc"]
        log = driver.run(setup.folder, name, lines)
        self.check(raw, name)
        return driver.values(log, ["sdo_v"])["sdo_v"]

    def launch(self, codes, name):
        """Pad swing between long runs, FFE off, with the 75 ohm channel; also SDO and REP edges."""
        setup = self.at(75)
        bits = np.repeat(LAUNCH_RUNS, LAUNCH_RUN_BITS)
        lines = driver.common(setup, "tx_driver launch, 75 ohm cable") + driver.pattern_inputs(bits, 0.0, UI)
        lines += [driver.driver_call(codes), SKIP_NEWTON]
        stop = len(bits) * UI
        table = setup.folder / f"{name}.txt"
        raw = setup.folder / f"{name}.raw"
        lines += self.saves(["v(sdo)", "v(rep)"]) + [".control", "set num_threads=1", f"tran 1p {stop:.4e} 0 5p",
                                                      "set wr_singlescale", "set wr_vecnames", f"wrdata {table} v(sdo) v(rep)",
                                                      "set filetype=binary", f"write {raw}", ".endc"]
        driver.run(setup.folder, name, lines)
        self.check(raw, name)
        column = read_table(table)
        time = column["time"]
        figures = {"launch_mvpp": 1e3 * launch_swing(time, column["v(sdo)"], LAUNCH_RUNS, LAUNCH_RUN_BITS * UI)}
        # edges between the settled levels, not the extremes, which carry the far end's echo
        for node in ("sdo", "rep"):
            voltage = column[f"v({node})"]
            high = window_mean(time, voltage, LAUNCH_WINDOW[0], LAUNCH_WINDOW[1])
            low = high - launch_swing(time, voltage, LAUNCH_RUNS, LAUNCH_RUN_BITS * UI)
            edges = eye.edge_times(time, voltage, low, high)
            figures[f"{node}_rise_ps"] = 1e12 * float(np.median(edges.rise))
            figures[f"{node}_fall_ps"] = 1e12 * float(np.median(edges.fall))
        for edge in ("rise", "fall"):
            figures[f"rep_minus_sdo_{edge}_ps"] = figures[f"rep_{edge}_ps"] - figures[f"sdo_{edge}_ps"]
        return figures


def devices_of(setup, codes):
    """Every kit device of tx_driver as a deck calls it."""
    texts = [pathlib.Path(path).read_text() for path in setup.files[1:]]
    found = netlist.flatten(netlist.parse(texts), driver.driver_call(codes))
    return [device for device in found if device.model in netlist.DEVICES]


# the bench

def training_by_bisection(setup):
    """Codes of each mode found on the transistors, as training would find them with an ideal comparator."""
    from .search import find_n, training_codes
    return {cable: training_codes(cable, find_n(dataclasses.replace(setup, cable=cable))) for cable in CABLES}


def flag_figure(result, flag):
    """1 when the flag rose and lock never did, else 0."""
    seen = result.flags_seen
    if flag not in seen or "lock" not in seen:
        raise MeasurementError(f"the training result holds no record of {flag} or lock")
    return int(seen[flag] is not None and seen["lock"] is None)


def good_load_flags(results):
    """Flags that rose while training on good cables, which must be none."""
    return sum(result.flags_seen[flag] is not None for result in results for flag in ("open_load", "low_load", "timeout"))


def settling_figure(results, limit_us):
    """The slower lock of several trainings, in us. A training that never locked counts as its whole run."""
    if not results:
        raise MeasurementError("no training to time")
    times = [limit_us if math.isnan(result.settling_us) else result.settling_us for result in results]
    return max(times)


def lock_code(result):
    """n when lock rose, from the trace of n against time."""
    if math.isnan(result.settling_us):
        raise MeasurementError("training never locked, so it found no code")
    times, codes = np.asarray(result.time_us), np.asarray(result.n_trace)
    before = np.nonzero(times <= result.settling_us)[0]
    if times.size != codes.size or before.size == 0:
        raise MeasurementError("the trace of n does not reach the lock")
    return int(codes[before[-1]])


def trained_codes(result, cable, beta):
    """Training's codes (FFE off, static ones) at the n of lock, and mission's codes at each n it reached.

    Without lock the transistors still run, at the last n of training and with no mission codes, so the
    rows show what the failure does to the pad.
    """
    mode = MODES[cable]
    if math.isnan(result.settling_us):
        print(f"* {cable} ohm: training never locked; transistor runs at its last n", file=sys.stderr)
        return Codes(mode=mode, n=max(1, int(result.n_trace[-1])), beta=beta).ffe_off(), []
    training = Codes(mode=mode, n=lock_code(result), beta=beta).ffe_off()
    # Z_out falls as n rises, so the lowest and highest n visited hold the worst
    taps = result.taps
    visited = sorted({min(result.mission_n), max(result.mission_n)}) if len(result.mission_n) else []
    mission = [Codes(mode=mode, main=taps["main"], pre=taps["pre"], post=taps["post"], n=n, beta=beta) for n in visited]
    return training, mission


def train(corner, folder, pool):
    """Training with the logic around the model, submitted to the pool: both modes on their cables, then an
    open cable and 25 ohm. Each training compiles and runs the RTL in a folder of its own."""
    from .model import loop

    cases = {cable: dict(resistance=cable, load=cable, density=MISSION_DENSITY, mission_us=MISSION_US) for cable in CABLES}
    cases.update(open=dict(resistance=math.inf, load=75), low=dict(resistance=25.0, load=75))
    return {name: pool.submit(loop.train, corner, limit_us=TRAINING_LIMIT_US, folder=folder, **case) for name, case in cases.items()}


def measure(runs, found, mission, stress):
    """Every transistor figure at the codes of training, of mission tracking and of the bad loads."""
    figures, losses = {}, []
    # longest runs first, so that the two threads finish together
    with ThreadPoolExecutor(max_workers=2) as pool:
        launch = pool.submit(runs.launch, found[75], "launch75")
        waves = {(cable, ones): pool.submit(runs.wave, found[cable], cable, ones, f"wave{cable}_{'ones' if ones else 'zeros'}")
                 for cable in CABLES for ones in (True, False)}
        pads = {(load, ones): pool.submit(runs.stress, codes, STRESS_LOADS[load], ones, f"{load}_{'ones' if ones else 'zeros'}")
                for load, codes in stress.items() for ones in (True, False)}
        training, tracking = {}, {cable: [] for cable in CABLES}
        for cable in CABLES:
            for state in ("ones", "zeros"):
                ones = state == "ones"
                training[cable, state] = pool.submit(runs.sweep, found[cable], cable, ones, f"sweep{cable}_{state}")
                tracking[cable] += [pool.submit(runs.sweep, codes, cable, ones, f"point{cable}_n{codes.n}_{state}", False)
                                    for codes in mission.get(cable, [])]

        for cable in CABLES:
            impedances = []
            for state in ("ones", "zeros"):
                frequency, impedance, balance = training[cable, state].result()
                figures[f"zout{cable}_training_{state}_ohm"] = impedance_at(frequency, impedance)
                figures[f"balance{cable}_training_{state}_mv"] = 1e3 * balance
                impedances.append(figures[f"zout{cable}_training_{state}_ohm"])
                if cable == 75:
                    losses.append(return_loss_db(frequency, impedance, 75))
            points = [impedance_at(job.result().frequency, job.result().impedance) for job in tracking[cable]]
            if points:
                figures[f"zout{cable}_mission_ohm"] = furthest(points, cable)
                figures[f"n{cable}_mission_low_code"] = min(codes.n for codes in mission[cable])
                figures[f"n{cable}_mission_high_code"] = max(codes.n for codes in mission[cable])
            figures[f"zout{cable}_ohm"] = furthest(impedances + points, cable)
        figures["return_loss_db"] = min(losses)
        for cable in CABLES:
            reflections = [value for ones in (True, False) for value in waves[cable, ones].result().reflections]
            figures["return_loss_wave_db" if cable == 75 else f"return_loss_wave{cable}_db"] = wave_return_loss_db(reflections)
        # how far the pad still moves inside the read window, between its two halves
        figures["wave_drift_mv"] = 1e3 * max(job.result().drift for job in waves.values())
        figures.update(launch.result())
        for (load, ones), job in pads.items():
            figures[f"sdo_{load}_{'ones' if ones else 'zeros'}_v"] = job.result()
    figures["soa_violations"] = len(runs.over)
    return figures


def model_and_logic(setup, figures):
    """Block parameters at the corner, training on them, and the codes found."""
    from .model.params import Corner
    from .model.run import evaluate

    corner = Corner.from_blocks(setup.header, setup.cells, setup.folder / "model")
    # The model's jitter at the 75 ohm codes runs here while the other trainings go on in the pool.
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = train(corner, setup.folder / "logic", pool)
        # PRBS31 jitter at the n that mission mode ends with on the 75 ohm cable and the FFE75 register's set
        trained = jobs[75].result()
        codes = Codes(mode=MODES[75], main=trained.taps["main"], pre=trained.taps["pre"], post=trained.taps["post"],
                      n=trained.n, beta=corner.beta_code[75])
        link = None
        if not math.isnan(trained.settling_us):
            link = evaluate(corner, codes, setup.folder / "model")
        results = {name: job.result() for name, job in jobs.items()}

    # how much of the driver's pattern run the steps leave, and the driver's terms after them
    for name in ("step_residual75_mv", "term_residual75_mv"):
        if name in corner.checks:
            figures[name] = corner.checks[name]
    figures["settling_us"] = settling_figure([results[cable] for cable in CABLES], TRAINING_LIMIT_US)
    figures["open_load_flag"] = flag_figure(results["open"], "open_load")
    figures["low_load_flag"] = flag_figure(results["low"], "low_load")
    figures["good_load_flags"] = good_load_flags([results[cable] for cable in CABLES])
    found, mission = {}, {}
    for cable in CABLES:
        found[cable], mission[cable] = trained_codes(results[cable], cable, corner.beta_code[cable])
    if link is None:
        print("* no tj_ui: the 75 ohm mode never reached mission mode", file=sys.stderr)
    else:
        figures.update({f"ffe75_{tap}_code": getattr(codes, tap) for tap in ("main", "pre", "post")})
        figures["tj_ui"] = link["tj_ui"]
        figures["model_eye_height_mv"] = link["eye_height_mv"]
        figures["model_eye_width_ui"] = link["eye_width_ui"]
    # Codes has no n = 0, where an open cable leaves training, so code 1 (one I_u of tail) stands in.
    stress = {load: Codes(n=max(1, results[load].n), beta=corner.beta_code[75]).ffe_off() for load in ("open", "low")}
    return found, mission, stress


# corner parameters of this process's lane run, and its PRBS run of the driver, for the model-eye hook
LANE_CORNERS = {}
LANE_PATTERNS = {}
PATTERN_RUNS = ThreadPoolExecutor(max_workers=1)


def lane_codes(corner, cable):
    """Codes for the lane bench (its --codes-from hook): n from training at this corner with mission mode at
    half ones, as PRBS7 has, and the FFE codes that the cable's register loaded at lock. A chip does not
    know its corner, so the register holds one set for every corner and no search runs here. Replica
    codes follow the logic's rule. The trim is left out, since the model's comparator is not the lane's.

    The driver's PRBS run at those codes starts here and runs beside the lane's transient, since only the
    model-eye hook reads it.
    """
    from .model import blocks, loop, run as model
    from .model.params import Corner

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or f"build/adapt/lane/{corner}").resolve()
    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise SimulationError("lane codes need SIGNOFF_HEADER and SIGNOFF_NETLIST")
    parameters = Corner.from_blocks(header, cells, folder / "model")
    result = loop.train(parameters, resistance=cable, load=cable, density=0.5, mission_us=MISSION_US,
                        limit_us=TRAINING_LIMIT_US, folder=folder / "logic")
    if math.isnan(result.settling_us):
        raise SimulationError(f"training never locked on the {cable} ohm cable at {corner}")
    found = Codes(mode=MODES[cable], n=result.n, beta=parameters.beta_code[cable], **result.taps)
    LANE_CORNERS[corner] = parameters
    LANE_PATTERNS[corner] = PATTERN_RUNS.submit(blocks.driver_prbs, model.mode_corner(parameters, found), header, cells,
                                                folder / "pattern", cable, found)
    return {"mode": found.mode, "n": found.n, "beta": found.beta, "main": found.main, "pre": found.pre,
            "post": found.post}


def lane_model_eye(codes, corner):
    """The model's PRBS7 eye height in mV at the lane's codes, on the parameters that lane_codes measured:
    the model that trains, searches and estimates the jitter. Beside it, for reading the gap, the same
    model without the driver's terms, the eye of the driver's own PRBS run at those codes through the
    same channel, and the eye of an ideal driver at the same codes, the physical bound."""
    from .model import link, run as model

    if corner not in LANE_CORNERS or corner not in LANE_PATTERNS:
        raise SimulationError(f"no model parameters for {corner}: the lane's codes did not come from lane_codes")
    parameters = model.mode_corner(LANE_CORNERS[corner], codes)
    channel = model.channel_of(parameters, codes.cable)
    record = LANE_PATTERNS[corner].result()
    if record["codes"] != codes:
        raise SimulationError(f"the driver's PRBS run used {record['codes']}, not the lane's {codes}")
    steps_alone = dataclasses.replace(parameters, waves={name: wave for name, wave in parameters.waves.items()
                                                         if not name.startswith("driver_terms")})
    return {"model_eye_height_mv": 1e3 * model.link_eye(parameters, codes).height,
            "steps_model_eye_mv": 1e3 * model.link_eye(steps_alone, codes).height,
            "driver_prbs_eye_mv": 1e3 * link.measured_pattern_eye(parameters, channel, record, codes.cable).height,
            "ideal_eye_height_mv": 1e3 * link.ideal_eye(channel, model.tap_codes(codes), codes.cable).height}


def run(args):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER") or args.header
    cells = os.environ.get("SIGNOFF_NETLIST") or args.netlist
    for what, path in (("corner header (SIGNOFF_HEADER)", header), ("cell netlist (SIGNOFF_NETLIST)", cells)):
        if not path or not pathlib.Path(path).is_file():
            raise SimulationError(f"no {what}")
    setup = Setup(pathlib.Path(header).resolve(), pathlib.Path(cells).resolve(), folder, 75)

    figures = {}
    if args.codes == "bisection":
        print("* codes by bisection on the transistors: no model or logic figures", file=sys.stderr)
        found, mission = training_by_bisection(setup), {}
        stress = {"open": dataclasses.replace(found[75], n=1), "low": dataclasses.replace(found[75], n=255)}
    else:
        found, mission, stress = model_and_logic(setup, figures)
    figures.update({f"n{cable}_code": found[cable].n for cable in CABLES})
    runs = Runs(setup, devices_of(setup, found[75]))
    figures.update(measure(runs, found, mission, stress))
    for path, failed in runs.over.items():
        print(f"* over a safe-operating limit: {path}: {', '.join(failed)}", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.adapt")
    parser.add_argument("--header", help="corner header, when not run by signoff")
    parser.add_argument("--netlist", help="cell netlist, when not run by signoff")
    parser.add_argument("--folder", default="build/adapt/run")
    parser.add_argument("--codes", choices=("logic", "bisection"), default="logic",
                        help="codes from the logic trained on the model, or from bisection on the transistors")
    args = parser.parse_args(argv)
    try:
        figures = run(args)
    except (SimulationError, MeasurementError, eye.MeasurementError, ValueError, RuntimeError) as error:
        print(f"adapt: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"* CPU time {used:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
