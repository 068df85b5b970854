import numpy as np
import pytest

from txlane.model import blocks, link, params
from txlane.model.params import Corner


def square(duty, period=200e-12, periods=12, points=400):
    time = np.linspace(0, periods * period, periods * points + 1)
    phase = (time / period) % 1
    return time, np.where(phase < duty, 1.0, -1.0) + 1e-3 * np.sin(time / period)


def test_duty_of_a_known_square_wave():
    for duty in (0.3, 0.49, 0.6):
        time, values = square(duty)
        assert blocks.duty_of(time, values, 4 * 200e-12, 200e-12) == pytest.approx(duty, abs=0.005)


def test_duty_of_a_still_clock_fails():
    time = np.linspace(0, 2e-9, 1000)
    with pytest.raises(link.ModelError):
        blocks.duty_of(time, np.ones_like(time), 0.0, 200e-12)


def test_duty_of_a_clock_at_the_wrong_rate_fails():
    time, values = square(0.5, period=100e-12, periods=24)
    with pytest.raises(link.ModelError):
        blocks.duty_of(time, values, 0.8e-9, 200e-12)


def test_crossings_split_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising, falling = blocks.crossings(time, np.array([-1.0, 1.0, 1.0, -3.0]))
    assert rising.tolist() == [0.5]
    assert falling.tolist() == [2.25]


def test_figures_are_read_and_a_missing_one_fails():
    log = "noise\nduty = 0.4889\n  zr_ones106 = -3.5e+01\nnot = a number\n"
    values = blocks.figures_of(log, ["duty", "zr_ones106"])
    assert values == {"duty": 0.4889, "zr_ones106": -35.0}
    with pytest.raises(link.ModelError):
        blocks.figures_of(log, ["duty", "dsdo_ones106"])


def test_corner_settings_from_a_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_ss\n.temp 100\n.param vdd=1.14\n.param vcc=2.375\n")
    assert blocks.corner_settings(header) == {"temperature": 100.0, "vcc": 2.375, "vdd": 1.14}
    header.write_text(".lib x mos_ss\n.param vdd=1.14\n.param vcc=2.375\n")
    with pytest.raises(link.ModelError):
        blocks.corner_settings(header)


def test_slope_through_origin():
    assert blocks.slope_through_origin([1, 2, 3], [2.0, 4.0, 6.0]) == pytest.approx(2.0)


def test_return_loss_picks_the_worst_point_in_either_order():
    freq = np.array([1e9, 2e9, 8e9])
    # 150 ohm on 75 reflects a third (9.54 dB); 100 ohm reflects a seventh (16.9 dB); 8 GHz is out of band
    for values in ([150.0, 100.0, 1e6], [100.0, 150.0, 1e6]):
        table = {"freq": freq, "zout": np.array(values, dtype=complex)}
        assert blocks.return_loss_db(table, 75) == pytest.approx(20 * np.log10(3), rel=1e-6)


def test_return_loss_with_no_point_in_band_fails():
    with pytest.raises(link.ModelError):
        blocks.return_loss_db({"freq": np.array([6e9]), "zout": np.array([75.0 + 0j])}, 75)


def synthetic_runs(corner, load, codes, a, b, r_rep, i_unit):
    """What the termination runs print for a termination of exactly a/n + b and a replica of r_rep, i_unit."""
    resistance = load + corner.cable_resistance
    main = params.MAIN_FFE_OFF[load]
    lsb = corner.tap_step / (8 * corner.replica_ratio) * corner.replica_gain
    values = {}
    for n in codes:
        zout = a / n + b
        total = 1 / (1 / zout + 1 / resistance)
        standing = r_rep * i_unit * (corner.n0 + corner.beta(load) * n) / (2 * corner.replica_ratio)
        replica = blocks.mode_codes(corner, load, n, main).replica(main) * lsb
        for state, rep in (("ones", standing + r_rep * replica), ("zeros", standing)):
            values.update({f"zr_{state}{n}": total, f"zi_{state}{n}": 0.0, f"drep_{state}{n}": rep,
                           f"dsdo_{state}{n}": rep})
    return values


def test_termination_fit_recovers_its_numbers():
    corner = Corner()
    for load, a, b in ((75, 3400.0, 44.0), (50, 3600.0, 27.0)):
        codes = blocks.termination_codes(corner, load)
        values = synthetic_runs(corner, load, codes, a, b, 240.0, 31e-6)
        fitted = blocks.fit_termination(corner, load, codes, values)
        assert fitted["a"] == pytest.approx(a, rel=1e-6)
        assert fitted["b"] == pytest.approx(b, rel=1e-6)
        assert fitted["r_rep"] == pytest.approx(240.0, rel=1e-6)
        assert fitted["i_unit"] == pytest.approx(31e-6, rel=1e-6)


def test_replica_alone_places_the_match_whatever_zout():
    corner = Corner()
    values = synthetic_runs(corner, 75, [106], 900.0, 60.0, 225.0, 30.6e-6)
    r_rep, i_unit = blocks.replica_of(corner, 75, [106], values)
    assert r_rep == pytest.approx(225.0, rel=1e-6)
    assert i_unit == pytest.approx(30.6e-6, rel=1e-6)


def test_termination_codes_bracket_the_match():
    corner = Corner()
    low, middle, high = blocks.termination_codes(corner, 75)
    assert low < corner.match_code(75.4, 75) < high
    assert middle == round(corner.match_code(75.4, 75))


def test_recommended_beta_lands_the_match_on_the_load():
    # a = R_rep n0 / N and b = R_rep beta / N give back beta itself
    corner = Corner(r_rep=250.0, zout_a={75: 3500.0, 50: 3500.0}, zout_b={75: 250 * 0.6797 / 4, 50: 250 * 0.4609 / 4},
                    beta_code={75: 87, 50: 59}, coil_resistance=0.0)
    assert blocks.recommended_beta(corner, 75) == 87
    assert blocks.recommended_beta(corner, 50) == 59
    # a 4.6% larger gm term needs a larger beta, and the match then meets Z_out
    corner.zout_a[75] = 3660.0
    code = blocks.recommended_beta(corner, 75)
    assert code > 87
    corner.beta_code[75] = code
    n = corner.match_code(75.4, 75)
    assert corner.zout(n, 75) == pytest.approx(75.4, rel=0.005)


def test_recommended_beta_takes_the_coil_into_the_match():
    # the pad's b holds the pair's R_rep beta / N - 2 R_c and the coil's R_c, so beta comes back
    corner = Corner(r_rep=250.0, zout_a={75: 3500.0, 50: 3500.0}, coil_resistance=1.3,
                    zout_b={75: 250 * 92 / 128 / 4 - 1.3, 50: 250 * 64 / 128 / 4 - 1.3})
    assert blocks.recommended_beta(corner, 75) == 92
    assert blocks.recommended_beta(corner, 50) == 64
    n = corner.match_code(75.4, 75)
    assert corner.zout(n, 75) == pytest.approx(75.4, rel=1e-9)
    # read as if the coil were not there, beta comes out R_c / (R_rep / N) x 128 = 2.7 codes low
    corner.coil_resistance = 0.0
    assert blocks.recommended_beta(corner, 75) == 89


def test_recommended_beta_fails_without_room_for_gm():
    corner = Corner(zout_b={75: 80.0, 50: 28.6})
    with pytest.raises(link.ModelError):
        blocks.recommended_beta(corner, 75)


def test_time_constant_of_a_known_exponential():
    time = np.linspace(0, 1e-6, 5001)
    start, tau = 0.5e-9, 100e-9
    values = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    assert blocks.time_constant(time, values, start) == pytest.approx(tau, rel=0.01)
    assert blocks.time_constant(time, 2 * values, start) == pytest.approx(tau, rel=0.01)


def test_time_constant_of_an_unsettled_step_fails():
    time = np.linspace(0, 1e-6, 5001)
    values = 1 - np.exp(-time / 1e-6)
    with pytest.raises(link.ModelError):
        blocks.time_constant(time, values, 0.0)


def test_subcircuit_ports_are_read(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt lp_filter in out vss\nr1 in out 1k\n.ends\n")
    assert blocks.subcircuit_ports(netlist, "lp_filter") == ["in", "out", "vss"]
    assert blocks.subcircuit_ports(netlist, "strongarm") is None


def test_tail_gain_is_read_back_from_the_standing_drop():
    corner = Corner(bleed=20e-6)
    load, codes = 75, [96, 106, 117]
    truth = Corner(bleed=20e-6, tail_gain=0.955)
    resistance = load + corner.cable_resistance
    fitted = {"zout_zeros": np.array([truth.zout(n, load) for n in codes]),
              "rep_zeros": np.array([truth.d_rep(0.0, n, load) for n in codes]),
              "sdo_zeros": np.array([truth.d_sdo(0.0, n, load, resistance) for n in codes])}
    assert blocks.tail_gain_of(corner, load, codes, fitted) == pytest.approx(0.955, rel=1e-9)


def test_pattern_source_holds_each_bit_and_edges_at_its_ui():
    line = blocks.pattern_source("vx", "x", ["a", "a", "b", "a"], 1e-9, edge=20e-12)
    words = line.split("pwl(")[1].rstrip(")").split()
    points = list(zip(map(float, words[0::2]), words[1::2]))
    assert points == [(0.0, "a"), (1.2e-9, "a"), (1.22e-9, "b"), (1.3e-9, "b"), (1.32e-9, "a")]


def flat_simulator(tmp_path, monkeypatch, stop):
    """blocks.simulate replaced by a run that writes a drop of 0.25 V up to `stop`; returns the decks it got
    and a corner header."""
    decks = []

    def fake(folder, name, lines, names):
        decks.append((name, lines))
        grid = np.arange(0, stop, 1e-12)
        (tmp_path / f"{name}.txt").write_text("time drop\n" + "\n".join(f"{t:.6e} 0.25" for t in grid) + "\n")
        return {}

    monkeypatch.setattr(blocks, "simulate", fake)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vcc=2.5\n.param vdd=1.2\n")
    return decks, header


def test_driver_prbs_drives_pre_ahead_and_post_behind_main(tmp_path, monkeypatch):
    from txlane import deck as lane_deck
    decks, header = flat_simulator(tmp_path, monkeypatch, 20e-9)
    codes = lane_deck.Codes(mode=0, n=110, beta=92, main=62, pre=4, post=30)
    record = blocks.driver_prbs(Corner(), header, header, tmp_path, 75, codes)
    assert record["drop"].shape == (127, link.STEPS)
    assert np.allclose(record["drop"], 0.25)
    sources = {line.split()[0]: line for line in decks[0][1] if line.startswith("v") and "pwl(" in line}
    assert set(sources) == {f"v{tap}{side}_prbs" for tap in ("pre", "main", "post") for side in "pn"}

    def first_edge(name):
        return float(sources[name].split("pwl(")[1].split()[2])

    assert first_edge("vpostp_prbs") - first_edge("vmainp_prbs") == pytest.approx(link.UI)
    assert first_edge("vmainp_prbs") - first_edge("vprep_prbs") == pytest.approx(link.UI)
    assert not any(line.startswith(("rmainp_prbs data", "rprep_prbs data")) for line in decks[0][1])


def stepped_corner():
    """A pad measured as an ideal step of 75 ohm per ampere into 75 ohm, every tap falling back to main's."""
    corner = Corner()
    time = np.arange(0, 1.5e-9, 1e-12)
    corner.waves["pad_step75_main"] = {"time": time, "drop": np.full(len(time), 75.0), "resistance": 75.0}
    return corner


def synthetic_record(corner, rows, count=300, seed=11):
    """A pattern run whose drop is the steps' own plus the given term rows from lag -2 and a constant."""
    from txlane import deck as lane_deck
    bits = np.random.default_rng(seed).integers(0, 2, blocks.PRBS_WARMUP_BITS + count + 2)
    streams = blocks.tap_streams(bits)
    codes = lane_deck.Codes(main=60, pre=4, post=32)
    drop = link.linear_pad_drop(corner, 75, streams, codes) + 0.3
    main = corner.tap_current("main", 60)
    sequences = link.term_sequences(np.asarray(streams["main"], dtype=float))
    for term, kernel in rows.items():
        flat = kernel.ravel()
        for event in np.nonzero(sequences[term])[0]:
            start = (event - 2) * link.STEPS
            inside = slice(max(start, 0), min(start + len(flat), len(drop)))
            drop[inside] += main * flat[inside.start - start:inside.stop - start]
    drop = drop.reshape(len(sequences["correction"]), link.STEPS)[blocks.PRBS_WARMUP_BITS:]
    return {"streams": streams, "drop": drop, "resistance": 75.4, "codes": codes}


def test_driver_terms_are_recovered_from_a_pattern_run():
    corner = stepped_corner()
    rng = np.random.default_rng(5)
    lags = len(blocks.TERM_LAGS)
    rows = {term: rng.normal(0.0, 2.0, (lags, link.STEPS)) for term in link.DRIVER_TERMS}
    terms, before, after = blocks.fit_driver_terms(corner, 75, synthetic_record(corner, rows))
    assert terms["first"] == -2 and terms["resistance"] == 75.4
    for term in link.DRIVER_TERMS:
        assert np.allclose(terms[term], rows[term], atol=1e-9)
    assert before > 0.01 and after < 1e-9


def test_a_run_without_terms_leaves_no_terms():
    corner = stepped_corner()
    terms, before, after = blocks.fit_driver_terms(corner, 75, synthetic_record(corner, {}))
    assert all(np.abs(terms[term]).max() < 1e-9 for term in link.DRIVER_TERMS)
    assert before < 1e-9


def test_driver_terms_from_too_short_a_run_fail():
    corner = stepped_corner()
    with pytest.raises(link.ModelError):
        blocks.fit_driver_terms(corner, 75, synthetic_record(corner, {}, count=60))


def test_term_pattern_runs_seeded_bits_with_the_taps_related(tmp_path, monkeypatch):
    from txlane import deck as lane_deck
    decks, header = flat_simulator(tmp_path, monkeypatch, 40e-9)
    codes = lane_deck.Codes(mode=0, n=110, beta=92, main=60, pre=4, post=32)
    record = blocks.term_pattern(Corner(), header, header, tmp_path, 75, codes)
    again = blocks.term_pattern(Corner(), header, header, tmp_path, 75, codes)
    assert decks[0][0] == "pad_pattern75" and record["drop"].shape == (blocks.TERM_BITS, link.STEPS)
    assert all(np.array_equal(record["streams"][tap], again["streams"][tap]) for tap in ("pre", "main", "post"))
    main = np.asarray(record["streams"]["main"])
    assert np.array_equal(np.asarray(record["streams"]["pre"])[:-1], main[1:])
    assert np.array_equal(np.asarray(record["streams"]["post"])[1:], main[:-1])
