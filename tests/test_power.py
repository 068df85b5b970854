"""The power bench's meters, averages and table."""

import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from txlane import power
from txlane.deck import UI, VCC, VDD

LEVEL = """* two blocks
.include pad_coil.spice
.subckt pair a b vcc vdd vss
x1 a n1 vcc vss load r=1k
x2 b vdd vcc
+ vss twin
xw n1 vss cparasitic c=5f
.ends pair
"""


# meters

def test_every_supply_pin_gets_its_own_meter():
    lines, meters = power.metered_level(LEVEL, "pair", "xtop", pathlib.Path("/project/spice"))
    assert ".include /project/spice/pad_coil.spice" in lines
    assert "x1 a n1 vcc_x1 vss load r=1k" in lines
    assert "rmeter_x1_vcc vcc vcc_x1 1m" in lines
    assert "x2 b vdd_x2 vcc_x2 vss twin" in lines
    assert "xw n1 vss cparasitic c=5f" in lines
    assert [(meter.element, meter.block, meter.supply, meter.vector) for meter in meters] == [
        ("x1", "load", "vcc", "@r.xtop.rmeter_x1_vcc[i]"),
        ("x2", "twin", "vcc", "@r.xtop.rmeter_x2_vcc[i]"),
        ("x2", "twin", "vdd", "@r.xtop.rmeter_x2_vdd[i]"),
    ]


def test_top_level_meters_skip_the_sources_and_the_metered_levels():
    lines = [f"vvcc {VCC} 0 {{vcc}}", f"iref {VDD} iref 100u", f"rrx rx {VCC} 75", f"xlane a {VCC} {VDD} 0 tx_lane",
             "* a comment", "", ".options klu"]
    out, meters = power.metered_lines(lines, {"vcc": VCC, "vdd": VDD}, "", skip=("vvcc",))
    assert out[0] == lines[0] and f"xlane a {VCC} {VDD} 0 tx_lane" in out
    assert "rrx rx vcc_rrx 75" in out and f"rmeter_rrx_vcc {VCC} vcc_rrx 1m" in out
    assert "iref vdd_iref iref 100u" in out
    assert {meter.vector for meter in meters} == {"@rmeter_iref_vdd[i]", "@rmeter_rrx_vcc[i]"}


def test_a_source_on_a_supply_cannot_go_unmetered():
    with pytest.raises(power.PowerError, match="bx"):
        power.metered_lines([f"bx {VCC} 0 i=1m"], {"vcc": VCC, "vdd": VDD}, "")
    with pytest.raises(power.PowerError, match="no subcircuit"):
        power.metered_level(LEVEL, "tx_driver", "xlane.xdrv", pathlib.Path("."))


# averages

def test_the_mean_is_weighted_by_time():
    # 1 mA for 9 ns in few samples, 10 mA for 1 ns in many: 1.9 mA, where the sample mean gives about 8.5 mA
    time = np.concatenate([[0.0, 9e-9], np.linspace(9e-9 + 1e-12, 10e-9, 50)])
    current = np.concatenate([[1e-3, 1e-3], np.full(50, 10e-3)])
    assert power.time_mean(time, current, 0.0, 10e-9) == pytest.approx(1.9e-3, rel=2e-3)
    assert power.time_mean([0, 1, 2], [0, 2, 0], 0.5, 1.5) == pytest.approx(1.5)


def test_a_window_outside_the_run_or_a_broken_wave_fails():
    for time, values, first, last in (([0, 1e-9], [1, 1], 0, 2e-9), ([0, 1e-9], [1, np.nan], 0, 1e-9),
                                      ([1e-9, 0], [1, 1], 0, 1e-9), ([0], [1], 0, 1e-9), ([0, 1e-9], [1, 1], 1e-9, 0)):
        with pytest.raises(power.PowerError):
            power.time_mean(time, values, first, last)


def test_the_window_holds_whole_prbs7_periods():
    assert power.window(110, 30, 254) == pytest.approx((140 * UI, 394 * UI))
    assert power.window(110, 30, 300) == pytest.approx((186 * UI, 440 * UI))
    with pytest.raises(power.PowerError):
        power.window(110, 30, 100)


# blocks and table

def meters_and_table():
    meters = [power.Meter("x1", "cml_conv", "vcc", "i(a)"), power.Meter("x2", "cml_conv", "vcc", "i(b)"),
              power.Meter("x1", "cml_conv", "vdd", "i(c)"), power.Meter("xout", "out_stage", "vcc", "i(d)")]
    time = np.array([0.0, 1e-9])
    table = {"time": time, "i(a)": np.full(2, 2e-3), "i(b)": np.full(2, 2e-3), "i(c)": np.full(2, 1e-3),
             "i(d)": np.full(2, 10e-3), "i(vvcc)": np.full(2, -14e-3), "i(vvdd)": np.full(2, -1e-3)}
    return meters, table


def test_block_power_adds_each_blocks_pins_on_each_supply():
    meters, table = meters_and_table()
    volts = {"vcc": 2.5, "vdd": 1.2}
    found = power.block_power(table, meters, volts, 0, 1e-9)
    assert found["cml_conv"]["vcc"] == pytest.approx(10e-3)
    assert found["cml_conv"]["vdd"] == pytest.approx(1.2e-3)
    assert found["out_stage"] == pytest.approx({"vcc": 25e-3, "vdd": 0.0})
    # the bench's sources deliver current out of their positive node
    assert power.supply_power(table, volts, 0, 1e-9) == pytest.approx({"vcc": 35e-3, "vdd": 1.2e-3})
    rows = power.table_rows(found, meters)
    assert rows[0] == pytest.approx(("out_stage", 25.0, 0.0, 100 * 25 / 36.2))
    assert rows[1][0] == "cml_conv x 2" and rows[1][1:] == pytest.approx((10.0, 1.2, 100 * 11.2 / 36.2))
    text = power.rst_table(rows)
    assert "total" in text and "36.20" not in text and "35.00" in text and "1.20" in text
    assert "-0.00" not in power.rst_table([("tail_dac7", 0.0, -0.002, -0.001)])


def test_a_missing_meter_or_supply_vector_fails():
    meters, table = meters_and_table()
    del table["i(c)"]
    with pytest.raises(power.PowerError, match="i\\(c\\)"):
        power.block_power(table, meters, {"vcc": 2.5, "vdd": 1.2}, 0, 1e-9)
    del table["i(vvdd)"]
    with pytest.raises(power.PowerError, match="vvdd"):
        power.supply_power(table, {"vcc": 2.5, "vdd": 1.2}, 0, 1e-9)


def test_no_power_drawn_fails():
    with pytest.raises(power.PowerError):
        power.table_rows({"x": {"vcc": 0.0, "vdd": 0.0}}, [power.Meter("x1", "x", "vcc", "i(a)")])


# the meters in ngspice

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_meters_in_ngspice_add_up_to_the_supplies(tmp_path):
    level = """.subckt block a vcc vdd vss
x1 a vcc vss divider
r1 vdd vss 1.2k
.ends block
.subckt divider a top bottom
ra top a 1k
rb a bottom 1.5k
.ends divider
"""
    body, meters = power.metered_level(level, "block", "xtop", tmp_path)
    deck = ["meter test", *body, f"vvcc {VCC} 0 2.5", f"vvdd {VDD} 0 1.2", f"xtop a {VCC} {VDD} 0 block"]
    vectors = ["i(vvcc)", "i(vvdd)"] + [meter.vector for meter in meters]
    deck += [".control", "tran 1n 4n", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {tmp_path / 'out.txt'} " + " ".join(vectors), ".endc", ".end"]
    (tmp_path / "meter.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "meter.sp"], cwd=tmp_path, check=True, capture_output=True, env={**os.environ, "HOME": str(tmp_path)})
    from txlane import lane

    table = lane.read_table(tmp_path / "out.txt")
    volts = {"vcc": 2.5, "vdd": 1.2}
    found = power.block_power(table, meters, volts, 0, 4e-9)
    # divider: 2.5 V over 2.5 kohm, 2.5 mW; r1: 1.2 V over 1.2 kohm, 1.2 mW
    assert found["divider"]["vcc"] == pytest.approx(2.5e-3, rel=1e-6)
    assert found["r"]["vdd"] == pytest.approx(1.2e-3, rel=1e-6)
    assert power.supply_power(table, volts, 0, 4e-9) == pytest.approx({"vcc": 2.5e-3, "vdd": 1.2e-3}, rel=1e-6)


# configuration

def test_configuration_runs_the_lanes_codes_with_the_drawn_stage():
    text = power.configuration()
    assert 'command = "python3 -m txlane.power --codes-from txlane.adapt:lane_codes"' in text
    assert 'layout = "build/layout/out_stage.gds"' in text and "model-eye" not in text
    with pytest.raises(power.PowerError):
        power.configuration(corners_text='kind = "models"\nkit = "ihp-sg13g2"\n')
