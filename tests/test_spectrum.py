# Code and spectrum tests

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import spectrum as sp  # noqa: E402
from pfm_measure import MeasureError  # noqa: E402

RATE = 500e6
BAND = 10e6
VDD = 1.2
LEVEL = 0.6
PERIOD = 2e-9
TAPS = 15


def tone(samples, cycles, amplitude, phase=0.3, harmonics=()):
    n = np.arange(samples)
    x = amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)
    for order, level in harmonics:
        x += level * amplitude * np.sin(2 * np.pi * order * cycles * n / samples + 1.1 * order)
    return x


# tone choice

@pytest.mark.parametrize("samples, expected", [(1024, 5), (2048, 9), (16384, 65)])
def test_coherent_cycles_near_2_mhz(samples, expected):
    cycles = sp.coherent_cycles(samples, RATE, 2e6)
    assert cycles == expected
    assert abs(cycles * RATE / samples - 2e6) < 0.5e6


def test_coherent_cycles_skip_common_factors():
    assert sp.coherent_cycles(1000, 1000.0, 10.0) in (9, 11)


# SNDR against known answers

def test_white_noise_gives_its_sndr():
    samples = 16384
    cycles = sp.coherent_cycles(samples, RATE, 2e6)
    rng = np.random.default_rng(7)
    amplitude, sigma = 3.75, 0.01
    result = sp.analyse(tone(samples, cycles, amplitude) + rng.normal(0.0, sigma, samples), RATE, cycles, BAND)

    # bins 0..327 less 4 DC bins and 7 tone bins
    assert result.band_bin == 327
    assert result.noise_bins == 317
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * result.noise_bins * 2 / samples))
    print(f"spectrum test: white noise reads {result.sndr_db:.2f} dB against {expected:.2f} dB")
    assert result.sndr_db == pytest.approx(expected, abs=0.4)


def test_quantised_sine_against_theory():
    # With subtractive dither the quantiser leaves white noise of step^2 / 12. Without it, a coherent
    # tone turns the error into harmonics.
    samples = 65536
    cycles = sp.coherent_cycles(samples, RATE, 2e6)
    amplitude = 200.37
    dither = np.random.default_rng(5).uniform(-0.5, 0.5, samples)
    codes = np.round(tone(samples, cycles, amplitude, phase=0.123) + dither) - dither
    result = sp.analyse(codes, RATE, cycles, BAND)
    expected = 10 * np.log10((amplitude ** 2 / 2) / ((1 / 12) * result.noise_bins * 2 / samples))
    print(f"spectrum test: quantised sine reads {result.sndr_db:.2f} dB against {expected:.2f} dB")
    assert result.sndr_db == pytest.approx(expected, abs=0.5)


def test_quantised_sine_against_direct_noise():
    # the same bins over the quantisation error, taken directly in time
    samples = 1024
    cycles = sp.coherent_cycles(samples, RATE, 2e6)
    exact = tone(samples, cycles, 3.75, phase=0.7) + 0.2
    codes = np.round(exact)
    result = sp.analyse(codes, RATE, cycles, BAND)
    error = codes - exact
    window = sp.window(samples)
    noise = np.abs(np.fft.rfft(error * window))[:result.band_bin + 1] ** 2
    signal = np.abs(np.fft.rfft(exact * window))[:result.band_bin + 1] ** 2
    bins = np.arange(result.band_bin + 1)
    keep = (bins > 3) & (np.abs(bins - cycles) > 3)
    expected = 10 * np.log10(np.sum(signal[np.abs(bins - cycles) <= 3]) / np.sum(noise[keep]))
    assert result.sndr_db == pytest.approx(expected, abs=0.3)


def test_known_harmonics_at_their_levels():
    samples = 2048
    cycles = sp.coherent_cycles(samples, RATE, 2e6)
    result = sp.analyse(tone(samples, cycles, 3.75, harmonics=[(2, 10 ** (-50 / 20)), (3, 10 ** (-35 / 20))]),
                        RATE, cycles, BAND)
    assert result.h2_dbc == pytest.approx(-50.0, abs=0.05)
    assert result.h3_dbc == pytest.approx(-35.0, abs=0.05)

    # distortion alone sets the SNDR
    assert result.sndr_db == pytest.approx(-10 * np.log10(10 ** -5 + 10 ** -3.5), abs=0.05)


def test_harmonics_swap_with_their_levels():
    samples = 2048
    cycles = sp.coherent_cycles(samples, RATE, 2e6)
    result = sp.analyse(tone(samples, cycles, 1.0, harmonics=[(2, 10 ** (-35 / 20)), (3, 10 ** (-50 / 20))]),
                        RATE, cycles, BAND)
    assert result.h2_dbc == pytest.approx(-35.0, abs=0.05)
    assert result.h3_dbc == pytest.approx(-50.0, abs=0.05)


def test_out_of_band_content_is_left_out():
    samples = 1024
    cycles = sp.coherent_cycles(samples, RATE, 2e6)
    clean = sp.analyse(tone(samples, cycles, 3.75) + 1e-3 * np.random.default_rng(3).normal(size=samples),
                       RATE, cycles, BAND).sndr_db
    loud = tone(samples, cycles, 3.75) + 1e-3 * np.random.default_rng(3).normal(size=samples)
    loud += 2.0 * np.sin(2 * np.pi * 201 * np.arange(samples) / samples)
    assert sp.analyse(loud, RATE, cycles, BAND).sndr_db == pytest.approx(clean, abs=0.5)


def test_window_matters_on_shaped_noise():
    # Second-order shaped noise is far louder out of band than in it, and a rectangular window
    # leaks its record-end steps into every bin. The record is as short as the bench's, so the
    # noise is averaged over 100 records.
    samples = 1024
    cycles = sp.coherent_cycles(samples, RATE, 2e6)
    rng = np.random.default_rng(11)
    noise = {"blackman-harris": [], "rectangular": []}
    for _ in range(100):
        codes = tone(samples, cycles, 3.75) + np.diff(rng.normal(0.0, 1.0, samples + 2), n=2)
        for name in noise:
            noise[name].append(10 ** (-sp.analyse(codes, RATE, cycles, BAND, window_name=name).sndr_db / 10))
    harris, rectangular = (-10 * np.log10(np.mean(noise[name])) for name in ("blackman-harris", "rectangular"))

    # in-band power of the shaped noise over the same bins, from its transfer function
    bins = np.arange(int(BAND * samples / RATE) + 1)
    counted = (bins > 3) & (np.abs(bins - cycles) > 3)
    density = (2 * np.sin(np.pi * bins / samples)) ** 4
    expected = 10 * np.log10((3.75 ** 2 / 2) / (np.sum(density[counted]) * 2 / samples))

    print(f"spectrum test: shaped noise {harris:.1f} dB with Blackman-Harris, "
          f"{rectangular:.1f} dB rectangular, {expected:.1f} dB expected")
    assert harris == pytest.approx(expected, abs=0.7)
    assert harris - rectangular > 10.0


# rejected inputs

def test_analyse_rejects():
    samples = 1024
    codes = tone(samples, 5, 3.75)
    with pytest.raises(MeasureError, match="prime"):
        sp.analyse(codes, RATE, 4, BAND)
    with pytest.raises(MeasureError, match="band edge"):
        sp.analyse(codes, RATE, 19, BAND)
    with pytest.raises(MeasureError, match="above DC"):
        sp.analyse(tone(samples, 3, 1.0), RATE, 3, BAND)
    with pytest.raises(MeasureError, match="not finite"):
        sp.analyse(np.where(np.arange(samples) == 9, np.nan, codes), RATE, 5, BAND)
    with pytest.raises(MeasureError, match="window"):
        sp.analyse(codes, RATE, 5, BAND, window_name="hann")
    with pytest.raises(MeasureError, match="zero"):
        sp.analyse(np.zeros(samples), RATE, 7, BAND)


# codes from taps

def tap_waves(t, events, width):
    """Fifteen taps, each toggling at its share of the width after every event, with 20 ps edges."""
    taps = []
    for tap in range(1, TAPS + 1):
        count = sum(np.clip((t - event - tap * width / TAPS) / 20e-12 + 0.5, 0, 1) for event in events)
        phase = np.asarray(count, dtype=float) % 2.0
        taps.append(VDD * np.minimum(phase, 2.0 - phase))
    return taps


def clock(t):
    return VDD * (((t - 1e-9) % PERIOD) < PERIOD / 2) * (t >= 1e-9)


def test_codes_count_tap_changes():
    t = np.linspace(0.0, 40e-9, 8001)
    events_p = np.array([3.2e-9, 9.7e-9, 14.1e-9, 21.3e-9])
    events_n = np.array([5.5e-9, 17.9e-9])
    instants = sp.clock_instants(t, clock(t), LEVEL, 2e-9, 16)
    codes = sp.tap_codes(t, tap_waves(t, events_p, PERIOD), tap_waves(t, events_n, PERIOD), instants, LEVEL)
    assert codes.size == 16

    # every event counts its 15 taps once, split over the intervals it spans
    assert codes.sum() == TAPS * (events_p.size - events_n.size)
    expected = np.zeros(16, dtype=int)
    for events, sign in ((events_p, 1), (events_n, -1)):
        for event in events:
            for tap in range(1, TAPS + 1):
                toggle = event + tap * PERIOD / TAPS
                expected[np.searchsorted(instants, toggle) - 1] += sign
    assert np.array_equal(codes, expected)

    # swapping the sides negates the codes
    swapped = sp.tap_codes(t, tap_waves(t, events_n, PERIOD), tap_waves(t, events_p, PERIOD), instants, LEVEL)
    assert np.array_equal(swapped, -codes)


def test_codes_reject_mismatched_taps():
    t = np.linspace(0.0, 10e-9, 101)
    taps = [np.zeros_like(t)] * TAPS
    with pytest.raises(MeasureError, match="same count"):
        sp.tap_codes(t, taps, taps[:14], [1e-9, 3e-9], LEVEL)
    with pytest.raises(MeasureError, match="outside"):
        sp.tap_codes(t, taps, taps, [1e-9, 11e-9], LEVEL)
    with pytest.raises(MeasureError, match="does not match"):
        sp.tap_codes(t, [t[:50]] * TAPS, taps, [1e-9, 3e-9], LEVEL)


def test_clock_instants_need_enough_edges():
    t = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(MeasureError, match="codes need"):
        sp.clock_instants(t, clock(t), LEVEL, 2e-9, 20)


# the bench's record

def write_record(path, t, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_record_missing_or_garbled(tmp_path):
    import sndr_tran

    with pytest.raises(MeasureError, match="cannot read"):
        sndr_tran.measure_record(tmp_path / "absent.txt", 5, 1024, LEVEL)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        sndr_tran.measure_record(garbled, 5, 1024, LEVEL)

    # a record without the taps fails on the first missing column
    t = np.linspace(0.0, 100e-9, 1001)
    short = tmp_path / "short.txt"
    write_record(short, t, {"v(clk)": clock(t), "v(pulsep)": np.zeros_like(t), "v(pulsen)": np.zeros_like(t)})
    with pytest.raises(MeasureError, match="codes need|v\\(op1\\)"):
        sndr_tran.measure_record(short, 5, 1024, LEVEL)


def test_report_names_with_and_without_prefix(monkeypatch, capsys):
    import types

    import sndr_tran

    result = types.SimpleNamespace(sndr_db=48.25, h2_dbc=-61.0, h3_dbc=-50.5)
    monkeypatch.setattr(sndr_tran, "measure_record",
                        lambda *args: (result, np.array([100.0, 110.0]), [0, 1], 2))
    env = {"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"}
    log = "trim_code = 105\nTotal elapsed time (seconds) = 200\nTotal elapsed time (seconds) = 1900\n"
    sndr_tran.report(env, "/nowhere", log, 5, 1024, 2000.0, prefix="sndr_")
    out = capsys.readouterr().out.splitlines()
    assert "sndr_db = 48.25" in out and "sndr_code = 105" in out and "sndr_h3_dbc = -50.50" in out
    assert "sndr_refires_n = 1" in out and "sndr_trim_s = 200" in out and "sndr_mean_code = 105.0000" in out
    assert not any(line.startswith(("code =", "sndr_sndr")) for line in out)
    sndr_tran.report(env, "/nowhere", log, 5, 1024, 2000.0)
    out = capsys.readouterr().out.splitlines()
    assert "code = 105" in out and "sndr_db = 48.25" in out and "tone_mhz = 2.44141" in out


def test_report_without_a_trim_result_fails():
    import sndr_tran

    with pytest.raises(SystemExit, match="trim results"):
        sndr_tran.report({"SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"}, "/nowhere", "no code\n", 5, 1024, 1.0)


ENV = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"}


def test_record_deck_carries_step_and_tolerance(capsys):
    import sndr_tran

    (text, folder, stem), cycles = sndr_tran.record_job(ENV, "/run", 1024, "20p", 1e-4)
    assert (folder, stem, cycles) == ("/run", "sndr_tran", 5)
    assert re.search(r"^\.options reltol=0\.0001 abstol=1e-10 vntol=1e-5 klu$", text, re.M)
    assert re.search(r"^tran 20p ", text, re.M)
    assert "relative tolerance 0.0001" in capsys.readouterr().out
    (text, _, _), _ = sndr_tran.record_job(ENV, "/run", 1024)
    assert re.search(r"^\.options reltol=0\.001 ", text, re.M)
    assert re.search(r"^tran 50p ", text, re.M)


@pytest.mark.parametrize("reltol", [0.0, -1e-3, 0.5])
def test_record_with_an_unusable_tolerance_fails(reltol):
    import sndr_tran

    with pytest.raises(SystemExit, match="relative tolerance"):
        sndr_tran.record_job(ENV, "/run", 1024, "50p", reltol)


def test_record_tolerance_must_be_a_number():
    import sndr_tran

    with pytest.raises(SystemExit):
        sndr_tran.main(["--reltol", "fine"])
