"""Numbers of one corner that the model and the loop plant read."""

import dataclasses
import math
import pathlib

from .. import deck

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

LOADS = (75, 50)
TAPS = ("pre", "main", "post")

# main codes with FFE off, and the highest sum of tap codes that the termination stack holds
MAIN_FFE_OFF = {75: 86, 50: 127}
PEAK_CODES = {75: 96, 50: 144}

N_CODE_MAX = 255
BETA_STEPS = 128

# ngspice's TNOM, which no deck of ours changes, so the coil's tc1 counts from 27 C
NOMINAL_CELSIUS = 27.0
COIL_DECK = deck.ROOT / "spice" / "pad_coil.spice"


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def coil_resistance(celsius, path=COIL_DECK):
    """DC resistance of pad_coil at `celsius`, from the value and tc1 of its Rdc line as ngspice applies them."""
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].lower() != "rdc":
            continue
        if len(fields) < 4:
            raise ValueError(f"Rdc in {path} has no value: {line!r}")
        value = float(fields[3])
        settings = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        return value * (1 + float(settings.get("tc1", 0.0)) * (celsius - NOMINAL_CELSIUS))
    raise ValueError(f"no Rdc line in {path}")


def stage_drop(d_rep, current, zout, resistance, coil):
    """Drop of the stage node, where the loop senses, below vcc.

    The pair (Z_out at the pad less the coil) pulls the stage node towards D_REP while `current` flows
    out of it, and the load `resistance` feeds it through the coil's `coil` ohms. Either impedance may
    be math.inf. Both infinite gives math.inf, which callers clip at vcc.
    """
    pair = zout - coil
    if math.isinf(resistance) and math.isinf(pair):
        return math.inf
    if math.isinf(resistance):
        return d_rep + pair * current
    line = resistance + coil
    if math.isinf(pair):
        return line * current
    return d_rep + (line * current - d_rep) / (1 + line / pair)


def pad_drop(stage, resistance, coil):
    """Drop of the pad below vcc, the load's own share of the stage node's drop."""
    if math.isinf(resistance):
        return stage
    return stage * resistance / (resistance + coil)


@dataclasses.dataclass
class Corner:
    name: str = "typ"
    vcc: float = 2.5
    temperature: float = 25.0

    # bias and replica
    i_unit: float = 30e-6
    n0: int = 56
    replica_ratio: int = 4
    r_rep: float = 250.0
    bleed: float = 20e-6
    # termination tail over n I_u, as SDO's standing drop shows it
    tail_gain: float = 1.0

    # tap and replica DACs, amperes per code of a tap and the DAC's own gain
    tap_step: float = 125e-6
    tap_gain: dict = dataclasses.field(default_factory=lambda: {tap: 1.0 for tap in TAPS})
    replica_gain: float = 1.0

    # termination, Z_out(n) = a / n + b at the pad for each load, the coil's R_c(T) included in b
    zout_a: dict = dataclasses.field(default_factory=lambda: {75: 3500.0, 50: 3500.0})
    zout_b: dict = dataclasses.field(default_factory=lambda: {75: 42.4, 50: 28.6})
    beta_code: dict = dataclasses.field(default_factory=lambda: {75: 92, 50: 64})
    # pad_coil at this corner's temperature unless given
    coil_resistance: float = None

    # calibration path, referred to the pad (trim step: the strongarm bench's mean step at typ)
    filter_tau: float = 100e-9
    comparator_offset: float = 4e-3
    comparator_noise: float = 1e-3
    trim_step: float = 2.78e-3

    # pad, link and clock
    cable_resistance: float = 0.4
    sdo_capacitance: float = 330e-15
    rep_tau: float = 23e-12
    tap_edge: float = 20e-12
    duty: float = 0.49
    driver_noise: float = 0.2e-3

    # Arrays from block simulations (pad steps, Z_out(f), channel), keyed by name. Empty means the
    # model falls back to the analytic pad and needs the channel from its own AC run.
    waves: dict = dataclasses.field(default_factory=dict)

    # where each number came from, and the block runs' own checks
    origin: dict = dataclasses.field(default_factory=dict)
    checks: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        if self.coil_resistance is None:
            self.coil_resistance = coil_resistance(self.temperature)

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temperature)

    def beta(self, load):
        return self.beta_code[load] / BETA_STEPS

    def tap_current(self, tap, code):
        return code * self.tap_step * self.tap_gain[tap]

    def replica_code(self, code, n, load):
        """Replica DAC code for tap code c, round(8 c (n0/m + beta)) with m = max(n, the mode's floor), as the
        logic forms it."""
        return deck.replica_code(code, n, self.beta_code[load], load, self.n0)

    def zout(self, n, load):
        return self.zout_a[load] / n + self.zout_b[load]

    def standing_rep(self, n, load):
        """Standing current at REP: 7 I_u from cgm_bias and beta n I_u / (2N) from zcode_dac."""
        return (self.n0 + self.beta(load) * n) * self.i_unit / (2 * self.replica_ratio)

    def d_rep(self, current, n, load):
        """REP's drop below vcc with pad-side tap current `current`, from the plan's equation, with the
        replica codes held at the mode's floor below it."""
        share = (self.n0 / max(n, deck.N_FLOOR[load]) + self.beta(load)) / self.replica_ratio
        return self.r_rep * (current * share + self.standing_rep(n, load))

    def standing_sdo(self, n):
        """Half of each tail, bleeds included, flows into SDO."""
        return (n * self.i_unit * self.tail_gain + 2 * self.bleed) / 2

    def d_stage(self, current, n, load, resistance):
        """Drop below vcc of the stage side of the coil, which the loop senses, into a DC load `resistance`
        (ohm, cable included, math.inf when open), termination in mode `load`."""
        total = current + self.standing_sdo(n)
        return stage_drop(self.d_rep(current, n, load), total, self.zout(n, load), resistance, self.coil_resistance)

    def d_sdo(self, current, n, load, resistance):
        """The pad's drop below vcc, as d_stage less the coil's share."""
        return pad_drop(self.d_stage(current, n, load, resistance), resistance, self.coil_resistance)

    def match_code(self, resistance, load):
        """Real n at which R_L + R_c = R_rep (n0/n + beta) / N, so that the stage side equals REP, or inf when
        the load is at or below R_rep beta / N - R_c, which no n reaches. It takes no account of the replica
        floor, so a load beyond the floor's reach gets an n below the floor."""
        excess = self.replica_ratio * (resistance + self.coil_resistance) / self.r_rep - self.beta(load)
        return self.n0 / excess if excess > 0 else math.inf

    @classmethod
    def from_blocks(cls, header, netlist, folder):
        """Parameters from block simulations at the corner of `header`, with the cells of `netlist`."""
        from . import blocks
        return blocks.measure(header, netlist, folder)


# Estimates before block simulations exist: rppd, r_E (about 6% of Z_out at 75 ohm and 9% at 50 ohm)
# and the filter's tau scaled as the kit's corners move them.
ESTIMATES = {
    "typ": dict(vcc=2.5, temperature=25.0, rppd=1.0, emitter=1.0, tau=1.0),
    "slow": dict(vcc=2.375, temperature=100.0, rppd=1.1, emitter=1.27, tau=1.4),
    "fast": dict(vcc=2.625, temperature=0.0, rppd=0.9, emitter=0.73, tau=0.7),
}
EMITTER_OHMS = {75: 2.4, 50: 2.6}
DEGENERATION_OHMS = {75: 40.0, 50: 26.0}


def estimate(name):
    """A Corner for typ, slow or fast from the plan's spreads, with the beta codes of typ."""
    spread = ESTIMATES[name]
    base = Corner()
    r_ptat = base.r_rep * base.n0 * math.log(8) / (4 * base.replica_ratio) * spread["rppd"]
    coil = coil_resistance(spread["temperature"])
    return Corner(
        name=name,
        vcc=spread["vcc"],
        temperature=spread["temperature"],
        i_unit=thermal_voltage(spread["temperature"]) * math.log(8) / r_ptat,
        r_rep=base.r_rep * spread["rppd"],
        zout_a={load: base.zout_a[load] * spread["rppd"] for load in LOADS},
        zout_b={load: DEGENERATION_OHMS[load] * spread["rppd"] + EMITTER_OHMS[load] * spread["emitter"] + coil
                for load in LOADS},
        coil_resistance=coil,
        filter_tau=base.filter_tau * spread["tau"],
    )
