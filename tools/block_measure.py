#!/usr/bin/env python3
# Block-level measurements for the monostable and sink benches

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pfm_measure as measure  # noqa: E402
from pfm_measure import MeasureError, crossings, read_waves  # noqa: E402


def _in(times, t0, t1):
    return int(np.count_nonzero((times >= t0) & (times < t1)))


def monostable_figures(t, pulse, taps, level, rest, singles, held):
    """Rest level, pulses and tap toggles per single trigger, and refires while the trigger is held."""
    if len(taps) != 15:
        raise MeasureError(f"{len(taps)} taps given, the line has 15")
    t = np.asarray(t, dtype=float)
    pulse = np.asarray(pulse, dtype=float)

    # check the rest window
    at_rest = (t >= rest[0]) & (t < rest[1])
    if not np.any(at_rest):
        raise MeasureError("no points in the rest window")
    rest_low = 1.0 if np.max(pulse[at_rest]) < level else 0.0

    # count pulses and toggles per single trigger
    rises = crossings(t, pulse, level)
    falls = crossings(t, pulse, level, rising=False)
    edges = [np.sort(np.concatenate([crossings(t, tap, level), crossings(t, tap, level, rising=False)]))
             for tap in taps]
    pulses, toggles, widths = [], [], []
    for t0, t1 in singles:
        pulses.append(_in(rises, t0, t1))
        toggles.append(sum(_in(tap, t0, t1) for tap in edges))
        inside = rises[(rises >= t0) & (rises < t1)]
        for start in inside:
            ends = falls[falls > start]
            if ends.size:
                widths.append(ends[0] - start)
    if not widths:
        raise MeasureError("no whole pulse after any single trigger")

    # count refires on a held trigger
    refires = _in(rises, held[0], held[1])
    return {
        "mono_rest_low": rest_low,
        "mono_pulses_min": min(pulses),
        "mono_pulses_max": max(pulses),
        "mono_toggles_min": min(toggles),
        "mono_toggles_max": max(toggles),
        "mono_tp_ns": 1e9 * float(np.mean(widths)),
        "mono_refires": refires,
    }


def pulse_charges(t, current, pulse, level, t0, t1, guard=1e-9):
    """Charge of each pulse that starts in [t0, t1], from half the gap before it to half the gap after it."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    rises = crossings(t, pulse, level)
    falls = crossings(t, pulse, level, rising=False)
    charges = []
    for start in rises[(rises >= t0) & (rises <= t1)]:
        ends = falls[falls > start]
        if not ends.size:
            continue
        end = ends[0]
        before = falls[falls < start]
        after = rises[rises > end]
        lead = min(guard, 0.5 * (start - before[-1])) if before.size else guard
        tail = min(guard, 0.5 * (after[0] - end)) if after.size else guard
        if start - lead < t[0] or end + tail > t[-1]:
            continue
        window = (t >= start - lead) & (t <= end + tail)
        charges.append(float(np.trapezoid(current[window], t[window])))
    if len(charges) < 2:
        raise MeasureError(f"{len(charges)} whole pulses in the window, at least two are needed")
    return np.array(charges)


def dout_mean(t, clk, bits, level, t0, cycles=None, t1=None):
    """Mean DOUT read half a period after each rising clock edge from t0: a count of cycles, or up to t1."""
    edges = crossings(t, clk, level)
    edges = edges[edges > t0]
    if t1 is not None:
        edges = edges[edges < t1]
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges to read DOUT at")
    half = 0.5 * float(np.mean(np.diff(edges)))
    if cycles is not None:
        if edges.size < cycles:
            raise MeasureError(f"{edges.size} clock edges after {t0 * 1e9:.1f} ns, {cycles} are needed")
        edges = edges[:cycles]
    times = edges + half
    if times[-1] > t[-1]:
        raise MeasureError("the record ends before the last DOUT read")
    return float(np.mean(measure._read_codes(np.asarray(t), bits, times, level)))


def rail_up(t, pd, rail, level, share=0.95, full=None):
    """Nanoseconds from the first falling PD crossing until a switched rail stays above share of full."""
    t = np.asarray(t, dtype=float)
    rail = np.asarray(rail, dtype=float)
    releases = crossings(t, pd, level, rising=False)
    if releases.size == 0:
        raise MeasureError("PD never falls")
    full = 2.0 * level if full is None else full
    low = np.flatnonzero((t > releases[0]) & (rail < share * full))
    if low.size == 0:
        raise MeasureError("the rail is already up when PD falls")
    if low[-1] + 1 >= t.size:
        raise MeasureError("the rail never comes up")
    return float((t[low[-1] + 1] - releases[0]) * 1e9)


def _figures(pairs):
    for name, value in pairs:
        print(f"{name} = {value:.6g}", flush=True)


def _run_monostable(args):
    waves = read_waves(args.file)
    t = waves["time"]
    level = 0.5 * float(np.median(waves["v(vdda)"]))
    taps = [waves[f"v(o{index})"] for index in range(1, 16)]
    figures = monostable_figures(t, waves["v(pulse)"], taps, level, rest=(0.0, 9e-9),
                                 singles=[(10e-9, 20e-9), (20e-9, 30e-9), (30e-9, 40e-9)],
                                 held=(40e-9, 49e-9))
    _figures(figures.items())


def sink_figures(t, pulse_p, pulse_n, current_p, current_n, gate, level, burst, isolated, static):
    """Charge per pulse against I T_p and against the isolated pulse, and the gate-line ripple."""
    t = np.asarray(t, dtype=float)
    charge_p = pulse_charges(t, current_p, pulse_p, level, *burst)
    charge_busy = pulse_charges(t, current_n, pulse_n, level, burst[0], burst[1])
    charge_alone = pulse_charges(t, current_n, pulse_n, level, *isolated)

    # static current in the second half of the long pulse, width of the burst pulses
    rises = crossings(t, pulse_p, level)
    falls = crossings(t, pulse_p, level, rising=False)
    long_rise = rises[(rises >= static[0]) & (rises < static[1])]
    if long_rise.size != 1:
        raise MeasureError(f"{long_rise.size} long pulses in the static window")
    long_fall = falls[falls > long_rise[0]][0]
    hold = (t > 0.5 * (long_rise[0] + long_fall)) & (t < long_fall - 1e-9)
    current = float(np.mean(np.asarray(current_p)[hold]))
    burst_rises = rises[(rises >= burst[0]) & (rises < burst[1])]
    widths = [falls[falls > start][0] - start for start in burst_rises]
    width = float(np.mean(widths))

    # gate line during the burst, against its level before it
    gate = np.asarray(gate, dtype=float)
    before = float(np.mean(gate[(t > burst[0] - 5e-9) & (t < burst[0])]))
    during = gate[(t >= burst[0]) & (t <= burst[1])]
    return {
        "sink_current_ua": current * 1e6,
        "sink_tp_ns": width * 1e9,
        "sink_charge_fc": float(np.mean(charge_p)) * 1e15,
        "sink_charge_itp_pct": 100.0 * abs(float(np.mean(charge_p)) / (current * width) - 1.0),
        "sink_charge_isolated_pct": 100.0 * abs(float(np.mean(charge_busy)) / float(np.mean(charge_alone)) - 1.0),
        "gate_step_mv": 1e3 * float(np.max(np.abs(during - before))),
    }


def _run_sink(args):
    waves = read_waves(args.file)
    level = 0.5 * float(np.median(waves["v(vdda)"]))
    figures = sink_figures(waves["time"], waves["v(pulsep)"], waves["v(pulsen)"], waves["ip"], waves["in"],
                           waves["v(ng)"], level, burst=(30e-9, 200e-9), isolated=(200e-9, 380e-9),
                           static=(380e-9, 450e-9))
    _figures(figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="block bench figures")
    parser.add_argument("kind", choices=["monostable", "sink"])
    parser.add_argument("file")
    args = parser.parse_args(argv)
    try:
        {"monostable": _run_monostable, "sink": _run_sink}[args.kind](args)
    except MeasureError as error:
        print(f"block_measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
