"""PRBS checker against a Python reference."""
import random

import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import prbs_bits, reset, slicer_count, start_clock, words_from_bits

# The test build saturates its counters at 10 bits
COUNT_MAX = 1023
# Errored words in a row that drop the lock flag, and error-free words in a row that raise it again
BURST_WORDS = 16


class Feed:
    """Drive one word a cycle and read the checker half a cycle later."""

    def __init__(self, dut):
        self.dut = dut

    async def word(self, value, clear=0, reseed=0):
        await FallingEdge(self.dut.clk_i)
        self.dut.word_i.value = value
        self.dut.clear_i.value = clear
        self.dut.reseed_i.value = reseed

    async def words(self, values, clear=0):
        """Feed words, clearing the counts with the first so that they count from it on."""
        for index, value in enumerate(values):
            await self.word(value, clear=clear if index == 0 else 0)

    async def settle(self):
        """Let the last word's error bits reach the outputs."""
        await FallingEdge(self.dut.clk_i)
        await FallingEdge(self.dut.clk_i)


async def setup(dut, prbs15=0, invert=0):
    await start_clock(dut)
    dut.word_i.value = 0
    dut.prbs15_i.value = prbs15
    dut.invert_i.value = invert
    dut.reseed_i.value = 0
    dut.clear_i.value = 0
    await reset(dut)
    return Feed(dut)


def errors(dut):
    return int(dut.error_even_o.value), int(dut.error_odd_o.value)


@cocotb.test()
async def prbs7_locks_within_four_words(dut):
    dut._log.info("prbs_chk: words to lock on the reference PRBS7")
    feed = await setup(dut)
    words = words_from_bits(prbs_bits(7, 32 * 20, state=0x35))
    locked_at = None
    for index, word in enumerate(words):
        await feed.word(word)
        if locked_at is None and int(dut.locked_o.value):
            locked_at = index
    assert locked_at is not None and locked_at <= 4, f"PRBS7 locked at word {locked_at}"


@cocotb.test()
async def prbs7_runs_free_without_errors(dut):
    dut._log.info("prbs_chk: PRBS7 locked, counting errors over 400 words")
    feed = await setup(dut)
    words = words_from_bits(prbs_bits(7, 32 * 400, state=0x11))
    await feed.words(words[:8])
    assert int(dut.locked_o.value) == 1, "PRBS7 did not lock within 8 words"
    await feed.words(words[8:400], clear=1)
    await feed.settle()
    assert errors(dut) == (0, 0), f"errors on a clean PRBS7: {errors(dut)}"


@cocotb.test()
async def prbs15_sequence_matches_the_reference(dut):
    dut._log.info("prbs_chk: PRBS15 over 1100 words, a whole period and more")
    feed = await setup(dut, prbs15=1)
    words = words_from_bits(prbs_bits(15, 32 * 1100, state=0x1234))
    await feed.words(words[:8])
    assert int(dut.locked_o.value) == 1, "PRBS15 did not lock within 8 words"
    await feed.words(words[8:1100], clear=1)
    await feed.settle()
    assert errors(dut) == (0, 0), f"errors on a clean PRBS15: {errors(dut)}"


@cocotb.test()
async def wrong_polynomial_never_locks(dut):
    dut._log.info("prbs_chk: PRBS7 data with the checker set to PRBS15")
    feed = await setup(dut, prbs15=1)
    words = words_from_bits(prbs_bits(7, 32 * 60))
    for word in words:
        await feed.word(word)
        assert int(dut.locked_o.value) == 0, "PRBS15 checker locked on PRBS7 data"


@cocotb.test()
async def injected_errors_are_counted_per_slicer(dut):
    dut._log.info("prbs_chk: flipped bits counted against slicer E (even) and O (odd)")
    feed = await setup(dut)
    words = words_from_bits(prbs_bits(7, 32 * 120, state=0x5a))
    await feed.words(words[:10])
    assert int(dut.locked_o.value) == 1
    generator = random.Random(7)
    expected_even = expected_odd = 0
    for index in range(10, 120):
        flips = 0
        if index % 3 == 0:
            for _ in range(generator.randint(1, 5)):
                flips |= 1 << generator.randrange(32)
            expected_even += slicer_count(flips, 0)
            expected_odd += slicer_count(flips, 1)
        await feed.word(words[index] ^ flips, clear=int(index == 10))
    await feed.settle()
    even, odd = errors(dut)
    dut._log.info(f"prbs_chk: counted {even} even and {odd} odd against {expected_even} and {expected_odd}")
    assert expected_even != expected_odd, "the test must inject unequal counts"
    assert (even, odd) == (expected_even, expected_odd)
    assert int(dut.locked_o.value) == 1, "injected errors must not drop lock"


@cocotb.test()
async def error_bits_mark_the_flipped_positions(dut):
    dut._log.info("prbs_chk: error word against one flipped even and one flipped odd bit")
    feed = await setup(dut)
    words = words_from_bits(prbs_bits(7, 32 * 30))
    await feed.words(words[:10])
    flips = (1 << 4) | (1 << 31)
    await feed.word(words[10] ^ flips)
    await feed.word(words[11])
    assert int(dut.error_o.value) == flips, f"error word {int(dut.error_o.value):#010x}"
    await feed.word(words[12])
    assert int(dut.error_o.value) == 0, "a clean word left error bits"


@cocotb.test()
async def counts_saturate(dut):
    dut._log.info("prbs_chk: unchecked words count as errors until the counters saturate")
    feed = await setup(dut)
    await feed.words([0] * 63, clear=1)
    await feed.settle()
    assert errors(dut) == (16 * 63, 16 * 63), f"unchecked words counted {errors(dut)}"
    await feed.words([0] * 40)
    await feed.settle()
    assert int(dut.locked_o.value) == 0
    assert errors(dut) == (COUNT_MAX, COUNT_MAX), f"counts {errors(dut)} did not saturate at {COUNT_MAX}"
    await feed.words([0] * 5)
    await feed.settle()
    assert errors(dut) == (COUNT_MAX, COUNT_MAX), "a saturated count wrapped"
    words_before = int(dut.words_o.value)
    await feed.words([0] * 50)
    assert int(dut.words_o.value) - words_before == 50, "the word count does not step once a word"
    await feed.words([0] * 1000)
    assert int(dut.words_o.value) == COUNT_MAX, "the word count did not saturate"


@cocotb.test()
async def zero_seed_is_rejected(dut):
    dut._log.info("prbs_chk: a dead input of zeros never locks")
    feed = await setup(dut)
    for _ in range(50):
        await feed.word(0)
        assert int(dut.locked_o.value) == 0, "locked on zeros"
    words = words_from_bits(prbs_bits(7, 32 * 20))
    await feed.words(words[:8])
    assert int(dut.locked_o.value) == 1, "did not lock once data arrived"


@cocotb.test()
async def light_lost_reads_as_errors_and_reseed_stays_unlocked(dut):
    dut._log.info("prbs_chk: light lost while locked, then a re-seed on the dead input")
    feed = await setup(dut)
    words = words_from_bits(prbs_bits(7, 32 * 20))
    await feed.words(words[:10])
    assert int(dut.locked_o.value) == 1
    await feed.words([0] * 10, clear=1)
    await feed.settle()
    assert sum(errors(dut)) > 100, "zeros read as error-free"
    await feed.word(0, reseed=1)
    for _ in range(30):
        await feed.word(0)
        assert int(dut.locked_o.value) == 0, "re-seeded on zeros"


@cocotb.test()
async def stuck_ones_never_lock(dut):
    dut._log.info("prbs_chk: an input stuck at one never locks")
    feed = await setup(dut)
    for _ in range(40):
        await feed.word(0xFFFFFFFF)
        assert int(dut.locked_o.value) == 0, "locked on ones"


@cocotb.test()
async def inverted_data_locks_only_when_inverted(dut):
    dut._log.info("prbs_chk: inverted PRBS7 with and without the invert bit")
    feed = await setup(dut, invert=0)
    words = [word ^ 0xFFFFFFFF for word in words_from_bits(prbs_bits(7, 32 * 200, state=0x21))]
    for word in words[:40]:
        await feed.word(word)
        assert int(dut.locked_o.value) == 0, "locked on inverted data without the invert bit"
    dut.invert_i.value = 1
    await feed.words(words[40:48])
    assert int(dut.locked_o.value) == 1, "did not lock on inverted data with the invert bit"
    await feed.words(words[48:200], clear=1)
    await feed.settle()
    assert errors(dut) == (0, 0), f"errors on inverted data: {errors(dut)}"


@cocotb.test()
async def reseed_recovers_from_a_slip(dut):
    dut._log.info("prbs_chk: a one-bit slip, then a re-seed on request")
    feed = await setup(dut)
    bits = prbs_bits(7, 32 * 200 + 1)
    before = words_from_bits(bits[:32 * 20])
    after = words_from_bits(bits[32 * 20 + 1:32 * 200 + 1])
    await feed.words(before)
    assert int(dut.locked_o.value) == 1
    await feed.words(after[:20], clear=1)
    await feed.settle()
    slipped = sum(errors(dut))
    assert slipped > 200, f"a slip gave only {slipped} errors"
    assert int(dut.locked_o.value) == 0, "twenty slipped words did not drop the lock flag"
    await feed.word(after[20], reseed=1)
    await feed.words(after[21:28])
    assert int(dut.locked_o.value) == 1, "no lock after the re-seed"
    await feed.words(after[28:180], clear=1)
    await feed.settle()
    assert errors(dut) == (0, 0), f"errors after the re-seed: {errors(dut)}"


class LostPulses:
    """Cycles in which lost_o is high, sampled on falling edges."""

    def __init__(self, dut):
        self.dut = dut
        self.count = 0
        cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await FallingEdge(self.dut.clk_i)
            self.count += int(self.dut.lost_o.value)


@cocotb.test()
async def burst_of_errored_words_drops_the_flag_without_a_reseed(dut):
    dut._log.info(f"prbs_chk: {BURST_WORDS - 1} errored words keep the lock flag, {BURST_WORDS} drop it")
    feed = await setup(dut)
    pulses = LostPulses(dut)
    words = words_from_bits(prbs_bits(7, 32 * 120, state=0x4d))
    await feed.words(words[:10])
    assert int(dut.locked_o.value) == 1, "PRBS7 did not lock within 10 words"

    # Each flag is read as a word goes in, so it counts the words before that one
    flags = []
    for index in range(10, 30):
        flip = 1 << (index % 32) if index < 10 + BURST_WORDS - 1 else 0
        await feed.word(words[index] ^ flip)
        flags.append(int(dut.locked_o.value))
    assert all(flags), f"{BURST_WORDS - 1} errored words and clean ones dropped the flag: {flags}"
    assert pulses.count == 0, "lost_o pulsed with the flag still up"

    # a burst of one too many
    start = 30
    flags = []
    for index in range(BURST_WORDS + 2):
        await feed.word(words[start + index] ^ (1 << (2 * index % 32)))
        flags.append(int(dut.locked_o.value))
    dut._log.info(f"prbs_chk: lock flag over the burst {flags}")
    assert flags.index(0) == BURST_WORDS, f"the flag fell after {flags.index(0)} errored words"

    # the prediction ran free through the burst: clean words read no error at once, with no seeding
    start += BURST_WORDS + 2
    flags = []
    for index in range(BURST_WORDS + 2):
        await feed.word(words[start + index], clear=int(index == 0))
        flags.append(int(dut.locked_o.value))
    await feed.settle()
    assert errors(dut) == (0, 0), f"clean words after the burst read {errors(dut)} errors, so the checker re-seeded"
    dut._log.info(f"prbs_chk: lock flag over the clean words after the burst {flags}")
    assert flags.index(1) == BURST_WORDS, f"the flag rose again after {flags.index(1)} clean words"
    assert pulses.count == 1, f"lost_o pulsed {pulses.count} times for one burst"


@cocotb.test()
async def light_lost_drops_the_flag_and_a_reseed_does_not_pulse_lost(dut):
    dut._log.info("prbs_chk: a dead input drops the flag; a re-seed of a locked checker does not count as lost")
    feed = await setup(dut)
    pulses = LostPulses(dut)
    words = words_from_bits(prbs_bits(7, 32 * 60, state=0x19))
    await feed.words(words[:10])
    assert int(dut.locked_o.value) == 1
    flags = []
    for _ in range(BURST_WORDS + 4):
        await feed.word(0)
        flags.append(int(dut.locked_o.value))
    assert flags.index(0) == BURST_WORDS and pulses.count == 1, \
        f"a dead input gave the flags {flags} and {pulses.count} pulses"
    assert int(dut.state_q.value) == 2, "the checker left its free-running state on a dead input"
    await feed.word(words[20], reseed=1)
    await feed.words(words[21:30])
    assert int(dut.locked_o.value) == 1, "no lock after the re-seed"
    await feed.word(words[30], reseed=1)
    await feed.settle()
    assert int(dut.locked_o.value) == 0, "a re-seed left the flag up"
    await feed.words(words[31:40])
    assert int(dut.locked_o.value) == 1 and pulses.count == 1, f"a re-seed pulsed lost_o ({pulses.count} pulses)"
