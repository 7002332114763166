"""Counting window and delay line control."""
from logic_build import check


def test_win_count():
    check("win_count", "cocotb_win_count", ["rx_pkg", "win_count"], least_tests=9)


def test_delay_ctl():
    check("delay_ctl", "cocotb_delay_ctl", ["delay_ctl"], least_tests=4)
