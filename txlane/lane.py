"""The lane bench: a PRBS through the transistor lane, its pad and the channel, compared at the far end."""

import argparse
import dataclasses
import importlib
import json
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from . import eye, netlist, soa
from .deck import (CML_CLOCKS, CMP_CLOCK_PERIOD, DEFAULT_CODES, FFE_REGISTERS, PERIODS, REFERENCE_AMPS, REFERENCES, ROOT,
                   STAGES, TX_LANE_PORTS, UI, VCC, VDD, Codes, clock_source, code_ties, instance)
from .prbs import bus_words, prbs

PRBS7_PERIOD = 127
# bus to far end, the range in which the lag is searched
LATENCY = (5e-9, 17e-9)
BUS_START = 100e-12
# Safe-operating limits are judged from here on: the first nanoseconds still carry the settling that
# the operating point left unfinished.
SOA_FROM = 10e-9
# The compared bits reach the far end about 94 UI after the bus starts.
LATENCY_BITS = 110
WARMUP_BITS = 30
COMPARED_BITS = 256
# bits whose responses make up each node's drop, from two ahead of the main tap to five behind
RESPONSE_LAGS = range(-2, 6)
# 200 ps steps come first because 500 ps steps, though three times faster where they hold, left an
# operating point that stopped the transient at typ and fast. The others stay as fallbacks.
OPTRAN_STEPS = ("200p", "100p", "500p")

LEVELS = ["ser32to8", "mux8to2", "ffe_mux", "tx_driver", "cal_path", "tx_lane"]
BEHAVIOURAL_BLOCKS = ["ser32to8", "cml_conv", "cml_clkbuf", "mux8to2", "ffe_mux", "tx_driver", "bias_gen", "cal_path"]
STAND_INS = ROOT / "tests" / "cases" / "behavioural"


@dataclasses.dataclass
class Timing:
    """Delay from each bench clock's rising edge to its stage's output, and the bus buffers' delay.

    The bench places each clock's rising edge in the middle of the bits of the stage before it, so these
    delays set every clock's phase.
    """

    bus: float = 60e-12
    ck312: float = 250e-12
    ck625: float = 480e-12
    ck1: float = 17e-12
    ck2: float = 17e-12
    ck5: float = 17e-12

    def rising_edges(self):
        """Time of the first rising edge of each clock, bus cycle 0 starting at t = 0."""
        edges, data_change = {}, BUS_START + self.bus
        for stage in STAGES:
            period = PERIODS[stage]
            edges[stage] = (data_change + period / 2) % period
            data_change = edges[stage] + getattr(self, stage)
        return edges


BEHAVIOURAL_TIMING = Timing(bus=40e-12, ck312=30e-12, ck625=30e-12, ck1=30e-12, ck2=30e-12, ck5=30e-12)


def pwl(times, levels):
    return "pwl(" + " ".join(f"{time:.4e} {level}" for time, level in zip(times, levels)) + ")"


def bus_sources(words, start, edge=50e-12):
    """One PWL source and one kit buffer a bus line, as the RTL's flip-flops would drive them."""
    lines, period = [], PERIODS["ck312"]
    for line in range(words.shape[1]):
        times, levels, last = [0.0], ["0"], 0
        for cycle, word in enumerate(words):
            bit = int(word[line])
            if bit != last:
                change = start + cycle * period + BUS_START
                times += [change, change + edge]
                levels += ["{vdd}" if last else "0", "{vdd}" if bit else "0"]
                last = bit
        lines.append(f"vbus{line} bus{line} 0 {pwl(times, levels)}")
        lines.append(f"xbuf{line} d{line} bus{line} {VDD} 0 sg13g2_buf_1")
        lines.append(f"xwbus{line} d{line} 0 cparasitic c=10f")
    return lines


def clock_sources(edges, start):
    """CMOS clocks single ended, CML clocks as pairs, each leg through 50 ohm."""
    lines = []
    for stage in ("ck312", "ck625"):
        period, rise = PERIODS[stage], 50e-12
        delay = start + (edges[stage] - rise / 2) % period
        lines += clock_source(stage, stage, "0", "{vdd}", period, delay, rise)
    for stage in CML_CLOCKS:
        period = PERIODS[stage]
        rise = 25e-12 if stage == "ck5" else 40e-12
        duty = 0.49 if stage == "ck5" else 0.5
        delay = start + (edges[stage] - rise / 2) % period
        lines += clock_source(f"{stage}p", f"{stage}p", "{vcc-0.4}", "{vcc}", period, delay, rise, duty)
        lines += clock_source(f"{stage}n", f"{stage}n", "{vcc}", "{vcc-0.4}", period, delay, rise, duty)

    # The comparator decides once, half its period in, among the compared bits as in mission mode, so its
    # kickback through the filters is part of the eye.
    lines += clock_source("cmp_clk", "cmp_clk", "0", "{vdd}", CMP_CLOCK_PERIOD, start + CMP_CLOCK_PERIOD / 2, 100e-12)
    return lines


def lane_call(codes):
    """The x line of the lane, with the code and trim ports tied to vdd or ground."""
    nodes = {port: port for port in TX_LANE_PORTS}
    nodes.update({f"d{index}": f"d{index}" for index in range(32)})
    nodes.update(code_ties(codes, with_trim=True))
    nodes.update({"cal_short": "0", "vcc": VCC, "vdd": VDD, "vss": "0"})
    return instance("xlane", "tx_lane", TX_LANE_PORTS, nodes)


@dataclasses.dataclass
class Probes:
    """Nodes that the comparison reads: the three tap pairs at the output stage's inputs, and whether each is crossed."""

    taps: dict
    crossed: dict


TRANSISTOR_PROBES = Probes(
    taps={"pre": ("xlane.xdrv.dpre_p", "xlane.xdrv.dpre_n"), "main": ("xlane.xdrv.dmain_p", "xlane.xdrv.dmain_n"),
          "post": ("xlane.xdrv.dpost_p", "xlane.xdrv.dpost_n")},
    crossed={"pre": True, "main": False, "post": True})
BEHAVIOURAL_PROBES = Probes(
    taps={"pre": ("xlane.prep", "xlane.pren"), "main": ("xlane.mainp", "xlane.mainn"), "post": ("xlane.postp", "xlane.postn")},
    crossed={"pre": False, "main": False, "post": False})


def block_files(cells, behavioural):
    """The files that define the lane's blocks. A behavioural stand-in comes first, since ngspice keeps a subcircuit's first definition."""
    files = [STAND_INS / "logic.spice"] + [STAND_INS / f"{name}.spice" for name in behavioural] if behavioural else []
    files += [pathlib.Path(cells)] if cells else []
    files += [ROOT / "spice" / f"{name}.spice" for name in LEVELS if name not in behavioural]
    return files


def missing_levels(behavioural):
    return [name for name in LEVELS if name not in behavioural and not (ROOT / "spice" / f"{name}.spice").is_file()]


def deck(header, files, codes, timing, bits, start):
    """The whole lane deck at one corner."""
    words = bus_words(bits)
    channel = pathlib.Path(os.environ.get("LANE_CHANNEL_DIR", ROOT / "channel")).resolve() / f"channel{codes.cable}.spice"
    lines = [f"lane bench, {codes.cable} ohm cable", f".include {header}"]
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines += [f".include {path}" for path in [stdcells, *files, channel]]

    # KLU factors the lane's matrix in half the time of the default solver
    lines += ["", ".options klu"]
    lines += ["", "* supplies and references", f"vvcc {VCC} 0 {{vcc}}", f"vvdd {VDD} 0 {{vdd}}"]
    lines += [f"i{name} {VDD} {name} {REFERENCE_AMPS:g}" for name in ["iref_bias", *REFERENCES]]
    lines += ["rcmp cmp_out 0 1meg"]
    lines += ["", "* bus and clocks", *bus_sources(words, start), *clock_sources(timing.rising_edges(), start)]
    lines += ["", "* lane", lane_call(codes)]
    lines += ["", "* channel and far-end receiver", f"xchannel sdo rx channel{codes.cable}", f"rrx rx {VCC} {codes.cable}",
              "crx rx 0 250f"]
    return lines


# Latches and selectors start from one of their states, since the operating point does not converge
# from the balanced one. Levels are offsets from vcc (CML) or from ground (CMOS).
START_STATES = {"cml_latch": {"q": ("vcc", 0.0), "qn": ("vcc", -0.3)}, "cml_mux2": {"q": ("vcc", 0.0), "qn": ("vcc", -0.3)},
                "ser2_cmos": {"q": ("vss", 0.0), "qb": ("vdd", 0.0)}}


def start_states(calls):
    """Node voltages that put every latch and selector in one of its states."""
    levels = {"vcc": supply("vcc"), "vdd": supply("vdd"), "vss": 0.0}
    values = {}
    for call in calls:
        for port, (rail, offset) in START_STATES[call.model].items():
            values.setdefault(call.nodes[port], levels[rail] + offset)
    return values


def nodesets(values):
    items = [f"v({node})={value:.5g}" for node, value in values.items()]
    return [".nodeset " + " ".join(items[index:index + 6]) for index in range(0, len(items), 6)]


# settled termination

@dataclasses.dataclass
class Settling:
    """Collector currents of the termination's tail mirror and of the unit current's source, by vector name."""

    tail: list
    unit: list


def collector_vector(device):
    return f"@q.{device.path}.q{device.model}[ic]"


def settling_probes(found, codes):
    """The HBTs whose collectors carry the mode's termination tail, and those that take I_u from cgm_bias."""
    calls = {device.model: device for device in found if device.model in ("out_stage", "cgm_bias")}
    if set(calls) != {"out_stage", "cgm_bias"}:
        raise SystemExit(f"lane: the lane holds no {' or '.join(sorted({'out_stage', 'cgm_bias'} - set(calls)))} to settle")
    tail_node = calls["out_stage"].nodes["tail50" if codes.mode else "tail75"]
    unit_node = calls["cgm_bias"].nodes["iunit"]
    hbts = [device for device in found if device.model.startswith("npn")]
    tail = [collector_vector(device) for device in hbts if device.nodes["c"] == tail_node]
    unit = [collector_vector(device) for device in hbts if device.nodes["c"] == unit_node]
    if not tail or not unit:
        raise SystemExit(f"lane: no HBT collector on {tail_node if not tail else unit_node}, so the tail cannot be judged")
    return Settling(tail, unit)


def control(devices, stop, probes, settling, outputs, start, optran_step=OPTRAN_STEPS[0]):
    """Transient run and the vectors that the comparison and the safe-operating checks read."""
    vectors = ["v(rx)", "v(sdo)", "v(sdo_stage)", "v(rep)", "i(vvcc)", "i(vvdd)"]
    for p, n in probes.taps.values():
        vectors += [f"v({p})", f"v({n})"]
    if settling:
        vectors += settling.tail + settling.unit

    # Only the vectors read are saved, and the safe-operating checks run on them in Python: each let
    # line in ngspice searches every saved vector, which cost minutes on the whole lane.
    nodes = {node for device in devices for node in device.nodes.values() if node not in netlist.GLOBAL_NODES}
    saves = [f"v({node})" for node in sorted(nodes)] + [collector_vector(device) for device in devices if device.model.startswith("npn")]
    saves += [vector for vector in vectors if vector not in saves]
    lines = [".save " + " ".join(saves[index:index + 8]) for index in range(0, len(saves), 8)]

    # The operating point comes from ngspice's transient fallback: 200 ns of settling at the bench's
    # time-zero levels. Newton, gmin and source stepping all fail on the whole lane.
    lines += [".control", "set num_threads=1", f"optran 0 0 0 {optran_step} 200n 0", f"tran 2p {stop:.4e} 0 5p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {outputs['waves']} " + " ".join(vectors),
              "set filetype=binary", f"write {outputs['raw']}", ".endc", ".end"]
    return lines


# codes and the model from a caller

def load_hook(text):
    """A callable named as MODULE:FUNCTION."""
    module, _, function = text.partition(":")
    if not module or not function:
        raise SystemExit(f"lane: a hook is named MODULE:FUNCTION, not {text!r}")
    return getattr(importlib.import_module(module), function)


def codes_from(data):
    """Codes from a mapping with the fields of Codes; replica codes may be given as rmain, rpre and rpost."""
    fields = {field.name for field in dataclasses.fields(Codes)}
    if unknown := set(data) - fields:
        raise SystemExit(f"lane: unknown code field {', '.join(sorted(unknown))}")
    return Codes(**data)


def model_error_pct(model_mv, transistor_mv):
    """|model eye height - transistor eye height| / transistor eye height, in percent."""
    if not (np.isfinite(model_mv) and np.isfinite(transistor_mv)) or transistor_mv <= 0:
        raise eye.MeasurementError(f"no model error against a transistor eye of {transistor_mv} mV")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


def model_figures(found, transistor_mv):
    """The model-eye hook's figures, a height in mV or a mapping that holds model_eye_height_mv, and the
    model's error against the transistor eye."""
    figures = dict(found) if isinstance(found, dict) else {"model_eye_height_mv": found}
    if "model_eye_height_mv" not in figures:
        raise eye.MeasurementError("the model-eye hook gave no model_eye_height_mv")
    figures = {name: float(value) for name, value in figures.items()}
    figures["model_error_pct"] = model_error_pct(figures["model_eye_height_mv"], transistor_mv)
    return figures


def run_lane(codes, header, cells, folder, behavioural=(), bits=COMPARED_BITS, latency_bits=LATENCY_BITS,
             warmup_bits=WARMUP_BITS, model_eye=None, corner="typ"):
    """Simulate the lane at the given codes and return its figures.

    model_eye, when given, is called with the codes and the corner's name and must return the model's eye
    height in mV at the same corner and codes, which adds model_error_pct. It may instead return a
    mapping that holds model_eye_height_mv and other figures to print beside it.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = list(behavioural)
    if missing := missing_levels(behavioural):
        if missing != ["cal_path"]:
            raise SystemExit(f"lane: no SPICE level for {', '.join(missing)}")
        print("* lane: spice/cal_path.spice is not there yet, so the calibration path is a behavioural stand-in",
              file=sys.stderr)
        behavioural.append("cal_path")
    timing = BEHAVIOURAL_TIMING if {"ser32to8", "mux8to2", "ffe_mux"} <= set(behavioural) else Timing()
    probes = BEHAVIOURAL_PROBES if "tx_driver" in behavioural else TRANSISTOR_PROBES
    total = latency_bits + warmup_bits + bits + 32
    sent = prbs(7, (total // 32 + 2) * 32)
    start = 0.0
    stop = start + (latency_bits + warmup_bits + bits + 8) * UI

    files = block_files(cells, behavioural)
    text = deck(header, files, codes, timing, sent, start)
    found = netlist.flatten(netlist.parse(path.read_text() for path in files), lane_call(codes),
                            cells=[*START_STATES, "out_stage", "cgm_bias"])
    devices = [device for device in found if device.model in netlist.DEVICES]
    settling = None if "tx_driver" in behavioural else settling_probes(found, codes)
    text += nodesets(start_states([device for device in found if device.model in START_STATES]))
    outputs = {"waves": folder / "waves.txt", "log": folder / "lane.log", "raw": folder / "lane.raw"}

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for step in OPTRAN_STEPS:
        outputs["waves"].unlink(missing_ok=True)
        outputs["raw"].unlink(missing_ok=True)
        (folder / "lane.sp").write_text("\n".join(text + control(devices, stop, probes, settling, outputs, start, step)) + "\n")
        with open(outputs["log"], "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(folder / "lane.sp")], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
        # An operating point that optran reaches with one step can still stop the transient's first
        # step (the fast corner, in the main tap's pad-side device), and one from a finer step runs on.
        log = outputs["log"].read_text(errors="replace")
        if "Transient op failed" in log:
            print(f"* lane: the operating point failed with {step} steps", file=sys.stderr)
        elif done.returncode != 0 and "Timestep too small" in log:
            print(f"* lane: the transient stopped after an operating point of {step} steps", file=sys.stderr)
        else:
            break
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0 or not outputs["waves"].is_file() or not outputs["raw"].is_file():
        raise SystemExit(f"lane: ngspice failed (exit {done.returncode}), see {outputs['log']}")
    if failure := soa.simulation_failure(outputs["log"].read_text(errors="replace")):
        raise SystemExit(f"lane: {failure}, see {outputs['log']}")

    figures = measure(outputs, sent, probes, settling, devices, codes, bits, warmup_bits, start)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures["simulated_bits"] = latency_bits + warmup_bits + bits + 8
    if model_eye is not None:
        figures.update(model_figures(model_eye(codes, corner), figures["eye_height_mv"]))
    return figures


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SystemExit(f"lane: {path} holds no usable table")
    return {name: data[:, index] for index, name in enumerate(names)}


def centred_fold(time, voltage, first, last):
    """Rows of one UI each between first and last, shifted so the eye sits in the middle of a row.

    The phase with the widest gap around the mid level is taken as the centre, so no bits are needed.
    """
    count = int((last - first) / UI) - 1
    rows = eye.fold(time, voltage, first, UI, count)
    middle = (rows.max() + rows.min()) / 2
    gaps = [(column[column >= middle].min(initial=np.inf) - column[column < middle].max(initial=-np.inf)) for column in rows.T]
    centre = first + int(np.argmax(gaps)) * UI / eye.PHASE_STEPS
    start = centre - UI / 2
    return eye.fold(time, voltage, start, UI, count), start


def aligned(rows, start, bits, ones_low, latency):
    """Received bits of the middle column and the lag L of received[k] = sent[k - L]."""
    column = rows[:, rows.shape[1] // 2]
    received = eye.decide(column, (column.max() + column.min()) / 2, one_is_low=ones_low)
    lowest = int((latency[0] - start) / UI)
    return received, lag_of(received, bits, range(lowest, lowest + PRBS7_PERIOD))


def lag_of(received, bits, lags):
    """The lag with the fewest errors. Where bits are garbled, several lags tie, and the first is taken,
    so the run still reports its errors rather than stopping."""
    try:
        return eye.find_lag(received, bits, lags)
    except eye.MeasurementError as error:
        if "ambiguous" not in str(error):
            raise
        # lags that leave too few bits to compare are passed over, not fatal
        counts = []
        for lag in lags:
            try:
                counts.append((eye.count_errors(received, bits, lag).errors, lag))
            except eye.MeasurementError:
                continue
        if not counts:
            raise
        return min(counts)[1]


def termination_error_pct(tail_amps, unit_amps, n):
    """Mean tail current against n times the mean unit current, in percent."""
    tail, unit = np.mean(tail_amps), np.mean(unit_amps)
    if not (np.isfinite(tail) and np.isfinite(unit)) or unit <= 0 or n <= 0:
        raise eye.MeasurementError(f"no termination error from a tail of {tail} A and a unit of {unit} A")
    return 100 * (tail / (n * unit) - 1)


def bit_means(time, voltage, first, count):
    """Mean of a piecewise-linear waveform over each of count UIs from first."""
    time, voltage = eye._waveform(time, voltage)
    edges = first + UI * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise eye.MeasurementError(
            f"{count} UIs from {first:.4g} fall outside the waveform ({time[0]:.4g} to {time[-1]:.4g})")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (voltage[1:] + voltage[:-1]) / 2)])
    return np.diff(np.interp(edges, time, area)) / UI


def data_gain(time, drop, bits, first_bit, first, count, lags=RESPONSE_LAGS):
    """A node's drop for a one held on the data, from a least-squares fit over count UIs from first.

    The UI from first carries bits[first_bit] on the main tap. Each UI's mean drop is fitted by a constant,
    a straight-line drift and one coefficient for each bit at the lags, and the bit coefficients are summed,
    which is the drop for a steady one as a low-pass filter sees it. A reflection that comes back later
    than the lags adds scatter and little bias, since PRBS bits at different lags hardly correlate.
    """
    lags = list(lags)
    bits = eye._bits("bits", bits)
    if first_bit - max(lags) < 0 or first_bit + count - 1 - min(lags) >= len(bits):
        raise eye.MeasurementError(f"bits {first_bit} to {first_bit + count - 1} and their lags fall outside the {len(bits)} bits sent")
    if count < 4 * (len(lags) + 2):
        raise eye.MeasurementError(f"{count} bits are too few to fit {len(lags)} lags")
    means = bit_means(time, drop, first, count)
    index = first_bit + np.arange(count)
    design = np.column_stack([np.ones(count), np.linspace(-1, 1, count)] + [bits[index - lag] for lag in lags])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise eye.MeasurementError("the bits do not vary enough at every lag to fit a response")
    coefficients = np.linalg.lstsq(design, means, rcond=None)[0]
    return float(np.sum(coefficients[2:]))


def standing_offset(time, sdo_drop, rep_drop, first, count):
    """SDO's mean drop less REP's over count UIs from first.

    At the loop's balance point the two means agree within a few millivolts, so a larger value, or one
    that changes across the compared bits, means the pad was still settling when they were compared.
    """
    return float(np.mean(bit_means(time, sdo_drop, first, count)) - np.mean(bit_means(time, rep_drop, first, count)))


def replica_error_pct(sdo_gain, rep_gain):
    """REP's drop for the same data against SDO's, less one, in percent."""
    if not (np.isfinite(sdo_gain) and np.isfinite(rep_gain)) or abs(sdo_gain) < 1e-6:
        raise eye.MeasurementError(f"no replica error from an SDO gain of {sdo_gain} V and a REP gain of {rep_gain} V")
    return 100 * (rep_gain / sdo_gain - 1)


def measure(outputs, bits, probes, settling, devices, codes, count, warmup_bits, start):
    column = read_table(outputs["waves"])
    time = column["time"]
    figures = {}

    # far end
    latency = (start + LATENCY[0], start + LATENCY[1])
    rows, first = centred_fold(time, column["v(rx)"], latency[0], time[-1] - UI)
    _received, lag = aligned(rows, first, bits, True, latency)
    first_row = warmup_bits + lag
    rows = rows[first_row:first_row + count]
    sent = bits[warmup_bits:warmup_bits + len(rows)]
    if len(rows) < 2:
        raise SystemExit("lane: the run ended before the compared bits reached the far end")

    # Centre the rows again on the open eye of the compared bits. The gap around the mid level, taken
    # over the whole run, can put a row's edge inside the eye, which then shows only part of its width.
    best = int(np.argmax(eye.eye_openings(rows, sent)))
    first += (best - eye.PHASE_STEPS // 2) * UI / eye.PHASE_STEPS
    rows = eye.fold(time, column["v(rx)"], first + first_row * UI, UI, len(sent))
    middle = eye.eye_threshold(rows, sent)
    best = int(np.argmax(eye.eye_openings(rows, sent)))
    received = eye.decide(rows[:, best], middle, one_is_low=True)
    figures["bits"] = len(rows)
    figures["bit_errors"] = eye.count_errors(received, sent, 0).errors
    figures["eye_height_mv"] = 1e3 * eye.eye_height(rows, sent)
    figures["eye_width_ui"] = eye.eye_width(rows, sent)
    far_window = (first + first_row * UI, first + (first_row + len(rows)) * UI)

    # taps at the output stage's inputs
    streams = {}
    for tap, (p, n) in probes.taps.items():
        difference = column[f"v({p})"] - column[f"v({n})"]
        difference = -difference if probes.crossed[tap] else difference
        tap_rows, tap_start = centred_fold(time, difference, latency[0] - 3e-9, time[-1] - UI)
        streams[tap] = (eye.decide(tap_rows[:, tap_rows.shape[1] // 2], 0.0, one_is_low=False), tap_start)
    main, main_start = streams["main"]
    lowest = int((latency[0] - 3e-9 - main_start) / UI)
    main_lag = lag_of(main, bits, range(lowest, lowest + PRBS7_PERIOD))
    tap_rows = slice(warmup_bits + main_lag, warmup_bits + main_lag + count)
    for tap in ("pre", "post"):
        offset = round((streams[tap][1] - main_start) / UI)
        streams[tap] = (np.roll(streams[tap][0], offset), main_start)
    sent = bits[warmup_bits - 1:warmup_bits + count + 1]
    counts = eye.tap_mismatches(streams["pre"][0][tap_rows], main[tap_rows], streams["post"][0][tap_rows], sent[1:-1])
    figures["tap_errors"] = sum(count.errors for count in counts.values())

    # The pad sends the compared bits one channel delay before they reach the far end.
    pad_window = (main_start + (warmup_bits + main_lag) * UI, main_start + (warmup_bits + main_lag + count) * UI)
    at_pad = (time >= pad_window[0]) & (time <= pad_window[1])
    inside = (time >= far_window[0]) & (time <= far_window[1])

    # supplies and edges
    power = -(np.mean(column["i(vvcc)"][inside]) * supply("vcc") + np.mean(column["i(vvdd)"][inside]) * supply("vdd"))
    figures["energy_pj_per_bit"] = power * UI * 1e12
    for node in ("sdo", "rep"):
        edges = eye.edge_times(time[at_pad], column[f"v({node})"][at_pad])
        figures[f"{node}_rise_ps"] = 1e12 * float(np.median(edges.rise))
        figures[f"{node}_fall_ps"] = 1e12 * float(np.median(edges.fall))

    # settled termination and replica over the compared bits at the pad
    if settling:
        tail = sum(column[vector] for vector in settling.tail)
        unit = sum(column[vector] for vector in settling.unit)
        uniform = np.arange(pad_window[0], pad_window[1], UI / 20)
        figures["termination_error_pct"] = termination_error_pct(
            eye.resample(time, tail, uniform), eye.resample(time, unit, uniform), codes.n)
        drops = {node: supply("vcc") - column[f"v({node})"] for node in ("sdo_stage", "rep")}
        gains = {node: data_gain(time, drops[node], bits, warmup_bits, pad_window[0], count) for node in drops}
        figures["sdo_data_gain_mv"] = 1e3 * gains["sdo_stage"]
        figures["rep_data_gain_mv"] = 1e3 * gains["rep"]
        figures["replica_error_pct"] = replica_error_pct(gains["sdo_stage"], gains["rep"])
        half = count // 2
        halves = [standing_offset(time, drops["sdo_stage"], drops["rep"], pad_window[0] + start_bit * UI, half) for start_bit in (0, half)]
        figures["pad_offset_mv"] = 1e3 * standing_offset(time, drops["sdo_stage"], drops["rep"], pad_window[0], count)
        figures["pad_offset_change_mv"] = 1e3 * (halves[1] - halves[0])
    else:
        print("* lane: the settled figures need the transistor tx_driver", file=sys.stderr)

    # The raw file holds every device node, hundreds of megabytes, so it goes once it is read.
    table = soa.read_raw(outputs["raw"])
    over = soa.violations_in(table, devices, table["time"] >= start + SOA_FROM)
    del table
    outputs["raw"].unlink()
    for path, failed in over.items():
        print(f"* over a safe-operating limit: {path}: {', '.join(failed)}", file=sys.stderr)
    figures["soa_violations"] = len(over)
    return figures


def supply(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SystemExit(f"lane: no supply value SIGNOFF_{name.upper()}")
    return float(value)


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.lane")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--folder")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--behavioural", default="", help="blocks to replace by behavioural stand-ins, comma separated, or all")
    parser.add_argument("--cable", type=int, default=75, choices=(75, 50))
    parser.add_argument("--bits", type=int, default=COMPARED_BITS)
    parser.add_argument("--latency-bits", type=int, default=LATENCY_BITS)
    parser.add_argument("--warmup-bits", type=int, default=WARMUP_BITS)
    parser.add_argument("--codes", help="JSON file of code fields (mode main pre post n beta trim, rmain rpre rpost)")
    parser.add_argument("--codes-from", help="MODULE:FUNCTION called with (corner, cable) that returns a mapping of code fields")
    parser.add_argument("--model-eye", help="MODULE:FUNCTION called with (codes, corner) that returns the model's eye height in mV")
    for name in ("main", "pre", "post", "n", "beta", "trim", "rmain", "rpre", "rpost"):
        parser.add_argument(f"--{name}", type=int, help=f"{name} code, overriding the defaults and the files")
    return parser.parse_args(argv)


def chosen_codes(args, corner):
    """Defaults of the cable, then the caller's file or hook, then single codes from the command line."""
    fields = dataclasses.asdict(DEFAULT_CODES[args.cable])
    if args.codes:
        fields.update(json.loads(pathlib.Path(args.codes).read_text()))
    if args.codes_from:
        fields.update(load_hook(args.codes_from)(corner, args.cable))
    fields.update({name: value for name in ("main", "pre", "post", "n", "beta", "trim", "rmain", "rpre", "rpost")
                   if (value := getattr(args, name)) is not None})
    codes = codes_from(fields)
    if codes.cable != args.cable:
        raise SystemExit(f"lane: mode {codes.mode} does not drive the {args.cable} ohm cable")
    return codes


def register_figures(codes, figures):
    """The eye again under the names of the FFE register's rows, when the lane ran the cable's register set.

    Any other set prints nothing here, so those rows fail when the lane runs codes that a chip's
    register would not hold.
    """
    if (codes.main, codes.pre, codes.post) != FFE_REGISTERS[codes.cable]:
        print(f"* lane: FFE {codes.main}/{codes.pre}/{codes.post} is not the FFE{codes.cable} register's set", file=sys.stderr)
        return {}
    return {"register_eye_height_mv": figures["eye_height_mv"], "register_eye_width_ui": figures["eye_width_ui"]}


def main(argv=None):
    args = parse(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.folder or f"build/lane/{corner}")).resolve()
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER") or args.header or "").resolve()
    cells = os.environ.get("SIGNOFF_NETLIST") or args.netlist or ""
    if not header.is_file():
        raise SystemExit("lane: no corner header (SIGNOFF_HEADER)")
    behavioural = [name for name in args.behavioural.split(",") if name]
    if behavioural == ["all"]:
        behavioural = BEHAVIOURAL_BLOCKS
    if unknown := set(behavioural) - set(BEHAVIOURAL_BLOCKS):
        raise SystemExit(f"lane: no behavioural stand-in for {', '.join(sorted(unknown))}")
    if not cells and set(behavioural) != set(BEHAVIOURAL_BLOCKS):
        raise SystemExit("lane: no cell netlist (SIGNOFF_NETLIST)")
    if cells and not pathlib.Path(cells).is_file():
        raise SystemExit(f"lane: no cell netlist at {cells}")

    codes = chosen_codes(args, corner)
    model_eye = load_hook(args.model_eye) if args.model_eye else None
    figures = run_lane(codes, header, cells, folder, behavioural, args.bits, args.latency_bits, args.warmup_bits, model_eye, corner)

    # signoff adds the bench's name: bits becomes lane.bits
    print(f"termination_code = {codes.n}\nbeta_code = {codes.beta}\ntrim_code = {codes.trim}")
    print(f"ffe_main_code = {codes.main}\nffe_pre_code = {codes.pre}\nffe_post_code = {codes.post}")
    figures.update(register_figures(codes, figures))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
