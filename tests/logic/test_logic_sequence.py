"""Training sequence and register block."""
from logic_build import check


def test_rx_ctrl():
    check("rx_ctrl", "cocotb_rx_ctrl", ["rx_pkg", "rx_ctrl"], least_tests=15)


def test_rx_regs():
    check("rx_regs", "cocotb_rx_regs", ["rx_regs"], least_tests=11)
