"""tx_driver's call and inputs, and the search of the termination code."""

import pathlib

import pytest

from txlane import deck, driver, search


def ports_of(line):
    words = line.split()
    assert words[0] == "xdrv" and words[-1] == "tx_driver"
    return dict(zip(deck.TX_DRIVER_PORTS, words[1:-1]))


def test_driver_call_ties_each_code_bit_to_its_port():
    codes = deck.Codes(mode=1, main=5, pre=0, post=2, n=129, beta=3)
    nodes = ports_of(driver.driver_call(codes))
    assert len(driver.driver_call(codes).split()) == len(deck.TX_DRIVER_PORTS) + 2
    assert [nodes[f"main{bit}"] for bit in range(3)] == [deck.VDD, "0", deck.VDD]
    assert nodes["post1"] == deck.VDD and nodes["post0"] == "0"
    assert nodes["n0"] == deck.VDD and nodes["n7"] == deck.VDD and nodes["n1"] == "0"
    assert nodes["mode"] == deck.VDD
    assert [nodes[f"beta{bit}"] for bit in range(3)] == [deck.VDD, deck.VDD, "0"]
    assert nodes["sdo"] == "sdo" and nodes["vss"] == "0" and nodes["vcc"] == deck.VCC


def test_driver_call_replica_codes_follow_the_rule():
    codes = deck.Codes(main=86, pre=0, post=0, n=108, beta=87).ffe_off()
    nodes = ports_of(driver.driver_call(codes))
    rmain = sum(1 << bit for bit in range(11) if nodes[f"rmain{bit}"] == deck.VDD)
    assert rmain == round(8 * 86 * (56 / 108 + 87 / 128)) == 824


def test_driver_call_holds_the_replica_at_the_mode_floor_on_an_open_pad():
    # the open-pad deck's n = 1: 8 * 127 * (56/96 + 59/128) = 1061 in the 50 ohm mode, 1070 at 75 ohm
    for codes, expected in ((deck.Codes(mode=1, n=1, beta=59).ffe_off(), 1061),
                            (deck.Codes(mode=0, n=1, beta=87).ffe_off(), 1070)):
        nodes = ports_of(driver.driver_call(codes))
        assert sum(1 << bit for bit in range(11) if nodes[f"rmain{bit}"] == deck.VDD) == expected


def test_static_inputs_steer_main_into_the_pad_on_ones():
    ones = "\n".join(driver.static_inputs(True))
    zeros = "\n".join(driver.static_inputs(False))
    assert f"vmainp mainp_src 0 {driver.HIGH}" in ones and f"vmainn mainn_src 0 {driver.LOW}" in ones
    assert f"vmainp mainp_src 0 {driver.LOW}" in zeros


def test_pattern_inputs_change_only_between_bits():
    lines = driver.pattern_inputs([0, 0, 1, 1, 0], 0.0, 100e-12)
    mainp = next(line for line in lines if line.startswith("vmainp"))
    points = mainp[mainp.index("pwl(") + 4:-1].split()
    times = [float(value) for value in points[0::2]]
    levels = points[1::2]
    assert times == pytest.approx([0, 190e-12, 210e-12, 390e-12, 410e-12])
    assert levels == [driver.LOW, driver.LOW, driver.HIGH, driver.HIGH, driver.LOW]


def test_find_n_bisects_to_the_nearest_code(monkeypatch):
    # SDO above REP below n = 107.3, below it above
    monkeypatch.setattr(search, "balance", lambda setup, codes: 1e-3 * (107.3 - codes.n))
    setup = driver.Setup(pathlib.Path("h"), pathlib.Path("c"), pathlib.Path("."), 75)
    assert search.find_n(setup) == 107
    monkeypatch.setattr(search, "balance", lambda setup, codes: 1e-3 * (107.7 - codes.n))
    assert search.find_n(setup) == 108


def test_find_n_runs_into_the_rails(monkeypatch):
    setup = driver.Setup(pathlib.Path("h"), pathlib.Path("c"), pathlib.Path("."), 75)
    monkeypatch.setattr(search, "balance", lambda setup, codes: -1.0)
    assert search.find_n(setup) == 1
    monkeypatch.setattr(search, "balance", lambda setup, codes: 1.0)
    assert search.find_n(setup) == 255


def test_training_codes_run_ffe_off_at_the_mode_main_code():
    codes = search.training_codes(50, 160, 59)
    assert (codes.mode, codes.main, codes.pre, codes.post, codes.n, codes.beta) == (1, 127, 0, 0, 160, 59)
