import numpy as np
import pytest

from txlane import deck
from txlane.model import link
from txlane.model.params import Corner

UI = link.UI


def flat_channel(load=75, ohms=75.0):
    """A channel that is a plain resistor at the pad with the receiver on it."""
    freq = link.frequencies()[:link.AC_POINTS + 1]
    return link.Channel(load, freq, np.full(len(freq), ohms, dtype=complex), np.ones(len(freq), dtype=complex))


def matched_corner(**changes):
    """Z_out(n) equals the replica's resistance at n = 100 for a 75 ohm load."""
    corner = Corner(bleed=0.0, **changes)
    n = 100
    replica = corner.r_rep * (corner.n0 / n + corner.beta(75)) / corner.replica_ratio
    corner.zout_a[75] = 0.0
    corner.zout_b[75] = replica
    return corner, n, replica


def test_bit_current_has_the_area_of_one_ui():
    assert abs(link.bit_current(np.array([0.0]), 20e-12)[0]) == pytest.approx(UI)


def test_matched_pulse_carries_i_times_r_at_dc():
    corner, n, ohms = matched_corner()
    pulse = link.far_end_pulse(corner, flat_channel(ohms=ohms), "main", n, 75)
    # one ampere for one UI into R_L in parallel with Z_out, with the replica's feed doubling it
    assert pulse.sum() * link.SAMPLE == pytest.approx(ohms * UI, rel=1e-3)


def test_pulse_without_replica_feed_is_halved():
    corner, n, ohms = matched_corner(replica_gain=0.0)
    pulse = link.far_end_pulse(corner, flat_channel(ohms=ohms), "main", n, 75)
    assert pulse.sum() * link.SAMPLE == pytest.approx(ohms * UI / 2, rel=1e-3)


def test_pad_is_one_pole_of_c_times_half_r_with_instant_rep():
    capacitance = 2e-12
    corner, n, ohms = matched_corner(sdo_capacitance=capacitance, rep_tau=0.0, tap_edge=0.06e-12)
    pulse = link.far_end_pulse(corner, flat_channel(ohms=ohms), "main", n, 75)
    tau = capacitance * ohms / 2
    # halfway through the bit, away from the corners that the 61 GHz band limit rounds
    assert pulse[link.STEPS // 2] == pytest.approx(ohms * (1 - np.exp(-UI / 2 / tau)), rel=0.01)


def test_pulse_is_causal_and_starts_at_zero():
    corner, n, ohms = matched_corner()
    pulse = link.far_end_pulse(corner, flat_channel(ohms=ohms), "main", n, 75)
    assert np.abs(pulse[-1000:]).max() < 1e-3 * pulse.max()
    assert int(np.argmax(pulse)) < 2 * link.STEPS


def test_pre_leaves_one_ui_early_and_post_one_late_both_subtracting():
    corner, n, ohms = matched_corner()
    responses = link.tap_responses(corner, flat_channel(ohms=ohms), n, 75)
    bits = np.zeros(127)
    bits[20] = 1
    waves = link.code_waves(bits, responses)
    middle = link.STEPS // 2
    assert int(np.argmax(waves["main"][:, middle])) == 20
    assert int(np.argmin(waves["pre"][:, middle])) == 19
    assert int(np.argmin(waves["post"][:, middle])) == 21
    assert waves["pre"][19, middle] == pytest.approx(-waves["main"][20, middle])


def test_ideal_eye_is_the_full_swing_and_wide_open():
    rows = np.zeros((1, link.STEPS))
    rows[0] = 0.5
    response = link.Response(rows, 0)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    drop = link.periodic_wave(bits, response)
    found = link.pattern_eye(bits, drop)
    assert found.height == pytest.approx(0.5)
    assert found.width == pytest.approx(1.0)


def test_folding_wraps_a_long_response_onto_the_pattern():
    rows = np.ones((5, link.STEPS))
    folded = link.folded(link.Response(rows, -1), 3)
    # UIs -1, 0, 1, 2, 3 land on rows 2, 0, 1, 2, 0
    assert folded[:, 0].tolist() == [2.0, 1.0, 2.0]


def test_ffe_search_cancels_a_post_cursor(monkeypatch):
    monkeypatch.setattr(link, "SEARCH_PRE", range(0, 4))
    rows = np.zeros((3, link.STEPS))
    rows[1] = 1.0
    rows[2] = 0.4
    responses = {"main": link.Response(rows, -1), "pre": link.Response(-rows, -2), "post": link.Response(-rows, 0)}
    corner = Corner()
    bits = np.array(link.prbs(7, 127))
    waves = link.code_waves(bits, responses)
    # Main m and post p leave m - |0.4 m - p| - 0.4 p, highest at p = 0.4 m with m at its top code.
    codes, height = link.search_codes(corner, bits, waves, peak=200)
    assert codes == {"main": 127, "pre": 0, "post": 51}
    assert height == pytest.approx(125e-6 * 1.4 * (127 - 51), rel=1e-6)
    found = link.pattern_eye(bits, link.drop_wave(corner, codes, waves))
    assert found.height == pytest.approx(height)
    within = link.search_codes(corner, bits, waves, peak=96)[0]
    assert within["main"] + within["pre"] + within["post"] <= 96


def test_ffe_search_with_no_room_fails():
    rows = np.ones((1, link.STEPS))
    responses = {tap: link.Response(rows, 0) for tap in ("pre", "main", "post")}
    bits = np.array(link.prbs(7, 127))
    with pytest.raises(link.ModelError):
        link.search_codes(Corner(), bits, link.code_waves(bits, responses), peak=0)


def test_channel_on_a_foreign_grid_fails():
    freq = np.linspace(0, 10e9, link.AC_POINTS + 1)
    channel = link.Channel(75, freq, np.ones(len(freq), dtype=complex), np.ones(len(freq), dtype=complex))
    with pytest.raises(link.ModelError):
        channel.on_grid()


def test_garbled_or_missing_table_fails(tmp_path):
    garbled = tmp_path / "ac.txt"
    garbled.write_text("frequency v(pad)\n1 2 3\n4 5\n")
    with pytest.raises((link.ModelError, ValueError)):
        link.read_table(garbled, 3)
    with pytest.raises(link.ModelError):
        link.read_table(tmp_path / "missing.txt", 3)
    nan = tmp_path / "nan.txt"
    nan.write_text("frequency v(pad)\n1 nan 3\n")
    with pytest.raises(link.ModelError):
        link.read_table(nan, 3)


def test_missing_channel_netlist_fails(tmp_path):
    with pytest.raises(link.ModelError):
        link.channel_deck(60, "a.txt", "b.txt")


def test_response_that_does_not_fit_fails():
    with pytest.raises(link.ModelError):
        link.response_rows(np.zeros(100 * link.STEPS), 10)


def measured_corner(ohms=75.0):
    """A pad measured as an ideal step of `ohms` per ampere into R_L = ohms, with Z_out = ohms at every frequency."""
    corner = Corner()
    time = np.arange(0, 1.5e-9, 1e-12)
    corner.waves["pad_step75_main"] = {"time": time, "drop": np.full(len(time), ohms), "resistance": ohms}
    freq = link.frequencies()[1:link.AC_POINTS + 1]
    corner.waves["zout75"] = {"freq": freq, "zout": np.full(len(freq), ohms, dtype=complex)}
    return corner


def test_measured_pad_into_its_own_load_is_the_step_itself():
    pulse = link.far_end_pulse(measured_corner(), flat_channel(ohms=75.0), "main", 100, 75)
    assert pulse.sum() * link.SAMPLE == pytest.approx(75.0 * UI, rel=1e-3)
    # an ideal step rings at the 61 GHz band edge, so the middle of the bit is averaged
    assert np.mean(pulse[30:70]) == pytest.approx(75.0, rel=0.02)


def test_measured_pad_into_a_heavier_load_follows_the_norton_source():
    # Norton current 2 / R_L per volt of the measured step, into Z_out alone when the channel is nearly open
    pulse = link.far_end_pulse(measured_corner(), flat_channel(ohms=1e9), "main", 100, 75)
    assert pulse.sum() * link.SAMPLE == pytest.approx(2 * 75.0 * UI, rel=1e-3)


def test_pre_and_post_fall_back_to_the_main_step():
    corner = measured_corner()
    pre = link.far_end_pulse(corner, flat_channel(), "pre", 100, 75)
    main = link.far_end_pulse(corner, flat_channel(), "main", 100, 75)
    assert np.allclose(pre, main)


def nrz_record(volts=0.5, ohms=75.0):
    """One PRBS7 period of an ideal NRZ drop at the pad into R_L, a one holding `volts`."""
    from txlane.prbs import prbs
    bits = prbs(7, 127)
    drop = np.repeat(volts * bits.astype(float), link.STEPS).reshape(127, link.STEPS)
    return {"bits": bits, "drop": drop, "resistance": ohms}


def test_pattern_into_its_own_load_keeps_its_eye():
    found = link.measured_pattern_eye(measured_corner(), flat_channel(ohms=75.0), nrz_record(), 75)
    assert found.height == pytest.approx(0.5, rel=0.02)
    assert found.width > 0.9


def test_pattern_into_an_open_channel_doubles_as_the_norton_source():
    found = link.measured_pattern_eye(measured_corner(), flat_channel(ohms=1e9), nrz_record(), 75)
    assert found.height == pytest.approx(1.0, rel=0.02)


def test_pattern_turned_in_time_gives_the_same_eye():
    record = nrz_record()
    turned = dict(record, drop=np.roll(record["drop"].ravel(), 1234).reshape(record["drop"].shape))
    assert link.measured_pattern_eye(measured_corner(), flat_channel(), turned, 75).height == pytest.approx(
        link.measured_pattern_eye(measured_corner(), flat_channel(), record, 75).height, rel=0.01)


def test_pattern_of_the_linear_pad_gives_the_linear_eye():
    from txlane.prbs import prbs
    corner = measured_corner()
    freq = link.frequencies()[:link.AC_POINTS + 1]
    # a one-pole cable of 60 ps behind a 75 ohm input
    lossy = link.Channel(75, freq, np.full(len(freq), 75.0, dtype=complex), 1 / (1 + 2j * np.pi * freq * 60e-12))
    bits = prbs(7, 127)
    pad = link.far_end_pulse(corner, flat_channel(), "main", 100, 75)
    far = link.far_end_pulse(corner, lossy, "main", 100, 75)
    record = {"bits": bits, "resistance": 75.0,
              "drop": 1e-3 * link.periodic_wave(bits, link.response_rows(pad, link.cursor_index(pad)))}
    expected = link.pattern_eye(bits, 1e-3 * link.periodic_wave(bits, link.response_rows(far, link.cursor_index(far))))
    found = link.measured_pattern_eye(corner, lossy, record, 75)
    assert expected.height < 0.9 * 75e-3
    assert found.height == pytest.approx(expected.height, rel=0.01)


def test_pattern_off_the_model_grid_fails():
    record = nrz_record()
    record["drop"] = record["drop"][:, ::2]
    with pytest.raises(link.ModelError):
        link.measured_pattern_eye(measured_corner(), flat_channel(), record, 75)


def test_term_sequences_mark_transitions_and_lone_bits():
    found = link.term_sequences(np.array([0, 1, 1, 0, 1, 0, 0, 0]))
    assert list(found["correction"]) == [0, 1, 1, 0, 1, 0, 0, 0]
    assert list(found["transition"]) == [0, 1, 0, 1, 1, 1, 0, 0]
    # bit 3 and bit 4 each differ from both neighbours, and are marked one UI later
    assert list(found["lone"]) == [0, 0, 0, 0, 1, 1, 0, 0]
    assert list(link.term_sequences(np.array([1, 0, 0, 1, 0, 1, 1, 1]))["lone"]) == [0, 0, 0, 0, 1, 1, 0, 0]


def test_linear_pad_drop_of_an_instant_step_follows_the_bits():
    corner = measured_corner()
    codes = deck.Codes(main=8, pre=2, post=0)
    main = np.array([0, 1, 1, 0, 1, 0])
    streams = {"pre": np.roll(main, -1), "main": main, "post": np.zeros(6)}
    drop = link.linear_pad_drop(corner, 75, streams, codes).reshape(6, link.STEPS)
    expected = 75.0 * 125e-6 * (8 * main - 2 * streams["pre"])
    # right up to a constant, since each stream's first bit counts as held before the run
    assert np.allclose(drop[:, 50] - drop[0, 50], expected - expected[0])
    with pytest.raises(link.ModelError):
        link.linear_pad_drop(Corner(), 75, streams, codes)


def term_corner(**rows):
    """A measured corner whose driver terms are the given rows from lag 0, zero where not given."""
    corner = measured_corner()
    terms = {"first": 0, "resistance": 75.0}
    for term in link.DRIVER_TERMS:
        terms[term] = rows.get(term, np.zeros((2, link.STEPS)))
    corner.waves["driver_terms75"] = terms
    return corner


def test_a_term_of_the_step_itself_reaches_the_far_end_as_main_does():
    rows = np.zeros((2, link.STEPS))
    rows[0] = 75.0
    corner = term_corner(correction=rows)
    term = link.far_end_pulse(corner, flat_channel(), "correction", 100, 75)
    main = link.far_end_pulse(corner, flat_channel(), "main", 100, 75)
    assert np.allclose(term, main, atol=1e-6 * main.max())


def test_terms_ride_on_main_current_and_count_their_own_events():
    # a smooth bump of 75 V per ampere in the middle of the event's UI, so the cursor sits there
    rows = np.zeros((2, link.STEPS))
    rows[0] = 75.0 * np.sin(np.pi * np.arange(link.STEPS) / link.STEPS) ** 2
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0])
    waves = link.code_waves(bits, link.tap_responses(term_corner(transition=rows), flat_channel(), 100, 75))
    assert set(waves) == {"pre", "main", "post", *link.DRIVER_TERMS}
    # a transition in either direction adds the same drop in its own UI, read where the bump peaks
    found = waves["transition"][:, int(np.argmax(waves["transition"][1]))]
    assert np.allclose(found, 75.0 * link.term_sequences(bits)["transition"], atol=0.02 * 75.0)
    amperes = link.tap_amperes(Corner(), {"main": 40, "pre": 3, "post": 9})
    assert amperes["transition"] == amperes["lone"] == amperes["correction"] == amperes["main"] == pytest.approx(40 * 125e-6)


def test_a_correction_of_the_whole_step_doubles_the_eye():
    rows = np.zeros((2, link.STEPS))
    rows[0] = 75.0
    codes = {"main": 40, "pre": 0, "post": 0}
    plain = link.prbs7_eye(measured_corner(), flat_channel(), codes, 100, 75)
    doubled = link.prbs7_eye(term_corner(correction=rows), flat_channel(), codes, 100, 75)
    assert doubled.height == pytest.approx(2 * plain.height, rel=0.01)


def test_ideal_driver_on_a_matched_line_gives_the_codes_times_r_l():
    found = link.ideal_eye(flat_channel(), {"main": 80, "pre": 0, "post": 0}, 75)
    assert found.height == pytest.approx(80 * 125e-6 * 75.0, rel=0.02)
    # the worst one follows a pre of another one, and the worst zero has none
    found = link.ideal_eye(flat_channel(), {"main": 80, "pre": 20, "post": 0}, 75)
    assert found.height == pytest.approx(60 * 125e-6 * 75.0, rel=0.02)
    found = link.ideal_eye(flat_channel(), {"main": 80, "pre": 0, "post": 20}, 75)
    assert found.height == pytest.approx(60 * 125e-6 * 75.0, rel=0.02)
