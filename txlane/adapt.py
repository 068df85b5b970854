"""The adapt bench: codes found by training at the corner, then tx_driver on transistors at those codes."""

import argparse
import dataclasses
import os
import pathlib
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import driver, eye, netlist, soa
from .deck import CABLES, MAIN_FULL, UI, Codes
from .driver import Setup, SimulationError

MODES = {75: 0, 50: 1}
# beta registers, code / 128, set from Z_out at typ
BETA = {75: 87, 50: 59}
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
LAUNCH_RUNS = (0, 1, 0, 1)
LAUNCH_RUN_BITS = 40
LAUNCH_WINDOW = (1.5e-9, 3.5e-9)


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

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds no usable table")
    return {name: data[:, index] for index, name in enumerate(names)}


# transistor runs

@dataclasses.dataclass
class Runs:
    """tx_driver runs at one corner, with the devices whose safe-operating limits are checked."""

    setup: Setup
    devices: list = dataclasses.field(default_factory=list)
    over: dict = dataclasses.field(default_factory=dict)

    def at(self, cable):
        return dataclasses.replace(self.setup, cable=cable)

    def saves(self):
        """Collector currents that the safe-operating checks read, besides every node."""
        names = ["all"] + [f"@q.{device.path}.q{device.model}[ic]" for device in self.devices if device.model.startswith("npn")]
        return [".save " + " ".join(names[index:index + 8]) for index in range(0, len(names), 8)]

    def check(self, log):
        for path, failed in soa.violations(log, self.devices).items():
            self.over.setdefault(path, failed)

    def sweep(self, codes, cable, ones, name):
        """Z_out of the driver and its return loss against the cable, from 10 MHz to 5 GHz, in one static state."""
        setup = self.at(cable)
        lines = driver.common(setup, f"tx_driver impedance, {cable} ohm") + driver.static_inputs(ones) + [driver.driver_call(codes)]
        # The load alone sits beside the driver on nodes of its own, so one AC run gives both impedances.
        lines += ["iac 0 sdo dc 0 ac 1", *driver.channel_load(cable, "load_sdo", "load_"), "iload 0 load_sdo dc 0 ac 1"]
        table = setup.folder / f"{name}.txt"
        lines += [".control", "set num_threads=1", SWEEP, "set wr_singlescale", "set wr_vecnames",
                  "let total_re = real(v(sdo))", "let total_im = imag(v(sdo))",
                  "let load_re = real(v(load_sdo))", "let load_im = imag(v(load_sdo))",
                  f"wrdata {table} total_re total_im load_re load_im", ".endc"]
        driver.run(setup.folder, name, lines)
        column = read_table(table)
        total = column["total_re"] + 1j * column["total_im"]
        load = column["load_re"] + 1j * column["load_im"]
        return np.real(column["frequency"]), output_impedance(total, load)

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
                  f"rline line_far line_src {cable}", f"vline line_src 0 pwl({' '.join(source)})"]
        stop = STEPS[-1][0] + LINE_DELAY + SETTLED[1]
        table = setup.folder / f"{name}.txt"
        lines += self.saves() + [".control", "set num_threads=1", f"tran 5p {stop:.4e} 0 20p", "set wr_singlescale",
                                  "set wr_vecnames", "let soa_window = time ge 0", *soa.control_lines(self.devices),
                                  f"wrdata {table} v(sdo)", ".endc"]
        log = driver.run(setup.folder, name, lines)
        self.check(log)
        column = read_table(table)
        time, pad = column["time"], column["v(sdo)"]
        reflections, rest = [], None
        for when, size in STEPS:
            arrival = when + LINE_DELAY
            before = window_mean(time, pad, arrival - 0.4e-9, arrival - 0.05e-9)
            after = window_mean(time, pad, arrival + SETTLED[0], arrival + SETTLED[1])
            if size:
                reflections.append(wave_reflection(before, after, size * WAVE))
        return reflections

    def launch(self, codes, name):
        """Pad swing between long runs, FFE off, with the 75 ohm channel; also SDO and REP edges."""
        setup = self.at(75)
        bits = np.repeat(LAUNCH_RUNS, LAUNCH_RUN_BITS)
        lines = driver.common(setup, "tx_driver launch, 75 ohm cable") + driver.pattern_inputs(bits, 0.0, UI)
        lines.append(driver.driver_call(codes))
        stop = len(bits) * UI
        table = setup.folder / f"{name}.txt"
        lines += self.saves() + [".control", "set num_threads=1", f"tran 1p {stop:.4e} 0 5p", "set wr_singlescale",
                                  "set wr_vecnames", "let soa_window = time ge 0", *soa.control_lines(self.devices),
                                  f"wrdata {table} v(sdo) v(rep)", ".endc"]
        log = driver.run(setup.folder, name, lines)
        self.check(log)
        column = read_table(table)
        time = column["time"]
        figures = {"launch_mvpp": 1e3 * launch_swing(time, column["v(sdo)"], LAUNCH_RUNS, LAUNCH_RUN_BITS * UI)}
        for node in ("sdo", "rep"):
            edges = eye.edge_times(time, column[f"v({node})"])
            figures[f"{node}_rise_ps"] = 1e12 * float(np.median(edges.rise))
            figures[f"{node}_fall_ps"] = 1e12 * float(np.median(edges.fall))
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


def measure(runs, found, mission=None):
    """Every transistor figure at the codes found by training, and at those of mission tracking where given."""
    mission = mission or {}
    figures, impedances = {}, {cable: [] for cable in CABLES}
    losses = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeps = {}
        for cable in CABLES:
            for stage, codes in (("training", found[cable]), ("mission", mission.get(cable))):
                if codes is None:
                    continue
                for state in ("ones", "zeros"):
                    name = f"sweep{cable}_{stage}_{state}"
                    sweeps[cable, stage, state] = pool.submit(runs.sweep, codes, cable, state == "ones", name)
        waves = {(cable, ones): pool.submit(runs.wave, found[cable], cable, ones, f"wave{cable}_{'ones' if ones else 'zeros'}")
                 for cable in CABLES for ones in (True, False)}
        launch = pool.submit(runs.launch, found[75], "launch75")

        for (cable, stage, state), job in sweeps.items():
            frequency, impedance = job.result()
            value = impedance_at(frequency, impedance)
            impedances[cable].append(value)
            figures[f"zout{cable}_{stage}_{state}_ohm"] = value
            if cable == 75:
                losses.append(return_loss_db(frequency, impedance, 75))
        for cable in CABLES:
            figures[f"zout{cable}_ohm"] = furthest(impedances[cable], cable)
        figures["return_loss_db"] = min(losses)
        for cable in CABLES:
            reflections = [value for ones in (True, False) for value in waves[cable, ones].result()]
            name = "return_loss_wave_db" if cable == 75 else f"return_loss_wave{cable}_db"
            figures[name] = wave_return_loss_db(reflections)
        figures.update(launch.result())
    figures["soa_violations"] = len(runs.over)
    return figures


def run(args):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER") or args.header
    cells = os.environ.get("SIGNOFF_NETLIST") or args.netlist
    for what, path in (("corner header (SIGNOFF_HEADER)", header), ("cell netlist (SIGNOFF_NETLIST)", cells)):
        if not path or not pathlib.Path(path).is_file():
            raise SimulationError(f"no {what}")
    setup = Setup(pathlib.Path(header).resolve(), pathlib.Path(cells).resolve(), folder, 75)

    found = training_by_bisection(setup)
    figures = {f"n{cable}_code": found[cable].n for cable in CABLES}
    runs = Runs(setup, devices_of(setup, found[75]))
    figures.update(measure(runs, found))
    for path, failed in runs.over.items():
        print(f"* over a safe-operating limit: {path}: {', '.join(failed)}", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.adapt")
    parser.add_argument("--header", help="corner header, when not run by signoff")
    parser.add_argument("--netlist", help="cell netlist, when not run by signoff")
    parser.add_argument("--folder", default="build/adapt/run")
    args = parser.parse_args(argv)
    try:
        figures = run(args)
    except (SimulationError, MeasurementError, eye.MeasurementError, ValueError) as error:
        print(f"adapt: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"* CPU time {used:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
