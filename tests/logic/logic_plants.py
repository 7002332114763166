"""Small plants of known answer that answer the searches' windows."""
import math

from cocotb.triggers import FallingEdge

from logic_bench import to_signed

# Bits of one slicer in a 128-word and a 64-word window, and the ones among them in PRBS7
SLICER_BITS = 2048
SHORT_BITS = 1024
PATTERN_ONES = 1032

# Errors of a slicer that a 128-word window may hold and still count as open
OPEN_ERRORS = 8


def pattern_ones(bits):
    """Ones of PRBS7 among a slicer's bits of a window: 64 in every 127."""
    return round(bits * 64 / 127)


class Windows:
    """Answer each window that a search opens, a few cycles later, from a plant of its codes."""

    def __init__(self, dut, answer, latency=4):
        self.dut = dut
        self.answer = answer
        self.latency = latency
        self.requests = []
        self.gaps = []
        self.fresh = True

    def mark(self):
        """Forget the last window, so that the next start opens a new operation."""
        self.fresh = True

    def request(self):
        dut = self.dut
        entry = {}
        for name in ("win_short_o", "win_stop_o", "win_mask_o", "win_reseed_o"):
            if hasattr(dut, name):
                entry[name[4:-2]] = int(getattr(dut, name).value)
        return entry

    async def run(self):
        dut = self.dut
        countdown = None
        cycle = 0
        last_done = None
        dut.win_done_i.value = 0
        while True:
            await FallingEdge(dut.clk_i)
            cycle += 1
            dut.win_done_i.value = 0
            if countdown is not None:
                countdown -= 1
                if countdown == 0:
                    error_even, error_odd, ones_even, ones_odd = self.answer(dut, self.requests[-1])
                    dut.win_error_even_i.value = error_even
                    dut.win_error_odd_i.value = error_odd
                    if hasattr(dut, "win_ones_even_i"):
                        dut.win_ones_even_i.value = ones_even
                        dut.win_ones_odd_i.value = ones_odd
                    dut.win_done_i.value = 1
                    countdown = None
                    last_done = cycle
            if int(dut.win_start_o.value):
                if countdown is not None:
                    raise AssertionError("a window was opened while another counted")
                self.requests.append(self.request())
                if last_done is not None and not self.fresh:
                    self.gaps.append(cycle - last_done)
                self.fresh = False
                countdown = self.latency

    def count(self):
        return len(self.requests)


def data_window(shift, half_height, bits=SLICER_BITS):
    """Errors and ones of one slicer whose threshold sits shift from the eye's centre, in code steps."""
    ones = pattern_ones(bits)
    if abs(shift) < half_height:
        return 0, ones
    if shift >= half_height:
        return bits - ones, bits
    return ones, 0


def noise_window(shift, noise, bits=SLICER_BITS):
    """Ones of one slicer with its input shorted, so that only noise and offset decide."""
    share = 0.5 * (1.0 + math.erf(shift / (noise * math.sqrt(2.0))))
    return round(bits * share)


class ChainPlant:
    """Mean DAC, offset DAC and two slicer trims around an eye of known centre.

    Every code moves a slicer's threshold by one step per LSB: a higher trim or offset code gives more ones, a
    higher mean DAC code fewer, as in the lane. A slicer's shift from its eye's centre is zero when the mean DAC
    reads mean_centre, the offset offset_zero and its trim its own trim_centre.
    """

    def __init__(self, mean_centre=300, offset_zero=-37, trim_centres=(20, -20), half_heights=(50, 50),
                 noise=12.0, light=True):
        self.mean_centre = mean_centre
        self.offset_zero = offset_zero
        self.trim_centres = trim_centres
        self.half_heights = half_heights
        self.noise = noise
        self.light = light

    def shift(self, slicer, meandac, offset, trim, autozero=False):
        offset_part = (offset - self.offset_zero) + (trim - self.trim_centres[slicer])
        if autozero:
            return offset_part
        return offset_part + (self.mean_centre - meandac)

    def window(self, meandac, offset, trims, autozero, short=False):
        """Errors and ones of slicers E and O in a window of 128 words, or of 64 if short."""
        bits = SHORT_BITS if short else SLICER_BITS
        results = []
        for slicer in (0, 1):
            shift = self.shift(slicer, meandac, offset, trims[slicer], autozero)
            if not self.light:
                results.append((pattern_ones(bits), 0))
            elif autozero:
                results.append((bits // 2, noise_window(shift, self.noise, bits)))
            else:
                results.append(data_window(shift, self.half_heights[slicer], bits))
        (error_even, ones_even), (error_odd, ones_odd) = results
        return error_even, error_odd, ones_even, ones_odd

    def answer(self, dut, request):
        codes = read_cal_codes(dut)
        return self.window(codes["meandac"], codes["offset"], (codes["trim_even"], codes["trim_odd"]),
                           codes["autozero"], short=bool(request.get("short", 0)))


def read_cal_codes(dut):
    return {
        "meandac": int(dut.meandac_o.value),
        "offset": to_signed(int(dut.offset_o.value), 8),
        "autozero": bool(int(dut.autozero_o.value)),
        "trim_even": to_signed(int(dut.trim_even_o.value), 8),
        "trim_odd": to_signed(int(dut.trim_odd_o.value), 8),
    }
