#!/usr/bin/env python3
# Output codes from sampled taps, and their spectrum

import math
from collections import namedtuple

import numpy as np

from pfm_measure import MeasureError, crossings

# Periodic 4-term Blackman-Harris: a coherent tone lands in exactly 2 x 3 + 1 bins.
WINDOWS = {
    "blackman-harris": ((0.35875, 0.48829, 0.14128, 0.01168), 3),
    "rectangular": ((1.0,), 0),
}

Spectrum = namedtuple("Spectrum", "sndr_db h2_dbc h3_dbc signal_bins noise_bins band_bin power")


def sample_taps(t, taps, instants, level):
    """Logic value of each tap at each instant, by linear interpolation: shape (instants, taps)."""
    t = np.asarray(t, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants[0] < t[0] or instants[-1] > t[-1]):
        raise MeasureError("a sample instant lies outside the record")
    columns = []
    for tap in taps:
        tap = np.asarray(tap, dtype=float)
        if tap.shape != t.shape:
            raise MeasureError(f"a tap of {tap.size} points does not match {t.size} time points")
        if not np.all(np.isfinite(tap)):
            raise MeasureError("a tap holds a value that is not finite")
        columns.append(np.interp(instants, t, tap) >= level)
    return np.column_stack(columns).astype(np.int8)


def tap_codes(t, taps_p, taps_n, instants, level):
    """Code of each interval between instants: taps of P that changed minus taps of N that changed."""
    taps_p, taps_n = list(taps_p), list(taps_n)
    if not taps_p or len(taps_p) != len(taps_n):
        raise MeasureError(f"{len(taps_p)} P taps and {len(taps_n)} N taps, and both sides need the same count")
    if np.size(instants) < 2:
        raise MeasureError("codes need at least two sample instants")
    states_p = sample_taps(t, taps_p, instants, level)
    states_n = sample_taps(t, taps_n, instants, level)
    changed_p = np.sum(states_p[1:] ^ states_p[:-1], axis=1)
    changed_n = np.sum(states_n[1:] ^ states_n[:-1], axis=1)
    return (changed_p - changed_n).astype(int)


def clock_instants(t, clk, level, start, count):
    """The first count + 1 rising clock crossings at or after start, so that count codes follow."""
    edges = crossings(t, clk, level)
    edges = edges[edges >= start]
    if edges.size < count + 1:
        raise MeasureError(f"{edges.size} clock edges after {start * 1e9:.3f} ns, and {count} codes need {count + 1}")
    return edges[:count + 1]


def coherent_cycles(samples, rate, target):
    """Whole tone cycles in the record nearest to target Hz, with no factor in common with the sample count."""
    if samples < 16 or rate <= 0 or not 0 < target < rate / 2:
        raise MeasureError("a coherent tone needs at least 16 samples and a target below half the rate")
    nominal = target * samples / rate
    candidates = sorted(range(1, (samples + 1) // 2), key=lambda cycles: (abs(cycles - nominal), cycles))
    for cycles in candidates:
        if math.gcd(cycles, samples) == 1:
            return int(cycles)
    raise MeasureError(f"no cycle count is prime to {samples}")


def window(samples, name="blackman-harris"):
    if name not in WINDOWS:
        raise MeasureError(f"window {name} is not one of {', '.join(WINDOWS)}")
    coefficients, _ = WINDOWS[name]
    phase = 2 * np.pi * np.arange(samples) / samples
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(coefficients))


def _folded(bin_index, samples):
    bin_index %= samples
    return samples - bin_index if bin_index > samples // 2 else bin_index


def analyse(codes, rate, cycles, band, window_name="blackman-harris"):
    """SNDR and the second and third harmonics of a coherent tone of `cycles` cycles in the record.

    Signal is the tone's bins. Noise and distortion are every other bin from DC to the band edge,
    less the bins that the window spreads DC into. Harmonics are read over the centre three bins
    of their own and of the tone, which hold the same share of each component.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise MeasureError("a spectrum needs a record of at least 16 codes")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("a code is not finite")
    samples = codes.size
    if cycles != int(cycles) or math.gcd(int(cycles), samples) != 1:
        raise MeasureError(f"{cycles} cycles in {samples} samples is not a coherent tone prime to the record")
    cycles = int(cycles)
    weights = window(samples, window_name)
    _, half = WINDOWS[window_name]
    band_bin = int(math.floor(band * samples / rate))
    if cycles - half < 1 or cycles + half > band_bin:
        raise MeasureError(f"tone bins {cycles - half}..{cycles + half} must lie above DC "
                           f"and below the band edge at bin {band_bin}")

    # windowed power spectrum, one side
    spectrum = np.fft.rfft(codes * weights)
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    if np.sum(power) == 0:
        raise MeasureError("the record is all zero")

    # signal, then noise and distortion over the rest of the band
    signal_bins = np.arange(cycles - half, cycles + half + 1)
    in_band = np.zeros(power.size, dtype=bool)
    in_band[:band_bin + 1] = True
    in_band[:half + 1] = False
    in_band[signal_bins] = False
    signal = np.sum(power[signal_bins])
    noise = np.sum(power[in_band])
    if noise <= 0 or signal <= 0:
        raise MeasureError("the signal or the noise in the band is zero, so no SNDR can be read")

    # harmonics over the centre bins
    centre = min(half, 1)

    def centre_bins(index):
        folded = _folded(index, samples)
        return np.arange(max(folded - centre, 0), folded + centre + 1)

    def centre_power(index):
        return np.sum(power[centre_bins(index)])

    for order in (2, 3):
        if np.intersect1d(centre_bins(order * cycles), signal_bins).size:
            raise MeasureError(f"harmonic {order} falls on the tone's bins, so use more samples or a higher tone")
    tone = centre_power(cycles)
    harmonics = [10 * np.log10(max(centre_power(k * cycles), 1e-300) / tone) for k in (2, 3)]
    return Spectrum(sndr_db=float(10 * np.log10(signal / noise)), h2_dbc=float(harmonics[0]),
                    h3_dbc=float(harmonics[1]), signal_bins=int(signal_bins.size),
                    noise_bins=int(np.count_nonzero(in_band)), band_bin=band_bin, power=power)
