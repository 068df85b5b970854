"""Channel netlists for the lane bench (75 ohm and 50 ohm coax) and their ngspice check."""

import argparse
import filecmp
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parents[1]
CHANNEL_DIR = ROOT / "channel"
IMPEDANCES = (75, 50)

NEPER_PER_DB = np.log(10) / 20
F_REF = 5e9

# coax targets
CABLE_LOSS_DB = 14.0
CABLE_RDC = 0.4
BULK_DELAY = 2e-9

# Foam-PE video coax loses roughly a tenth of its attenuation at 5 GHz in the
# dielectric (tan d near 1e-4), so 1.5 dB of the 14 dB is dielectric and the
# rest is skin effect and DC resistance.
DIELECTRIC_DB = 1.5

# ladder
LADDER_SECTIONS = 10
# The bulk delay is drawn as LC sections, not as a lossless line. optran does not advance a line's
# history, so the lane's operating point saw each end of a T line as z0 to ground and the lane ran
# its compared bits with SDO still 50 to 100 mV off its balance. 200 sections cut off near 32 GHz.
DELAY_SECTIONS = 200
FIT_BAND = (30e3, 60e9)
FIT_POLES_PER_DECADE = 1.5
DIELECTRIC_F_HIGH = 100e9

# package trace, 75 ohm stripline on the substrate
PACKAGE_Z0 = 75.0
PACKAGE_DELAY = 5 * 6.2e-12
PACKAGE_SECTIONS = 5
PACKAGE_R = 0.5
PACKAGE_TAN_D = 0.02

# connector
CONNECTOR_DELAY = 7.75e-12

# check limits
LOSS_TOLERANCE_DB = 0.5
RDC_TOLERANCE = 0.05
FIT_TOLERANCE_DB = 0.5
FIT_CHECK_MAX_F = 15e9
CABLE_RETURN_LOSS_DB = 20.0
PULSE_PEAK_TOLERANCE = 0.03
PULSE_RMS_TOLERANCE = 0.02
PULSE_MAX_LAG = 5e-12

# check bench
AC_STEP = 10e6
AC_STOP = 20e9
PULSE_START = 1e-9
PULSE_WIDTH = 100e-12
PULSE_EDGE = 10e-12
TRAN_STOP = 8e-9
TRAN_STEP = 0.5e-12
COMPARE_FROM = 2.5e-9


class ChannelError(RuntimeError):
    pass


def cable_exponent(freq, skin_np, dielectric_np):
    """Loss exponent of the coax with its bulk delay taken out, S21 = exp(-exponent).

    Skin loss goes as sqrt(jf), dielectric loss as a constant loss tangent with its
    causal phase. We refer that phase to DIELECTRIC_F_HIGH so the reactive part stays
    inductive across the band and a passive R-L network can follow it.
    """
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    skin = skin_np * np.sqrt(freq / F_REF) * (1 + 1j)
    dielectric = dielectric_np * (2 / np.pi) * (s / (2 * np.pi * F_REF)) \
        * np.log(2 * np.pi * DIELECTRIC_F_HIGH / s)
    return skin + dielectric


@dataclass
class CableModel:
    z0: float
    skin_np: float
    dielectric_np: float
    resistances: np.ndarray
    inductances: np.ndarray
    series_inductance: float

    @property
    def name(self):
        return f"coax{self.z0:g}"

    def series_impedance(self, freq):
        """Whole-ladder series branch without the DC resistance."""
        omega = 2 * np.pi * np.asarray(freq, dtype=float)[:, None]
        sections = self.resistances * 1j * omega * self.inductances \
            / (self.resistances + 1j * omega * self.inductances)
        return sections.sum(axis=1) + 1j * omega[:, 0] * self.series_inductance


def fit_series_network(z0, skin_np, dielectric_np):
    """Fit parallel R-L sections plus a free inductance to z0 times the loss exponent."""
    low, high = FIT_BAND
    decades = np.log10(high / low)
    poles = np.logspace(np.log10(low), np.log10(high),
                        int(round(decades * FIT_POLES_PER_DECADE)) + 1)
    freq = np.logspace(np.log10(low), np.log10(high), 400)

    omega = 2 * np.pi * freq[:, None]
    pole_omega = 2 * np.pi * poles
    basis = (1j * omega / pole_omega) / (1 + 1j * omega / pole_omega)
    inductance_unit = 1e-9
    basis = np.hstack([basis, 1j * omega * inductance_unit])

    target = z0 * cable_exponent(freq, skin_np, dielectric_np)
    weight = 1 / np.abs(target)
    rows = basis * weight[:, None]
    values = target * weight
    solution, _ = nnls(np.vstack([rows.real, rows.imag]),
                       np.concatenate([values.real, values.imag]))

    resistances = solution[:-1]
    used = resistances > 0
    return (resistances[used], resistances[used] / pole_omega[used],
            solution[-1] * inductance_unit)


def abcd_cascade(stages):
    a, b, c, d = stages[0]
    for a2, b2, c2, d2 in stages[1:]:
        a, b, c, d = (a * a2 + b * c2, a * b2 + b * d2,
                      c * a2 + d * c2, c * b2 + d * d2)
    return a, b, c, d


def ladder_abcd(series, shunt, sections):
    """Pi ladder: half shunt, then sections of series and shunt, ending on a half shunt."""
    one = np.ones_like(series)
    zero = np.zeros_like(series)
    series_stage = (one, series / sections, zero, one)
    shunt_stage = (one, zero, shunt / sections, one)
    half_shunt = (one, zero, shunt / (2 * sections), one)
    stages = [half_shunt]
    for index in range(sections):
        stages.append(series_stage)
        stages.append(shunt_stage if index < sections - 1 else half_shunt)
    return abcd_cascade(stages)


def s_parameters(abcd, z0):
    a, b, c, d = abcd
    denominator = a + b / z0 + c * z0 + d
    return 2 / denominator, (a + b / z0 - c * z0 - d) / denominator


def cable_s21(model, freq):
    """S21 of the lumped ladder, bulk delay excluded."""
    freq = np.asarray(freq, dtype=float)
    series = model.series_impedance(freq)
    abcd = ladder_abcd(series + CABLE_RDC, series / model.z0 ** 2, LADDER_SECTIONS)
    return s_parameters(abcd, model.z0)[0]


def design_cable(z0):
    """Set the skin loss so that the lumped ladder meets CABLE_LOSS_DB at F_REF."""
    dielectric_np = DIELECTRIC_DB * NEPER_PER_DB

    def model_for(skin_np):
        resistances, inductances, inductance = fit_series_network(z0, skin_np, dielectric_np)
        return CableModel(z0, skin_np, dielectric_np, resistances, inductances, inductance)

    def excess_loss(skin_np):
        s21 = cable_s21(model_for(skin_np), [F_REF])[0]
        return -20 * np.log10(abs(s21)) - CABLE_LOSS_DB

    nominal = (CABLE_LOSS_DB - DIELECTRIC_DB) * NEPER_PER_DB
    skin_np = brentq(excess_loss, 0.8 * nominal, 1.2 * nominal, xtol=1e-9)
    return model_for(skin_np)


def value(number):
    return f"{number:.6g}"


def shunt_lines(node, label, capacitance, resistances, capacitances):
    lines = [f"C{label} {node} 0 {value(capacitance)}"]
    for index, (resistance, cap) in enumerate(zip(resistances, capacitances), 1):
        lines.append(f"Rg{label}_{index} {node} g{label}_{index} {value(resistance)}")
        lines.append(f"Cg{label}_{index} g{label}_{index} 0 {value(cap)}")
    return lines


def cable_subckt(model):
    sections = LADDER_SECTIONS
    z0 = model.z0
    bulk_inductance = model.series_inductance / sections
    resistances = model.resistances / sections
    inductances = model.inductances / sections

    shunt_resistances = z0 ** 2 / resistances
    shunt_capacitances = inductances / z0 ** 2
    bulk_capacitance = bulk_inductance / z0 ** 2

    # With the delay taken out, the loss of a section is as large as its reactance
    # and a plain RLGC section would sit far from z0 (S11 near -6 dB at 1 GHz). We
    # make every shunt network the dual of the series one (Y = Z / z0^2), which keeps
    # the ladder at z0 and splits each loss evenly between the two branches.
    lines = [
        f".subckt {model.name} in out",
        f"* shunt networks are the duals of the series ones, Y = Z / {z0:g}^2",
    ]
    nodes = ["in"] + [f"n{index}" for index in range(1, sections)] + ["lad"]

    lines += shunt_lines("in", "0", bulk_capacitance / 2, 2 * shunt_resistances,
                         shunt_capacitances / 2)
    for index in range(1, sections + 1):
        start, end = nodes[index - 1], nodes[index]
        lines.append(f"* section {index}")
        lines.append(f"Rdc{index} {start} a{index} {value(CABLE_RDC / sections)}")
        lines.append(f"L{index} a{index} s{index}_0 {value(bulk_inductance)}")
        for pole, (resistance, inductance) in enumerate(zip(resistances, inductances), 1):
            tail = end if pole == len(resistances) else f"s{index}_{pole}"
            lines.append(f"Rs{index}_{pole} s{index}_{pole - 1} {tail} {value(resistance)}")
            lines.append(f"Ls{index}_{pole} s{index}_{pole - 1} {tail} {value(inductance)}")
        if index < sections:
            lines += shunt_lines(end, str(index), bulk_capacitance, shunt_resistances,
                                 shunt_capacitances)
        else:
            lines += shunt_lines(end, str(index), bulk_capacitance / 2,
                                 2 * shunt_resistances, shunt_capacitances / 2)

    lines.append("* bulk delay")
    delay_inductance = z0 * BULK_DELAY / DELAY_SECTIONS
    delay_capacitance = BULK_DELAY / z0 / DELAY_SECTIONS
    taps = ["lad"] + [f"d{index}" for index in range(1, DELAY_SECTIONS)] + ["out"]
    lines.append(f"Cd0 lad 0 {value(delay_capacitance / 2)}")
    for index in range(DELAY_SECTIONS):
        last = index == DELAY_SECTIONS - 1
        lines.append(f"Ld{index + 1} {taps[index]} {taps[index + 1]} {value(delay_inductance)}")
        lines.append(f"Cd{index + 1} {taps[index + 1]} 0 {value(delay_capacitance / 2 if last else delay_capacitance)}")
    lines.append(f".ends {model.name}")
    return lines


def package_subckt():
    sections = PACKAGE_SECTIONS
    inductance = PACKAGE_Z0 * PACKAGE_DELAY / sections
    capacitance = PACKAGE_DELAY / PACKAGE_Z0 / sections

    # Dielectric loss as one Debye term at 5 GHz, which gives the loss tangent
    # there and no DC leakage.
    debye_capacitance = 2 * PACKAGE_TAN_D * capacitance
    debye_resistance = 1 / (2 * np.pi * F_REF * debye_capacitance)

    lines = [".subckt pkg75 in out"]
    nodes = ["in"] + [f"p{index}" for index in range(1, sections)] + ["out"]
    for index in range(sections + 1):
        scale = 0.5 if index in (0, sections) else 1.0
        node = nodes[index]
        if index > 0:
            lines.append(f"R{index} {nodes[index - 1]} a{index} {value(PACKAGE_R / sections)}")
            lines.append(f"L{index} a{index} {node} {value(inductance)}")
        lines.append(f"C{index} {node} 0 {value(scale * (capacitance - debye_capacitance))}")
        lines.append(f"Rg{index} {node} g{index} {value(debye_resistance / scale)}")
        lines.append(f"Cg{index} g{index} 0 {value(scale * debye_capacitance)}")
    lines.append(".ends pkg75")
    return lines


def connector_subckt(z0):
    inductance = z0 * CONNECTOR_DELAY / 2
    capacitance = CONNECTOR_DELAY / z0
    name = f"conn{z0:g}"
    return [
        f".subckt {name} in out",
        f"L1 in mid {value(inductance)}",
        f"C1 mid 0 {value(capacitance)}",
        f"L2 mid out {value(inductance)}",
        f".ends {name}",
    ]


def netlist_text(z0):
    model = design_cable(z0)
    skin_db = CABLE_LOSS_DB - DIELECTRIC_DB
    lines = [
        "* Generated by txlane/channel.py, do not edit. Rerun python3 -m txlane.channel.",
        f"* {z0:g} ohm channel: package trace, connector, coax of {CABLE_LOSS_DB:g} dB at 5 GHz",
        f"* coax loss at 5 GHz: about {skin_db:.1f} dB skin and DC, "
        f"{DIELECTRIC_DB:g} dB dielectric",
        f"* coax ladder: {LADDER_SECTIONS} sections, then a {BULK_DELAY * 1e9:g} ns delay of {DELAY_SECTIONS} LC sections",
        "",
    ]
    lines += package_subckt() + [""]
    lines += connector_subckt(z0) + [""]
    lines += cable_subckt(model) + [""]
    lines += [
        f".subckt channel{z0:g} in out",
        "Xpkg in pc pkg75",
        f"Xconn pc cc conn{z0:g}",
        f"Xcoax cc out coax{z0:g}",
        f".ends channel{z0:g}",
        "",
    ]
    return "\n".join(lines)


def netlist_path(z0, folder=CHANNEL_DIR):
    return Path(folder) / f"channel{z0:g}.spice"


def write_netlists(folder=CHANNEL_DIR):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for z0 in IMPEDANCES:
        path = netlist_path(z0, folder)
        path.write_text(netlist_text(z0))
        paths.append(path)
    return paths


# ngspice runs

def run_ngspice(deck, workdir, name):
    """Run a deck in batch mode and return its log. Raises when ngspice fails."""
    if shutil.which("ngspice") is None:
        raise ChannelError("ngspice is not on PATH")
    workdir = Path(workdir)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(log)
    complaints = [line.strip() for line in log.splitlines()
                  if any(marker in line for marker in ("Error", "error:", "fatal"))]
    if result.returncode != 0 or complaints:
        detail = "; ".join(complaints[:3] or log.strip().splitlines()[-1:])
        raise ChannelError(
            f"ngspice failed on the {name} deck (exit {result.returncode}): {detail}")
    return log


def read_table(path, columns):
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise ChannelError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ChannelError(f"{path.name} is garbled")
    return data


def ac_deck(z0, netlist):
    return f"""* channel{z0:g} AC and DC bench
.include {Path(netlist).resolve()}

* whole channel
Vsrc src 0 dc 0 ac 1
Rsrc src in {z0:g}
Xchannel in out channel{z0:g}
Rload out 0 {z0:g}

* coax alone
Vcable csrc 0 dc 0 ac 1
Rcsrc csrc cin {z0:g}
Xcable cin cout coax{z0:g}
Rcload cout 0 {z0:g}

* DC gain of the channel
Vdc dsrc 0 dc 1
Rdsrc dsrc din {z0:g}
Xdc din dout channel{z0:g}
Rdload dout 0 {z0:g}

* coax DC resistance, far end shorted
Idc 0 rin dc 1
Xrdc rin 0 coax{z0:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {int(round((AC_STOP - AC_STEP) / AC_STEP)) + 1} {value(AC_STEP)} {value(AC_STOP)}
wrdata ac.txt v(out) v(cout) v(cin) v(in)
op
wrdata op.txt v(dout) v(rin)
.endc
.end
"""


def tran_deck(z0, netlist):
    flat = PULSE_WIDTH - PULSE_EDGE
    pulse = " ".join(value(number) for number in
                     (0, 1, PULSE_START, PULSE_EDGE, PULSE_EDGE, flat, 1))
    return f"""* channel{z0:g} pulse bench
.include {Path(netlist).resolve()}

Vsrc src 0 dc 0 pulse({pulse})
Rsrc src in {z0:g}
Xchannel in out channel{z0:g}
Rload out 0 {z0:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {value(TRAN_STEP)} {value(TRAN_STOP)} 0 {value(TRAN_STEP)}
wrdata tran.txt v(out)
.endc
.end
"""


@dataclass
class BenchResult:
    z0: float
    freq: np.ndarray
    channel_s21: np.ndarray
    channel_s11: np.ndarray
    cable_s21: np.ndarray
    cable_s11: np.ndarray
    dc_gain: float
    cable_rdc: float
    time: np.ndarray
    pulse: np.ndarray


def run_bench(z0, folder=CHANNEL_DIR, pulse=True):
    netlist = netlist_path(z0, folder)
    if not netlist.exists():
        raise ChannelError(f"{netlist} is missing")
    with tempfile.TemporaryDirectory(prefix=f"channel{z0:g}_") as workdir:
        run_ngspice(ac_deck(z0, netlist), workdir, "ac")
        if pulse:
            run_ngspice(tran_deck(z0, netlist), workdir, "tran")
        ac = read_table(Path(workdir) / "ac.txt", 9)
        op = read_table(Path(workdir) / "op.txt", 3)
        tran = read_table(Path(workdir) / "tran.txt", 2) if pulse else np.empty((0, 2))

    def phasor(column):
        return ac[:, column] + 1j * ac[:, column + 1]

    return BenchResult(
        z0=z0,
        freq=ac[:, 0],
        channel_s21=2 * phasor(1),
        channel_s11=2 * phasor(7) - 1,
        cable_s21=2 * phasor(3),
        cable_s11=2 * phasor(5) - 1,
        dc_gain=2 * op[0, 1],
        cable_rdc=op[0, 2],
        time=tran[:, 0],
        pulse=tran[:, 1],
    )


# pulse from S21

def pulse_spectrum(freq):
    """Spectrum of the trapezoid source pulse (open-circuit volts)."""
    flat = PULSE_WIDTH - PULSE_EDGE
    centre = PULSE_START + PULSE_EDGE + flat / 2
    return PULSE_WIDTH * np.sinc(freq * PULSE_WIDTH) * np.sinc(freq * PULSE_EDGE) \
        * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, dc_gain, times, points=1 << 16):
    """Load voltage for the source pulse, from S21 on a uniform grid starting at one step."""
    step = freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ChannelError("S21 grid is not uniform from its first step")
    grid = np.concatenate([[0.0], freq])
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:len(grid)] = 0.5 * np.concatenate([[dc_gain], s21]) * pulse_spectrum(grid)
    wave = np.fft.irfft(spectrum, points) * points * step
    wave_time = np.arange(points) / (points * step)
    return np.interp(times, wave_time, wave)


def compare_pulses(result):
    window = result.time >= COMPARE_FROM
    if np.count_nonzero(window) < 100:
        raise ChannelError(f"channel{result.z0:g} has no pulse run to compare")
    time = result.time[window]
    simulated = result.pulse[window]
    uniform = np.arange(time[0], time[-1], 0.1e-12)
    simulated = np.interp(uniform, time, simulated)
    lags = np.arange(-200, 201) * 0.1e-12
    expected = pulse_from_s21(result.freq, result.channel_s21, result.dc_gain, uniform)

    # align at the lag of least RMS difference before comparing shapes
    errors = [np.sqrt(np.mean((np.interp(uniform - lag, uniform, expected) - simulated) ** 2))
              for lag in lags]
    lag = lags[int(np.argmin(errors))]
    aligned = np.interp(uniform - lag, uniform, expected)

    peak_expected = aligned.max()
    peak_simulated = simulated.max()
    return {
        "pulse_peak_fft": peak_expected,
        "pulse_peak_tran": peak_simulated,
        "pulse_peak_error": abs(peak_simulated - peak_expected) / peak_expected,
        "pulse_rms_error": np.sqrt(np.mean((simulated - aligned) ** 2)) / peak_expected,
        "pulse_lag": lag,
        "pulse_peak_time": uniform[int(np.argmax(simulated))],
    }


def loss_db(freq, s21, at):
    return float(-20 * np.log10(np.interp(at, freq, np.abs(s21))))


def check_bench(result):
    """Figures of one cable and the list of failed limits."""
    model = design_cable(result.z0)
    figures = {
        "cable_loss_5g_db": loss_db(result.freq, result.cable_s21, F_REF),
        "channel_loss_5g_db": loss_db(result.freq, result.channel_s21, F_REF),
        "cable_rdc_ohm": result.cable_rdc,
    }

    band = result.freq <= FIT_CHECK_MAX_F
    target = np.exp(-cable_exponent(result.freq[band], model.skin_np, model.dielectric_np))
    deviation = 20 * np.log10(np.abs(result.cable_s21[band]) / np.abs(target))
    figures["cable_fit_error_db"] = float(np.max(np.abs(deviation)))
    figures["cable_return_loss_db"] = float(-20 * np.log10(np.max(np.abs(result.cable_s11[band]))))
    figures["channel_return_loss_db"] = float(
        -20 * np.log10(np.max(np.abs(result.channel_s11[result.freq <= F_REF]))))
    figures.update(compare_pulses(result))

    failures = []
    if abs(figures["cable_loss_5g_db"] - CABLE_LOSS_DB) > LOSS_TOLERANCE_DB:
        failures.append("cable_loss_5g_db")
    if abs(figures["cable_rdc_ohm"] - CABLE_RDC) > RDC_TOLERANCE * CABLE_RDC:
        failures.append("cable_rdc_ohm")
    if figures["cable_fit_error_db"] > FIT_TOLERANCE_DB:
        failures.append("cable_fit_error_db")
    if figures["cable_return_loss_db"] < CABLE_RETURN_LOSS_DB:
        failures.append("cable_return_loss_db")
    if figures["pulse_peak_error"] > PULSE_PEAK_TOLERANCE:
        failures.append("pulse_peak_error")
    if figures["pulse_rms_error"] > PULSE_RMS_TOLERANCE:
        failures.append("pulse_rms_error")
    if abs(figures["pulse_lag"]) > PULSE_MAX_LAG:
        failures.append("pulse_lag")
    return figures, failures


def stale_netlists(folder=CHANNEL_DIR):
    """Names of committed netlists that differ from a fresh generation."""
    stale = []
    with tempfile.TemporaryDirectory(prefix="channel_gen_") as fresh:
        for path in write_netlists(fresh):
            committed = Path(folder) / path.name
            if not committed.exists() or not filecmp.cmp(path, committed, shallow=False):
                stale.append(path.name)
    return stale


def check(folder=CHANNEL_DIR, out=sys.stdout):
    stale = stale_netlists(folder)
    if stale:
        raise ChannelError(f"out of date: {', '.join(stale)} (rerun python3 -m txlane.channel)")

    failed = []
    for z0 in IMPEDANCES:
        figures, failures = check_bench(run_bench(z0, folder))
        for name, number in figures.items():
            print(f"channel{z0:g}_{name} = {number:.6g}", file=out)
        failed += [f"channel{z0:g}_{name}" for name in failures]
    if failed:
        raise ChannelError(f"failed: {', '.join(failed)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed netlists and simulate them")
    args = parser.parse_args(argv)
    if args.check:
        try:
            check()
        except ChannelError as error:
            print(f"channel check: {error}", file=sys.stderr)
            return 1
        print("channel check passed")
        return 0
    for path in write_netlists():
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
