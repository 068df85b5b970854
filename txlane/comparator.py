"""Comparator offset bench: cal_path at one pad level, trimmed by the RTL search through d_cosim."""

import argparse
import dataclasses
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import warnings

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "comparator"
SOURCES = [BENCH / "comparator_bench.sv", ROOT / "rtl" / "trim_sar.sv"]
INTEGRATION = ["method=gear", "method=trap", "method=gear reltol=1e-4", "method=gear abstol=1e-11 chgtol=1e-13"]


class MeasurementError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Timeline:
    """Times in seconds and spans in volts of x = sdo - rep, which runs from -span to +span and back."""

    untrimmed_start: float = 0.3e-6
    # x moves by 4.07 mV a comparator clock. The pair's length sets the clock phase of the search and of the
    # trimmed pair, and a new phase moves a trimmed figure by up to 0.4 mV, so the pair lasts 98 5/16 clocks,
    # a whole number fewer than a pair of 5 us, and keeps the phase of the figures recorded with those.
    untrimmed_ramp: float = 2.5168e-6
    untrimmed_span: float = 0.1
    search_after: float = 0.5e-6
    search_time: float = 2.0e-6
    release: float = 1.5e-6
    trimmed_lead: float = 0.6e-6
    # x moves by 0.4096 mV a comparator clock, and 13.4464 mV is 16 clocks short of 20 mV, so the clock samples
    # the same values of x as on a pair of +-20 mV, in two thirds of the time. The lead takes the filter most
    # of the way to -span before the pair starts, so offsets to the limit on either side are read.
    trimmed_ramp: float = 3.3616e-6
    trimmed_span: float = 0.0134464

    @property
    def untrimmed_end(self):
        return self.untrimmed_start + 2 * self.untrimmed_ramp

    @property
    def search_start(self):
        return self.untrimmed_end + self.search_after

    @property
    def trimmed_start(self):
        return self.search_start + self.search_time + self.release

    @property
    def trimmed_end(self):
        return self.trimmed_start + 2 * self.trimmed_ramp

    @property
    def stop(self):
        return self.trimmed_end + 0.1e-6

    def spice(self):
        lines = [f".param {name}={getattr(self, name):.6g}" for name in
                 ("untrimmed_start", "untrimmed_ramp", "untrimmed_span", "trimmed_lead", "trimmed_ramp", "trimmed_span")]
        lines += [f".param trimmed_start={self.trimmed_start:.6g}", f".csparam stop_time={self.stop:.6g}"]
        return "\n".join(lines) + "\n"


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle, warnings.catch_warnings():
            warnings.simplefilter("error")
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path} holds no usable table")
    return {name: data[:, index] for index, name in enumerate(names)}


def trip(time, x, q, start, ramp, threshold):
    """x at which q changes on one up and down ramp pair, lag and hysteresis cancelled.

    The ramp rises over [start, start + ramp] and falls over the next ramp. On the way up the trip is
    the x at the first rising crossing of q, on the way down at the first falling one. Each is late by
    the same filter lag in opposite directions, so their mean is the trip point.
    """
    time, x, q = (np.asarray(values, dtype=float) for values in (time, x, q))
    if not (len(time) == len(x) == len(q)) or len(time) < 2:
        raise MeasurementError("time, x and q differ in length or are empty")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(q)):
        raise MeasurementError("x or q holds a value that is not a number")
    high = q > threshold
    crossings = []
    for first, last, rising in ((start, start + ramp, True), (start + ramp, start + 2 * ramp, False)):
        inside = np.flatnonzero((time >= first) & (time <= last))
        if len(inside) < 2:
            raise MeasurementError(f"no samples between {first:.3g} s and {last:.3g} s")
        state = high[inside]
        if state[0] == rising:
            raise MeasurementError(f"q starts {'high' if rising else 'low'} on the {'up' if rising else 'down'} ramp at {first:.3g} s")
        changes = np.flatnonzero(state[1:] != state[:-1])
        if len(changes) == 0:
            raise MeasurementError(f"q never changes on the {'up' if rising else 'down'} ramp from {first:.3g} s")
        crossings.append(x[inside[changes[0] + 1]])
    return (crossings[0] + crossings[1]) / 2


def code_at(table, when, threshold):
    """Trim code held by the logic at a time, from the bridged bits."""
    index = int(np.searchsorted(table["time"], when))
    if index >= len(table["time"]):
        raise MeasurementError(f"the run ends before {when:.3g} s")
    return sum(int(table[f"v(trim{bit})"][index] > threshold) << bit for bit in range(7))


def measure(table, timeline, vdd):
    for name in ["time", "x", "v(q)", "v(cal_short)", "v(done)"] + [f"v(trim{bit})" for bit in range(7)]:
        if name not in table:
            raise MeasurementError(f"the table has no column {name}")
    time, threshold = table["time"], vdd / 2
    searching = (time > timeline.untrimmed_end) & (time < timeline.trimmed_start)
    done = np.flatnonzero(searching & (table["v(done)"] > threshold))
    if len(done) == 0:
        raise MeasurementError("the trim search never finished")
    if time[done[0]] > timeline.trimmed_start - timeline.release + 0.2e-6:
        raise MeasurementError(f"the trim search finished late, at {time[done[0]] * 1e6:.2f} us")
    measuring = time >= timeline.trimmed_start
    if np.any(table["v(cal_short)"][measuring] > threshold):
        raise MeasurementError("cal_short is still asserted while the offset is measured")
    untrimmed = trip(time, table["x"], table["v(q)"], timeline.untrimmed_start, timeline.untrimmed_ramp, threshold)
    trimmed = trip(time, table["x"], table["v(q)"], timeline.trimmed_start, timeline.trimmed_ramp, threshold)
    return {
        "offset_mv": abs(trimmed) * 1e3,
        "offset_untrimmed_mv": abs(untrimmed) * 1e3,
        "trim_code": code_at(table, timeline.trimmed_start, threshold),
    }


def header_value(header, name):
    """A .param of the corner header, e.g. vdd."""
    for line in pathlib.Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == name:
            return float(words[2])
    raise MeasurementError(f"the corner header sets no {name}")


def run(folder, header, cells, timeline=Timeline()):
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "comparator_bench.vvp"),
                               f"-Pcomparator_bench.START_NS={timeline.search_start * 1e9:.1f}", *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")

    # signoff puts its own header.spice and cells.spice in this folder, so the deck reads them by path
    includes = [header, cells, ROOT / "spice" / "cal_path.spice"]
    (folder / "comparator_includes.spice").write_text("".join(f'.include "{path}"\n' for path in includes))
    (folder / "comparator_timeline.spice").write_text(timeline.spice())
    shutil.copyfile(BENCH / "comparator.sp", folder / "comparator.sp")
    table = folder / "comparator.txt"

    # The kit's npn13G2v can stop ngspice with timestep too small at a comparator clock edge, at
    # random. The same sample then runs again with other integration settings, circuit unchanged.
    for attempt, options in enumerate(INTEGRATION):
        (folder / "comparator_options.spice").write_text(f".option {options}\n")
        table.unlink(missing_ok=True)
        log = folder / f"comparator{attempt or ''}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", "comparator.sp"], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
        failed = [line for line in log.read_text(errors="replace").splitlines()
                  if "Timestep too small" in line or "aborted" in line or line.startswith("Error")]
        if done.returncode == 0 and not failed and table.is_file():
            if attempt:
                print(f"* ran with {options} after {attempt} stop(s) with the settings before", file=sys.stderr)
            return measure(read_table(table), timeline, header_value(header, "vdd"))
        if not any("Timestep too small" in line for line in failed):
            break
    raise MeasurementError(f"ngspice failed (exit {done.returncode}{', ' + failed[0] if failed else ''}), see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txlane.comparator")
    parser.add_argument("--header", help="corner header, when not run by signoff")
    parser.add_argument("--netlist", help="cell netlist, when not run by signoff")
    parser.add_argument("--folder", default="build/comparator/run")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
    header = os.environ.get("SIGNOFF_HEADER") or args.header
    cells = os.environ.get("SIGNOFF_NETLIST") or args.netlist
    for what, path in (("corner header (SIGNOFF_HEADER)", header), ("cell netlist (SIGNOFF_NETLIST)", cells)):
        if not path or not pathlib.Path(path).is_file():
            print(f"comparator: no {what}", file=sys.stderr)
            return 1
    try:
        figures = run(folder, pathlib.Path(header).resolve(), pathlib.Path(cells).resolve())
    except MeasurementError as error:
        print(f"comparator: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"* CPU time {used:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
