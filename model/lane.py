"""Bit-by-bit model of the Kauri lane."""
import math

import numpy as np
from numba import njit
from scipy import signal

from model.noise import chain_noise_rms, filtered_input_gain
from model.rational import Rational
from model.stimulus import DATA_START, EDGE, UI, pattern_period

SAMPLES_PER_UI = 32
CLOCK_PERIOD = 2 * UI
WORD_CYCLES = 8
NOISE_BANDWIDTH = 12e9
HISTORY = 1 << 17
BLOCK = 64
SAMPLES_PER_CYCLE = 2 * SAMPLES_PER_UI

# Lines of a d16 word in age order: (slicer, CK cycle of the word). E samples on CK rising and O on the CKB rising
# that follows, and the trees put each E bit ahead of the O bit after it.
BIT_MAP = [("even" if line % 2 == 0 else "odd", line // 2) for line in range(16)]

CODE_RANGES = {
    "meandac": (0, 511),
    "offset": (-128, 127),
    "autozero": (0, 1),
    "trim_even": (-128, 127),
    "trim_odd": (-128, 127),
    "ctle": (0, 15),
    "delay": (0, 63),
}


class ModelError(Exception):
    """A request the model cannot serve."""


# Chain

# Numba's numpy error model leaves out the zero-division checks of the inner loops, none of whose divisors is zero
@njit(error_model="numpy")
def filter_step(section, value):
    """One sample through a discretised rational: section is (a, b0, b1, c, d, state, last).

    A real pole's state stays real, so it is stepped in real arithmetic, which gives the same bits faster."""
    a, b0, b1, c, direct, state, last = section
    output = direct * value
    before = last[0]
    for k in range(a.shape[0]):
        pole = a[k]
        if pole.imag == 0.0:
            real = pole.real * state[k].real + b0[k].real * before + b1[k].real * value
            state[k] = real
            output += c[k].real * real
        else:
            state[k] = pole * state[k] + b0[k] * before + b1[k] * value
            output += (c[k] * state[k]).real
    last[0] = value
    return output


@njit(error_model="numpy")
def curve(table, value):
    """A static curve on a uniform grid: table is (first x, x step, y values), held at its ends."""
    first, spacing, values = table
    position = (value - first) / spacing
    if position <= 0.0:
        return values[0]
    if position >= values.shape[0] - 1:
        return values[values.shape[0] - 1]
    index = int(position)
    fraction = position - index
    return values[index] + (values[index + 1] - values[index]) * fraction


@njit(error_model="numpy")
def run_chain(first_sample, count, step, data_start, edge, levels, first_bit, idle, noise, noise_filter, tia_offset,
              dac_current, ctle_offset, la_input, ctle_share, weight, detector, tia_low, tia_high, ctle, first_stage,
              second_stage, first_curve, second_curve, tap, output):
    """Photocurrent to slicer input, one sample at a time, at sample times (first_sample + n) * step.

    The chain is i_pad = D(s) i_photo; v_tia = Zt(s) (i_pad + N(s) white + i_tia_offset - i_dac);
    v_ctle = C(s) (v_tia + v_ctle1_offset) k; v_la = v_ctle + v_offset_dac + v_la_offset;
    v_middle = F1(s) g1(v_la); v_slicer = F2(s) g2(v_middle). k, the share of CTLE1's output that reaches CTLE2,
    is 1, or the autozero switch's leak while it is on. Explicit delays are left to the caller. The output is
    v_slicer, or v_la with tap set.
    """
    for n in range(count):
        moment = (first_sample + n) * step
        position = (moment - data_start) / UI
        bit = math.floor(position)
        if bit < 0:
            current = idle
        else:
            index = bit - first_bit
            if index < 0 or index >= levels.shape[0]:
                raise IndexError("the bit levels do not cover the chunk")
            present = levels[index]
            before = idle if bit == 0 else levels[index - 1]
            rise = (position - bit) * UI / edge
            current = present if rise >= 1.0 else before + (present - before) * rise

        pad = filter_step(detector, current)
        into = pad + filter_step(noise_filter, noise[n]) + tia_offset - dac_current
        if weight <= 0.0:
            tia = filter_step(tia_low, into)
        elif weight >= 1.0:
            tia = filter_step(tia_high, into)
        else:
            tia = (1.0 - weight) * filter_step(tia_low, into) + weight * filter_step(tia_high, into)
        equalised = filter_step(ctle, tia + ctle_offset)
        la = la_input + ctle_share * equalised
        middle = filter_step(first_stage, curve(first_curve, la))
        slicer = filter_step(second_stage, curve(second_curve, middle))
        output[n] = la if tap else slicer


@njit(error_model="numpy")
def slice_words(history, origin, first_cycle, count, instants, jitter, noise, thresholds, resolvable, coins,
                samples_per_cycle):
    """Pack E and O decisions into d16 words: bit 2j is E at the word's j-th CK cycle, bit 2j + 1 the O after it.

    instants holds the E and O sampling instants of cycle 0 in samples, as positions in the history less origin;
    jitter and noise hold one draw a decision (in samples and volts), coins one uniform draw a decision for an input
    too small to resolve."""
    words = np.zeros(count, dtype=np.uint16)
    for word in range(count):
        for cycle in range(8):
            for side in range(2):
                draw = (word * 8 + cycle) * 2 + side
                position = (first_cycle + word * 8 + cycle) * samples_per_cycle + instants[side] + jitter[draw] - origin
                index = int(math.floor(position))
                fraction = position - index
                value = history[index] + (history[index + 1] - history[index]) * fraction
                margin = value - thresholds[side] + noise[draw]
                if abs(margin) < resolvable:
                    decided = coins[draw] < 0.5
                else:
                    decided = margin > 0.0
                if decided:
                    # line 2j + side of the word, as BIT_MAP gives it
                    words[word] |= np.uint16(1 << (2 * cycle + side))
    return words


def section(rational, step):
    """A discretised rational with zero state, as run_chain takes it."""
    a, b0, b1, c, direct = rational.discrete(step)
    return (a.astype(np.complex128), b0.astype(np.complex128), b1.astype(np.complex128), c.astype(np.complex128),
            float(direct), np.zeros(len(a), dtype=np.complex128), np.zeros(1))


def settle(part, value):
    """Set a section's state to its steady state for a constant input, and return its output."""
    a, b0, b1, c, direct, state, last = part
    state[:] = (b0 + b1) * value / (1 - a)
    last[0] = value
    return direct * value + float(np.sum((c * state).real))


def uniform_table(points, count=2001):
    """A curve resampled on a uniform grid over its own range."""
    grid = np.linspace(points.x[0], points.x[-1], count)
    return (float(grid[0]), float(grid[1] - grid[0]), np.interp(grid, points.x, points.y))


def butterworth(order, corner):
    """An analog Butterworth low-pass of unit DC gain as poles and residues."""
    zeros, poles, gain = signal.butter(order, 2 * np.pi * corner, analog=True, output="zpk")
    residues, poles_found, _ = signal.residue(np.atleast_1d(gain), np.poly(poles))
    keep = poles_found.imag >= 0
    return Rational(poles_found[keep], residues[keep], 0.0, 0.0, "noise")


# Clock and codes

def clock_phases(parameters, delay):
    """CK and CKB rising edges at the slicer pins for a delay code, as delays from the bench clock's edges."""
    rise = np.interp(delay, parameters.clock_code, parameters.clock_rise)
    complement = np.interp(delay, parameters.clock_code, parameters.clock_complement_rise)
    # the O edge that follows each E edge
    complement = rise + (complement - rise) % CLOCK_PERIOD
    return float(rise), float(complement)


def offset_dac_voltage(parameters, code):
    """Voltage that the offset DAC adds at the LA's input, with the systematic offset there at code 0."""
    return float(np.interp(code, parameters.offset_code, parameters.offset_voltage))


def check_code(name, value):
    if name not in CODE_RANGES:
        raise ModelError(f"unknown code {name}")
    low, high = CODE_RANGES[name]
    if int(value) != value or not low <= int(value) <= high:
        raise ModelError(f"code {name} = {value} is outside {low} to {high}")
    return int(value)


class LaneModel:
    """The lane at one corner, driven by codes and photocurrent, giving the d16 words that the RTL receives.

    Offsets are where they arise: the TIA's as a current at its input (positive gives more ones), CTLE1's at the
    CTLE's input and the LA's at its input (positive gives more ones), and each slicer's as its threshold (positive
    gives fewer ones).
    """

    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        self.step = UI / SAMPLES_PER_UI
        self.random = np.random.default_rng(seed)
        self.detector = section(parameters.detector, self.step)
        self.tia = [section(part, self.step) for part in parameters.tia]
        self.ctle = [section(part, self.step) for part in parameters.ctle]
        self.first_stage = section(parameters.la_first, self.step)
        self.second_stage = section(parameters.la_second_limiting, self.step)
        self.first_curve = uniform_table(parameters.la_first_curve)
        self.second_curve = uniform_table(parameters.la_second_curve)

        # input noise, white to 12 GHz: white samples through a Butterworth of order 6, scaled to the rms asked for
        self.noise_filter = section(butterworth(6, NOISE_BANDWIDTH), self.step)
        impulse = np.zeros(8192)
        probe = section(butterworth(6, NOISE_BANDWIDTH), self.step)
        for index in range(len(impulse)):
            impulse[index] = filter_step(probe, 1.0 if index == 0 else 0.0)
        self.noise_gain = float(np.sqrt(np.sum(impulse ** 2)))
        self.derived = None

        self.codes = {"meandac": 0, "offset": 0, "autozero": 0, "trim_even": 0, "trim_odd": 0, "ctle": 0,
                      "delay": 0}
        self.input = {"mean_ua": 150.0, "swing_uapp": 200.0, "light": True, "pattern": "prbs7",
                      "inverted": False, "data_phase_ui": 0.0, "before_data": "zero"}
        self.offsets = {"tia_ua": 0.0, "ctle1_mv": 0.0, "la_input_mv": 0.0, "slicer_even_mv": 0.0,
                        "slicer_odd_mv": 0.0}
        # input noise None follows the whole chain's noise at the code set
        self.noise = {"input_ua": None, "jitter_ps": 1.0, "slicer_mv": parameters.slicer_noise * 1e3}
        self.chain_inputs = {}
        self.period = pattern_period("prbs7")
        self.pattern_offset = 0
        self.levels = np.zeros(0)
        self.first_bit = 0
        self.sample = 0
        self.history = np.zeros(HISTORY)
        self.history_start = 0
        self.word = 0
        self.first_cycle = None
        self.ctle_code = None

    # Settings

    def set_codes(self, **codes):
        """Set any of meandac, offset, autozero, trim_even, trim_odd, ctle and delay; they act from the next word."""
        for name, value in codes.items():
            self.codes[name] = check_code(name, int(value))
        self.derived = None

    def set_input(self, mean_ua=None, swing_uapp=None, light=None, pattern=None, inverted=None, data_phase_ui=None,
                  before_data=None):
        """Set the photocurrent; data_phase_ui = 0 is the transistor lane's timing, positive delays the data.

        before_data is the level held before the first bit: "zero", as the block benches' data path transient
        holds it, or "mean", as the transistor lane does."""
        updates = {"mean_ua": mean_ua, "swing_uapp": swing_uapp, "light": light, "pattern": pattern,
                   "inverted": inverted, "data_phase_ui": data_phase_ui, "before_data": before_data}
        if before_data is not None and before_data not in ("mean", "zero"):
            raise ModelError(f"the level before the data is mean or zero, not {before_data}")
        for name, value in updates.items():
            if value is not None:
                self.input[name] = value
        self.derived = None
        if self.input["swing_uapp"] < 0 or self.input["mean_ua"] - self.input["swing_uapp"] / 2 < 0:
            raise ModelError("a zero below no light is not a photocurrent")
        if pattern is not None:
            self.period = pattern_period(pattern)
            self.pattern_offset = 0

    def set_offsets(self, tia_ua=None, ctle1_mv=None, la_input_mv=None, slicer_even_mv=None, slicer_odd_mv=None):
        """Set the offsets of the stages where they arise."""
        updates = {"tia_ua": tia_ua, "ctle1_mv": ctle1_mv, "la_input_mv": la_input_mv,
                   "slicer_even_mv": slicer_even_mv, "slicer_odd_mv": slicer_odd_mv}
        for name, value in updates.items():
            if value is not None:
                self.offsets[name] = float(value)
        self.derived = None

    def set_noise(self, input_ua=None, jitter_ps=None, slicer_mv=None):
        """Set the input noise (rms, white to 12 GHz) in place of the whole chain's, the clock jitter (rms) and the
        slicer noise (rms)."""
        for name, value in (("input_ua", input_ua), ("jitter_ps", jitter_ps), ("slicer_mv", slicer_mv)):
            if value is not None:
                if value < 0:
                    raise ModelError(f"{name} cannot be negative")
                self.noise[name] = float(value)

    def slip(self, bits):
        """From the next bit sent on, the received stream loses bits (bits > 0) or repeats them (bits < 0)."""
        self.pattern_offset += int(bits)

    # Chain

    def input_noise_ua(self):
        """rms of the white input current that the chain draws: the one set, or the one that gives the whole chain's
        measured noise at the LA's input at the present CTLE code and mean.

        The chain's noise enters as one white current at the pad through the Butterworth, scaled so that its rms at
        the LA's input equals the chain's. A decision sees only the sample's variance, so the spectrum's shape
        matters little. With the autozero switch on, the model scales this noise by the switch's leak, whereas the
        noise of CTLE2, CTLE3 and the offset DAC would stay."""
        if self.noise["input_ua"] is not None:
            return self.noise["input_ua"]
        key = (self.codes["ctle"], self.mean_weight())
        if key not in self.chain_inputs:
            gain = filtered_input_gain(self.parameters, key[0], key[1], 6, NOISE_BANDWIDTH)
            self.chain_inputs[key] = chain_noise_rms(self.parameters, key[0]) / gain * 1e6
        return self.chain_inputs[key]

    def mean_weight(self):
        low, high = self.parameters.tia_mean
        return min(max((self.input["mean_ua"] * 1e-6 - low) / (high - low), 0.0), 1.0)

    def settings(self):
        """Quantities that follow from the codes, input and offsets, kept until one of them changes."""
        if self.derived is None:
            parameters = self.parameters
            weight = self.mean_weight()
            tia_delay = (1 - weight) * parameters.tia[0].delay + weight * parameters.tia[1].delay
            rise, complement = clock_phases(parameters, self.codes["delay"])
            delay = (parameters.detector.delay + tia_delay + parameters.ctle[self.codes["ctle"]].delay
                     + parameters.la_first.delay + parameters.la_second_limiting.delay + parameters.delay_correction)
            # sampling instants of cycle 0 in samples of the chain, which runs ahead of the slicers by its delay
            instants = (np.array([rise, complement]) + parameters.aperture - delay) / self.step
            self.derived = {
                "weight": weight,
                "delay": delay,
                "dac": self.dac_current(),
                "la": self.la_input(),
                "rise": rise,
                "complement": complement,
                "resolvable": 1e-3 * math.exp(-(UI - parameters.resolve_time) / parameters.resolve_tau),
                "instants": instants,
                "earliest": float(instants.min()),
                "latest": float(instants.max()),
                "thresholds": np.array([self.threshold(self.codes["trim_even"], self.offsets["slicer_even_mv"]),
                                        self.threshold(self.codes["trim_odd"], self.offsets["slicer_odd_mv"])]),
            }
        return self.derived

    def data_start(self):
        return DATA_START + self.input["data_phase_ui"] * UI

    def level_of(self, bits):
        """Photocurrent of each bit."""
        if not self.input["light"]:
            return np.zeros(len(bits))
        mean = self.input["mean_ua"] * 1e-6
        half = self.input["swing_uapp"] * 0.5e-6
        return np.where(bits ^ bool(self.input["inverted"]), mean + half, mean - half)

    def idle_level(self):
        """Photocurrent before the first bit."""
        if not self.input["light"]:
            return 0.0
        if self.input["before_data"] == "mean":
            return self.input["mean_ua"] * 1e-6
        return (self.input["mean_ua"] - self.input["swing_uapp"] / 2) * 1e-6

    def ensure_levels(self, first_bit, last_bit):
        """Hold the bit levels from first_bit to last_bit, extending them with the pattern as it stands."""
        have = self.first_bit + len(self.levels)
        if last_bit >= have:
            indices = np.arange(have, last_bit + 1)
            bits = self.period[(indices + self.pattern_offset) % len(self.period)].astype(bool)
            self.levels = np.concatenate([self.levels, self.level_of(bits)])
        # drop the levels before the one that the chunk's first edge starts from
        drop = first_bit - 1 - self.first_bit
        if drop > 4096:
            self.levels = self.levels[drop:]
            self.first_bit += drop

    def dac_current(self):
        return float(np.interp(self.codes["meandac"], np.arange(len(self.parameters.meandac_current)),
                               self.parameters.meandac_current))

    def ctle_share(self):
        """Share of CTLE1's output at CTLE2's input: the autozero switch's leak while it is on. CTLE2 and CTLE3 are
        linear here, so the share scales the CTLE's output."""
        return self.parameters.autozero_leak if self.codes["autozero"] else 1.0

    def la_input(self):
        return offset_dac_voltage(self.parameters, self.codes["offset"]) + self.offsets["la_input_mv"] * 1e-3

    def use_ctle(self, into):
        """Switch the CTLE code; the new code's states start at the steady state of its present input."""
        code = self.codes["ctle"]
        if code != self.ctle_code:
            settle(self.ctle[code], into)
            self.ctle_code = code

    def start(self):
        """Put every state at its steady state for the idle photocurrent at the present codes."""
        weight = self.mean_weight()
        pad = settle(self.detector, self.idle_level())
        into = pad + self.offsets["tia_ua"] * 1e-6 - self.dac_current()
        tia = (1 - weight) * settle(self.tia[0], into) + weight * settle(self.tia[1], into)
        equaliser_input = tia + self.offsets["ctle1_mv"] * 1e-3
        self.ctle_code = self.codes["ctle"]
        equalised = settle(self.ctle[self.ctle_code], equaliser_input)
        la = self.la_input() + self.ctle_share() * equalised
        middle = settle(self.first_stage, float(np.interp(la, *self.table_points(self.first_curve))))
        settle(self.second_stage, float(np.interp(middle, *self.table_points(self.second_curve))))
        # the dividers count from CK's first edge, which comes once the clock path has let some periods pass
        self.first_cycle = self.parameters.clock_lost
        settle(self.noise_filter, 0.0)

    @staticmethod
    def table_points(table):
        first, spacing, values = table
        return first + spacing * np.arange(len(values)), values

    def advance(self, last_sample, noisy=True, tap=False):
        """Run the chain up to and including last_sample."""
        count = last_sample + 1 - self.sample
        if count <= 0:
            return
        settings = self.settings()
        step = self.step
        data_start = self.data_start()
        last_bit = math.floor(((last_sample + 1) * step - data_start) / UI) + 1
        first_bit = math.floor((self.sample * step - data_start) / UI)
        self.ensure_levels(max(first_bit, 0), max(last_bit, 0))
        input_ua = self.input_noise_ua() if noisy else 0.0
        if input_ua > 0:
            noise = self.random.standard_normal(count) * (input_ua * 1e-6 / self.noise_gain)
        else:
            noise = np.zeros(count)
        weight = settings["weight"]
        tia_input = self.offsets["ctle1_mv"] * 1e-3
        if self.codes["ctle"] != self.ctle_code:
            # the CTLE's present input, for the new code's steady state
            last_tia = (1 - weight) * self.output_of(self.tia[0]) + weight * self.output_of(self.tia[1])
            self.use_ctle(last_tia + tia_input)
        output = np.empty(count)
        run_chain(self.sample, count, step, data_start, EDGE, self.levels, self.first_bit, self.idle_level(), noise,
                  self.noise_filter, self.offsets["tia_ua"] * 1e-6, settings["dac"], tia_input, settings["la"],
                  self.ctle_share(), weight, self.detector, self.tia[0], self.tia[1],
                  self.ctle[self.ctle_code], self.first_stage, self.second_stage, self.first_curve,
                  self.second_curve, tap, output)
        self.store(output)
        self.sample = last_sample + 1

    @staticmethod
    def output_of(part):
        a, b0, b1, c, direct, state, last = part
        return direct * last[0] + float(np.sum((c * state).real))

    def store(self, output):
        """Append to the history of slicer input samples, keeping the newest."""
        end = self.sample - self.history_start
        if end + len(output) > len(self.history):
            keep = min(end, len(self.history) // 4)
            self.history[:keep] = self.history[end - keep:end]
            self.history_start += end - keep
            end = keep
            if end + len(output) > len(self.history):
                self.history = np.concatenate([self.history[:end], np.zeros(len(output) + len(self.history))])
        self.history[end:end + len(output)] = output

    # Words

    def next_words(self, count):
        """The next count d16 words: bit 2j is E's j-th decision of the word and bit 2j + 1 the O decision after it."""
        if count < 1:
            raise ModelError("ask for one word or more")
        if self.first_cycle is None:
            self.start()
        if count <= BLOCK:
            return self.block(count)
        return np.concatenate([self.block(min(BLOCK, count - done)) for done in range(0, count, BLOCK)])

    def block(self, count):
        settings = self.settings()
        first = self.first_cycle + WORD_CYCLES * self.word
        draws = 2 * WORD_CYCLES * count
        jitter = self.random.standard_normal(draws) * (self.noise["jitter_ps"] * 1e-12 / self.step)
        noise = self.random.standard_normal(draws) * (self.noise["slicer_mv"] * 1e-3)
        coins = self.random.random(draws)
        reach = float(np.abs(jitter).max())
        last = (first + WORD_CYCLES * count - 1) * SAMPLES_PER_CYCLE + settings["latest"] + reach
        self.advance(int(math.ceil(last)) + 2)
        origin = self.history_start
        if (first * SAMPLES_PER_CYCLE + settings["earliest"] - reach - origin) < 0:
            raise ModelError("a sampling instant lies before the kept samples")
        words = slice_words(self.history, origin, first, count, settings["instants"], jitter, noise,
                            settings["thresholds"], settings["resolvable"], coins, float(SAMPLES_PER_CYCLE))
        self.word += count
        return words

    def threshold(self, trim, offset_mv):
        """Slicer threshold: its own offset and the one set, less the trim."""
        return self.parameters.slicer_offset + offset_mv * 1e-3 - trim * self.parameters.trim_lsb

    # Noiseless waveform

    def waveform(self, bits, stop, tap=False):
        """Slicer input (or with tap the LA's input) at every sample from the steady state to stop (bench time) for
        a given bit stream, with no noise; returns bench times and values."""
        self.sample = 0
        self.history_start = 0
        self.levels = self.level_of(np.asarray(bits, dtype=bool))
        self.first_bit = 0
        self.start()
        delay = self.settings()["delay"]
        if tap:
            delay -= self.parameters.la_first.delay + self.parameters.la_second_limiting.delay
        last = int(math.ceil((stop - delay) / self.step))
        if last + 1 > len(self.history):
            self.history = np.zeros(last + 2)
        last_bit = math.floor(((last + 1) * self.step - self.data_start()) / UI) + 1
        if last_bit >= len(bits):
            raise ModelError(f"the bit stream ends before {stop:.4g} s")
        self.advance(last, noisy=False, tap=tap)
        moments = np.arange(self.sample) * self.step + delay
        return moments, self.history[:self.sample].copy()
