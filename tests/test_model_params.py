import math

import pytest

from txlane.model import params
from txlane.model.params import Corner

# the beta registers before the coil, which the figures worked by hand use
BEFORE_COIL = {75: 87, 50: 59}


def test_thermal_voltage_at_room_temperature():
    assert params.thermal_voltage(25.0) == pytest.approx(25.693e-3, rel=1e-4)


def test_zout_is_a_over_n_plus_b():
    corner = Corner()
    assert corner.zout(100, 75) == pytest.approx(35.0 + 42.4)
    assert corner.zout(175, 50) == pytest.approx(20.0 + 28.6)


def test_beta_is_code_over_128():
    assert Corner().beta(75) == pytest.approx(92 / 128)
    assert Corner().beta(50) == pytest.approx(64 / 128)


def test_replica_code_rounds_and_holds_below_the_floor():
    corner = Corner(beta_code=BEFORE_COIL)
    # 8 * 86 * (56/108 + 87/128) = 824.37
    assert corner.replica_code(86, 108, 75) == 824
    assert corner.replica_code(0, 108, 75) == 0
    # 8 * 86 * (56/64 + 87/128) = 1070.1 at n = 64 and below, 1060.4 at 65
    assert corner.replica_code(86, 65, 75) == 1060
    assert [corner.replica_code(86, n, 75) for n in (64, 63, 1, 0)] == [1070] * 4
    # the 50 ohm mode holds at 96: 8 * 127 * (56/96 + 59/128) = 1061.0, not 1357 at 64
    assert corner.replica_code(127, 10, 50) == 1061
    assert corner.replica_code(127, 97, 50) == 1055
    assert corner.replica_code(127, 96, 50) == corner.replica_code(127, 64, 50) == 1061


def test_d_rep_holds_the_replica_share_below_the_floor():
    corner = Corner(beta_code=BEFORE_COIL)
    # the standing part still follows n, 250 * (56 + 87/128 * 20) * 30 uA / 8
    expected = 250 * (10.75e-3 * (56 / 64 + 87 / 128) / 4 + (56 + 87 / 128 * 20) * 30e-6 / 8)
    assert corner.d_rep(10.75e-3, 20, 75) == pytest.approx(expected, rel=1e-9)
    assert corner.d_rep(10.75e-3, 20, 75) < corner.d_rep(10.75e-3, 64, 75)
    # 15.875 mA of main at 50 ohm, held at n = 96
    expected = 250 * (15.875e-3 * (56 / 96 + 59 / 128) / 4 + (56 + 59 / 128 * 20) * 30e-6 / 8)
    assert corner.d_rep(15.875e-3, 20, 50) == pytest.approx(expected, rel=1e-9)
    assert corner.d_rep(15.875e-3, 80, 50) > corner.d_rep(15.875e-3, 20, 50)


def test_d_rep_by_hand():
    corner = Corner(beta_code=BEFORE_COIL)
    # 250 * (10.75 mA * (56/108 + 87/128) / 4 + (56 + 87/128 * 108) * 30 uA / 8)
    expected = 250 * (10.75e-3 * (0.518519 + 0.679688) / 4 + (56 + 73.40625) * 30e-6 / 8)
    assert corner.d_rep(10.75e-3, 108, 75) == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(0.92638, rel=1e-4)


def test_sdo_meets_rep_at_the_match_whatever_zout():
    for b in (10.0, 42.4, 80.0):
        corner = Corner(bleed=0.0, zout_b={75: b, 50: 28.6}, coil_resistance=0.0)
        n = 108
        match = corner.r_rep * (corner.n0 / n + corner.beta(75)) / corner.replica_ratio
        assert corner.match_code(match, 75) == pytest.approx(n)
        assert corner.d_sdo(10.75e-3, n, 75, match) == pytest.approx(corner.d_rep(10.75e-3, n, 75), abs=1e-9)


def test_loop_sense_of_sdo_against_rep():
    corner = Corner(bleed=0.0, coil_resistance=0.0)
    n = 108
    match = corner.r_rep * (corner.n0 / n + corner.beta(75)) / corner.replica_ratio
    rep = corner.d_rep(10.75e-3, n, 75)
    # a heavier load than the match pulls SDO below REP, which asks for a smaller n
    assert corner.d_sdo(10.75e-3, n, 75, match * 1.1) > rep
    assert corner.d_sdo(10.75e-3, n, 75, match * 0.9) < rep
    assert corner.match_code(match * 1.1, 75) < n < corner.match_code(match * 0.9, 75)


def test_sdo_step_against_the_load_by_hand():
    corner = Corner(bleed=0.0, coil_resistance=0.0)
    n, resistance = 108, 90.0
    rep = corner.d_rep(10e-3, n, 75)
    ratio = resistance / corner.zout(n, 75)
    expected = rep + (resistance * (10e-3 + n * 30e-6 / 2) - rep) / (1 + ratio)
    assert corner.d_sdo(10e-3, n, 75, resistance) == pytest.approx(expected)


def test_open_load_leaves_the_current_to_the_termination():
    corner = Corner(bleed=0.0, coil_resistance=0.0)
    rep = corner.d_rep(10e-3, 108, 75)
    expected = rep + corner.zout(108, 75) * (10e-3 + 108 * 30e-6 / 2)
    assert corner.d_sdo(10e-3, 108, 75, math.inf) == pytest.approx(expected)


def test_match_code_is_infinite_below_the_beta_term():
    corner = Corner(beta_code=BEFORE_COIL, coil_resistance=0.0)
    assert math.isinf(corner.match_code(25.0, 75))
    assert corner.match_code(75.4, 75) == pytest.approx(56 / (4 * 75.4 / 250 - 87 / 128))


def test_estimates_follow_the_plan_spreads():
    typical, slow, fast = (params.estimate(name) for name in ("typ", "slow", "fast"))
    assert typical.i_unit == pytest.approx(25.693e-3 * math.log(8) / (250 * 56 * math.log(8) / 16), rel=1e-4)
    assert slow.r_rep == pytest.approx(275.0)
    assert fast.r_rep == pytest.approx(225.0)
    assert slow.filter_tau == pytest.approx(140e-9)
    assert slow.zout_b[75] > typical.zout_b[75] > fast.zout_b[75]
    # the gm term follows rppd, so a / R_rep stays n0 / N
    for corner in (typical, slow, fast):
        assert corner.zout_a[75] / corner.r_rep == pytest.approx(56 / 4)


def test_unknown_estimate_fails():
    with pytest.raises(KeyError):
        params.estimate("nokit")


def test_a_short_tail_lifts_sdo_by_half_the_missing_current_across_the_load_and_termination():
    full, short = Corner(bleed=0.0, coil_resistance=0.0), Corner(bleed=0.0, tail_gain=0.95, coil_resistance=0.0)
    n, resistance = 108, 75.4
    missing = 0.05 * n * 30e-6 / 2
    parallel = 1 / (1 / resistance + 1 / full.zout(n, 75))
    lift = full.d_sdo(10e-3, n, 75, resistance) - short.d_sdo(10e-3, n, 75, resistance)
    assert lift == pytest.approx(missing * parallel, rel=1e-6)


# the series coil

def test_coil_resistance_follows_its_deck_and_the_temperature():
    # Rdc 1.3 ohm with tc1 3.9e-3 about ngspice's 27 C
    assert params.coil_resistance(27.0) == pytest.approx(1.3)
    assert params.coil_resistance(25.0) == pytest.approx(1.3 * (1 - 2 * 3.9e-3))
    assert params.coil_resistance(100.0) == pytest.approx(1.67011, rel=1e-5)
    assert params.coil_resistance(0.0) == pytest.approx(1.16311, rel=1e-5)
    assert Corner(temperature=100.0).coil_resistance == pytest.approx(1.67011, rel=1e-5)
    assert params.estimate("slow").coil_resistance > params.estimate("typ").coil_resistance > params.estimate("fast").coil_resistance


def test_coil_resistance_fails_without_its_line(tmp_path):
    missing = tmp_path / "coil.spice"
    missing.write_text(".subckt pad_coil stage pad vss\nLmain stage pad 1.77n\n.ends\n")
    with pytest.raises(ValueError):
        params.coil_resistance(25.0, missing)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("Rdc skin pad\n")
    with pytest.raises(ValueError):
        params.coil_resistance(25.0, garbled)
    with pytest.raises(FileNotFoundError):
        params.coil_resistance(25.0, tmp_path / "absent.spice")


def test_the_coil_lowers_the_match_code_at_the_same_beta():
    bare, coiled = Corner(beta_code=BEFORE_COIL, coil_resistance=0.0), Corner(beta_code=BEFORE_COIL, coil_resistance=1.3)
    # 56 / (4 * 76.7 / 250 - 87/128) = 102.28, against 106.32 at the pad
    assert bare.match_code(75.4, 75) == pytest.approx(106.32, abs=0.01)
    assert coiled.match_code(75.4, 75) == pytest.approx(102.28, abs=0.01)
    assert coiled.match_code(75.4, 75) == pytest.approx(bare.match_code(76.7, 75))
    assert coiled.match_code(50.4, 50) < bare.match_code(50.4, 50)


def test_beta_raised_by_twice_the_coil_matches_the_pair_to_the_load_less_the_coil():
    coil = 1.3
    raise_codes = 2 * coil / (250.0 / 4) * 128
    assert raise_codes == pytest.approx(5.32, abs=0.01)
    bare = Corner(beta_code=BEFORE_COIL, coil_resistance=0.0)
    coiled = Corner(coil_resistance=coil, beta_code={75: 87 + raise_codes, 50: 59 + raise_codes})
    for load, resistance in ((75, 75.4), (50, 50.4)):
        assert coiled.match_code(resistance, load) == pytest.approx(bare.match_code(resistance - coil, load))


def test_the_stage_side_meets_rep_at_the_match_and_the_pad_sits_the_coil_drop_above():
    for b in (10.0, 43.7, 80.0):
        corner = Corner(bleed=0.0, zout_b={75: b, 50: 28.6}, coil_resistance=1.3)
        n = 108
        line = corner.r_rep * (corner.n0 / n + corner.beta(75)) / corner.replica_ratio
        resistance = line - 1.3
        assert corner.match_code(resistance, 75) == pytest.approx(n)
        stage = corner.d_stage(10.75e-3, n, 75, resistance)
        assert stage == pytest.approx(corner.d_rep(10.75e-3, n, 75), abs=1e-9)
        # the load's current I_L = D_SDO / R_L drops I_L R_c across the coil
        pad = corner.d_sdo(10.75e-3, n, 75, resistance)
        assert stage - pad == pytest.approx(pad / resistance * 1.3, rel=1e-9)


def test_stage_step_through_the_coil_by_hand():
    corner = Corner(bleed=0.0, coil_resistance=1.3)
    n, resistance = 108, 90.0
    rep = corner.d_rep(10e-3, n, 75)
    pair = corner.zout(n, 75) - 1.3
    expected = rep + (91.3 * (10e-3 + n * 30e-6 / 2) - rep) / (1 + 91.3 / pair)
    assert corner.d_stage(10e-3, n, 75, resistance) == pytest.approx(expected)
    assert corner.d_sdo(10e-3, n, 75, resistance) == pytest.approx(expected * 90.0 / 91.3)


def test_open_load_through_the_coil_leaves_pad_and_stage_together():
    corner = Corner(bleed=0.0, coil_resistance=1.3)
    rep = corner.d_rep(10e-3, 108, 75)
    expected = rep + (corner.zout(108, 75) - 1.3) * (10e-3 + 108 * 30e-6 / 2)
    assert corner.d_stage(10e-3, 108, 75, math.inf) == pytest.approx(expected)
    assert corner.d_sdo(10e-3, 108, 75, math.inf) == pytest.approx(expected)
