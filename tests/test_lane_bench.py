"""The lane bench's own logic: codes, clock phases, flattening, safe-operating checks, and a behavioural lane."""

import math
import os
import pathlib
import shutil
import subprocess
import sys
from fractions import Fraction

import numpy as np
import pytest

from txlane import deck, lane, netlist, retime, soa
from txlane.prbs import bus_words, prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# codes, ports and clocks

def test_replica_codes_follow_n_and_beta():
    codes = deck.Codes(main=66, pre=0, post=30, n=108, beta=87)
    assert codes.values()["rmain"] == round(8 * 66 * (56 / 108 + 87 / 128)) == 633
    assert codes.values()["rpost"] == 288
    assert codes.values()["rpre"] == 0
    assert deck.Codes(main=86, n=200, beta=0).replica(86) == 193
    # n below 64 counts as 64: 8 * 86 * 56 / 64 = 602, not 688 at n = 56
    assert deck.Codes(main=86, n=56, beta=0).replica(86) == 602
    assert deck.Codes(main=86, n=65, beta=0).replica(86) == 593
    assert deck.Codes(main=127, n=20, beta=127).replica(127) == 1897


def test_replica_floor_follows_the_mode():
    # the 50 ohm mode holds at n = 96: 8 * 127 * (56/96 + 59/128) = 1061.0, and 1054.9 at 97
    codes = deck.Codes(mode=1, main=127, pre=0, post=0, n=1, beta=59)
    assert codes.replica(127) == 1061
    assert deck.Codes(mode=1, main=127, pre=0, post=0, n=97, beta=59).replica(127) == 1055
    assert deck.Codes(mode=1, main=127, n=20, beta=127).replica(127) == 1601
    # the same codes at n = 64 give 869 in both modes, and the modes part below it
    assert deck.replica_code(86, 64, 87, 50) == deck.replica_code(86, 96, 87, 50) == 869
    assert deck.replica_code(86, 20, 0, 50) == 401 and deck.replica_code(86, 20, 0, 75) == 602
    for cable in (60, 0, 1, None):
        with pytest.raises(ValueError):
            deck.replica_code(86, 108, 87, cable)


def test_replica_codes_round_exact_halves_up():
    # 8 * 3 * (56/84 + 56/128) = 26.5 exactly, which floating point puts just below the half
    assert deck.replica_code(3, 84, 56, 75) == 27
    # at 50 ohm n = 84 counts as 96, 8 * 3 * (56/96 + 56/128) = 24.5 exactly
    assert deck.replica_code(3, 84, 56, 50) == 25
    rng = np.random.default_rng(3)
    for code, n, beta, cable in zip(*rng.integers(0, [128, 256, 128], size=(2000, 3)).T,
                                    rng.choice([75, 50], size=2000)):
        floored = max(int(n), {75: 64, 50: 96}[int(cable)])
        exact = Fraction(8 * int(code)) * (Fraction(56, floored) + Fraction(int(beta), 128)) + Fraction(1, 2)
        assert deck.replica_code(int(code), int(n), int(beta), int(cable)) == math.floor(exact)


def test_replica_codes_from_the_caller_win():
    codes = deck.Codes(pre=0, rmain=600, rpost=250)
    assert (codes.values()["rmain"], codes.values()["rpost"], codes.values()["rpre"]) == (600, 250, 0)
    assert codes.ffe_off().values()["rmain"] == codes.ffe_off().replica(86)


@pytest.mark.parametrize("fields", [{"main": 128}, {"pre": -1}, {"beta": 128}, {"trim": 128}, {"n": 256}, {"n": 0},
                                    {"mode": 2}, {"rmain": 2048}])
def test_codes_out_of_range_are_refused(fields):
    with pytest.raises(ValueError):
        deck.Codes(**fields)


def test_each_cable_has_its_own_defaults():
    assert deck.DEFAULT_CODES[75].cable == 75 and deck.DEFAULT_CODES[50].cable == 50
    peak = {cable: (codes.main + codes.pre + codes.post) * deck.TAP_STEP_AMPS for cable, codes in deck.DEFAULT_CODES.items()}
    assert peak[75] == pytest.approx(12.0e-3) and peak[50] == pytest.approx(18.0e-3)


def test_code_ties_are_lsb_first_and_mode_is_one_for_50_ohm():
    assert deck.code_nodes(5, 4) == [deck.VDD, "0", deck.VDD, "0"]
    ties = deck.code_ties(deck.Codes(n=6, beta=64))
    assert [ties[f"n{index}"] for index in range(3)] == ["0", deck.VDD, deck.VDD]
    assert ties["beta6"] == deck.VDD and ties["beta0"] == "0"
    assert ties["mode"] == "0" and deck.code_ties(deck.DEFAULT_CODES[50])["mode"] == deck.VDD
    assert "trim0" not in ties and deck.code_ties(deck.Codes(trim=1), with_trim=True)["trim0"] == deck.VDD


def subckt_ports(path, name):
    subcircuit = netlist.parse([path.read_text()])[name]
    return subcircuit.ports


def test_port_lists_match_the_spice_levels():
    assert subckt_ports(ROOT / "spice" / "tx_lane.spice", "tx_lane") == deck.TX_LANE_PORTS
    assert subckt_ports(ROOT / "spice" / "tx_driver.spice", "tx_driver") == deck.TX_DRIVER_PORTS
    stand_ins = ROOT / "tests" / "cases" / "behavioural"
    assert subckt_ports(stand_ins / "tx_driver.spice", "tx_driver") == deck.TX_DRIVER_PORTS
    assert subckt_ports(stand_ins / "cal_path.spice", "cal_path") == deck.CAL_PATH_PORTS


def test_instance_refuses_a_missing_or_unknown_port():
    ports = ["a", "b", "vss"]
    assert deck.instance("x1", "cell", ports, {"a": "n1", "b": "n2", "vss": "0"}) == "x1 n1 n2 0 cell"
    with pytest.raises(ValueError):
        deck.instance("x1", "cell", ports, {"a": "n1", "vss": "0"})
    with pytest.raises(ValueError):
        deck.instance("x1", "cell", ports, {"a": "n1", "b": "n2", "c": "n3", "vss": "0"})


def test_lane_call_ties_codes_trim_and_supplies():
    words = lane.lane_call(deck.Codes(trim=65)).split()
    nodes = dict(zip(deck.TX_LANE_PORTS, words[1:-1]))
    assert words[0] == "xlane" and words[-1] == "tx_lane" and len(words) == len(deck.TX_LANE_PORTS) + 2
    assert nodes["trim0"] == deck.VDD and nodes["trim6"] == deck.VDD and nodes["trim1"] == "0"
    assert nodes["cal_short"] == "0" and nodes["vcc"] == deck.VCC and nodes["vss"] == "0"
    assert nodes["cmp_clk"] == "cmp_clk" and nodes["d31"] == "d31"


def run_deck(folder, lines):
    path = folder / "deck.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()
            if line.count("=") == 1 and line.split("=")[0].strip() in ("rise1", "fall1", "rise2", "low")}


def test_clock_source_has_pulse_timing(tmp_path):
    lines = ["clock source", ".param vcc=2.5"]
    lines += deck.clock_source("ck", "ck", "{vcc-0.4}", "{vcc}", 200e-12, 30e-12, 25e-12, 0.49, ohms=50)
    lines += ["rload ck 0 1meg", ".control", "tran 0.5p 0.6n", "meas tran rise1 when v(ck)=2.3 rise=1",
              "meas tran fall1 when v(ck)=2.3 fall=1", "meas tran rise2 when v(ck)=2.3 rise=2",
              "meas tran low find v(ck) at=20p", ".endc"]
    found = run_deck(tmp_path, lines)
    assert found["rise1"] == pytest.approx(42.5e-12, abs=0.5e-12)
    assert found["fall1"] == pytest.approx(30e-12 + 98e-12 + 12.5e-12, abs=0.5e-12)
    assert found["rise2"] - found["rise1"] == pytest.approx(200e-12, abs=0.5e-12)
    assert found["low"] == pytest.approx(2.1, abs=1e-3)


def test_each_clock_samples_the_middle_of_the_stage_before():
    timing = lane.Timing(bus=10e-12, ck312=100e-12, ck625=80e-12, ck1=30e-12, ck2=20e-12, ck5=10e-12)
    edges = timing.rising_edges()
    bus_change = lane.BUS_START + 10e-12
    assert edges["ck312"] == pytest.approx(bus_change + 1.6e-9)
    assert edges["ck625"] == pytest.approx((edges["ck312"] + 100e-12 + 0.8e-9) % 1.6e-9)
    assert edges["ck5"] == pytest.approx((edges["ck2"] + 20e-12 + 0.1e-9) % 0.2e-9)


def test_prbs7_and_bus_layout():
    bits = prbs(7, 254)
    assert bits[:127].sum() == 64
    assert np.array_equal(bits[:127], bits[127:])
    words = bus_words(np.arange(64) % 2)
    assert words.shape == (2, 32)
    assert words[1, 0] == 0 and words[0, 31] == 1


# flattening

HIERARCHY = """
.subckt pair a b tail vcc vss
xq1 a b tail vss npn13G2 Nx=2
xm1 tail a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt top in out vcc vss
x1 out in inner vcc vss pair
.ends
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = netlist.flatten(netlist.parse([HIERARCHY]), "xtop n1 n2 vcc 0 top")
    assert [device.path for device in devices] == ["xtop.x1.xq1", "xtop.x1.xm1"]
    assert devices[0].nodes == {"c": "n2", "b": "n1", "e": "xtop.inner", "bn": "0"}
    assert devices[1].nodes["d"] == "xtop.inner"


def test_flatten_refuses_a_wrong_port_count():
    with pytest.raises(ValueError):
        netlist.flatten(netlist.parse([HIERARCHY]), "xtop n1 n2 vcc top")


# safe-operating checks

def test_violations_count_devices_over_their_limits():
    devices = netlist.flatten(netlist.parse([HIERARCHY]), "xtop n1 n2 vcc 0 top")
    checks = [(index, name) for index, device in enumerate(devices) for name, _expression, _limit in soa.checks(device)]
    values = {check: 0.5 for check in checks}
    values[0, "ce"] = 1.7
    values[1, "ds"] = 1.61
    log = "\n".join(f"soa {index} {name} {value}" for (index, name), value in values.items())
    over = soa.violations(log, devices)
    assert set(over) == {"xtop.x1.xq1", "xtop.x1.xm1"}

    values[0, "ce"], values[1, "ds"] = 1.59, 1.6
    log = "\n".join(f"soa {index} {name} {value}" for (index, name), value in values.items())
    assert soa.violations(log, devices) == {}


def test_a_missing_check_fails():
    devices = netlist.flatten(netlist.parse([HIERARCHY]), "xtop n1 n2 vcc 0 top")
    with pytest.raises(ValueError):
        soa.violations("soa 0 ce 1.0\n", devices)


def write_raw(path, vectors, points=None, flags="real"):
    names = list(vectors)
    points = points if points is not None else len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    values = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())
    return path


def soa_vectors(devices, level=0.5):
    """Every vector the checks of devices read, at one level, with time from 0 to 9."""
    vectors = {"time": np.arange(10.0)}
    for device in devices:
        for node in device.nodes.values():
            if node not in netlist.GLOBAL_NODES:
                vectors[f"v({node})"] = np.full(10, level)
        if device.model.startswith("npn"):
            vectors[f"i({soa.collector_current(device)})"] = np.full(10, 1e-3)
    return vectors


@pytest.mark.parametrize("late", [True, False])
def test_violations_in_a_raw_file(tmp_path, late):
    devices = netlist.flatten(netlist.parse([HIERARCHY]), "xtop n1 n2 vcc 0 top")
    vectors = soa_vectors(devices)
    # n2 is xq1's collector and xm1's gate: 1.7 V to their emitter and source, early or late in the run
    step = 7 if late else 2
    vectors["v(n2)"] = vectors["v(n2)"].copy()
    vectors["v(n2)"][step] = 2.2
    table = soa.read_raw(write_raw(tmp_path / "run.raw", vectors))
    over = soa.violations_in(table, devices, table["time"] >= 5)
    assert set(over) == ({"xtop.x1.xq1", "xtop.x1.xm1"} if late else set())
    assert soa.worst_values(table, devices, table["time"] >= 0)[0, "ce"] == pytest.approx(1.7)


def test_a_device_off_is_not_held_to_vce_max(tmp_path):
    devices = netlist.flatten(netlist.parse([HIERARCHY]), "xtop n1 n2 vcc 0 top")
    vectors = soa_vectors(devices)
    vectors["v(n2)"] = np.full(10, 2.2)
    vectors["i(@q.xtop.x1.xq1.qnpn13g2[ic])"] = np.full(10, 1e-9)
    table = soa.read_raw(write_raw(tmp_path / "run.raw", vectors))
    assert soa.worst_values(table, devices, table["time"] >= 0)[0, "ce"] == 0
    assert soa.worst_values(table, devices, table["time"] >= 0)[0, "bc"] == pytest.approx(1.7)


def test_a_missing_vector_or_a_broken_raw_file_fails(tmp_path):
    devices = netlist.flatten(netlist.parse([HIERARCHY]), "xtop n1 n2 vcc 0 top")
    vectors = soa_vectors(devices)
    del vectors["v(xtop.inner)"]
    table = soa.read_raw(write_raw(tmp_path / "run.raw", vectors))
    with pytest.raises(ValueError):
        soa.violations_in(table, devices, table["time"] >= 0)
    with pytest.raises(ValueError):
        soa.violations_in(table, [], table["time"] > 100)
    with pytest.raises(ValueError):
        soa.read_raw(write_raw(tmp_path / "short.raw", soa_vectors(devices), points=20))
    with pytest.raises(ValueError):
        soa.read_raw(write_raw(tmp_path / "complex.raw", soa_vectors(devices), flags="complex"))
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 1\n")
    with pytest.raises(ValueError):
        soa.read_raw(tmp_path / "text.raw")


def test_read_raw_reads_what_ngspice_writes(tmp_path):
    deck = ["raw file", "v1 a 0 pwl(0 0 1n 1)", "r1 a b 1k", "r2 b 0 3k", ".control", "tran 10p 1n",
            "set filetype=binary", f"write {tmp_path / 'run.raw'}", ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", str(tmp_path / "run.sp")], capture_output=True, cwd=tmp_path, timeout=60, check=True)
    table = soa.read_raw(tmp_path / "run.raw")
    assert table["v(b)"] == pytest.approx(0.75 * table["v(a)"], abs=1e-9)
    assert table["time"][-1] == pytest.approx(1e-9)


def test_npn13g2v_has_the_wider_collector_limit():
    fast = netlist.Device("x1", "npn13g2v", {"c": "a", "b": "b", "e": "e", "bn": "0"})
    assert [limit for name, _expression, limit in soa.checks(fast) if name == "ce"] == [2.2]


# settled termination, codes from a caller, model hook

DRIVER = """
.subckt out_stage sdo rep tail75 tail50 vss
xq1 sdo sdo tail75 vss npn13G2v Nx=2
xq2 sdo sdo tail50 vss npn13G2v Nx=2
.ends
.subckt cgm_bias iunit istand vcc vss
xm1 iunit g vcc vcc sg13_hv_pmos w=1u l=1u
.ends
.subckt zdac iunit tail75 tail50 vss
xqr iunit iunit vss vss npn13G2v Nx=1
xq75a tail75 iunit vss vss npn13G2v Nx=1
xq75b tail75 iunit vss vss npn13G2v Nx=1
xq50 tail50 iunit vss vss npn13G2v Nx=1
.ends
.subckt driver sdo rep vcc vss
xout sdo rep t75 t50 vss out_stage
xcgm iu rep vcc vss cgm_bias
xz iu t75 t50 vss zdac
.ends
"""


def driver_devices():
    return netlist.flatten(netlist.parse([DRIVER]), "xdrv sdo rep vcc 0 driver", cells=["out_stage", "cgm_bias"])


def test_settling_probes_follow_the_mode():
    found = driver_devices()
    probes = lane.settling_probes(found, deck.Codes(mode=0))
    assert probes.tail == ["@q.xdrv.xz.xq75a.qnpn13g2v[ic]", "@q.xdrv.xz.xq75b.qnpn13g2v[ic]"]
    assert probes.unit == ["@q.xdrv.xz.xqr.qnpn13g2v[ic]"]
    assert lane.settling_probes(found, deck.DEFAULT_CODES[50]).tail == ["@q.xdrv.xz.xq50.qnpn13g2v[ic]"]


def test_settling_probes_need_the_tail_devices():
    found = [device for device in driver_devices() if "xq75" not in device.path]
    with pytest.raises(SystemExit):
        lane.settling_probes(found, deck.Codes(mode=0))
    with pytest.raises(SystemExit):
        lane.settling_probes([device for device in driver_devices() if device.model != "cgm_bias"], deck.Codes())


def test_termination_error_against_n_units():
    unit = np.full(50, 30e-6)
    assert lane.termination_error_pct(np.full(50, 108 * 30e-6 * 0.97), unit, 108) == pytest.approx(-3.0)
    assert lane.termination_error_pct(np.full(50, 108 * 30e-6 * 1.04), unit, 108) == pytest.approx(4.0)
    assert lane.termination_error_pct(np.full(50, 1e-6), unit, 108) == pytest.approx(-99.97, abs=0.01)
    with pytest.raises(lane.eye.MeasurementError):
        lane.termination_error_pct(np.full(50, 3e-3), np.zeros(50), 108)
    with pytest.raises(lane.eye.MeasurementError):
        lane.termination_error_pct(np.array([3e-3, np.nan]), unit[:2], 108)


# replica against the pad

def tap_drop(bits, first, swing, taps=(1.0, -0.15, -0.1), delay=0.0, edge=30e-12):
    """Drop of an FFE stream whose UI k from first carries bits[k] on the main tap, with exponential edges."""
    time = np.arange(first - 40 * deck.UI, first + (len(bits) - 40) * deck.UI, 2e-12)
    slot = np.floor((time - first - delay) / deck.UI).astype(int)
    held = np.zeros_like(time)
    for weight, lag in zip(taps, (0, -1, 1)):
        held += weight * np.asarray(bits, dtype=float)[np.clip(slot - lag, 0, len(bits) - 1)]
    drop = np.empty_like(held)
    drop[0] = held[0]
    alpha = 1 - np.exp(-np.diff(time) / edge)
    for index in range(1, len(time)):
        drop[index] = drop[index - 1] + alpha[index - 1] * (held[index] - drop[index - 1])
    return time, swing * drop


def pad_and_replica(gain, reflection=0.1, drift=0.04):
    """A clean drop, SDO as the clean drop with a late echo and a drift, and REP as gain times the clean drop."""
    bits = prbs(7, 400)
    first = 40 * deck.UI
    time, clean = tap_drop(bits, first, 0.4, delay=20e-12)
    echo = reflection * np.interp(time - 57 * deck.UI, time, clean, left=clean[0])
    sdo = 0.3 + clean + echo + drift * (time - time[0]) / (time[-1] - time[0])
    rep = 0.1 + gain * clean
    return time, sdo, rep, bits, first


def gains(time, sdo, rep, bits, first):
    return [lane.data_gain(time, node, bits, 80, first + 80 * deck.UI, 256) for node in (sdo, rep)]


def test_data_gain_is_the_drop_for_a_steady_one():
    bits = prbs(7, 400)
    time, drop = tap_drop(bits, 40 * deck.UI, 0.4, taps=(1.0, 0.0, 0.0))
    assert lane.data_gain(time, drop, bits, 40, 80 * deck.UI, 256) == pytest.approx(0.4, rel=0.005)
    time, drop = tap_drop(bits, 40 * deck.UI, 0.4, delay=37e-12)
    assert lane.data_gain(time, drop, bits, 40, 80 * deck.UI, 256) == pytest.approx(0.4 * 0.75, rel=0.005)


@pytest.mark.parametrize("gain", [0.9, 1.0, 1.04, 2.0, -1.0])
def test_replica_error_is_the_gain_less_one_through_echo_and_drift(gain):
    sdo_gain, rep_gain = gains(*pad_and_replica(gain))
    assert 1 + lane.replica_error_pct(sdo_gain, rep_gain) / 100 == pytest.approx(gain, rel=0.01)


def test_replica_error_takes_rep_over_sdo():
    time, sdo, rep, bits, first = pad_and_replica(0.8, reflection=0.0, drift=0.0)
    sdo_gain, rep_gain = gains(time, sdo, rep, bits, first)
    assert lane.replica_error_pct(rep_gain, sdo_gain) == pytest.approx(25.0, abs=0.3)


def test_replica_error_refuses_missing_or_garbled_input():
    time, sdo, rep, bits, first = pad_and_replica(1.0)
    start = first + 40 * deck.UI
    garbled = sdo.copy()
    garbled[5000] = np.nan
    bad_bits = bits.copy()
    bad_bits[60] = 2
    for arguments in [(time, None, bits, 40, start, 256), (time, sdo[:-1], bits, 40, start, 256),
                      (time, garbled, bits, 40, start, 256), (time, sdo, None, 40, start, 256),
                      (time, sdo, bad_bits, 40, start, 256), (time, sdo, bits, 40, start, 400),
                      (time, sdo, bits, 40, start, 20), (time, sdo, bits, 1, start, 256),
                      (time, sdo, bits[:200], 40, start, 256), (time, np.full_like(sdo, 0.3), np.zeros_like(bits), 40, start, 256)]:
        with pytest.raises(lane.eye.MeasurementError):
            lane.data_gain(*arguments)
    with pytest.raises(lane.eye.MeasurementError):
        lane.replica_error_pct(lane.data_gain(time, np.full_like(sdo, 0.3), bits, 40, start, 256), 0.4)
    with pytest.raises(lane.eye.MeasurementError):
        lane.replica_error_pct(0.4, float("nan"))


def test_standing_offset_is_sdo_less_rep_and_follows_a_drift():
    time, sdo, rep, bits, first = pad_and_replica(1.0, reflection=0.0, drift=0.0)
    start = first + 80 * deck.UI
    assert lane.standing_offset(time, sdo, rep, start, 256) == pytest.approx(0.2, abs=1e-4)
    assert lane.standing_offset(time, rep, sdo, start, 256) == pytest.approx(-0.2, abs=1e-4)
    time, sdo, rep, bits, first = pad_and_replica(1.0, reflection=0.0, drift=0.04)
    halves = [lane.standing_offset(time, sdo, rep, start + bit * deck.UI, 128) for bit in (0, 128)]
    assert halves[1] - halves[0] == pytest.approx(0.04 * 128 / 400, rel=0.01)


def test_standing_offset_refuses_missing_or_garbled_input():
    time, sdo, rep, bits, first = pad_and_replica(1.0)
    start = first + 80 * deck.UI
    garbled = sdo.copy()
    garbled[5000] = np.nan
    for arguments in [(time, None, rep, start, 256), (time, sdo[:-1], rep, start, 256), (time, garbled, rep, start, 256),
                      (time, sdo, rep, start, 400)]:
        with pytest.raises(lane.eye.MeasurementError):
            lane.standing_offset(*arguments)


@pytest.mark.parametrize("model, expected", [(110.0, 10.0), (90.0, 10.0), (100.0, 0.0), (200.0, 100.0)])
def test_model_error_is_relative_to_the_transistors(model, expected):
    assert lane.model_error_pct(model, 100.0) == pytest.approx(expected)


def test_model_error_needs_a_transistor_eye():
    with pytest.raises(lane.eye.MeasurementError):
        lane.model_error_pct(100.0, 0.0)
    with pytest.raises(lane.eye.MeasurementError):
        lane.model_error_pct(float("nan"), 100.0)


def test_codes_come_from_defaults_file_and_command_line(tmp_path):
    table = tmp_path / "codes.json"
    table.write_text('{"n": 101, "beta": 80, "trim": 70, "rmain": 640}')
    codes = lane.chosen_codes(lane.parse(["--codes", str(table), "--n", "99"]), "typ")
    assert (codes.n, codes.beta, codes.trim, codes.main, codes.values()["rmain"]) == (99, 80, 70, deck.DEFAULT_CODES[75].main, 640)
    assert lane.chosen_codes(lane.parse(["--cable", "50"]), "typ") == deck.DEFAULT_CODES[50]


def test_register_rows_see_the_eye_only_at_the_register_set():
    figures = {"eye_height_mv": 104.5, "eye_width_ui": 0.81}
    main, pre, post = deck.FFE_REGISTERS[75]
    assert lane.register_figures(deck.Codes(main=main, pre=pre, post=post), figures) == {
        "register_eye_height_mv": 104.5, "register_eye_width_ui": 0.81}
    assert lane.register_figures(deck.Codes(main=main - 1, pre=pre, post=post), figures) == {}
    assert lane.register_figures(deck.Codes(main=main, pre=pre + 1, post=post), figures) == {}
    assert lane.register_figures(deck.Codes(main=main, pre=pre, post=post - 1), figures) == {}
    fifty = deck.FFE_REGISTERS[50]
    assert lane.register_figures(deck.Codes(mode=1, main=fifty[0], pre=fifty[1], post=fifty[2], n=165), figures) != {}
    assert lane.register_figures(deck.Codes(mode=1, main=main, pre=pre, post=post, n=165), figures) == {}


def codes_hook(corner, cable):
    return {"n": 120 if corner == "slow" else 100, "mode": 0 if cable == 75 else 1}


def test_codes_from_a_hook():
    codes = lane.chosen_codes(lane.parse(["--codes-from", "tests.test_lane_bench:codes_hook"]), "slow")
    assert codes.n == 120


def test_garbled_or_mismatched_codes_are_refused(tmp_path):
    table = tmp_path / "codes.json"
    table.write_text('{"delta": 10}')
    with pytest.raises(SystemExit):
        lane.chosen_codes(lane.parse(["--codes", str(table)]), "typ")
    table.write_text('{"mode": 1}')
    with pytest.raises(SystemExit):
        lane.chosen_codes(lane.parse(["--codes", str(table)]), "typ")
    table.write_text('{"n": 1')
    with pytest.raises(ValueError):
        lane.chosen_codes(lane.parse(["--codes", str(table)]), "typ")
    with pytest.raises(SystemExit):
        lane.load_hook("txlane.lane")


def test_control_saves_only_what_is_read():
    found = driver_devices()
    devices = [device for device in found if device.model in netlist.DEVICES]
    settling = lane.settling_probes(found, deck.Codes())
    lines = lane.control(devices, 40e-9, lane.TRANSISTOR_PROBES, settling, {"waves": "waves.txt", "raw": "lane.raw"}, 0.0)
    saves = " ".join(line for line in lines if line.startswith(".save")).split()
    assert "all" not in saves
    assert "v(xdrv.t75)" in saves and "@q.xdrv.xz.xq50.qnpn13g2v[ic]" in saves and "v(xlane.xdrv.dmain_p)" in saves
    assert all(vector in saves for vector in settling.tail + settling.unit + ["v(rx)", "i(vvcc)"])


# behavioural lane

def header(folder):
    lines = [f".lib {KIT}/models/corner{name}.lib {section}" for name, section in
             (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", "dio_tt"))]
    lines += [".temp 25", ".param vdd=1.2", ".param vcc=2.5"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    return folder / "header.spice"


def model_hook(codes, corner):
    return 80.0 if (codes.n, corner) == (108, "typ") else float("nan")


def start_lane(folder, root=ROOT, extra=()):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_VCC="2.5", SIGNOFF_VDD="1.2", PDK="ihp-sg13g2",
                       PYTHONPATH=str(root))
    command = [sys.executable, "-m", "txlane.lane", "--behavioural", "all", "--header", str(header(folder)),
               "--folder", str(folder), "--bits", "256", *extra]
    return subprocess.Popen(command, cwd=root, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(process):
    output, _ = process.communicate(timeout=1800)
    names = ("bits", "bit_errors", "eye_height_mv", "eye_width_ui", "tap_errors", "soa_violations", "model_error_pct")
    values = {f"lane.{line.split('=')[0].strip()}": float(line.split("=")[1]) for line in output.splitlines()
              if line.split("=")[0].strip() in names}
    return process.returncode, output, values


def test_behavioural_lane_carries_the_prbs_and_a_wiring_slip_is_caught(tmp_path):
    clean = tmp_path / "clean"
    clean.mkdir()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    stand_in = copy / "tests" / "cases" / "behavioural" / "mux8to2.spice"
    text = stand_in.read_text()
    assert "xe s4_0 s4_2 c2 e stage2" in text
    stand_in.write_text(text.replace("xe s4_0 s4_2 c2 e stage2", "xe s4_2 s4_0 c2 e stage2"))
    slipped = tmp_path / "slipped"
    slipped.mkdir()

    runs = [start_lane(clean, extra=["--model-eye", "tests.test_lane_bench:model_hook"]), start_lane(slipped, copy)]
    (status, output, good), (bad_status, bad_output, bad) = finish(runs[0]), finish(runs[1])

    assert status == 0, output
    assert good["lane.bits"] >= 256
    assert good["lane.bit_errors"] == 0
    assert good["lane.tap_errors"] == 0
    assert good["lane.eye_height_mv"] > 50
    assert good["lane.model_error_pct"] == pytest.approx(100 * abs(80 - good["lane.eye_height_mv"]) / good["lane.eye_height_mv"], abs=0.01)
    if bad_status:
        assert "lane:" in bad_output or "MeasurementError" in bad_output, bad_output
    else:
        assert bad["lane.bit_errors"] > 20, bad_output


def test_garbled_bits_give_a_lag_and_errors_not_a_stop():
    sent = prbs(7, 600)
    received = np.zeros(400, dtype=int)
    received[::2] = 1
    lag = lane.lag_of(received, sent, range(0, 127))
    assert 0 <= lag < 127
    assert lane.eye.count_errors(received, sent, lag).errors > 100

    assert lane.lag_of(sent[10:410].copy(), sent, range(0, 127)) == 117


# retiming bench

def tap_waves(bits, lag, starts, centre=50e-12, shifts=None):
    """Differential tap waves whose row k, from starts[k], carries bits[k - lag + shift], crossing half a UI from centre."""
    shifts = shifts or {"pre": 1, "main": 0, "post": -1}
    time = np.arange(starts[0] - 2 * deck.UI, starts[-1] + 3 * deck.UI, 1e-12)
    row = np.searchsorted(starts, time - centre + deck.UI / 2, side="right") - 1
    waves = {}
    for tap, shift in shifts.items():
        square = np.where(np.asarray(bits)[np.clip(row - lag + shift, 0, len(bits) - 1)] == 1, 0.3, -0.3)
        waves[tap] = np.convolve(square, np.ones(31) / 31, mode="same")
    return time, waves


def uniform_rows(count=40, first=3.6e-9):
    return first + np.arange(count) * deck.UI


def test_retime_reads_phase_lag_and_clean_taps():
    bits = prbs(7, 200)
    starts = uniform_rows()
    time, waves = tap_waves(bits, -20, starts, centre=30e-12)
    reading = retime.nominal_reading(time, waves, starts[:16], bits)
    assert reading.lag == -20
    assert reading.phase == pytest.approx(30e-12, abs=3e-12)
    assert retime.row_errors(time, waves, starts, reading, bits).sum() == 0


@pytest.mark.parametrize("shifts", [{"pre": -1, "main": 0, "post": 1}, {"pre": 1, "main": 0, "post": 1},
                                    {"pre": 3, "main": 2, "post": 1}])
def test_retime_counts_taps_off_their_bits(shifts):
    bits = prbs(7, 200)
    starts = uniform_rows()
    time, slipped = tap_waves(bits, -20, starts, shifts=shifts)
    assert retime.row_errors(time, slipped, starts, retime.Reading(50e-12, -20), bits).sum() > 5


def test_retime_refuses_garbled_waves_and_counts_lost_bits_as_errors():
    bits = prbs(7, 200)
    starts = uniform_rows()
    time, waves = tap_waves(bits, -20, starts)
    waves["post"] = waves["post"].copy()
    waves["post"][300] = np.nan
    with pytest.raises(lane.eye.MeasurementError):
        retime.row_errors(time, waves, starts, retime.Reading(50e-12, -20), bits)
    time, waves = tap_waves(bits, -20, starts)
    wrong = retime.row_errors(time, waves, starts, retime.Reading(50e-12, -190), bits)
    index = np.arange(-1, len(starts) + 1) + 190
    lost = ((index >= len(bits))[2:] | (index >= len(bits))[1:-1] | (index >= len(bits))[:-2])
    assert lost.any() and np.all(wrong[lost] == 3)


def test_rows_follow_the_drifting_clock():
    edges = retime.Bench(None, None, None).edges
    starts = retime.row_starts(edges, 120)
    start = retime.drift_start(edges)
    before, after = np.diff(starts[starts < start]), np.diff(starts[starts > start + deck.UI])
    assert before == pytest.approx(deck.UI)
    assert after == pytest.approx(deck.UI / 0.99)
    assert retime.offsets(edges, [start + 50 * deck.UI])[0] == pytest.approx(50e-12)
    assert retime.offsets(edges, [start - deck.UI])[0] == 0


def sweep_rows(late_row, right_row, count=240):
    """Rows wrong at the nominal lag from late_row on, and wrong at the slipped lag until right_row."""
    wrong, slipped = np.zeros(count, dtype=int), np.ones(count, dtype=int)
    wrong[3] = 2
    wrong[late_row:] = 1
    wrong[late_row + 3:late_row + 4] = 0
    slipped[right_row:] = 0
    slipped[right_row - 4] = 0
    return wrong, slipped


@pytest.mark.parametrize("late_row, right_row", [(60, 160), (150, 170)])
def test_margins_from_the_slip_and_the_recovery(late_row, right_row):
    edges = retime.Bench(None, None, None).edges
    starts = retime.row_starts(edges, 240)
    wrong, slipped = sweep_rows(late_row, right_row)
    late, early = retime.margins(edges, starts, wrong, slipped)
    assert late == pytest.approx(retime.offsets(edges, [starts[late_row] - retime.PIPELINE])[0])
    assert early == pytest.approx(retime.SWEEP - retime.offsets(edges, [starts[right_row]])[0])
    assert 0 < late < retime.SWEEP and 0 < early < retime.SWEEP


def test_margins_without_a_slip_or_a_recovery():
    edges = retime.Bench(None, None, None).edges
    starts = retime.row_starts(edges, 240)
    assert retime.margins(edges, starts, np.zeros(240, dtype=int), np.ones(240, dtype=int)) == (retime.SWEEP, 0.0)
    wrong, slipped = sweep_rows(60, 240)
    assert retime.margins(edges, starts, wrong, slipped)[1] == 0.0


def test_drifting_clock_source_moves_its_edges(tmp_path):
    lines = ["drifting clock", ".param vcc=2.5"]
    lines += deck.clock_source("ck", "ck", "{vcc-0.4}", "{vcc}", 200e-12, 30e-12, 25e-12, 0.5, ohms=50, drift=(1e-9, 0.01))
    lines += ["rload ck 0 1meg", ".control", "tran 0.5p 4n", "meas tran rise1 when v(ck)=2.3 rise=3",
              "meas tran rise2 when v(ck)=2.3 rise=18", ".endc"]
    found = run_deck(tmp_path, lines)
    assert found["rise1"] == pytest.approx(30e-12 + 12.5e-12 + 2 * 200e-12, abs=0.5e-12)
    assert found["rise2"] == pytest.approx((17 * 200e-12 + 42.5e-12 - 0.01 * 1e-9) / 0.99, abs=0.5e-12)


@pytest.mark.parametrize("closed_from, closed_to, centre", [(70, 91, 30), (90, 111, 50), (5, 16, 60)])
def test_eye_centre_is_half_a_ui_from_the_crossing(closed_from, closed_to, centre):
    opening = np.full(100, 0.3)
    opening[np.arange(closed_from, closed_to) % 100] = 0.02
    opening[(closed_from + closed_to) // 2 % 100] = 0.0
    assert retime.eye_centre(opening) == pytest.approx(centre)


def test_rows_of_the_early_run_come_faster():
    edges = retime.Bench(None, None, None).edges
    starts = retime.row_starts(edges, 120, -1)
    assert np.diff(starts[starts > retime.drift_start(edges) + deck.UI]) == pytest.approx(deck.UI / 1.01)


def stub_sweeps(monkeypatch, runs):
    """retime.sweep answers from runs by direction; the calls made are recorded."""
    calls = []

    def sweep(_bench, direction, reach=retime.SWEEP):
        calls.append((direction, round(reach * 1e12)))
        return runs[direction]

    monkeypatch.setattr(retime, "sweep", sweep)
    return calls


def sweep_of(late_row, right_row, complete, errors=0, direction=1):
    edges = retime.Bench(None, None, None).edges
    wrong, slipped = sweep_rows(late_row, right_row)
    wrong[3] = errors
    return retime.Sweep(errors, retime.row_starts(edges, 240, direction), wrong, slipped, complete)


def test_a_complete_late_run_gives_both_edges(monkeypatch):
    late_run = sweep_of(80, 160, True)
    calls = stub_sweeps(monkeypatch, {1: late_run})
    figures = retime.run(retime.Bench(None, None, None))
    late, early = retime.margins(retime.Bench(None, None, None).edges, late_run.starts, late_run.wrong, late_run.slipped)
    assert calls == [(1, 200)]
    assert figures["tap_errors"] == 0
    assert (figures["late_margin_ps"], figures["early_margin_ps"]) == pytest.approx((1e12 * late, 1e12 * early))
    assert figures["margin_ps"] == pytest.approx(1e12 * (late + early))
    assert 40 < figures["late_margin_ps"] < 50 and 65 < figures["early_margin_ps"] < 75


def test_a_stopped_late_run_takes_the_early_edge_from_a_second_run(monkeypatch):
    calls = stub_sweeps(monkeypatch, {1: sweep_of(60, 240, False), -1: sweep_of(100, 240, False, direction=-1)})
    figures = retime.run(retime.Bench(None, None, None))
    assert calls[0] == (1, 200) and calls[1][0] == -1
    assert calls[1][1] == round(200 - figures["late_margin_ps"] + 20)
    assert 20 < figures["late_margin_ps"] < 30
    assert 60 < figures["early_margin_ps"] < 70


def test_runs_that_stop_before_going_wrong_fail(monkeypatch):
    stub_sweeps(monkeypatch, {1: sweep_of(60, 240, False), -1: sweep_of(240, 240, False, direction=-1)})
    with pytest.raises(SystemExit):
        retime.run(retime.Bench(None, None, None))


def test_nominal_errors_collapse_the_margin(monkeypatch):
    calls = stub_sweeps(monkeypatch, {1: sweep_of(60, 160, True, errors=4)})
    figures = retime.run(retime.Bench(None, None, None))
    assert calls == [(1, 200)] and figures["tap_errors"] == 4 and figures["margin_ps"] == 0


def test_retime_needs_its_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt cml_latch d dn ck ckn q qn vcc vss vbn\n.ends\n")
    with pytest.raises(SystemExit, match="cml_conv"):
        retime.main(["--header", str(header), "--netlist", str(cells), "--folder", str(tmp_path)])


def test_model_hook_gives_a_height_or_a_mapping_with_one():
    assert lane.model_figures(110.0, 100.0) == {"model_eye_height_mv": 110.0, "model_error_pct": pytest.approx(10.0)}
    found = lane.model_figures({"model_eye_height_mv": 90.0, "ideal_eye_height_mv": 130.0}, 100.0)
    assert found["model_error_pct"] == pytest.approx(10.0) and found["ideal_eye_height_mv"] == 130.0
    with pytest.raises(lane.eye.MeasurementError):
        lane.model_figures({"ideal_eye_height_mv": 130.0}, 100.0)
