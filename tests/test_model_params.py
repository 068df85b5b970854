import math

import pytest

from txlane.model import params
from txlane.model.params import Corner


def test_thermal_voltage_at_room_temperature():
    assert params.thermal_voltage(25.0) == pytest.approx(25.693e-3, rel=1e-4)


def test_zout_is_a_over_n_plus_b():
    corner = Corner()
    assert corner.zout(100, 75) == pytest.approx(35.0 + 42.4)
    assert corner.zout(175, 50) == pytest.approx(20.0 + 28.6)


def test_beta_is_code_over_128():
    assert Corner().beta(75) == pytest.approx(87 / 128)
    assert Corner().beta(50) == pytest.approx(59 / 128)


def test_replica_code_rounds_and_holds_below_the_floor():
    corner = Corner()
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
    corner = Corner()
    # the standing part still follows n, 250 * (56 + 87/128 * 20) * 30 uA / 8
    expected = 250 * (10.75e-3 * (56 / 64 + 87 / 128) / 4 + (56 + 87 / 128 * 20) * 30e-6 / 8)
    assert corner.d_rep(10.75e-3, 20, 75) == pytest.approx(expected, rel=1e-9)
    assert corner.d_rep(10.75e-3, 20, 75) < corner.d_rep(10.75e-3, 64, 75)
    # 15.875 mA of main at 50 ohm, held at n = 96
    expected = 250 * (15.875e-3 * (56 / 96 + 59 / 128) / 4 + (56 + 59 / 128 * 20) * 30e-6 / 8)
    assert corner.d_rep(15.875e-3, 20, 50) == pytest.approx(expected, rel=1e-9)
    assert corner.d_rep(15.875e-3, 80, 50) > corner.d_rep(15.875e-3, 20, 50)


def test_d_rep_by_hand():
    corner = Corner()
    # 250 * (10.75 mA * (56/108 + 87/128) / 4 + (56 + 87/128 * 108) * 30 uA / 8)
    expected = 250 * (10.75e-3 * (0.518519 + 0.679688) / 4 + (56 + 73.40625) * 30e-6 / 8)
    assert corner.d_rep(10.75e-3, 108, 75) == pytest.approx(expected, rel=1e-5)
    assert expected == pytest.approx(0.92638, rel=1e-4)


def test_sdo_meets_rep_at_the_match_whatever_zout():
    for b in (10.0, 42.4, 80.0):
        corner = Corner(bleed=0.0, zout_b={75: b, 50: 28.6})
        n = 108
        match = corner.r_rep * (corner.n0 / n + corner.beta(75)) / corner.replica_ratio
        assert corner.match_code(match, 75) == pytest.approx(n)
        assert corner.d_sdo(10.75e-3, n, 75, match) == pytest.approx(corner.d_rep(10.75e-3, n, 75), abs=1e-9)


def test_loop_sense_of_sdo_against_rep():
    corner = Corner(bleed=0.0)
    n = 108
    match = corner.r_rep * (corner.n0 / n + corner.beta(75)) / corner.replica_ratio
    rep = corner.d_rep(10.75e-3, n, 75)
    # a heavier load than the match pulls SDO below REP, which asks for a smaller n
    assert corner.d_sdo(10.75e-3, n, 75, match * 1.1) > rep
    assert corner.d_sdo(10.75e-3, n, 75, match * 0.9) < rep
    assert corner.match_code(match * 1.1, 75) < n < corner.match_code(match * 0.9, 75)


def test_sdo_step_against_the_load_by_hand():
    corner = Corner(bleed=0.0)
    n, resistance = 108, 90.0
    rep = corner.d_rep(10e-3, n, 75)
    ratio = resistance / corner.zout(n, 75)
    expected = rep + (resistance * (10e-3 + n * 30e-6 / 2) - rep) / (1 + ratio)
    assert corner.d_sdo(10e-3, n, 75, resistance) == pytest.approx(expected)


def test_open_load_leaves_the_current_to_the_termination():
    corner = Corner(bleed=0.0)
    rep = corner.d_rep(10e-3, 108, 75)
    expected = rep + corner.zout(108, 75) * (10e-3 + 108 * 30e-6 / 2)
    assert corner.d_sdo(10e-3, 108, 75, math.inf) == pytest.approx(expected)


def test_match_code_is_infinite_below_the_beta_term():
    corner = Corner()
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
    full, short = Corner(bleed=0.0), Corner(bleed=0.0, tail_gain=0.95)
    n, resistance = 108, 75.4
    missing = 0.05 * n * 30e-6 / 2
    parallel = 1 / (1 / resistance + 1 / full.zout(n, 75))
    lift = full.d_sdo(10e-3, n, 75, resistance) - short.d_sdo(10e-3, n, 75, resistance)
    assert lift == pytest.approx(missing * parallel, rel=1e-6)
