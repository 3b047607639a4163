#!/usr/bin/env python3
# Power-down entry: edge in flight, IBIAS pin and outputs held low

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import pfm_measure as measure  # noqa: E402

WINDOW = (150e-9, 250e-9)


def figures(waves):
    t = waves["time"]
    vdda = waves["v(vdda)"]
    level = 0.5 * float(vdda[-1])
    entry = measure.crossings(t, waves["v(pd)"], level)
    if entry.size != 1:
        raise measure.MeasureError(f"PD rises {entry.size} times")
    in_flight = any(np.interp(entry[0], t, waves[name]) > level
                    for name in ("v(xmacro.pulsep)", "v(xmacro.pulsen)"))
    late = (t >= WINDOW[0]) & (t <= WINDOW[1])
    held = max(np.max(waves["v(dout0)"][late]), np.max(waves["v(dvalid)"][late]))
    return {
        "edge_in_flight": 1.0 if in_flight else 0.0,
        "ibias_headroom_v": float(np.min(vdda[late] - waves["v(ibias)"][late])),
        "outputs_high_v": float(held),
    }


def main():
    return measure.post_main("powerdown", "powerdown.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
