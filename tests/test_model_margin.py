import math

import numpy as np
import pytest

from txlane import deck, plots
from txlane.model import link, margin
from txlane.model.params import Corner

TRAINED = deck.Codes(mode=0, n=110, main=62, pre=4, post=30, beta=92)


def flat_channel(ohms=75.0):
    freq = link.frequencies()[:link.AC_POINTS + 1]
    return link.Channel(75, freq, np.full(len(freq), ohms, dtype=complex), np.ones(len(freq), dtype=complex))


def made_up_corner():
    """The analytic pad on a resistive 75 ohm channel, with no pad capacitance and an instant REP."""
    corner = Corner(bleed=0.0, sdo_capacitance=0.0, rep_tau=0.0)
    corner.waves["channel75"] = flat_channel()
    return corner


def expected_mv(corner, n, main, pre, post, load=75.0):
    """Far-end eye of the clean channel: the net tap current into Z_out(n) beside R_L, with REP's feed."""
    zout = corner.zout(n, 75)
    replica = corner.r_rep * (corner.n0 / n + corner.beta(75)) / corner.replica_ratio
    return 1e3 * (main - pre - post) * corner.tap_step * (zout + replica) * load / (zout + load)


def row(scan, n, main, height):
    return {"scan": scan, "n": n, "main": main, "pre": 4, "post": 30, "eye_height_mv": height, "eye_width_ui": 0.8}


def test_scan_on_a_made_up_corner_gives_the_clean_channel_eye():
    corner = made_up_corner()
    corners = {n: corner for n in margin.scan_n_codes(TRAINED.n)}
    rows = margin.scan(corners, TRAINED, margin.scan_main_codes(TRAINED))
    point = rows[0]
    assert point["scan"] == "trained"
    assert point["eye_height_mv"] == pytest.approx(expected_mv(corner, 110, 62, 4, 30), rel=2e-3)
    by_n = {item["n"]: item["eye_height_mv"] for item in rows if item["scan"] == "n"}
    assert by_n[77] == pytest.approx(expected_mv(corner, 77, 62, 4, 30), rel=2e-3)
    assert by_n[143] == pytest.approx(expected_mv(corner, 143, 62, 4, 30), rel=2e-3)
    # Z_out falls as n rises, and the launch with it
    assert by_n[77] > by_n[110] > by_n[143]
    by_main = {item["main"]: item["eye_height_mv"] for item in rows if item["scan"] == "main"}
    assert by_main[40] == pytest.approx(expected_mv(corner, 110, 40, 4, 30), rel=2e-3)


def test_summary_of_a_made_up_corner_finds_main_where_the_eye_crosses_100_mv():
    corner = made_up_corner()
    rows = margin.scan({n: corner for n in margin.scan_n_codes(TRAINED.n)}, TRAINED, margin.scan_main_codes(TRAINED))
    figures = margin.summary(rows)
    # about 4.3 mV a main code, so the eye first reaches 100 mV at main = 34 + 100 / 4.29
    per_code = expected_mv(corner, 110, 1, 0, 0)
    assert figures["main_low_code"] == math.ceil(34 + 100 / per_code)
    assert figures["main_high_code"] == 62 == figures["main_scan_high_code"]
    assert (figures["n_low_code"], figures["n_high_code"]) == (77, 143)
    assert figures["trained_n_code"] == 110 and figures["trained_post_code"] == 30


def test_n_codes_are_the_multiples_of_the_trained_n_within_the_code():
    codes = margin.scan_n_codes(110)
    assert (len(codes), codes[0], codes[6], codes[-1]) == (13, 77, 110, 143)
    assert margin.scan_n_codes(110, scales=(0.9, 1.1)) == [99, 110, 121]
    assert margin.scan_n_codes(230)[-1] == 255
    with pytest.raises(margin.MarginError):
        margin.scan_n_codes(0)


def test_main_codes_stop_at_the_peak():
    assert margin.scan_main_codes(TRAINED) == list(range(1, 63))
    with pytest.raises(margin.MarginError):
        margin.scan_main_codes(TRAINED, peak=34)


@pytest.mark.parametrize("reverse", [False, True])
def test_range_is_the_unbroken_run_around_the_trained_point(reverse):
    heights = {70: 120.0, 80: 95.0, 90: 104.0, 100: 130.0, 110: 101.0, 120: 99.0, 130: 140.0}
    rows = [row("n", n, 62, height) for n, height in heights.items()]
    rows = rows[::-1] if reverse else rows
    assert margin.passing_range(rows, "n", 100) == (90, 110)
    assert margin.passing_range(rows, "n", 130) == (130, 130)
    assert margin.passing_range(rows, "n", 80) is None


def test_range_of_garbled_rows_fails():
    rows = [row("n", 90, 62, 120.0), row("n", 100, 62, math.nan)]
    with pytest.raises(margin.MarginError, match="not a number"):
        margin.passing_range(rows, "n", 90)
    with pytest.raises(margin.MarginError, match="trained"):
        margin.passing_range([row("n", 90, 62, 120.0)], "n", 100)
    with pytest.raises(margin.MarginError, match="twice"):
        margin.passing_range([row("n", 90, 62, 120.0), row("n", 90, 62, 121.0)], "n", 90)
    with pytest.raises(margin.MarginError):
        margin.passing_range([], "n", 90)


def scan_rows():
    return [row("trained", 110, 62, 130.0), row("n", 100, 62, 135.0), row("n", 110, 62, 130.0),
            row("main", 110, 50, 90.0), row("main", 110, 62, 130.0)]


def test_scan_file_reads_back(tmp_path):
    path = margin.write_scan(tmp_path / "scan.csv", scan_rows())
    rows = margin.read_scan(path)
    assert rows == scan_rows()
    assert margin.summary(rows)["main_low_code"] == 62


@pytest.mark.parametrize("change", [
    lambda text: text.replace("130.000", "1e3x", 1),
    lambda text: text.replace("trained,", "trainee,", 1),
    lambda text: text.replace("eye_width_ui", "width", 1),
    lambda text: text.replace("135.000", "nan", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("trained")),
    lambda text: text.rsplit(",", 1)[0],
    lambda text: "",
])
def test_garbled_scan_file_fails(tmp_path, change):
    path = margin.write_scan(tmp_path / "scan.csv", scan_rows())
    path.write_text(change(path.read_text()))
    with pytest.raises(margin.MarginError):
        margin.read_scan(path)


def test_missing_scan_file_fails(tmp_path):
    with pytest.raises(margin.MarginError):
        margin.read_scan(tmp_path / "none.csv")


def test_plot_is_drawn_and_needs_the_trained_point(tmp_path):
    path = plots.plot_margin_scan({"typ": scan_rows()}, tmp_path / "margin.png")
    assert path.stat().st_size > 0
    with pytest.raises(ValueError, match="trained"):
        plots.plot_margin_scan({"typ": scan_rows()[1:]}, tmp_path / "broken.png")


def test_bench_without_a_header_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert margin.main(["--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
