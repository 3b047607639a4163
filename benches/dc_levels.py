#!/usr/bin/env python3
# Five DC levels on transistors: duty, linearity and offset

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import benchkit  # noqa: E402
import pfm_measure as measure  # noqa: E402

LEVELS_PCT = [-90, -45, 0, 45, 90]
FULL_SCALE = 0.15
COMMON_MODE = 0.45
RELEASE = 2e-9
SETTLE = 112e-9
WINDOW = 400e-9
STOP = 516e-9

# Starving code that the calibration settles on at each corner (wakeup bench), so T_p is near Ts
CODES = {"tt": 103, "ss_cold": 55, "ff_hot": 111}

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pulsep) v(pulsen) v(clk) v(vdda)
tran 20p {stop:.4g} 0 20p
wrdata {stem}.txt v(pulsep) v(pulsen) v(clk) v(vdda)
.endc
.end
"""


def deck(env, percent, stem, code):
    swing = FULL_SCALE * percent / 100.0
    return "\n".join([
        f"dc_levels at {percent} % of full scale",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        benchkit.levels("loop"),
        f".param vinp={COMMON_MODE + swing:.6f} vinn={COMMON_MODE - swing:.6f} code={code}",
        benchkit.include("stimulus", "pair_run"),
        CONTROL.format(stop=STOP, stem=stem),
    ])


def measure_level(folder, stem, window=WINDOW):
    waves = measure.read_waves(os.path.join(folder, stem + ".txt"))
    t = waves["time"]
    level = 0.5 * float(waves["v(vdda)"][-1])
    t0 = RELEASE + SETTLE
    t1 = t0 + window
    if t1 > t[-1]:
        raise measure.MeasureError(f"{stem}: the measured window ends after the run")
    duty_p = measure.mean_duty(t, waves["v(pulsep)"], t0, t1, level)
    duty_n = measure.mean_duty(t, waves["v(pulsen)"], t0, t1, level)
    ratio = measure.pulse_width_ratio(t, waves["v(pulsep)"], waves["v(clk)"], level, t0, t1)
    return duty_p, duty_n, ratio


def main():
    env = benchkit.environment()
    folder = env["SIGNOFF_DIR"]
    if env["SIGNOFF_CORNER"] not in CODES:
        raise SystemExit(f"dc_levels: no starving code for corner {env['SIGNOFF_CORNER']}")
    code = CODES[env["SIGNOFF_CORNER"]]
    differences = []
    total = 0.0
    for percent in LEVELS_PCT:
        name = f"m{-percent}" if percent < 0 else f"p{percent}"
        stem = f"level_{name}"
        swing = FULL_SCALE * percent / 100.0
        print(f"dc_levels: {stem}, VINP {COMMON_MODE + swing:.4f} V, VINN {COMMON_MODE - swing:.4f} V",
              flush=True)
        _, elapsed = benchkit.run(deck(env, percent, stem, code), folder, stem)
        total += elapsed
        try:
            duty_p, duty_n, ratio = measure_level(folder, stem)
        except measure.MeasureError as error:
            raise SystemExit(f"dc_levels: {error}")
        differences.append(duty_p - duty_n)
        print(f"vinp_{name}_v = {COMMON_MODE + swing:.4f}")
        print(f"vinn_{name}_v = {COMMON_MODE - swing:.4f}")
        print(f"duty_p_{name}_pct = {duty_p:.4f}")
        print(f"duty_n_{name}_pct = {duty_n:.4f}")
        print(f"duty_diff_{name}_pct = {duty_p - duty_n:.4f}")
        print(f"tp_ratio_{name} = {ratio:.4f}", flush=True)

    # endpoint fit over the five levels
    linearity = measure.endpoint_linearity(LEVELS_PCT, differences)
    print(f"linearity_pct = {linearity:.4f}")
    print(f"offset_pct = {differences[LEVELS_PCT.index(0)]:.4f}")
    print(f"gain = {(differences[-1] - differences[0]) / (LEVELS_PCT[-1] - LEVELS_PCT[0]):.5f}")
    print(f"code = {code}")
    print(f"runtime_s = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
