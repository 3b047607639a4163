#!/usr/bin/env python3
# Offset, pulse width and lockout slack of both loops after the trim search

import argparse
import importlib.util
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import benchkit  # noqa: E402
import pfm_measure as measure  # noqa: E402
import trim  # noqa: E402

COMMON_MODE = 0.45
# +90 % of each loop's own full scale, on both sides: each loop is judged on its own, so the pair
# leaves its differential range for this step
STEP_INPUT = 0.585
STOP = 296e-9
STEP = "50p"

# figures that the deck measures and prints
DECK_FIGURES = {"tp_p_ratio": "tp_ratio_p", "tp_n_ratio": "tp_ratio_n", "tp_p_count": "pulses_p",
                "tp_n_count": "pulses_n", "replica_line_p_pct": "replica_line_p_pct",
                "replica_line_n_pct": "replica_line_n_pct", "calibrated_code": "calibrated_code",
                "replica_ts": "replica_ts"}
# the width searches end on the first pulse that does not close within the window
MAY_FAIL = ("tp_p_rise", "tp_p_fall", "tp_n_rise", "tp_n_fall")


def post_module():
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "post", "offset.py")
    spec = importlib.util.spec_from_file_location("offset_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def deck(env, step=STEP):
    return "\n".join(trim.head(env, "offset: trim search at zero input, then offset, pulse widths and lockout slack") + [
        CIRCUIT,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(early) v(vddd) v(vdda) v(xp) v(vthr) v(cal_en) v(pulsep) v(pulsen) v(xloops.xp.lin) v(op15)",
        "+ v(xloops.xn.lin) v(on15) v(xloops.rlin) v(xloops.ro15) v(xloops.xp.trig) v(xloops.xp.xmono.idle)",
        "+ v(xloops.xn.trig) v(xloops.xn.xmono.idle) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)",
        trim.search(step, STOP, resume=False),
        RELAUNCH,
        MEASURE,
        ".endc",
        ".end",
    ])


# The loops convert zero input through the search and until 190 ns, when each input steps to +90 %.
CIRCUIT = f"""\
vstepp inp0 0 pwl(0 {COMMON_MODE} 190n {COMMON_MODE} 191n {STEP_INPUT})
rstepp inp0 inp 50
vstepn inn0 0 pwl(0 {COMMON_MODE} 190n {COMMON_MODE} 191n {STEP_INPUT})
rstepn inn0 inn 50
"""

# The replica is enabled again for one launch at 152 ns, so that its delay at the final code can be
# compared with the lines'.
RELAUNCH = """\
stop when time > 152n
resume
delete all
alter vcal dc = $trim_supply
stop when time > 156.5n
resume
delete all
alter vcal dc = 0
resume
"""

WIDTHS = "\n".join(benchkit.width_control(f"pulse{side}", f"tp_{side}", 150e-9, 190e-9) for side in "pn")

MEASURE = f"""\
let finished = 0
let finished = time[length(time)-1] ge {STOP - 0.1e-9:.6g}
if finished eq 0
  echo "offset transient stopped early"
  quit 1
end
wrdata offset.txt v(vdda) v(xp) v(vthr) v(pulsep) v(pulsen) v(xloops.xp.trig) v(xloops.xp.xmono.idle) v(xloops.xn.trig) v(xloops.xn.xmono.idle)
let ts = 2n
let half = v(vddd)[0]/2
let halfa = v(vdda)[0]/2

{WIDTHS}
* line delays of rising launches after 150 ns, the loop lines against the replica at the same code
meas tran launch_p when v(xloops.xp.lin)=$&halfa rise=1 td=150n
meas tran arrival_p when v(op15)=$&halfa rise=1 td=$&launch_p
meas tran launch_n when v(xloops.xn.lin)=$&halfa rise=1 td=150n
meas tran arrival_n when v(on15)=$&halfa rise=1 td=$&launch_n
meas tran launch_r when v(xloops.rlin)=$&halfa rise=1 td=150n
meas tran arrival_r when v(xloops.ro15)=$&halfa rise=1 td=$&launch_r
let delay_p = arrival_p - launch_p
let delay_n = arrival_n - launch_n
let delay_r = arrival_r - launch_r
let replica_line_p_pct = (delay_p - delay_r)/ts*100
let replica_line_n_pct = (delay_n - delay_r)/ts*100
let replica_ts = delay_r/ts

* read the applied code
let calibrated_code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let calibrated_code = calibrated_code + weight*(v(code$bit)[length(time)-1] gt half)
  let weight = 2*weight
end

print replica_line_p_pct
print replica_line_n_pct
print calibrated_code
print replica_ts
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset, pulse widths and lockout slack after the trim search")
    parser.add_argument("--step", default=STEP, help=f"largest time step (default {STEP})")
    args = parser.parse_args(argv)
    env = benchkit.environment()
    folder = env["SIGNOFF_DIR"]
    print(f"offset: VINP and VINN {COMMON_MODE} V through the trim search, both {STEP_INPUT} V from 191 ns",
          flush=True)

    # trim, then the zero-input and +90 % windows in one run
    log, _ = benchkit.run(deck(env, args.step), folder, "offset", MAY_FAIL)
    try:
        code = trim.found_code(log)
    except trim.TrimError as error:
        raise SystemExit(f"offset: {error}")
    values = {}
    for printed_name, name in DECK_FIGURES.items():
        printed = benchkit.printed_values(log, printed_name)
        if len(printed) != 1:
            raise SystemExit(f"offset: the log holds {len(printed)} values of {printed_name} instead of one")
        values[name] = printed[0]
    if values["calibrated_code"] != code:
        raise SystemExit(f"offset: code {values['calibrated_code']:.0f} applied, but the search found {code}")

    # offset and slack from the record
    try:
        out = post_module().figures(measure.read_waves(os.path.join(folder, "offset.txt")))
    except measure.MeasureError as error:
        raise SystemExit(f"offset: {error}")
    for name, value in list(values.items()) + list(out.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
