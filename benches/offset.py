#!/usr/bin/env python3
# Offset at zero input and lockout slack at +90 % of full scale, one mismatch sample a run

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import benchkit  # noqa: E402
import loop_measure  # noqa: E402
import pfm_measure as measure  # noqa: E402
import trim  # noqa: E402

FULL_SCALE = 0.15
COMMON_MODE = 0.45
LOCKOUT_PERCENT = 90
RELEASE = 2e-9

# X starts at the input, 0.15 V above VTHR, and comes down within the zero-input settling time.
# The step to +90 % then starts from the settled loop, which needs far less time than a release
# at +90 % (85 ns of back-to-back pulses).
OFFSET_SETTLE = 60e-9
OFFSET_WINDOW = 80e-9
STEP_TIME = RELEASE + OFFSET_SETTLE + OFFSET_WINDOW
LOCKOUT_SETTLE = 24e-9
LOCKOUT_WINDOW = 80e-9
STOP = STEP_TIME + 1e-9 + LOCKOUT_SETTLE + LOCKOUT_WINDOW + 1e-9
STEP = "50p"

SIGNALS = "v(xp) v(vthr) v(xloops.xp.trig) v(xloops.xp.xmono.idle) v(pulsep) v(pulsen) v(vdda)"


def inputs():
    """Loop inputs at zero, stepping to +90 % of full scale after the offset window."""
    swing = FULL_SCALE * LOCKOUT_PERCENT / 100.0
    lines = [
        trim.input_param("plus_p", f"{COMMON_MODE + swing:.6f}"),
        trim.input_param("plus_n", f"{COMMON_MODE - swing:.6f}"),
        trim.input_param("zero", f"{COMMON_MODE:.6f}"),
        f"vstepp inp0 0 pwl(0 {{zero}} {STEP_TIME:.4g} {{zero}} {STEP_TIME + 1e-9:.4g} {{plus_p}})",
        "rstepp inp0 inp 50",
        f"vstepn inn0 0 pwl(0 {{zero}} {STEP_TIME:.4g} {{zero}} {STEP_TIME + 1e-9:.4g} {{plus_n}})",
        "rstepn inn0 inn 50",
    ]
    return "\n".join(lines)


def deck(env):
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(early) v(vddd) " + SIGNALS,
        trim.search(STEP),
        "reset",
        f"tran {STEP} {STOP:.4g} 0 {STEP}",
        f"wrdata offset.txt {SIGNALS}",
        "rusage totaltime",
        ".endc",
        ".end",
    ])
    return "\n".join([
        "offset and lockout slack of both loops",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        benchkit.levels("loop", "loops"),
        "* the stimulus's own input pins are left unconnected; inp and inn carry the step",
        f".param vinp={COMMON_MODE} vinn={COMMON_MODE}",
        benchkit.include("stimulus"),
        inputs(),
        trim.circuit(inp="inp", inn="inn"),
        control,
    ])


def main():
    env = benchkit.environment()
    folder = env["SIGNOFF_DIR"]
    swing = FULL_SCALE * LOCKOUT_PERCENT / 100.0
    print(f"vinp_plus90_v = {COMMON_MODE + swing:.4f}")
    print(f"vinn_plus90_v = {COMMON_MODE - swing:.4f}")
    print(f"vin_zero_v = {COMMON_MODE:.4f}")
    log, elapsed = benchkit.run(deck(env), folder, "offset")
    try:
        code = trim.found_code(log)
    except trim.TrimError as error:
        raise SystemExit(f"offset: {error}")

    try:
        waves = measure.read_waves(os.path.join(folder, "offset.txt"))
        t = waves["time"]
        level = 0.5 * float(waves["v(vdda)"][-1])

        # duty of both sides at zero input
        t0 = RELEASE + OFFSET_SETTLE
        duty_p = measure.mean_duty(t, waves["v(pulsep)"], t0, t0 + OFFSET_WINDOW, level)
        duty_n = measure.mean_duty(t, waves["v(pulsen)"], t0, t0 + OFFSET_WINDOW, level)

        # lockout slack at +90 % of full scale
        t0 = STEP_TIME + 1e-9 + LOCKOUT_SETTLE
        slacks = loop_measure.lockout_slack(t, waves["v(xloops.xp.trig)"], waves["v(xloops.xp.xmono.idle)"],
                                            level, t0=t0, t1=t0 + LOCKOUT_WINDOW)
    except measure.MeasureError as error:
        raise SystemExit(f"offset: {error}")

    print(f"code = {code}")
    print(f"rearms = {slacks.size}")
    print(f"stale_rearms = {int((slacks < 0).sum())}")
    print(f"slack_min_ns = {slacks.min() * 1e9:.4f}")
    print(f"slack_mean_ns = {slacks.mean() * 1e9:.4f}")
    print(f"duty_p_pct = {duty_p:.4f}")
    print(f"duty_n_pct = {duty_n:.4f}")
    print(f"offset_pct = {duty_p - duty_n:.4f}")
    print(f"runtime_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
