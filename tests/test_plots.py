"""Data step of the training-trace plot."""

import math

import numpy as np
import pytest

from txlane import plots
from txlane.model.loop import TrainingResult


def result(flags, time=None, n=None, trim=None):
    time = np.arange(1, 11) * 0.0512 if time is None else np.asarray(time)
    n = np.arange(10) * 20 if n is None else np.asarray(n)
    trim = np.full(10, 64) if trim is None else np.asarray(trim)
    seen = {"open_load": None, "low_load": None, "lock": None, "timeout": None}
    seen.update(flags)
    return TrainingResult(n=0, trim=64, replica={}, taps={}, settling_us=math.nan,
                          lock=False, open_load=False, low_load=False, timeout=False, flags_seen=seen,
                          mission_n=[], time_us=time, n_trace=n, trim_trace=trim)


def test_flag_takes_the_code_of_its_clock():
    # 0.2048 us is the fourth sample, where n is 60
    marks = plots.flag_marks(result({"lock": 0.2048}))
    assert marks == [(0.2048, "LOCK", 60)]


def test_no_flag_no_mark():
    assert plots.flag_marks(result({})) == []


@pytest.mark.parametrize("first, second", [("open_load", "timeout"), ("timeout", "open_load")])
def test_marks_come_earliest_first(first, second):
    marks = plots.flag_marks(result({first: 0.1024, second: 0.4096}))
    labels = {"open_load": "OPEN", "timeout": "TIMEOUT"}
    assert [mark[1] for mark in marks] == [labels[first], labels[second]]
    assert [mark[2] for mark in marks] == [20, 140]


def test_missing_flag_fails():
    broken = result({})
    del broken.flags_seen["low_load"]
    with pytest.raises(ValueError, match="low_load"):
        plots.flag_marks(broken)


def test_flag_outside_the_trace_fails():
    with pytest.raises(ValueError, match="outside"):
        plots.flag_marks(result({"lock": 3.0}))
    with pytest.raises(ValueError, match="outside"):
        plots.flag_marks(result({"lock": math.nan}))


@pytest.mark.parametrize("changes", [
    dict(n=np.arange(9)),
    dict(trim=np.full(11, 64)),
    dict(time=np.zeros(10)),
    dict(time=np.r_[np.arange(9) * 0.05, math.nan]),
    dict(n=np.arange(10) * 40),
    dict(time=np.array([]), n=np.array([]), trim=np.array([])),
])
def test_garbled_trace_fails(changes):
    with pytest.raises(ValueError):
        plots.training_trace(result({}, **changes))


@pytest.mark.parametrize("argument", ["typ", "nocorner=waves.txt", "slow="])
def test_eye_argument_needs_a_corner_and_waves(argument):
    with pytest.raises(SystemExit):
        plots.main(["--eye", argument])
