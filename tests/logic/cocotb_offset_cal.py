"""Offset calibration against a chain of known offsets."""
import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import from_signed, reset, start_clock, to_signed
from logic_plants import OPEN_ERRORS, SHORT_BITS, ChainPlant, Windows, read_cal_codes

OP_ZERO, OP_COARSE_MEAN, OP_COARSE_TRIM, OP_FINE_MEAN, OP_TRIM, OP_LOAD_OFFSET = range(6)
STOP_NONE, STOP_ANY, STOP_MASK = 0, 1, 2
TRIMS = range(-128, 128)


async def setup(dut, plant):
    await start_clock(dut)
    for name in ("abort_i", "start_i", "op_i", "offset_load_i", "win_done_i", "win_error_even_i",
                 "win_error_odd_i", "win_ones_even_i", "win_ones_odd_i"):
        getattr(dut, name).value = 0
    await reset(dut)
    windows = Windows(dut, plant.answer)
    cocotb.start_soon(windows.run())
    return windows


async def run_op(dut, windows, op, offset_load=0, limit=20000):
    """Start an operation and return its windows and requests once it is done."""
    first = windows.count()
    windows.mark()
    await FallingEdge(dut.clk_i)
    dut.op_i.value = op
    dut.offset_load_i.value = from_signed(offset_load, 8)
    dut.start_i.value = 1
    for _ in range(limit):
        await FallingEdge(dut.clk_i)
        dut.start_i.value = 0
        if int(dut.done_o.value):
            return windows.requests[first:]
    raise AssertionError(f"operation {op} never finished")


def flags(dut):
    return int(dut.rail_o.value), int(dut.no_signal_o.value)


def eye_edges(values, passes):
    """Lowest and highest value that passes, by trying every value."""
    good = [value for value in values if passes(value)]
    assert good, "the plant has no open eye"
    return min(good), max(good)


async def calibrate(dut, plant):
    """Run steps 0, 1, 1b, 3 and 4 and check each against the plant's own answer."""
    windows = await setup(dut, plant)

    dut._log.info("offset_cal: step 0, offset zero with autozero, in 64-word windows")
    requests = await run_op(dut, windows, OP_ZERO)
    codes = read_cal_codes(dut)
    zero = min(o for o in TRIMS if sum(plant.window(256, o, (0, 0), True, short=True)[2:]) > SHORT_BITS)
    assert len(requests) == 8, f"step 0 took {len(requests)} windows"
    assert all(r["stop"] == STOP_NONE and r["short"] == 1 for r in requests), f"step 0 windows {requests}"
    assert codes["offset"] == zero, f"offset {codes['offset']} against {zero}"
    assert abs(codes["offset"] - plant.offset_zero) <= 1
    assert not codes["autozero"] and flags(dut) == (0, 0)
    offset = codes["offset"]

    dut._log.info("offset_cal: step 1, coarse mean DAC by ones, in 64-word windows")
    requests = await run_op(dut, windows, OP_COARSE_MEAN)
    meandac = read_cal_codes(dut)["meandac"]
    expected = min(m for m in range(512)
                   if sum(plant.window(m, offset, (0, 0), False, short=True)[2:]) <= SHORT_BITS)
    assert len(requests) == 9, f"step 1 took {len(requests)} windows"
    assert all(r["stop"] == STOP_NONE and r["short"] == 1 for r in requests), f"step 1 windows {requests}"
    assert meandac == expected, f"coarse mean DAC {meandac} against {expected}"
    assert flags(dut) == (0, 0)

    dut._log.info("offset_cal: step 1b, coarse trims by each slicer's own ones, in 64-word windows")
    requests = await run_op(dut, windows, OP_COARSE_TRIM)
    codes = read_cal_codes(dut)
    assert len(requests) == 8, f"step 1b took {len(requests)} windows"
    assert all(r["stop"] == STOP_NONE and r["short"] == 1 for r in requests), f"step 1b windows {requests}"
    for slicer, name in enumerate(("trim_even", "trim_odd")):
        def ones(trim):
            trims = [0, 0]
            trims[slicer] = trim
            return plant.window(meandac, offset, trims, False, short=True)[2 + slicer]
        expected = min(t for t in TRIMS if ones(t) > SHORT_BITS // 2)
        assert codes[name] == expected, f"coarse {name} {codes[name]} against {expected}"
    assert flags(dut) == (0, 0)

    dut._log.info("offset_cal: step 3, mean DAC at the midpoint of its error edges")
    trims = (codes["trim_even"], codes["trim_odd"])
    requests = await run_op(dut, windows, OP_FINE_MEAN)
    meandac = read_cal_codes(dut)["meandac"]
    low, high = eye_edges(range(512), lambda m: max(plant.window(m, offset, trims, False)[:2]) <= OPEN_ERRORS)
    assert len(requests) <= 12, f"step 3 took {len(requests)} windows"
    assert all(r["stop"] == STOP_ANY and r["short"] == 0 for r in requests)
    assert abs(meandac - (low + high) / 2) <= 1, f"fine mean DAC {meandac} against the eye {low} to {high}"
    assert flags(dut) == (0, 0)

    dut._log.info("offset_cal: step 4, each trim at the midpoint of its own error edges")
    requests = await run_op(dut, windows, OP_TRIM)
    codes = read_cal_codes(dut)
    assert len(requests) <= 12, f"step 4 took {len(requests)} windows"
    assert all(r["stop"] == STOP_MASK and r["mask"] != 0 and r["short"] == 0 for r in requests)
    for slicer, name in enumerate(("trim_even", "trim_odd")):
        def errors(trim):
            trims = [codes["trim_even"], codes["trim_odd"]]
            trims[slicer] = trim
            return plant.window(meandac, offset, trims, False)[slicer]
        low, high = eye_edges(TRIMS, lambda t: errors(t) <= OPEN_ERRORS)
        assert abs(codes[name] - (low + high) / 2) <= 1, f"{name} {codes[name]} against the eye {low} to {high}"
        shift = plant.shift(slicer, meandac, offset, codes[name])
        assert abs(shift) <= 1, f"{name} leaves its slicer {shift} steps from the eye's centre"
    assert flags(dut) == (0, 0)
    assert set(windows.gaps) <= {1, 3}, f"windows restarted {set(windows.gaps)} cycles after done"
    return codes


class NoisyChainPlant(ChainPlant):
    """A chain whose long windows inside the eye hold 8 errors of a slicer, the most that counts as open."""

    def window(self, meandac, offset, trims, autozero, short=False):
        error_even, error_odd, ones_even, ones_odd = super().window(meandac, offset, trims, autozero, short)
        if not short and not autozero and self.light:
            error_even = error_even or OPEN_ERRORS
            error_odd = error_odd or OPEN_ERRORS
        return error_even, error_odd, ones_even, ones_odd


@cocotb.test()
async def noisy_eye_calibrates_at_its_contour(dut):
    dut._log.info("offset_cal: 8 errors of each slicer inside the eye still count as open")
    plant = NoisyChainPlant(mean_centre=220, offset_zero=12, trim_centres=(-14, 14))
    codes = await calibrate(dut, plant)
    assert -30 <= codes["trim_even"] - codes["trim_odd"] <= -26, f"trims {codes['trim_even']} and {codes['trim_odd']}"


@cocotb.test()
async def slicers_at_plus_and_minus_20(dut):
    plant = ChainPlant(mean_centre=300, offset_zero=-37, trim_centres=(20, -20))
    codes = await calibrate(dut, plant)
    assert 38 <= codes["trim_even"] - codes["trim_odd"] <= 42, f"trims {codes['trim_even']} and {codes['trim_odd']}"


@cocotb.test()
async def slicers_at_minus_and_plus_20(dut):
    plant = ChainPlant(mean_centre=140, offset_zero=25, trim_centres=(-20, 20), half_heights=(40, 60))
    codes = await calibrate(dut, plant)
    assert -42 <= codes["trim_even"] - codes["trim_odd"] <= -38, f"trims {codes['trim_even']} and {codes['trim_odd']}"


@cocotb.test()
async def offset_beyond_its_range_ends_on_a_rail(dut):
    dut._log.info("offset_cal: step 0 with the chain's offset past the DAC")
    windows = await setup(dut, ChainPlant(offset_zero=-200))
    await run_op(dut, windows, OP_ZERO)
    assert flags(dut) == (1, 0)
    assert not read_cal_codes(dut)["autozero"]


@cocotb.test()
async def too_much_light_puts_the_mean_dac_on_a_rail(dut):
    dut._log.info("offset_cal: step 1 with the mean past the mean DAC")
    windows = await setup(dut, ChainPlant(mean_centre=700, offset_zero=0))
    await run_op(dut, windows, OP_ZERO)
    await run_op(dut, windows, OP_COARSE_MEAN)
    assert flags(dut) == (1, 0)
    assert read_cal_codes(dut)["meandac"] == 511


@cocotb.test()
async def no_light_reads_as_no_signal(dut):
    dut._log.info("offset_cal: step 1 with the light off")
    windows = await setup(dut, ChainPlant(light=False))
    await run_op(dut, windows, OP_COARSE_MEAN)
    assert flags(dut) == (0, 1)


@cocotb.test()
async def light_lost_before_the_coarse_trims_reads_no_signal(dut):
    dut._log.info("offset_cal: step 1b with the light lost after step 1, then with it on")
    plant = ChainPlant(mean_centre=220, offset_zero=12, trim_centres=(-14, 14))
    windows = await setup(dut, plant)
    await run_op(dut, windows, OP_ZERO)
    await run_op(dut, windows, OP_COARSE_MEAN)
    assert flags(dut) == (0, 0)
    plant.light = False
    requests = await run_op(dut, windows, OP_COARSE_TRIM)
    assert flags(dut)[1] == 1, f"a dark first probe of the coarse trims gave the flags {flags(dut)}"
    assert len(requests) == 8, "the search must still run to its end"
    plant.light = True
    await run_op(dut, windows, OP_COARSE_TRIM)
    assert flags(dut) == (0, 0), f"with the light on, the coarse trims gave the flags {flags(dut)}"


@cocotb.test()
async def trim_beyond_its_range_ends_on_a_rail(dut):
    dut._log.info("offset_cal: step 1b with slicer O's offset past its trim")
    windows = await setup(dut, ChainPlant(offset_zero=0, trim_centres=(10, -190)))
    await run_op(dut, windows, OP_ZERO)
    await run_op(dut, windows, OP_COARSE_MEAN)
    await run_op(dut, windows, OP_COARSE_TRIM)
    assert flags(dut)[0] == 1


@cocotb.test()
async def eye_wider_than_the_mean_dac_reach_is_no_rail(dut):
    dut._log.info("offset_cal: step 3 with an eye taller than the mean DAC's reach, from near its upper edge")
    plant = ChainPlant(mean_centre=200, offset_zero=0, trim_centres=(0, 0), half_heights=(150, 150))
    windows = await setup(dut, plant)
    await run_op(dut, windows, OP_ZERO)
    await run_op(dut, windows, OP_COARSE_MEAN)
    assert flags(dut) == (0, 0)
    start = read_cal_codes(dut)["meandac"]
    await run_op(dut, windows, OP_FINE_MEAN)
    meandac = read_cal_codes(dut)["meandac"]
    dut._log.info(f"offset_cal: the mean DAC moved from {start} to {meandac}, the eye spans 51 to 349")
    assert flags(dut) == (0, 0), f"a wide eye read as a rail: flags {flags(dut)}"
    # the edge found lies within 2 codes of the eye's, the other end of the reach 128 codes from the start
    assert abs(start - meandac) >= 60, f"the mean DAC moved only from {start} to {meandac}"
    assert abs(meandac - plant.mean_centre) < 150 - 60, f"the mean DAC ended at {meandac}, near the eye's edge"


@cocotb.test()
async def eye_past_the_mean_dac_end_ends_on_a_rail(dut):
    dut._log.info("offset_cal: step 3 with an eye that runs past mean DAC code 0")
    plant = ChainPlant(mean_centre=20, offset_zero=0, trim_centres=(0, 0), half_heights=(100, 100))
    windows = await setup(dut, plant)
    await run_op(dut, windows, OP_ZERO)
    await run_op(dut, windows, OP_COARSE_MEAN)
    assert flags(dut) == (0, 0)
    start = read_cal_codes(dut)["meandac"]
    await run_op(dut, windows, OP_FINE_MEAN)
    dut._log.info(f"offset_cal: the mean DAC moved from {start} to {read_cal_codes(dut)['meandac']}")
    assert flags(dut)[0] == 1, "an eye past the mean DAC's code 0 did not read as a rail"


@cocotb.test()
async def trim_eye_past_the_range_ends_on_a_rail(dut):
    dut._log.info("offset_cal: step 4 with slicer E's eye reaching past code 127")
    plant = ChainPlant(mean_centre=300, offset_zero=0, trim_centres=(60, 0), half_heights=(90, 40))
    windows = await setup(dut, plant)
    for op in (OP_ZERO, OP_COARSE_MEAN, OP_COARSE_TRIM, OP_FINE_MEAN):
        await run_op(dut, windows, op)
    await run_op(dut, windows, OP_TRIM)
    assert flags(dut)[0] == 1


@cocotb.test()
async def load_offset_sets_the_kept_centre(dut):
    dut._log.info("offset_cal: the offset takes the CTLE search's centre")
    windows = await setup(dut, ChainPlant())
    requests = await run_op(dut, windows, OP_LOAD_OFFSET, offset_load=-77)
    assert requests == [] and read_cal_codes(dut)["offset"] == -77


@cocotb.test()
async def abort_stops_an_operation(dut):
    dut._log.info("offset_cal: an abort mid-search leaves the block idle and autozero low")
    windows = await setup(dut, ChainPlant())
    await FallingEdge(dut.clk_i)
    dut.op_i.value = OP_ZERO
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    while windows.count() < 3:
        await FallingEdge(dut.clk_i)
    dut.abort_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.abort_i.value = 0
    opened = windows.count()
    for _ in range(100):
        await FallingEdge(dut.clk_i)
        assert not int(dut.done_o.value)
    assert windows.count() == opened and not read_cal_codes(dut)["autozero"]
    await run_op(dut, windows, OP_LOAD_OFFSET, offset_load=5)
    assert to_signed(int(dut.offset_o.value), 8) == 5
