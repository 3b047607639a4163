#!/usr/bin/env python3
# Replica trim search inside one ngspice run

import re

import benchkit

BITS = 7
MIDSCALE = 1 << (BITS - 1)
TOP = (1 << BITS) - 1

# The SAR holds each trial for 8 clock cycles, so each step runs as long. The steps follow one
# another in one transient, as the SAR's do, and each reads the replica half a period after the
# last rising edge of its hold.
HOLD_CYCLES = 8
PERIOD = 2e-9
# first rising edge of the stimulus clock
FIRST_EDGE = 1e-9
TRIAL = HOLD_CYCLES * PERIOD

# The first trial starts 32 ns after power-down is released, as the SAR starts after the reset
# release. Started at once, it read late at tt on bias that had not settled, and the search
# ended 35 codes low.
SETTLE = 32e-9

# The last trial is read here, and the found code is applied at once.
END = SETTLE + BITS * TRIAL

CODE_PATTERN = re.compile(r"^trim_code = (\S+)\s*$", re.MULTILINE)


class TrimError(Exception):
    """A trim search that did not end in a code."""


def sar_code(read_early):
    """The code the SAR settles on, given read_early(code) -> bool (True while the delay is short of Ts).

    The SAR keeps a trial bit while the replica still reads early, then steps one code up, so the
    result is the first code whose delay is at least Ts.
    """
    decided = 0
    trials = []
    for bit in range(BITS - 1, -1, -1):
        trial = decided | (1 << bit)
        trials.append(trial)
        if read_early(trial):
            decided = trial
    code = decided if decided == TOP else decided + 1
    return code, trials


def circuit(inp="vinp", inn="vinn", code=MIDSCALE, cal=1, wake=1):
    """Sources and the loops level for a trim search followed by a measurement.

    The deck includes the stimulus, which gives vdda, vddd, ibias, vthr and the clock on node clk.
    inp and inn are the loop inputs, which the loops convert from the release on, through the
    search too. code, cal and wake set the starting code, the replica's enable and whether
    power-down is released at 2 ns (1) or the loops are active from the operating point (0).
    A release holds the power block's switch and clock gates alone, an active start the whole block.
    """
    bits = "\n".join(
        f"vc{bit} c{bit}0 0 {{vddd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}\n"
        f"rc{bit} c{bit}0 code{bit} 1k" for bit in range(BITS))
    if wake:
        power = ("* The power block's supply switch and clock gates, with rst_n high as after the release. Its\n"
                 "* reset counter and output isolation, on VDDD and with no path to the loops, took 30 % of the\n"
                 "* run time.\n"
                 "Xpower pd clk clk_g vddd count_clk pd_n vddd vddd_sw 0 power_switch")
    else:
        power = ("* The whole power block: with the switch alone, the operating point of the active loops did\n"
                 "* not converge at ss_cold.\n"
                 "Xpower pd clk clk_g rst_n 0 0 0 0 0 0 dout0 dout1 dout2 dout3 dout4 dvalid vddd vddd_sw 0 power")
    taps_p = " ".join(f"op{tap}" for tap in range(1, 16))
    taps_n = " ".join(f"on{tap}" for tap in range(1, 16))
    loads = "\n".join(f"Xtl{side}{tap} o{side}{tap} vddd_sw 0 tapload" for side in "pn" for tap in range(1, 16))
    return f"""\
* trim controls
.param code={code} cal={cal} wake={wake}

* power-down released at 2 ns when wake = 1, otherwise active from the operating point
vpd pd0 0 pwl(0 {{vddd*wake}} 2n {{vddd*wake}} 2.05n 0)
rpd pd0 pd 50

* calibration enable and starving code
vcal cal0 0 {{vddd*cal}}
rcal cal0 cal_en 1k
{bits}

* both loops, bias and replica, with the replica on VDDD_SW behind the power block's header
* The header drops 18 mV at ss_cold under the logic's load, and the SAR ended 4 codes higher
* than a search with the replica on VDDD.
Xloops {inp} {inn} vthr ibias pd clk_g cal_en early code0 code1 code2 code3 code4 code5 code6
+ {taps_p}
+ {taps_n}
+ xp xn pulsep pulsen vddd_sw vdda 0 loops

{power}

* Each tap carries the load of its sampler (the replica's tap load: D input and tap wire), because
* the bench samples the taps ideally. Clocked flip-flops on the last taps cost a third more run
* time and do not move the replica.
{loads}

* load on VDDD_SW of the absent samplers and logic: 30 flip-flops at 20 fF, 3.4 pF of logic and
* 2.2 mA at 500 MHz
Cswload vddd_sw 0 4p
Rswload vddd_sw 0 550

.options reltol=1e-3 abstol=1e-10 vntol=1e-5 klu
"""


def head(env, title, inp="inp", inn="inn", vinp=0.45, vinn=0.45, **controls):
    """Title, includes and the trim circuit of a loop bench's deck, up to its own sources.

    With inp and inn other than vinp and vinn, the stimulus's own input pins are left
    unconnected and the deck drives inp and inn itself.
    """
    return [
        title,
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        benchkit.levels("loop", "loops"),
        circuit(inp=inp, inn=inn, **controls),
        f".param vinp={vinp} vinn={vinn}",
        benchkit.include("stimulus"),
    ]


def search(step="50p", stop=None, resume=True):
    """Control lines of the 7-step search, which leave the found code applied and the replica's clock off.

    The loops convert the bench's input through the search, as they do while the SAR runs, because
    both lines' edges move the shared starving bias. With stop (seconds, after END) the transient
    resumes at the found code up to stop, or stays paused for the caller's own stops with resume
    False; without stop, the run ends at the last trial. v(early) and v(vddd) must be saved, and
    $trim_supply holds VDDD afterwards.
    """
    if stop is not None and not stop > END + 1e-9:
        raise TrimError(f"a transient that goes on after the search must stop after {END + 1e-9:.4g} s")
    go_on = "resume\n" if stop is not None and resume else ""
    stop = END + 0.2e-9 if stop is None else stop
    trial_bits = "\n".join(
        f"  let trim_level = $trim_supply*(floor(trim_trial/{1 << bit})-2*floor(trim_trial/{2 << bit}))\n"
        f"  alter vc{bit} dc = $&trim_level" for bit in range(BITS))
    code_bits = "\n".join(
        f"let trim_level = $trim_supply*(floor(trim_code/{1 << bit})-2*floor(trim_code/{2 << bit}))\n"
        f"alter vc{bit} dc = $&trim_level" for bit in range(BITS))
    return f"""\
* trim search
* The operating point is taken in power-down, which has one solution; an operating point of the
* active loops failed to converge on a mismatch sample. Power-down is released at 2 ns, and the
* trials run back to back in one transient, as the SAR's do. The transient stops at the end of
* each trial, reads the replica and sets the next code by alter, so the netlist is parsed once and
* solved for an operating point once.
let trim_decided = 0
let trim_bit = {MIDSCALE}
let trim_trial = {MIDSCALE}
let trim_level = 0
let trim_end = {SETTLE + TRIAL:.4g}
op
let trim_rail = v(vddd)
set trim_supply = "$&trim_rail"
stop when time > {SETTLE + TRIAL:.4g}
tran {step} {stop:.6g} 0 {step}
while trim_bit >= 1
  let trim_early = v(early)[length(v(early)) - 1]
  if trim_early > 0.5 * $trim_supply
    let trim_decided = trim_trial
    echo "trim: code $&trim_trial reads early"
  else
    echo "trim: code $&trim_trial reads late"
  end
  let trim_bit = floor(trim_bit / 2)
  if trim_bit >= 1
    let trim_trial = trim_decided + trim_bit
{trial_bits}
    let trim_end = trim_end + {TRIAL:.4g}
    delete all
    stop when time > $&trim_end
    resume
  end
end
delete all

* step one code up, as the SAR does
if trim_decided < {TOP}
  let trim_code = trim_decided + 1
else
  let trim_code = trim_decided
end
echo "trim_code = $&trim_code"
rusage everything

* apply the code and stop the replica's clock, as the SAR does when it ends
{code_bits}
alter vcal dc = 0
{go_on}"""


def found_code(log_text):
    """The code a search printed into an ngspice log; anything else is an error."""
    matches = CODE_PATTERN.findall(log_text)
    if len(matches) != 1:
        raise TrimError(f"the log holds {len(matches)} trim results instead of one")
    try:
        value = float(matches[0])
    except ValueError:
        raise TrimError(f"trim result {matches[0]} is not a number") from None
    if value != int(value) or not 0 <= value <= TOP:
        raise TrimError(f"trim result {matches[0]} is not a code from 0 to {TOP}")
    return int(value)


def trials(log_text):
    """Trial codes and their early readings, in the order the search printed them."""
    return [(int(float(code)), verdict == "early")
            for code, verdict in re.findall(r"^trim: code (\S+) reads (early|late)\s*$", log_text, re.MULTILINE)]
