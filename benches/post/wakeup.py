#!/usr/bin/env python3
# Wake-up figures: data-valid time, settling or first codes, reset against the switched rail
# (T_p / Ts is measured in the deck)
# The settled values come from the last 100 ns of the record, which must lie after the early window.

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
import block_measure as block  # noqa: E402
import pfm_measure as measure  # noqa: E402

SETTLED_SPAN = 100e-9
FIRST_PULSES = 8
FIRST_CYCLES = 16
PERIOD = 2e-9


def check_apart(first_end, settled_start):
    """Fail when the early window reaches into the settled one, which would make the comparison vacuous."""
    if first_end > settled_start:
        raise measure.MeasureError(f"the early window ends at {first_end * 1e9:.1f} ns, inside the settled window "
                                   f"from {settled_start * 1e9:.1f} ns; lengthen the record")


def first_pulses_end(t, pulse, t_valid, level, n_pulses=FIRST_PULSES):
    """Time of the rising edge that closes the first n_pulses whole pulses after data-valid."""
    rises = measure.crossings(t, pulse, level)
    rises = rises[rises > t_valid]
    if rises.size < n_pulses + 1:
        raise measure.MeasureError(f"{max(rises.size - 1, 0)} whole pulses after data-valid, and {n_pulses} are needed")
    return float(rises[n_pulses])


def figures(waves, full_scale):
    t = waves["time"]
    level = 0.5 * float(waves["v(vdda)"][-1])
    settled_window = (t[-1] - SETTLED_SPAN, t[-1])
    pd, clk = waves["v(pd)"], waves["v(clk)"]
    dvalid = waves["v(dvalid)"]
    out = {"valid_ns": measure.valid_time(t, pd, dvalid, level)}
    t_valid = measure.crossings(t, dvalid, level)[0]
    prefix = "xmacro." if full_scale else ""

    # DOUT in the 16 cycles after data-valid against its settled mean, where the samplers are there
    if full_scale:
        bits = [waves[f"v(dout{index})"] for index in range(5)]
        check_apart(t_valid + (FIRST_CYCLES + 1) * PERIOD, settled_window[0])
        early = block.dout_mean(t, clk, bits, level, t_valid, cycles=FIRST_CYCLES)
        settled = block.dout_mean(t, clk, bits, level, settled_window[0], t1=settled_window[1] - 2e-9)
        out["dout_settled_lsb"] = settled
        out["dout16_error_lsb"] = abs(early - settled)

    # reset release against the switched rail
    up = block.rail_up(t, pd, waves[f"v({prefix}vddd_sw)"], level)
    release = measure.crossings(t, waves[f"v({prefix}rst_n)"], level)
    if release.size != 1:
        raise measure.MeasureError(f"rst_n rises {release.size} times")
    release_ns = (release[0] - measure.crossings(t, pd, level, rising=False)[0]) * 1e9
    out["vdddsw_up_ns"] = up
    out["rst_release_ns"] = release_ns
    out["rst_margin_ns"] = release_ns - up
    if full_scale:
        return out

    # N-side settling
    pulse_n = waves["v(pulsen)"]
    check_apart(first_pulses_end(t, pulse_n, t_valid, level), settled_window[0])
    settled_n = measure.settled_duty(t, pulse_n, *settled_window, level)
    out["settle_pct"] = measure.settle_error(t, pulse_n, t_valid, level, FIRST_PULSES, settled=settled_n)
    code = [float(waves[f"v(code{index})"][-1]) > level for index in range(7)]
    out["calibrated_code"] = sum(bit << index for index, bit in enumerate(code))
    return out


def main():
    parser = argparse.ArgumentParser(description="wake-up figures")
    parser.add_argument("--vinp", type=float, required=True)
    parser.add_argument("--vinn", type=float, required=True)
    parser.add_argument("--full-scale", action="store_true", help="whole macro at full scale, where one side never fires: DOUT and timing")
    args = parser.parse_args()
    return measure.post_main("wakeup", "wakeup.txt", lambda waves: figures(waves, args.full_scale),
                             first=(("vinp_v", args.vinp), ("vinn_v", args.vinn)))


if __name__ == "__main__":
    sys.exit(main())
