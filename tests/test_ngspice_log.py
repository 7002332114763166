"""Checks of an ngspice log."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model.ngspice_log import abort_line, lost_operating_point  # noqa: E402


def test_a_clean_log_has_no_abort_and_no_lost_operating_point():
    text = "Circuit: bench\nDoing analysis at TEMP = 25.000000\nNo. of Data Rows : 1001\n"
    assert abort_line(text) is None
    assert lost_operating_point(text) is None


def test_an_abort_gives_its_whole_line():
    text = "Circuit: bench\ntran: Timestep too small; time = 1.2e-09, timestep = 1e-21\nmore\n"
    assert abort_line(text) == "tran: Timestep too small; time = 1.2e-09, timestep = 1e-21"


def test_patterns_are_searched_in_their_order():
    text = "Error: first\nsimulation(s) aborted\n"
    assert abort_line(text) == "simulation(s) aborted"
    assert abort_line(text, [r"^\s*Error", r"aborted"]) == "Error: first"


def test_an_error_word_inside_a_line_is_no_abort():
    assert abort_line("note: relative Error bound set\n") is None


def test_a_singular_matrix_before_a_finished_stepping_is_no_loss():
    text = "Warning: singular matrix:  check node x\nNote: Starting gmin stepping\ngmin stepping completed\n"
    assert lost_operating_point(text) is None
    text = "Warning: singular matrix:  check node x\ntransient op finished successfully\n"
    assert lost_operating_point(text) is None


def test_a_singular_matrix_after_the_last_finished_stepping_is_a_loss():
    text = ("Warning: singular matrix:  check node a\ngmin stepping completed\n"
            "Warning: singular matrix:  check node b\nsource stepping failed\n")
    assert lost_operating_point(text) == "Warning: singular matrix:  check node b"
