# Tests of the DC-level windows and the trim tie of the loop benches

import importlib.util
import os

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
    text = dc_levels.level_deck(env, -90, 77)
    assert ".param code=77 cal=0 wake=0" in text
    assert "vlevp inp0 0 pwl(0 0.29 2e-09 0.29 3e-09 0.315000)" in text
    assert "vlevn inn0 0 pwl(0 0.29 2e-09 0.29 3e-09 0.585000)" in text
    assert "tran 50p 4.7e-07 0 50p" in text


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
