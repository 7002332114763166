"""Delay centring against eyes of known position, with the checker's bit alignment."""
import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import reset, start_clock
from logic_plants import Windows

HUNT_STEP = 4
HUNT_PROBES = 6


def eye_index(code, period, width, phase):
    """The eye that a delay code samples, or None between eyes."""
    index, position = divmod(code - phase, period)
    return index if position < width else None


def lock_code(period, width, phase):
    """The first of the lock attempts' delay codes 0, 8, ... 56 that lies inside an eye."""
    return next(code for code in range(0, 64, 8) if eye_index(code, period, width, phase) is not None)


class PhasePlant:
    """Eyes over the delay code, one a UI of period codes, each open for width codes from its start.

    Eye n starts at code phase + n * period and carries the bit stream shifted by n bits, so a checker seeded in
    one eye reads errors in every other. A window that re-seeds the checker aligns it to the eye it samples, or
    leaves it unlocked between eyes.
    """

    def __init__(self, period, width, phase, start, floor=0):
        self.floor = floor
        self.period = period
        self.width = width
        self.phase = phase
        self.aligned = self.eye_of(start)
        assert self.aligned is not None, "the search must start inside an eye"

    def eye_of(self, code):
        return eye_index(code, self.period, self.width, self.phase)

    def span(self, index):
        first = self.phase + index * self.period
        return max(first, 0), min(first + self.width - 1, 63)

    def answer(self, dut, request):
        code = int(dut.delay_o.value)
        eye = self.eye_of(code)
        if request.get("reseed"):
            self.aligned = eye
        if eye is not None and eye == self.aligned:
            return self.floor, self.floor // 2, 1032, 1032
        return 300, 280, 1032, 1032


def reference(plant, start, rule):
    """The centre that the training rule asks for, and the eye it lies in."""
    eye = plant.eye_of(start)
    low, high = plant.span(eye)
    choice = (low, high, eye)
    if rule and (low == 0) != (high == 63):
        step = HUNT_STEP if low == 0 else -HUNT_STEP
        probe = (high if low == 0 else low) + step
        for _ in range(HUNT_PROBES):
            if not 0 <= probe <= 63:
                break
            neighbour = plant.eye_of(probe)
            if neighbour is not None:
                other_low, other_high = plant.span(neighbour)
                if other_high - other_low > high - low:
                    choice = (other_low, other_high, neighbour)
                break
            probe += step
    low, high, eye = choice
    return low + (high - low) // 2, eye


async def centre(dut, plant, start, rule, limit=100000, tolerance=0):
    await start_clock(dut)
    for name in ("abort_i", "start_i", "rule_i", "start_delay_i", "win_done_i", "win_error_even_i",
                 "win_error_odd_i"):
        getattr(dut, name).value = 0
    dut.tolerance_i.value = tolerance
    await reset(dut)
    windows = Windows(dut, plant.answer)
    cocotb.start_soon(windows.run())
    await FallingEdge(dut.clk_i)
    dut.rule_i.value = rule
    dut.start_delay_i.value = start
    dut.start_i.value = 1
    for _ in range(limit):
        await FallingEdge(dut.clk_i)
        dut.start_i.value = 0
        if int(dut.done_o.value):
            return windows
    raise AssertionError("the delay search never finished")


async def check(dut, plant, start, rule, expected=None, tolerance=0):
    windows = await centre(dut, plant, start, rule, tolerance=tolerance)
    code = int(dut.delay_o.value)
    wanted, eye = reference(plant, start, rule)
    realign = int(dut.realign_o.value)
    dut._log.info(f"delay_search: period {plant.period}, width {plant.width}, phase {plant.phase}, "
                  f"start {start}, rule {rule}: centre {code} in {windows.count()} windows, realign {realign}")
    assert code == wanted, f"centred at {code}, the rule asks for {wanted}"
    if expected is not None:
        assert code == expected, f"centred at {code}, expected {expected}"
    assert windows.count() <= 26, f"{windows.count()} windows"
    assert all(request["short"] == 1 for request in windows.requests), "a probe did not count 64 words"
    assert realign or plant.aligned == eye, "the checker follows another eye and no re-seed was asked for"
    return code, windows


@cocotb.test()
async def eye_inside_the_range(dut):
    dut._log.info("delay_search: an eye from 10 to 37, with and without the code-0 rule")
    for rule in (0, 1):
        plant = PhasePlant(period=40, width=28, phase=10, start=16)
        code, windows = await check(dut, plant, 16, rule, expected=23)
        assert windows.count() <= 12


@cocotb.test()
async def code_0_inside_the_eye_moves_to_the_next(dut):
    dut._log.info("delay_search: code 0 inside the eye, the next eye from 28 to 55")
    plant = PhasePlant(period=40, width=28, phase=-12, start=8)
    await check(dut, plant, 8, 1, expected=41)
    plant = PhasePlant(period=40, width=28, phase=-12, start=8)
    await check(dut, plant, 8, 0, expected=7)


@cocotb.test()
async def code_63_inside_the_eye_moves_to_the_one_before(dut):
    dut._log.info("delay_search: code 63 inside the eye from 40, the one before from 0 to 27")
    plant = PhasePlant(period=40, width=28, phase=0, start=48)
    await check(dut, plant, 48, 1, expected=13)


@cocotb.test()
async def truncated_eye_kept_when_no_other_is_found(dut):
    dut._log.info("delay_search: code 0 inside the eye and the next eye beyond code 63")
    plant = PhasePlant(period=90, width=51, phase=-1, start=24)
    code, _ = await check(dut, plant, 24, 1, expected=24)
    assert int(dut.realign_o.value) == 1, "the hunt re-seeded the checker but no re-seed was asked for"


@cocotb.test()
async def truncated_eye_kept_when_it_is_wider(dut):
    dut._log.info("delay_search: code 0 inside a wide eye, the next eye cut short by code 63")
    plant = PhasePlant(period=50, width=40, phase=-6, start=16)
    await check(dut, plant, 16, 1, expected=16)


@cocotb.test()
async def short_unit_interval_of_the_slow_corner(dut):
    dut._log.info("delay_search: 13 codes a UI, as at the slow corner")
    for phase in (-4, 0, 3, 7, 11):
        start = lock_code(13, 9, phase)
        plant = PhasePlant(period=13, width=9, phase=phase, start=start)
        await check(dut, plant, start, 1)


@cocotb.test()
async def data_phases_across_one_ui(dut):
    dut._log.info("delay_search: data phases of 0, 0.25, 0.5 and 0.75 UI at 40 codes a UI")
    period, width = 40, 28
    for quarter in range(4):
        phase = -round(quarter * period / 4) + 6
        start = lock_code(period, width, phase)
        plant = PhasePlant(period, width, phase, start)
        code, _ = await check(dut, plant, start, 1)
        eye = plant.eye_of(code)
        first = phase + eye * period
        if first >= 0 and first + width - 1 <= 63:
            true_centre = first + (width - 1) / 2
            assert abs(code - true_centre) <= 0.1 * period, \
                f"phase {quarter / 4} UI: centre {code} against the eye's own centre {true_centre}"


@cocotb.test()
async def tolerant_centring_after_lock(dut):
    dut._log.info("delay_search: a few errors inside the eye pass when a tolerance is set, and fail without")
    plant = PhasePlant(period=40, width=28, phase=10, start=16, floor=12)
    _, windows = await check(dut, plant, 16, 0, expected=23, tolerance=16)
    assert all(request["stop"] == 0 for request in windows.requests), "a tolerant window stopped at an error"
    plant = PhasePlant(period=40, width=28, phase=10, start=16, floor=12)
    windows = await centre(dut, plant, 16, 0, tolerance=0)
    assert int(dut.delay_o.value) == 16, "with no tolerance every probe fails and the start stays"
    assert all(request["stop"] == 1 for request in windows.requests)
