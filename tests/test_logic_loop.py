"""Known answers of the loop plant and of the Z_out measure."""

import dataclasses
import math

import pytest

from txlane.model.loop import Codes, LoopPlant, equilibrium_code, zout_error_pct
from txlane.model.params import Corner


def quiet_corner(**changes):
    # the registers and the bare pad of the figures worked by hand below
    settings = dict(bleed=0.0, comparator_noise=0.0, beta_code={75: 87, 50: 59}, coil_resistance=0.0)
    return dataclasses.replace(Corner(), **{**settings, **changes})


def exact_codes(n=56, main=16, beta=64):
    # 8 c (56 / 56 + 64 / 128) = 12 c, so the replica code carries no rounding
    return Codes(n=n, cable50=False, beta=beta, main=main, pre=0, post=0, rep_main=12 * main, rep_pre=0,
                 rep_post=0)


def test_rep_drop_known_value():
    # 192 codes of 125/32 uA plus (56 + 28) x 30 uA / 8 standing, through 250 ohm
    plant = LoopPlant(quiet_corner(), 75.0)
    _, d_rep = plant.drops(exact_codes(), 1.0)
    assert d_rep == pytest.approx(250 * (192 * 125e-6 / 32 + 84 * 30e-6 / 8), rel=1e-12)
    assert d_rep == pytest.approx(0.26625, rel=1e-9)


def test_balance_at_the_match_resistance():
    corner = quiet_corner()
    match = corner.r_rep * (56 / 56 + 0.5) / 4
    plant = LoopPlant(corner, match - corner.cable_resistance)
    d_sdo, d_rep = plant.drops(exact_codes(), 1.0)
    assert d_sdo == pytest.approx(d_rep, abs=1e-12)

    # 10% above the match the pad sits lower, by the excess over 1 + R_L / Z_out
    plant.set_load(1.1 * match - corner.cable_resistance)
    d_sdo, d_rep = plant.drops(exact_codes(), 1.0)
    ratio = 1.1 * match / (3500 / 56 + 42.4)
    assert d_sdo - d_rep == pytest.approx(0.1 * d_rep / (1 + ratio), rel=1e-9)


@pytest.mark.parametrize("resistance, expected", [(math.inf, 0), (25.0, 1)])
def test_open_and_low_loads_push_the_right_way(resistance, expected):
    plant = LoopPlant(quiet_corner(), resistance, untrimmed_offset=0.0, residual_offset=0.0)
    for n in (20, 108, 240):
        plant.filtered_sdo = None
        plant.advance(1e-6, exact_codes(n=n), 1.0, shorted=False)
        assert plant.decide(64, shorted=False) == expected


def test_decision_sign_around_the_match():
    corner = quiet_corner()
    plant = LoopPlant(corner, 75.0, untrimmed_offset=0.0, residual_offset=0.0)
    settled = equilibrium_code(plant, Codes(100, False, 87, 86, 0, 0, 0, 0, 0), 1.0)
    assert settled == pytest.approx(corner.match_code(75.4, 75), abs=0.5)
    for n, expected in ((int(settled) - 3, 1), (int(settled) + 4, 0)):
        codes = Codes(n, False, 87, 86, 0, 0, corner.replica_code(86, n, 75), 0, 0)
        plant.filtered_sdo = None
        plant.advance(1e-6, codes, 1.0, shorted=False)
        assert plant.decide(64, shorted=False) == expected


def test_open_load_pushes_down_below_the_replica_floor():
    corner = quiet_corner()
    plant = LoopPlant(corner, math.inf, untrimmed_offset=0.0, residual_offset=0.0)
    for n in (1, 30, 63, 64, 65):
        codes = Codes(n, False, 87, 86, 0, 0, corner.replica_code(86, n, 75), 0, 0)
        plant.filtered_sdo = None
        plant.advance(1e-6, codes, 1.0, shorted=False)
        assert plant.decide(64, shorted=False) == 0
    assert equilibrium_code(plant, Codes(100, False, 87, 86, 0, 0, 0, 0, 0), 1.0) is None


def test_replica_floor_leaves_a_load_above_its_reach_without_a_match():
    corner = quiet_corner()
    # R_rep (56/64 + 87/128) / 4 = 97.1 ohm is the largest load with a match at n = 64 or above
    reach = corner.r_rep * (56 / 64 + 87 / 128) / 4
    below = LoopPlant(corner, reach - 3.0, untrimmed_offset=0.0, residual_offset=0.0)
    settled = equilibrium_code(below, Codes(100, False, 87, 86, 0, 0, 0, 0, 0), 1.0)
    assert 64 < settled < 70
    above = LoopPlant(corner, reach + 20.0, untrimmed_offset=0.0, residual_offset=0.0)
    assert equilibrium_code(above, Codes(100, False, 87, 86, 0, 0, 0, 0, 0), 1.0) is None


def test_fifty_ohm_floor_sets_that_mode_reach():
    corner = quiet_corner()
    # R_rep (56/96 + 59/128) / 4 = 65.3 ohm at the 50 ohm floor of 96
    reach = corner.r_rep * (56 / 96 + 59 / 128) / 4
    assert reach == pytest.approx(65.27, abs=0.01)
    codes = Codes(150, True, 59, 127, 0, 0, 0, 0, 0)
    below = LoopPlant(corner, reach - 3.0, untrimmed_offset=0.0, residual_offset=0.0)
    assert 96 < equilibrium_code(below, codes, 1.0) < 110
    # a 75 ohm cable in the 50 ohm mode has no match left, and pushes n down from the floor
    cable75 = LoopPlant(corner, 75.0, untrimmed_offset=0.0, residual_offset=0.0)
    assert equilibrium_code(cable75, codes, 1.0) is None
    for n in (1, 50, 96):
        trial = Codes(n, True, 59, 127, 0, 0, corner.replica_code(127, n, 50), 0, 0)
        cable75.filtered_sdo = None
        cable75.advance(1e-6, trial, 1.0, shorted=False)
        assert cable75.decide(64, shorted=False) == 0


def test_a_load_just_beyond_the_reach_balances_only_below_the_floor():
    corner = quiet_corner()
    # 100 ohm at 75 ohm and 67 ohm at 50 ohm cross zero far below their floors, a false balance
    for load, resistance, floor, main, beta in ((75, 100.0, 64, 86, 87), (50, 67.0, 96, 127, 59)):
        plant = LoopPlant(corner, resistance, untrimmed_offset=0.0, residual_offset=0.0)
        settled = equilibrium_code(plant, Codes(100, load == 50, beta, main, 0, 0, 0, 0, 0), 1.0)
        assert settled is not None and 5 < settled < floor - 20


def test_pre_and_post_conduct_on_zeros():
    plant = LoopPlant(quiet_corner(), 75.0)
    codes = Codes(100, False, 87, main=0, pre=0, post=8, rep_main=0, rep_pre=0, rep_post=64)
    assert plant.currents(codes, 0.0) == pytest.approx((1e-3, 250e-6))
    assert plant.currents(codes, 1.0) == pytest.approx((0.0, 0.0))


def test_filter_time_constant_and_short():
    corner = quiet_corner()
    plant = LoopPlant(corner, 75.0)
    codes = exact_codes()
    plant.advance(0.0, codes, 1.0, shorted=False)
    start_sdo, start_rep = plant.filtered_sdo, plant.filtered_rep
    target = plant.drops(codes, 0.0)
    plant.advance(corner.filter_tau, codes, 0.0, shorted=False)
    moved = (plant.filtered_rep - start_rep) / ((corner.vcc - target[1]) - start_rep)
    assert moved == pytest.approx(1 - math.exp(-1), rel=1e-9)

    plant.advance(1e-9, codes, 0.0, shorted=True)
    assert plant.filtered_sdo == plant.filtered_rep


def test_trim_subtracts_from_the_input():
    plant = LoopPlant(quiet_corner(trim_step=3e-3), 75.0, untrimmed_offset=10e-3, residual_offset=0.0)
    plant.advance(1e-9, exact_codes(), 1.0, shorted=True)
    assert plant.comparator_input(64, shorted=True) == pytest.approx(10e-3)
    assert plant.comparator_input(67, shorted=True) == pytest.approx(1e-3)
    assert plant.decide(67, shorted=True) == 1
    assert plant.decide(68, shorted=True) == 0


def test_residual_offset_only_outside_the_short():
    plant = LoopPlant(quiet_corner(), 75.0, untrimmed_offset=0.0, residual_offset=-4e-3)
    plant.advance(1e-9, exact_codes(), 1.0, shorted=True)
    assert plant.comparator_input(64, shorted=True) == 0.0
    assert plant.comparator_input(64, shorted=False) == pytest.approx(-4e-3)


def test_zout_error_known_answer_and_worst_in_both_orders():
    corner = Corner()
    low, high = 90, 130
    errors = [abs(corner.zout(n, 75) / 75 - 1) * 100 for n in (low, high)]
    assert zout_error_pct(corner, 75, 75.0, [low]) == pytest.approx(errors[0])
    assert zout_error_pct(corner, 75, 75.0, [low, high]) == pytest.approx(max(errors))
    assert zout_error_pct(corner, 75, 75.0, [high, low]) == pytest.approx(max(errors))
    # Z_out(108) = 3500 / 108 + 42.4, within 0.3% of 75 ohm
    assert zout_error_pct(corner, 75, 75.0, [108]) == pytest.approx(abs((3500 / 108 + 42.4) / 75 - 1) * 100)
    assert zout_error_pct(corner, 75, 75.0, [108]) < 0.3


@pytest.mark.parametrize("codes, resistance", [([], 75.0), ([0], 75.0), ([300], 75.0), ([100.5], 75.0),
                                               ([100], -75.0), ([100], math.inf)])
def test_zout_error_rejects_garbled_input(codes, resistance):
    with pytest.raises(ValueError):
        zout_error_pct(Corner(), 75, resistance, codes)


def test_plant_rejects_garbled_input():
    with pytest.raises(TypeError):
        LoopPlant({"vcc": 2.5}, 75.0)
    with pytest.raises(ValueError):
        LoopPlant(Corner(), -10.0)
    plant = LoopPlant(Corner(), 75.0)
    with pytest.raises(RuntimeError):
        plant.decide(64, shorted=False)
    with pytest.raises(ValueError):
        plant.advance(1e-9, exact_codes(), 1.5, shorted=False)
    with pytest.raises(ValueError):
        plant.advance(-1e-9, exact_codes(), 0.5, shorted=False)


def test_the_plant_balances_the_stage_side_where_the_corner_places_the_match():
    corner = quiet_corner(coil_resistance=1.3)
    plant = LoopPlant(corner, 75.0, untrimmed_offset=0.0, residual_offset=0.0)
    settled = equilibrium_code(plant, Codes(100, False, 87, 86, 0, 0, 0, 0, 0), 1.0)
    assert settled == pytest.approx(corner.match_code(75.4, 75), abs=0.5)
    # 1.3 ohm more on the stage side's load lowers the match by about 4 codes
    bare = equilibrium_code(LoopPlant(quiet_corner(), 75.0, untrimmed_offset=0.0, residual_offset=0.0),
                            Codes(100, False, 87, 86, 0, 0, 0, 0, 0), 1.0)
    assert 3.0 < bare - settled < 5.0
