"""Counting window, delay line control and signal monitor."""
from logic_build import check


def test_win_count():
    check("win_count", "cocotb_win_count", ["rx_pkg", "win_count"], least_tests=9)


def test_delay_ctl():
    check("delay_ctl", "cocotb_delay_ctl", ["delay_ctl"], least_tests=4)


def test_signal_monitor():
    check("signal_monitor", "cocotb_signal_monitor", ["rx_pkg", "signal_monitor"], least_tests=4)
