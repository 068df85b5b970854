"""The adapt bench's measurements, on numbers with known answers and on resistor stand-ins for tx_driver."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from txlane import adapt, deck, driver, netlist


# numbers

def test_output_impedance_takes_the_load_out_of_the_pad():
    driver_ohms, load_ohms = 80.0, 75.0 + 5j
    total = 1 / (1 / driver_ohms + 1 / load_ohms)
    assert adapt.output_impedance([total], [load_ohms])[0] == pytest.approx(80.0)


def test_output_impedance_refuses_unequal_or_empty_sweeps():
    with pytest.raises(adapt.MeasurementError):
        adapt.output_impedance([1.0, 2.0], [1.0])
    with pytest.raises(adapt.MeasurementError):
        adapt.output_impedance([], [])
    with pytest.raises(adapt.MeasurementError):
        adapt.output_impedance([np.nan], [75.0])


def test_impedance_is_read_on_the_grid_only():
    frequency = np.array([90e6, 100e6, 110e6])
    assert adapt.impedance_at(frequency, [1.0, -82.0 + 1j, 3.0]) == pytest.approx(abs(-82 + 1j))
    with pytest.raises(adapt.MeasurementError):
        adapt.impedance_at(np.array([90e6, 105e6]), [1.0, 2.0])


def test_return_loss_of_a_resistor():
    frequency = np.linspace(10e6, 5e9, 500)
    assert adapt.return_loss_db(frequency, np.full(500, 150.0), 75) == pytest.approx(20 * math.log10(3))
    assert adapt.return_loss_db(frequency, np.full(500, 37.5), 75) == pytest.approx(20 * math.log10(3))


def test_return_loss_needs_the_whole_band():
    # the first block bench's grid, which ended short of 5 GHz
    frequency = 10e6 * 10 ** (np.arange(54) / 20)
    assert frequency[-1] < 4.5e9
    with pytest.raises(adapt.MeasurementError):
        adapt.return_loss_db(frequency, np.full(54, 75.0), 75)
    with pytest.raises(adapt.MeasurementError):
        adapt.return_loss_db(np.linspace(20e6, 5e9, 10), np.full(10, 75.0), 75)


def test_return_loss_takes_the_worst_point_in_either_order():
    frequency = np.array([10e6, 1e9, 5e9])
    impedance = np.array([75.0, 100.0, 60.0])
    worst = -20 * math.log10(25 / 175)
    assert adapt.return_loss_db(frequency, impedance, 75) == pytest.approx(worst)
    assert adapt.return_loss_db(frequency[::-1], impedance[::-1], 75) == pytest.approx(worst)


def test_return_loss_ignores_points_outside_the_band():
    frequency = np.array([1e6, 10e6, 5e9, 6e9])
    impedance = np.array([1.0, 75.0, 75.0 * 1.5, 1.0])
    assert adapt.return_loss_db(frequency, impedance, 75) == pytest.approx(20 * math.log10(5))


def test_wave_reflection_sign_and_size():
    # a matched pad moves by the wave, a short-like pad by less, an open-like pad by more
    assert adapt.wave_reflection(2.0, 2.15, 0.15) == pytest.approx(0.0)
    assert adapt.wave_reflection(2.0, 2.1, 0.15) == pytest.approx(-1 / 3)
    assert adapt.wave_reflection(2.0, 1.8, -0.15) == pytest.approx(1 / 3)
    with pytest.raises(adapt.MeasurementError):
        adapt.wave_reflection(2.0, 2.1, 0.0)


def test_wave_return_loss_takes_the_largest_reflection_in_either_order():
    assert adapt.wave_return_loss_db([0.1, -0.3]) == pytest.approx(-20 * math.log10(0.3))
    assert adapt.wave_return_loss_db([-0.3, 0.1]) == pytest.approx(-20 * math.log10(0.3))
    with pytest.raises(adapt.MeasurementError):
        adapt.wave_return_loss_db([])
    with pytest.raises(adapt.MeasurementError):
        adapt.wave_return_loss_db([0.1, np.nan])


def test_furthest_impedance_in_either_order():
    assert adapt.furthest([70.0, 81.0], 75) == 81.0
    assert adapt.furthest([81.0, 70.0], 75) == 81.0
    assert adapt.furthest([52.0, 47.5], 50) == 47.5
    with pytest.raises(adapt.MeasurementError):
        adapt.furthest([], 75)


def test_launch_swing_of_known_levels():
    length = 4e-9
    time = np.linspace(0, 4 * length, 4001)
    run = np.minimum((time // length).astype(int), 3)
    pad = np.where(run % 2, 2.5 - 0.8, 2.5)
    assert adapt.launch_swing(time, pad, (0, 1, 0, 1), length) == pytest.approx(0.8)
    with pytest.raises(adapt.MeasurementError):
        adapt.launch_swing(time, pad, (0, 0, 0, 0), length)
    with pytest.raises(adapt.MeasurementError):
        adapt.launch_swing(time[:100], pad[:100], (0, 1, 0, 1), length)


# logs and tables

def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("frequency total_re\n1e7 75.0\n2e7 garbled\n")
    with pytest.raises(driver.SimulationError):
        adapt.read_table(path)
    with pytest.raises(driver.SimulationError):
        adapt.read_table(tmp_path / "missing.txt")


def test_missing_or_garbled_values_fail():
    assert driver.values("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(driver.SimulationError):
        driver.values("a = 1.5\n", ["a", "b"])
    with pytest.raises(driver.SimulationError):
        driver.values("a = 1.5\nb = nonsense\n", ["a", "b"])


def test_a_failed_simulation_is_seen():
    assert driver.failed("Note: fine\nx = 1\n") == ""
    assert "Timestep too small" in driver.failed("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert driver.failed("Error: unknown subckt: xdrv\n").startswith("Error")


# resistor stand-ins for tx_driver, run in ngspice

def standin(tmp_path, body):
    """A header, a bias_gen stub and a tx_driver of the given body, on tx_driver's ports."""
    header = tmp_path / "header.spice"
    header.write_text(".param vcc=2.5\n.param vdd=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias_gen iref vbn vcc vdd vss\nrref iref vss 6k\nrvbn vbn vss 6k\n.ends\n")
    level = tmp_path / "tx_driver.spice"
    # the stage side of the coil tied to the pad, so the balance reads the stand-in's own SDO
    level.write_text(".subckt tx_driver " + " ".join(deck.TX_DRIVER_PORTS) + "\n" + body + "\nvstage sdo_stage sdo dc 0\n.ends\n")
    return adapt.Runs(driver.Setup(header, cells, tmp_path, 75, levels=(level,)))


def test_output_impedance_and_return_loss_of_a_resistor_driver(tmp_path):
    runs = standin(tmp_path, "rout sdo vcc 80\ncout sdo vss 200f\nrrep rep vss 1k\nvrep vcc rep_drop 0.1\nrdrop rep_drop rep 1u")
    frequency, impedance, balance = runs.sweep(deck.Codes(), 75, True, "sweep")
    assert balance == pytest.approx(0.1, abs=1e-4)
    assert frequency[0] == pytest.approx(10e6) and frequency[-1] == pytest.approx(5e9)
    expected = 1 / (1 / 80 + 2j * math.pi * frequency * 200e-15)
    assert np.allclose(impedance, expected, rtol=1e-3)
    assert adapt.impedance_at(frequency, impedance) == pytest.approx(80.0, rel=1e-3)
    reflection = abs((expected - 75) / (expected + 75)).max()
    assert adapt.return_loss_db(frequency, impedance, 75) == pytest.approx(-20 * math.log10(reflection), abs=0.01)


@pytest.mark.parametrize("ohms, reflection", [(150.0, 1 / 3), (37.5, -1 / 3), (75.0, 0.0)])
def test_wave_reflection_of_a_resistor_driver(tmp_path, ohms, reflection):
    runs = standin(tmp_path, f"rout sdo vcc {ohms}")
    found, drift = runs.wave(deck.Codes(), 75, True, "wave")
    assert len(found) == 2
    assert found == pytest.approx([reflection, reflection], abs=2e-3)
    assert drift < 1e-4


def test_launch_of_a_switched_current(tmp_path):
    # 10 mA into a 75 ohm back termination beside the cable: the swing is 10 mA x (75 || 75.4)
    runs = standin(tmp_path, "bout sdo vss i = 10m * (v(mainp) > v(mainn))\nrback sdo vcc 75\nerep rep vss sdo vss 1")
    figures = runs.launch(deck.Codes(), "launch")
    assert figures["launch_mvpp"] == pytest.approx(10 * 75 * 75.4 / 150.4, rel=5e-3)


def test_a_deck_that_cannot_run_fails(tmp_path):
    runs = standin(tmp_path, "xmissing sdo vcc no_such_cell")
    with pytest.raises(driver.SimulationError):
        runs.sweep(deck.Codes(), 75, True, "sweep")


# training results

def training(flags=None, settling=27.0, n_trace=(128, 96, 108, 109, 108), times=(1.0, 5.0, 27.0, 40.0, 60.0),
             mission=(111, 112, 111), taps=None):
    seen = {"open_load": None, "low_load": None, "lock": settling, "timeout": None, **(flags or {})}
    return SimpleNamespace(flags_seen=seen, settling_us=math.nan if settling is None else settling,
                           time_us=np.array(times), n_trace=np.array(n_trace), mission_n=list(mission),
                           taps=taps or {"main": 66, "pre": 0, "post": 30}, n=mission[-1] if mission else n_trace[-1])


def test_a_flag_counts_only_without_lock():
    assert adapt.flag_figure(training({"open_load": 40.0}, settling=None), "open_load") == 1
    assert adapt.flag_figure(training({"open_load": 40.0}), "open_load") == 0
    assert adapt.flag_figure(training(settling=None), "open_load") == 0
    with pytest.raises(adapt.MeasurementError):
        adapt.flag_figure(SimpleNamespace(flags_seen={"lock": None}), "low_load")


def test_flags_on_good_loads_are_counted():
    assert adapt.good_load_flags([training(), training()]) == 0
    assert adapt.good_load_flags([training({"timeout": 150.0, "low_load": 150.0}, settling=None), training()]) == 2


def test_settling_is_the_slower_lock_in_either_order():
    fast, slow = training(settling=20.0), training(settling=35.0)
    assert adapt.settling_figure([fast, slow], 300.0) == 35.0
    assert adapt.settling_figure([slow, fast], 300.0) == 35.0
    assert adapt.settling_figure([fast, training(settling=None)], 300.0) == 300.0
    with pytest.raises(adapt.MeasurementError):
        adapt.settling_figure([], 300.0)


def test_lock_code_is_n_when_lock_rose():
    assert adapt.lock_code(training()) == 108
    with pytest.raises(adapt.MeasurementError):
        adapt.lock_code(training(settling=None))
    with pytest.raises(adapt.MeasurementError):
        adapt.lock_code(training(times=(1.0, 5.0)))


def test_trained_codes_of_training_and_mission():
    found, mission = adapt.trained_codes(training(), 50, 59)
    assert (found.mode, found.n, found.main, found.pre, found.post, found.beta) == (1, 108, 127, 0, 0, 59)
    assert [codes.n for codes in mission] == [111, 112]
    assert (mission[0].main, mission[0].post, mission[0].mode) == (66, 30, 1)
    _, mission = adapt.trained_codes(training(mission=(113, 111, 112, 114)), 75, 87)
    assert [codes.n for codes in mission] == [111, 114]
    found, mission = adapt.trained_codes(training(settling=None, n_trace=(128, 192, 255)), 75, 87)
    assert (found.n, found.main, mission) == (255, 86, [])


def test_one_point_sweep_of_a_resistor_driver(tmp_path):
    runs = standin(tmp_path, "rout sdo vcc 60")
    frequency, impedance, balance = runs.sweep(deck.Codes(), 75, True, "point", band=False)
    assert list(frequency) == [100e6] and math.isnan(balance)
    assert adapt.impedance_at(frequency, impedance) == pytest.approx(60.0, rel=1e-4)


def test_every_figure_of_a_resistor_driver(tmp_path):
    # 80 ohm back termination and a switched 10 mA: every impedance is 80 ohm, whatever the codes
    runs = standin(tmp_path, "bout sdo vss i = 10m * (v(mainp) > v(mainn))\nrback sdo vcc 80\nerep rep vss sdo vss 1")
    found = {75: deck.Codes(n=108).ffe_off(), 50: deck.Codes(mode=1, n=165, beta=59).ffe_off()}
    mission = {75: [deck.Codes(n=111), deck.Codes(n=112)], 50: []}
    stress = {"open": deck.Codes(n=1).ffe_off(), "low": deck.Codes(n=255).ffe_off()}
    figures = adapt.measure(runs, found, mission, stress)
    assert figures["zout75_ohm"] == pytest.approx(80.0, rel=1e-3)
    assert figures["zout50_ohm"] == pytest.approx(80.0, rel=1e-3)
    assert figures["zout75_mission_ohm"] == pytest.approx(80.0, rel=1e-3)
    assert (figures["n75_mission_low_code"], figures["n75_mission_high_code"]) == (111, 112)
    assert "zout50_mission_ohm" not in figures
    assert figures["return_loss_db"] == pytest.approx(20 * math.log10(155 / 5), abs=0.05)
    assert figures["return_loss_wave_db"] == pytest.approx(20 * math.log10(155 / 5), abs=0.3)
    assert figures["return_loss_wave50_db"] == pytest.approx(20 * math.log10(130 / 30), abs=0.05)
    assert figures["launch_mvpp"] == pytest.approx(10 * 80 * 75.4 / 155.4, rel=5e-3)
    assert figures["balance75_training_ones_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["sdo_low_ones_v"] == pytest.approx(2.5 - 10e-3 * (80 * 25 / 105), abs=1e-3)
    assert figures["wave_drift_mv"] < 0.1
    assert figures["soa_violations"] == 0


def test_wave_drift_of_a_slow_driver(tmp_path):
    # 150 ohm at DC, 75 ohm fast: the pad still moves by millivolts a nanosecond after the wave
    runs = standin(tmp_path, "rout sdo vcc 150\nrslow sdo slow 150\ncslow slow vcc 5p")
    found, drift = runs.wave(deck.Codes(), 75, True, "wave")
    assert drift > 2e-3
    assert 0 < found[0] < 1 / 3


def test_safe_operating_checks_read_the_saved_nodes(tmp_path):
    # the pad sits near vcc, so a device from the pad to ground is over 1.6 V and one from the pad to vcc is not
    runs = standin(tmp_path, "rout sdo vcc 150")
    runs.devices = [netlist.Device("xdrv.xnear", "sg13_lv_nmos", {"d": "sdo", "g": deck.VCC, "s": deck.VCC, "b": deck.VCC}),
                    netlist.Device("xdrv.xfar", "sg13_lv_nmos", {"d": "sdo", "g": "0", "s": "0", "b": "0"})]
    saved = " ".join(runs.saves(["v(sdo)"]))
    assert f"v({deck.VCC})" in saved and "v(0)" not in saved and saved.count("v(sdo)") == 1
    runs.wave(deck.Codes(), 75, True, "wave")
    assert list(runs.over) == ["xdrv.xfar"]
    assert all(check.endswith("in wave") for check in runs.over["xdrv.xfar"])
    assert any(check.startswith("ds 2.") for check in runs.over["xdrv.xfar"])


def test_lane_model_eye_judges_the_model_and_prints_its_neighbours(monkeypatch):
    from concurrent.futures import Future

    from txlane.model import link
    from txlane.model.params import Corner
    from txlane.prbs import prbs

    corner = Corner()
    time = np.arange(0, 1.5e-9, 1e-12)
    corner.waves["pad_step75_main"] = {"time": time, "drop": np.full(len(time), 75.0), "resistance": 75.0}
    freq = link.frequencies()[:link.AC_POINTS + 1]
    corner.waves["zout75"] = {"freq": freq[1:], "zout": np.full(len(freq) - 1, 75.0, dtype=complex)}
    corner.waves["channel75"] = link.Channel(75, freq, np.full(len(freq), 75.0, dtype=complex), np.ones(len(freq), dtype=complex))
    codes = deck.Codes(main=40, pre=0, post=0, n=100, beta=92)
    bits = prbs(7, 127)
    record = Future()
    record.set_result({"bits": bits, "resistance": 75.0, "codes": codes,
                       "drop": np.repeat(0.3 * bits.astype(float), link.STEPS).reshape(127, link.STEPS)})
    monkeypatch.setitem(adapt.LANE_CORNERS, "typ", corner)
    monkeypatch.setitem(adapt.LANE_PATTERNS, "typ", record)
    plain = adapt.lane_model_eye(codes, "typ")
    assert set(plain) == {"model_eye_height_mv", "steps_model_eye_mv", "driver_prbs_eye_mv", "ideal_eye_height_mv"}
    # 40 codes of 125 uA into 75 ohm is 375 mV, with no driver terms to tell the two models apart
    assert plain["model_eye_height_mv"] == pytest.approx(375.0, rel=0.03) == plain["steps_model_eye_mv"]
    assert plain["ideal_eye_height_mv"] == pytest.approx(375.0, rel=0.03)
    assert plain["driver_prbs_eye_mv"] == pytest.approx(300.0, rel=0.03)

    # a correction term of the whole step doubles the model's eye and leaves the steps alone as they were
    rows = np.zeros((2, link.STEPS))
    rows[0] = 75.0
    corner.waves["driver_terms75"] = {"first": 0, "resistance": 75.0, "correction": rows,
                                      "transition": np.zeros_like(rows), "lone": np.zeros_like(rows)}
    found = adapt.lane_model_eye(codes, "typ")
    assert found["model_eye_height_mv"] == pytest.approx(2 * plain["model_eye_height_mv"], rel=0.02)
    assert found["steps_model_eye_mv"] == pytest.approx(plain["steps_model_eye_mv"], rel=1e-6)

    with pytest.raises(driver.SimulationError):
        adapt.lane_model_eye(deck.Codes(main=41, pre=0, post=0, n=100, beta=92), "typ")
    with pytest.raises(driver.SimulationError):
        adapt.lane_model_eye(codes, "slow")
