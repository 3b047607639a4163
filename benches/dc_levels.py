#!/usr/bin/env python3
# Five DC levels on transistors: duty, pulse rate, linearity and offset

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import benchkit  # noqa: E402
import pfm_measure as measure  # noqa: E402
import trim  # noqa: E402

LEVELS_PCT = [-90, -45, 0, 45, 90]
FULL_SCALE = 0.15
COMMON_MODE = 0.45
RELEASE = 2e-9
PERIOD = 2e-9
SETTLE = 32 * PERIOD
# 100 cycles: at +-90 % of full scale one pulse more or less moves the rate by 0.55 % of span, under
# the 1.5 % of the rate row, and the duty comes from clipped pulse times, which have no such step.
WINDOW = 100 * PERIOD
STOP = RELEASE + SETTLE + WINDOW + 2 * PERIOD

# A 50 ps step keeps the five levels inside the CI budget. Against 20 ps the line delays run
# 0.7 % longer and the duty at +-90 % of full scale moves by 0.16 % of span (tt, same code),
# which the linearity rows' 1.5 % can carry.
STEP = "50p"


def level_name(percent):
    return f"m{-percent}" if percent < 0 else f"p{percent}"


def level_inputs(percent):
    swing = FULL_SCALE * percent / 100.0
    return COMMON_MODE + swing, COMMON_MODE - swing


def deck(env, step=STEP):
    """One run: the trim search, then each level released from power-down at the found code."""
    pulse_level = 0.5 * float(env["SIGNOFF_VDD"])
    clock_level = 0.5 * float(env["SIGNOFF_VDDD"])
    lines = [
        "dc_levels: trim search, then five DC levels",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        benchkit.levels("loop", "loops"),
        trim.circuit(),
        f".param level_p={COMMON_MODE} level_n={COMMON_MODE}",
        trim.input_param("vinp", "level_p"),
        trim.input_param("vinn", "level_n"),
        benchkit.include("stimulus"),
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "save v(early) v(vddd) v(clk) v(pulsep) v(pulsen)",
        trim.search(step),
    ]

    # each level from its own wake-up
    for percent in LEVELS_PCT:
        name = level_name(percent)
        vinp, vinn = level_inputs(percent)
        lines += [
            f"alterparam level_p = {vinp:.6f}",
            f"alterparam level_n = {vinn:.6f}",
            "reset",
            f"tran {step} {STOP:.6g} 0 {step}",
            benchkit.crossing_control("pulsep", f"{name}_p_rise", pulse_level),
            benchkit.crossing_control("pulsep", f"{name}_p_fall", pulse_level, rising=False),
            benchkit.crossing_control("pulsen", f"{name}_n_rise", pulse_level),
            benchkit.crossing_control("pulsen", f"{name}_n_fall", pulse_level, rising=False),
            benchkit.crossing_control("clk", f"{name}_clk", clock_level),
            "rusage everything",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def level_figures(log_text, name):
    """Figures of both sides at one level from the crossings that ngspice measured."""
    t0 = RELEASE + SETTLE
    t1 = t0 + WINDOW
    period = measure.clock_period(benchkit.crossing_list(log_text, f"{name}_clk"), t0, t1)
    sides = []
    for side in "pn":
        sides.append(measure.pulse_figures(benchkit.crossing_list(log_text, f"{name}_{side}_rise"),
                                           benchkit.crossing_list(log_text, f"{name}_{side}_fall"),
                                           period, t0, t1))
    return sides


def main(argv=None):
    parser = argparse.ArgumentParser(description="five DC levels on transistors")
    parser.add_argument("--step", default=STEP, help=f"largest time step (default {STEP})")
    args = parser.parse_args(argv)
    env = benchkit.environment()
    folder = env["SIGNOFF_DIR"]
    for percent in LEVELS_PCT:
        vinp, vinn = level_inputs(percent)
        print(f"dc_levels: {level_name(percent)}, VINP {vinp:.4f} V, VINN {vinn:.4f} V", flush=True)

    # trim and run every level in one simulator run
    log, elapsed = benchkit.run(deck(env, args.step), folder, "dc_levels")
    try:
        code = trim.found_code(log)
    except trim.TrimError as error:
        raise SystemExit(f"dc_levels: {error}")
    marks = benchkit.elapsed_marks(log)
    if len(marks) != 1 + len(LEVELS_PCT):
        raise SystemExit(f"dc_levels: the log holds {len(marks)} run-time marks instead of {1 + len(LEVELS_PCT)}")

    # figures of each level
    duty_differences = []
    rate_differences = []
    refires = 0
    for index, percent in enumerate(LEVELS_PCT):
        name = level_name(percent)
        vinp, vinn = level_inputs(percent)
        try:
            p, n = level_figures(log, name)
        except measure.MeasureError as error:
            raise SystemExit(f"dc_levels: {name}: {error}")
        duty_differences.append(p.duty_pct - n.duty_pct)
        rate_differences.append(100.0 * (p.rate - n.rate))
        refires += p.refires + n.refires
        print(f"vinp_{name}_v = {vinp:.4f}")
        print(f"vinn_{name}_v = {vinn:.4f}")
        print(f"duty_p_{name}_pct = {p.duty_pct:.4f}")
        print(f"duty_n_{name}_pct = {n.duty_pct:.4f}")
        print(f"duty_diff_{name}_pct = {p.duty_pct - n.duty_pct:.4f}")
        print(f"rate_diff_{name}_pct = {100.0 * (p.rate - n.rate):.4f}")
        print(f"tp_ratio_p_{name} = {p.width_ratio:.4f}")
        print(f"tp_ratio_n_{name} = {n.width_ratio:.4f}")
        print(f"pulses_p_{name} = {p.pulses}")
        print(f"pulses_n_{name} = {n.pulses}")
        print(f"refires_{name} = {p.refires + n.refires}")
        print(f"level_{name}_s = {marks[index + 1] - marks[index]:.0f}", flush=True)

    # endpoint fits over the five levels
    try:
        linearity = measure.endpoint_linearity(LEVELS_PCT, duty_differences)
        rate_linearity = measure.endpoint_linearity(LEVELS_PCT, rate_differences)
    except measure.MeasureError as error:
        raise SystemExit(f"dc_levels: {error}")
    print(f"linearity_pct = {linearity:.4f}")
    print(f"rate_linearity_pct = {rate_linearity:.4f}")
    print(f"offset_pct = {duty_differences[LEVELS_PCT.index(0)]:.4f}")
    print(f"gain = {(duty_differences[-1] - duty_differences[0]) / (LEVELS_PCT[-1] - LEVELS_PCT[0]):.5f}")
    print(f"refires = {refires}")
    print(f"code = {code}")
    print(f"trim_s = {marks[0]:.0f}")
    print(f"runtime_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
