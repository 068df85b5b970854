"""The lane bench's own logic: codes, clock phases, flattening, safe-operating checks, and a behavioural lane."""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from txlane import lane, netlist, soa
from txlane.prbs import bus_words, prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# codes and clocks

def test_replica_codes_follow_the_termination_code():
    codes = lane.Codes(main=86, pre=0, post=0, n=107, delta=5)
    assert codes.replica(86) == round(8 * 86 * 128 / 107) == 823
    assert codes.replica(0) == 0
    assert codes.termination == 112
    assert lane.Codes(main=127, n=64).replica(127) == 2032
    assert lane.Codes(main=127, n=60).replica(127) == 2047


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


def test_code_ties_are_lsb_first():
    assert lane.code_nodes(5, 4) == [lane.VDD, "0", lane.VDD, "0"]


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


def test_npn13g2v_has_the_wider_collector_limit():
    fast = netlist.Device("x1", "npn13g2v", {"c": "a", "b": "b", "e": "e", "bn": "0"})
    assert [limit for name, _expression, limit in soa.checks(fast) if name == "ce"] == [2.2]


# behavioural lane

def header(folder):
    lines = [f".lib {KIT}/models/corner{name}.lib {section}" for name, section in
             (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", "dio_tt"))]
    lines += [".temp 25", ".param vdd=1.2", ".param vcc=2.5"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    return folder / "header.spice"


def start_lane(folder, root=ROOT):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_VCC="2.5", SIGNOFF_VDD="1.2", PDK="ihp-sg13g2",
                       PYTHONPATH=str(root))
    command = [sys.executable, "-m", "txlane.lane", "--behavioural", "all", "--header", str(header(folder)),
               "--folder", str(folder), "--bits", "256"]
    return subprocess.Popen(command, cwd=root, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def finish(process):
    output, _ = process.communicate(timeout=1800)
    names = ("bits", "bit_errors", "eye_height_mv", "eye_width_ui", "tap_errors", "soa_violations")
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

    runs = [start_lane(clean), start_lane(slipped, copy)]
    (status, output, good), (bad_status, bad_output, bad) = finish(runs[0]), finish(runs[1])

    assert status == 0, output
    assert good["lane.bits"] >= 256
    assert good["lane.bit_errors"] == 0
    assert good["lane.tap_errors"] == 0
    assert good["lane.eye_height_mv"] > 50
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
