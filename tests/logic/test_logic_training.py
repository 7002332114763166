"""The whole logic against a lane reduced to an eye of known centre."""
from logic_build import check, rtl_files


def test_rx_logic_trains():
    sources = [path.stem for path in rtl_files()]
    check("rx_logic", "cocotb_rx_logic", sources, least_tests=8, name="rx_logic_training")
