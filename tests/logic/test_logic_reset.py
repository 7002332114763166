"""Reset test in Icarus: every output of rx_logic known after reset."""
from logic_build import check, rtl_files


def test_no_unknown_output_after_reset():
    sources = [path.stem for path in rtl_files()]
    check("rx_logic", "cocotb_reset", sources, least_tests=1, name="rx_logic_reset")
