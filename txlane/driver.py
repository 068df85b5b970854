"""tx_driver alone with its bias and load, as the code search and the adapt bench simulate it."""

import dataclasses
import pathlib
import re
import subprocess

from .deck import REFERENCES, ROOT, TAP_INPUTS, TX_DRIVER_PORTS, VCC, VDD, code_ties, instance

# tap levels behind the 300 ohm of a cml_mux2 load
HIGH, LOW = "{vcc}", "{vcc-0.3}"


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    """What every tx_driver deck includes, where it runs, and the cable it drives (75 or 50 ohm)."""

    header: pathlib.Path
    cells: pathlib.Path
    folder: pathlib.Path
    cable: int
    levels: tuple = (ROOT / "spice" / "tx_driver.spice",)

    @property
    def files(self):
        return [self.header, self.cells, *self.levels]


def driver_call(codes, inputs=TAP_INPUTS):
    """The x line of tx_driver, with its code ports tied to vdd or ground."""
    nodes = {**dict(zip(TAP_INPUTS, inputs)), **code_ties(codes), **{name: name for name in REFERENCES}}
    nodes.update(sdo="sdo", sdo_stage="sdo_stage", rep="rep", vcc=VCC, vdd=VDD, vss="0", vbn="vbn")
    return instance("xdrv", "tx_driver", TX_DRIVER_PORTS, nodes)


def supplies(setup, title):
    """Title, models, cells, supplies, references and the predriver bias."""
    lines = [title] + [f".include {path}" for path in setup.files]
    lines += [f"vvcc {VCC} 0 {{vcc}}", f"vvdd {VDD} 0 {{vdd}}", f"xbias iref_bias vbn {VCC} {VDD} 0 bias_gen"]
    lines += [f"i{name} {VDD} {name} 100u" for name in ["iref_bias", *REFERENCES]]
    return lines


def channel_load(cable, node="sdo", prefix=""):
    """The cable, the far-end receiver and its termination to vcc."""
    return [f"x{prefix}channel {node} {prefix}rx channel{cable}", f"r{prefix}rx {prefix}rx {VCC} {cable}", f"c{prefix}rx {prefix}rx 0 250f"]


def common(setup, title=None):
    """One tx_driver's surroundings with the channel and its receiver as the load."""
    channel = ROOT / "channel" / f"channel{setup.cable}.spice"
    lines = supplies(setup, title or f"tx_driver, {setup.cable} ohm cable")
    return lines + [f".include {channel}"] + channel_load(setup.cable)


def static_inputs(ones):
    """All three tap streams at one static bit."""
    lines = []
    for tap in ("pre", "main", "post"):
        lines += [f"v{tap}p {tap}p_src 0 {HIGH if ones else LOW}", f"v{tap}n {tap}n_src 0 {LOW if ones else HIGH}",
                  f"r{tap}p {tap}p_src {tap}p 300", f"r{tap}n {tap}n_src {tap}n 300"]
    return lines


def pattern_inputs(bits, start, unit, edge=20e-12):
    """All three tap streams carrying the same bits, one bit per unit of time from start."""
    times, high = [0.0], [bool(bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = start + index * unit
            times += [change - edge / 2, change + edge / 2]
            high += [bool(bits[index - 1]), bool(bits[index])]

    def wave(rising):
        return "pwl(" + " ".join(f"{time:.4e} {HIGH if level == rising else LOW}" for time, level in zip(times, high)) + ")"

    lines = []
    for tap in ("pre", "main", "post"):
        lines += [f"v{tap}p {tap}p_src 0 {wave(True)}", f"v{tap}n {tap}n_src 0 {wave(False)}",
                  f"r{tap}p {tap}p_src {tap}p 300", f"r{tap}n {tap}n_src {tap}n 300"]
    return lines


def run(folder, name, lines):
    """Write a deck, run it in batch mode, and return its log. A failed run raises SimulationError."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}, see {folder / name}.log")
    if failure := failed(log):
        raise SimulationError(f"{name}: {failure}, see {folder / name}.log")
    return log


FAILURES = re.compile(r"(?im)^\s*(error\b.*|.*simulation\(s\) aborted.*|.*timestep too small.*|.*no such command.*|"
                      r".*unable to open.*|too (few|many) parameters.*|.*unknown subckt.*|.*could not find.*)$")


def failed(log):
    """The first line of a log that voids its results, or an empty string."""
    match = FAILURES.search(log)
    return match[1].strip() if match else ""


def values(log, names):
    """The figures printed as 'name = number' for each of names. A missing or garbled one raises SimulationError."""
    found = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise SimulationError(f"garbled value in: {line.strip()}") from None
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"no value printed for {', '.join(missing)}")
    return found
