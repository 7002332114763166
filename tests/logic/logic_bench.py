"""Clocks, reset and reference sequences shared by the logic's cocotb tests."""
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

CLK500_PS = 2000


def prbs_bits(order, count, state=None):
    """PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) as a list of bits, oldest first."""
    mask = (1 << order) - 1
    state = mask if state is None else state
    if not 0 < state <= mask:
        raise ValueError("a PRBS state must be nonzero and fit its order")
    bits = []
    for _ in range(count):
        bits.append((state >> (order - 1)) & 1)
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & mask
    return bits


def words_from_bits(bits, width=32):
    """Pack bits into words, the oldest bit in bit 0."""
    if len(bits) % width:
        raise ValueError("the bits do not fill whole words")
    words = []
    for start in range(0, len(bits), width):
        word = 0
        for index, bit in enumerate(bits[start:start + width]):
            word |= bit << index
        words.append(word)
    return words


def slicer_count(word, odd):
    """Ones among the even (slicer E) or odd (slicer O) bits of a 32-bit word."""
    return sum((word >> (2 * i + odd)) & 1 for i in range(16))


def to_signed(value, bits):
    """Read a two's complement field."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def from_signed(value, bits):
    """Write a two's complement field."""
    if not -(1 << (bits - 1)) <= value < (1 << (bits - 1)):
        raise ValueError(f"{value} does not fit {bits} signed bits")
    return value & ((1 << bits) - 1)


# The clock that start_clock last started on each signal, stopped before a test that sets up again starts another
RUNNING = {}


async def start_clock(dut, clock="clk_i"):
    """Run the 500 MHz clock, toggled in the simulator with no Python between its edges."""
    if clock in RUNNING:
        RUNNING.pop(clock).stop()
    RUNNING[clock] = Clock(getattr(dut, clock), CLK500_PS, unit="ps", impl="gpi")
    RUNNING[clock].start()


async def reset(dut, clock="clk_i", cycles=3):
    """Pulse the asynchronous reset low."""
    dut.rst_ni.value = 0
    await ClockCycles(getattr(dut, clock), cycles)
    await FallingEdge(getattr(dut, clock))
    dut.rst_ni.value = 1
