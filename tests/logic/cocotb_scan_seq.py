"""Margin scan against a two-dimensional eye of known shape, read back through its rotating store."""
import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import from_signed, reset, start_clock, to_signed
from logic_plants import Windows

STOP_NONE, STOP_MASK = 0, 2
DELAY_CODES = 64
EMPTY = ((0, 0), (0, 0), (0, 0))


class EyePlant:
    """A diamond eye over delay and trim codes, one a UI of period delay codes, centred on each slicer's trim."""

    def __init__(self, period, width, phase, height, trim_centres):
        self.period = period
        self.width = width
        self.phase = phase
        self.height = height
        self.trim_centres = trim_centres

    def half_height(self, delay):
        position = (delay - self.phase) % self.period
        if position >= self.width:
            return None
        middle = (self.width - 1) / 2
        return self.height * (1 - abs(position - middle) / (middle + 1))

    def passes(self, slicer, delay, trim):
        height = self.half_height(delay)
        return height is not None and abs(trim - self.trim_centres[slicer]) <= height

    def centre_errors(self, slicer, delay):
        """Errors at a failing centre, different for each delay code and slicer so that the read-back shows it."""
        return 100 + 200 * slicer + delay

    def answer(self, dut, request):
        delay = int(dut.delay_o.value)
        trims = (to_signed(int(dut.trim_even_o.value), 8), to_signed(int(dut.trim_odd_o.value), 8))
        errors = [0 if self.passes(s, delay, trims[s]) else self.centre_errors(s, delay) for s in (0, 1)]
        return errors[0], errors[1], 1032, 1032


async def scan(dut, plant, trims, home, limit=2_000_000):
    await start_clock(dut)
    for name in ("abort_i", "start_i", "trim_even_i", "trim_odd_i", "delay_i", "win_done_i",
                 "win_error_even_i", "win_error_odd_i", "rotate_i"):
        getattr(dut, name).value = 0
    await reset(dut)
    windows = Windows(dut, plant.answer, latency=2)
    cocotb.start_soon(windows.run())
    await start_scan(dut, trims, home)
    await finish(dut, limit)
    return windows


async def finish(dut, limit=2_000_000):
    """Wait for the scan's done pulse and the cycle after it, when the scan is no longer busy."""
    for _ in range(limit):
        await FallingEdge(dut.clk_i)
        if int(dut.done_o.value):
            break
    else:
        raise AssertionError("the scan never finished")
    await FallingEdge(dut.clk_i)
    assert int(dut.busy_o.value) == 0, "the scan stayed busy after its done pulse"


async def start_scan(dut, trims, home):
    await FallingEdge(dut.clk_i)
    dut.trim_even_i.value = from_signed(trims[0], 8)
    dut.trim_odd_i.value = from_signed(trims[1], 8)
    dut.delay_i.value = home
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0


def head(dut):
    """The head entry's delay code, and its edges and errors as ((upper, lower) E, (upper, lower) O, errors)."""
    edges = int(dut.edges_o.value)
    errors = int(dut.errors_o.value)
    fields = [to_signed((edges >> (8 * i)) & 0xFF, 8) for i in range(4)]
    return int(dut.index_o.value), ((fields[0], fields[1]), (fields[2], fields[3]), (errors & 0xFFF, errors >> 12))


async def read_store(dut, reads=DELAY_CODES + 1):
    """Read the head and rotate the store by one, reads times; a list of (delay code, entry)."""
    entries = []
    for _ in range(reads):
        entries.append(head(dut))
        dut.rotate_i.value = 1
        await FallingEdge(dut.clk_i)
        dut.rotate_i.value = 0
    return entries


def check_entry(plant, trims, delay, entry):
    """Check one delay code's entry against the plant; the number of slicers open at the trained trim."""
    errors = entry[2]
    open_slicers = 0
    for slicer in (0, 1):
        upper, lower = entry[slicer]
        if plant.passes(slicer, delay, trims[slicer]):
            open_slicers += 1
            good = [t for t in range(-128, 128) if plant.passes(slicer, delay, t)]
            assert errors[slicer] == 0, f"delay {delay} slicer {slicer}: bathtub reads {errors[slicer]}"
            assert max(good) - 1 <= upper <= max(good), f"delay {delay} slicer {slicer}: upper {upper}"
            assert min(good) <= lower <= min(good) + 1, f"delay {delay} slicer {slicer}: lower {lower}"
        else:
            assert errors[slicer] == plant.centre_errors(slicer, delay), \
                f"delay {delay} slicer {slicer}: bathtub reads {errors[slicer]}"
            assert upper == lower == trims[slicer], f"delay {delay} slicer {slicer}: closed eye read open"
    return open_slicers


def check_order(entries, first):
    """The store's reads must follow the delay codes from first, wrapping after 63, and a 65th read must show the
    first entry again."""
    codes = [code for code, _ in entries]
    expected = [(first + i) % DELAY_CODES for i in range(len(entries))]
    assert codes == expected, f"the store read codes {codes[:8]}... not {expected[:8]}..."
    assert entries[DELAY_CODES] == entries[0], "the 65th read did not wrap to the first entry"


async def check_scan(dut, plant, trims, home, requests):
    """Check a finished scan's windows (requests) and its codes, and read its 64 entries and one more."""
    dut._log.info(f"scan_seq: {len(requests)} windows, reading the store")
    assert len(requests) <= 64 * 13 + 1
    assert int(dut.delay_o.value) == home, "the scan did not return to the trained delay code"
    assert (to_signed(int(dut.trim_even_o.value), 8), to_signed(int(dut.trim_odd_o.value), 8)) == trims
    assert requests[-1]["reseed"] == 1, "the last window must seed the checker at the trained codes"
    entries = await read_store(dut)
    check_order(entries, first=0)
    open_codes = 0
    for delay, entry in entries[:DELAY_CODES]:
        open_codes += check_entry(plant, trims, delay, entry)
    assert open_codes > 40, "the plant must open at many delay codes"


@cocotb.test()
async def contour_and_bathtub_of_a_diamond_eye(dut):
    dut._log.info("scan_seq: eyes 28 codes wide every 40, slicers centred at +20 and -20")
    plant = EyePlant(period=40, width=28, phase=-6, height=60, trim_centres=(20, -20))
    windows = await scan(dut, plant, (20, -20), 7)
    await check_scan(dut, plant, (20, -20), 7, windows.requests)
    first_windows = [r for r in windows.requests if r["reseed"]]
    assert len(first_windows) == 65, "each delay code's first window must re-seed the checker"
    assert all(r["stop"] == STOP_NONE for r in first_windows)
    assert all(r["stop"] == STOP_MASK and r["mask"] for r in windows.requests if not r["reseed"])


@cocotb.test()
async def trained_trims_off_centre(dut):
    dut._log.info("scan_seq: trims trained 10 codes off the slicers' own centres")
    plant = EyePlant(period=13, width=9, phase=2, height=45, trim_centres=(-30, 35))
    windows = await scan(dut, plant, (-20, 25), 40)
    await check_scan(dut, plant, (-20, 25), 40, windows.requests)


async def rotate_every(dut, period):
    """Pulse the rotate input for one cycle in every period cycles."""
    while True:
        for _ in range(period - 1):
            await FallingEdge(dut.clk_i)
        dut.rotate_i.value = 1
        await FallingEdge(dut.clk_i)
        dut.rotate_i.value = 0


@cocotb.test()
async def reads_while_scanning_do_not_rotate(dut):
    dut._log.info("scan_seq: a rotate pulse every 7 cycles of the scan, after a few reads of an earlier scan")
    plant = EyePlant(period=40, width=28, phase=-6, height=60, trim_centres=(20, -20))
    windows = await scan(dut, plant, (20, -20), 7)
    await read_store(dut, reads=5)
    assert int(dut.index_o.value) == 5, "five reads did not move the head to code 5"

    plant = EyePlant(period=13, width=9, phase=2, height=45, trim_centres=(-30, 35))
    windows.answer = plant.answer
    first = windows.count()
    await start_scan(dut, (-20, 25), 40)
    assert int(dut.busy_o.value) == 1 and int(dut.index_o.value) == 0, "a new scan did not restart the index at 0"
    rotating = cocotb.start_soon(rotate_every(dut, 7))
    await finish(dut)
    rotating.cancel()
    dut.rotate_i.value = 0
    await check_scan(dut, plant, (-20, 25), 40, windows.requests[first:])


@cocotb.test()
async def an_empty_store_reads_zero(dut):
    dut._log.info("scan_seq: every entry reads zero after reset, and reads still move the index")
    plant = EyePlant(period=40, width=28, phase=-6, height=60, trim_centres=(20, -20))
    await start_clock(dut)
    for name in ("abort_i", "start_i", "trim_even_i", "trim_odd_i", "delay_i", "win_done_i",
                 "win_error_even_i", "win_error_odd_i", "rotate_i"):
        getattr(dut, name).value = 0
    await reset(dut)
    cocotb.start_soon(Windows(dut, plant.answer, latency=2).run())
    await FallingEdge(dut.clk_i)
    entries = await read_store(dut)
    check_order(entries, first=0)
    assert all(entry == EMPTY for _, entry in entries), "an entry that no scan stored reads nonzero"


@cocotb.test()
async def an_aborted_scan_leaves_its_later_codes_zero(dut):
    dut._log.info("scan_seq: a full scan, then a scan aborted after 10 delay codes")
    plant = EyePlant(period=40, width=28, phase=-6, height=60, trim_centres=(20, -20))
    await scan(dut, plant, (20, -20), 7)
    await start_scan(dut, (20, -20), 7)
    for _ in range(200_000):
        await FallingEdge(dut.clk_i)
        if int(dut.index_o.value) == 10:
            break
    else:
        raise AssertionError("the scan never stored 10 delay codes")
    dut.abort_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.abort_i.value = 0
    for _ in range(8):
        await FallingEdge(dut.clk_i)
    assert int(dut.busy_o.value) == 0 and int(dut.done_o.value) == 0, "the abort did not stop the scan"
    entries = await read_store(dut)
    check_order(entries, first=10)
    for delay, entry in entries[:DELAY_CODES]:
        if delay < 10:
            check_entry(plant, (20, -20), delay, entry)
        else:
            assert entry == EMPTY, f"delay code {delay}, which the aborted scan did not reach, reads {entry}"
