#!/usr/bin/env python3
# Wake-up at +50 % of full scale, and the trim search against the real calibration at the same input

import argparse
import importlib.util
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import benchkit  # noqa: E402
import pfm_measure as measure  # noqa: E402
import trim  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
VINP = 0.525
VINN = 0.375
STEP = "50p"
# the width searches end on the first pulse that does not close within the record or window
MAY_FAIL = ("tp_rise", "tp_fall", "tie_rise", "tie_fall")

# Both runs take T_p of the P pulses that rise after 160 ns and fall before 200 ns, after the SAR
# (near 147 ns) and the search (144 ns) have ended.
TIE_WINDOW = (160e-9, 200e-9)
TIE_MEASURE = benchkit.width_control("pulsep", "tie", *TIE_WINDOW)


def post_module():
    path = os.path.join(HERE, "post", "wakeup.py")
    spec = importlib.util.spec_from_file_location("wakeup_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def wakeup_deck(env):
    """The whole macro's wake-up with the co-simulated SAR, from benches/wakeup.sp, with the tie measure."""
    with open(os.path.join(HERE, "wakeup.sp"), encoding="ascii") as handle:
        lines = handle.read().splitlines()
    if lines.count(".endc") != 1:
        raise SystemExit("wakeup: benches/wakeup.sp must hold one control section")
    out = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        match = re.fullmatch(r"\.include (\S+)", line)
        if match and match.group(1) == "benches/include/logic_cosim.spice":
            out.append(benchkit.logic_include())
        elif match:
            out.append(f".include {os.path.join(HERE, '..', match.group(1))}")
        elif line == ".endc":
            out += [TIE_MEASURE, line]
        else:
            out.append(line)
    return "\n".join(out)


def trim_deck(env, step=STEP):
    """Both loops with the trim search at the same input, then converting through the tie window."""
    return "\n".join(trim.head(env, "wakeup: trim search at +50 % of full scale", "vinp", "vinn", VINP, VINN) + [
        ".control",
        "set num_threads=1",
        "save v(early) v(vddd) v(vdda) v(pulsep)",
        trim.search(step, TIE_WINDOW[1] + 1e-9),
        TIE_MEASURE,
        ".endc",
        ".end",
    ])


def single(log, name, where):
    values = benchkit.printed_values(log, name)
    if len(values) != 1:
        raise SystemExit(f"wakeup: the {where} log holds {len(values)} values of {name} instead of one")
    return values[0]


def tie(sar_code, trim_code, sar_ratio, trim_ratio):
    """0 when both calibrations end on the same code, else the difference of their widths in % of Ts."""
    if sar_code == trim_code:
        return 0.0
    return abs(sar_ratio - trim_ratio) * 100.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up at +50 % of full scale and the trim search beside it")
    parser.add_argument("--step", default=STEP, help=f"largest time step of the trim run (default {STEP})")
    args = parser.parse_args(argv)
    env = benchkit.environment()
    folder = env["SIGNOFF_DIR"]
    print(f"wakeup: VINP {VINP} V, VINN {VINN} V, power-down released at 2 ns", flush=True)

    # the wake-up with the real calibration and the trim search, side by side
    (wake_log, _), (trim_log, _) = benchkit.run_all([
        (wakeup_deck(env), os.path.join(folder, "wakeup"), "wakeup", MAY_FAIL),
        (trim_deck(env, args.step), os.path.join(folder, "trim"), "trim", MAY_FAIL),
    ])

    # wake-up figures
    try:
        out = post_module().figures(measure.read_waves(os.path.join(folder, "wakeup", "wakeup.txt")), False)
    except measure.MeasureError as error:
        raise SystemExit(f"wakeup: {error}")
    out["tp_count"] = single(wake_log, "tp_count", "wake-up")
    out["tp_ratio"] = single(wake_log, "tp_ratio", "wake-up")

    # the trim search beside it
    try:
        trim_code = trim.found_code(trim_log)
    except trim.TrimError as error:
        raise SystemExit(f"wakeup: {error}")
    sar_tie = single(wake_log, "tie_ratio", "wake-up")
    trim_tie = single(trim_log, "tie_ratio", "trim")
    out["trim_code"] = trim_code
    out["tie_tp_ratio_sar"] = sar_tie
    out["tie_tp_ratio_trim"] = trim_tie
    out["tie_pulses"] = min(single(wake_log, "tie_count", "wake-up"), single(trim_log, "tie_count", "trim"))
    out["trim_code_step"] = trim_code - out["calibrated_code"]
    out["trim_tie_pct"] = tie(out["calibrated_code"], trim_code, sar_tie, trim_tie)

    print(f"vinp_v = {VINP}")
    print(f"vinn_v = {VINN}")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
