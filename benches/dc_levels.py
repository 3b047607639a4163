#!/usr/bin/env python3
# Five DC levels on transistors: duty, pulse rate, linearity and offset

import argparse
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import benchkit  # noqa: E402
import pfm_measure as measure  # noqa: E402
import trim  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr_tran  # noqa: E402

LEVELS_PCT = [-90, -45, 0, 45, 90]
FULL_SCALE = 0.15
COMMON_MODE = 0.45
PERIOD = 2e-9
SETTLE_CYCLES = 32
WINDOW_CYCLES = 200

# Each level starts active from its operating point at the trimmed code with both inputs 10 mV below
# VTHR, so the loops are idle and X sits there with the bias settled, and then the inputs step to
# the level. X starts from just below VTHR, so no wake-up burst precedes the 32 settling cycles.
# With X preset and the inputs at the level, the operating point did not converge at ss_cold, and a
# release from power-down needs about 140 ns there for the comparator tail line. The level runs hold
# the power block's switch alone; their operating point starts from that of the whole block, which
# one op-only run a corner finds, because the switch's alone did not converge at ss_cold.
QUIET_INPUT = 0.29
LEVEL_STEP = 2e-9
STEP_RAMP = 1e-9
# Clock rising edges fall near 1, 3, 5 ns; the window ends on the 200th edge after the settling.


def stop_time(window=WINDOW_CYCLES):
    return LEVEL_STEP + STEP_RAMP + (SETTLE_CYCLES + window + 1) * PERIOD + 1e-9


# A 50 ps largest step in the trim search and the SNDR record. At a fixed code the line delays run
# 1.3 % longer than at 20 ps (tt); at 100 ps they ran 2.9 % longer, and single widths scattered by
# 1.5 %, which moves the code.
STEP = "50p"
# The level runs take the same 50 ps limit. At 100 ps, which costs about a fifth less, the +0 %
# level at ss_cold stopped on a time step too small where both loops and the clock switched at
# once (doc/failures.md, level runs at a 100 ps step).
LEVEL_RUN_STEP = "50p"


def level_name(percent):
    return f"m{-percent}" if percent < 0 else f"p{percent}"


def level_inputs(percent):
    swing = FULL_SCALE * percent / 100.0
    return COMMON_MODE + swing, COMMON_MODE - swing


def sources(vinp, vinn, quiet_until=None):
    """Both input sources through 50 ohm, held at QUIET_INPUT until quiet_until if it is given."""
    lines = []
    for side, level in (("p", vinp), ("n", vinn)):
        if quiet_until is None:
            lines.append(f"vlev{side} in{side}0 0 {level:.6f}")
        else:
            lines.append(f"vlev{side} in{side}0 0 pwl(0 {QUIET_INPUT} {quiet_until:.6g} {QUIET_INPUT} "
                         f"{quiet_until + STEP_RAMP:.6g} {level:.6f})")
        lines.append(f"rlev{side} in{side}0 in{side} 50")
    return "\n".join(lines)


def trim_deck(env, step=STEP):
    """The trim search with both loops converting zero input, as after a wake-up."""
    return "\n".join(trim.head(env, "dc_levels: trim search at zero input") + [
        sources(COMMON_MODE, COMMON_MODE),
        ".control",
        "set num_threads=1",
        "save v(early) v(vddd)",
        trim.search(step),
        ".endc",
        ".end",
    ])


def op_deck(env, code):
    """The idle loops' operating point at the found code with the whole power block, printed for the level runs."""
    return "\n".join(trim.head(env, f"dc_levels: operating point at code {code}, whole power block", code=code,
                               cal=0, wake=0, whole_power=True) + [
        sources(COMMON_MODE, COMMON_MODE, LEVEL_STEP),
        ".control",
        "set num_threads=1",
        trim.OP_CONTROL,
        "rusage everything",
        ".endc",
        ".end",
    ])


def level_deck(env, percent, code, nodeset, step=LEVEL_RUN_STEP, window=WINDOW_CYCLES):
    """One level: idle from the operating point at the found code, then the level, 32 cycles settling and 200 measured.

    nodeset holds the .nodeset lines from op_deck's solution.
    """
    pulse_level = 0.5 * float(env["SIGNOFF_VDD"])
    clock_level = 0.5 * float(env["SIGNOFF_VDDD"])
    vinp, vinn = level_inputs(percent)
    return "\n".join(trim.head(env, f"dc_levels: {level_name(percent)} at code {code}", code=code, cal=0, wake=0) + [
        sources(vinp, vinn, LEVEL_STEP),
        "* the idle loops' operating point with the whole power block",
        nodeset,
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "save v(clk) v(pulsep) v(pulsen)",
        f"tran {step} {stop_time(window):.6g} 0 {step}",
        benchkit.crossing_control("pulsep", "p_rise", pulse_level),
        benchkit.crossing_control("pulsep", "p_fall", pulse_level, rising=False),
        benchkit.crossing_control("pulsen", "n_rise", pulse_level),
        benchkit.crossing_control("pulsen", "n_fall", pulse_level, rising=False),
        benchkit.crossing_control("clk", "clock_rise", clock_level),
        "rusage everything",
        ".endc",
        ".end",
    ])


def level_figures(log_text, window=WINDOW_CYCLES):
    """Window edges and both sides' figures of one level run, from the crossings that ngspice measured."""
    clock = [edge for edge in benchkit.crossing_list(log_text, "clock_rise") if edge > LEVEL_STEP + STEP_RAMP]
    if len(clock) < SETTLE_CYCLES + window + 1:
        raise measure.MeasureError(f"{len(clock)} clock edges after the step to the level, and the run needs "
                                   f"{SETTLE_CYCLES + window + 1}")
    t0 = clock[SETTLE_CYCLES]
    t1 = clock[SETTLE_CYCLES + window]
    period = measure.clock_period(clock, t0, t1)
    sides = []
    for side in "pn":
        sides.append(measure.pulse_figures(benchkit.crossing_list(log_text, f"{side}_rise"),
                                           benchkit.crossing_list(log_text, f"{side}_fall"), period, t0, t1))
    return (t0, t1), sides


def main_parser():
    parser = argparse.ArgumentParser(description="five DC levels on transistors")
    parser.add_argument("--step", default=STEP,
                        help=f"largest time step of the trim search and the SNDR record (default {STEP})")
    parser.add_argument("--level-step", default=LEVEL_RUN_STEP,
                        help=f"largest time step of the level runs (default {LEVEL_RUN_STEP})")
    parser.add_argument("--window", type=int, default=WINDOW_CYCLES,
                        help=f"measured cycles of each level (default {WINDOW_CYCLES}, as the linearity rows need)")
    parser.add_argument("--levels", default=",".join(str(level) for level in LEVELS_PCT),
                        help="levels in percent of full scale (default the five of the linearity rows)")
    parser.add_argument("--sndr-at", default="",
                        help="corner at which the sndr_tran record runs beside the levels, started before the trim "
                             "search so that the longest run of the sign-off starts first (default none)")
    parser.add_argument("--sndr-samples", type=int, default=1024, help="codes in that record (default 1024)")
    return parser


def main(argv=None):
    args = main_parser().parse_args(argv)
    env = benchkit.environment()
    folder = env["SIGNOFF_DIR"]
    if env["SIGNOFF_CORNER"] != args.sndr_at:
        return levels_main(args, env, folder)

    # the SNDR record in its own folder, side by side with the trim search and the levels
    started = time.monotonic()
    record_folder = os.path.join(folder, "sndr")
    job, cycles = sndr_tran.record_job(env, record_folder, args.sndr_samples, args.step)
    record = benchkit.start(*job)
    try:
        levels_main(args, env, folder)
    except BaseException:
        benchkit.abandon(record)
        raise
    log, _ = benchkit.finish(record)
    sndr_tran.report(env, record_folder, log, cycles, args.sndr_samples, time.monotonic() - started, prefix="sndr_")
    return 0


def levels_main(args, env, folder):
    """The trim search, the operating point and the level runs, with their figures."""
    try:
        levels = sorted(int(text) for text in args.levels.split(","))
    except ValueError:
        raise SystemExit(f"dc_levels: {args.levels} is not a list of whole percentages")
    if len(set(levels)) != len(levels) or any(abs(level) > 100 for level in levels):
        raise SystemExit(f"dc_levels: levels {args.levels} repeat or exceed full scale")
    for percent in levels:
        vinp, vinn = level_inputs(percent)
        print(f"dc_levels: {level_name(percent)}, VINP {vinp:.4f} V, VINN {vinn:.4f} V", flush=True)

    # trim once at zero input
    log, trim_seconds = benchkit.run(trim_deck(env, args.step), os.path.join(folder, "trim"), "trim")
    try:
        code = trim.found_code(log)
    except trim.TrimError as error:
        raise SystemExit(f"dc_levels: {error}")
    print(f"dc_levels: trim search found code {code}", flush=True)

    # the idle loops' operating point with the whole power block, once for the five levels
    if args.window < 2:
        raise SystemExit(f"dc_levels: a window of {args.window} cycles holds no whole pulse")
    log, _ = benchkit.run(op_deck(env, code), os.path.join(folder, "op"), "op")
    try:
        nodeset = trim.nodeset_lines(trim.operating_point(log))
    except trim.TrimError as error:
        raise SystemExit(f"dc_levels: {error}")
    print(f"dc_levels: {len(nodeset.splitlines())} node voltages of the whole block's operating point "
          f"seed the level runs, which run with a largest step of {args.level_step}", flush=True)

    # each level a run of its own, side by side
    jobs = [(level_deck(env, percent, code, nodeset, args.level_step, args.window),
             os.path.join(folder, level_name(percent)), level_name(percent))
            for percent in levels]
    results = benchkit.run_all(jobs)

    # figures of each level
    duty_differences = []
    rate_differences = []
    refires = 0
    for percent, (log, seconds) in zip(levels, results):
        name = level_name(percent)
        vinp, vinn = level_inputs(percent)
        if "Transient op" in log:
            raise SystemExit(f"dc_levels: {name}: the operating point did not converge, so the run did not "
                             "start from the idle loops")
        if "Nodeset on non-existent node" in log:
            raise SystemExit(f"dc_levels: {name}: a node of the whole block's operating point is missing from "
                             "the level run, so the seed does not fit its circuit")
        try:
            (t0, t1), (p, n) = level_figures(log, args.window)
        except measure.MeasureError as error:
            raise SystemExit(f"dc_levels: {name}: {error}")
        duty_differences.append(p.duty_pct - n.duty_pct)
        rate_differences.append(100.0 * (p.rate - n.rate))
        refires += p.refires + n.refires
        print(f"vinp_{name}_v = {vinp:.4f}")
        print(f"vinn_{name}_v = {vinn:.4f}")
        print(f"level_step_{name}_ns = {(LEVEL_STEP + STEP_RAMP) * 1e9:.0f}")
        print(f"settle_cycles_{name} = {SETTLE_CYCLES}")
        print(f"window_cycles_{name} = {args.window}")
        print(f"window_start_{name}_ns = {t0 * 1e9:.3f}")
        print(f"window_end_{name}_ns = {t1 * 1e9:.3f}")
        print(f"duty_p_{name}_pct = {p.duty_pct:.4f}")
        print(f"duty_n_{name}_pct = {n.duty_pct:.4f}")
        print(f"duty_diff_{name}_pct = {p.duty_pct - n.duty_pct:.4f}")
        print(f"rate_diff_{name}_pct = {100.0 * (p.rate - n.rate):.4f}")
        print(f"tp_ratio_p_{name} = {p.width_ratio:.4f}")
        print(f"tp_ratio_n_{name} = {n.width_ratio:.4f}")
        print(f"pulses_p_{name} = {p.pulses}")
        print(f"pulses_n_{name} = {n.pulses}")
        print(f"refires_{name} = {p.refires + n.refires}")
        print(f"mean_code_{name} = {15 * (p.rate - n.rate):.4f}")
        print(f"runtime_{name}_s = {seconds:.0f}")

    # endpoint fits over the levels
    if len(levels) < 3:
        print(f"dc_levels: {len(levels)} levels, so no linearity: an endpoint fit needs three")
        print(f"code = {code}")
        return 0
    try:
        linearity = measure.endpoint_linearity(levels, duty_differences)
        rate_linearity = measure.endpoint_linearity(levels, rate_differences)
    except measure.MeasureError as error:
        raise SystemExit(f"dc_levels: {error}")
    print(f"linearity_pct = {linearity:.4f}")
    print(f"rate_linearity_pct = {rate_linearity:.4f}")
    if 0 in levels:
        print(f"offset_pct = {duty_differences[levels.index(0)]:.4f}")
    print(f"gain = {(duty_differences[-1] - duty_differences[0]) / (levels[-1] - levels[0]):.5f}")
    print(f"refires = {refires}")
    print(f"code = {code}")
    print(f"trim_s = {trim_seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
