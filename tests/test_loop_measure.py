# Loop timing measurement tests

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import loop_measure as lm  # noqa: E402
from pfm_measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.2
LEVEL = 0.6
T = np.arange(0, 60 * NS, 5e-12)


def logic(spans):
    """Waveform high inside each (start, end) span, with 20 ps edges."""
    v = np.zeros_like(T)
    for start, end in spans:
        v = np.maximum(v, np.clip((T - start) / 20e-12, 0, 1) * np.clip((end - T) / 20e-12 + 1, 0, 1))
    return VDD * np.clip(v, 0, 1)


def cycles(slack, count=6, period=8 * NS, width=2 * NS):
    """Trig high for 1 ns from each event; idle low for width, re-arming slack after trig fell."""
    trig, busy = [], []
    for k in range(count):
        start = 4 * NS + k * period
        trig.append((start, start + width - slack))
        busy.append((start + 0.1 * NS, start + width))
    idle = VDD - logic(busy)
    return logic(trig), idle


def test_known_slack():
    trig, idle = cycles(0.4 * NS)
    slacks = lm.lockout_slack(T, trig, idle, LEVEL, t0=0, t1=T[-1])
    assert slacks.size == 6
    assert np.allclose(slacks, 0.4 * NS, atol=5e-12)


def test_stale_trigger_reads_negative():
    trig, idle = cycles(-0.3 * NS)
    slacks = lm.lockout_slack(T, trig, idle, LEVEL, t0=0, t1=T[-1])
    assert np.all(slacks < 0)
    assert np.allclose(slacks, -0.3 * NS, atol=5e-12)


def test_smallest_slack_either_order():
    small, _ = cycles(0.15 * NS)
    large, idle = cycles(0.9 * NS)
    for first, second in ((small, large), (large, small)):
        trig = np.where(T < 28 * NS, first, second)
        slacks = lm.lockout_slack(T, trig, idle, LEVEL, t0=0, t1=T[-1])
        assert slacks.min() == pytest.approx(0.15 * NS, abs=5e-12)
        assert slacks.max() == pytest.approx(0.9 * NS, abs=5e-12)


def test_idle_falls_are_not_rearms():
    trig, idle = cycles(0.4 * NS)
    slacks = lm.lockout_slack(T, trig, VDD - idle, LEVEL, t0=0, t1=T[-1])
    assert not np.allclose(slacks, 0.4 * NS, atol=0.05 * NS)


def test_window_with_one_rearm_fails():
    trig, idle = cycles(0.4 * NS)
    with pytest.raises(MeasureError):
        lm.lockout_slack(T, trig, idle, LEVEL, t0=0, t1=7 * NS)


def test_garbled_input_fails():
    trig, idle = cycles(0.4 * NS)
    with pytest.raises(MeasureError):
        lm.lockout_slack(T, trig[:-3], idle, LEVEL, t0=0, t1=T[-1])
    bad = trig.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        lm.lockout_slack(T, bad, idle, LEVEL, t0=0, t1=T[-1])
    with pytest.raises(MeasureError):
        lm.lockout_slack(T, trig, idle, LEVEL, t0=0, t1=2 * T[-1])
