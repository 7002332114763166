"""CTLE code search against eyes of known edges at each code."""
import cocotb
from cocotb.triggers import FallingEdge

from logic_bench import from_signed, reset, start_clock, to_signed
from logic_plants import Windows


class CtlePlant:
    """An eye over the offset code at each CTLE code, open from low to high inclusive, or closed (None), whose open
    windows hold no error."""

    def __init__(self, eyes):
        self.eyes = eyes
        self.visits = []

    def passes(self, code, offset):
        eye = self.eyes[code]
        return eye is not None and eye[0] <= offset <= eye[1]

    def clean(self, code, offset):
        return self.passes(code, offset)

    def answer(self, dut, request):
        code = int(dut.ctle_o.value)
        offset = to_signed(int(dut.offset_o.value), 8)
        if not self.visits or self.visits[-1] != code:
            self.visits.append(code)
        if self.passes(code, offset):
            return 0, 0, 1032, 1032
        return 9, 4, 1032, 1032


def shifted_eyes(slope, base, widths):
    """Eyes whose centres move by slope offset codes per CTLE code, as an offset after the CTLE does."""
    eyes = []
    for code, width in enumerate(widths):
        if width is None:
            eyes.append(None)
            continue
        centre = base + slope * (code - 8)
        eyes.append((centre - width // 2, centre + width - width // 2))
    return eyes


WIDTHS = [None, None, None, 14, 18, 22, 26, 30, 34, 38, 42, 48, 40, 34, 26, 20]

# Reach of each edge search from its start, and windows of a code whose start passes: the start, then five probes
# to each edge at 1 LSB
REACH = 32
OPEN_WINDOWS = 11
# Codes that get zero-error edges, the probes inward from each 4e-3 edge, and the weight of an offset code between
# the two contours in sixteenths of a code of opening at Q 7.03
FINALISTS = 2
MOST_PROBES = 2
GAP_WEIGHT = 78


def midpoint(a, b):
    """The logic's midpoint: a plus half the signed gap, rounded down."""
    return a + ((b - a) >> 1)


def expected_walk(eyes, start_code, start_offset):
    """Each code's start and edges (lower, upper), or None if its start lies outside its eye, in the search's
    order, and the windows it takes. Every open eye must lie within the reach of its start."""
    order = list(range(start_code, 16)) + list(range(start_code - 1, -1, -1))
    walk, windows = [], 0
    centre = last = home = start_offset
    for code in order:
        if code == start_code - 1:
            centre = last = home
        eye = eyes[code]
        if eye is None or not eye[0] <= centre <= eye[1]:
            walk.append((code, centre, None))
            windows += 1
            centre = last
            continue
        # an edge is found only if the probe past it fails, so it lies short of the search's last code
        assert eye[1] < min(centre + REACH, 128) - 1 and eye[0] > max(centre - REACH, -129) + 1, \
            f"the plant's eye {eye} at code {code} lies beyond the reach of its start {centre}"
        walk.append((code, centre, eye))
        windows += OPEN_WINDOWS
        if eye[1] - eye[0] >= 4:
            last = midpoint(eye[1], eye[0])
            if code == start_code:
                home = last
        centre = midpoint(eye[1], eye[0]) if eye[1] - eye[0] >= 4 else last
    return walk, windows


def finalists(walk):
    """The widest open codes at the 4e-3 contour, widest first and the first visited ahead on a tie."""
    ranked = []
    for code, _, eye in walk:
        if eye is not None and eye[1] - eye[0] >= 4:
            ranked.append((code, eye))
    ranked.sort(key=lambda entry: -(entry[1][1] - entry[1][0]))
    return ranked[:FINALISTS]


def expected_finals(plant, walk):
    """Each finalist's probes inward to a clean window on each side, its score, the kept code and the windows."""
    scores, windows = [], 0
    for code, (low, high) in finalists(walk):
        gaps = []
        for edge, step in ((high, -1), (low, 1)):
            gap = 0
            if not plant.clean(code, edge):
                gap = MOST_PROBES + 1
                for probe in range(1, MOST_PROBES + 1):
                    windows += 1
                    if plant.clean(code, edge + step * probe):
                        gap = probe
                        break
            gaps.append(gap)
        scores.append((code, 16 * (high - low) - GAP_WEIGHT * sum(gaps), gaps))
    kept = None
    for code, score, _ in scores:
        if kept is None or score > kept[1]:
            kept = (code, score)
    return scores, kept, windows


async def search(dut, plant, start_code=8, start_offset=0, limit=200000):
    await start_clock(dut)
    for name in ("abort_i", "start_i", "start_code_i", "start_offset_i", "win_done_i", "win_error_even_i",
                 "win_error_odd_i", "index_i"):
        getattr(dut, name).value = 0
    await reset(dut)
    windows = Windows(dut, plant.answer)
    cocotb.start_soon(windows.run())
    await FallingEdge(dut.clk_i)
    dut.start_code_i.value = start_code
    dut.start_offset_i.value = from_signed(start_offset, 8)
    dut.start_i.value = 1
    for _ in range(limit):
        await FallingEdge(dut.clk_i)
        dut.start_i.value = 0
        if int(dut.done_o.value):
            return windows
    raise AssertionError("the CTLE search never finished")


async def read_edges(dut, code):
    dut.index_i.value = code
    await FallingEdge(dut.clk_i)
    edges = int(dut.edges_o.value)
    return to_signed(edges & 0xFF, 8), to_signed(edges >> 8, 8)


async def check_kept(dut, plant, windows, start_code, start_offset):
    walk, expected_windows = expected_walk(plant.eyes, start_code, start_offset)
    scores, (best, _), final_windows = expected_finals(plant, walk)
    expected_windows += final_windows
    kept = int(dut.ctle_o.value)
    offset = to_signed(int(dut.offset_o.value), 8)
    low, high = plant.eyes[best]
    dut._log.info(f"ctle_search: kept code {kept} at offset {offset} in {windows.count()} windows; finalists "
                  f"(code, score in sixteenths, gaps) {scores}; the best is {best}, open from {low} to {high}")
    assert kept == best, f"kept code {kept}, the best by the extrapolated opening is {best}"
    assert abs(offset - (low + high) / 2) <= 0.5, f"offset {offset} against the eye {low} to {high}"
    assert int(dut.no_eye_o.value) == 0 and int(dut.rail_o.value) == 0
    assert windows.count() == expected_windows, f"{windows.count()} windows, expected {expected_windows}"
    # a probe follows the window before it at once; a new side, finalist or the first finalist take up to 2, 4 and
    # 3 control cycles, within the 6 a finalist that the training guide's table counts
    final_gaps = windows.gaps[len(windows.gaps) - final_windows:] if final_windows else []
    dut._log.info(f"ctle_search: gaps between windows {sorted(set(windows.gaps))}, final phase {final_gaps}")
    assert sum(gap - 1 for gap in final_gaps) <= 6 * FINALISTS, f"the final phase's gaps {final_gaps}"
    assert windows.count() <= 16 * OPEN_WINDOWS + 2 * MOST_PROBES * FINALISTS
    assert all(request.get("stop", 1) == 1 for request in windows.requests)
    order = list(range(start_code, 16)) + list(range(start_code - 1, -1, -1))
    # then each finalist with a probe inward, in turn
    order += [code for code, _, gaps in scores if any(gaps)]
    assert plant.visits == order, f"codes visited {plant.visits}, expected {order}"
    for code, start, eye in walk:
        upper, lower = await read_edges(dut, code)
        if eye is None:
            assert upper - lower < 4, f"closed code {code} read open from {lower} to {upper}"
        else:
            assert (lower, upper) == eye, f"code {code} read {lower} to {upper} against {eye}, from {start}"


@cocotb.test()
async def centres_rising_with_the_code(dut):
    dut._log.info("ctle_search: offset centres rising 6 codes per CTLE code, code 11 widest")
    plant = CtlePlant(shifted_eyes(6, 10, WIDTHS))
    windows = await search(dut, plant)
    await check_kept(dut, plant, windows, 8, 0)


@cocotb.test()
async def centres_falling_with_the_code(dut):
    dut._log.info("ctle_search: offset centres falling 6 codes per CTLE code, code 11 widest")
    plant = CtlePlant(shifted_eyes(-6, -10, WIDTHS))
    windows = await search(dut, plant)
    await check_kept(dut, plant, windows, 8, 0)


@cocotb.test()
async def widest_code_below_the_lock_code(dut):
    dut._log.info("ctle_search: lock at code 12, the widest eye at code 5")
    widths = [20, 24, 28, 32, 40, 50, 44, 38, 34, 30, 26, 22, 18, 14, 10, None]
    plant = CtlePlant(shifted_eyes(5, 0, widths))
    windows = await search(dut, plant, start_code=12, start_offset=20)
    await check_kept(dut, plant, windows, 12, 20)


@cocotb.test()
async def search_from_code_15_and_from_code_0(dut):
    dut._log.info("ctle_search: the walk from either end of the codes")
    plant = CtlePlant(shifted_eyes(3, 0, WIDTHS))
    windows = await search(dut, plant, start_code=15, start_offset=21)
    await check_kept(dut, plant, windows, 15, 21)
    plant = CtlePlant(shifted_eyes(3, 0, [40, 50, 54] + [30] * 13))
    windows = await search(dut, plant, start_code=0, start_offset=-24)
    await check_kept(dut, plant, windows, 0, -24)


@cocotb.test()
async def one_code_wider_than_the_lock_code_wins(dut):
    dut._log.info("ctle_search: code 10 opens one offset code wider than code 8, where lock was found")
    eyes = [None] * 16
    for code, eye in ((6, (-8, 8)), (7, (-9, 9)), (8, (-10, 10)), (9, (-10, 9)), (10, (-10, 11)), (11, (-9, 10)),
                      (12, (-8, 8))):
        eyes[code] = eye
    plant = CtlePlant(eyes)
    windows = await search(dut, plant, start_code=8, start_offset=0)
    await check_kept(dut, plant, windows, 8, 0)


@cocotb.test()
async def start_outside_the_eye_reads_closed(dut):
    dut._log.info("ctle_search: code 9's eye misses the start its neighbour gives, code 10's holds it")
    eyes = [None] * 16
    for code, eye in ((7, (-6, 6)), (8, (-7, 7)), (9, (2, 20)), (10, (-8, 9))):
        eyes[code] = eye
    plant = CtlePlant(eyes)
    windows = await search(dut, plant, start_code=8, start_offset=0)
    await check_kept(dut, plant, windows, 8, 0)
    upper, lower = await read_edges(dut, 9)
    assert upper == lower == 0, f"code 9 read {lower} to {upper}, not closed at its start"


class NoisyPlant(CtlePlant):
    """Eyes whose open windows hold 8 errors of one slicer and whose closed ones hold 9 of one, taking the slicers
    in turn, as a noisy eye reads at its 4e-3 contour. No window is clean, so every finalist's gaps run out."""

    def clean(self, code, offset):
        return False

    def answer(self, dut, request):
        code = int(dut.ctle_o.value)
        offset = to_signed(int(dut.offset_o.value), 8)
        if not self.visits or self.visits[-1] != code:
            self.visits.append(code)
        even = (code + offset) % 2 == 0
        if self.passes(code, offset):
            return (8, 3, 1032, 1032) if even else (2, 8, 1032, 1032)
        return (9, 0, 1032, 1032) if even else (0, 9, 1032, 1032)


@cocotb.test()
async def noisy_windows_count_to_the_open_limit(dut):
    dut._log.info("ctle_search: 8 errors of a slicer count as open and 9 as closed, either slicer")
    plant = NoisyPlant(shifted_eyes(4, 0, WIDTHS))
    windows = await search(dut, plant)
    await check_kept(dut, plant, windows, 8, 0)


@cocotb.test()
async def no_open_eye_at_any_code(dut):
    dut._log.info("ctle_search: every code closed")
    plant = CtlePlant([None] * 16)
    await search(dut, plant)
    assert int(dut.no_eye_o.value) == 1


@cocotb.test()
async def kept_eye_past_the_offset_range_is_a_rail(dut):
    dut._log.info("ctle_search: the widest eye runs past offset code 127")
    eyes = shifted_eyes(2, 100, [20] * 16)
    eyes[10] = (90, 127)
    plant = CtlePlant(eyes)
    await search(dut, plant, start_offset=100)
    assert int(dut.ctle_o.value) == 10 and int(dut.rail_o.value) == 1 and int(dut.no_eye_o.value) == 0
    assert await read_edges(dut, 10) == (127, 90)


@cocotb.test()
async def kept_eye_past_the_reach_is_a_rail(dut):
    dut._log.info("ctle_search: the widest eye runs more than 32 codes below its start")
    eyes = shifted_eyes(0, 0, [20] * 16)
    eyes[9] = (-60, 12)
    plant = CtlePlant(eyes)
    await search(dut, plant, start_offset=0)
    assert int(dut.ctle_o.value) == 9 and int(dut.rail_o.value) == 1 and int(dut.no_eye_o.value) == 0
    assert await read_edges(dut, 9) == (12, -31)


class ContourPlant(CtlePlant):
    """Eyes at the 4e-3 contour, each holding an error-free eye: windows inside the error-free eye hold no error,
    those between the two contours a few errors, and those outside 9 of slicer E."""

    def __init__(self, eyes, clean_eyes):
        super().__init__(eyes)
        self.clean_eyes = clean_eyes

    def clean(self, code, offset):
        eye = self.clean_eyes[code]
        return eye is not None and eye[0] <= offset <= eye[1]

    def answer(self, dut, request):
        code = int(dut.ctle_o.value)
        offset = to_signed(int(dut.offset_o.value), 8)
        if not self.visits or self.visits[-1] != code:
            self.visits.append(code)
        if self.clean(code, offset):
            return 0, 0, 1032, 1032
        if self.passes(code, offset):
            return 3, 1, 1032, 1032
        return 9, 0, 1032, 1032


def contour_eyes(pairs):
    eyes, clean_eyes = [None] * 16, [None] * 16
    for code, (eye, clean_eye) in pairs.items():
        eyes[code], clean_eyes[code] = eye, clean_eye
    return eyes, clean_eyes


@cocotb.test()
async def quieter_finalist_wins_at_the_target_rate(dut):
    dut._log.info("ctle_search: code 8 opens widest at 4e-3 but its error-free eye lies 3 codes inside it; code 9, "
                  "one code narrower, lies 1 code inside and is kept")
    eyes, clean_eyes = contour_eyes({
        6: ((-7, 7), (-7, 7)),
        7: ((-9, 9), (-8, 8)),
        8: ((-10, 10), (-7, 7)),
        9: ((-10, 9), (-9, 8)),
        10: ((-8, 8), (-8, 8)),
        11: ((-6, 6), (-6, 6))})
    plant = ContourPlant(eyes, clean_eyes)
    windows = await search(dut, plant)
    await check_kept(dut, plant, windows, 8, 0)
    assert int(dut.ctle_o.value) == 9, "the quieter finalist was not kept"


@cocotb.test()
async def quieter_code_outside_the_finalists_is_not_probed(dut):
    dut._log.info("ctle_search: code 11's error-free eye fills its 4e-3 eye, but codes 8 and 9 open wider at 4e-3, "
                  "so it gets no zero-error probes and code 9 is kept")
    eyes, clean_eyes = contour_eyes({
        8: ((-10, 10), (-8, 8)),
        9: ((-10, 9), (-9, 9)),
        10: ((-9, 9), (-7, 7)),
        11: ((-8, 8), (-8, 8))})
    plant = ContourPlant(eyes, clean_eyes)
    windows = await search(dut, plant)
    await check_kept(dut, plant, windows, 8, 0)
    assert int(dut.ctle_o.value) == 9, f"kept code {int(dut.ctle_o.value)}, the finalists' best is 9"


@cocotb.test()
async def the_wider_finalist_wins_when_the_gaps_agree(dut):
    dut._log.info("ctle_search: every finalist's error-free eye lies 2 codes inside its 4e-3 eye on each side, so "
                  "the widest at 4e-3 is kept")
    eyes, clean_eyes = contour_eyes({
        7: ((-9, 9), (-7, 7)),
        8: ((-9, 10), (-7, 8)),
        9: ((-10, 10), (-8, 8)),
        10: ((-8, 8), (-6, 6))})
    plant = ContourPlant(eyes, clean_eyes)
    windows = await search(dut, plant)
    await check_kept(dut, plant, windows, 8, 0)
    assert int(dut.ctle_o.value) == 9
