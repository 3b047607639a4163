# Crossed-corner survey parsing

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import crossed  # noqa: E402

OUTPUT = """comparator ff_cold_high: tail_ua=431.2, delay_rise_2_ns=0.41, offset_mv=-2.5
row comparator_rise_2, met on the schematic: 0.41 ns (at most 0.7) at ff_cold_high
row comparator_tail, missed on the schematic: 451 uA (at least 360, at most 440) at ff_cold_high
Not a sign-off. Schematic of bias, comparator
"""


def test_parse_reads_rows_and_figures():
    rows, figures = crossed.parse(OUTPUT)
    assert rows == [("comparator_rise_2", "met", "0.41 ns (at most 0.7) at ff_cold_high"),
                    ("comparator_tail", "missed", "451 uA (at least 360, at most 440) at ff_cold_high")]
    assert figures["tail_ua"] == "431.2"
    assert figures["delay_rise_2_ns"] == "0.41"
    assert figures["offset_mv"] == "-2.5"


def test_parse_keeps_a_row_that_was_not_measured():
    rows, _ = crossed.parse("row offset, not measured: 1 of 1 runs gave no value\n")
    assert rows == [("offset", "not measured", "1 of 1 runs gave no value")]


def test_parse_reads_figures_of_a_run_with_conditions():
    text = ("replica_phase ss_hot_low duty=0.45: replica_fastest_ts=0.61, replica_early_fastest=1\n"
            "replica_phase ss_hot_low duty=0.55: replica_fastest_ts=0.63, replica_early_fastest=1\n")
    _, figures = crossed.parse(text)
    assert figures["replica_fastest_ts"] == "0.61"
    assert figures["replica_early_fastest"] == "1"


def test_parse_of_garbled_output_finds_nothing():
    rows, figures = crossed.parse("Segmentation fault\nrow without a colon\n")
    assert rows == [] and figures == {}


def test_every_corner_is_described():
    assert set(crossed.CORNERS) == set(crossed.CORNER_TEXT)
