# Block measurement tests

import importlib.util
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import block_measure as bm  # noqa: E402
import noise as noise_post  # noqa: E402
from pfm_measure import MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.2
LEVEL = 0.6


def square(t, starts, width):
    """Logic waveform high for width after each start, with 20 ps edges."""
    v = np.zeros_like(t)
    for start in starts:
        v = np.maximum(v, np.clip((t - start) / 20e-12, 0, 1) * np.clip((start + width - t) / 20e-12 + 1, 0, 1))
    return VDD * np.clip(v, 0, 1)


def tap_waves(t, events, delay=2 * NS):
    """Fifteen taps, each toggling once per event at its share of the delay."""
    taps = []
    for index in range(1, 16):
        level = np.zeros_like(t)
        for event in events:
            level = np.where(t >= event + index * delay / 15, 1 - level, level)
        taps.append(VDD * level)
    return taps


# monostable

def monostable_case(events, pulse_events=None, width=2 * NS):
    t = np.arange(0, 56 * NS, 5e-12)
    pulse = square(t, events if pulse_events is None else pulse_events, width)
    return bm.monostable_figures(t, pulse, tap_waves(t, events), LEVEL, rest=(0, 9 * NS),
                                 singles=[(10 * NS, 20 * NS), (20 * NS, 30 * NS), (30 * NS, 40 * NS)],
                                 held=(40 * NS, 49 * NS))


def test_monostable_known_answer():
    figures = monostable_case([11 * NS, 21 * NS, 31 * NS, 41 * NS, 43.3 * NS, 45.6 * NS])
    assert figures["mono_rest_low"] == 1
    assert figures["mono_pulses_min"] == figures["mono_pulses_max"] == 1
    assert figures["mono_toggles_min"] == figures["mono_toggles_max"] == 15
    assert figures["mono_tp_ns"] == pytest.approx(2.0, abs=0.03)
    assert figures["mono_refires"] == 3


def test_monostable_sees_extra_pulse_and_pulse_at_rest():
    figures = monostable_case([11 * NS, 21 * NS, 31 * NS], [5 * NS, 11 * NS, 21 * NS, 24 * NS, 31 * NS])
    assert figures["mono_rest_low"] == 0
    assert figures["mono_pulses_min"] == 1
    assert figures["mono_pulses_max"] == 2


def test_monostable_counts_a_double_event_in_both_orders():
    for events in ([11 * NS, 21 * NS, 24 * NS, 31 * NS], [11 * NS, 14 * NS, 21 * NS, 31 * NS]):
        figures = monostable_case(events)
        assert figures["mono_toggles_min"] == 15
        assert figures["mono_toggles_max"] == 30


def test_monostable_rejects_wrong_tap_count():
    t = np.arange(0, 56 * NS, 5e-12)
    with pytest.raises(MeasureError, match="15"):
        bm.monostable_figures(t, square(t, [11 * NS], 2 * NS), tap_waves(t, [11 * NS])[:14], LEVEL,
                              rest=(0, 9 * NS), singles=[(10 * NS, 20 * NS)], held=(40 * NS, 49 * NS))


# sink charge

def test_pulse_charges_known_answer():
    t = np.arange(0, 100 * NS, 5e-12)
    starts = [10 * NS, 30 * NS, 50 * NS]
    pulse = square(t, starts, 2 * NS)
    current = 150e-6 * pulse / VDD
    charges = bm.pulse_charges(t, current, pulse, LEVEL, 0, 90 * NS)
    assert charges == pytest.approx([300e-15] * 3, rel=0.02)


def test_pulse_charges_needs_two_pulses():
    t = np.arange(0, 100 * NS, 5e-12)
    pulse = square(t, [10 * NS], 2 * NS)
    with pytest.raises(MeasureError, match="at least two"):
        bm.pulse_charges(t, pulse, pulse, LEVEL, 0, 90 * NS)


def sink_case(n_scale_busy):
    t = np.arange(0, 450 * NS, 10e-12)
    burst = list(np.arange(40 * NS, 200 * NS, 4.2 * NS))
    pulse_p = square(t, burst + [400 * NS], 2 * NS)
    pulse_p = np.maximum(pulse_p, square(t, [400 * NS], 40 * NS))
    pulse_n = square(t, [60 * NS, 120 * NS, 260 * NS, 340 * NS], 2 * NS)
    current_p = 150e-6 * pulse_p / VDD
    scale = np.where(t < 200 * NS, n_scale_busy, 1.0)
    current_n = 150e-6 * scale * pulse_n / VDD
    gate = 0.5 + 0.002 * (pulse_p / VDD) * (t < 200 * NS)
    return bm.sink_figures(t, pulse_p, pulse_n, current_p, current_n, gate, LEVEL,
                           burst=(30 * NS, 200 * NS), isolated=(200 * NS, 380 * NS), static=(380 * NS, 450 * NS))


def test_sink_figures_known_answer():
    figures = sink_case(1.0)
    assert figures["sink_current_ua"] == pytest.approx(150, rel=1e-3)
    assert figures["sink_tp_ns"] == pytest.approx(2.0, abs=0.03)
    assert figures["sink_charge_itp_pct"] < 1.5
    assert figures["sink_charge_isolated_pct"] < 0.01
    assert figures["gate_step_mv"] == pytest.approx(2.0, rel=0.01)


def test_sink_figures_see_a_kicked_sink_in_both_directions():
    assert sink_case(1.03)["sink_charge_isolated_pct"] == pytest.approx(3.0, rel=0.01)
    assert sink_case(0.97)["sink_charge_isolated_pct"] == pytest.approx(3.0, rel=0.01)


# DOUT and switched rail

def dout_bits(t, codes, clk_edges):
    """Five two's complement bit waveforms, each code valid from 100 ps after its edge."""
    bits = np.zeros((5, t.size))
    for code, edge in zip(codes, clk_edges):
        value = code & 0x1F
        for bit in range(5):
            bits[bit, t >= edge + 100e-12] = VDD * ((value >> bit) & 1)
    return list(bits)


def test_dout_mean_known_answer_with_sign():
    t = np.arange(0, 80 * NS, 10e-12)
    clk = VDD * (((t - 1 * NS) % (2 * NS)) < 1 * NS) * (t >= 1 * NS)
    edges = np.arange(1 * NS, 80 * NS, 2 * NS)
    codes = [4, 3] * 20
    assert bm.dout_mean(t, clk, dout_bits(t, codes, edges), LEVEL, 0, cycles=16) == pytest.approx(3.5)
    codes = [-4, -3] * 20
    assert bm.dout_mean(t, clk, dout_bits(t, codes, edges), LEVEL, 0, cycles=16) == pytest.approx(-3.5)


def test_dout_mean_needs_enough_edges():
    t = np.arange(0, 10 * NS, 10e-12)
    clk = VDD * (((t - 1 * NS) % (2 * NS)) < 1 * NS) * (t >= 1 * NS)
    with pytest.raises(MeasureError, match="16 are needed"):
        bm.dout_mean(t, clk, dout_bits(t, [1] * 5, np.arange(1 * NS, 10 * NS, 2 * NS)), LEVEL, 0, cycles=16)


def test_rail_up_known_answer():
    t = np.arange(0, 100 * NS, 10e-12)
    pd = VDD * (t < 10 * NS)
    rail = VDD * np.clip((t - 10 * NS) / (19 * NS), 0, 1)
    assert bm.rail_up(t, pd, rail, LEVEL) == pytest.approx(0.95 * 19, abs=0.02)


def test_rail_up_fails_on_a_rail_that_never_rises():
    t = np.arange(0, 100 * NS, 10e-12)
    with pytest.raises(MeasureError, match="never"):
        bm.rail_up(t, VDD * (t < 10 * NS), 0.5 * VDD * np.ones_like(t), LEVEL)


# noise combination

def test_noise_combination_known_answer():
    frequency = np.logspace(5, 7, 41)
    flat = np.full_like(frequency, 4e-9)
    transfer = 1.0 / (1.0 + 1j * 2 * np.pi * frequency * 40e-9)
    parts = noise_post.combine(frequency, flat, flat, flat, transfer, duty=0.25)
    assert noise_post.band_mean(frequency, parts["r"]) == pytest.approx(16e-18, rel=1e-6)
    assert noise_post.band_mean(frequency, parts["sink"]) == pytest.approx(4e-18, rel=1e-6)
    low, high = 1e5, 1e7
    gain = 1 + (2 * np.pi * 40e-9) ** 2 * (high ** 3 - low ** 3) / (3 * (high - low))
    assert noise_post.band_mean(frequency, parts["cmp"]) == pytest.approx(16e-18 * gain, rel=0.02)


def test_noise_band_needs_points():
    frequency = np.array([1e3, 1e4])
    with pytest.raises(MeasureError, match="ten points"):
        noise_post.band_mean(frequency, np.ones(2))


def test_wakeup_windows_apart():
    # load the post script by path, because benches/wakeup.py has the same module name
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post", "wakeup.py")
    spec = importlib.util.spec_from_file_location("wakeup_post", path)
    wakeup_post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(wakeup_post)
    t = np.arange(0, 400 * NS, 5e-12)
    starts = [150 * NS + k * 16 * NS for k in range(15)]
    pulse = square(t, starts, 3 * NS)
    end = wakeup_post.first_pulses_end(t, pulse, 145 * NS, LEVEL)
    assert end == pytest.approx(starts[8] + 10e-12, abs=2e-12)
    wakeup_post.check_apart(end, 300 * NS)
    with pytest.raises(MeasureError):
        wakeup_post.check_apart(end, 250 * NS)
    with pytest.raises(MeasureError):
        wakeup_post.first_pulses_end(t, pulse, 300 * NS, LEVEL)
