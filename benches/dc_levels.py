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
# The first level settles from the release: X starts at the input, and at zero input the loops
# fired back to back until 73, 75 and 97 ns after the release at ff_hot, tt and ss_cold. Each later
# level follows a 1 ns step, after which X is back at VTHR within a few pulses.
SETTLE = 56 * PERIOD
STEP_RAMP = 1e-9
STEP_SETTLE = 15 * PERIOD
# 100 cycles: at +-90 % of full scale one pulse more or less moves the rate by 0.55 % of span, under
# the 1.5 % of the rate row, and the duty comes from clipped pulse times, which have no such step.
WINDOW = 100 * PERIOD

# The levels follow one another in one transient, which saves four releases and first settlings
# against a run of each level from its own wake-up. Zero comes first, because X has 0.15 V to fall
# from there, against 0.285 V from +90 % of full scale.
ORDER = [0, -45, -90, 45, 90]
STARTS = {percent: RELEASE + SETTLE + index * (WINDOW + STEP_RAMP + STEP_SETTLE) for index, percent in enumerate(ORDER)}
STOP = max(STARTS.values()) + WINDOW + 2 * PERIOD

# A 50 ps largest step. At a fixed code the line delays run 1.3 % longer than at 20 ps (tt); at
# 100 ps they ran 2.9 % longer, and single widths scattered by 1.5 %.
STEP = "50p"


def level_name(percent):
    return f"m{-percent}" if percent < 0 else f"p{percent}"


def level_inputs(percent):
    swing = FULL_SCALE * percent / 100.0
    return COMMON_MODE + swing, COMMON_MODE - swing


def inputs():
    """VINP and VINN stepping through the levels; both sit below VTHR while the trim search runs."""
    lines = []
    for side_index, side in enumerate("pn"):
        points = []
        for index, percent in enumerate(ORDER):
            name = f"l{side}_{level_name(percent)}"
            lines.append(trim.input_param(name, f"{level_inputs(percent)[side_index]:.6f}"))
            if index == 0:
                points.append(f"0 {{{name}}}")
            else:
                step_at = STARTS[ORDER[index - 1]] + WINDOW
                points.append(f"{step_at:.6g} {{{previous}}} {step_at + STEP_RAMP:.6g} {{{name}}}")
            previous = name
        lines.append(f"vlev{side} in{side}0 0 pwl({' '.join(points)})")
        lines.append(f"rlev{side} in{side}0 in{side} 50")
    return "\n".join(lines)


def deck(env, step=STEP):
    """One run: the trim search, then the five levels in one transient at the found code."""
    pulse_level = 0.5 * float(env["SIGNOFF_VDD"])
    clock_level = 0.5 * float(env["SIGNOFF_VDDD"])
    lines = [
        "dc_levels: trim search, then five DC levels",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        benchkit.levels("loop", "loops"),
        trim.circuit(inp="inp", inn="inn"),
        "* the stimulus's own input pins are left unconnected; inp and inn carry the levels",
        f".param vinp={COMMON_MODE} vinn={COMMON_MODE}",
        benchkit.include("stimulus"),
        inputs(),
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "save v(early) v(vddd) v(clk) v(pulsep) v(pulsen)",
        trim.search(step),
        "reset",
        f"tran {step} {STOP:.6g} 0 {step}",
        benchkit.crossing_control("pulsep", "p_rise", pulse_level),
        benchkit.crossing_control("pulsep", "p_fall", pulse_level, rising=False),
        benchkit.crossing_control("pulsen", "n_rise", pulse_level),
        benchkit.crossing_control("pulsen", "n_fall", pulse_level, rising=False),
        benchkit.crossing_control("clk", "clock_rise", clock_level),
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def level_figures(log_text, percent):
    """Figures of both sides in the window of one level, from the crossings that ngspice measured."""
    t0 = STARTS[percent]
    t1 = t0 + WINDOW
    period = measure.clock_period(benchkit.crossing_list(log_text, "clock_rise"), t0, t1)
    sides = []
    for side in "pn":
        sides.append(measure.pulse_figures(benchkit.crossing_list(log_text, f"{side}_rise"),
                                           benchkit.crossing_list(log_text, f"{side}_fall"),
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
    if len(marks) != 2:
        raise SystemExit(f"dc_levels: the log holds {len(marks)} run-time marks instead of 2")

    # figures of each level
    duty_differences = []
    rate_differences = []
    refires = 0
    for percent in LEVELS_PCT:
        name = level_name(percent)
        vinp, vinn = level_inputs(percent)
        try:
            p, n = level_figures(log, percent)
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
    print(f"levels_s = {marks[1] - marks[0]:.0f}")
    print(f"runtime_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
