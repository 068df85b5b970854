import numpy as np
import pytest

from txlane.model import jitter, link
from txlane.model.params import Corner

UI = link.UI
RAMP = 40


def ramp_responses():
    """A pulse per ampere of 1 V with straight 40 ps edges centred on the bit's boundaries, no ISI."""
    first, count = -4, 12
    index = np.arange(count * link.STEPS) - (-first) * link.STEPS
    pulse = np.clip((index + RAMP / 2) / RAMP, 0, 1) - np.clip((index - link.STEPS + RAMP / 2) / RAMP, 0, 1)
    rows = pulse.reshape(count, link.STEPS)
    main = link.Response(rows, first)
    return {"main": main, "pre": link.Response(-rows, first - 1), "post": link.Response(-rows, first + 1)}


CODES = {"main": 80, "pre": 0, "post": 0}


def test_q_at_1e_12():
    assert jitter.q_of(1e-12) == pytest.approx(7.034, abs=1e-3)


def test_dual_dirac_total_jitter_by_hand():
    assert jitter.dual_dirac_tj(0.2, 0.01) == pytest.approx(0.2 + 2 * 7.0345 * 0.01, rel=1e-4)


def test_bathtub_meets_the_target_at_the_tj_opening_and_is_symmetric():
    deterministic, sigma = 0.3, 0.01
    total = jitter.dual_dirac_tj(deterministic, sigma)
    left_edge = (total - 0) / 2
    assert jitter.bathtub(left_edge, deterministic, sigma) == pytest.approx(1e-12, rel=0.02)
    points = np.linspace(0.2, 0.8, 7)
    assert np.allclose(jitter.bathtub(points, deterministic, sigma), jitter.bathtub(1 - points, deterministic, sigma))


def test_crossing_of_a_straight_ramp():
    wave = np.tile(np.linspace(-1.0, 1.0, link.STEPS), (2, 1))
    rows, times, slopes = jitter.crossing_times(wave, np.array([1, 1]), np.array([0, 1]), threshold=0.25)
    assert rows.tolist() == [0]
    expected = 0.25 * (link.STEPS - 1) / 2 + (link.STEPS - 1) / 2 - link.STEPS // 2
    assert times[0] == pytest.approx(expected)
    assert slopes[0] == pytest.approx(2.0 / (link.STEPS - 1) / link.SAMPLE)


def test_a_transition_that_never_crosses_fails():
    wave = np.zeros((1, link.STEPS))
    with pytest.raises(link.ModelError):
        jitter.crossing_times(wave, np.array([1]), np.array([0]), threshold=0.5)


def test_duty_error_alone_gives_its_own_deterministic_jitter():
    corner = Corner(duty=0.49, driver_noise=0.0)
    found = jitter.run(corner, ramp_responses(), CODES, bits=1 << 13, clock_jitter=0.0)
    assert found.deterministic == pytest.approx(0.02 * UI, rel=0.02)
    assert found.random == pytest.approx(0.0, abs=1e-16)


def test_clock_jitter_passes_one_to_one_through_a_straight_edge():
    corner = Corner(duty=0.5, driver_noise=0.0)
    found = jitter.run(corner, ramp_responses(), CODES, bits=1 << 14, clock_jitter=0.5e-12)
    assert found.deterministic == pytest.approx(0.0, abs=1e-15)
    assert found.random == pytest.approx(0.5e-12, rel=0.05)
    assert found.total == pytest.approx(2 * 7.034 * found.random, rel=1e-3)


def test_driver_noise_becomes_noise_over_slope():
    corner = Corner(duty=0.5, driver_noise=1e-3)
    found = jitter.run(corner, ramp_responses(), CODES, bits=1 << 14, clock_jitter=0.0)
    # the edge carries 80 codes of 125 uA times 1 V per ampere over 40 ps
    slope = 80 * 125e-6 / (RAMP * link.SAMPLE)
    assert found.random == pytest.approx(1e-3 / slope, rel=0.05)


def test_the_same_seed_gives_the_same_run():
    corner = Corner(duty=0.5)
    first = jitter.run(corner, ramp_responses(), CODES, bits=1 << 12)
    again = jitter.run(corner, ramp_responses(), CODES, bits=1 << 12)
    assert first.total == again.total


def test_too_short_a_run_fails():
    with pytest.raises(link.ModelError):
        jitter.run(Corner(), ramp_responses(), CODES, bits=100)


def test_closed_eye_fails():
    rows = np.full((3, link.STEPS), 0.5)
    responses = {tap: link.Response(rows, -1) for tap in ("pre", "main", "post")}
    with pytest.raises(link.ModelError):
        jitter.run(Corner(), responses, CODES, bits=1 << 12)


def test_empirical_bathtub_counts_both_edges():
    from txlane.model import plots
    crossings = np.array([-0.1, 0.1, -0.1, 0.1]) * UI
    curve = plots.empirical_bathtub(np.array([0.05, 0.5, 0.95]), crossings)
    assert curve.tolist() == [0.5, 0.0, 0.5]
    with pytest.raises(link.ModelError):
        plots.empirical_bathtub(np.array([0.5]), np.array([]))


def test_driver_terms_join_the_run():
    corner = Corner(duty=0.5, driver_noise=1e-3)
    responses = ramp_responses()
    silent = {**responses, **{term: link.Response(np.zeros_like(responses["main"].rows), 0) for term in link.DRIVER_TERMS}}
    plain = jitter.run(corner, responses, CODES, bits=1 << 14, clock_jitter=0.0)
    assert jitter.run(corner, silent, CODES, bits=1 << 14, clock_jitter=0.0).random == pytest.approx(plain.random, rel=1e-9)
    # a correction that repeats main's own response doubles every edge, which halves noise over slope
    doubled = {**silent, "correction": responses["main"]}
    assert jitter.run(corner, doubled, CODES, bits=1 << 14, clock_jitter=0.0).random == pytest.approx(plain.random / 2, rel=0.05)

