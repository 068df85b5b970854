"""The lane bench: a PRBS through the transistor lane, its pad and the channel, compared at the far end."""

import argparse
import dataclasses
import os
import pathlib
import subprocess
import sys

import numpy as np

from . import eye, netlist, soa
from .prbs import bus_words, prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 100e-12
# Supply nodes of the bench. Named vdd and vcc, they would clash with the corner's parameters: ngspice then
# turns a late node of the lane's long x line into the unconnected node {vdd}.
VDD, VCC = "vdd_supply", "vcc_supply"
PRBS7_PERIOD = 127
# bus to far end, the range in which the lag is searched
LATENCY = (5e-9, 17e-9)
BUS_START = 100e-12
# Safe-operating limits are judged from here on: the first nanoseconds still carry the settling that
# the operating point left unfinished.
SOA_FROM = 10e-9
WARMUP_BITS = 100
COMPARED_BITS = 260

# bench clock periods
PERIODS = {"ck312": 3.2e-9, "ck625": 1.6e-9, "ck1": 0.8e-9, "ck2": 0.4e-9, "ck5": 0.2e-9}
STAGES = ["ck312", "ck625", "ck1", "ck2", "ck5"]
LEVELS = ["ser32to8", "mux8to2", "ffe_mux", "tx_driver", "tx_lane"]
BEHAVIOURAL_BLOCKS = ["ser32to8", "cml_conv", "cml_clkbuf", "mux8to2", "ffe_mux", "tx_driver", "bias_gen"]


@dataclasses.dataclass
class Codes:
    """Register settings of one mode. The replica follows main, pre and post through round(8 c n0 / n)."""

    main: int = 86
    pre: int = 0
    post: int = 0
    n: int = 107
    delta: int = 5
    n0: int = 128

    def replica(self, code):
        return min(2047, round(8 * code * self.n0 / self.n))

    @property
    def termination(self):
        return min(255, self.n + self.delta)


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
        edges, data_change, period = {}, BUS_START + self.bus, PERIODS["ck312"]
        for stage in STAGES:
            period = PERIODS[stage]
            edges[stage] = (data_change + period / 2) % period
            data_change = edges[stage] + getattr(self, stage)
        return edges


BEHAVIOURAL_TIMING = Timing(bus=40e-12, ck312=30e-12, ck625=30e-12, ck1=30e-12, ck2=30e-12, ck5=30e-12)


def bits_of(name, count):
    return [f"{name}{index}" for index in range(count)]


def code_nodes(value, count):
    return [VDD if value >> index & 1 else "0" for index in range(count)]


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
        levels = [level if level == "0" else "{vdd}" for level in levels]
        lines.append(f"vbus{line} bus{line} 0 {pwl(times, levels)}")
        lines.append(f"xbuf{line} d{line} bus{line} {VDD} 0 sg13g2_buf_1")
        lines.append(f"xwbus{line} d{line} 0 cparasitic c=10f")
    return lines


def clock_sources(edges, start):
    """CMOS clocks single ended, CML clocks as pairs, each leg through 50 ohm, all still until start."""
    lines = []
    for stage in ("ck312", "ck625"):
        period, rise = PERIODS[stage], 50e-12
        delay = start + (edges[stage] - rise / 2) % period
        high = period / 2 - rise
        lines.append(f"v{stage} {stage}_src 0 pulse(0 {{vdd}} {delay:.4e} {rise:.3e} {rise:.3e} {high:.4e} {period:.4e})")
        lines.append(f"r{stage} {stage}_src {stage} 50")
    for stage in ("ck1", "ck2", "ck5"):
        period = PERIODS[stage]
        rise = 25e-12 if stage == "ck5" else 40e-12
        duty = 0.49 if stage == "ck5" else 0.5
        delay = start + (edges[stage] - rise / 2) % period
        high = duty * period - rise
        low, top = "{vcc-0.4}", "{vcc}"
        lines.append(f"v{stage}p {stage}p_src 0 pulse({low} {top} {delay:.4e} {rise:.3e} {rise:.3e} {high:.4e} {period:.4e})")
        lines.append(f"v{stage}n {stage}n_src 0 pulse({top} {low} {delay:.4e} {rise:.3e} {rise:.3e} {high:.4e} {period:.4e})")
        lines.append(f"r{stage}p {stage}p_src {stage}p 50")
        lines.append(f"r{stage}n {stage}n_src {stage}n 50")
    return lines


def lane_call(codes, cable):
    """The x line of the lane, with the code ports tied to vdd or ground."""
    nodes = [f"d{index}" for index in range(32)] + ["ck312", "ck625", "ck1p", "ck1n", "ck2p", "ck2n", "ck5p", "ck5n"]
    nodes += code_nodes(codes.main, 7) + code_nodes(codes.pre, 5) + code_nodes(codes.post, 6)
    nodes += code_nodes(codes.replica(codes.main), 11) + code_nodes(codes.replica(codes.pre), 11)
    nodes += code_nodes(codes.replica(codes.post), 11) + code_nodes(codes.termination, 8)
    nodes += ["iref_bias", "iref_main", "iref_pre", "iref_post", "iref_rmain", "iref_rpre", "iref_rpost"]
    nodes += ["0"] * 9 + ["cmp_out", "sdo", "rep", VCC, VDD, "0"]
    return "xlane " + " ".join(nodes) + " tx_lane"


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
    stand_ins = ROOT / "tests" / "cases" / "behavioural"
    files = [stand_ins / "logic.spice"] + [stand_ins / f"{name}.spice" for name in behavioural] if behavioural else []
    files += [pathlib.Path(cells)] if cells else []
    files += [ROOT / "spice" / f"{name}.spice" for name in LEVELS if name not in behavioural]
    return files


def deck(header, files, codes, timing, cable, bits, start):
    """The whole lane deck at one corner."""
    words = bus_words(bits)
    channel = os.environ.get("LANE_CHANNEL_DIR", ROOT / "channel")
    channel = pathlib.Path(channel).resolve() / f"channel{cable}.spice"
    lines = [f"lane bench, {cable} ohm cable", f".include {header}"]
    stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines += [f".include {path}" for path in [stdcells, *files, channel]]

    # KLU factors the lane's matrix in half the time of the default solver
    lines += ["", ".options klu"]
    lines += ["", "* supplies and references", f"vvcc {VCC} 0 {{vcc}}", f"vvdd {VDD} 0 {{vdd}}"]
    lines += [f"i{name} {VDD} {name} 100u" for name in ("iref_bias", "iref_main", "iref_pre", "iref_post", "iref_rmain", "iref_rpre", "iref_rpost")]
    lines += ["rcmp cmp_out 0 1meg"]
    lines += ["", "* bus and clocks", *bus_sources(words, start), *clock_sources(timing.rising_edges(), start)]
    lines += ["", "* lane", lane_call(codes, cable)]
    lines += ["", "* channel and far-end receiver", f"xchannel sdo rx channel{cable}", f"rrx rx {VCC} {cable}", "crx rx 0 250f"]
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


def control(devices, stop, probes, outputs, start):
    """Transient run, the safe-operating checks, and the vectors that the comparison reads."""
    saves = ["all"] + [f"@q.{device.path}.q{device.model}[ic]" for device in devices if device.model.startswith("npn")]
    lines = [".save " + " ".join(saves[index:index + 8]) for index in range(0, len(saves), 8)]
    # The operating point comes from ngspice's transient fallback: 200 ns of settling at the bench's
    # time-zero levels, in 100 ps steps. Newton, gmin and source stepping all fail on the whole lane.
    lines += [".control", "set num_threads=1", "optran 0 0 0 100p 200n 0", f"tran 2p {stop:.4e} 0 5p",
              "set wr_singlescale", "set wr_vecnames", f"let soa_window = time ge {start + SOA_FROM:.4e}"]
    lines += soa.control_lines(devices)
    vectors = ["v(rx)", "v(sdo)", "v(rep)", "i(vvcc)", "i(vvdd)"]
    for p, n in probes.taps.values():
        vectors += [f"v({p})", f"v({n})"]
    lines += [f"wrdata {outputs['waves']} " + " ".join(vectors), ".endc", ".end"]
    return lines


def run(args):
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.folder or f"build/lane/{corner}")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER") or args.header or "").resolve()
    cells = os.environ.get("SIGNOFF_NETLIST") or args.netlist or ""
    if not header.is_file():
        raise SystemExit("lane: no corner header (SIGNOFF_HEADER)")
    behavioural = [name for name in args.behavioural.split(",") if name] if args.behavioural else []
    if behavioural == ["all"]:
        behavioural = BEHAVIOURAL_BLOCKS
    if unknown := set(behavioural) - set(BEHAVIOURAL_BLOCKS):
        raise SystemExit(f"lane: no behavioural stand-in for {', '.join(sorted(unknown))}")
    if not cells and set(behavioural) != set(BEHAVIOURAL_BLOCKS):
        raise SystemExit("lane: no cell netlist (SIGNOFF_NETLIST)")
    if cells and not pathlib.Path(cells).is_file():
        raise SystemExit(f"lane: no cell netlist at {cells}")

    n = args.n
    if n is None and "tx_driver" in behavioural:
        n = Codes.n
    if n is None:
        # training's code at this corner: FFE off, static ones, SDO balanced against REP
        from .search import MAIN_FULL, Setup, find_n
        n = find_n(Setup(header, pathlib.Path(cells).resolve(), folder, args.cable), MAIN_FULL[args.cable])
        print(f"termination_code = {n}")
    codes = Codes(main=args.main, pre=args.pre, post=args.post, n=n, delta=args.delta)
    timing = BEHAVIOURAL_TIMING if set(behavioural) == set(BEHAVIOURAL_BLOCKS) else Timing()
    probes = BEHAVIOURAL_PROBES if "tx_driver" in behavioural else TRANSISTOR_PROBES
    total = args.latency_bits + WARMUP_BITS + args.bits + 32
    bits = prbs(7, (total // 32 + 2) * 32)
    start = 0.0
    stop = start + (args.latency_bits + WARMUP_BITS + args.bits + 8) * UI

    files = block_files(cells, behavioural)
    text = deck(header, files, codes, timing, args.cable, bits, start)
    found = netlist.flatten(netlist.parse(path.read_text() for path in files), lane_call(codes, args.cable), cells=list(START_STATES))
    devices = [device for device in found if device.model in netlist.DEVICES]
    states = start_states([device for device in found if device.model in START_STATES])
    text += nodesets(states)
    outputs = {"waves": folder / "waves.txt", "log": folder / "lane.log"}
    text += control(devices, stop, probes, outputs, start)
    (folder / "lane.sp").write_text("\n".join(text) + "\n")

    log = folder / "lane.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(folder / "lane.sp")], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0 or not outputs["waves"].is_file():
        raise SystemExit(f"lane: ngspice failed (exit {done.returncode}), see {log}")
    failure = soa.simulation_failure(log.read_text(errors="replace"))
    if failure:
        raise SystemExit(f"lane: {failure}, see {log}")

    return measure(outputs, bits, probes, devices, args, start)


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
        return min((eye.count_errors(received, bits, lag).errors, lag) for lag in lags)[1]


def measure(outputs, bits, probes, devices, args, start):
    column = read_table(outputs["waves"])
    time = column["time"]
    figures = {}

    # far end
    latency = (start + LATENCY[0], start + LATENCY[1])
    rows, first = centred_fold(time, column["v(rx)"], latency[0], time[-1] - UI)
    _received, lag = aligned(rows, first, bits, True, latency)
    first_row = WARMUP_BITS + lag
    rows = rows[first_row:first_row + args.bits]
    sent = bits[WARMUP_BITS:WARMUP_BITS + len(rows)]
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
    window = (first + first_row * UI, first + (first_row + len(rows)) * UI)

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
    tap_rows = slice(WARMUP_BITS + main_lag, WARMUP_BITS + main_lag + args.bits)
    for tap in ("pre", "post"):
        offset = round((streams[tap][1] - main_start) / UI)
        streams[tap] = (np.roll(streams[tap][0], offset), main_start)
    sent = bits[WARMUP_BITS - 1:WARMUP_BITS + args.bits + 1]
    counts = eye.tap_mismatches(streams["pre"][0][tap_rows], main[tap_rows], streams["post"][0][tap_rows], sent[1:-1])
    figures["tap_errors"] = sum(count.errors for count in counts.values())

    # supplies and edges over the compared bits
    inside = (time >= window[0]) & (time <= window[1])
    power = -(np.mean(column["i(vvcc)"][inside]) * supply("vcc") + np.mean(column["i(vvdd)"][inside]) * supply("vdd"))
    figures["energy_pj_per_bit"] = power * UI * 1e12
    for node in ("sdo", "rep"):
        edges = eye.edge_times(time[inside], column[f"v({node})"][inside])
        figures[f"{node}_rise_ps"] = 1e12 * float(np.median(edges.rise))
        figures[f"{node}_fall_ps"] = 1e12 * float(np.median(edges.fall))

    over = soa.violations(outputs["log"].read_text(errors="replace"), devices)
    for path, failed in over.items():
        print(f"* over a safe-operating limit: {path}: {', '.join(failed)}", file=sys.stderr)
    figures["soa_violations"] = len(over)
    return figures


def supply(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SystemExit(f"lane: no supply value SIGNOFF_{name.upper()}")
    return float(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.lane")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--folder")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--behavioural", default="", help="blocks to replace by behavioural stand-ins, comma separated, or all")
    parser.add_argument("--cable", type=int, default=75, choices=(75, 50))
    parser.add_argument("--bits", type=int, default=COMPARED_BITS)
    parser.add_argument("--latency-bits", type=int, default=150)
    parser.add_argument("--main", type=int, default=72)
    parser.add_argument("--pre", type=int, default=0)
    parser.add_argument("--post", type=int, default=34)
    parser.add_argument("--n", type=int, help="termination code; by default found as training finds it, at the corner")
    parser.add_argument("--delta", type=int, default=10)
    args = parser.parse_args(argv)
    figures = run(args)
    # signoff adds the bench's name: bits becomes lane.bits
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
