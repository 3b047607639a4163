# Deck helper tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import benchkit  # noqa: E402

DECK = """\
crossings of a known pulse train
v1 a 0 pulse(0 1.2 1n 50p 50p 700p 2n)
r1 a 0 1k
.control
set numdgt=10
tran 10p 9n
{control}
rusage everything
.endc
.end
"""


def test_crossings_measured_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, and the crossings need it")
    control = benchkit.crossing_control("a", "edge_up", 0.6) + benchkit.crossing_control("a", "edge_down", 0.6,
                                                                                          rising=False)
    deck = tmp_path / "crossings.sp"
    deck.write_text(DECK.format(control=control))
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                         timeout=60, check=True).stdout
    assert not [line for line in log.splitlines() if line.startswith("Error")]

    # edges at 1 ns plus half the 50 ps ramp, then every 2 ns; falls 750 ps later
    rises = benchkit.crossing_list(log, "edge_up")
    falls = benchkit.crossing_list(log, "edge_down")
    print(f"benchkit test: {len(rises)} rises and {len(falls)} falls measured")
    assert rises == pytest.approx([1.025e-9, 3.025e-9, 5.025e-9, 7.025e-9], abs=1e-15)
    assert falls == pytest.approx([1.775e-9, 3.775e-9, 5.775e-9, 7.775e-9], abs=1e-15)
    assert len(benchkit.elapsed_marks(log)) == 1


def test_crossing_list_checks_its_count():
    log = "edge_up = 1e-9\nedge_up = 3e-9\nedge_up_count = 3\n"
    with pytest.raises(SystemExit, match="count of 3"):
        benchkit.crossing_list(log, "edge_up")
    with pytest.raises(SystemExit, match="0 crossing counts"):
        benchkit.crossing_list("edge_up = 1e-9\n", "edge_up")
    with pytest.raises(SystemExit, match="do not increase"):
        benchkit.crossing_list("edge_up = 3e-9\nedge_up = 1e-9\nedge_up_count = 2\n", "edge_up")
    with pytest.raises(SystemExit, match="not a number"):
        benchkit.crossing_list("edge_up = 1e-9x\nedge_up_count = 1\n", "edge_up")


def test_crossing_list_keeps_labels_apart():
    log = "m90_p_rise = 1e-9\nm90_p_rise_count = 1\nm90_p_rise2 = 5e-9\nxm90_p_rise = 7e-9\n"
    assert benchkit.crossing_list(log, "m90_p_rise") == [1e-9]


def test_elapsed_marks():
    log = "Total elapsed time (seconds) = 12.5 \nother\nTotal elapsed time (seconds) = 40.25\n"
    assert benchkit.elapsed_marks(log) == [12.5, 40.25]


LONG_DECK = """\
a run long enough to be stopped
v1 a 0 sin(0 1 1g)
r1 a 0 1k
.control
tran 1f 1u
.endc
.end
"""

SHORT_DECK = """\
a short run
v1 a 0 dc 1
r1 a 0 1k
.control
op
print v(a)
.endc
.end
"""


def test_start_finish_and_abandon(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, and the runs need it")
    long_run = benchkit.start(LONG_DECK, str(tmp_path / "long"), "long")
    short_run = benchkit.start(SHORT_DECK, str(tmp_path / "short"), "short")
    log, _ = benchkit.finish(short_run)
    assert benchkit.printed_values(log, "v(a)") == [1.0]
    benchkit.abandon(long_run)
    assert long_run[0].returncode is not None
    assert "long stopped" in capsys.readouterr().out


def test_finish_of_a_failed_run_stops_the_bench(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, and the runs need it")
    broken = benchkit.start(SHORT_DECK.replace("r1 a 0 1k", "r1 a 0 nonsense"), str(tmp_path / "b"), "b")
    with pytest.raises(SystemExit, match="b failed"):
        benchkit.finish(broken)
