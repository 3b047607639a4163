#!/usr/bin/env python3
# Transistor SNDR of both loops at the trimmed code

import argparse
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import benchkit  # noqa: E402
import pfm_measure as measure  # noqa: E402
import spectrum  # noqa: E402
import trim  # noqa: E402

COMMON_MODE = 0.45
FULL_SCALE = 0.15
AMPLITUDE = FULL_SCALE / 2
RATE = 500e6
TONE = 2e6
BAND = 10e6
# The loops convert the tone from the release on, through the trim search, and the record starts
# 8 cycles after the found code is applied. X starts at the input, and the loops fire back to back
# until 73 to 97 ns after the release, which the search outlasts.
RECORD_START = trim.END + 16e-9
# 50 ps largest step: at 100 ps the same bench read 43.9 to 44.4 dB against 47.9 dB (tt)
STEP = "50p"
TAPS = 15
STEM = "sndr_tran"

# Tap edges this close to a sample instant may be read one sample off through interpolation.
CLOSE_EDGE = 5e-12


def tap_nodes(side):
    return [f"o{side}{tap}" for tap in range(1, TAPS + 1)]


def deck(env, cycles, samples, stem, step=STEP, reltol=trim.RELTOL):
    frequency = cycles * RATE / samples
    stop = RECORD_START + (samples + 2) / RATE
    nodes = ["clk", "pulsep", "pulsen"] + tap_nodes("p") + tap_nodes("n")
    vectors = " ".join(f"v({node})" for node in nodes)
    return "\n".join(trim.head(env, f"sndr_tran: {cycles} cycles in {samples} samples", vinp=COMMON_MODE,
                                vinn=COMMON_MODE, reltol=reltol) + [
        "",
        "* The tone is added in series behind each 50 ohm source, so VINN carries the inverse of VINP.",
        f"vtonep inp vinp sin(0 {AMPLITUDE} {frequency:.9g})",
        f"vtonen inn vinn sin(0 {-AMPLITUDE} {frequency:.9g})",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(early) v(vddd) {vectors}",
        trim.search(step, stop),
        f"wrdata {stem}.txt {vectors}",
        "rusage everything",
        ".endc",
        ".end",
    ])


def measure_record(path, cycles, samples, level, clock_level=None):
    """Spectrum, codes, refire counts and tap edges near a sample instant, from one written record.

    level is the threshold of the taps and pulses (VDDA), clock_level that of the clock (VDDD).
    """
    waves = measure.read_waves(path)
    t = waves["time"]
    clock_level = level if clock_level is None else clock_level
    instants = spectrum.clock_instants(t, waves["v(clk)"], clock_level, RECORD_START, samples)

    # Read each tap at the clock crossings by linear interpolation. An edge that the solver's points
    # place a few ps off may land in the neighbouring sample, and the next difference takes it back,
    # as after a metastable sampler.
    taps_p = [waves[f"v({node})"] for node in tap_nodes("p")]
    taps_n = [waves[f"v({node})"] for node in tap_nodes("n")]
    codes = spectrum.tap_codes(t, taps_p, taps_n, instants, level)
    result = spectrum.analyse(codes, RATE, cycles, BAND)

    # count tap edges close to a sample instant
    close = 0
    for tap in taps_p + taps_n:
        edges = np.concatenate((measure.crossings(t, tap, level), measure.crossings(t, tap, level, rising=False)))
        nearest = np.abs(edges[:, None] - instants[None, :]).min(axis=1) if edges.size else edges
        close += int(np.count_nonzero(nearest < CLOSE_EDGE))

    period = measure.clock_period(instants, instants[0], instants[-1])
    refires = []
    for side in ("pulsep", "pulsen"):
        rises = measure.crossings(t, waves[f"v({side})"], level)
        falls = measure.crossings(t, waves[f"v({side})"], level, rising=False)
        refires.append(measure.refire_count(rises, falls, period, instants[0], instants[-1]))
    return result, codes, refires, close


def record_job(env, folder, samples, step=STEP, reltol=trim.RELTOL):
    """The deck that trims and records the tone in one run, as a job for benchkit, and the tone's cycles.

    Prints the tone it applies.
    """
    try:
        cycles = spectrum.coherent_cycles(samples, RATE, TONE)
        text = deck(env, cycles, samples, STEM, step, reltol)
    except (measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"sndr_tran: {error}")
    frequency = cycles * RATE / samples
    print(f"sndr_tran: {cycles} cycles in {samples} samples, {frequency / 1e6:.4f} MHz, "
          f"amplitude {AMPLITUDE} V a side, largest step {step}, relative tolerance {reltol:g}", flush=True)
    return (text, folder, STEM), cycles


def report(env, folder, log, cycles, samples, seconds, prefix=""):
    """Print the record's figures from the finished run's log and written record.

    Each name but sndr_db carries prefix, so that a bench that prints its own code can hold the record too.
    """
    try:
        code = trim.found_code(log)
    except trim.TrimError as error:
        raise SystemExit(f"sndr_tran: {error}")
    marks = benchkit.elapsed_marks(log)
    if len(marks) != 2:
        raise SystemExit(f"sndr_tran: the log holds {len(marks)} run-time marks instead of 2")
    level = 0.5 * float(env["SIGNOFF_VDD"])
    clock_level = 0.5 * float(env["SIGNOFF_VDDD"])
    try:
        result, codes, refires, close = measure_record(os.path.join(folder, STEM + ".txt"), cycles, samples,
                                                       level, clock_level)
    except measure.MeasureError as error:
        raise SystemExit(f"sndr_tran: {error}")
    print(f"{prefix}code = {code}")
    print(f"{prefix}tone_mhz = {cycles * RATE / samples / 1e6:.5f}")
    print(f"{prefix}samples = {samples}")
    print(f"{prefix}mean_code = {codes.mean():.4f}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"{prefix}h2_dbc = {result.h2_dbc:.2f}")
    print(f"{prefix}h3_dbc = {result.h3_dbc:.2f}")
    print(f"{prefix}refires_p = {refires[0]}")
    print(f"{prefix}refires_n = {refires[1]}")
    print(f"{prefix}close_edges = {close}")
    print(f"{prefix}trim_s = {marks[0]:.0f}")
    print(f"{prefix}runtime_s = {seconds:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor SNDR of both loops")
    parser.add_argument("--samples", type=int, default=1024, help="codes in the record (default 1024)")
    parser.add_argument("--step", default=STEP, help=f"largest time step (default {STEP})")
    parser.add_argument("--reltol", type=float, default=trim.RELTOL,
                        help=f"solver's relative tolerance (default {trim.RELTOL:g})")
    args = parser.parse_args(argv)
    env = benchkit.environment()
    folder = env["SIGNOFF_DIR"]
    start = time.monotonic()

    # trim and convert the tone in one run
    job, cycles = record_job(env, folder, args.samples, args.step, args.reltol)
    log, _ = benchkit.run(*job)
    report(env, folder, log, cycles, args.samples, time.monotonic() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
