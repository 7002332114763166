"""README results table from the sign-off report's figures."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "doc"))

import results_table  # noqa: E402


def verdicts_for_every_row():
    return {row["name"]: {"status": "pass", "text": ""} for row, _ in results_table.load_rows()}


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} "))


def test_a_row_at_conditions_of_its_own_takes_the_figure_of_those_conditions():
    values = {("la_swing_high_passives", "ff_hot cfac=1.2 rfac=1.2"): 345.17,
              ("la_swing_high_passives", "ff_hot"): 999.0}
    line = line_of(results_table.table(values, verdicts_for_every_row()), "la_swing_high_passives")
    assert "(own, at cfac=1.2 rfac=1.2)" in line
    assert "| 345.2 | met |" in line and "999" not in line


def test_a_row_at_a_corner_takes_the_plain_corner_figure():
    values = {("latency", corner): 2.0 + index / 10 for index, corner in enumerate(results_table.CORNERS)}
    line = line_of(results_table.table(values, verdicts_for_every_row()), "latency")
    assert "| 2 | 2.1 | 2.2 | 2.3 | 2.4 | met |" in line


def test_a_missing_figure_of_a_row_reads_as_a_dash():
    line = line_of(results_table.table({}, verdicts_for_every_row()), "la_gain_low_passives")
    assert "|  | – | – |  |  |" in line
