"""Averaged plant of the termination loop, and training with the RTL around it."""

import dataclasses
import math
import pickle
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .. import deck
from .params import Corner, stage_drop

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"

# pad-referred offset that the trim sees and removes, when the caller gives none
UNTRIMMED_OFFSET = 30e-3


@dataclasses.dataclass
class Codes:
    """Codes that the logic drives into the analog blocks."""

    n: int
    cable50: bool
    beta: int
    main: int
    pre: int
    post: int
    rep_main: int
    rep_pre: int
    rep_post: int
    trim: int = 64

    @property
    def load(self):
        return 50 if self.cable50 else 75


class LoopPlant:
    """Filtered SDO and REP and the comparator, advanced once a comparator clock.

    `resistance` is the DC load at the far end in ohm (math.inf for an open cable); the cable's own
    resistance is added. `residual_offset` is an offset the trim cannot see (switch injection), added
    only while the filters are not shorted.
    """

    def __init__(self, corner, resistance, untrimmed_offset=UNTRIMMED_OFFSET, residual_offset=None,
                 seed=1):
        if not isinstance(corner, Corner):
            raise TypeError("corner must be a txlane.model.params.Corner")
        self.corner = corner
        self.set_load(resistance)
        self.untrimmed_offset = untrimmed_offset
        self.residual_offset = corner.comparator_offset if residual_offset is None else residual_offset
        self.rng = np.random.default_rng(seed)
        self.filtered_sdo = None
        self.filtered_rep = None

    def set_load(self, resistance):
        if not resistance > 0:
            raise ValueError(f"load must be a positive resistance, got {resistance!r}")
        self.resistance = resistance + self.corner.cable_resistance

    def currents(self, codes, ones):
        """Average pad-side tap current and replica current at a ones density `ones`.

        Pre and post are driven inverted, so they conduct on zeros.
        """
        if not 0.0 <= ones <= 1.0:
            raise ValueError(f"ones density must be within 0 and 1, got {ones!r}")
        corner = self.corner
        pad = (corner.tap_current("main", codes.main) * ones
               + (corner.tap_current("pre", codes.pre) + corner.tap_current("post", codes.post)) * (1 - ones))
        step = corner.tap_step / (8 * corner.replica_ratio) * corner.replica_gain
        replica = step * (codes.rep_main * ones + (codes.rep_pre + codes.rep_post) * (1 - ones))
        return pad, replica

    def drops(self, codes, ones):
        """Drops below vcc of the stage side of the coil, which the calibration path senses, and of REP,
        averaged over the data."""
        corner = self.corner
        n = codes.n
        beta = codes.beta / 128
        pad, replica = self.currents(codes, ones)

        standing_rep = (corner.n0 + beta * n) * corner.i_unit / (2 * corner.replica_ratio)
        d_rep = corner.r_rep * (replica + standing_rep)

        # half of each tail, bleeds included, flows into the stage node
        standing_pad = (n * corner.i_unit + 2 * corner.bleed) / 2
        zout = corner.zout(n, codes.load) if n > 0 else math.inf
        d_stage = stage_drop(d_rep, pad + standing_pad, zout, self.resistance, corner.coil_resistance)

        # the stage node cannot fall below ground
        return min(d_stage, corner.vcc), min(d_rep, corner.vcc)

    def advance(self, seconds, codes, ones, shorted):
        """Move both filters on by `seconds` with the drive held; the short ties their outputs."""
        if seconds < 0:
            raise ValueError("time runs forward")
        d_sdo, d_rep = self.drops(codes, ones)
        sdo = self.corner.vcc - d_sdo
        rep = self.corner.vcc - d_rep
        if self.filtered_sdo is None:
            self.filtered_sdo, self.filtered_rep = sdo, rep
        share = 1 - math.exp(-seconds / self.corner.filter_tau)
        if shorted:
            common = (self.filtered_sdo + self.filtered_rep) / 2
            common += ((sdo + rep) / 2 - common) * share
            self.filtered_sdo = self.filtered_rep = common
        else:
            self.filtered_sdo += (sdo - self.filtered_sdo) * share
            self.filtered_rep += (rep - self.filtered_rep) * share

    def comparator_input(self, trim, shorted):
        """Pad-referred input of the comparator, trim and offsets included, before noise."""
        if self.filtered_sdo is None:
            raise RuntimeError("advance the plant before a decision")
        offset = self.untrimmed_offset + (0.0 if shorted else self.residual_offset)
        return self.filtered_sdo - self.filtered_rep + offset - self.corner.trim_step * (trim - 64)

    def decide(self, trim, shorted):
        """1 when the filtered SDO is above the filtered REP, with trim, offset and noise."""
        noise = self.corner.comparator_noise * self.rng.standard_normal()
        return int(self.comparator_input(trim, shorted) + noise > 0)


def equilibrium_code(plant, codes, ones):
    """Real n at which the settled comparator input crosses zero, noise aside, with the replica
    codes of every n taken from the rule. None when the input keeps one sign over the whole range."""
    corner = plant.corner

    def replica(code, n):
        return deck.replica_code(code, n, codes.beta, codes.load, corner.n0)

    def settled_input(n):
        trial = dataclasses.replace(codes, n=n, rep_main=replica(codes.main, n), rep_pre=replica(codes.pre, n),
                                    rep_post=replica(codes.post, n))
        d_sdo, d_rep = plant.drops(trial, ones)
        offset = plant.untrimmed_offset + plant.residual_offset
        return d_rep - d_sdo + offset - corner.trim_step * (codes.trim - 64)

    values = [settled_input(n) for n in range(1, 255)]
    for index in range(len(values) - 1):
        if values[index] > 0 >= values[index + 1]:
            return index + 1 + values[index] / (values[index] - values[index + 1])
    return None


def zout_error_pct(corner, load, resistance, codes):
    """Worst |Z_out(n) / R - 1| in percent over the n values in `codes`, termination in mode `load`."""
    values = list(codes)
    if not values:
        raise ValueError("no codes to judge")
    if not resistance > 0 or math.isinf(resistance):
        raise ValueError(f"a finite positive load is needed, got {resistance!r}")
    worst = 0.0
    for n in values:
        if not 0 < n <= 255 or int(n) != n:
            raise ValueError(f"n must be a code from 1 to 255, got {n!r}")
        worst = max(worst, abs(corner.zout(n, load) / resistance - 1) * 100)
    return worst


@dataclasses.dataclass
class TrainingResult:
    """What training found, with n and trim against time for a plot.

    Times are in us from the release of reset. flags_seen holds the time each flag first rose (None if
    never), and mission_n the n of every comparator clock from 10 us after lock to the end of the run.
    """

    n: int
    trim: int
    replica: dict
    taps: dict
    settling_us: float
    lock: bool
    open_load: bool
    low_load: bool
    timeout: bool
    flags_seen: dict
    mission_n: list
    time_us: np.ndarray
    n_trace: np.ndarray
    trim_trace: np.ndarray


def build(folder):
    """Compile the RTL and its cocotb top into `folder` and return the runner."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [BENCH / "logic_top.sv"]
    runner.build(sources=sources, hdl_toplevel="logic_top", build_dir=folder, always=True,
                 timescale=("1ns", "1ps"))
    return runner


def train(corner=None, resistance=75.0, load=75, ffe_off=False, untrimmed_offset=UNTRIMMED_OFFSET,
          residual_offset=None, density=0.5, mission_us=0.0, limit_us=300.0, seed=1, folder=None):
    """Run training on the RTL around the plant and return what it found.

    `load` picks the termination mode (75 or 50), `resistance` is the far-end load in ohm (math.inf for
    an open cable). The run stops at lock plus `mission_us`, or at `limit_us` from reset. A bad load
    raises OPEN or LOW about 20 us after reset and TIMEOUT at 150 us.
    """
    corner = corner if corner is not None else Corner()
    if load not in (75, 50):
        raise ValueError(f"load mode must be 75 or 50, got {load!r}")
    if not resistance > 0:
        raise ValueError(f"load must be a positive resistance, got {resistance!r}")

    base = Path(folder).resolve() if folder is not None else ROOT / "build" / "logic"
    base.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=base, prefix="train_") as work:
        work = Path(work)
        job = dict(corner=corner, resistance=resistance, load=load, ffe_off=ffe_off,
                   untrimmed_offset=untrimmed_offset, residual_offset=residual_offset,
                   density=density, mission_us=mission_us, limit_us=limit_us, seed=seed)
        job_file = work / "job.pickle"
        result_file = work / "result.pickle"
        job_file.write_bytes(pickle.dumps(job))

        # the simulator's Python takes this process's path, and needs the bench and the project on it
        for path in (str(BENCH), str(ROOT)):
            if path not in sys.path:
                sys.path.insert(0, path)
        runner = build(work / "sim")
        log = work / "sim.log"
        failed = False
        try:
            runner.test(test_module="bench", hdl_toplevel="logic_top", test_dir=work,
                        build_dir=work / "sim", testcase="training_job", seed=seed,
                        extra_env={"LOGIC_JOB": str(job_file), "LOGIC_RESULT": str(result_file)},
                        log_file=log)
        except subprocess.CalledProcessError:
            failed = True
        if failed or not result_file.exists():
            text = log.read_text() if log.exists() else ""
            raise RuntimeError("the logic simulation failed or left no result\n" + text[-3000:])
        return pickle.loads(result_file.read_bytes())
