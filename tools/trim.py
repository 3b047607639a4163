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

# solver's relative tolerance of the loop runs
RELTOL = 1e-3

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


# Nets that only the whole power block has: its reset output and isolated outputs. With the
# switch alone, rst_n is tied to VDDD and the outputs are absent.
WHOLE_POWER_NETS = ("rst_n", "dout0", "dout1", "dout2", "dout3", "dout4", "dvalid")


def circuit(inp="vinp", inn="vinn", code=MIDSCALE, cal=1, wake=1, whole_power=False, reltol=RELTOL):
    """Sources and the loops level for a trim search followed by a measurement.

    The deck includes the stimulus, which gives vdda, vddd, ibias and vthr, and the clock on node clk.
    inp and inn are the loop inputs, which the loops convert from the release on, through the
    search too. code, cal and wake set the starting code, the replica's enable and whether
    power-down is released at 2 ns (1) or the loops are active from the operating point (0).
    The deck holds the power block's switch and clock gates alone, or with whole_power the whole
    block, whose operating point of the active loops converges at ss_cold where the switch's alone
    does not; nodeset_lines carries that solution over to the switch alone. reltol is the solver's
    relative tolerance.
    """
    if not 0 < reltol < 0.1:
        raise TrimError(f"a relative tolerance of {reltol} is not one a loop run can use")
    bits = "\n".join(
        f"vc{bit} c{bit}0 0 {{vddd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}\n"
        f"rc{bit} c{bit}0 code{bit} 1k" for bit in range(BITS))
    if whole_power:
        power = ("* The whole power block, for the operating point of the active loops that seeds the runs\n"
                 "* with its switch alone.\n"
                 "Xpower pd clk clk_g rst_n 0 0 0 0 0 0 dout0 dout1 dout2 dout3 dout4 dvalid vddd vddd_sw 0 power")
    else:
        power = ("* The power block's supply switch and clock gates, with rst_n high as after the release. Its\n"
                 "* reset counter and output isolation, on VDDD and with no path to the loops, took 30 % of the\n"
                 "* run time of a release.\n"
                 "Xpower pd clk clk_g vddd count_clk pd_n vddd vddd_sw 0 power_switch")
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
+ xp xn pulsep pulsen vddd vddd_sw vdda 0 loops

{power}

* Each tap carries the load of its sampler (the replica's tap load: D input and tap wire), because
* the bench samples the taps ideally. Clocked flip-flops on the last taps cost a third more run
* time and do not move the replica.
{loads}

* load on VDDD_SW of the absent samplers and logic: 30 flip-flops at 20 fF, 3.4 pF of logic and
* 2.2 mA at 500 MHz
Cswload vddd_sw 0 4p
Rswload vddd_sw 0 550

.options reltol={reltol:g} abstol=1e-10 vntol=1e-5 klu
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
        benchkit.include("stimulus", "clock"),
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


OP_PATTERN = re.compile(r"^(\S+) = (\S+)\s*$")


def operating_point(log_text):
    """Node voltages that ngspice's "print all" wrote after an op, by name; a run without them is an error.

    Branch currents and the models' inner nodes (names with #) are left out.
    """
    if "print_all_begin" not in log_text or "print_all_end" not in log_text:
        raise TrimError("the log holds no operating point between print_all_begin and print_all_end")
    block = log_text.split("print_all_begin", 1)[1].split("print_all_end", 1)[0]
    points = {}
    for line in block.splitlines():
        if not line.strip():
            continue
        match = OP_PATTERN.match(line)
        if not match:
            raise TrimError(f"unread line in the operating point: {line.strip()}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise TrimError(f"{name} = {text} is not a number") from None
        if "#" not in name:
            points[name] = value
    if not points:
        raise TrimError("the operating point holds no node voltage")
    return points


def nodeset_lines(points):
    """.nodeset lines for the deck with the power block's switch alone, from the whole block's solution.

    Nodes inside the power block and the nets that only the whole block has are left out: the
    switch's own few nodes are digital and solve from any start.
    """
    names = [name for name in points if not name.startswith("xpower.") and name not in WHOLE_POWER_NETS]
    if not any(name.startswith("xloops.") for name in names):
        raise TrimError("the operating point holds no node of the loops")
    return "\n".join(f".nodeset v({name})={points[name]:.6g}" for name in names)


# control lines of an op-only run whose solution operating_point reads
OP_CONTROL = """\
op
echo print_all_begin
print all
echo print_all_end"""
