"""Unknown outputs of rx_logic before and after reset."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

OUTPUTS = ("prdata_o", "pready_o", "pslverr_o", "word_o", "busy_o", "meandac_o", "offset_o", "autozero_o",
           "trim_even_o", "trim_odd_o", "ctle_o", "delay_lines_o")
REGISTERS = range(0, 0x48, 4)


def unknown_bits(dut):
    """Output bits that read X or Z, by port."""
    found = {}
    for name in OUTPUTS:
        text = str(getattr(dut, name).value).lower()
        count = sum(text.count(letter) for letter in "xzuwl-")
        if count:
            found[name] = count
    return found


async def start_clocks(dut):
    """clk1g at 1 GHz, and clk500 rising 30 ps after a fall of clk1g."""
    Clock(dut.clk1g_i, 1000, unit="ps", impl="gpi").start(start_high=True)
    await Timer(530, unit="ps")
    Clock(dut.clk500_i, 2000, unit="ps", impl="gpi").start(start_high=True)


async def apb_read(dut, address):
    await FallingEdge(dut.clk500_i)
    dut.psel_i.value = 1
    dut.penable_i.value = 0
    dut.pwrite_i.value = 0
    dut.paddr_i.value = address
    await FallingEdge(dut.clk500_i)
    dut.penable_i.value = 1
    await FallingEdge(dut.clk500_i)
    data = str(dut.prdata_o.value).lower()
    dut.psel_i.value = 0
    dut.penable_i.value = 0
    return data


@cocotb.test()
async def no_unknown_output_after_reset(dut):
    for name in ("psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i"):
        getattr(dut, name).value = 0
    dut.d16_i.value = 0x5A3C
    dut.rst_ni.value = 1
    await start_clocks(dut)
    await Timer(3, unit="ns")
    before = unknown_bits(dut)
    dut._log.info(f"reset: before reset {sum(before.values())} unknown output bits in {sorted(before)}")
    assert before, "no unknown output before reset, so this test could not see one"

    dut.rst_ni.value = 0
    await Timer(5, unit="ns")
    during = unknown_bits(dut)
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk500_i, 20)
    after = unknown_bits(dut)
    unreadable = []
    for address in REGISTERS:
        text = await apb_read(dut, address)
        if any(letter in text for letter in "xzuwl-"):
            unreadable.append(address)
    await ClockCycles(dut.clk500_i, 200)
    later = unknown_bits(dut)
    count = sum(during.values()) + sum(after.values()) + sum(later.values()) + len(unreadable)
    dut._log.info(f"reset: reset_unknown_outputs = {count}")
    assert not during, f"unknown outputs during reset: {during}"
    assert not after, f"unknown outputs after reset: {after}"
    assert not unreadable, f"registers that read unknown after reset: {[hex(a) for a in unreadable]}"
    assert not later, f"unknown outputs 200 cycles after reset: {later}"
