"""Retiming bench: the CML tree and the tap retiming on transistors, with the 5 GHz clock moved against the data."""

import argparse
import dataclasses
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from . import eye, netlist, soa
from .deck import CML_CLOCKS, PERIODS, REFERENCE_AMPS, ROOT, UI, VCC, VDD, clock_source
from .lane import START_STATES, Timing, lag_of, nodesets, pwl, read_table, start_states
from .prbs import prbs

LEVELS = ["mux8to2", "ffe_mux"]
CELLS = ["cml_conv", "cml_latch", "cml_mux2", "cml_clkbuf", "predriver", "bias_gen"]
TAPS = {"pre": ("prep", "pren"), "main": ("mainp", "mainn"), "post": ("postp", "postn")}
CONVERTERS = 8
WORD_PERIOD = PERIODS["ck1"]
# The serialiser's last rank drives each converter input through an inverter of about buf_2's size.
# Its outputs settle this long before the 625 MHz stage's output is taken as changed.
SERIALISER_LEAD = 100e-12

# The tree and the retiming hold up to about 2.9 ns of the operating point's states before the first bit sent.
SETTLE = 3.6e-9
NOMINAL_UIS = 32
# From the end of the nominal bits on, the 5 GHz clock is delayed by 1 ps every UI, so one run sweeps a
# whole period: the late edge of the margin is where the taps first go wrong, and its early edge is where
# they come right again, a bit later. The 1% frequency offset this takes is far below the latches' own
# timing, and an error shows at the taps at most two clock periods after the sampling that caused it.
# Sampling inside the aperture can stop ngspice on its timestep. The run has then given the late edge,
# and a second run with the clock drifting early gives the other.
DRIFT_PER_UI = 1e-12
SWEEP = PERIODS["ck5"]
PIPELINE = 2 * PERIODS["ck5"]
# A 10 ps step limit moves the tap crossings by under 2 ps against 5 ps, in 60% of the time. The whole
# lane stops on ngspice's timestep with 10 ps, so 5 ps stays as the fallback.
MAX_STEPS = ("10p", "5p")
SIDES = {1: "late", -1: "early"}
EARLY_REACH = 20e-12


def input_changes(timing):
    """First time at which the converter inputs change, from the lane's clock phases."""
    edges = timing.rising_edges()
    return (edges["ck625"] + timing.ck625 - SERIALISER_LEAD) % WORD_PERIOD


def converter_sources(bits, first, edge=50e-12):
    """Input r of the tree carries bits 8c + r: each converter gets its bit and its complement through kit buffers."""
    lines = []
    words = len(bits) // CONVERTERS
    for line in range(CONVERTERS):
        stream = [int(bits[CONVERTERS * word + line]) for word in range(words)]
        for name, flip in (("a", 0), ("ab", 1)):
            times, levels, last = [0.0], ["0" if not flip else "{vdd}"], flip
            for word, bit in enumerate(stream):
                level = bit ^ flip
                if level != last:
                    change = first + word * WORD_PERIOD
                    times += [change, change + edge]
                    levels += ["{vdd}" if last else "0", "{vdd}" if level else "0"]
                    last = level
            lines.append(f"v{name}{line} {name}{line}_src 0 {pwl(times, levels)}")
            lines.append(f"xbuf_{name}{line} {name}{line} {name}{line}_src {VDD} 0 sg13g2_buf_2")
        lines.append(f"xconv{line} a{line} ab{line} s{line}p s{line}n {VCC} {VDD} 0 vbn cml_conv")
    return lines


def clock_sources(edges, direction):
    """The 1.25 and 2.5 GHz clocks at the lane's phases, and the 5 GHz clock drifting late (1) or early (-1)."""
    lines = []
    for stage in CML_CLOCKS:
        period = PERIODS[stage]
        rise = 25e-12 if stage == "ck5" else 40e-12
        duty = 0.49 if stage == "ck5" else 0.5
        delay = (edges[stage] - rise / 2) % period
        drift = (drift_start(edges), direction * drift_rate()) if stage == "ck5" else None
        for leg, low, high in (("p", "{vcc-0.4}", "{vcc}"), ("n", "{vcc}", "{vcc-0.4}")):
            lines += clock_source(f"{stage}{leg}", f"{stage}{leg}", low, high, period, delay, rise, duty, drift=drift)
        lines.append(f"xbuf_{stage} {stage}p {stage}n k{stage}p k{stage}n {VCC} 0 vbn cml_clkbuf")
    return lines


def drift_rate():
    return DRIFT_PER_UI / UI


def first_edge(edges):
    """First rising edge of the 5 GHz source after the settling time."""
    period = PERIODS["ck5"]
    return edges["ck5"] + np.ceil((SETTLE - edges["ck5"]) / period) * period


def drift_start(edges):
    return first_edge(edges) + NOMINAL_UIS * UI


def body(bits, timing, direction):
    """Everything between the includes and the control lines."""
    lines = ["", "* supplies and bias", f"vvcc {VCC} 0 {{vcc}}", f"vvdd {VDD} 0 {{vdd}}",
             f"iiref_bias {VDD} iref_bias {REFERENCE_AMPS:g}", f"xbias iref_bias vbn {VCC} {VDD} 0 bias_gen"]
    lines += ["", "* serialiser outputs into the converters", *converter_sources(bits, input_changes(timing))]
    lines += ["", "* clocks", *clock_sources(timing.rising_edges(), direction)]
    lines += ["", "* tree and tap retiming", tree_call(), ffe_call()]

    # Pre and post enter their predrivers crossed, as in tx_driver. The predrivers carry the output stage's tap bases.
    lines += ["", "* predrivers as the load"]
    for tap, (p, n) in TAPS.items():
        first, second = (n, p) if tap in ("pre", "post") else (p, n)
        lines.append(f"xpd_{tap} {first} {second} d{tap}_p d{tap}_n {VCC} 0 vbn predriver")
        lines += [f"cload_{tap}_p d{tap}_p 0 40f", f"cload_{tap}_n d{tap}_n 0 40f"]
    return lines


def tree_call():
    inputs = " ".join(f"s{line}p s{line}n" for line in range(CONVERTERS))
    return f"xtree {inputs} kck1p kck1n kck2p kck2n ep en op on {VCC} 0 vbn mux8to2"


def ffe_call():
    return f"xffe ep en op on kck5p kck5n prep pren mainp mainn postp postn {VCC} 0 vbn ffe_mux"


@dataclasses.dataclass
class Bench:
    header: pathlib.Path
    cells: pathlib.Path
    folder: pathlib.Path
    timing: Timing = dataclasses.field(default_factory=Timing)

    @property
    def edges(self):
        return self.timing.rising_edges()

    @property
    def files(self):
        stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        return [stdcells, self.cells, *(ROOT / "spice" / f"{name}.spice" for name in LEVELS)]


def stop_time(edges, reach=SWEEP):
    return drift_start(edges) + reach / drift_rate() + PIPELINE + 4 * UI


def sent_bits(edges):
    words = int(stop_time(edges, SWEEP) / WORD_PERIOD) + 2
    return prbs(7, words * CONVERTERS)


def deck(bench, direction):
    lines = [f"retiming bench, 5 GHz clock drifting {SIDES[direction]}", f".include {bench.header}"]
    lines += [f".include {path}" for path in bench.files]
    return lines + body(sent_bits(bench.edges), bench.timing, direction)


def ngspice(bench, name, lines):
    path = bench.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=bench.folder)
    log = done.stdout + done.stderr
    (bench.folder / f"{name}.log").write_text(log)
    if failure := soa.simulation_failure(log):
        raise SystemExit(f"retime: {failure} in {name}, see {name}.log")
    if done.returncode != 0:
        raise SystemExit(f"retime: ngspice failed in {name} (exit {done.returncode}), see {name}.log")


OPTRAN_STEPS = ("500p", "200p", "100p")


def simulate(bench, direction, reach=SWEEP):
    """Tap differences of one run by tap, the time vector, and whether the run reached its end."""
    name = SIDES[direction]
    waves = bench.folder / f"{name}.txt"
    vectors = [f"v({node})" for pair in TAPS.values() for node in pair]
    texts = [path.read_text() for path in bench.files[1:]]
    calls = []
    for line in (tree_call(), ffe_call()):
        calls += netlist.flatten(netlist.parse(texts), line, cells=list(START_STATES))
    lines = deck(bench, direction) + nodesets(start_states([call for call in calls if call.model in START_STATES]))

    def table():
        column = read_table(waves)
        return column["time"], {tap: column[f"v({p})"] - column[f"v({n})"] for tap, (p, n) in TAPS.items()}

    # The operating point, like the lane's, can stop on one optran step and pass on a finer one.
    optran = list(OPTRAN_STEPS)
    steps = list(MAX_STEPS)
    while steps:
        step = steps[0]
        waves.unlink(missing_ok=True)
        control = [".save " + " ".join(vectors), ".options klu", ".control", "set num_threads=1", f"optran 0 0 0 {optran[0]} 100n 0",
                   f"tran 2p {stop_time(bench.edges, reach):.4e} 0 {step}", "set wr_singlescale", "set wr_vecnames",
                   f"wrdata {waves} " + " ".join(vectors), ".endc", ".end"]
        try:
            ngspice(bench, name, lines + control)
            return (*table(), True)
        except SystemExit as error:
            if "transient op failed" in str(error).lower() and len(optran) > 1:
                print(f"* retime: the {name} run's operating point failed with {optran.pop(0)} steps", file=sys.stderr)
                continue
            steps.pop(0)
            if "timestep too small" not in str(error).lower():
                raise
            if waves.is_file() and (partial := table())[0][-1] > drift_start(bench.edges) + PIPELINE:
                print(f"* retime: the {name} run stopped on ngspice's timestep at {partial[0][-1] * 1e9:.2f} ns", file=sys.stderr)
                return (*partial, False)
            if step == MAX_STEPS[-1]:
                raise


def row_starts(edges, count, direction=1):
    """Start of each UI at the tap outputs, in the time of the drifting 5 GHz source: every half period."""
    period, first, start = PERIODS["ck5"], first_edge(edges), drift_start(edges)
    rate = direction * drift_rate()
    nominal = first + np.arange(count) * period / 2
    return np.where(nominal <= start, nominal, (nominal - rate * start) / (1 - rate))


def offsets(edges, times):
    """How far the 5 GHz clock had moved, either way, at the given times, in seconds."""
    return drift_rate() * np.maximum(0.0, np.asarray(times) - drift_start(edges))


@dataclasses.dataclass
class Reading:
    """Where the taps are sampled: the eye centre after the start of each UI, and the lag of main."""

    phase: float
    lag: int


def tap_bits(time, difference, starts, phase):
    return eye.decide(eye.resample(time, difference, np.asarray(starts) + phase), 0.0, one_is_low=False)


def eye_centre(opening):
    """Phase half a UI from the middle of the crossing, the longest run below half the widest opening."""
    steps = len(opening)
    closed = np.concatenate([opening, opening]) < 0.5 * opening.max()
    best, run, end = 0, 0, int(np.argmin(opening))
    for index, is_closed in enumerate(closed):
        run = run + 1 if is_closed else 0
        if run > best:
            best, end = run, index
    best = min(best, steps)
    return (end - (best - 1) / 2 + steps / 2) % steps


def nominal_reading(time, taps, starts, bits):
    """Eye centre of main after the clock edges, and its lag against the bits sent, over the nominal rows."""
    phases = np.arange(eye.PHASE_STEPS) * UI / eye.PHASE_STEPS
    samples = eye.resample(time, taps["main"], (np.asarray(starts)[:, None] + phases).ravel()).reshape(len(starts), -1)
    phase = eye_centre(np.abs(samples).min(axis=0)) * UI / eye.PHASE_STEPS
    main = tap_bits(time, taps["main"], starts, phase)
    earliest = -int(starts[0] / UI)
    return Reading(phase, lag_of(main, bits, range(earliest, earliest + eye.MIN_OVERLAP + 100)))


def row_errors(time, taps, starts, reading, bits):
    """For each row, whether pre, main or post differs from b(k+1), b(k), b(k-1) at the nominal lag."""
    streams = {tap: tap_bits(time, taps[tap], starts, reading.phase) for tap in TAPS}
    # row k of main carries sent bit k - lag
    # A garbled stream can give a lag that takes rows outside the bits sent, and such a row counts as wrong
    # on all three taps, so the run reports errors rather than stopping.
    index = np.arange(-1, len(starts) + 1) - reading.lag
    outside = (index < 0) | (index >= len(bits))
    sent = np.asarray(bits)[np.clip(index, 0, len(bits) - 1)]
    wrong = (streams["pre"] != sent[2:]).astype(int) + (streams["main"] != sent[1:-1]) + (streams["post"] != sent[:-2])
    rows = outside[2:] | outside[1:-1] | outside[:-2]
    return np.where(rows, 3, wrong)


def first_wrong(edges, starts, wrong):
    """Clock movement at the earliest sampling that can have made the first wrong row of the drift, or None."""
    drifting = np.nonzero((starts > drift_start(edges)) & (wrong > 0))[0]
    if len(drifting) == 0:
        return None
    return float(min(offsets(edges, [starts[drifting[0]] - PIPELINE])[0], SWEEP))


def margins(edges, starts, wrong, slipped):
    """Late and early edges of the margin, in seconds, from the rows wrong at the nominal lag and at the
    lag two UIs earlier, which the taps carry once the retiming has slipped by one 5 GHz period.

    The late edge is taken at the earliest sampling that can have made the first wrong row, and the early
    edge at the latest that can have made the first right row after the slip, so both err on the low side.
    """
    late = first_wrong(edges, starts, wrong)
    if late is None:
        return SWEEP, 0.0
    first = int(np.nonzero((starts > drift_start(edges)) & (wrong > 0))[0][0])
    after = np.arange(len(starts)) > first
    still = np.nonzero(after & (slipped > 0))[0]
    right = first + 1 if len(still) == 0 else still[-1] + 1
    if right >= len(starts) or offsets(edges, [starts[right]])[0] >= SWEEP:
        return late, 0.0
    return late, float(SWEEP - offsets(edges, [starts[right]])[0])


@dataclasses.dataclass
class Sweep:
    errors: int
    starts: np.ndarray
    wrong: np.ndarray
    slipped: np.ndarray
    complete: bool


def sweep(bench, direction, reach=SWEEP):
    """Tap errors over the nominal rows, and the rows wrong at the nominal and slipped lags, of one run."""
    time, taps, complete = simulate(bench, direction, reach)
    count = int(np.floor((time[-1] - first_edge(bench.edges)) / (PERIODS["ck5"] / 2))) - 2
    starts = row_starts(bench.edges, count, direction)
    bits = sent_bits(bench.edges)
    reading = nominal_reading(time, taps, starts[:NOMINAL_UIS], bits)
    wrong = row_errors(time, taps, starts, reading, bits)
    slipped = row_errors(time, taps, starts, Reading(reading.phase, reading.lag - 2 * direction), bits)
    return Sweep(int(wrong[:NOMINAL_UIS].sum()), starts, wrong, slipped, complete)


def run(bench):
    """Tap errors over the nominal rows and both edges of the margin."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    late_run = sweep(bench, 1)
    if late_run.errors:
        late = early = 0.0
    elif late_run.complete:
        late, early = margins(bench.edges, late_run.starts, late_run.wrong, late_run.slipped)
    else:
        # The early edge lies within a period of the late one, so the early run stops a little past that.
        late = first_wrong(bench.edges, late_run.starts, late_run.wrong)
        if late is None:
            raise SystemExit("retime: the late run stopped on ngspice's timestep before its taps went wrong")
        reach = min(SWEEP, SWEEP - late + EARLY_REACH)
        early_run = sweep(bench, -1, reach)
        early = first_wrong(bench.edges, early_run.starts, early_run.wrong)
        if early is None and early_run.complete:
            early = reach
        if early is None or early_run.errors:
            raise SystemExit("retime: the early run stopped on ngspice's timestep before its taps went wrong")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"tap_errors": late_run.errors, "margin_ps": 1e12 * (early + late), "early_margin_ps": 1e12 * early,
            "late_margin_ps": 1e12 * late, "cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.retime")
    parser.add_argument("--folder")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder or f"build/retime/{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER") or args.header or "").resolve()
    cells = pathlib.Path(os.environ.get("SIGNOFF_NETLIST") or args.netlist or "").resolve()
    if not header.is_file():
        raise SystemExit("retime: no corner header (SIGNOFF_HEADER)")
    if not cells.is_file():
        raise SystemExit("retime: no cell netlist (SIGNOFF_NETLIST)")
    if missing := sorted(set(CELLS) - set(netlist.parse([cells.read_text()]))):
        raise SystemExit(f"retime: the cell netlist defines no {', '.join(missing)}")

    figures = run(Bench(header, cells, folder))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
