"""Counting window against sums taken in the test."""
import random

import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import reset, slicer_count, start_clock

SETTLE = 16
LONG = 128
SHORT = 64
STOP_NONE, STOP_ANY, STOP_MASK = 0, 1, 2


class Stream:
    """Drive a word, its error bits and the controls each cycle, and keep a record of them."""

    def __init__(self, dut, seed=1):
        self.dut = dut
        self.random = random.Random(seed)
        self.words = []
        self.errors = []
        self.done_at = None
        self.reseeds = []
        self.cycle = 0

    async def step(self, error=None, start=0, short=0, stop=STOP_NONE, mask=0, reseed=0, hold=0, abort=0):
        await FallingEdge(self.dut.clk_i)
        if int(self.dut.done_o.value) and self.done_at is None:
            self.done_at = self.cycle - 1
        if int(self.dut.reseed_o.value):
            self.reseeds.append(self.cycle - 1)
        word = self.random.getrandbits(32)
        error = self.random.getrandbits(32) & self.random.getrandbits(32) if error is None else error
        self.dut.word_i.value = word
        self.dut.error_i.value = error
        self.dut.start_i.value = start
        self.dut.short_i.value = short
        self.dut.stop_i.value = stop
        self.dut.mask_i.value = mask
        self.dut.reseed_i.value = reseed
        self.dut.hold_i.value = hold
        self.dut.abort_i.value = abort
        self.words.append(word)
        self.errors.append(error)
        self.cycle += 1

    def results(self):
        dut = self.dut
        return (int(dut.error_even_o.value), int(dut.error_odd_o.value),
                int(dut.ones_even_o.value), int(dut.ones_odd_o.value))

    def expected(self, first, count):
        """Sums over count words whose errors arrive from cycle first on; ones lead errors by a cycle."""
        errors = self.errors[first:first + count]
        words = self.words[first - 1:first - 1 + count]
        return (sum(slicer_count(e, 0) for e in errors), sum(slicer_count(e, 1) for e in errors),
                sum(slicer_count(w, 0) for w in words), sum(slicer_count(w, 1) for w in words))


async def setup(dut, seed=1):
    await start_clock(dut)
    for name in ("start_i", "short_i", "stop_i", "mask_i", "reseed_i", "hold_i", "abort_i", "word_i", "error_i"):
        getattr(dut, name).value = 0
    await reset(dut)
    return Stream(dut, seed)


async def run_until_done(stream, limit=400, **controls):
    for _ in range(limit):
        await stream.step(**controls)
        if stream.done_at is not None:
            return
    raise AssertionError("the window never ended")


@cocotb.test()
async def long_window_counts_128_words_after_16(dut):
    dut._log.info("win_count: a whole window of random words and errors")
    stream = await setup(dut)
    for _ in range(5):
        await stream.step()
    start = stream.cycle
    await stream.step(start=1)
    await run_until_done(stream)
    assert stream.done_at - start == SETTLE + LONG, f"window took {stream.done_at - start} cycles"
    expected = stream.expected(start + SETTLE + 1, LONG)
    assert stream.results() == expected, f"counted {stream.results()} against {expected}"
    assert stream.results() != stream.expected(start + SETTLE, LONG), "the test cannot tell a shifted window"


@cocotb.test()
async def short_window_counts_64_words(dut):
    dut._log.info("win_count: a lock attempt's 64-word window")
    stream = await setup(dut, seed=2)
    start = stream.cycle
    await stream.step(start=1, short=1)
    await run_until_done(stream)
    assert stream.done_at - start == SETTLE + SHORT
    assert stream.results() == stream.expected(start + SETTLE + 1, SHORT)


@cocotb.test()
async def settling_waits_for_the_delay_line(dut):
    dut._log.info("win_count: settling restarts while the delay line walks")
    stream = await setup(dut, seed=3)
    start = stream.cycle
    await stream.step(start=1, hold=1)
    for _ in range(9):
        await stream.step(hold=1)
    for _ in range(5):
        await stream.step()
    for _ in range(3):
        await stream.step(hold=1)
    released = stream.cycle
    await run_until_done(stream)
    # The first cycle after the walk is the first of the 16 settling words
    assert stream.done_at - released == SETTLE + LONG - 1, \
        f"window ended {stream.done_at - released} cycles after the walk, start at {start}"


# Error words with 8 and 1 errors of slicer E, and with 4 and 1 of slicer O
EVEN_EIGHT, EVEN_ONE = 0x0000_5555, 0x0001_0000
ODD_FOUR, ODD_ONE = 0x0000_00AA, 0x0000_0200


@cocotb.test()
async def stop_once_a_slicer_passes_the_open_limit(dut):
    dut._log.info("win_count: a long window holds 8 errors of slicer E and stops at the 9th")
    stream = await setup(dut, seed=4)
    start = stream.cycle
    await stream.step(start=1, stop=STOP_ANY, error=0)
    for _ in range(SETTLE + 9):
        await stream.step(error=0)
    await stream.step(error=EVEN_EIGHT)
    for _ in range(9):
        await stream.step(error=0)
    await stream.step(error=EVEN_ONE)
    await run_until_done(stream, error=0)
    assert stream.done_at - start == SETTLE + 20, f"stopped after {stream.done_at - start - SETTLE} words"
    assert stream.results()[:2] == (9, 0)

    dut._log.info("win_count: a short window holds 4 errors of slicer O and stops at the 5th")
    stream = await setup(dut, seed=9)
    start = stream.cycle
    await stream.step(start=1, short=1, stop=STOP_ANY, error=0)
    for _ in range(SETTLE + 4):
        await stream.step(error=0)
    await stream.step(error=ODD_FOUR)
    for _ in range(4):
        await stream.step(error=0)
    await stream.step(error=ODD_ONE)
    await run_until_done(stream, error=0)
    assert stream.done_at - start == SETTLE + 10, f"stopped after {stream.done_at - start - SETTLE} words"
    assert stream.results()[:2] == (0, 5)

    dut._log.info("win_count: a long window with 8 errors of each slicer runs to its end")
    stream = await setup(dut, seed=10)
    start = stream.cycle
    await stream.step(start=1, stop=STOP_ANY, error=0)
    for _ in range(SETTLE + 3):
        await stream.step(error=0)
    await stream.step(error=EVEN_EIGHT | ODD_FOUR)
    await stream.step(error=ODD_FOUR)
    await run_until_done(stream, error=0)
    assert stream.done_at - start == SETTLE + LONG, f"stopped after {stream.done_at - start - SETTLE} words"
    assert stream.results()[:2] == (8, 8)


@cocotb.test()
async def stop_once_each_masked_slicer_fails(dut):
    dut._log.info("win_count: stop when both slicers of the mask are past the limit, E first then O")
    for mask, expected_length in ((0b11, 30), (0b01, 10), (0b10, 30)):
        stream = await setup(dut, seed=5)
        start = stream.cycle
        await stream.step(start=1, stop=STOP_MASK, mask=mask, error=0)
        for _ in range(SETTLE + 9):
            await stream.step(error=0)
        await stream.step(error=EVEN_EIGHT | EVEN_ONE)
        for _ in range(19):
            await stream.step(error=0)
        await stream.step(error=ODD_FOUR | ODD_FOUR << 8 | ODD_ONE << 16)
        await run_until_done(stream, error=0)
        assert stream.done_at - start == SETTLE + expected_length, \
            f"mask {mask:02b} stopped after {stream.done_at - start - SETTLE} words, expected {expected_length}"


@cocotb.test()
async def errors_of_an_unmasked_slicer_do_not_stop(dut):
    dut._log.info("win_count: odd errors with only slicer E masked run the whole window")
    stream = await setup(dut, seed=6)
    start = stream.cycle
    await stream.step(start=1, stop=STOP_MASK, mask=0b01, error=0)
    await run_until_done(stream, error=0xAAAAAAAA)
    assert stream.done_at - start == SETTLE + LONG
    assert stream.results()[:2] == (0, 16 * LONG)


@cocotb.test()
async def reseed_pulses_once_inside_the_settling(dut):
    dut._log.info("win_count: the checker is re-seeded once, after the walk, before counting")
    stream = await setup(dut, seed=7)
    start = stream.cycle
    await stream.step(start=1, reseed=1, hold=1)
    await stream.step(hold=1)
    released = stream.cycle
    await run_until_done(stream)
    assert len(stream.reseeds) == 1, f"re-seeded {len(stream.reseeds)} times"
    offset = stream.reseeds[0] - released
    assert 4 <= offset <= SETTLE - 6, f"re-seed {offset} cycles into the settling, start at {start}"
    stream = await setup(dut, seed=8)
    await stream.step(start=1)
    await run_until_done(stream)
    assert stream.reseeds == [], "re-seeded without a request"


@cocotb.test()
async def abort_ends_a_window_without_a_result(dut):
    dut._log.info("win_count: an aborted window never reports done")
    stream = await setup(dut, seed=9)
    await stream.step(start=1)
    for _ in range(40):
        await stream.step()
    await stream.step(abort=1)
    for _ in range(200):
        await stream.step()
    assert stream.done_at is None, "an aborted window reported done"


@cocotb.test()
async def back_to_back_windows_take_146_cycles(dut):
    dut._log.info("win_count: period of windows restarted the cycle after done, as the searches do")
    stream = await setup(dut, seed=10)
    starts = []
    await stream.step(start=1)
    starts.append(stream.cycle - 1)
    for _ in range(3):
        stream.done_at = None
        while stream.done_at is None:
            await stream.step()
        await stream.step(start=1)
        starts.append(stream.cycle - 1)
    periods = {b - a for a, b in zip(starts, starts[1:])}
    dut._log.info(f"win_count: periods {sorted(periods)}")
    assert periods == {146}, f"window periods {periods}"
