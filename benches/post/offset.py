#!/usr/bin/env python3
# Offset at zero input and lockout slack of both loops at +90 % of full scale, from the offset
# bench's record (the widths, delays and code are measured in the deck)

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import loop_measure  # noqa: E402
import pfm_measure as measure  # noqa: E402

# windows as the deck sets them: zero input after the calibration, then the +90 % step at 190 ns,
# 24 ns to settle and 40 cycles
ZERO_WINDOW = (150e-9, 190e-9)
WINDOW = (215e-9, 295e-9)


def figures(waves):
    """Duty of each loop at zero input and their difference in %, slack figures of each loop and of both in ns."""
    needed = ["time", "v(vdda)", "v(pulsep)", "v(pulsen)"]
    needed += [f"v(xloops.x{side}.{name})" for side in "pn" for name in ("trig", "xmono.idle")]
    if missing := [name for name in needed if name not in waves]:
        raise measure.MeasureError(f"the record lacks {', '.join(missing)}")
    t = waves["time"]
    level = 0.5 * float(waves["v(vdda)"][-1])
    out = {}
    for side in "pn":
        out[f"duty_{side}_pct"] = measure.mean_duty(t, waves[f"v(pulse{side})"], *ZERO_WINDOW, level)
    out["offset_pct"] = out["duty_p_pct"] - out["duty_n_pct"]
    every = []
    for side in "pn":
        slacks = loop_measure.lockout_slack(t, waves[f"v(xloops.x{side}.trig)"], waves[f"v(xloops.x{side}.xmono.idle)"],
                                            level, t0=WINDOW[0], t1=WINDOW[1])
        out[f"rearms_{side}"] = slacks.size
        out[f"slack_min_{side}_ns"] = slacks.min() * 1e9
        every.append(slacks)
    slacks = [value for side in every for value in side]
    out["stale_rearms"] = sum(1 for value in slacks if value < 0)
    out["slack_min_ns"] = min(slacks) * 1e9
    out["slack_mean_ns"] = sum(slacks) / len(slacks) * 1e9
    return out


def main():
    return measure.post_main("offset", "offset.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
