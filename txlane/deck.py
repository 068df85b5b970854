"""Constants, codes and port lists shared by the lane, driver and retiming decks."""

import dataclasses
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 100e-12

# Supply nodes of the benches. Named vdd and vcc, they would clash with the corner's parameters: ngspice
# then turns a late node of the lane's long x line into the unconnected node {vdd}.
VDD, VCC = "vdd_supply", "vcc_supply"

# bench clocks
PERIODS = {"ck312": 3.2e-9, "ck625": 1.6e-9, "ck1": 0.8e-9, "ck2": 0.4e-9, "ck5": 0.2e-9}
STAGES = ["ck312", "ck625", "ck1", "ck2", "ck5"]
CML_CLOCKS = ["ck1", "ck2", "ck5"]
CMP_CLOCK_PERIOD = 8 * 6.4e-9
REFERENCE_AMPS = 100e-6

# termination and replica
REPLICA_RATIO = 4
N0 = 56
BETA_STEPS = 128
# Replica codes hold at those of this n below it, to bound REP on an open pad.
N_FLOOR = {
    75: 64,  # lowest match 87, Q15 at most 1.92 V on an open pad
    50: 96,  # lowest match 132, Q17 at most 1.91 V, where 64 gave 2.22 V
}
TAP_STEP_AMPS = 125e-6
CABLES = (75, 50)
MAIN_FULL = {75: 86, 50: 127}
TRIM_NONE = 64


def bits_of(name, count):
    return [f"{name}{index}" for index in range(count)]


def replica_code(code, n, beta, cable, n0=N0):
    """round(8 c (n0 / m + beta / 128)) with m = max(n, N_FLOOR[cable]), halves up, as the logic's divider
    forms it. cable is the termination mode, 75 or 50."""
    if cable not in N_FLOOR:
        raise ValueError(f"cable must be 75 or 50, not {cable!r}")
    floored = max(n, N_FLOOR[cable])
    return (code * (8 * BETA_STEPS * n0 + 8 * beta * floored) + 64 * floored) // (128 * floored)


CODE_WIDTHS = {"main": 7, "pre": 5, "post": 6, "rmain": 11, "rpre": 11, "rpost": 11, "n": 8, "beta": 7, "trim": 7}
TAP_INPUTS = ["prep", "pren", "mainp", "mainn", "postp", "postn"]
REFERENCES = ["iref_main", "iref_pre", "iref_post", "iref_rmain", "iref_rpre", "iref_rpost"]
DRIVER_CODES = (bits_of("main", 7) + bits_of("pre", 5) + bits_of("post", 6)
                + bits_of("rmain", 11) + bits_of("rpre", 11) + bits_of("rpost", 11)
                + bits_of("n", 8) + ["mode"] + bits_of("beta", 7))

TX_DRIVER_PORTS = TAP_INPUTS + DRIVER_CODES + REFERENCES + ["sdo", "sdo_stage", "rep", "vcc", "vdd", "vss", "vbn"]
TX_LANE_PORTS = (bits_of("d", 32) + ["ck312", "ck625", "ck1p", "ck1n", "ck2p", "ck2n", "ck5p", "ck5n"]
                 + DRIVER_CODES + ["iref_bias"] + REFERENCES
                 + ["cmp_clk"] + bits_of("trim", 7) + ["cal_short", "cmp_out", "sdo", "sdo_stage", "rep", "vcc", "vdd", "vss"])
CAL_PATH_PORTS = ["sdo", "rep", "clk"] + bits_of("trim", 7) + ["cal_short", "q", "vcc", "vdd", "vss"]


# main, pre and post of the FFE75 and FFE50 registers after reset, as rtl/lane_regs.sv sets them
FFE_REGISTERS = {75: (59, 6, 31), 50: (98, 0, 46)}


@dataclasses.dataclass
class Codes:
    """Register settings of one mode, as the logic loads them after training.

    mode 0 is the 75 ohm pair and mode 1 the 50 ohm pair. beta is the 7-bit register (beta = code / 128)
    and trim the comparator's offset-binary code. The replica DACs follow main, pre and post unless the
    caller gives their codes (rmain, rpre, rpost) as the logic computed them.
    """

    mode: int = 0
    main: int = FFE_REGISTERS[75][0]
    pre: int = FFE_REGISTERS[75][1]
    post: int = FFE_REGISTERS[75][2]
    n: int = 108
    beta: int = 92
    trim: int = TRIM_NONE
    n0: int = N0
    rmain: int | None = None
    rpre: int | None = None
    rpost: int | None = None

    def __post_init__(self):
        for name in ("main", "pre", "post", "n", "beta", "trim", "rmain", "rpre", "rpost"):
            value = getattr(self, name)
            if value is None and name.startswith("r"):
                continue
            if not 0 <= value < 1 << CODE_WIDTHS[name]:
                raise ValueError(f"code {name} = {value} does not fit in {CODE_WIDTHS[name]} bits")
        if self.mode not in (0, 1):
            raise ValueError(f"mode must be 0 (75 ohm) or 1 (50 ohm), not {self.mode}")
        if self.n == 0:
            raise ValueError("n = 0 is not a bench code (an open cable's 0 runs as 1)")

    @property
    def cable(self):
        return CABLES[self.mode]

    def replica(self, code):
        return replica_code(code, self.n, self.beta, self.cable, self.n0)

    def values(self):
        """Value of every code field, replica codes included, by port prefix."""
        replicas = {f"r{tap}": getattr(self, f"r{tap}") for tap in ("main", "pre", "post")}
        replicas = {name: self.replica(getattr(self, name[1:])) if value is None else value for name, value in replicas.items()}
        return {"main": self.main, "pre": self.pre, "post": self.post, **replicas, "n": self.n, "beta": self.beta,
                "trim": self.trim}

    def ffe_off(self):
        return dataclasses.replace(self, main=MAIN_FULL[self.cable], pre=0, post=0, rmain=None, rpre=None, rpost=None)


# The FFE codes hold the peak near 12.0 mA at 75 ohm and 18 mA at 50 ohm. n and beta are the plan's
# match points at typ, until the logic finds them on the model.
DEFAULT_CODES = {75: Codes(), 50: Codes(mode=1, main=99, pre=0, post=45, n=165, beta=64)}


def code_nodes(value, count):
    return [VDD if value >> index & 1 else "0" for index in range(count)]


def code_ties(codes, with_trim=False):
    """Node of every code port of the driver (and of the trim when asked), tied to vdd or ground."""
    ties = {"mode": VDD if codes.mode else "0"}
    for name, value in codes.values().items():
        if name != "trim" or with_trim:
            ties.update(zip(bits_of(name, CODE_WIDTHS[name]), code_nodes(value, CODE_WIDTHS[name])))
    return ties


def instance(name, subcircuit, ports, nodes):
    """An x line with its nodes in port order. A port left out, or a node for no port, is an error."""
    if missing := [port for port in ports if port not in nodes]:
        raise ValueError(f"{name}: no node for {', '.join(missing)}")
    if extra := sorted(set(nodes) - set(ports)):
        raise ValueError(f"{name}: {subcircuit} has no port {', '.join(extra)}")
    return " ".join([name] + [nodes[port] for port in ports] + [subcircuit])


def clock_wave(low, high, period, delay, edge, duty=0.5, drift=None):
    """B-source expression of a trapezoid clock with PULSE's timing, low until delay.

    A PULSE source sets a breakpoint at every corner, after which ngspice cuts its step to a tenth. This
    expression sets none, so the step follows the circuit's own edges. drift, a pair (start, rate), delays
    the clock by rate seconds a second from start on.
    """
    shift = f"{delay:.6e}" if drift is None else f"({delay:.6e}+{drift[1]:.6g}*max(0,time-{drift[0]:.6e}))"
    phase = f"((time-{shift})/{period:.6e})"
    fraction = f"({phase}-floor({phase}))"
    ramp = edge / period
    shape = f"max(0,min(1,min({fraction}/{ramp:.6g},({duty + ramp:.6g}-{fraction})/{ramp:.6g})))"
    return f"{low}+({high}-({low}))*(time<{delay:.6e}?0:{shape})"


def clock_source(name, node, low, high, period, delay, edge, duty=0.5, ohms=50, drift=None):
    """A clock through its source resistance, as a B-source and a resistor."""
    return [f"b{name} {node}_src 0 v={clock_wave(low, high, period, delay, edge, duty, drift)}", f"r{name} {node}_src {node} {ohms}"]
