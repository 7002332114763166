"""Signal monitor: free-running windows of ones against the limits of no signal."""
import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import prbs_bits, reset, start_clock, words_from_bits

WINDOW_WORDS = 128
FEWEST_ONES = 256
MOST_ONES = 3840


async def setup(dut):
    await start_clock(dut)
    dut.word_i.value = 0
    await reset(dut)


async def window_start(dut):
    """Wait for a window's end, after which the next word fed starts a window."""
    for _ in range(2 * WINDOW_WORDS + 4):
        await FallingEdge(dut.clk_i)
        if int(dut.done_o.value):
            return
    raise AssertionError("no window ended within two windows")


async def judge(dut, words):
    """Feed one whole window from its first word and return the monitor's verdict on it."""
    assert len(words) == WINDOW_WORDS
    await window_start(dut)
    for index, word in enumerate(words):
        dut.word_i.value = word
        await FallingEdge(dut.clk_i)
        if index < WINDOW_WORDS - 1:
            assert not int(dut.done_o.value), f"a window ended after {index + 1} words"
    assert int(dut.done_o.value), f"no window ended after {WINDOW_WORDS} words"
    return int(dut.signal_o.value)


def window_of_ones(count, odd=False):
    """A window holding count ones, spread a few a word over the even or the odd bits only."""
    words = []
    left = count
    for _ in range(WINDOW_WORDS):
        take = min(left, 16, -(-count // WINDOW_WORDS))
        lane_bits = [2 * bit + int(odd) for bit in range(take)]
        words.append(sum(1 << bit for bit in lane_bits))
        left -= take
    assert left == 0, f"{count} ones do not fit a window"
    return words


def window_of_zeros(count):
    """A window holding count zeros, the rest ones."""
    return [word ^ 0xFFFFFFFF for word in window_of_ones(count)]


@cocotb.test()
async def prbs_reads_as_signal(dut):
    dut._log.info("signal_monitor: PRBS7 and PRBS15 windows hold signal")
    await setup(dut)
    for order in (7, 15):
        words = words_from_bits(prbs_bits(order, 32 * WINDOW_WORDS, state=0x2b))
        assert await judge(dut, words) == 1, f"PRBS{order} read as no signal"


@cocotb.test()
async def dead_and_stuck_inputs_read_as_no_signal(dut):
    dut._log.info("signal_monitor: zeros and ones")
    await setup(dut)
    assert await judge(dut, [0xFFFFFFFF] * WINDOW_WORDS) == 0, "an input stuck at one read as signal"
    assert await judge(dut, words_from_bits(prbs_bits(7, 32 * WINDOW_WORDS))) == 1
    assert await judge(dut, [0] * WINDOW_WORDS) == 0, "a dead input read as signal"


@cocotb.test()
async def limits_hold_to_one_bit(dut):
    dut._log.info(f"signal_monitor: {FEWEST_ONES} and {MOST_ONES} ones are signal, one fewer or more is not")
    await setup(dut)
    verdicts = {}
    for label, words in (("fewest even", window_of_ones(FEWEST_ONES)),
                         ("one short, odd", window_of_ones(FEWEST_ONES - 1, odd=True)),
                         ("fewest odd", window_of_ones(FEWEST_ONES, odd=True)),
                         ("one short, even", window_of_ones(FEWEST_ONES - 1)),
                         ("most", window_of_zeros(32 * WINDOW_WORDS - MOST_ONES)),
                         ("one over", window_of_zeros(32 * WINDOW_WORDS - MOST_ONES - 1))):
        verdicts[label] = await judge(dut, words)
    dut._log.info(f"signal_monitor: verdicts {verdicts}")
    assert verdicts == {"fewest even": 1, "one short, odd": 0, "fewest odd": 1, "one short, even": 0, "most": 1,
                        "one over": 0}


@cocotb.test()
async def windows_run_back_to_back(dut):
    dut._log.info("signal_monitor: a window ends every 128 cycles, whatever the input")
    await setup(dut)
    await window_start(dut)
    ends = []
    for cycle in range(4 * WINDOW_WORDS):
        dut.word_i.value = 0 if cycle % 3 else 0xFFFF0000
        await FallingEdge(dut.clk_i)
        if int(dut.done_o.value):
            ends.append(cycle)
    assert ends == [WINDOW_WORDS * n - 1 for n in range(1, 5)], f"windows ended at cycles {ends}"
