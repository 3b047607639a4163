#!/usr/bin/env python3
# Pembroke-Pulse waveform measurements

import argparse
import os
import sys
from collections import namedtuple

import numpy as np


class MeasureError(Exception):
    """An input or a window from which no true figure can be taken."""


class Waves(dict):
    """Columns of one wrdata file keyed by vector name, time first."""

    def __init__(self, columns, path):
        super().__init__(columns)
        self.path = path

    # Match names without regard to case, because ngspice lowercases nodes but keeps source names as written.
    def __missing__(self, name):
        matches = [key for key in self if key.lower() == name.lower()]
        if len(matches) == 1:
            return self[matches[0]]
        raise MeasureError(f"column {name} is not in {self.path} (it has {', '.join(self)})")


CodeResult = namedtuple("CodeResult", "mean_code reference error_lsb events_p events_n")


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    # read the text
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not a text waveform file") from None
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")

    # check the header
    header_line, names = rows[0]
    if names[0].lower() != "time":
        raise MeasureError(f"{path} line {header_line}: first column is {names[0]}, not time "
                           "(write it with wr_singlescale and wr_vecnames)")
    if len(rows) < 3:
        raise MeasureError(f"{path} holds fewer than two time points")

    # parse the rows
    data = np.empty((len(rows) - 1, len(names)))
    for index, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields against {len(names)} columns")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(fields)[:80]}") from None
    bad_rows = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad_rows.size:
        raise MeasureError(f"{path} line {rows[bad_rows[0] + 1][0]}: value is not finite")

    # check the time axis
    steps = np.diff(data[:, 0])
    backward = np.flatnonzero(steps < 0)
    if backward.size:
        raise MeasureError(f"{path} line {rows[backward[0] + 2][0]}: time does not increase")

    # Keep the last row of each printed time, because ngspice prints breakpoint steps below
    # its printed resolution as repeated times.
    keep = np.append(steps > 0, True)
    data = data[keep]
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds fewer than two distinct time points")

    # merge repeated vectors
    columns = {}
    for column, name in enumerate(names):
        if name in columns and not np.array_equal(columns[name], data[:, column]):
            raise MeasureError(f"{path}: column {name} appears twice with different data")
        columns[name] = data[:, column]
    return Waves(columns, path)


def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def _count(value, what, least):
    try:
        whole = int(value) == value and not isinstance(value, bool)
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole or value < least:
        raise MeasureError(f"{what} must be a whole number of at least {least}")
    return int(value)


def _trace(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("a waveform needs a time axis of at least two points")
    if not np.all(np.isfinite(t)):
        raise MeasureError("time axis holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time axis does not increase monotonically")
    checked = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError(f"a signal of {signal.size} points does not match {t.size} time points")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds a value that is not finite")
        checked.append(signal)
    return t, checked


def _window(t, t0, t1):
    t0 = _number(t0, "window start")
    t1 = _number(t1, "window end")
    slack = 1e-9 * (t[-1] - t[0])
    if t1 <= t0:
        raise MeasureError(f"window {_ns(t0)}..{_ns(t1)} is empty")
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"window {_ns(t0)}..{_ns(t1)} is not inside the record ({_ns(t[0])}..{_ns(t[-1])})")
    return t0, t1


def _ns(value):
    return f"{value * 1e9:.3f} ns"


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated between points."""
    t, (v,) = _trace(t, v)
    level = _number(level, "level")
    above = v >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _edge_duty(t, v, level, rises):
    falls = crossings(t, v, level, rising=False)
    ends = falls[np.searchsorted(falls, rises[:-1], side="right")]
    return 100.0 * np.sum(ends - rises[:-1]) / (rises[-1] - rises[0])


def mean_duty(t, v, t0, t1, level):
    """Mean duty in percent over whole pulses between the first and last rising edges in [t0, t1]."""
    t, (v,) = _trace(t, v)
    t0, t1 = _window(t, t0, t1)
    rises = crossings(t, v, level)
    rises = rises[(rises >= t0) & (rises <= t1)]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges in {_ns(t0)}..{_ns(t1)}, "
                           "and a mean duty needs at least two whole pulses")
    return float(_edge_duty(t, v, level, rises))


def endpoint_linearity(levels, values):
    """Largest deviation from the line through the lowest and highest level, in the unit of values."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.shape != values.shape:
        raise MeasureError("levels and values must be two lists of equal length")
    if levels.size < 3:
        raise MeasureError(f"{levels.size} points, and an endpoint fit needs at least three")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasureError("a level or a value is not finite")

    # pick the endpoints
    low = int(np.argmin(levels))
    high = int(np.argmax(levels))
    if levels[low] == levels[high]:
        raise MeasureError("the lowest and highest levels are equal")
    for end in (low, high):
        if np.count_nonzero(levels == levels[end]) > 1:
            raise MeasureError(f"endpoint level {levels[end]:g} appears more than once")

    # measure against the line
    slope = (values[high] - values[low]) / (levels[high] - levels[low])
    line = values[low] + slope * (levels - levels[low])
    return float(np.max(np.abs(values - line)))


def _high_spans(t, v, level):
    starts = crossings(t, v, level)
    ends = crossings(t, v, level, rising=False)
    if v[0] >= level:
        starts = np.concatenate(([t[0]], starts))
    if v[-1] >= level:
        ends = np.concatenate((ends, [t[-1]]))
    return starts, ends


def _quiet(t, spans, instants, guard):
    starts, ends = spans
    following = np.searchsorted(ends, instants - guard, side="right")
    clear = np.ones(instants.size, dtype=bool)
    overlapping = following < ends.size
    clear[overlapping] = starts[following[overlapping]] >= instants[overlapping] + guard
    inside = (instants - guard >= t[0]) & (instants + guard <= t[-1])
    return clear & inside


def _last_readable(t, edges, latency):
    """Index of the last clock edge whose interval code can still be read from the record."""
    period = float(np.median(np.diff(edges)))
    reads = edges[latency:] + period / 2
    readable = np.flatnonzero(reads <= t[-1])
    return (int(readable[-1]) if readable.size else -1), period


def closed_window(t, clk, pulse_p, pulse_n, level, guard=0.25e-9, *, t0, t1):
    """Sample instants, and the first and last of them in [t0, t1] with no edge in flight on either side."""
    t, (clk, pulse_p, pulse_n) = _trace(t, clk, pulse_p, pulse_n)
    t0, t1 = _window(t, t0, t1)
    guard = _number(guard, "guard")
    if guard < 0:
        raise MeasureError("guard must not be negative")
    edges = crossings(t, clk, level)
    if edges.size < 2:
        raise MeasureError("clock has fewer than two rising edges")
    candidates = np.flatnonzero((edges >= t0) & (edges <= t1))
    quiet = candidates[_quiet(t, _high_spans(t, pulse_p, level), edges[candidates], guard)
                       & _quiet(t, _high_spans(t, pulse_n, level), edges[candidates], guard)]
    if quiet.size < 2:
        raise MeasureError(f"no two sample instants in {_ns(t0)}..{_ns(t1)} have both pulses low "
                           f"for {guard * 1e12:.0f} ps either side, so no closed window exists")
    return edges, int(quiet[0]), int(quiet[-1])


def _read_codes(t, bits, times, level):
    volts = np.array([np.interp(times, t, bit) for bit in bits])

    # Refuse a bit read mid-swing, because a late DOUT would otherwise read as a wrong code.
    unclear = np.abs(volts - level) < 0.5 * level
    if unclear.any():
        bit, index = np.argwhere(unclear)[0]
        raise MeasureError(f"DOUT bit {bit} reads {volts[bit, index]:.3f} V at {_ns(times[index])}, "
                           f"too near the {level:g} V threshold")

    weights = 2 ** np.arange(len(bits))
    weights[-1] = -weights[-1]
    return weights @ (volts >= level).astype(int)


def code_error(t, clk, pulse_p, pulse_n, dout_bits, level, latency=3, n_taps=15, guard=0.25e-9, *, t0, t1):
    """Mean DOUT code over a closed window against n_taps times the P minus N events per sample."""
    dout_bits = list(dout_bits)
    if len(dout_bits) < 2:
        raise MeasureError("DOUT needs at least two bits, least significant first")
    t, signals = _trace(t, clk, pulse_p, pulse_n, *dout_bits)
    clk, pulse_p, pulse_n, *dout_bits = signals
    level = _number(level, "level")
    latency = _count(latency, "latency", 0)
    n_taps = _count(n_taps, "tap count", 1)

    # close the window
    edges, first, last = closed_window(t, clk, pulse_p, pulse_n, level, guard, t0=t0, t1=t1)
    readable, period = _last_readable(t, edges, latency)
    if last > readable:
        raise MeasureError(f"the record ends before DOUT of the interval ending at {_ns(edges[last])} "
                           f"is read; run {latency + 1} cycles past the window")

    # count events
    start, end = edges[first], edges[last]
    counts = []
    for pulse in (pulse_p, pulse_n):
        rises = crossings(t, pulse, level)
        counts.append(int(np.count_nonzero((rises > start) & (rises <= end))))
    events_p, events_n = counts
    if max(events_p, events_n) < 2:
        raise MeasureError(f"{events_p} P and {events_n} N events in the window, "
                           "and the busier side needs at least two")

    # Read the code of interval k after edge k + latency, half a period on, where DOUT is steady.
    reads = edges[first + 1 + latency:last + 1 + latency] + period / 2
    codes = _read_codes(t, dout_bits, reads, level)

    mean_code = float(np.mean(codes))
    reference = n_taps * (events_p - events_n) / (last - first)
    return CodeResult(mean_code, reference, abs(mean_code - reference), events_p, events_n)


def first_pulses_duty(t, pulse, t_valid, level, n_pulses=8):
    """Mean duty in percent from the first rising edge after t_valid to the edge n_pulses later."""
    t, (pulse,) = _trace(t, pulse)
    t_valid = _number(t_valid, "data-valid time")
    n_pulses = _count(n_pulses, "pulse count", 1)
    rises = crossings(t, pulse, level)
    rises = rises[rises > t_valid]
    if rises.size < n_pulses + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole pulses after {_ns(t_valid)}, "
                           f"and {n_pulses} are needed")
    return float(_edge_duty(t, pulse, level, rises[:n_pulses + 1]))


def settled_duty(t, pulse, t0, t1, level):
    """Settled duty in percent, the mean duty over a late window."""
    return mean_duty(t, pulse, t0, t1, level)


def settle_error(t, pulse_n, t_valid, level, n_pulses=8, *, settled):
    """Distance in percent between the first n_pulses N-side pulses after data-valid and the settled duty."""
    settled = _number(settled, "settled duty")
    return abs(first_pulses_duty(t, pulse_n, t_valid, level, n_pulses) - settled)


def valid_time(t, pd, dvalid, level):
    """Nanoseconds from the first falling PD crossing to the rising DVALID crossing."""
    t, (pd, dvalid) = _trace(t, pd, dvalid)
    releases = crossings(t, pd, level, rising=False)
    if releases.size == 0:
        raise MeasureError("PD never falls")
    release = releases[0]
    if np.any(dvalid[t <= release] >= level) or np.interp(release, t, dvalid) >= level:
        raise MeasureError(f"DVALID is high before PD falls at {_ns(release)}")
    rises = crossings(t, dvalid, level)
    if rises.size == 0:
        raise MeasureError("DVALID never rises")
    return float((rises[0] - release) * 1e9)


def pulse_width_ratio(t, pulse, clk, level, t0, t1):
    """Mean width of whole pulses in [t0, t1] over the mean clock period there."""
    t, (pulse, clk) = _trace(t, pulse, clk)
    t0, t1 = _window(t, t0, t1)
    rises = crossings(t, pulse, level)
    rises = rises[(rises >= t0) & (rises <= t1)]
    falls = crossings(t, pulse, level, rising=False)
    following = np.searchsorted(falls, rises, side="right")
    closed = following < falls.size
    rises = rises[closed]
    ends = falls[following[closed]]
    whole = ends <= t1
    edges = crossings(t, clk, level)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if not whole.any() or edges.size < 2:
        raise MeasureError(f"no whole pulse or fewer than two clock edges in {_ns(t0)}..{_ns(t1)}")
    width = np.mean(ends[whole] - rises[whole])
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return float(width / period)


def cycle_mean_current(t, i, clk, level, t0=None, t1=None):
    """Mean of a current over whole clock cycles, from the first to the last rising edge."""
    t, (i, clk) = _trace(t, i, clk)
    t0, t1 = _window(t, t[0] if t0 is None else t0, t[-1] if t1 is None else t1)
    edges = crossings(t, clk, level)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising clock edges in {_ns(t0)}..{_ns(t1)}, "
                           "and a cycle mean needs one whole cycle")
    start, end = edges[0], edges[-1]
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    current = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(end, t, i)]))
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    return float(charge / (end - start))


PulseFigures = namedtuple("PulseFigures", "duty_pct width_ratio rate refires pulses")


def _edge_times(times, what):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasureError(f"{what} must be a list of times")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{what} hold a time that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{what} do not increase")
    return times


def clock_period(rises, t0, t1):
    """Mean clock period from the rising edges in [t0, t1]."""
    rises = _edge_times(rises, "clock edges")
    rises = rises[(rises >= t0) & (rises <= t1)]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} clock edges in {_ns(t0)}..{_ns(t1)}, and a period needs two")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def refire_count(rises, falls, period, t0, t1, gap=0.5):
    """Pulses rising in [t0, t1] less than gap periods after the previous pulse fell."""
    rises = _edge_times(rises, "rising edges")
    falls = _edge_times(falls, "falling edges")
    period = _number(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    rises = rises[(rises >= t0) & (rises <= t1)]
    previous = np.searchsorted(falls, rises, side="left") - 1
    known = previous >= 0
    spacing = rises[known] - falls[previous[known]]
    return int(np.count_nonzero(spacing < gap * period))


def pulse_figures(rises, falls, period, t0, t1, gap=0.5):
    """Duty, width over period, rate per period and refires of the whole pulses between the first
    and last rising edges in [t0, t1]."""
    rises = _edge_times(rises, "rising edges")
    falls = _edge_times(falls, "falling edges")
    period = _number(period, "period")
    if period <= 0:
        raise MeasureError("period must be positive")
    t0 = _number(t0, "window start")
    t1 = _number(t1, "window end")
    inside = rises[(rises >= t0) & (rises <= t1)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} rising edges in {_ns(t0)}..{_ns(t1)}, "
                           "and a mean duty needs at least two whole pulses")

    # pair each whole pulse with its fall
    following = np.searchsorted(falls, inside[:-1], side="right")
    if following[-1] >= falls.size:
        raise MeasureError(f"the pulse rising at {_ns(inside[-2])} never falls")
    ends = falls[following]
    if np.any(ends > inside[1:]):
        raise MeasureError("a pulse falls after the next one rises, so the edge lists do not pair")

    span = inside[-1] - inside[0]
    widths = ends - inside[:-1]
    return PulseFigures(
        duty_pct=float(100.0 * np.sum(widths) / span),
        width_ratio=float(np.mean(widths) / period),
        rate=float((inside.size - 1) * period / span),
        refires=refire_count(rises, falls, period, t0, t1, gap),
        pulses=int(inside.size - 1))


# command line

def post_main(bench, record, figures, first=()):
    """Main of a bench's post script: figures(waves) of the record in $SIGNOFF_DIR, printed as name = value.

    first holds (name, value) pairs printed before them. Returns the exit code.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench}: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        out = figures(read_waves(os.path.join(folder, record)))
    except MeasureError as error:
        print(f"{bench}: error: {error}".replace("=", ":"), file=sys.stderr)
        return 1
    for name, value in first:
        print(f"{name} = {value}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(text):
    scale = SUFFIXES.get(text[-1:].lower(), 1.0)
    number = text[:-1] if scale != 1.0 else text
    try:
        value = float(number) * scale
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a time (examples: 2e-9, 2n, 250p)") from None
    if not np.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not finite")
    return value


def _note(text):
    # Keep "=" out of notes, because the sign-off reads every "name = number" line as a figure.
    print("pfm_measure: " + text.replace("=", ":"), flush=True)


def _figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def _load(path):
    _note(f"reading {path}")
    waves = read_waves(path)
    time = waves["time"]
    _note(f"{time.size} points, {len(waves) - 1} signals, {_ns(time[0])}..{_ns(time[-1])}")
    return waves


def _run_duty(args):
    waves = _load(args.file)
    time = waves["time"]
    t0 = time[0] if args.t0 is None else args.t0
    t1 = time[-1] if args.t1 is None else args.t1
    duty_p = mean_duty(time, waves[args.p], t0, t1, args.level)
    if not args.n:
        return [("duty_p_pct", duty_p)]
    duty_n = mean_duty(time, waves[args.n], t0, t1, args.level)
    return [("duty_p_pct", duty_p), ("duty_n_pct", duty_n), (args.name, duty_p - duty_n)]


def _run_conversion(args):
    waves = _load(args.file)
    time = waves["time"]
    clk = waves[args.clk]

    # end the window where the last code is still readable
    t1 = args.t1
    if t1 is None:
        edges = crossings(time, clk, args.level)
        if edges.size < 2:
            raise MeasureError("clock has fewer than two rising edges")
        last, _ = _last_readable(time, edges, args.latency)
        if last < 0:
            raise MeasureError("the record is too short to read any DOUT code")
        t1 = edges[last]

    signals = (clk, waves[args.p], waves[args.n])
    edges, first, last = closed_window(time, *signals, args.level, args.guard, t0=args.t0, t1=t1)
    _note(f"closed window {_ns(edges[first])}..{_ns(edges[last])}, {last - first} intervals")
    result = code_error(time, *signals, [waves[name] for name in args.dout], args.level,
                        args.latency, args.taps, args.guard, t0=args.t0, t1=t1)
    return [("mean_code", result.mean_code), ("reference_code", result.reference),
            ("events_p", result.events_p), ("events_n", result.events_n),
            ("code_error_lsb", result.error_lsb)]


def _run_wakeup(args):
    waves = _load(args.file)
    time = waves["time"]
    valid_ns = valid_time(time, waves[args.pd], waves[args.dvalid], args.level)
    t_valid = crossings(time, waves[args.dvalid], args.level)[0]
    if args.settled_t0 <= t_valid:
        raise MeasureError(f"settled window starts at {_ns(args.settled_t0)}, before data-valid at {_ns(t_valid)}")

    # compare the first pulses with the settled duty
    t1 = time[-1] if args.settled_t1 is None else args.settled_t1
    pulse = waves[args.pulse_n]
    settled = settled_duty(time, pulse, args.settled_t0, t1, args.level)
    first = first_pulses_duty(time, pulse, t_valid, args.level, args.pulses)
    figures = [("valid_ns", valid_ns), ("settled_duty_pct", settled), ("first_duty_pct", first),
               ("settle_pct", settle_error(time, pulse, t_valid, args.level, args.pulses, settled=settled))]
    if args.clk:
        figures.append(("tp_ratio", pulse_width_ratio(time, pulse, waves[args.clk], args.level, args.settled_t0, t1)))
    return figures


def _run_current(args):
    waves = _load(args.file)
    time = waves["time"]
    clk = waves[args.clk]
    sign = -1.0 if args.negate else 1.0
    total = 0.0
    for name in args.supply:
        mean = sign * cycle_mean_current(time, waves[name], clk, args.level, args.t0, args.t1)
        _note(f"{name} {mean * 1e6:.4f} uA over whole clock cycles")
        if mean <= 0:
            raise MeasureError(f"{name} averages {mean * 1e6:.4f} uA, so it delivers no current; "
                               "an ngspice source current is negative when delivering (use --negate)")
        total += mean
    # Read left-out currents as the ammeters give them, positive into the load.
    for name in args.less or []:
        mean = cycle_mean_current(time, waves[name], clk, args.level, args.t0, args.t1)
        _note(f"less {name} {mean * 1e6:.4f} uA over whole clock cycles")
        if mean < 0:
            raise MeasureError(f"{name} averages {mean * 1e6:.4f} uA out of its load; "
                               "a left-out current must flow into it")
        total -= mean
    if total <= 0:
        raise MeasureError(f"the supplies less the left-out currents average {total * 1e6:.4f} uA")
    figures = [(args.name, total * 1e6)]
    if args.vdd is not None:
        figures.append(("power_mw", total * args.vdd * 1e3))
    return figures


def _parser():
    parser = argparse.ArgumentParser(
        prog="pfm_measure.py",
        description="Measure Pembroke-Pulse waveforms from an ngspice wrdata file. "
                    "Times take plain seconds or a suffix (2n, 250p).")
    commands = parser.add_subparsers(dest="command", required=True)

    duty = commands.add_parser("duty", help="mean duty over whole pulses, percent")
    duty.add_argument("--p", required=True, help="P-side pulse column")
    duty.add_argument("--n", help="N-side pulse column; adds P minus N")
    duty.add_argument("--name", default="duty_diff_pct", help="figure name of P minus N")
    duty.set_defaults(run=_run_duty)

    conversion = commands.add_parser("conversion", help="mean code against the event count, LSB")
    conversion.add_argument("--clk", required=True)
    conversion.add_argument("--p", required=True, help="P-side pulse column")
    conversion.add_argument("--n", required=True, help="N-side pulse column")
    conversion.add_argument("--dout", required=True, nargs="+", help="DOUT bit columns, least significant first")
    conversion.add_argument("--latency", type=int, default=3)
    conversion.add_argument("--taps", type=int, default=15)
    conversion.add_argument("--guard", type=_seconds, default=0.25e-9)
    conversion.set_defaults(run=_run_conversion)

    wakeup = commands.add_parser("wakeup", help="data-valid time and N-side settling")
    wakeup.add_argument("--pd", required=True)
    wakeup.add_argument("--dvalid", required=True)
    wakeup.add_argument("--pulse-n", required=True, help="N-side pulse column")
    wakeup.add_argument("--settled-t0", type=_seconds, required=True, help="start of the settled window")
    wakeup.add_argument("--settled-t1", type=_seconds, help="end of the settled window (record end)")
    wakeup.add_argument("--pulses", type=int, default=8)
    wakeup.add_argument("--clk", help="clock column; adds T_p / Ts in the settled window")
    wakeup.set_defaults(run=_run_wakeup)

    current = commands.add_parser("current", help="supply current over whole clock cycles")
    current.add_argument("--clk", required=True)
    current.add_argument("--supply", required=True, action="append", help="current column, repeatable")
    current.add_argument("--less", action="append", help="an ammeter column (positive into its load) to leave out of the sum, repeatable")
    current.add_argument("--negate", action="store_true", help="flip the sign of source currents")
    current.add_argument("--vdd", type=float, help="supply voltage; adds power_mw")
    current.add_argument("--name", default="idd_ua", help="figure name of the summed current")
    current.set_defaults(run=_run_current)

    for command in (duty, conversion, wakeup, current):
        command.add_argument("file")
        command.add_argument("--level", type=float, required=True, help="logic threshold, half the supply")
        if command is not wakeup:
            command.add_argument("--t0", type=_seconds, required=command is conversion)
            command.add_argument("--t1", type=_seconds)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"pfm_measure: error: {error}".replace("=", ":"), file=sys.stderr, flush=True)
        return 1

    # print figures only once every one of them is known
    for name, value in figures:
        _figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
