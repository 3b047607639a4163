# Tests of the SNDR estimate's spread and bias

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import sndr_spread  # noqa: E402
from pfm_measure import MeasureError  # noqa: E402


def test_true_sndr_known_answer():
    # 10 MHz of 500 MS/s: x = 0.1257, x - sin x = 3.306e-4, noise 1.754e-5 code^2, signal 28.125
    assert sndr_spread.true_sndr_db(7.5) == pytest.approx(62.05, abs=0.02)
    # twice the error is four times the noise, twice the band about eight times
    assert sndr_spread.true_sndr_db(7.5, step=2.0) == pytest.approx(62.05 - 6.02, abs=0.02)
    assert sndr_spread.true_sndr_db(7.5, band=20e6) == pytest.approx(62.05 - 9.03, abs=0.05)


@pytest.mark.parametrize("args", [(0.0,), (-7.5,), (7.5, 500e6, 0.0), (7.5, 500e6, 300e6), (7.5, 500e6, 10e6, 0.0)])
def test_true_sndr_rejects(args):
    with pytest.raises(MeasureError):
        sndr_spread.true_sndr_db(*args)


def test_long_records_read_near_the_true_value():
    result = sndr_spread.spread(8192, 60, seed=3)
    assert abs(result.mean_db - result.true_db) < 0.5
    assert result.sd_db < 1.2


def test_short_records_scatter_and_read_high():
    result = sndr_spread.spread(1024, 300, seed=4)
    assert result.noise_bins == 12 and result.cycles == 5
    assert 1.5 < result.sd_db < 3.2
    # the window's lobes around DC and the tone hide half the band's bins, where the noise is low
    assert 0.5 < result.mean_db - result.true_db < 3.0
    assert result.low_db < result.mean_db < result.high_db


def test_several_records_narrow_the_spread():
    one = sndr_spread.spread(1024, 200, seed=5)
    four = sndr_spread.spread(1024, 200, seed=5, records=4)
    assert four.sd_db < 0.7 * one.sd_db


def test_same_seed_same_result():
    assert sndr_spread.spread(1024, 20, seed=6) == sndr_spread.spread(1024, 20, seed=6)


@pytest.mark.parametrize("kwargs", [dict(samples=1024, trials=1, seed=1), dict(samples=1024, trials=10, seed=1, records=0),
                                    dict(samples=8, trials=10, seed=1),
                                    dict(samples=1024, trials=10, seed=1, window="hann")])
def test_spread_rejects(kwargs):
    with pytest.raises(MeasureError):
        sndr_spread.spread(**kwargs)


def test_main_prints_a_row_each_length(capsys):
    assert sndr_spread.main(["--samples", "1024,2048", "--trials", "20"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| 1024 |") or
            line.startswith("| 2048 |")]
    assert len(rows) == 2


def test_main_garbled_lengths_fail():
    with pytest.raises(SystemExit, match="sndr_spread"):
        sndr_spread.main(["--samples", "1024,many", "--trials", "20"])
