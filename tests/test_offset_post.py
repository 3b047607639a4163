# Tests of the offset bench's offset and lockout-slack figures

import importlib.util
import os
import sys

import numpy as np
import pytest

# load the post script by path, because benches/offset.py has the same module name
_spec = importlib.util.spec_from_file_location(
    "offset_post", os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post", "offset.py"))
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from pfm_measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.2
T = np.arange(140 * NS, 300 * NS, 5e-12)


def logic(spans):
    """Waveform high inside each (start, end) span, with 20 ps edges."""
    v = np.zeros_like(T)
    for start, end in spans:
        v = np.maximum(v, np.clip((T - start) / 20e-12, 0, 1) * np.clip((end - T) / 20e-12 + 1, 0, 1))
    return VDD * np.clip(v, 0, 1)


def loop(slack, period=4 * NS, width=2 * NS):
    """Trig and idle of a loop whose every re-arm comes slack after trig fell."""
    trig, busy = [], []
    start = 210 * NS
    while start < 298 * NS:
        trig.append((start, start + width - slack))
        busy.append((start + 0.1 * NS, start + width))
        start += period
    return logic(trig), VDD - logic(busy)


def pulses(width, period):
    """Pulses of the given width every period from 141 ns."""
    return logic([(start, start + width) for start in np.arange(141 * NS, 300 * NS, period)])


def waves(slack_p, slack_n, duty_p=0.35, duty_n=0.35):
    trig_p, idle_p = loop(slack_p)
    trig_n, idle_n = loop(slack_n, period=5 * NS)
    return {"time": T, "v(vdda)": np.full_like(T, VDD),
            "v(pulsep)": pulses(duty_p * 6 * NS, 6 * NS), "v(pulsen)": pulses(duty_n * 5 * NS, 5 * NS),
            "v(xloops.xp.trig)": trig_p, "v(xloops.xp.xmono.idle)": idle_p,
            "v(xloops.xn.trig)": trig_n, "v(xloops.xn.xmono.idle)": idle_n}


def test_known_slack_of_each_side():
    out = post.figures(waves(0.4 * NS, 0.7 * NS))
    assert out["slack_min_p_ns"] == pytest.approx(0.4, abs=0.01)
    assert out["slack_min_n_ns"] == pytest.approx(0.7, abs=0.01)
    assert out["stale_rearms"] == 0
    # re-arms from 215 to 295 ns: every 4 ns on P, every 5 ns on N
    assert out["rearms_p"] == 20
    assert out["rearms_n"] == 16


def test_smallest_of_both_sides_either_order():
    for small, large in ((0.2, 0.9), (0.9, 0.2)):
        out = post.figures(waves(small * NS, large * NS))
        assert out["slack_min_ns"] == pytest.approx(0.2, abs=0.01)


def test_stale_rearm_counts_and_reads_negative():
    out = post.figures(waves(-0.3 * NS, 0.5 * NS))
    assert out["slack_min_ns"] == pytest.approx(-0.3, abs=0.01)
    assert out["stale_rearms"] == out["rearms_p"]


def test_offset_sign_and_size():
    out = post.figures(waves(0.4 * NS, 0.4 * NS, duty_p=0.40, duty_n=0.30))
    assert out["duty_p_pct"] == pytest.approx(40, abs=0.2)
    assert out["duty_n_pct"] == pytest.approx(30, abs=0.2)
    assert out["offset_pct"] == pytest.approx(10, abs=0.3)
    out = post.figures(waves(0.4 * NS, 0.4 * NS, duty_p=0.30, duty_n=0.40))
    assert out["offset_pct"] == pytest.approx(-10, abs=0.3)


def test_missing_signal_fails():
    record = waves(0.4 * NS, 0.4 * NS)
    del record["v(xloops.xn.trig)"]
    with pytest.raises(MeasureError):
        post.figures(record)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "offset.txt"
    path.write_text("time v(vdda)\n0 1.2\n1e-9 garbled\n")
    with pytest.raises(MeasureError):
        post.figures(post.measure.read_waves(str(path)))
