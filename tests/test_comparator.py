import numpy as np
import pytest

from txlane import comparator
from txlane.comparator import MeasurementError, Timeline

CLOCK = 51.2e-9
VDD = 1.2


def ramp_pair(start, ramp, span, stop, step=1e-9):
    """x rising from -span to +span over one ramp and back over the next, flat outside."""
    time = np.arange(0, stop, step)
    phase = np.clip((time - start) / ramp, 0, 2)
    x = np.where(phase <= 1, -span + 2 * span * phase, span - 2 * span * (phase - 1))
    return time, x


def clocked(time, x, trip, lag, hysteresis=0.0):
    """q of a comparator deciding every clock on x delayed by a first-order lag, with hysteresis."""
    filtered = np.empty_like(x)
    filtered[0] = x[0]
    for index in range(1, len(x)):
        step = (time[index] - time[index - 1]) / lag
        filtered[index] = filtered[index - 1] + (x[index] - filtered[index - 1]) * step
    q = np.zeros_like(x)
    state = 0.0
    next_edge = 0.0
    for index, now in enumerate(time):
        if now >= next_edge:
            edge = trip - hysteresis / 2 if state else trip + hysteresis / 2
            state = VDD if filtered[index] > edge else 0.0
            next_edge += CLOCK
        q[index] = state
    return q


@pytest.mark.parametrize("known", [0.003, -0.007])
def test_trip_finds_a_known_offset(known):
    time, x = ramp_pair(0.3e-6, 5e-6, 0.02, 10.5e-6)
    q = clocked(time, x, known, 95e-9)
    assert comparator.trip(time, x, q, 0.3e-6, 5e-6, VDD / 2) == pytest.approx(known, abs=0.3e-3)


@pytest.mark.parametrize("lag, hysteresis", [(50e-9, 0.004), (200e-9, 0.0)])
def test_trip_cancels_lag_and_hysteresis(lag, hysteresis):
    time, x = ramp_pair(0.3e-6, 5e-6, 0.02, 10.5e-6)
    q = clocked(time, x, 0.002, lag, hysteresis)
    assert comparator.trip(time, x, q, 0.3e-6, 5e-6, VDD / 2) == pytest.approx(0.002, abs=0.3e-3)


def test_trip_fails_when_q_never_changes():
    time, x = ramp_pair(0.3e-6, 5e-6, 0.02, 10.5e-6)
    with pytest.raises(MeasurementError):
        comparator.trip(time, x, np.zeros_like(x), 0.3e-6, 5e-6, VDD / 2)


def test_trip_fails_when_the_offset_lies_outside_the_ramp():
    time, x = ramp_pair(0.3e-6, 5e-6, 0.02, 10.5e-6)
    q = clocked(time, x, -0.05, 95e-9)
    with pytest.raises(MeasurementError):
        comparator.trip(time, x, q, 0.3e-6, 5e-6, VDD / 2)


def test_trip_fails_on_a_garbled_input():
    time, x = ramp_pair(0.3e-6, 5e-6, 0.02, 10.5e-6)
    q = clocked(time, x, 0.0, 95e-9)
    x[100] = np.nan
    with pytest.raises(MeasurementError):
        comparator.trip(time, x, q, 0.3e-6, 5e-6, VDD / 2)
    with pytest.raises(MeasurementError):
        comparator.trip(time, x[:-5], q, 0.3e-6, 5e-6, VDD / 2)


def bench_table(timeline, untrimmed, trimmed, code, done_at=None):
    """A table like the bench's, from the two ramp pairs and the logic's outputs."""
    time = np.arange(0, timeline.stop, 2e-9)
    t = timeline
    u, v = t.untrimmed_span, t.trimmed_span
    corners = [(0, -u), (t.untrimmed_start, -u), (t.untrimmed_start + t.untrimmed_ramp, u), (t.untrimmed_end, -u),
               (t.untrimmed_end + 0.2e-6, 0), (t.trimmed_start - t.trimmed_lead, 0), (t.trimmed_start, -v),
               (t.trimmed_start + t.trimmed_ramp, v), (t.trimmed_end, -v)]
    x = np.interp(time, *zip(*corners))
    trip = np.where(time < timeline.search_start, untrimmed, trimmed)
    q = clocked(time, x - trip, 0.0, 95e-9)
    done_at = timeline.search_start + 1.9e-6 if done_at is None else done_at
    table = {"time": time, "x": x, "v(q)": q}
    table["v(cal_short)"] = np.where((time > timeline.search_start) & (time < done_at), VDD, 0.0)
    table["v(done)"] = np.where(time >= done_at, VDD, 0.0)
    for bit in range(7):
        table[f"v(trim{bit})"] = np.where((time >= done_at) & bool(code >> bit & 1), VDD, 0.0)
    return table


def test_measure_reads_both_offsets_and_the_code():
    timeline = Timeline()
    figures = comparator.measure(bench_table(timeline, -0.031, 0.0015, 77), timeline, VDD)
    assert figures["offset_untrimmed_mv"] == pytest.approx(31, abs=1.2)
    assert figures["offset_mv"] == pytest.approx(1.5, abs=0.3)
    assert figures["trim_code"] == 77


def test_measure_fails_when_the_search_does_not_finish():
    timeline = Timeline()
    table = bench_table(timeline, 0.01, 0.001, 64, done_at=timeline.stop + 1)
    with pytest.raises(MeasurementError):
        comparator.measure(table, timeline, VDD)


def test_measure_fails_on_a_missing_column():
    timeline = Timeline()
    table = bench_table(timeline, 0.01, 0.001, 64)
    del table["v(trim3)"]
    with pytest.raises(MeasurementError):
        comparator.measure(table, timeline, VDD)


def test_read_table_fails_on_an_empty_or_garbled_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        comparator.read_table(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time x v(q)\n0 0.1\n1e-9 0.2 0.3\n")
    with pytest.raises(MeasurementError):
        comparator.read_table(garbled)
    with pytest.raises(MeasurementError):
        comparator.read_table(tmp_path / "missing.txt")


def test_timeline_keeps_the_clock_phase_of_ramps_of_5_us():
    earlier = Timeline(untrimmed_ramp=5e-6).trimmed_start - Timeline().trimmed_start
    assert earlier / CLOCK == pytest.approx(97, abs=1e-6)
