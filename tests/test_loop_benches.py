# Tests of the DC-level windows and the trim tie of the loop benches

import importlib.util
import os
import re

import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dc_levels = load("dc_levels")
wakeup = load("wakeup")
NS = 1e-9


def crossing_log(label, times):
    return "".join(f"{label} = {time:.6e}\n" for time in times) + f"{label}_count = {len(times)}\n"


def level_log(clock_edges=300, p_period=8, n_period=4, width=2.1):
    """Clock edges at 1, 3, 5 ns; P pulses every p_period ns and N every n_period ns, width ns wide."""
    clock = [(1 + 2 * k) * NS for k in range(clock_edges)]
    text = crossing_log("clock_rise", clock)
    for side, period in (("p", p_period), ("n", n_period)):
        rises = [(0.5 + period * k) * NS for k in range(int(600 / period))]
        text += crossing_log(f"{side}_rise", rises) + crossing_log(f"{side}_fall", [rise + width * NS for rise in rises])
    return text


def test_level_window_is_32_plus_200_cycles_after_the_step():
    (t0, t1), (p, n) = dc_levels.level_figures(level_log())
    assert t0 == pytest.approx(69 * NS)
    assert t1 == pytest.approx(469 * NS)
    assert p.duty_pct == pytest.approx(100 * 2.1 / 8)
    assert n.duty_pct == pytest.approx(100 * 2.1 / 4)
    assert p.pulses == 49 and n.pulses == 99


def test_level_sides_are_not_swapped():
    _, (p, n) = dc_levels.level_figures(level_log(p_period=4, n_period=8))
    assert p.duty_pct > n.duty_pct


def test_level_run_too_short_fails():
    with pytest.raises(dc_levels.measure.MeasureError, match="232 clock edges after the step"):
        dc_levels.level_figures(level_log(clock_edges=234))


def test_level_garbled_log_fails():
    text = level_log().replace("p_fall_count = 75", "p_fall_count = 74")
    with pytest.raises(SystemExit):
        dc_levels.level_figures(text)


def test_level_deck_starts_idle_then_steps_to_the_level():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"}
    text = dc_levels.level_deck(env, -90, 77, ".nodeset v(xloops.xloopp.x)=0.44")
    assert ".param code=77 cal=0 wake=0" in text
    assert "power_switch" in text
    assert text.index(".nodeset v(xloops.xloopp.x)=0.44") < text.index(".control")
    assert "vlevp inp0 0 pwl(0 0.29 2e-09 0.29 3e-09 0.315000)" in text
    assert "vlevn inn0 0 pwl(0 0.29 2e-09 0.29 3e-09 0.585000)" in text
    assert "tran 50p 4.7e-07 0 50p" in text
    assert "tran 20p 4.7e-07 0 20p" in dc_levels.level_deck(env, 45, 77, "", step="20p")


def level_steps(monkeypatch, argv):
    """The largest steps of the trim deck and the level decks that levels_main writes."""
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/nowhere", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_VDDD": "1.2", "SIGNOFF_CORNER": "tt"}
    decks = []
    monkeypatch.setattr(dc_levels.benchkit, "run", lambda text, folder, stem, *rest: decks.append(text) or ("", 1.0))
    monkeypatch.setattr(dc_levels.trim, "found_code", lambda log: 105)
    monkeypatch.setattr(dc_levels.trim, "operating_point", lambda log: {})
    monkeypatch.setattr(dc_levels.trim, "nodeset_lines", lambda nodes: ".nodeset v(x)=0.44")

    def run_all(jobs):
        decks.extend(text for text, _, _ in jobs)
        raise SystemExit("levels written")
    monkeypatch.setattr(dc_levels.benchkit, "run_all", run_all)
    with pytest.raises(SystemExit, match="levels written"):
        dc_levels.levels_main(dc_levels.main_parser().parse_args(argv), env, "/nowhere")
    return [re.search(r"^tran (\S+) ", text, re.M).group(1) if re.search(r"^tran ", text, re.M) else None
            for text in decks]


def test_level_runs_take_their_own_step(monkeypatch):
    # trim search, operating point (no transient), then the five levels
    assert level_steps(monkeypatch, []) == ["50p", None] + ["50p"] * 5
    assert level_steps(monkeypatch, ["--step", "20p", "--level-step", "100p"]) == ["20p", None] + ["100p"] * 5


def test_op_deck_holds_the_whole_power_block_at_the_quiet_inputs():
    env = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2"}
    text = dc_levels.op_deck(env, 77)
    assert ".param code=77 cal=0 wake=0" in text
    assert "power_switch" not in text and " power\n" in text
    assert "vlevp inp0 0 pwl(0 0.29 2e-09 0.29" in text
    assert "print all" in text and "tran " not in text


def test_tie_is_zero_on_equal_codes():
    assert wakeup.tie(105, 105, 1.003, 1.010) == 0.0


def test_tie_is_the_width_difference_either_way():
    assert wakeup.tie(104, 105, 1.003, 1.010) == pytest.approx(0.7)
    assert wakeup.tie(105, 104, 1.010, 1.003) == pytest.approx(0.7)


def test_shorter_window_for_the_first_look():
    (t0, t1), _ = dc_levels.level_figures(level_log(), window=100)
    assert t0 == pytest.approx(69 * NS)
    assert t1 == pytest.approx(269 * NS)
    assert dc_levels.stop_time(100) == pytest.approx(270e-9)


# the SNDR record that dc_levels starts at one corner

def record_calls(monkeypatch, corner, levels_fail=False):
    calls = []
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/nowhere", "SIGNOFF_VDD": "1.2",
           "SIGNOFF_VDDD": "1.2", "SIGNOFF_CORNER": corner}
    monkeypatch.setattr(dc_levels.benchkit, "environment", lambda: env)

    def levels(args, env, folder):
        calls.append("levels")
        if levels_fail:
            raise SystemExit("dc_levels: a level failed")
    monkeypatch.setattr(dc_levels, "levels_main", levels)
    monkeypatch.setattr(dc_levels.sndr_tran, "record_job", lambda env, folder, samples, step: (
        calls.append(f"job {folder} {samples} {step}") or (("deck", folder, "sndr_tran"), 5)))
    monkeypatch.setattr(dc_levels.benchkit, "start", lambda *job: calls.append("start") or "run")
    monkeypatch.setattr(dc_levels.benchkit, "finish", lambda run: calls.append("finish") or ("log", 1.0))
    monkeypatch.setattr(dc_levels.benchkit, "abandon", lambda run: calls.append("abandon"))
    monkeypatch.setattr(dc_levels.sndr_tran, "report", lambda env, folder, log, cycles, samples, seconds, prefix: (
        calls.append(f"report {cycles} {samples} {prefix}")))
    return calls


def test_record_starts_before_the_levels_at_its_corner(monkeypatch):
    calls = record_calls(monkeypatch, "tt")
    assert dc_levels.main(["--sndr-at", "tt"]) == 0
    assert calls == ["job /nowhere/sndr 1024 50p", "start", "levels", "finish", "report 5 1024 sndr_"]


def test_no_record_at_other_corners(monkeypatch):
    calls = record_calls(monkeypatch, "ss_cold")
    dc_levels.main(["--sndr-at", "tt"])
    assert calls == ["levels"]
    calls = record_calls(monkeypatch, "tt")
    dc_levels.main([])
    assert calls == ["levels"]


def test_failed_levels_stop_the_record(monkeypatch):
    calls = record_calls(monkeypatch, "tt", levels_fail=True)
    with pytest.raises(SystemExit, match="a level failed"):
        dc_levels.main(["--sndr-at", "tt"])
    assert calls == ["job /nowhere/sndr 1024 50p", "start", "levels", "abandon"]
