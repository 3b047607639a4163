# Waveform measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

import pfm_measure as pm  # noqa: E402

VDD = 1.2
LEVEL = 0.6
PERIOD = 2e-9
EDGE = 20e-12
STEP = 5e-12
TAPS = 15
NS = 1e-9


# waveform builders

def time_axis(stop):
    return np.linspace(0.0, stop, int(round(stop / STEP)) + 1)


def pulses(t, starts, width, high=VDD):
    corners_t = [t[0]]
    corners_v = [0.0]
    for start in starts:
        corners_t += [start - EDGE / 2, start + EDGE / 2, start + width - EDGE / 2, start + width + EDGE / 2]
        corners_v += [0.0, high, high, 0.0]
    corners_t.append(t[-1])
    corners_v.append(0.0)
    return np.interp(t, corners_t, corners_v)


def steps(t, times, values):
    corners_t = [t[0]]
    corners_v = [0.0]
    for time, value in zip(times, values):
        corners_t += [time - EDGE / 2, time + EDGE / 2]
        corners_v += [corners_v[-1], value]
    corners_t.append(t[-1])
    corners_v.append(corners_v[-1])
    return np.interp(t, corners_t, corners_v)


def tap_states(events, width, instants):
    toggles = np.asarray(events)[:, None] + np.arange(1, TAPS + 1) * width / TAPS
    counts = np.sum(toggles[None, :, :] <= instants[:, None, None], axis=1)
    return counts % 2


def converter(events_p, events_n, stop, width=PERIOD, latency=3, dout_delay=150e-12, clock_start=2 * NS):
    """Ideal two-sided waveforms with the sampled taps, first difference, popcount and DOUT."""
    t = time_axis(stop)
    edges = clock_start + PERIOD * np.arange(int((stop - clock_start) / PERIOD + 1e-6) - 1)

    # sample taps and form codes
    states_p = tap_states(events_p, width, edges)
    states_n = tap_states(events_n, width, edges)
    counts_p = np.sum(states_p[1:] ^ states_p[:-1], axis=1)
    counts_n = np.sum(states_n[1:] ^ states_n[:-1], axis=1)
    codes = counts_p - counts_n

    # drive DOUT after edge k + latency
    count = max(edges.size - 1 - latency, 0)
    update_times = edges[1 + latency:1 + latency + count] + dout_delay
    words = codes[:count] & 31
    bits = [steps(t, update_times, VDD * ((words >> bit) & 1)) for bit in range(5)]

    return {
        "t": t,
        "clk": pulses(t, edges, PERIOD / 2),
        "pulse_p": pulses(t, events_p, width),
        "pulse_n": pulses(t, events_n, width),
        "bits": bits,
        "edges": edges,
        "codes": codes,
    }


def event_train(rng, rate, start, stop, width):
    mean_gap = PERIOD / rate
    times = []
    now = start + rng.uniform(0.0, mean_gap)
    while now < stop:
        times.append(now)
        now += max(1.1 * width, mean_gap * rng.uniform(0.6, 1.4))
    return np.array(times)


def expected_window(events_p, events_n, edges, t0, t1, width, guard=0.25e-9):
    def quiet(events, instant):
        return not np.any((events < instant + guard) & (events + width > instant - guard))

    instants = [s for s in edges if t0 <= s <= t1 and quiet(events_p, s) and quiet(events_n, s)]
    start, end = instants[0], instants[-1]
    intervals = int(round((end - start) / PERIOD))
    count_p = int(np.count_nonzero((events_p > start) & (events_p <= end)))
    count_n = int(np.count_nonzero((events_n > start) & (events_n <= end)))
    return TAPS * (count_p - count_n) / intervals, count_p, count_n


def run_code(wave, t0, t1, latency=3):
    return pm.code_error(wave["t"], wave["clk"], wave["pulse_p"], wave["pulse_n"], wave["bits"], LEVEL,
                         latency=latency, t0=t0, t1=t1)


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def square(t, start, period, high_time, count):
    return pulses(t, start + period * np.arange(count), high_time)


# reading files

def test_read_waves_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time  v(a)  v(xcore.pulse_p)  i(V1)  v(a)\n 0 0.1 1.2 0 0.1\n 1e-9 0.2 0 -1e-6 0.2\n"
                    " 2e-9 0.3 0.6 -2e-6 0.3\n")
    waves = pm.read_waves(path)
    assert list(waves) == ["time", "v(a)", "v(xcore.pulse_p)", "i(V1)"]
    assert np.array_equal(waves["i(v1)"], [0.0, -1e-6, -2e-6])
    assert np.array_equal(waves["time"], [0.0, 1e-9, 2e-9])
    assert np.array_equal(waves["V(XCORE.PULSE_P)"], [1.2, 0.0, 0.6])


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(pm.MeasureError, match="cannot read"):
        pm.read_waves(tmp_path / "absent.txt")


def test_read_waves_missing_column(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 0.2\n")
    waves = pm.read_waves(path)
    with pytest.raises(pm.MeasureError, match="v\\(b\\)"):
        waves["v(b)"]


@pytest.mark.parametrize("text, reason", [
    (" time v(a)\n 0 0.1\n 1e-9 abc\n 2e-9 0.3\n", "not a number"),
    (" time v(a)\n 0 0.1\n 1e-9\n 2e-9 0.3\n", "fields"),
    (" time v(a)\n 0 0.1\n 1e-9 0.2 0.4\n", "fields"),
    (" time v(a)\n 0 0.1\n 1e-9 nan\n", "not finite"),
    (" time v(a)\n 0 0.1\n 2e-9 0.2\n 1e-9 0.3\n", "does not increase"),
    (" time v(a)\n 0 0.1\n 0 0.2\n", "fewer than two distinct"),
    (" v(a) time\n 0 0.1\n 1e-9 0.2\n", "not time"),
    (" time v(a) v(a)\n 0 0.1 0.1\n 1e-9 0.2 0.3\n", "twice"),
    (" time v(a)\n 0 0.1\n", "fewer than two"),
    ("", "empty"),
])
def test_read_waves_rejects(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(pm.MeasureError, match=reason):
        pm.read_waves(path)


def test_read_waves_keeps_last_of_repeated_times(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" time v(a)\n 0 0.1\n 1e-9 0.2\n 1e-9 0.9\n 2e-9 0.3\n")
    waves = pm.read_waves(path)
    assert list(waves["time"]) == [0.0, 1e-9, 2e-9]
    assert list(waves["v(a)"]) == [0.1, 0.9, 0.3]


def test_functions_reject_backward_time():
    t = np.array([0.0, 2e-9, 1e-9, 3e-9])
    with pytest.raises(pm.MeasureError, match="monotonic"):
        pm.crossings(t, np.zeros(4), LEVEL)


# crossings and duty

def test_crossings_rising_and_falling():
    t = time_axis(20 * NS)
    triangle = VDD * (1 - np.abs(((t / (10 * NS)) % 1.0) * 2 - 1))
    assert pm.crossings(t, triangle, 0.6) == pytest.approx([2.5 * NS, 12.5 * NS], abs=1e-15)
    assert pm.crossings(t, triangle, 0.6, rising=False) == pytest.approx([7.5 * NS, 17.5 * NS], abs=1e-15)
    assert pm.crossings(t, triangle, 0.3) == pytest.approx([1.25 * NS, 11.25 * NS], abs=1e-15)
    assert pm.crossings(t, triangle, 0.3, rising=False) == pytest.approx([8.75 * NS, 18.75 * NS], abs=1e-15)


def test_mean_duty_quarter():
    t = time_axis(100 * NS)
    wave = square(t, 1 * NS, 8 * NS, 2 * NS, 13)
    assert pm.mean_duty(t, wave, 0.0, 100 * NS, LEVEL) == pytest.approx(25.0, abs=1e-6)
    assert pm.mean_duty(t, wave, 2 * NS, 98 * NS, LEVEL) == pytest.approx(25.0, abs=1e-6)


def test_mean_duty_whole_pulses_only():
    t = time_axis(60 * NS)
    widths = [5 * NS, 2 * NS, 2 * NS, 2 * NS, 6 * NS]
    starts = [1 * NS, 9 * NS, 17 * NS, 25 * NS, 33 * NS]
    wave = sum(pulses(t, [start], width) for start, width in zip(starts, widths))
    assert pm.mean_duty(t, wave, 2 * NS, 34 * NS, LEVEL) == pytest.approx(25.0, abs=1e-6)
    assert pm.mean_duty(t, wave, 0.0, 34 * NS, LEVEL) == pytest.approx(100 * 11 / 32, abs=1e-6)


def test_mean_duty_pair_sign():
    t = time_axis(200 * NS)
    duty_p = pm.mean_duty(t, square(t, 1 * NS, 10 * NS, 3 * NS, 19), 0.0, 200 * NS, LEVEL)
    duty_n = pm.mean_duty(t, square(t, 2 * NS, 10 * NS, 2 * NS, 19), 0.0, 200 * NS, LEVEL)
    assert duty_p - duty_n == pytest.approx(10.0, abs=1e-6)


def test_mean_duty_needs_two_whole_pulses():
    t = time_axis(40 * NS)
    wave = square(t, 1 * NS, 8 * NS, 2 * NS, 4)
    assert pm.mean_duty(t, wave, 0.0, 17.5 * NS, LEVEL) == pytest.approx(25.0, abs=1e-6)
    with pytest.raises(pm.MeasureError, match="two whole pulses"):
        pm.mean_duty(t, wave, 0.0, 16.5 * NS, LEVEL)


@pytest.mark.parametrize("t0, t1", [(10 * NS, 10 * NS), (20 * NS, 10 * NS), (-5 * NS, 30 * NS), (0.0, 50 * NS)])
def test_mean_duty_bad_window(t0, t1):
    t = time_axis(40 * NS)
    with pytest.raises(pm.MeasureError, match="window"):
        pm.mean_duty(t, square(t, 1 * NS, 8 * NS, 2 * NS, 4), t0, t1, LEVEL)


# endpoint linearity

LEVELS = [-0.9, -0.45, 0.0, 0.45, 0.9]


@pytest.mark.parametrize("deviation", [[0.0, 0.3, -0.8, 0.5, 0.0], [0.0, 0.5, -0.8, 0.3, 0.0],
                                       [0.0, -0.8, 0.3, 0.5, 0.0], [0.0, 0.5, 0.3, -0.8, 0.0]])
def test_endpoint_linearity_orders(deviation):
    levels = np.array(LEVELS)
    values = 2.0 + 50.0 * levels + np.array(deviation)
    assert pm.endpoint_linearity(levels, values) == pytest.approx(0.8, abs=1e-12)
    assert pm.endpoint_linearity(levels[::-1], values[::-1]) == pytest.approx(0.8, abs=1e-12)
    order = [2, 4, 0, 3, 1]
    assert pm.endpoint_linearity(levels[order], values[order]) == pytest.approx(0.8, abs=1e-12)


def test_endpoint_linearity_uses_endpoint_fit():
    levels = np.array(LEVELS)
    values = 10.0 * levels ** 2
    assert pm.endpoint_linearity(levels, values) == pytest.approx(8.1, abs=1e-12)


@pytest.mark.parametrize("levels, values", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.5, 0.5, 0.5], [1.0, 2.0, 3.0]),
    ([0.0, 0.0, 1.0], [0.0, 0.1, 1.0]),
    ([0.0, 0.5, 1.0], [0.0, np.nan, 1.0]),
    ([0.0, 0.5, 1.0], [0.0, 1.0]),
])
def test_endpoint_linearity_rejects(levels, values):
    with pytest.raises(pm.MeasureError):
        pm.endpoint_linearity(levels, values)


# conversion code

P_EVENTS = np.array([4.5, 10.5, 16.5, 22.5, 28.5]) * NS
N_EVENTS = np.array([6.5, 18.5]) * NS


@pytest.mark.parametrize("t0, t1, intervals, count_p, count_n", [
    (2 * NS, 42 * NS, 20, 5, 2),
    (2 * NS, 30 * NS, 13, 4, 2),
    (6 * NS, 42 * NS, 16, 4, 1),
])
def test_code_known_answer(t0, t1, intervals, count_p, count_n):
    wave = converter(P_EVENTS, N_EVENTS, 60 * NS)
    result = run_code(wave, t0, t1)
    reference = TAPS * (count_p - count_n) / intervals
    assert (result.events_p, result.events_n) == (count_p, count_n)
    assert result.reference == pytest.approx(reference, abs=1e-12)
    assert result.mean_code == pytest.approx(reference, abs=1e-12)
    assert result.error_lsb < 1e-9


def test_code_negative_sign():
    wave = converter(N_EVENTS, P_EVENTS, 60 * NS)
    result = run_code(wave, 2 * NS, 42 * NS)
    assert (result.events_p, result.events_n) == (2, 5)
    assert result.reference == pytest.approx(-2.25, abs=1e-12)
    assert result.mean_code == pytest.approx(-2.25, abs=1e-12)


@pytest.mark.parametrize("rate_p, rate_n, width, latency", [
    (0.375, 0.125, PERIOD, 3),
    (0.25, 0.25, PERIOD, 3),
    (0.5, 0.05, 1.05 * PERIOD, 3),
    (0.1, 0.45, PERIOD, 3),
    (0.55, 0.55, PERIOD, 3),
    (0.45, 0.2, 1.02 * PERIOD, 2),
])
def test_code_random_phases(rate_p, rate_n, width, latency):
    rng = np.random.default_rng(20240611)
    t0 = 8 * NS
    t1 = t0 + 120 * PERIOD
    stop = t1 + (latency + 4) * PERIOD
    worst = 0.0
    for _ in range(50):
        events_p = event_train(rng, rate_p, 1 * NS, stop - 6 * NS, width)
        events_n = event_train(rng, rate_n, 1 * NS, stop - 6 * NS, width)
        wave = converter(events_p, events_n, stop, width=width, latency=latency)
        result = run_code(wave, t0, t1, latency=latency)
        reference, count_p, count_n = expected_window(events_p, events_n, wave["edges"], t0, t1, width)
        assert (result.events_p, result.events_n) == (count_p, count_n)
        assert result.reference == pytest.approx(reference, abs=1e-12)
        worst = max(worst, result.error_lsb)
    print(f"rates {rate_p}/{rate_n}: worst code error {worst:.2e} LSB over 50 phases")
    assert worst < 0.01


@pytest.mark.parametrize("events_p, events_n", [([10.5 * NS], []), ([], [10.5 * NS]), ([10.5 * NS], [20.5 * NS])])
def test_code_single_pulse_fails(events_p, events_n):
    wave = converter(np.array(events_p), np.array(events_n), 60 * NS)
    with pytest.raises(pm.MeasureError, match="at least two"):
        run_code(wave, 2 * NS, 42 * NS)


def test_code_no_closed_window():
    wave = converter(P_EVENTS, N_EVENTS, 60 * NS)
    wave["pulse_p"] = np.full_like(wave["t"], VDD)
    with pytest.raises(pm.MeasureError, match="no closed window"):
        run_code(wave, 2 * NS, 42 * NS)


def test_code_mid_swing_dout_fails():
    wave = converter(P_EVENTS, N_EVENTS, 60 * NS, dout_delay=PERIOD / 2)
    with pytest.raises(pm.MeasureError, match="threshold"):
        run_code(wave, 2 * NS, 42 * NS)


def test_code_short_record_fails():
    wave = converter(P_EVENTS, N_EVENTS, 47 * NS)
    with pytest.raises(pm.MeasureError, match="record ends"):
        run_code(wave, 2 * NS, 42 * NS)


def test_code_wrong_latency_misreads():
    wave = converter(P_EVENTS, N_EVENTS, 60 * NS)
    assert run_code(wave, 2 * NS, 30 * NS, latency=4).error_lsb > 0.5


# wake-up

def settle_train(t):
    starts = [35 * NS, 43 * NS] + [51 * NS + k * 8 * NS for k in range(20)]
    widths = [4 * NS, 4 * NS] + [2.4 * NS] * 8 + [2 * NS] * 12
    return sum(pulses(t, [start], width) for start, width in zip(starts, widths))


def test_settle_error_known_answer():
    t = time_axis(220 * NS)
    wave = settle_train(t)
    settled = pm.settled_duty(t, wave, 130 * NS, 220 * NS, LEVEL)
    assert settled == pytest.approx(25.0, abs=1e-6)
    assert pm.first_pulses_duty(t, wave, 44 * NS, LEVEL) == pytest.approx(30.0, abs=1e-6)
    assert pm.settle_error(t, wave, 44 * NS, LEVEL, settled=settled) == pytest.approx(5.0, abs=1e-6)
    assert pm.settle_error(t, wave, 44 * NS, LEVEL, settled=35.0) == pytest.approx(5.0, abs=1e-9)


def test_settle_error_too_few_pulses():
    t = time_axis(220 * NS)
    with pytest.raises(pm.MeasureError, match="whole pulses"):
        pm.settle_error(t, settle_train(t), 150 * NS, LEVEL, settled=25.0)


def wake_waves(valid_rise):
    t = time_axis(400 * NS)
    pd = VDD - pulses(t, [20 * NS], 280 * NS)
    dvalid = pulses(t, [valid_rise], 301 * NS - valid_rise)
    return t, pd, dvalid


def test_valid_time_known_answer():
    t, pd, dvalid = wake_waves(170 * NS)
    assert pm.valid_time(t, pd, dvalid, LEVEL) == pytest.approx(150.0, abs=1e-6)


def test_valid_time_rejects():
    t, pd, dvalid = wake_waves(10 * NS)
    with pytest.raises(pm.MeasureError, match="before PD falls"):
        pm.valid_time(t, pd, dvalid, LEVEL)
    t, pd, _ = wake_waves(170 * NS)
    with pytest.raises(pm.MeasureError, match="never rises"):
        pm.valid_time(t, pd, np.zeros_like(t), LEVEL)
    with pytest.raises(pm.MeasureError, match="never falls"):
        pm.valid_time(t, np.full_like(t, VDD), pd, LEVEL)


def test_pulse_width_ratio():
    t = time_axis(100 * NS)
    clk = square(t, 1 * NS, PERIOD, PERIOD / 2, 49)
    wave = square(t, 3 * NS, 8 * NS, 2.1 * NS, 12)
    assert pm.pulse_width_ratio(t, wave, clk, LEVEL, 10 * NS, 90 * NS) == pytest.approx(1.05, abs=1e-6)


# supply current

def test_cycle_mean_current():
    t = time_axis(50.5 * NS)
    edges = 1 * NS + PERIOD * np.arange(25)
    clk = pulses(t, edges, PERIOD / 2)
    current = pulses(t, edges, 0.5 * NS, high=1e-3) + pulses(t, [0.2 * NS, 49.6 * NS], 0.3 * NS, high=0.1)
    assert pm.cycle_mean_current(t, current, clk, LEVEL) == pytest.approx(0.25e-3, rel=1e-6)
    assert pm.cycle_mean_current(t, -current, clk, LEVEL) == pytest.approx(-0.25e-3, rel=1e-6)
    assert pm.cycle_mean_current(t, current, clk, LEVEL, 4 * NS, 20 * NS) == pytest.approx(0.25e-3, rel=1e-6)
    with pytest.raises(pm.MeasureError, match="whole cycle"):
        pm.cycle_mean_current(t, current, clk, LEVEL, 4 * NS, 6 * NS)


# command line

def run_tool(*args):
    return subprocess.run([sys.executable, str(TOOLS / "pfm_measure.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def figures(output):
    values = {}
    for line in output.splitlines():
        if "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def test_cli_duty(tmp_path):
    t = time_axis(200 * NS)
    path = tmp_path / "duty.txt"
    write_waves(path, {"time": t, "v(xcore.pulse_p)": square(t, 1 * NS, 10 * NS, 3 * NS, 19),
                       "v(xcore.pulse_n)": square(t, 2 * NS, 10 * NS, 2 * NS, 19)})
    done = run_tool("duty", path, "--p", "v(xcore.pulse_p)", "--n", "v(xcore.pulse_n)", "--level", LEVEL,
                    "--name", "offset_pct")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values == pytest.approx({"duty_p_pct": 30.0, "duty_n_pct": 20.0, "offset_pct": 10.0}, abs=1e-4)


def test_cli_conversion(tmp_path):
    wave = converter(P_EVENTS, N_EVENTS, 60 * NS)
    columns = {"time": wave["t"], "v(clk)": wave["clk"], "v(xcore.pulse_p)": wave["pulse_p"],
               "v(xcore.pulse_n)": wave["pulse_n"]}
    columns.update({f"v(dout{bit})": wave["bits"][bit] for bit in range(5)})
    path = tmp_path / "conversion.txt"
    write_waves(path, columns)
    common = ["--clk", "v(clk)", "--p", "v(xcore.pulse_p)", "--n", "v(xcore.pulse_n)",
              "--dout", *[f"v(dout{bit})" for bit in range(5)], "--level", LEVEL, "--t0", "2n"]
    done = run_tool("conversion", path, *common, "--t1", "42n")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["reference_code"] == pytest.approx(2.25, abs=1e-6)
    assert values["mean_code"] == pytest.approx(2.25, abs=1e-6)
    assert values["code_error_lsb"] < 1e-6
    assert (values["events_p"], values["events_n"]) == (5, 2)

    # Without --t1 the window runs to the last edge whose code is still in the record (50 ns here).
    done = run_tool("conversion", path, *common)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["reference_code"] == pytest.approx(1.875, abs=1e-6)
    assert values["code_error_lsb"] < 1e-6


def test_cli_wakeup(tmp_path):
    t, pd, dvalid = wake_waves(44 * NS)
    t = t[t <= 220 * NS]
    path = tmp_path / "wakeup.txt"
    write_waves(path, {"time": t, "v(pd)": pd[:t.size], "v(dvalid)": dvalid[:t.size], "v(pulse_n)": settle_train(t),
                       "v(clk)": square(t, 1 * NS, PERIOD, PERIOD / 2, 109)})
    done = run_tool("wakeup", path, "--pd", "v(pd)", "--dvalid", "v(dvalid)", "--pulse-n", "v(pulse_n)",
                    "--level", LEVEL, "--settled-t0", "130n", "--clk", "v(clk)")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["valid_ns"] == pytest.approx(24.0, abs=1e-4)
    assert values["settled_duty_pct"] == pytest.approx(25.0, abs=1e-4)
    assert values["first_duty_pct"] == pytest.approx(30.0, abs=1e-4)
    assert values["settle_pct"] == pytest.approx(5.0, abs=1e-4)
    assert values["tp_ratio"] == pytest.approx(1.0, abs=1e-4)

    # A failing settled window must withhold valid_ns as well.
    done = run_tool("wakeup", path, "--pd", "v(pd)", "--dvalid", "v(dvalid)", "--pulse-n", "v(pulse_n)",
                    "--level", LEVEL, "--settled-t0", "30n")
    assert done.returncode != 0
    assert "before data-valid" in done.stderr and "=" not in done.stdout


def test_cli_current(tmp_path):
    t = time_axis(50.5 * NS)
    edges = 1 * NS + PERIOD * np.arange(25)
    path = tmp_path / "current.txt"
    write_waves(path, {"time": t, "v(clk)": pulses(t, edges, PERIOD / 2),
                       "i(vdda)": -pulses(t, edges, 0.5 * NS, high=4e-6), "i(vddd)": np.full_like(t, -0.5e-6)})
    done = run_tool("current", path, "--clk", "v(clk)", "--supply", "i(vdda)", "--supply", "i(vddd)",
                    "--negate", "--level", LEVEL, "--vdd", 1.2)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["idd_ua"] == pytest.approx(1.5, rel=1e-5)
    assert values["power_mw"] == pytest.approx(1.8e-3, rel=1e-5)

    done = run_tool("current", path, "--clk", "v(clk)", "--supply", "i(vdda)", "--level", LEVEL)
    assert done.returncode != 0
    assert "--negate" in done.stderr and "=" not in done.stdout


def test_cli_current_leaves_out_an_ammeter(tmp_path):
    t = time_axis(50.5 * NS)
    edges = 1 * NS + PERIOD * np.arange(25)
    path = tmp_path / "current.txt"
    write_waves(path, {"time": t, "v(clk)": pulses(t, edges, PERIOD / 2),
                       "i(vdda)": np.full_like(t, -2e-6), "i(vddd)": np.full_like(t, -1.5e-6),
                       "i(vlogic)": np.full_like(t, 0.5e-6), "i(vback)": np.full_like(t, -0.5e-6)})
    common = ["--clk", "v(clk)", "--supply", "i(vdda)", "--supply", "i(vddd)", "--negate", "--level", LEVEL]
    done = run_tool("current", path, *common, "--less", "i(vlogic)")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["idd_ua"] == pytest.approx(3.0, rel=1e-5)

    done = run_tool("current", path, *common, "--less", "i(vback)")
    assert done.returncode != 0
    assert "into it" in done.stderr and "=" not in done.stdout


@pytest.mark.parametrize("change, reason", [
    (["--p", "v(absent)"], "not in"),
    (["--t0", "300n"], "window"),
])
def test_cli_failures(tmp_path, change, reason):
    t = time_axis(200 * NS)
    path = tmp_path / "duty.txt"
    write_waves(path, {"time": t, "v(pulse_p)": square(t, 1 * NS, 10 * NS, 3 * NS, 19)})
    arguments = {"--p": "v(pulse_p)", "--level": LEVEL}
    arguments.update(dict(zip(change[::2], change[1::2])))
    done = run_tool("duty", path, *[item for pair in arguments.items() for item in pair])
    assert done.returncode != 0
    assert reason in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert "=" not in done.stdout


def test_cli_missing_file(tmp_path):
    done = run_tool("duty", tmp_path / "absent.txt", "--p", "v(pulse_p)", "--level", LEVEL)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


# figures from measured crossing lists

def test_pulse_figures_known_train():
    # 1.9 ns pulses every 8 ns, with a refire 0.4 ns after the third
    rises = [10e-9, 18e-9, 26e-9, 28.3e-9, 34e-9, 42e-9]
    falls = [11.9e-9, 19.9e-9, 27.9e-9, 30.2e-9, 35.9e-9, 43.9e-9]
    result = pm.pulse_figures(rises, falls, PERIOD, 9e-9, 43e-9)
    assert result.pulses == 5
    assert result.duty_pct == pytest.approx(100 * 5 * 1.9 / 32, abs=1e-9)
    assert result.width_ratio == pytest.approx(0.95, abs=1e-9)
    assert result.rate == pytest.approx(5 * PERIOD / 32e-9, abs=1e-12)
    assert result.refires == 1
    assert result.duty_pct == pytest.approx(100 * result.rate * result.width_ratio, rel=1e-12)


def test_refires_count_by_gap():
    rises = [10e-9, 12.5e-9, 15.4e-9, 18.2e-9]
    falls = [12e-9, 14.5e-9, 17.4e-9, 20.2e-9]
    # gaps 0.5, 0.9 and 0.8 ns against 1 ns
    assert pm.refire_count(rises, falls, PERIOD, 0, 30e-9) == 3
    assert pm.refire_count(rises, falls, PERIOD, 0, 30e-9, gap=0.3) == 1
    assert pm.refire_count(rises, falls, PERIOD, 0, 30e-9, gap=0.42) == 2
    # the first pulse has no earlier fall, and pulses outside the window are not counted
    assert pm.refire_count(rises, falls, PERIOD, 13e-9, 16e-9) == 1


def test_refires_need_the_fall_before_the_window():
    # a pulse rising just inside the window refires on a fall just outside it
    rises = [5e-9, 7.3e-9]
    falls = [6.9e-9, 9.2e-9]
    assert pm.refire_count(rises, falls, PERIOD, 7e-9, 20e-9) == 1


def test_clock_period():
    edges = 1e-9 + PERIOD * np.arange(100)
    assert pm.clock_period(edges, 10e-9, 150e-9) == pytest.approx(PERIOD, rel=1e-12)
    with pytest.raises(pm.MeasureError, match="needs two"):
        pm.clock_period(edges, 10e-9, 11.5e-9)


@pytest.mark.parametrize("rises, falls, reason", [
    ([10e-9, 18e-9], [11e-9, 19e-9], "at least two whole pulses"),
    ([10e-9, 18e-9, 26e-9], [11e-9, 27e-9], "do not pair"),
    ([10e-9, 18e-9, 26e-9], [11e-9], "never falls"),
    ([10e-9, 9e-9, 26e-9], [11e-9, 19e-9, 27e-9], "do not increase"),
    ([10e-9, float("nan"), 26e-9], [11e-9, 19e-9, 27e-9], "not finite"),
])
def test_pulse_figures_reject(rises, falls, reason):
    with pytest.raises(pm.MeasureError, match=reason):
        pm.pulse_figures(rises, falls, PERIOD, 0, 30e-9)


def test_pulse_figures_reject_bad_period():
    with pytest.raises(pm.MeasureError, match="positive"):
        pm.pulse_figures([1e-9, 5e-9, 9e-9], [2e-9, 6e-9, 10e-9], 0.0, 0, 20e-9)
