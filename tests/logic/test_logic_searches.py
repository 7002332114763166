"""Offset calibration, CTLE search, delay centring and margin scan against plants of known answer."""
from logic_build import check


def test_offset_cal():
    check("offset_cal", "cocotb_offset_cal", ["rx_pkg", "offset_cal"], least_tests=13)


def test_ctle_search():
    check("ctle_search", "cocotb_ctle_search", ["rx_pkg", "ctle_search"], least_tests=13)


def test_delay_search():
    check("delay_search", "cocotb_delay_search", ["rx_pkg", "delay_search"], least_tests=7)


def test_scan_seq():
    check("scan_seq", "cocotb_scan_seq", ["rx_pkg", "scan_seq"], least_tests=2)
