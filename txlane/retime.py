"""Retiming bench: the CML tree and the tap retiming on transistors, with the 5 GHz clock moved against the data."""

import argparse
import concurrent.futures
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
COMPARED_UIS = 32
COARSE_STEP = 50e-12
RESOLUTION = 6.25e-12
SWEEP_LIMIT = PERIODS["ck5"] / 2


def input_changes(timing):
    """Times at which the converter inputs change, from the lane's clock phases."""
    edges = timing.rising_edges()
    first = (edges["ck625"] + timing.ck625 - SERIALISER_LEAD) % WORD_PERIOD
    return first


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


def clock_sources(edges, offset):
    """The 1.25 and 2.5 GHz clocks at the lane's phases, and the 5 GHz clock moved by offset."""
    lines = []
    for stage in CML_CLOCKS:
        period = PERIODS[stage]
        rise = 25e-12 if stage == "ck5" else 40e-12
        duty = 0.49 if stage == "ck5" else 0.5
        delay = (edges[stage] - rise / 2 + (offset if stage == "ck5" else 0.0)) % period
        lines += clock_source(f"{stage}p", f"{stage}p", "{vcc-0.4}", "{vcc}", period, delay, rise, duty)
        lines += clock_source(f"{stage}n", f"{stage}n", "{vcc}", "{vcc-0.4}", period, delay, rise, duty)
        lines.append(f"xbuf_{stage} {stage}p {stage}n k{stage}p k{stage}n {VCC} 0 vbn cml_clkbuf")
    return lines


def body(bits, offset, timing):
    """Everything between the includes and the control lines."""
    lines = ["", "* supplies and bias", f"vvcc {VCC} 0 {{vcc}}", f"vvdd {VDD} 0 {{vdd}}",
             f"iiref_bias {VDD} iref_bias {REFERENCE_AMPS:g}", f"xbias iref_bias vbn {VCC} {VDD} 0 bias_gen"]
    lines += ["", "* serialiser outputs into the converters", *converter_sources(bits, input_changes(timing))]
    lines += ["", "* clocks", *clock_sources(timing.rising_edges(), offset)]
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
    offsets: list = dataclasses.field(default_factory=list)

    @property
    def files(self):
        stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        return [stdcells, self.cells, *(ROOT / "spice" / f"{name}.spice" for name in LEVELS)]


def stop_time():
    return SETTLE + (COMPARED_UIS + 4) * UI


def sent_bits():
    words = int(stop_time() / WORD_PERIOD) + 2
    return prbs(7, words * CONVERTERS)


def deck(bench, offset):
    lines = [f"retiming bench, 5 GHz clock moved by {offset * 1e12:+.1f} ps", f".include {bench.header}"]
    lines += [f".include {path}" for path in bench.files]
    return lines + body(sent_bits(), offset, bench.timing)


def ngspice(bench, name, lines):
    path = bench.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=bench.folder)
    log = done.stdout + done.stderr
    (bench.folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SystemExit(f"retime: ngspice failed in {name} (exit {done.returncode}), see {name}.log")
    if failure := soa.simulation_failure(log):
        raise SystemExit(f"retime: {failure} in {name}, see {name}.log")


def operating_point(bench):
    """Node voltages of the bench at time zero, which every offset shares because the clocks start low.

    It runs once, and every offset run starts from its node voltages with uic. Nodesets alone send
    ngspice into gmin stepping, which costs more than the run itself.
    """
    texts = [path.read_text() for path in bench.files[1:]]
    calls = []
    for line in (tree_call(), ffe_call()):
        calls += netlist.flatten(netlist.parse(texts), line, cells=list(START_STATES))
    lines = deck(bench, 0.0) + nodesets(start_states([call for call in calls if call.model in START_STATES]))
    values = bench.folder / "operating_point.txt"
    lines += [".control", "set num_threads=1", "optran 0 0 0 500p 200n 0", "op", f"print all > {values}", ".endc", ".end"]
    ngspice(bench, "operating_point", lines)
    found = {}
    for line in values.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and "#" not in name:
            found[name.strip()] = float(value)
    if len(found) < 100:
        raise SystemExit(f"retime: the operating point holds only {len(found)} node voltages, see operating_point.log")
    return found


def simulate(bench, offset, start_values):
    """Tap differences of one run, by tap, with the time vector."""
    bench.offsets.append(offset)
    name = f"offset{round(offset * 1e13):+05d}"
    waves = bench.folder / f"{name}.txt"
    vectors = [f"v({node})" for pair in TAPS.values() for node in pair]
    lines = deck(bench, offset) + [line.replace(".nodeset", ".ic", 1) for line in nodesets(start_values)]
    # A 10 ps step limit moves the tap crossings by under 2 ps against 5 ps, in 60% of the time.
    lines += [".save " + " ".join(vectors), ".options klu", ".control", "set num_threads=1",
              f"tran 2p {stop_time():.4e} 0 10p uic",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} " + " ".join(vectors), ".endc", ".end"]
    ngspice(bench, name, lines)
    column = read_table(waves)
    return column["time"], {tap: column[f"v({p})"] - column[f"v({n})"] for tap, (p, n) in TAPS.items()}


@dataclasses.dataclass
class Reading:
    """Where and how the taps are sampled: phase of the eye centre after each 5 GHz edge, and the lag of main."""

    phase: float
    lag: int


def clock_start(bench, offset):
    """First rising edge of the 5 GHz source after the settling time, moved by offset."""
    period = PERIODS["ck5"]
    edge = bench.timing.rising_edges()["ck5"] + offset
    return edge + np.ceil((SETTLE - edge) / period) * period


def tap_bits(time, difference, start, phase, count):
    rows = eye.fold(time, difference, start + phase, UI, count, steps=1)
    return eye.decide(rows[:, 0], 0.0, one_is_low=False)


def eye_centre(opening):
    """Middle of the longest run of phases within 90% of the widest opening, wrapping round the UI."""
    steps = len(opening)
    wide = np.concatenate([opening, opening]) >= 0.9 * opening.max()
    best, run, end = 0, 0, 0
    for index, is_open in enumerate(wide):
        run = run + 1 if is_open else 0
        if run > best:
            best, end = run, index
    best = min(best, steps)
    return (end - (best - 1) / 2) % steps


def nominal_reading(time, taps, start, bits):
    """Eye centre of main after the clock edges, and its lag against the bits sent."""
    rows = eye.fold(time, taps["main"], start, UI, COMPARED_UIS)
    phase = eye_centre(np.abs(rows).min(axis=0)) * UI / eye.PHASE_STEPS
    main = tap_bits(time, taps["main"], start, phase, COMPARED_UIS)
    earliest = -int(start / UI)
    return Reading(phase, lag_of(main, bits, range(earliest, earliest + eye.MIN_OVERLAP + 100)))


def tap_errors(time, taps, start, reading, bits):
    """Mismatches of pre, main and post against b(k+1), b(k), b(k-1) at the nominal lag."""
    streams = {tap: tap_bits(time, taps[tap], start, reading.phase, COMPARED_UIS) for tap in TAPS}
    # row k of main carries sent bit k - lag
    index = np.arange(-1, COMPARED_UIS + 1) - reading.lag
    if index.min() < 0 or index.max() >= len(bits):
        raise SystemExit(f"retime: lag {reading.lag} puts the compared rows outside the bits sent")
    sent = np.asarray(bits)[index]
    counts = eye.tap_mismatches(streams["pre"], streams["main"], streams["post"], sent[1:-1])
    return sum(count.errors for count in counts.values())


def errors_at(bench, offset, reading, start_values):
    time, taps = simulate(bench, offset, start_values)
    return tap_errors(time, taps, clock_start(bench, offset), reading, sent_bits())


def edge_of_margin(bench, reading, start_values, direction):
    """Largest passing offset on one side: coarse steps out to half a period, then bisection."""
    passing, failing = 0.0, None
    step = COARSE_STEP
    while passing + step <= SWEEP_LIMIT + 1e-15:
        trial = passing + step
        if errors_at(bench, direction * trial, reading, start_values):
            failing = trial
            break
        passing = trial
    if failing is None:
        return passing
    while failing - passing > RESOLUTION:
        trial = (passing + failing) / 2
        if errors_at(bench, direction * trial, reading, start_values):
            failing = trial
        else:
            passing = trial
    return passing


def run(bench, jobs=2):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    bits = sent_bits()
    start_values = operating_point(bench)
    time, taps = simulate(bench, 0.0, start_values)
    start = clock_start(bench, 0.0)
    reading = nominal_reading(time, taps, start, bits)
    errors = tap_errors(time, taps, start, reading, bits)
    figures = {"tap_errors": errors}
    if errors:
        figures.update(margin_ps=0.0, early_margin_ps=0.0, late_margin_ps=0.0)
    else:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            early, late = pool.map(lambda direction: edge_of_margin(bench, reading, start_values, direction), (-1, 1))
        figures.update(margin_ps=1e12 * (early + late), early_margin_ps=1e12 * early, late_margin_ps=1e12 * late)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["phase_runs"] = len(bench.offsets)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.retime")
    parser.add_argument("--folder")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at a time")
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

    figures = run(Bench(header, cells, folder), args.jobs)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
