"""Block simulations at one corner, and the Corner that they fill."""

import dataclasses
import math
import os
import pathlib
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import deck
from ..prbs import prbs
from . import link, params

VCC, VDD = deck.VCC, deck.VDD
# Plain Newton fails on the operating points of these transistor decks, which then converge by gmin stepping,
# so the Newton attempt is skipped. The points found agree with those after the attempt to well inside
# ngspice's tolerances (0.05 uV on SDO - REP).
SKIP_NEWTON = ".option noopiter"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# tail voltage of the tap DACs, inside the range that out_stage gives them
DAC_TAIL_VOLTS = 0.9
DAC_CODES = {"main": (16, 32, 64, 86, 127), "pre": (4, 8, 16, 31), "post": (8, 16, 32, 63)}
DAC_CELLS = {"main": ("tail_dac7", 7), "pre": ("tail_dac5", 5), "post": ("tail_dac6", 6)}
REPLICA_CODES = (256, 839, 1024, 2047)

# the plan's matches, for a corner whose present numbers put the match out of reach
TERMINATION_MATCH = {75: 108, 50: 165}
AC_FREQUENCY = 100e6

# the 5 GHz clock as the bench gives it, and the buffer's load (eleven latch clock inputs and the route)
CLOCK_PERIOD = 200e-12
CLOCK_EDGE = 25e-12
CLOCK_DUTY = 0.49
CLOCK_LOAD = 40e-15
CLOCK_PERIODS = 12

# tap inputs at data level behind the 300 ohm of a selector's load
DATA_HIGH, DATA_LOW = "{vcc}", "{vcc-0.3}"
# Each tap steps with the others at FFE codes near the peak, because the pad's low level sets how far the
# tap devices compress. The 50 ohm mode takes every tap's response from its main step.
STEP_CODES = {75: {"main": 60, "pre": 4, "post": 32}, 50: {"main": 90, "pre": 0, "post": 54}}
STEP_TAPS = {75: ("main", "pre", "post"), 50: ("main",)}
# The 50 ohm mode's eye is no row of ours, so its model stays linear.
TERM_LOADS = (75,)
STEP_START = 0.3e-9
STEP_EDGE = 20e-12
STEP_STOP = 1.8e-9
# bits ahead of the PRBS run's period, beyond the termination's slowest response to the pattern's start
PRBS_WARMUP_BITS = 40
# The driver's terms are measured on a pattern of their own, random bits of a fixed seed, at STEP_CODES.
# Random bits keep a transition from being a shifted copy of the bits, as it is in a PRBS.
TERM_BITS = 300
TERM_SEED = 3
# UIs from an event at which each term is fitted
TERM_LAGS = range(-2, 16)
IMPEDANCE_POINTS_PER_DECADE = 40
NOISE_BAND = (10e6, 30e9)
FILTER_PORTS = ["in", "out", "vss"]
FILTER_STOP = 1e-6


def corner_settings(header):
    """Temperature, vcc and vdd written in a corner header."""
    text = pathlib.Path(header).read_text()
    found = {}
    for key, pattern in (("temperature", r"^\.temp\s+([-+0-9.eE]+)"), ("vcc", r"^\.param\s+vcc\s*=\s*([-+0-9.eE]+)"),
                         ("vdd", r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)")):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise link.ModelError(f"the corner header {header} sets no {key}")
        found[key] = float(match.group(1))
    return found


def figures_of(log, names):
    """The `name = number` lines of a log. Every name asked for must be there."""
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if missing := [name for name in names if name not in values]:
        raise link.ModelError(f"the run printed no {', '.join(missing)}")
    return values


def head(title, header, netlist, *more):
    lines = [title, f".include {pathlib.Path(header).resolve()}", f".include {pathlib.Path(netlist).resolve()}"]
    lines += [f".include {path}" for path in more]
    return lines + [f"vvcc {VCC} 0 {{vcc}}", f"vvdd {VDD} 0 {{vdd}}", SKIP_NEWTON]


def control(analysis, lets):
    """A control block that runs `analysis` and prints every let as `name = value`."""
    lines = [".control", "set num_threads=1", *analysis]
    for name, expression in lets.items():
        lines += [f"let {name} = {expression}", f"echo {name} = $&{name}"]
    return lines + [".endc", ".end"]


def simulate(folder, name, lines, names):
    log = link.run_ngspice("\n".join(lines) + "\n", folder, name)
    return figures_of(log, names)


def in_parallel(calls):
    """Results of independent runs in order, two at a time under signoff.

    Outside signoff every run rewrites the start file of the shared folder, so the runs go one at a time.
    """
    workers = 2 if os.environ.get("SPICE_USERINIT_DIR") else 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(call) for call in calls]
        return [job.result() for job in jobs]


def bits(value, count):
    return [VDD if value >> index & 1 else "0" for index in range(count)]


# tap and replica DACs

def dac_lines(name, cell, width, code):
    return [f"i{name} {VDD} r{name} 100u", f"v{name} o{name} 0 {DAC_TAIL_VOLTS}",
            f"x{name} {' '.join(bits(code, width))} r{name} o{name} {VDD} 0 {cell}"]


def dac_gains(header, netlist, folder):
    """Tap DAC gain per tap (current against code times 125 uA), and the replica DAC's against its LSB."""
    lines = head("tap and replica DACs against code", header, netlist)
    lets = {}
    for tap, codes in DAC_CODES.items():
        cell, width = DAC_CELLS[tap]
        for code in codes:
            name = f"{tap}{code}"
            lines += dac_lines(name, cell, width, code)
            lets[name] = f"-i(v{name})"
    for code in REPLICA_CODES:
        name = f"replica{code}"
        lines += dac_lines(name, "tail_dac11", 11, code)
        lets[name] = f"-i(v{name})"
    values = simulate(folder, "dacs", lines + control(["op"], lets), list(lets))

    step = deck.TAP_STEP_AMPS
    gains = {tap: slope_through_origin(codes, [values[f"{tap}{code}"] for code in codes]) / step
             for tap, codes in DAC_CODES.items()}
    lsb = step / (8 * deck.REPLICA_RATIO)
    replica = slope_through_origin(REPLICA_CODES, [values[f"replica{code}"] for code in REPLICA_CODES]) / lsb
    return gains, replica


def slope_through_origin(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    return float(np.dot(x, y) / np.dot(x, x))


# clock buffer duty

def clock_duty(header, netlist, folder):
    """Duty of the 5 GHz clock after cml_clkbuf, from the bench's 49% clock, over its last eight periods."""
    lines = head("5 GHz clock buffer duty", header, netlist)
    high = CLOCK_DUTY * CLOCK_PERIOD - CLOCK_EDGE
    lines += [f"xbias iref vbn {VCC} {VDD} 0 bias_gen", f"iref {VDD} iref 100u",
              f"vckp ckp_src 0 pulse({{vcc-0.4}} {{vcc}} 0 {CLOCK_EDGE} {CLOCK_EDGE} {high:.4e} {CLOCK_PERIOD})",
              f"vckn ckn_src 0 pulse({{vcc}} {{vcc-0.4}} 0 {CLOCK_EDGE} {CLOCK_EDGE} {high:.4e} {CLOCK_PERIOD})",
              "rckp ckp_src ckp 50", "rckn ckn_src ckn 50",
              f"xbuf ckp ckn op on {VCC} 0 vbn cml_clkbuf",
              f"xloadp op 0 cparasitic c={CLOCK_LOAD:.3e}", f"xloadn on 0 cparasitic c={CLOCK_LOAD:.3e}"]
    stop = CLOCK_PERIODS * CLOCK_PERIOD
    table = pathlib.Path(folder) / "clock.txt"
    table.unlink(missing_ok=True)
    analysis = [f"tran 0.5p {stop:.4e} 0 0.5p", "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} v(op)-v(on)"]
    simulate(folder, "clock", lines + control(analysis, {}), [])
    data = link.read_table(table, 2)
    return duty_of(data[:, 0], data[:, 1], stop - 8 * CLOCK_PERIOD, CLOCK_PERIOD)


def duty_of(time, difference, start, period):
    """Share of each period in which the difference is positive, averaged over whole periods from start."""
    rising, falling = crossings(time, difference)
    rising = rising[rising >= start]
    if len(rising) < 2:
        raise link.ModelError("the clock has fewer than two rising edges after its start-up")
    highs = []
    for begin, end in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > begin) & (falling < end)]
        if len(fall) != 1 or abs(end - begin - period) > 0.1 * period:
            raise link.ModelError(f"the clock does not toggle once a period near t = {begin:.4g} s")
        highs.append((fall[0] - begin) / (end - begin))
    return float(np.mean(highs))


def crossings(time, values):
    """Times at which values cross zero upwards and downwards, linearly interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = values[index] / (values[index] - values[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    upward = above[index + 1]
    return times[upward], times[~upward]


# calibration filter

def subcircuit_ports(netlist, name):
    """Ports of a subcircuit in the netlist, or None when it is not there."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", pathlib.Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)
    if match is None:
        return None
    return [word for word in match.group(1).split() if "=" not in word and word.lower() != "params:"]


def filter_tau(header, netlist, folder):
    """Time constant of lp_filter from a 1 V step, the time to 63.2% of the final value."""
    lines = head("lp_filter step", header, netlist)
    lines += ["vstep in 0 pwl(0 0 1n 1)", "xfilter in out 0 lp_filter"]
    table = pathlib.Path(folder) / "filter.txt"
    table.unlink(missing_ok=True)
    analysis = [f"tran 1n {FILTER_STOP:.4e} 0 2n", "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} v(out)"]
    simulate(folder, "filter", lines + control(analysis, {}), [])
    data = link.read_table(table, 2)
    return time_constant(data[:, 0], data[:, 1], 0.5e-9)


def time_constant(time, values, start):
    """63.2% time of a first-order step that starts at `start`, against its last value."""
    final = values[-1]
    if final <= 0 or values[-1] - values[int(0.9 * len(values))] > 0.01 * final:
        raise link.ModelError("the filter step has not settled by the end of the run")
    crossed = np.nonzero(values >= (1 - math.exp(-1)) * final)[0]
    index = crossed[0]
    fraction = ((1 - math.exp(-1)) * final - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]) - start)


# tx_driver copies

def driver_copy(tag, codes, inputs, load_ohms, ac=False):
    """One tx_driver with its own references and static tap inputs (ones or zeros), SDO on a resistor to vcc."""
    nodes = {port: f"{port}_{tag}" for port in deck.TAP_INPUTS + deck.REFERENCES + ["sdo", "sdo_stage", "rep"]}
    nodes.update(deck.code_ties(codes))
    nodes.update({"vcc": VCC, "vdd": VDD, "vss": "0", "vbn": "vbn"})
    lines = [deck.instance(f"xdrv_{tag}", "tx_driver", deck.TX_DRIVER_PORTS, nodes)]
    positive, negative = {"ones": ("data_high", "data_low"), "zeros": ("data_low", "data_high")}[inputs]
    for tap in params.TAPS:
        lines += [f"r{tap}p_{tag} {positive} {tap}p_{tag} 300", f"r{tap}n_{tag} {negative} {tap}n_{tag} 300"]
    lines += [f"i{name}_{tag} {VDD} {name}_{tag} 100u" for name in deck.REFERENCES]
    if load_ohms is not None:
        lines.append(f"rload_{tag} sdo_{tag} {VCC} {load_ohms:.6g}")
    if ac:
        lines.append(f"iac_{tag} 0 sdo_{tag} dc 0 ac 1")
    return lines


def driver_head(title, header, netlist, *more):
    lines = head(title, header, netlist, deck.ROOT / "spice" / "tx_driver.spice", *more)
    return lines + [f"xbias iref_bias vbn {VCC} {VDD} 0 bias_gen", f"iref_bias {VDD} iref_bias 100u",
                    f"vdata_high data_high 0 {DATA_HIGH}", f"vdata_low data_low 0 {DATA_LOW}"]


def mode_codes(corner, load, n, main):
    return deck.Codes(mode=deck.CABLES.index(load), main=main, pre=0, post=0, n=n, beta=corner.beta_code[load])


def termination_codes(corner, load):
    """Three codes around the match that the corner's present numbers predict, 10% apart."""
    match = corner.match_code(load + corner.cable_resistance, load)
    if not math.isfinite(match):
        match = TERMINATION_MATCH[load]
    # held inside the 8-bit code, since a broken replica can ask for a code beyond it
    return [min(255, max(1, int(round(match * scale)))) for scale in (0.9, 1.0, 1.1)]


def replica_of(corner, load, codes, values):
    """R_rep and I_u from REP's drops in both static states.

    With static zeros REP carries only its standing current, R_rep I_u (n0 + beta n) / (2N). With
    static ones it adds R_rep times the replica current, which the replica DAC's code and gain give.
    """
    standing = np.array([values[f"drep_zeros{n}"] for n in codes])
    busy = np.array([values[f"drep_ones{n}"] for n in codes])
    main = params.MAIN_FFE_OFF[load]
    lsb = corner.tap_step / (8 * corner.replica_ratio) * corner.replica_gain
    replica = np.array([mode_codes(corner, load, n, main).replica(main) for n in codes]) * lsb
    r_rep = slope_through_origin(replica, busy - standing)
    shares = np.array([corner.n0 + corner.beta(load) * n for n in codes]) / (2 * corner.replica_ratio)
    i_unit = slope_through_origin(shares, standing) / r_rep
    return r_rep, i_unit


def match_codes(corner, header, netlist, folder, load):
    """Codes around the match, found from one pair of runs at the predicted match.

    The match depends on R_rep and beta alone, so the replica's drops at one code place it, and the
    Z_out fit then runs where the termination pair is balanced.
    """
    guess = termination_codes(corner, load)[1]
    values = termination_runs(corner, header, netlist, folder, load, [guess])
    r_rep, _ = replica_of(corner, load, [guess], values)
    placed = dataclasses.replace(corner, r_rep=r_rep)
    codes = termination_codes(placed, load)
    missing = [n for n in codes if n != guess]
    values.update(termination_runs(corner, header, netlist, folder, load, missing))
    return codes, values


def termination_runs(corner, header, netlist, folder, load, codes):
    """SDO, REP and Z_out at 100 MHz for each n, in both static states, at the mode's FFE-off main code.

    Each operating point is a deck of its own. Several copies in one deck, or a DC sweep through the
    states, took ngspice far longer, because every point falls back to gmin stepping.
    """
    resistance = load + corner.cable_resistance
    main = params.MAIN_FFE_OFF[load]

    def run(n, state):
        tag = f"{state}{n}"
        lines = driver_head(f"termination at n = {n}, static {state}, {load} ohm", header, netlist)
        lines += driver_copy(tag, mode_codes(corner, load, n, main), state, resistance, ac=True)
        lets = {f"dsdo_{tag}": f"v({VCC}) - v(sdo_{tag})", f"drep_{tag}": f"v({VCC}) - v(rep_{tag})"}
        ac_lets = {f"zr_{tag}": f"real(v(sdo_{tag}))", f"zi_{tag}": f"imag(v(sdo_{tag}))"}
        # The AC run keeps its operating point as a plot of its own, where the drops are read, so the point
        # is solved once. Some codes converge only through optran's dynamic gmin stepping, so a failed run
        # is tried once more with it.
        ac = ["option keepopinfo", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "setplot op1"]
        for analysis in (ac, ["optran 0 1 1 1n 2n 0", *ac]):
            text = lines + control(analysis, lets)[:-2] + ["setplot ac1"] + control([], ac_lets)[2:]
            try:
                return simulate(folder, f"termination{load}_{tag}", text, list(lets) + list(ac_lets))
            except link.ModelError:
                if len(analysis) > 1:
                    raise

    values = {}
    for found in in_parallel([lambda n=n, state=state: run(n, state) for n in codes for state in ("ones", "zeros")]):
        values.update(found)
    return values


def fit_termination(corner, load, codes, values):
    """a and b of Z_out(n) = a/n + b over both static states, with R_rep and I_u from REP's drops."""
    resistance = load + corner.cable_resistance
    zout = {}
    for state in ("ones", "zeros"):
        total = np.array([complex(values[f"zr_{state}{n}"], values[f"zi_{state}{n}"]) for n in codes])
        zout[state] = np.abs(1 / (1 / total - 1 / resistance))
    inverse = 1 / np.asarray(codes, dtype=float)
    a, b = np.polyfit(inverse, (zout["ones"] + zout["zeros"]) / 2, 1)
    r_rep, i_unit = replica_of(corner, load, codes, values)
    return {"a": float(a), "b": float(b), "r_rep": r_rep, "i_unit": i_unit,
            "zout_ones": zout["ones"], "zout_zeros": zout["zeros"],
            "sdo_ones": np.array([values[f"dsdo_ones{n}"] for n in codes]),
            "sdo_zeros": np.array([values[f"dsdo_zeros{n}"] for n in codes]),
            "rep_zeros": np.array([values[f"drep_zeros{n}"] for n in codes])}


def tail_gain_of(corner, load, codes, fitted):
    """Termination tail over n I_u, from SDO's standing drop with static zeros, the bleed taken as set.

    With no tap current the stage node sits at D_stage = D_SDO (R_L + R_c) / R_L, and
    D_stage - D_REP = ((R_L + R_c) S - D_REP) / (1 + (R_L + R_c) / (Z_out - R_c)), where S is the
    standing current into it, (tail + 2 bleed) / 2.
    """
    resistance = load + corner.cable_resistance
    coil = corner.coil_resistance
    line = resistance + coil
    gains = []
    for n, sdo, rep, zout in zip(codes, fitted["sdo_zeros"], fitted["rep_zeros"], fitted["zout_zeros"]):
        stage = sdo * line / resistance
        standing = ((stage - rep) * (1 + line / (zout - coil)) + rep) / line
        gains.append((2 * standing - 2 * corner.bleed) / (n * corner.i_unit))
    return float(np.mean(gains))


# pad

def pad_step(corner, header, netlist, folder, load, codes, tap):
    """SDO's drop per ampere of the tap's current into SDO after one tap steps, into R_L at the pad.

    The other taps hold zeros at their codes. Pre and post enter crossed, so their step takes current
    out of SDO, and the sign is turned back to that of a current into SDO.
    """
    resistance = load + corner.cable_resistance
    lines = driver_head(f"{tap} tap step, {load} ohm, n = {codes.n}", header, netlist)
    lines += [line for line in driver_copy("step", codes, "zeros", resistance) if not line.startswith(f"r{tap}")]
    lines += [f"vstep_p {tap}p_src 0 pulse({DATA_LOW} {DATA_HIGH} {STEP_START} {STEP_EDGE} {STEP_EDGE} 1 2)",
              f"vstep_n {tap}n_src 0 pulse({DATA_HIGH} {DATA_LOW} {STEP_START} {STEP_EDGE} {STEP_EDGE} 1 2)",
              f"r{tap}p_step {tap}p_src {tap}p_step 300", f"r{tap}n_step {tap}n_src {tap}n_step 300"]
    name = f"pad_step{load}_{tap}"
    table = pathlib.Path(folder) / f"{name}.txt"
    table.unlink(missing_ok=True)
    analysis = [f"tran 1p {STEP_STOP:.4e} 0 2p", "set wr_singlescale", "set wr_vecnames",
                f"wrdata {table.name} v({VCC})-v(sdo_step)"]
    simulate(folder, name, lines + control(analysis, {}), [])
    data = link.read_table(table, 2)
    before = data[:, 0] < STEP_START
    if not before.any():
        raise link.ModelError("the pad step run holds no point before the step")
    sign = 1.0 if tap == "main" else -1.0
    drop = sign * (data[:, 1] - data[before, 1][-1]) / corner.tap_current(tap, getattr(codes, tap))
    after = data[:, 0] >= STEP_START
    return {"time": data[after, 0] - STEP_START, "drop": drop[after], "resistance": resistance}


def tap_streams(bits):
    """Tap streams of UI k: pre b(k+1), main b(k), post b(k-1), for bits[1:-1]."""
    return {"pre": bits[2:], "main": bits[1:-1], "post": bits[:-2]}


def pattern_source(name, node, levels, start, edge=STEP_EDGE):
    """A PWL source that holds each bit's level for one UI from start, with linear edges at each UI's start."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            begin = start + index * link.UI
            points += [(begin, levels[index - 1]), (begin + edge, levels[index])]
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.5e} {level}" for time, level in points) + ")"


def driver_pattern(corner, header, netlist, folder, load, codes, streams, name):
    """SDO's drop into R_L at the pad with each tap running its stream at its code, one UI a bit.

    The first PRBS_WARMUP_BITS bits cover the termination's slowest response to the pattern's start.
    Returns the drop after them on the model's 1 ps grid, row r being UI PRBS_WARMUP_BITS + r from its
    first phase.
    """
    resistance = load + corner.cable_resistance
    rows = len(streams["main"]) - PRBS_WARMUP_BITS
    lines = driver_head(f"tap patterns, {load} ohm, n = {codes.n}", header, netlist)
    lines += [line for line in driver_copy("prbs", codes, "zeros", resistance)
              if not re.match(r"r(pre|main|post)[pn]_prbs ", line)]
    for tap, stream in streams.items():
        high = [DATA_HIGH if bit else DATA_LOW for bit in stream]
        low = [DATA_LOW if bit else DATA_HIGH for bit in stream]
        lines += [pattern_source(f"v{tap}p_prbs", f"{tap}p_src", high, STEP_START),
                  pattern_source(f"v{tap}n_prbs", f"{tap}n_src", low, STEP_START),
                  f"r{tap}p_prbs {tap}p_src {tap}p_prbs 300", f"r{tap}n_prbs {tap}n_src {tap}n_prbs 300"]
    table = pathlib.Path(folder) / f"{name}.txt"
    table.unlink(missing_ok=True)
    first = STEP_START + PRBS_WARMUP_BITS * link.UI
    stop = first + (rows + 1) * link.UI
    analysis = [f"tran 1p {stop:.4e} 0 2p", "set wr_singlescale", "set wr_vecnames",
                f"wrdata {table.name} v({VCC})-v(sdo_prbs)"]
    simulate(folder, name, lines + control(analysis, {}), [])
    data = link.read_table(table, 2)
    grid = first + np.arange(rows * link.STEPS) * link.SAMPLE
    if data[-1, 0] < grid[-1]:
        raise link.ModelError(f"the pattern run stopped at {data[-1, 0]:.4g} s, before its last bit ended")
    drop = np.interp(grid, data[:, 0], data[:, 1])
    return {"streams": streams, "drop": drop.reshape(rows, link.STEPS), "resistance": resistance, "codes": codes}


def driver_prbs(corner, header, netlist, folder, load, codes):
    """SDO's drop over one PRBS7 period with every tap running at its code, into R_L at the pad.

    Main carries bit m in UI m, pre bit m + 1 and post bit m - 1, as the FFE mux gives them. Returns the
    bits and the drop on the model's 1 ps grid, UI m starting at row m's first phase.
    """
    streams = tap_streams(prbs(7, PRBS_WARMUP_BITS + 127 + 2))
    record = driver_pattern(corner, header, netlist, folder, load, codes, streams, f"pad_prbs{load}")
    record["bits"] = np.asarray(streams["main"][PRBS_WARMUP_BITS:])
    return record


def term_pattern(corner, header, netlist, folder, load, codes):
    """The driver into R_L on TERM_BITS random bits of TERM_SEED, the taps related as the FFE mux relates them."""
    bits = np.random.default_rng(TERM_SEED).integers(0, 2, PRBS_WARMUP_BITS + TERM_BITS + 2)
    return driver_pattern(corner, header, netlist, folder, load, codes, tap_streams(bits), f"pad_pattern{load}")


def fit_driver_terms(corner, load, record, lags=TERM_LAGS):
    """The driver's terms, from what its measured steps leave of a pattern run, per ampere of main current.

    For UI u of the run, at every phase,
        D(u) - D_steps(u) = d0 + I_main sum_j (c(j) b(u - j) + q(j) T(u - j) + l(j) T(u - j) T(u - j - 1))
    where T(k) = (b(k) - b(k-1))^2 marks a transition and T(k) T(k - 1) a lone bit k - 1. The rows c,
    q and l are fitted by least squares. Rows whose lags reach past the bits sent are left out.
    Returns the rows and the residual's rms before and after, in volts.
    """
    lags = list(lags)
    streams, drop = record["streams"], record["drop"]
    bits = np.asarray(streams["main"], dtype=float)
    linear = link.linear_pad_drop(corner, load, streams, record["codes"]).reshape(len(bits), link.STEPS)
    first = len(bits) - drop.shape[0]
    rows = np.arange(first, len(bits))
    rows = rows[(rows - max(lags) >= 2) & (rows - min(lags) < len(bits))]
    if len(rows) < 4 * (3 * len(lags) + 1):
        raise link.ModelError(f"{len(rows)} UIs are too few to fit the driver's terms over {len(lags)} lags")
    residual = drop[rows - first] - linear[rows]
    sequences = link.term_sequences(bits)
    main = corner.tap_current("main", record["codes"].main)
    design = np.column_stack([np.ones(len(rows))] + [main * sequences[term][rows - lag] for term in link.DRIVER_TERMS
                                                     for lag in lags])
    coefficients, *_ = np.linalg.lstsq(design, residual, rcond=None)
    left = residual - design @ coefficients
    terms = {"first": lags[0], "resistance": record["resistance"]}
    for index, term in enumerate(link.DRIVER_TERMS):
        terms[term] = coefficients[1 + index * len(lags):1 + (index + 1) * len(lags)]
    before = residual - residual.mean()
    return terms, float(np.sqrt(np.mean(before ** 2))), float(np.sqrt(np.mean(left ** 2)))


def pad_impedance(corner, header, netlist, folder, load, n):
    """Z_out(f) of the termination with its pad, in both static states, up to the model's top frequency."""
    return dict(zip(("ones", "zeros"), in_parallel([lambda state=state: pad_impedance_state(corner, header, netlist, folder, load, n, state)
                                                    for state in ("ones", "zeros")])))


def pad_impedance_state(corner, header, netlist, folder, load, n, state):
    resistance = load + corner.cable_resistance
    main = params.MAIN_FFE_OFF[load]
    lines = driver_head(f"pad impedance, {load} ohm, n = {n}, static {state}", header, netlist)
    lines += driver_copy(state, mode_codes(corner, load, n, main), state, resistance, ac=True)
    table = pathlib.Path(folder) / f"zout{load}_{state}.txt"
    table.unlink(missing_ok=True)
    analysis = ["set wr_singlescale", "set wr_vecnames",
                f"ac dec {IMPEDANCE_POINTS_PER_DECADE} 10meg {link.AC_POINTS * link.FREQ_STEP:.9e}",
                f"wrdata {table.name} v(sdo_{state})"]
    simulate(folder, f"zout{load}_{state}", lines + control(analysis, {}), [])
    data = link.read_table(table, 3)
    total = data[:, 1] + 1j * data[:, 2]
    return {"freq": data[:, 0], "zout": 1 / (1 / total - 1 / resistance)}


def return_loss_db(table, load, low=10e6, high=5e9):
    """Worst return loss of Z_out(f) against the line's impedance over the band, in dB."""
    inside = (table["freq"] >= low) & (table["freq"] <= high)
    if not inside.any():
        raise link.ModelError("no impedance point inside the return-loss band")
    zout = table["zout"][inside]
    reflection = np.abs((zout - load) / (zout + load))
    return float(-20 * np.log10(reflection.max()))


def driver_noise(corner, header, netlist, folder, load, n, codes):
    """Integrated noise at the far-end node from the driver and the channel, the receiver's resistor noiseless."""
    channel = deck.ROOT / "channel" / f"channel{load}.spice"
    lines = driver_head(f"driver noise at the far end, {load} ohm", header, netlist, channel)
    lines += driver_copy("noise", codes, "ones", None, ac=True)
    lines += [f"xchannel sdo_noise rx channel{load}", f"rrx rx {VCC} {load} noisy=0", "crx rx 0 250f"]
    analysis = [f"noise v(rx) iac_noise dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "setplot noise2"]
    values = simulate(folder, f"noise{load}", lines + control(analysis, {"far_noise": "onoise_total"}), ["far_noise"])
    return values["far_noise"]


# the whole corner

def recommended_beta(corner, load):
    """The beta code at which the loop's match lands on Z_out(n) = R_L at the pad, as the register would
    be set at typ.

    With Z_out = a/n + b the match needs a/n = R_L - b, and the stage side balances REP where
    R_L + R_c = R_rep (n0/n + beta) / N.
    """
    resistance = load + corner.cable_resistance
    gm_part = resistance - corner.zout_b[load]
    if gm_part <= 0:
        raise link.ModelError(f"b of {corner.zout_b[load]:.1f} ohm leaves no room for gm at {load} ohm")
    n = corner.zout_a[load] / gm_part
    beta = corner.replica_ratio * (resistance + corner.coil_resistance) / corner.r_rep - corner.n0 / n
    return int(round(params.BETA_STEPS * beta))


def measure(header, netlist, folder, loads=params.LOADS):
    """Every block simulation at the header's corner, and the Corner they fill.

    The comparator's offset and noise stay at the plan's figures until the calibration path has a bench
    to take them from, and so does the filter's tau while the netlist holds no lp_filter of ports in,
    out and vss. `origin` says which.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = corner_settings(header)
    corner = params.Corner(name=folder.name, vcc=settings["vcc"], temperature=settings["temperature"])
    origin = dict.fromkeys(["filter_tau", "comparator_offset", "comparator_noise", "sdo_capacitance", "rep_tau",
                            "tap_edge", "bleed"], "plan")
    origin["trim_step"] = "strongarm bench at typ"
    origin["coil_resistance"] = "pad_coil.spice at the corner's temperature"

    filtered = subcircuit_ports(netlist, "lp_filter") == FILTER_PORTS
    calls = [lambda: dac_gains(header, netlist, folder), lambda: clock_duty(header, netlist, folder)]
    if filtered:
        calls.append(lambda: filter_tau(header, netlist, folder))
    found = in_parallel(calls)
    (corner.tap_gain, corner.replica_gain), corner.duty = found[:2]
    origin.update(tap_gain="tail DACs", replica_gain="tail_dac11", duty="cml_clkbuf")
    if filtered:
        corner.filter_tau = found[2]
        origin["filter_tau"] = "lp_filter"

    fits, codes = {}, {}
    for load in loads:
        codes[load], values = match_codes(corner, header, netlist, folder, load)
        fits[load] = fit_termination(corner, load, codes[load], values)
        corner.zout_a[load], corner.zout_b[load] = fits[load]["a"], fits[load]["b"]
        # the next mode's guess then lands on its match, which saves a pair of runs
        corner.r_rep = fits[load]["r_rep"]
    corner.r_rep = float(np.mean([fit["r_rep"] for fit in fits.values()]))
    corner.i_unit = float(np.mean([fit["i_unit"] for fit in fits.values()]))
    corner.tail_gain = float(np.mean([tail_gain_of(corner, load, codes[load], fits[load]) for load in loads]))
    origin.update(zout_a="tx_driver", zout_b="tx_driver", r_rep="tx_driver", i_unit="tx_driver", tail_gain="tx_driver")

    matches = {load: min(255, max(1, int(round(corner.match_code(load + corner.cable_resistance, load))))) for load in loads}
    load = loads[0]
    ffe = deck.DEFAULT_CODES[load]
    noise_codes = deck.Codes(mode=deck.CABLES.index(load), main=ffe.main, pre=ffe.pre, post=ffe.post, n=matches[load],
                             beta=corner.beta_code[load])

    # every run of the pad at once, the long ones first
    jobs = {}
    for load in loads:
        step_codes = dataclasses.replace(mode_codes(corner, load, matches[load], 0), **STEP_CODES[load])
        if load in TERM_LOADS:
            jobs[f"pad_pattern{load}"] = lambda load=load, codes=step_codes: term_pattern(corner, header, netlist, folder, load, codes)
    for load in loads:
        step_codes = dataclasses.replace(mode_codes(corner, load, matches[load], 0), **STEP_CODES[load])
        for tap in STEP_TAPS[load]:
            jobs[f"pad_step{load}_{tap}"] = lambda load=load, codes=step_codes, tap=tap: pad_step(corner, header, netlist, folder, load, codes, tap)
    for load in loads:
        for state in ("ones", "zeros"):
            jobs[f"zout{load}_{state}"] = lambda load=load, state=state: pad_impedance_state(corner, header, netlist, folder, load,
                                                                                             matches[load], state)
    jobs["noise"] = lambda: driver_noise(corner, header, netlist, folder, loads[0], matches[loads[0]], noise_codes)
    for load in loads:
        jobs[f"channel{load}"] = lambda load=load: link.channel_ac(load, folder)
    found = dict(zip(jobs, in_parallel(list(jobs.values()))))

    checks = {}
    for load in loads:
        n = matches[load]
        for tap in STEP_TAPS[load]:
            corner.waves[f"pad_step{load}_{tap}"] = found[f"pad_step{load}_{tap}"]
        if load in TERM_LOADS:
            terms, before, after = fit_driver_terms(corner, load, found[f"pad_pattern{load}"])
            corner.waves[f"driver_terms{load}"] = terms
            checks[f"step_residual{load}_mv"] = 1e3 * before
            checks[f"term_residual{load}_mv"] = 1e3 * after
        impedance = {state: found[f"zout{load}_{state}"] for state in ("ones", "zeros")}
        corner.waves[f"zout{load}"] = impedance["ones"]
        corner.waves[f"channel{load}"] = found[f"channel{load}"]
        checks[f"return_loss{load}_db"] = min(return_loss_db(table, load) for table in impedance.values())
        checks[f"beta{load}_code"] = recommended_beta(corner, load)
        checks[f"match{load}_code"] = n
        # the plant's SDO at the match code, which the loop settles on, against the simulated one
        current = corner.tap_current("main", params.MAIN_FFE_OFF[load])
        predicted = corner.d_sdo(current, codes[load][1], load, load + corner.cable_resistance)
        checks[f"sdo{load}_error_mv"] = float(1e3 * (predicted - fits[load]["sdo_ones"][1]))
    origin.update(pad_step="tx_driver", zout="tx_driver", channel="channel AC", driver_terms="tx_driver pattern run")

    corner.driver_noise = found["noise"]
    origin["driver_noise"] = "tx_driver .noise"
    corner.origin, corner.checks = origin, checks
    return corner
