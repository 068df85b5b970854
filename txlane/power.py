"""Supply power of every block of the transistor lane, from meter resistors in a copy of the lane's deck."""

import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from . import lane, netlist
from .deck import ROOT, UI, VCC, VDD
from .prbs import prbs

SUPPLIES = {"vcc": VCC, "vdd": VDD}
# the levels whose calls get meters, and the path of their call in the lane deck
METERED = {"tx_lane": "xlane", "tx_driver": "xlane.xdrv"}
# top-level elements of the bench that draw from a supply, by what they stand for
BENCH_PARTS = {"sg13g2_buf_1": "bus buffers (bench)", "i": "reference currents", "r": "far-end load (tap and termination current)"}
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "i": 2, "d": 2}
# Meters are 1 mohm resistors, a few microvolts at the lane's currents. Zero-volt sources in the calls
# of tx_lane stopped optran at the first step of every one of its step sizes.
METER_OHMS = "1m"
PRBS7_PERIOD = 127


class PowerError(Exception):
    pass


@dataclasses.dataclass
class Meter:
    """A small resistor between a supply and one element's supply pin."""

    element: str
    block: str
    supply: str
    vector: str


def joined_lines(text):
    """Lines with continuations joined and comments dropped, case kept."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(words):
    """Positions of an element line's nodes, and its block name (the subcircuit of an x line, else its letter)."""
    kind = words[0][0].lower()
    if kind == "x":
        positions = [index for index, word in enumerate(words[1:], 1) if "=" not in word and word.lower() != "params:"]
        return positions[:-1], words[positions[-1]].lower()
    if kind in NODE_COUNTS:
        return list(range(1, 1 + NODE_COUNTS[kind])), kind
    return list(range(1, len(words))), kind


def metered_lines(lines, supplies, path, skip=()):
    """Element lines with every supply node moved behind a meter of its own, and the meters.

    supplies maps a supply's name to its node in these lines. The elements named in skip, and the calls
    of a level that carries its own meters, are left as they are. An element whose node list cannot be
    told from its line (a source or a controlled source) may not touch a supply, since it would go unmetered.
    """
    out, meters = [], []
    for line in lines:
        words = line.split()
        if not words or words[0][0] in ".*" or words[0].lower() in skip:
            out.append(line)
            continue
        positions, block = element_nodes(words)
        if block in METERED:
            out.append(line)
            continue
        touched = [name for name, node in supplies.items() if any(words[index] == node for index in positions)]
        if touched and words[0][0].lower() not in ("x", *NODE_COUNTS):
            raise PowerError(f"{words[0]} touches {', '.join(touched)} and cannot be metered")
        for name in touched:
            node = supplies[name]
            own = f"{name}_{words[0]}".lower()
            meter = f"rmeter_{words[0]}_{name}".lower()
            words = [own if index in positions and word == node else word for index, word in enumerate(words)]
            out.append(f"{meter} {node} {own} {METER_OHMS}")
            vector = f"@r.{path}.{meter}[i]" if path else f"@{meter}[i]"
            meters.append(Meter(words[0].lower(), block, name, vector))
        out.append(" ".join(words))
    return out, meters


def metered_level(text, name, path, folder):
    """The SPICE level holding subcircuit name, with meters in its calls' supply pins. Includes become absolute."""
    lines, meters, inside = [], [], False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            target = pathlib.Path(words[1].strip("'\""))
            lines.append(f".include {target if target.is_absolute() else (folder / target).resolve()}")
        elif keyword == ".subckt":
            inside = words[1].lower() == name
            lines.append(line)
        elif keyword == ".ends":
            inside = False
            lines.append(line)
        elif inside:
            body, found = metered_lines([line], {supply: supply for supply in SUPPLIES}, path)
            lines += body
            meters += found
        else:
            lines.append(line)
    if not any(line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name for line in lines):
        raise PowerError(f"no subcircuit {name} to meter")
    return lines, meters


def time_mean(time, values, first, last):
    """Mean of a piecewise-linear waveform from first to last, weighted by time, not by sample."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2 or np.any(np.diff(time) < 0):
        raise PowerError("no waveform to average")
    if not np.all(np.isfinite(values)):
        raise PowerError("the waveform holds a value that is not a number")
    if not time[0] <= first < last <= time[-1]:
        raise PowerError(f"the window {first:.4g} to {last:.4g} s falls outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > first) & (time < last)
    times = np.concatenate([[first], time[inside], [last]])
    levels = np.concatenate([[np.interp(first, time, values)], values[inside], [np.interp(last, time, values)]])
    return float(np.sum(np.diff(times) * (levels[1:] + levels[:-1]) / 2) / (last - first))


def block_power(table, meters, volts, first, last):
    """Mean power of each block on each supply in watts, as {block: {supply: watts}}."""
    power = {}
    for meter in meters:
        if meter.vector not in table:
            raise PowerError(f"the run holds no {meter.vector}")
        watts = volts[meter.supply] * time_mean(table["time"], table[meter.vector], first, last)
        block = power.setdefault(meter.block, {supply: 0.0 for supply in SUPPLIES})
        block[meter.supply] += watts
    return power


def supply_power(table, volts, first, last):
    """Mean power of the bench's two supply sources in watts, by supply."""
    for vector in ("i(vvcc)", "i(vvdd)"):
        if vector not in table:
            raise PowerError(f"the run holds no {vector}")
    return {name: -volts[name] * time_mean(table["time"], table[f"i(v{name})"], first, last) for name in SUPPLIES}


def block_label(block, count):
    label = BENCH_PARTS.get(block, block)
    return f"{label} x {count}" if count > 1 and block not in BENCH_PARTS else label


def table_rows(power, meters):
    """Rows (block, vcc mW, vdd mW, share of the total in percent), largest first."""
    counts = {}
    for meter in meters:
        counts.setdefault(meter.block, set()).add(meter.element)
    total = sum(sum(watts.values()) for watts in power.values())
    if total <= 0:
        raise PowerError(f"the blocks draw {total:.4g} W in all")
    rows = [(block_label(block, len(counts[block])), 1e3 * watts["vcc"], 1e3 * watts["vdd"], 100 * sum(watts.values()) / total)
            for block, watts in power.items()]
    return sorted(rows, key=lambda row: -row[3])


def window(latency_bits, warmup_bits, bits):
    """Whole PRBS7 periods ending with the last compared bit, so every block sees the sequence's own density."""
    periods = bits // PRBS7_PERIOD
    if periods < 1:
        raise PowerError(f"{bits} bits hold no whole PRBS7 period")
    last = (latency_bits + warmup_bits + bits) * UI
    return last - periods * PRBS7_PERIOD * UI, last


def power_deck(codes, header, cells, folder, latency_bits, warmup_bits, bits):
    """The lane's deck at these codes with meters in every supply pin, and the meters."""
    files = lane.block_files(cells, [])
    metered, meters = [], []
    for path in files:
        level = path.stem
        if level in METERED:
            lines, found = metered_level(path.read_text(), level, METERED[level], path.parent)
            copy = folder / f"{level}.metered.spice"
            copy.write_text("\n".join(lines) + "\n")
            metered.append(copy)
            meters += found
        else:
            metered.append(path)

    total = latency_bits + warmup_bits + bits + 32
    sent = prbs(7, (total // 32 + 2) * 32)
    text = lane.deck(header, metered, codes, lane.Timing(), sent, 0.0)
    body, found = metered_lines(text[1:], {"vcc": VCC, "vdd": VDD}, "", skip=("vvcc", "vvdd"))
    text = text[:1] + body
    meters += found

    found_devices = netlist.flatten(netlist.parse(path.read_text() for path in files), lane.lane_call(codes),
                                    cells=[*lane.START_STATES, "out_stage", "cgm_bias"])
    settling = lane.settling_probes(found_devices, codes)
    text += lane.nodesets(lane.start_states([device for device in found_devices if device.model in lane.START_STATES]))
    return text, meters, settling


def control(meters, settling, stop, waves, step):
    vectors = ["i(vvcc)", "i(vvdd)", "v(xlane.vbn)"] + [meter.vector for meter in meters] + settling.tail + settling.unit
    lines = [".save " + " ".join(vectors[index:index + 6]) for index in range(0, len(vectors), 6)]
    lines += [".control", "set num_threads=1", f"optran 0 0 0 {step} 200n 0", f"tran 2p {stop:.4e} 0 5p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {waves} " + " ".join(vectors), ".endc", ".end"]
    return lines


def run_power(codes, header, cells, folder, latency_bits=lane.LATENCY_BITS, warmup_bits=lane.WARMUP_BITS, bits=2 * PRBS7_PERIOD):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    first, last = window(latency_bits, warmup_bits, bits)
    stop = last + 8 * UI
    text, meters, settling = power_deck(codes, header, cells, folder, latency_bits, warmup_bits, bits)
    waves, log = folder / "power.txt", folder / "power.log"

    # the lane's fallback steps for optran
    for step in lane.OPTRAN_STEPS:
        waves.unlink(missing_ok=True)
        (folder / "power.sp").write_text("\n".join(text + control(meters, settling, stop, waves, step)) + "\n")
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", str(folder / "power.sp")], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
        output = log.read_text(errors="replace")
        if "Transient op failed" not in output and not (done.returncode != 0 and "Timestep too small" in output):
            break
        print(f"* power: the run failed after an operating point of {step} steps", file=sys.stderr)
    if done.returncode != 0 or not waves.is_file():
        raise PowerError(f"ngspice failed (exit {done.returncode}), see {log}")

    table = lane.read_table(waves)
    volts = {name: lane.supply(name) for name in SUPPLIES}
    return measure(table, meters, settling, volts, codes, first, last)


def measure(table, meters, settling, volts, codes, first, last):
    power = block_power(table, meters, volts, first, last)
    supplies = supply_power(table, volts, first, last)
    metered = sum(sum(watts.values()) for watts in power.values())
    inside = (table["time"] >= first) & (table["time"] <= last)
    figures = {"window_bits": round((last - first) / UI)}
    figures["energy_pj_per_bit"] = sum(supplies.values()) * UI * 1e12
    # the lane bench's own figure, a mean over samples rather than over time
    figures["sample_mean_pj_per_bit"] = -UI * 1e12 * sum(volts[name] * np.mean(table[f"i(v{name})"][inside]) for name in SUPPLIES)
    figures.update({f"{name}_mw": 1e3 * watts for name, watts in supplies.items()})
    figures["meter_residual_pct"] = 100 * (metered / sum(supplies.values()) - 1)
    uniform = np.arange(first, last, UI / 20)
    tail = sum(np.interp(uniform, table["time"], table[vector]) for vector in settling.tail)
    unit = sum(np.interp(uniform, table["time"], table[vector]) for vector in settling.unit)
    figures["termination_error_pct"] = lane.termination_error_pct(tail, unit, codes.n)
    figures["vbn_v"] = time_mean(table["time"], table["v(xlane.vbn)"], first, last)
    return figures, table_rows(power, meters)


def rst_table(rows):
    widths = (44, 8, 8, 8)
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{head:<{width}}" for head, width in zip(("block", "vcc mW", "vdd mW", "share %"), widths)), rule]
    for block, vcc, vdd, share in rows:
        # a draw a few microwatts below zero prints as 0.00, not -0.00
        vcc, vdd, share = round(vcc, 2) + 0.0, round(vdd, 2) + 0.0, round(share, 1) + 0.0
        lines.append(f"{block:<44}  {vcc:>8.2f}  {vdd:>8.2f}  {share:>8.1f}")
    total_vcc, total_vdd = round(sum(row[1] for row in rows), 2) + 0.0, round(sum(row[2] for row in rows), 2) + 0.0
    lines += [f"{'total':<44}  {total_vcc:>8.2f}  {total_vdd:>8.2f}  {100.0:>8.1f}", rule]
    return "\n".join(lines)


# configuration for signoff sim

def configuration(lane_text=None, corners_text=None):
    """The lane's corners, cells and drawn output stage, with the power run as its one bench."""
    lane_config = tomllib.loads(lane_text if lane_text is not None else (ROOT / "signoff" / "lane.toml").read_text())
    corners = tomllib.loads(corners_text if corners_text is not None else (ROOT / "benches" / "corners.toml").read_text())
    by_name = {corner["name"]: corner for corner in corners.get("corner", [])}
    if missing := [name for name in ("typ", "slow", "fast") if name not in by_name]:
        raise PowerError(f"benches/corners.toml has no corner {', '.join(missing)}")
    lanes = [bench for bench in lane_config.get("bench", []) if bench.get("name") == "lane"]
    if len(lanes) != 1 or "library" not in lane_config:
        raise PowerError("signoff/lane.toml has no single lane bench and [library]")
    from .blocks import toml_value

    command = lanes[0]["command"].replace("txlane.lane", "txlane.power", 1)
    command = re.sub(r"\s--model-eye\s+\S+", "", command)
    lines = [f"kind = {toml_value(corners['kind'])}", f"kit = {toml_value(corners['kit'])}", "", "[models]",
             'no_liberty = "the power of the lane\'s blocks, run by hand"']
    for name in ("typ", "slow", "fast"):
        lines += ["", "[[corner]]"] + [f"{key} = {toml_value(value)}" for key, value in by_name[name].items()]
    lines += ["", "[library]"] + [f"{key} = {toml_value(value)}" for key, value in lane_config["library"].items()]
    for cell in lane_config.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {toml_value(value)}" for key, value in cell.items()]
    lines += ["", "[[bench]]", 'name = "power"', f"command = {toml_value(command)}", f"cell = {toml_value(lanes[0]['cell'])}",
              "minutes = 60"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["configure"]:
        parser = argparse.ArgumentParser(prog="python3 -m txlane.power configure")
        parser.add_argument("target", type=pathlib.Path)
        target = parser.parse_args(argv[1:]).target
        target.parent.mkdir(parents=True, exist_ok=True)
        text = configuration()
        if not target.is_file() or target.read_text() != text:
            target.write_text(text)
        return 0

    args = lane.parse(argv)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", args.folder or f"build/power/{corner}")).resolve()
    header = pathlib.Path(os.environ.get("SIGNOFF_HEADER") or args.header or "").resolve()
    cells = os.environ.get("SIGNOFF_NETLIST") or args.netlist or ""
    if not header.is_file():
        raise SystemExit("power: no corner header (SIGNOFF_HEADER)")
    if not cells or not pathlib.Path(cells).is_file():
        raise SystemExit("power: no cell netlist (SIGNOFF_NETLIST)")
    codes = lane.chosen_codes(args, corner)
    # the lane's default of 256 compared bits becomes two whole PRBS7 periods
    bits = args.bits if args.bits != lane.COMPARED_BITS else 2 * PRBS7_PERIOD
    try:
        figures, rows = run_power(codes, header, cells, folder, args.latency_bits, args.warmup_bits, bits)
    except PowerError as error:
        raise SystemExit(f"power: {error}")

    print(f"termination_code = {codes.n}\nmain_code = {codes.main}\npre_code = {codes.pre}\npost_code = {codes.post}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    table = rst_table(rows)
    (folder / "power.rst").write_text(table + "\n")
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
