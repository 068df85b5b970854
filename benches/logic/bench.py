"""cocotb cases of tx_logic around the loop plant."""

import dataclasses
import json
import math
import os
import pickle

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

from txlane.model.loop import Codes, LoopPlant, TrainingResult, equilibrium_code, zout_error_pct
from txlane.model.params import Corner, estimate
from txlane.prbs import prbs

CONTROL, FFE75, FFE50, BETA, LOOP, STATUS, REPLICA, REPPOST = range(8)
SOURCE_WORD, SOURCE_PRBS7, SOURCE_PRBS31 = 0, 1, 2
FFE_CODES = {75: (59, 6, 31), 50: (98, 0, 46)}
MAIN_FFE_OFF = {75: 86, 50: 127}
TIMEOUT_US = 150.0
SETTLING_LIMIT_US = 200.0
FLAGS = ("open_load", "low_load", "lock", "timeout")
REPLICA_FLOOR = {75: 64, 50: 96}


def replica_expected(code, n, beta, cable50):
    """round(8 c (56 / m + beta / 128)) with m = max(n, 64) at 75 ohm and max(n, 96) at 50 ohm, half up."""
    floored = max(n, REPLICA_FLOOR[50 if cable50 else 75])
    return (7168 * code + code * beta * floored + 8 * floored) // (16 * floored)


class Case:
    """Checks of one case, gathered so that every miss is logged before the case fails."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.misses = []
        self.figures = {}

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)
            self.dut._log.error("%s: %s", self.name, text)

    def figure(self, name, value):
        self.figures[name] = value
        self.dut._log.info("%s: %s = %s", self.name, name, value)

    def close(self):
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps(dict(case=self.name, misses=self.misses, figures=self.figures)) + "\n")
        assert not self.misses, f"{self.name}: " + "; ".join(self.misses)


class Run:
    """The plant (or a stuck comparator) answering the comparator clock, with a trace."""

    def __init__(self, dut, plant=None, stuck=None):
        self.dut = dut
        self.plant = plant
        self.stuck = stuck
        self.start_ns = get_sim_time("ns")
        self.last_ns = self.start_ns
        self.last_ones = int(dut.ones_total.value)
        self.last_bits = int(dut.bits_total.value)
        self.time_us = []
        self.n = []
        self.trim = []
        self.seen = {flag: None for flag in FLAGS}
        self.density = 1.0

    def now_us(self):
        return (get_sim_time("ns") - self.start_ns) / 1000

    def codes(self):
        dut = self.dut
        return Codes(n=int(dut.n.value), cable50=bool(dut.mode.value), beta=int(dut.beta.value),
                     main=int(dut.tap_main.value), pre=int(dut.tap_pre.value), post=int(dut.tap_post.value),
                     rep_main=int(dut.rep_main.value), rep_pre=int(dut.rep_pre.value),
                     rep_post=int(dut.rep_post.value), trim=int(dut.trim.value))

    def flag(self, name):
        return bool(getattr(self.dut, name).value)

    async def step(self):
        dut = self.dut
        await RisingEdge(dut.cmp_clk)
        now = get_sim_time("ns")
        ones, bits = int(dut.ones_total.value), int(dut.bits_total.value)
        density = (ones - self.last_ones) / (bits - self.last_bits) if bits > self.last_bits else 1.0
        self.last_ones, self.last_bits = ones, bits
        self.density = density
        codes = self.codes()
        shorted = bool(dut.cal_short.value)
        if self.plant is not None:
            self.plant.advance((now - self.last_ns) * 1e-9, codes, density, shorted)
            dut.cmp.value = self.plant.decide(codes.trim, shorted)
        else:
            dut.cmp.value = self.stuck
        self.last_ns = now

        time = self.now_us()
        self.time_us.append(time)
        self.n.append(codes.n)
        self.trim.append(codes.trim)
        for name in FLAGS:
            if self.seen[name] is None and self.flag(name):
                self.seen[name] = time

    async def until(self, predicate, limit_us):
        """Step until predicate() holds (True) or limit_us of simulated time pass (False)."""
        steps = int(limit_us * 1000 / 51.2) + 1
        for _ in range(steps):
            await self.step()
            if predicate():
                return True
        return False

    def window(self, after_us):
        return [n for time, n in zip(self.time_us, self.n) if time >= after_us]


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_address.value = address
    dut.reg_write_data.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_address.value = address
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.reg_read_data.value)


async def reset(dut, density=0.5, seed=1):
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.cmp.value = 0
    dut.density.value = round(density * 256)
    dut.data_seed.value = seed
    dut.rc_cable50.value = 0
    dut.rc_tap.value = 0
    dut.rc_n.value = 0
    dut.rc_beta.value = 0
    for _ in range(8):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def configure(dut, corner, load=75, ffe_off=False, source=SOURCE_WORD):
    """Registers after reset: beta of the corner, then the mode, which retrains if it changed."""
    await write(dut, BETA, corner.beta_code[75] | corner.beta_code[50] << 8)
    await write(dut, CONTROL, int(load == 50) | int(ffe_off) << 1 | source << 2)


async def train(dut, corner, resistance, load=75, ffe_off=False, density=0.5, residual_offset=None,
                untrimmed_offset=30e-3, seed=1, limit_us=SETTLING_LIMIT_US, mission_us=0.0,
                source=SOURCE_WORD):
    """Reset, configure and run until lock (then mission_us more) or limit_us; returns the Run."""
    await reset(dut, density, seed)
    plant = LoopPlant(corner, resistance, untrimmed_offset=untrimmed_offset,
                      residual_offset=residual_offset, seed=seed)
    run = Run(dut, plant)
    await configure(dut, corner, load, ffe_off, source)
    await run.until(lambda: run.flag("lock"), limit_us)

    # the FFE codes load at lock, and the replica codes follow a few clocks later
    if run.seen["lock"] is not None:
        await run.until(lambda: False, max(mission_us, 0.5))
    return run


def check_lock(case, run, corner, resistance, load, ffe_off=False):
    """Lock in time, no flag, n near the match code, trim as the SAR must find it, codes as the rule."""
    codes = run.codes()
    case.check(run.seen["lock"] is not None and run.seen["lock"] <= SETTLING_LIMIT_US,
               f"no lock within {SETTLING_LIMIT_US} us")
    for flag in ("open_load", "low_load", "timeout"):
        case.check(run.seen[flag] is None, f"{flag} rose on a good load")
    settled = equilibrium_code(run.plant, codes, run.density)
    case.check(settled is not None and abs(codes.n - settled) <= 2,
               f"n = {codes.n}, the plant settles at {settled}")
    zout = zout_error_pct(corner, load, resistance + corner.cable_resistance, [codes.n])
    case.check(zout <= 10, f"Z_out off by {zout:.1f}% at n = {codes.n}")
    trim_expected = 64 + run.plant.untrimmed_offset / corner.trim_step
    case.check(abs(codes.trim - trim_expected) <= 1.0, f"trim {codes.trim}, expected {trim_expected:.1f}")
    taps = (MAIN_FFE_OFF[load], 0, 0) if ffe_off else FFE_CODES[load]
    case.check((codes.main, codes.pre, codes.post) == taps,
               f"taps {(codes.main, codes.pre, codes.post)} in mission, expected {taps}")
    case.check(codes.cable50 == (load == 50), "mode pin does not follow the cable")
    case.check(codes.beta == corner.beta_code[load], f"beta {codes.beta}, register {corner.beta_code[load]}")
    for tap, code, replica in (("main", codes.main, codes.rep_main), ("pre", codes.pre, codes.rep_pre),
                               ("post", codes.post, codes.rep_post)):
        expected = replica_expected(code, codes.n, codes.beta, codes.cable50)
        case.check(replica == expected, f"replica {tap} code {replica}, expected {expected}")
    if run.seen["lock"] is not None:
        case.figure("settling_us", round(run.seen["lock"], 2))
    case.figure("n", codes.n)
    case.figure("trim", codes.trim)
    case.figure("zout_error_pct", round(zout, 2))


@cocotb.test()
async def lock75(dut):
    """75 ohm cable, typical parameters"""
    case = Case(dut, "lock75")
    corner = Corner()
    run = await train(dut, corner, 75.0, load=75, mission_us=5)
    check_lock(case, run, corner, 75.0, 75)
    case.close()


@cocotb.test()
async def lock50(dut):
    """50 ohm cable, typical parameters"""
    case = Case(dut, "lock50")
    corner = Corner()
    run = await train(dut, corner, 50.0, load=50, mission_us=5)
    check_lock(case, run, corner, 50.0, 50)
    case.close()


@cocotb.test()
async def ffe_off(dut):
    """FFE off keeps the training main code in mission mode"""
    case = Case(dut, "ffe_off")
    corner = Corner()
    run = await train(dut, corner, 75.0, load=75, ffe_off=True, mission_us=5)
    check_lock(case, run, corner, 75.0, 75, ffe_off=True)
    case.close()


@cocotb.test()
async def lock_corners(dut):
    """75 and 50 ohm locks at the slow and fast corners' estimated parameters"""
    case = Case(dut, "lock_corners")
    for name in ("slow", "fast"):
        corner = estimate(name)
        for load in (75, 50):
            run = await train(dut, corner, float(load), load=load, mission_us=5)
            check = Case(dut, f"lock_corners {name} {load} ohm")
            check_lock(check, run, corner, float(load), load)
            case.misses += check.misses
            case.figure(f"n_{name}{load}", run.codes().n)
    case.close()


async def rail_case(dut, case, resistance, flag, rail):
    corner = Corner()
    run = await train(dut, corner, resistance, limit_us=TIMEOUT_US + 20)
    codes = run.codes()
    case.check(run.seen["lock"] is None, "lock rose")
    case.check(run.seen[flag] is not None, f"{flag} never rose")
    case.check(run.flag(flag), f"{flag} not held at the end")
    case.check(codes.n == rail, f"n = {codes.n}, not at the rail {rail}")
    timeout = run.seen["timeout"]
    case.check(timeout is not None and abs(timeout - TIMEOUT_US) < 1.0, f"timeout at {timeout} us")
    if run.seen[flag] is not None:
        case.figure(f"{flag}_us", round(run.seen[flag], 2))


@cocotb.test()
async def open_load(dut):
    """An open cable drives n to 0 and raises OPEN, never lock"""
    case = Case(dut, "open_load")
    await rail_case(dut, case, math.inf, "open_load", 0)
    case.close()


@cocotb.test()
async def low_load(dut):
    """A 25 ohm load drives n to 255 and raises LOW, never lock"""
    case = Case(dut, "low_load")
    await rail_case(dut, case, 25.0, "low_load", 255)
    case.close()


@cocotb.test()
async def open_then_good(dut):
    """An open cable, then a 75 ohm one: OPEN clears and the loop locks"""
    case = Case(dut, "open_then_good")
    corner = Corner()
    await reset(dut)
    plant = LoopPlant(corner, math.inf)
    run = Run(dut, plant)
    await configure(dut, corner)
    raised = await run.until(lambda: run.flag("open_load"), 100)
    case.check(raised, "OPEN did not rise on the open cable")
    attached = run.now_us()
    plant.set_load(75.0)
    locked = await run.until(lambda: run.flag("lock"), 100)
    case.check(locked, "no lock after the cable was attached")
    case.check(not run.flag("open_load"), "OPEN still raised after lock")
    settled = equilibrium_code(plant, run.codes(), 1.0)
    case.check(settled is not None and abs(run.codes().n - settled) <= 2,
               f"n = {run.codes().n}, the plant settles at {settled}")
    case.figure("relock_us", round(run.now_us() - attached, 2))
    case.close()


@cocotb.test()
async def cable_removed(dut):
    """The cable pulled in mission mode: OPEN rises below the replica floor and lock falls. Put back at
    once, it locks again only near the match."""
    case = Case(dut, "cable_removed")
    corner = Corner()
    run = await train(dut, corner, 75.0, mission_us=5)
    case.check(run.flag("lock"), "no lock before the cable was pulled")
    pulled = run.now_us()
    run.plant.set_load(math.inf)
    raised = await run.until(lambda: run.flag("open_load"), 200)
    case.check(raised, "OPEN did not rise after the cable was pulled")
    case.check(not run.flag("lock"), "lock held with the cable pulled")

    # OPEN rises on the way down, once n has been below the replica floor for 16 decisions
    case.check(0 < run.codes().n < REPLICA_FLOOR[75], f"n = {run.codes().n} when OPEN rose")
    case.figure("open_after_us", round(run.now_us() - pulled, 2))
    case.figure("open_n", run.codes().n)

    # The downs taken below the floor are still among the last 32 decisions when n climbs back over
    # it, so this is where votes left in the lock history would let lock rise far below the match.
    attached = run.now_us()
    run.plant.set_load(75.0)
    locked = await run.until(lambda: run.flag("lock"), 150)
    case.check(locked, "no lock after the cable was put back")
    settled = equilibrium_code(run.plant, run.codes(), run.density)
    case.check(settled is not None and abs(run.codes().n - settled) <= 2,
               f"lock rose at n = {run.codes().n}, the plant settles at {settled}")
    case.check(not run.flag("open_load"), "OPEN still raised after the relock")
    case.figure("relock_us", round(run.now_us() - attached, 2))
    case.close()


@cocotb.test()
async def beyond_reach(dut):
    """Loads too large to match at the replica floor raise OPEN and TIMEOUT, never lock, in both modes"""
    case = Case(dut, "beyond_reach")
    corner = Corner()
    for load, resistance in ((75, 100.0), (75, 110.0), (50, 67.0), (50, 75.0)):
        name = f"{resistance:g} ohm in the {load} ohm mode"
        floor = REPLICA_FLOOR[load]
        case.check(corner.match_code(resistance + corner.cable_resistance, load) < floor,
                   f"{name} is within the replica's reach")
        run = await train(dut, corner, resistance, load=load, limit_us=TIMEOUT_US + 20)
        codes = run.codes()
        case.check(run.seen["lock"] is None, f"{name}: lock rose")
        case.check(run.flag("open_load"), f"{name}: OPEN not held at the end")
        case.check(codes.n < floor, f"{name}: n = {codes.n}, not below the floor {floor}")
        case.check(run.flag("timeout"), f"{name}: no time-out")
        if run.seen["open_load"] is not None:
            case.figure(f"open{load}_{resistance:g}_us", round(run.seen["open_load"], 2))
        case.figure(f"n{load}_{resistance:g}", codes.n)
    case.close()


@cocotb.test()
async def stuck_comparator(dut):
    """A comparator stuck low or high: a rail flag and the time-out, never lock"""
    case = Case(dut, "stuck_comparator")
    corner = Corner()
    for level, flag, rail, trim in ((0, "open_load", 0, 0), (1, "low_load", 255, 127)):
        await reset(dut)
        run = Run(dut, stuck=level)
        await configure(dut, corner)
        await run.until(lambda: False, TIMEOUT_US + 10)
        codes = run.codes()
        case.check(run.seen["lock"] is None, f"lock rose with cmp stuck at {level}")
        case.check(run.flag(flag), f"{flag} not raised with cmp stuck at {level}")
        case.check(run.flag("timeout"), f"no time-out with cmp stuck at {level}")
        case.check(codes.n == rail and codes.trim == trim,
                   f"n = {codes.n}, trim = {codes.trim} with cmp stuck at {level}")
    case.close()


@cocotb.test()
async def reset_mid_training(dut):
    """Reset during the n search, then a clean training"""
    case = Case(dut, "reset_mid_training")
    corner = Corner()
    await reset(dut)
    run = Run(dut, LoopPlant(corner, 75.0))
    await configure(dut, corner)
    await run.until(lambda: False, 8)
    case.check(bool(dut.training.value) and not bool(dut.cal_short.value) and int(dut.n.value) != 0,
               "not in the n search at 8 us")

    dut.rst_n.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk)
    held = dict(n=int(dut.n.value), trim=int(dut.trim.value), training=int(dut.training.value),
                cal_short=int(dut.cal_short.value), lock=int(dut.lock.value), d=int(dut.d.value),
                main=int(dut.tap_main.value))
    expected = dict(n=0, trim=64, training=1, cal_short=0, lock=0, d=0, main=86)
    case.check(held == expected, f"outputs in reset {held}, expected {expected}")

    run = await train(dut, corner, 75.0, mission_us=2)
    check_lock(case, run, corner, 75.0, 75)
    case.close()


@cocotb.test()
async def mode_change(dut):
    """Lock at 75 ohm, switch to 50 ohm: retrain and lock at the 50 ohm code"""
    case = Case(dut, "mode_change")
    corner = Corner()
    run = await train(dut, corner, 75.0, mission_us=5)
    case.check(run.flag("lock"), "no first lock at 75 ohm")

    plant = LoopPlant(corner, 50.0)
    run = Run(dut, plant)
    await write(dut, CONTROL, 1)
    await run.until(lambda: bool(dut.cal_short.value), 2)
    case.check(not run.flag("lock") and bool(dut.training.value), "lock or mission held after the mode change")
    case.check(bool(dut.cal_short.value), "no trim after the mode change")
    await run.until(lambda: run.flag("lock"), SETTLING_LIMIT_US)
    await run.until(lambda: False, 5)
    check_lock(case, run, corner, 50.0, 50)
    case.close()


async def mission_case(dut, case, density):
    """50 ohm at the slow corner's parameters, offset raising Z, tracking for 100 us in mission mode"""
    corner = estimate("slow")
    run = await train(dut, corner, 50.0, load=50, density=density, residual_offset=-corner.comparator_offset,
                      mission_us=100)
    case.check(run.seen["lock"] is not None, "no lock")
    if run.seen["lock"] is None:
        return
    reached = run.window(run.seen["lock"] + 20)
    error = zout_error_pct(corner, 50, 50.0 + corner.cable_resistance, reached)
    case.check(error <= 10, f"Z_out off by {error:.1f}% at the codes reached")
    settled = equilibrium_code(run.plant, run.codes(), density)
    case.check(settled is not None and max(abs(n - settled) for n in reached) <= 4,
               f"n from {min(reached)} to {max(reached)}, the plant settles at {settled}")
    case.figure("zout_error_pct", round(error, 2))
    case.figure("n_min", min(reached))
    case.figure("n_max", max(reached))


@cocotb.test()
async def mission_slow50_ones25(dut):
    """Mission tracking at 25% ones"""
    case = Case(dut, "mission_slow50_ones25")
    await mission_case(dut, case, 0.25)
    case.close()


@cocotb.test()
async def mission_slow50_ones50(dut):
    """Mission tracking at 50% ones"""
    case = Case(dut, "mission_slow50_ones50")
    await mission_case(dut, case, 0.5)
    case.close()


@cocotb.test()
async def limit_cycle(dut):
    """Without comparator noise the track dithers over at most 3 codes, in training and in mission mode"""
    case = Case(dut, "limit_cycle")
    corner = dataclasses.replace(Corner(), comparator_noise=0.0)
    run = await train(dut, corner, 75.0, mission_us=40)
    case.check(run.seen["lock"] is not None, "no lock")
    if run.seen["lock"] is not None:
        lock = run.seen["lock"]
        tracking = [n for time, n in zip(run.time_us, run.n) if lock - 10 <= time <= lock]
        mission = run.window(lock + 10)
        for name, codes in (("training", tracking), ("mission", mission)):
            case.check(max(codes) - min(codes) <= 2, f"{name} track spans {min(codes)} to {max(codes)}")
            case.figure(f"{name}_span", max(codes) - min(codes))
    case.close()


@cocotb.test()
async def sparse_data(dut):
    """Below 25% ones every mission decision is skipped, so n holds where it was"""
    case = Case(dut, "sparse_data")
    corner = Corner()
    run = await train(dut, corner, 75.0, mission_us=10)
    case.check(run.flag("lock"), "no lock")
    dut.density.value = round(0.1 * 256)
    await run.until(lambda: False, 2)
    held = run.codes().n
    await run.until(lambda: False, 30)
    moved = [n for n in run.window(run.now_us() - 30) if n != held]
    case.check(not moved, f"n moved from {held} to {sorted(set(moved))} at 10% ones")
    settled = equilibrium_code(run.plant, run.codes(), 0.1)
    case.figure("held_n", held)
    case.figure("settled_n_at_10pct", round(settled, 1) if settled is not None else -1)
    case.close()


@cocotb.test()
async def registers(dut):
    """Reset values, write and read back, STATUS and REPLICA after lock, and the retrain bit"""
    case = Case(dut, "registers")
    corner = Corner()
    await reset(dut)
    resets = {CONTROL: 0, FFE75: 59 | 6 << 8 | 31 << 16, FFE50: 98 | 46 << 16, BETA: 92 | 64 << 8, LOOP: 12 | 1 << 8}
    for address, value in resets.items():
        read_back = await read(dut, address)
        case.check(read_back == value, f"register {address} resets to {read_back:#x}, expected {value:#x}")

    # every writable bit, then the reset values again
    patterns = {FFE75: 0x3F1F7F, FFE50: 0x2A155A, BETA: 0x7F7F, LOOP: 0x13F}
    for address, value in patterns.items():
        await write(dut, address, value)
        read_back = await read(dut, address)
        case.check(read_back == value, f"register {address} reads {read_back:#x} after {value:#x}")
    for address, value in resets.items():
        await write(dut, address, value)

    run = Run(dut, LoopPlant(corner, 75.0))
    await run.until(lambda: run.flag("lock"), SETTLING_LIMIT_US)
    await run.until(lambda: False, 1)
    codes = run.codes()
    status = await read(dut, STATUS)
    expected = 1 << 2 | codes.n << 8 | codes.trim << 16
    case.check(status == expected, f"STATUS {status:#x}, expected {expected:#x}")
    replica = await read(dut, REPLICA)
    case.check(replica == codes.rep_main | codes.rep_pre << 16, f"REPLICA {replica:#x}")
    case.check(await read(dut, REPPOST) == codes.rep_post, "REPPOST differs from rep_post")

    await write(dut, CONTROL, 1 << 8)
    await run.until(lambda: bool(dut.cal_short.value), 2)
    case.check(bool(dut.cal_short.value) and bool(dut.training.value) and not run.flag("lock"),
               "the retrain bit did not restart training")
    case.check(await read(dut, CONTROL) == 0, "the retrain bit reads back")
    case.close()


async def capture(dut, cycles):
    """Serial bits off the bus, d[j] of cycle c as bit 32 c + j."""
    bits = []
    for _ in range(cycles):
        await FallingEdge(dut.clk_bus)
        value = int(dut.d.value)
        bits.extend((value >> j) & 1 for j in range(32))
    return np.array(bits, dtype=np.uint8)


@cocotb.test()
async def prbs_gearbox(dut):
    """Static ones while training, then PRBS7 and PRBS31 through the gearbox in bit order"""
    case = Case(dut, "prbs_gearbox")
    corner = Corner()
    await reset(dut)
    run = Run(dut, LoopPlant(corner, 75.0))
    await configure(dut, corner, source=SOURCE_PRBS7)
    await run.until(lambda: False, 2)
    ones = await capture(dut, 64)
    case.check(ones.all(), "training data is not static ones")
    await run.until(lambda: run.flag("lock"), SETTLING_LIMIT_US)
    case.check(run.flag("lock"), "no lock")

    for order, source in ((7, SOURCE_PRBS7), (31, SOURCE_PRBS31)):
        await write(dut, CONTROL, source << 2)
        for _ in range(8):
            await FallingEdge(dut.clk)
        bits = await capture(dut, 256)
        seed = sum(int(bits[order - 1 - j]) << j for j in range(order))
        expected = prbs(order, len(bits) - order, seed=seed)
        errors = int(np.count_nonzero(bits[order:] != expected))
        case.check(seed != 0 and errors == 0, f"PRBS{order}: {errors} bits differ from the sequence")
    case.close()


@cocotb.test()
async def replica_codes(dut):
    """Replica code divider against the rule over a seeded sample of tap codes, n and beta"""
    case = Case(dut, "replica_codes")
    await reset(dut)
    rng = np.random.default_rng(7)
    trials = [(0, 100, 87, 0), (127, 0, 127, 0), (127, 1, 127, 0), (127, 255, 0, 0), (1, 255, 0, 0),
              (86, 108, 87, 0), (127, 165, 59, 0), (86, 0, 87, 0), (86, 63, 87, 0), (86, 64, 87, 0),
              (86, 65, 87, 0), (127, 0, 59, 1), (127, 95, 59, 1), (127, 96, 59, 1), (127, 97, 59, 1),
              (86, 64, 87, 1), (127, 0, 127, 1)]
    columns = [rng.integers(0, 128, 400), rng.integers(0, 256, 400), rng.integers(0, 128, 400)]
    columns.append(rng.integers(0, 2, 400))
    trials += [tuple(int(v) for v in row) for row in np.column_stack(columns)]
    wrong = 0
    for tap, n, beta, cable50 in trials:
        dut.rc_tap.value, dut.rc_n.value, dut.rc_beta.value, dut.rc_cable50.value = tap, n, beta, cable50
        for _ in range(40):
            await FallingEdge(dut.clk)
        expected = replica_expected(tap, n, beta, cable50)
        if int(dut.rc_code.value) != expected:
            wrong += 1
            if wrong <= 5:
                case.check(False, f"c {tap}, n {n}, beta {beta}, mode {cable50}: code {int(dut.rc_code.value)}, "
                                  f"expected {expected}")
    case.figure("replica_mismatches", wrong)
    case.check(wrong == 0, f"{wrong} of {len(trials)} replica codes wrong")
    case.close()


@cocotb.test(skip="LOGIC_JOB" not in os.environ)
async def training_job(dut):
    """Training at a caller's corner and load, for txlane.model.loop.train"""
    with open(os.environ["LOGIC_JOB"], "rb") as stream:
        job = pickle.load(stream)
    corner = job["corner"]
    run = await train(dut, corner, job["resistance"], load=job["load"], ffe_off=job["ffe_off"],
                      density=job["density"], residual_offset=job["residual_offset"],
                      untrimmed_offset=job["untrimmed_offset"], seed=job["seed"], limit_us=job["limit_us"],
                      mission_us=job["mission_us"])
    codes = run.codes()
    result = TrainingResult(
        n=codes.n, trim=codes.trim,
        replica=dict(main=codes.rep_main, pre=codes.rep_pre, post=codes.rep_post),
        taps=dict(main=codes.main, pre=codes.pre, post=codes.post),
        settling_us=run.seen["lock"] if run.seen["lock"] is not None else math.nan,
        lock=run.flag("lock"), open_load=run.flag("open_load"), low_load=run.flag("low_load"),
        timeout=run.flag("timeout"), flags_seen=dict(run.seen),
        mission_n=run.window(run.seen["lock"] + 10) if run.seen["lock"] is not None else [],
        time_us=np.array(run.time_us), n_trace=np.array(run.n), trim_trace=np.array(run.trim))
    with open(os.environ["LOGIC_RESULT"], "wb") as stream:
        pickle.dump(result, stream)
