# Trim search tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import trim  # noqa: E402


# decision rule

def threshold(first_slow):
    """Replica that reads early below first_slow and late from it on."""
    return lambda code: code < first_slow


@pytest.mark.parametrize("first_slow", [1, 2, 37, 64, 65, 78, 100, 126, 127])
def test_sar_finds_first_slow_code(first_slow):
    code, trials = trim.sar_code(threshold(first_slow))
    assert code == first_slow
    assert len(trials) == 7
    assert trials[0] == 64


def test_sar_trial_sequence():
    _, trials = trim.sar_code(threshold(78))
    assert trials == [64, 96, 80, 72, 76, 78, 77]


def test_sar_always_early_stays_at_top():
    assert trim.sar_code(lambda code: True)[0] == 127


def test_sar_never_early_ends_at_one():
    # code 0 is never tried, so the SAR ends one above it, as the logic does
    assert trim.sar_code(lambda code: False)[0] == 1


def test_sar_inverted_sense_is_caught():
    # a replica read with the wrong sense must not land on the threshold
    code, _ = trim.sar_code(lambda code: code >= 78)
    assert code != 78


# deck text

def test_circuit_text():
    text = trim.circuit(inp="ap", inn="an")
    assert re.search(r"^Xloops ap an vthr ibias pd clk_g cal_en early code0 code1 code2 code3 code4 code5 code6$",
                     text, re.M)
    assert "+ xp xn pulsep pulsen vddd vddd_sw vdda 0 loops" in text
    assert re.search(r"^Xpower pd clk clk_g vddd count_clk pd_n vddd vddd_sw 0 power_switch$", text, re.M)
    assert len(re.findall(r"^Xtl[pn]\d+ o[pn]\d+ vddd_sw 0 tapload$", text, re.M)) == 30
    assert "Rswload vddd_sw 0 550" in text
    assert ".param code=64 cal=1 wake=1" in text
    assert "vpd pd0 0 pwl(0 {vddd*wake} 2n {vddd*wake} 2.05n 0)" in text
    assert "vcal cal0 0 {vddd*cal}" in text
    for bit in range(7):
        assert f"vc{bit} c{bit}0 0 {{vddd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}" in text
        assert f"rc{bit} c{bit}0 code{bit} 1k" in text


def test_solver_tolerance():
    assert re.search(r"^\.options reltol=0\.001 abstol=1e-10 vntol=1e-5 klu$", trim.circuit(), re.M)
    assert re.search(r"^\.options reltol=0\.0001 abstol=1e-10 vntol=1e-5 klu$", trim.circuit(reltol=1e-4), re.M)


@pytest.mark.parametrize("reltol", [0.0, -1e-4, 0.2])
def test_unusable_solver_tolerance_fails(reltol):
    with pytest.raises(trim.TrimError, match="relative tolerance"):
        trim.circuit(reltol=reltol)


def test_whole_power_block_on_request():
    # the operating point that seeds the level runs holds the whole block
    text = trim.circuit(code=105, cal=0, wake=0, whole_power=True)
    assert re.search(r"^Xpower pd clk clk_g rst_n( 0){6} .* vddd vddd_sw 0 power$", text, re.M)
    assert "power_switch" not in text
    assert ".param code=105 cal=0 wake=0" in text


def test_active_start_has_the_switch_alone():
    text = trim.circuit(code=105, cal=0, wake=0)
    assert re.search(r"^Xpower pd clk clk_g vddd count_clk pd_n vddd vddd_sw 0 power_switch$", text, re.M)


# operating point carried from the whole block to the switch alone

OP_LOG = """\
Note: some note before
print_all_begin
biassup = 1.080000e+00
xloops.xloopp.x = 4.400000e-01
xloops.xloopp.xm1.nsg13_lv_nmos#gp = 3.000000e-01
vpd#branch = -1.000000e-12
xpower.xbit0.q = 1.080000e+00
xpower.xswitch.header_gate = 0.000000e+00
rst_n = 1.080000e+00
dout3 = 0.000000e+00
vddd_sw = 1.079000e+00
print_all_end
rusage line = 3
"""


def test_operating_point_reads_nodes_only():
    points = trim.operating_point(OP_LOG)
    assert points == {"biassup": 1.08, "xloops.xloopp.x": 0.44, "xpower.xbit0.q": 1.08,
                      "xpower.xswitch.header_gate": 0.0, "rst_n": 1.08, "dout3": 0.0, "vddd_sw": 1.079}


def test_nodeset_leaves_out_the_power_block():
    lines = trim.nodeset_lines(trim.operating_point(OP_LOG)).splitlines()
    assert lines == [".nodeset v(biassup)=1.08", ".nodeset v(xloops.xloopp.x)=0.44", ".nodeset v(vddd_sw)=1.079"]


@pytest.mark.parametrize("log, reason", [
    ("op failed\n", "no operating point"),
    (OP_LOG.replace("print_all_end", ""), "no operating point"),
    (OP_LOG.replace("4.400000e-01", "4.4x"), "not a number"),
    (OP_LOG.replace("vddd_sw = 1.079000e+00", "vddd_sw 1.079"), "unread line"),
    ("print_all_begin\nprint_all_end\n", "no node voltage"),
])
def test_operating_point_rejects(log, reason):
    with pytest.raises(trim.TrimError, match=reason):
        trim.operating_point(log)


def test_nodeset_without_the_loops_fails():
    with pytest.raises(trim.TrimError, match="no node of the loops"):
        trim.nodeset_lines({"biassup": 1.08, "xpower.xswitch.header_gate": 0.0})


def test_code_sources_decode_every_code():
    # evaluate the bit expressions of the deck as ngspice would
    text = trim.circuit()
    expressions = re.findall(r"^vc(\d) \S+ 0 \{vddd\*\((.*)\)\}$", text, re.M)
    assert len(expressions) == 7
    for code in range(128):
        bits = {int(bit): eval(expression.replace("floor", "__import__('math').floor"), {"code": code})
                for bit, expression in expressions}
        assert sum(value << bit for bit, value in bits.items()) == code


def test_circuit_controls_for_a_level_run():
    text = trim.circuit(code=105, cal=0, wake=0)
    assert ".param code=105 cal=0 wake=0" in text


def test_search_text():
    text = trim.search("50p")
    assert "tran 50p 1.442e-07 0 50p" in text
    assert "stop when time > 4.8e-08" in text
    assert "stop when time > $&trim_end" in text
    assert "let trim_trial = 64" in text
    assert "reset" not in text and "alterparam" not in text
    for bit in range(7):
        assert f"  alter vc{bit} dc = $&trim_level" in text
        assert f"\nalter vc{bit} dc = $&trim_level" in text[text.index("* apply the code"):]
    assert "let trim_bit = 64" in text
    tail = text[text.index("* apply the code"):]
    assert "alter vcal dc = 0" in tail
    assert "resume" not in tail


def test_search_goes_on_to_stop():
    text = trim.search("50p", 300e-9)
    assert "tran 50p 3e-07 0 50p" in text
    assert text.rstrip().endswith("resume")
    assert not trim.search("50p", 300e-9, resume=False).rstrip().endswith("resume")


def test_search_stop_before_the_end_fails():
    with pytest.raises(trim.TrimError, match="must stop after"):
        trim.search("50p", trim.END)


def test_search_reads_between_clock_edges():
    # clock edges fall on odd nanoseconds, and the read must sit half a period after one
    for step in range(1, trim.BITS + 1):
        read = trim.SETTLE + step * trim.TRIAL
        phase = ((read - trim.FIRST_EDGE) / trim.PERIOD) % 1.0
        assert phase == pytest.approx(0.5)


# reading the result

def test_found_code():
    assert trim.found_code("x\ntrim: code 64 reads early\ntrim_code = 78\nmore\n") == 78


@pytest.mark.parametrize("log, reason", [
    ("no result here\n", "0 trim results"),
    ("trim_code = 78\ntrim_code = 79\n", "2 trim results"),
    ("trim_code = seventy\n", "not a number"),
    ("trim_code = 77.5\n", "not a code"),
    ("trim_code = 128\n", "not a code"),
    ("trim_code = -1\n", "not a code"),
])
def test_found_code_rejects(log, reason):
    with pytest.raises(trim.TrimError, match=reason):
        trim.found_code(log)


# the search in ngspice

FAKE_DECK = """\
trim search on a stand-in replica
.param vddd=1.2 first_slow={first_slow}
.param code=64 cal=1 wake=1
vddd vddd 0 {{vddd}}
vcal cal0 0 {{vddd*cal}}
{sources}
bcode code 0 v = (v(c00) + 2*v(c10) + 4*v(c20) + 8*v(c30) + 16*v(c40) + 32*v(c50) + 64*v(c60)) / {{vddd}}
bearly early 0 v = v(code) < {{first_slow - 0.5}} ? {{vddd}} : 0
.control
save v(early) v(vddd)
{search}
.endc
.end
"""


def run_fake(tmp_path, first_slow):
    deck = tmp_path / f"fake_{first_slow}.sp"
    sources = "\n".join(line for line in trim.circuit().splitlines() if re.match(r"vc\d ", line))
    deck.write_text(FAKE_DECK.format(first_slow=first_slow, sources=sources, search=trim.search()))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.parametrize("first_slow", [1, 78, 100, 127, 200])
def test_search_in_ngspice(tmp_path, first_slow):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, and the search needs it")
    log = run_fake(tmp_path, first_slow)
    expected, trials = trim.sar_code(threshold(first_slow))
    print(f"trim test: replica slow from {first_slow}, search found {trim.found_code(log)}")
    assert trim.found_code(log) == expected
    assert trim.trials(log) == [(trial, trial < first_slow) for trial in trials]


def test_search_applies_the_code_and_goes_on(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, and the search needs it")
    deck = tmp_path / "fake_on.sp"
    sources = "\n".join(line for line in trim.circuit().splitlines() if re.match(r"vc\d ", line))
    search = trim.search(stop=200e-9) + "let final = v(code)[length(v(code)) - 1]\nprint final\n"
    search += "let ended = time[length(time) - 1]\nprint ended\nlet enable = v(cal0)[length(v(cal0)) - 1]\nprint enable\n"
    deck.write_text(FAKE_DECK.format(first_slow=78, sources=sources, search=search)
                    .replace("save v(early) v(vddd)", "save v(early) v(vddd) v(code) v(cal0)"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=120, check=False)
    log = result.stdout
    assert result.returncode == 0, log + result.stderr
    assert trim.found_code(log) == 78
    assert float(re.search(r"^final = (\S+)", log, re.M).group(1)) == pytest.approx(78, abs=1e-6)
    assert float(re.search(r"^ended = (\S+)", log, re.M).group(1)) == pytest.approx(200e-9, rel=1e-3)
    assert float(re.search(r"^enable = (\S+)", log, re.M).group(1)) == pytest.approx(0, abs=1e-9)
