"""PRBS checker: sequences, per-slicer counts, saturation, seeds and inversion."""
from logic_build import check


def test_prbs_chk():
    check("prbs_chk", "cocotb_prbs_chk", ["rx_pkg", "prbs_chk"], least_tests=14, parameters={"CountWidth": 10})
