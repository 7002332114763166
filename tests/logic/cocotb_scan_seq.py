"""Margin scan against a two-dimensional eye of known shape."""
import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import from_signed, reset, start_clock, to_signed
from logic_plants import Windows

STOP_NONE, STOP_MASK = 0, 2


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
                 "win_error_even_i", "win_error_odd_i", "index_i"):
        getattr(dut, name).value = 0
    await reset(dut)
    windows = Windows(dut, plant.answer, latency=2)
    cocotb.start_soon(windows.run())
    await FallingEdge(dut.clk_i)
    dut.trim_even_i.value = from_signed(trims[0], 8)
    dut.trim_odd_i.value = from_signed(trims[1], 8)
    dut.delay_i.value = home
    dut.start_i.value = 1
    for _ in range(limit):
        await FallingEdge(dut.clk_i)
        dut.start_i.value = 0
        if int(dut.done_o.value):
            return windows
    raise AssertionError("the scan never finished")


async def read_result(dut, delay):
    dut.index_i.value = delay
    await FallingEdge(dut.clk_i)
    edges = int(dut.edges_o.value)
    errors = int(dut.errors_o.value)
    fields = [to_signed((edges >> (8 * i)) & 0xFF, 8) for i in range(4)]
    return (fields[0], fields[1]), (fields[2], fields[3]), (errors & 0xFFF, errors >> 12)


async def check_scan(dut, plant, trims, home):
    windows = await scan(dut, plant, trims, home)
    dut._log.info(f"scan_seq: {windows.count()} windows")
    assert windows.count() <= 64 * 13 + 1
    assert int(dut.delay_o.value) == home, "the scan did not return to the trained delay code"
    assert (to_signed(int(dut.trim_even_o.value), 8), to_signed(int(dut.trim_odd_o.value), 8)) == trims
    assert windows.requests[-1]["reseed"] == 1, "the last window must seed the checker at the trained codes"
    open_codes = 0
    for delay in range(64):
        edges = await read_result(dut, delay)
        errors = edges[2]
        for slicer in (0, 1):
            upper, lower = edges[slicer]
            if plant.passes(slicer, delay, trims[slicer]):
                open_codes += 1
                good = [t for t in range(-128, 128) if plant.passes(slicer, delay, t)]
                assert errors[slicer] == 0, f"delay {delay} slicer {slicer}: bathtub reads {errors[slicer]}"
                assert max(good) - 1 <= upper <= max(good), f"delay {delay} slicer {slicer}: upper {upper}"
                assert min(good) <= lower <= min(good) + 1, f"delay {delay} slicer {slicer}: lower {lower}"
            else:
                assert errors[slicer] == plant.centre_errors(slicer, delay), \
                    f"delay {delay} slicer {slicer}: bathtub reads {errors[slicer]}"
                assert upper == lower == trims[slicer], f"delay {delay} slicer {slicer}: closed eye read open"
    assert open_codes > 40, "the plant must open at many delay codes"
    return windows


@cocotb.test()
async def contour_and_bathtub_of_a_diamond_eye(dut):
    dut._log.info("scan_seq: eyes 28 codes wide every 40, slicers centred at +20 and -20")
    plant = EyePlant(period=40, width=28, phase=-6, height=60, trim_centres=(20, -20))
    windows = await check_scan(dut, plant, trims=(20, -20), home=7)
    first_windows = [r for r in windows.requests if r["reseed"]]
    assert len(first_windows) == 65, "each delay code's first window must re-seed the checker"
    assert all(r["stop"] == STOP_NONE for r in first_windows)
    assert all(r["stop"] == STOP_MASK and r["mask"] for r in windows.requests if not r["reseed"])


@cocotb.test()
async def trained_trims_off_centre(dut):
    dut._log.info("scan_seq: trims trained 10 codes off the slicers' own centres")
    plant = EyePlant(period=13, width=9, phase=2, height=45, trim_centres=(-30, 35))
    await check_scan(dut, plant, trims=(-20, 25), home=40)
