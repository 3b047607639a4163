#!/usr/bin/env python3
# Spread and bias of the SNDR estimate on records of first-order shaped quantization noise

"""The output code is the first difference of each side's count of tap edges, so the loops'
quantization noise rises 20 dB a decade across the band. This draws records of a coherent tone
with that noise, reads each with spectrum.analyse as the SNDR benches do, and prints how far the
readings scatter and how far their mean lies from the true SNDR of the same noise. With records
above 1, each reading takes the mean noise-to-signal ratio of that many records."""

import argparse
import math
import sys
from collections import namedtuple

import numpy as np

import spectrum
from pfm_measure import MeasureError

RATE = 500e6
BAND = 10e6
TONE = 2e6
# -6 dBFS of the code's +-15 span
AMPLITUDE = 7.5

Spread = namedtuple("Spread", "samples cycles noise_bins records true_db mean_db sd_db low_db high_db")


def true_sndr_db(amplitude, rate=RATE, band=BAND, step=1.0):
    """SNDR of a tone of the given amplitude over first-differenced white error of variance step^2/12.

    The differenced error has the two-sided density 2 s^2 (1 - cos(2 pi f / rate)) / rate, so the band
    from -band to +band holds (2 s^2 / pi) (x - sin x) with x = 2 pi band / rate.
    """
    if amplitude <= 0 or step <= 0 or not 0 < band <= rate / 2:
        raise MeasureError("a true SNDR needs a positive amplitude and step and a band within half the rate")
    x = 2 * math.pi * band / rate
    noise = 2 * step ** 2 / 12 / math.pi * (x - math.sin(x))
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def spread(samples, trials, seed, records=1, window="blackman-harris", amplitude=AMPLITUDE, tone=TONE):
    """Readings of `trials` draws, each over `records` records of `samples` codes, seeded by `seed`."""
    if trials < 2 or records < 1:
        raise MeasureError("a spread needs at least two draws of at least one record")
    cycles = spectrum.coherent_cycles(samples, RATE, tone)
    rng = np.random.default_rng(seed)
    index = np.arange(samples)
    readings = []
    noise_bins = 0
    for _ in range(trials):
        ratios = []
        for _ in range(records):
            error = rng.uniform(-0.5, 0.5, samples + 1)
            phase = rng.uniform(0.0, 2 * math.pi)
            codes = amplitude * np.sin(2 * math.pi * cycles * index / samples + phase) + np.diff(error)
            result = spectrum.analyse(codes, RATE, cycles, BAND, window)
            noise_bins = result.noise_bins
            ratios.append(10 ** (-result.sndr_db / 10))
        readings.append(-10 * math.log10(sum(ratios) / len(ratios)))
    readings = np.array(readings)
    return Spread(samples=samples, cycles=cycles, noise_bins=noise_bins, records=records,
                  true_db=true_sndr_db(amplitude), mean_db=float(readings.mean()), sd_db=float(readings.std()),
                  low_db=float(np.percentile(readings, 5)), high_db=float(np.percentile(readings, 95)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread and bias of the SNDR estimate by record length")
    parser.add_argument("--samples", default="1024,2048,4096,8192", help="record lengths, comma-separated")
    parser.add_argument("--records", type=int, default=1, help="records whose mean noise makes one reading")
    parser.add_argument("--trials", type=int, default=400, help="readings for each length (default 400)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--window", default="blackman-harris", help="spectrum window (default blackman-harris)")
    args = parser.parse_args(argv)
    try:
        lengths = [int(text) for text in args.samples.split(",")]
        results = [spread(length, args.trials, args.seed, args.records, args.window) for length in lengths]
    except (ValueError, MeasureError) as error:
        raise SystemExit(f"sndr_spread: {error}")
    print(f"sndr_spread: -6 dBFS tone near {TONE / 1e6:g} MHz, first-differenced uniform error of one code, "
          f"{args.window} window, {args.trials} readings of {args.records} record(s), seed {args.seed}")
    print("| samples | tone bin | noise bins | true SNDR (dB) | mean reading (dB) | bias (dB) | sd (dB) | 5 to 95 % (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for r in results:
        print(f"| {r.samples} | {r.cycles} | {r.noise_bins} | {r.true_db:.2f} | {r.mean_db:.2f} | "
              f"{r.mean_db - r.true_db:+.2f} | {r.sd_db:.2f} | {r.low_db:.2f} to {r.high_db:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
