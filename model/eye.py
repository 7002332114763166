"""Eye of the lane model: the bit-by-bit eye, the statistical eye and the BER estimate."""
import math

import numpy as np
from numba import njit
from scipy.special import log_ndtr, ndtr

from model.lane import CLOCK_PERIOD, LaneModel, clock_phases
from model.noise import chain_noise_rms, noise_shares  # noqa: F401
from model.stimulus import DATA_START, UI, prbs7

PREAMBLE_BITS = 64
PAYLOAD_BITS = 127


class EyeError(Exception):
    """An eye that cannot be measured."""


# Bit-by-bit eye, as the transistor lane measures it

def eye_profile(time, differential, bits, start, first, last, span=12, resolution=0.25e-12):
    """Lowest one and highest zero at each phase after each bit's start, over bits first to last - 1."""
    phases = np.arange(0.0, span * UI, resolution)
    payload = np.arange(first, last)
    moments = start + payload[:, None] * UI + phases[None, :]
    if moments.max() > time[-1] or moments.min() < time[0]:
        raise EyeError("the waveform does not cover the eye's bits")
    values = np.interp(moments, time, differential)
    ones = np.asarray(bits)[payload].astype(bool)
    if ones.all() or (~ones).all():
        raise EyeError("the payload holds only one level")
    return phases, values[ones].min(axis=0), values[~ones].max(axis=0)


def eye_figures(phases, lowest_one, highest_zero):
    """Eye height at the best phase, width at zero threshold, vertical centre and the centre phase of the width.

    The width's ends lie where the opening at zero threshold closes, interpolated between the profile's phases.
    """
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    height = float(opening[best])
    centre_level = float((lowest_one[best] + highest_zero[best]) / 2)
    step = phases[1] - phases[0]
    limit = int(round(UI / step))
    # margin of the zero threshold inside the eye: positive while both levels clear it
    margin = np.minimum(lowest_one, -highest_zero)
    if margin[best] <= 0 or height <= 0:
        return height, 0.0, centre_level, float(phases[best])
    # the contiguous open region around the best phase, at most one UI long
    left = best
    while left > 0 and margin[left - 1] > 0 and best - left < limit:
        left -= 1
    right = best
    while right < len(phases) - 1 and margin[right + 1] > 0 and right - left < limit:
        right += 1
    start = phases[left] - step / 2
    if left > 0 and margin[left - 1] <= 0:
        start = phases[left - 1] + step * margin[left - 1] / (margin[left - 1] - margin[left])
    stop = phases[right] + step / 2
    if right < len(phases) - 1 and margin[right + 1] <= 0:
        stop = phases[right] + step * margin[right] / (margin[right] - margin[right + 1])
    return height, min((stop - start) / UI, 1.0), centre_level, float((start + stop) / 2)


def wrap(offset):
    """An offset in UI wrapped to half a UI either side."""
    return (offset + 0.5) % 1.0 - 0.5


def lane_eye(parameters, codes, mean_ua=150.0, swing_uapp=200.0, first=PREAMBLE_BITS, last=None):
    """The model's eye at the slicer inputs for the transistor lane's stimulus, with no noise.

    Returns height, width, vertical centre, the E and O sampling instants (clock edge plus aperture) less the
    eye's centre, and the clock edges less the eye's centre, as benches/lane.py reports them."""
    last = first + PAYLOAD_BITS if last is None else last
    bits = prbs7(last + 40)
    model = LaneModel(parameters)
    model.set_codes(**codes)
    model.set_input(mean_ua=mean_ua, swing_uapp=swing_uapp, before_data="mean")
    stop = DATA_START + (last + 14) * UI
    time, values = model.waveform(bits, stop)
    phases, lowest_one, highest_zero = eye_profile(time, values, bits, DATA_START, first, last)
    height, width, centre_level, centre_phase = eye_figures(phases, lowest_one, highest_zero)
    rise, complement = clock_phases(parameters, codes.get("delay", 0))
    centre = DATA_START + centre_phase
    # O samples on CKB rising; the lane times its clock from CK falling, half a period after CK rising
    figures = {
        "eye_height_mv": height * 1e3,
        "eye_width_ui": width,
        "eye_centre_mv": centre_level * 1e3,
        "sampling_instant_even_ui": wrap((rise + parameters.aperture - centre) / UI),
        "sampling_instant_odd_ui": wrap((complement + parameters.aperture - centre) / UI),
        "clock_edge_even_ui": wrap((rise - centre) / UI),
        "clock_edge_odd_ui": wrap((rise + CLOCK_PERIOD / 2 - centre) / UI),
    }
    return figures, (phases, lowest_one, highest_zero), (time, values)


# Response and flatness

def pad_response(parameters, code, frequency, detector=True):
    """Small-signal response to the LA's output at a CTLE code, in ohms: from the photocurrent through the detector,
    or without it from the current into the pad."""
    response = (parameters.tia[0].response(frequency) * parameters.ctle[code].response(frequency)
                * la_gain(parameters) * parameters.la_first.response(frequency)
                * parameters.la_second.response(frequency))
    return response * parameters.detector.response(frequency) if detector else response


def flatness(parameters, code, low=0.1e9, high=8e9):
    """Half the peak-to-peak of the photocurrent-to-LA magnitude through the detector from low to high, in dB, so
    that the response is flat within plus or minus this."""
    frequency = np.logspace(np.log10(low), np.log10(high), 400)
    magnitude = 20 * np.log10(np.abs(pad_response(parameters, code, frequency)))
    return float((magnitude.max() - magnitude.min()) / 2), frequency, magnitude


def flatness_pp(parameters, code, low=0.1e9, high=8e9):
    """The whole peak-to-peak of the same magnitude, in dB."""
    ripple, _, _ = flatness(parameters, code, low, high)
    return 2 * ripple


# Statistical eye

def la_gain(parameters):
    """Small-signal DC gain of the LA about its balanced point."""
    middle = float(parameters.la_first_curve(0.0))
    return parameters.la_first_curve.slope_at(0.0) * parameters.la_second_curve.slope_at(middle)


def la_group_delay(parameters, low=1e9, high=4e9):
    """Mean group delay of the LA's small-signal response over a band, with its explicit delays."""
    frequency = np.linspace(low, high, 50)
    phase = np.unwrap(np.angle(parameters.la_first.response(frequency) * parameters.la_second.response(frequency)))
    return float(-np.mean(np.gradient(phase, 2 * np.pi * frequency)))


def la_input_threshold(parameters, threshold):
    """The LA input nearest zero at which its static output crosses a slicer threshold."""
    grid = np.linspace(-0.05, 0.05, 10001)
    difference = parameters.la_second_curve(parameters.la_first_curve(grid)) - threshold
    crossing = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if len(crossing) == 0:
        raise EyeError(f"the LA's output never reaches the threshold {threshold * 1e3:.1f} mV")
    index = crossing[np.argmin(np.abs(grid[crossing]))]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return float(grid[index] + fraction * (grid[index + 1] - grid[index]))


def la_input_pulse(parameters, codes, swing_uapp, mean_ua=150.0, cursors=256):
    """Response at the LA's input to one bit of the swing, against time from the bit's start at the photocurrent,
    and the level with every bit a zero."""
    model = LaneModel(parameters)
    model.set_codes(**codes)
    model.set_input(mean_ua=mean_ua, swing_uapp=swing_uapp)
    zeros = np.zeros(cursors + 64, dtype=np.uint8)
    single = zeros.copy()
    single[16] = 1
    stop = DATA_START + (cursors + 32) * UI
    time, baseline = model.waveform(zeros, stop, tap=True)
    _, response = model.waveform(single, stop, tap=True)
    return time - (DATA_START + 16 * UI), response - baseline, baseline


def chain_noise(parameters, code, density, high=12e9, at_la_input=False):
    """rms of an input current noise of one-sided density(f) in A/rtHz up to high, at the LA's output with the LA
    linear, or at its input."""
    frequency = np.logspace(6, np.log10(high), 2000)
    response = pad_response(parameters, code, frequency, detector=False)
    if at_la_input:
        response = response / (la_gain(parameters) * parameters.la_first.response(frequency)
                               * parameters.la_second.response(frequency))
    return float(np.sqrt(np.trapezoid(density(frequency) ** 2 * np.abs(response) ** 2, frequency)))


@njit(error_model="numpy")
def add_cursors(probability, shifts):
    """Mix a distribution on a grid with itself moved by each shift (in cells, split between the two nearest
    cells), half and half, one shift after another."""
    size = probability.shape[0]
    for shift in shifts:
        whole = math.floor(shift)
        fraction = shift - whole
        moved = np.zeros(size)
        for index in range(size):
            value = probability[index]
            if value == 0.0:
                continue
            target = index + whole
            if 0 <= target < size:
                moved[target] += (1 - fraction) * value
            if 0 <= target + 1 < size:
                moved[target + 1] += fraction * value
        probability = 0.5 * probability + 0.5 * moved
    return probability


def isi_distribution(cursors, spacing):
    """Probability of each voltage on a grid for the sum of independent cursors, each there with half a chance."""
    zero = int(np.ceil(np.sum(np.abs(cursors)) / spacing)) + 1
    size = 2 * zero + 1
    grid = spacing * (np.arange(size) - zero)
    probability = np.zeros(size)
    probability[zero] = 1.0
    return grid, add_cursors(probability, np.asarray(cursors, dtype=float) / spacing)


def log_error_rate(levels, probability, threshold, sigma, one):
    """log of the chance that a bit at these levels lands on the wrong side of the threshold."""
    keep = probability > 0
    distance = (levels[keep] - threshold) if one else (threshold - levels[keep])
    terms = np.log(probability[keep]) + log_ndtr(-distance / sigma)
    peak = terms.max()
    return peak + np.log(np.sum(np.exp(terms - peak)))


def log_statistical_ber(main, cursors, level, threshold, sigma, spacing):
    """Natural log of the error rate of random data: a one is level + main, a zero level, each plus the ISI of
    independent equiprobable bits on the cursors and Gaussian noise of sigma, decided against threshold."""
    grid, probability = isi_distribution(np.asarray(cursors, dtype=float), spacing)
    grid = grid + level
    one = log_error_rate(grid + main, probability, threshold, sigma, True)
    zero = log_error_rate(grid, probability, threshold, sigma, False)
    return np.logaddexp(one, zero) - np.log(2)


def la_input_sigma(parameters, code, noise_density=None):
    """rms noise at the LA's input at a CTLE code: the whole chain's measured noise, or an input noise (one-sided
    density in A/rtHz, a function of frequency) through the chain, with the slicer's own divided by the LA's
    gain."""
    if noise_density is None:
        chain = chain_noise_rms(parameters, code)
    else:
        chain = chain_noise(parameters, code, noise_density, at_la_input=True)
    return math.hypot(chain, parameters.slicer_noise / la_gain(parameters))


def ber_estimate(parameters, codes, swing_uapp, noise_density=None, jitter=1e-12, mean_ua=150.0, cursors=256,
                 spacing=None, best=False):
    """log10 of the estimated BER of random data at the E slicer's sampling instant and threshold.

    The LA limits, so it keeps the sign of its input and squares up what its own bandwidth would smear: the
    decision is taken at the LA's input, an LA group delay before the slicer samples, against the slicer's
    threshold referred there. Noise is the whole chain's measured noise at the LA's input, or with noise_density
    that input noise through the chain, and the slicer's own divided by the LA's gain; jitter (rms) is averaged
    over a Gaussian of the sampling instant. With best, the phase and threshold are the best ones instead."""
    time, pulse, baseline = la_input_pulse(parameters, codes, swing_uapp, mean_ua, cursors)
    sigma = la_input_sigma(parameters, codes["ctle"], noise_density)
    level = float(baseline[-1])
    spacing = sigma / 100 if spacing is None else spacing
    rise, _ = clock_phases(parameters, codes.get("delay", 0))

    # the bit that a sampling instant decides is the one whose pulse is largest there
    instant = (rise + parameters.aperture - la_group_delay(parameters) - DATA_START) % UI
    candidates = instant + UI * np.arange(0, 24)
    phase = float(candidates[np.argmax(np.interp(candidates, time, pulse))])

    def log_ber(moment, threshold):
        samples = np.interp(moment + UI * np.arange(-8, cursors), time, pulse, left=0.0)
        return log_statistical_ber(samples[8], np.delete(samples, 8), level, threshold, sigma, spacing)

    def with_jitter(moment, threshold):
        if jitter <= 0:
            return log_ber(moment, threshold)
        nodes, weights = np.polynomial.hermite_e.hermegauss(9)
        terms = [np.log(weight / np.sqrt(2 * np.pi)) + log_ber(moment + jitter * node, threshold)
                 for node, weight in zip(nodes, weights)]
        return float(np.logaddexp.reduce(terms))

    if best:
        peak = float(np.max(pulse))
        value = min(with_jitter(moment, threshold)
                    for moment in phase + np.linspace(-UI / 2, UI / 2, 17)
                    for threshold in level + peak * np.linspace(0.3, 0.7, 9))
    else:
        threshold = parameters.slicer_offset - codes.get("trim_even", 0) * parameters.trim_lsb
        value = with_jitter(phase, la_input_threshold(parameters, threshold))
    return value / np.log(10)


def sensitivity_uapp(parameters, codes, rate=1e-12, jitter=1e-12, mean_ua=150.0, low=1.0, steps=24):
    """The swing (uApp) at which the estimated BER at the codes reaches rate, by bisection on the swing, with the
    whole chain's noise; inf if the largest swing that the mean allows does not reach it."""
    target = math.log10(rate)
    high = 2 * mean_ua
    if ber_estimate(parameters, codes, high, jitter=jitter, mean_ua=mean_ua) > target:
        return math.inf
    if ber_estimate(parameters, codes, low, jitter=jitter, mean_ua=mean_ua) <= target:
        raise EyeError(f"the BER estimate reaches {rate:g} at {low:g} uApp already")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if ber_estimate(parameters, codes, middle, jitter=jitter, mean_ua=mean_ua) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Statistical eye's opening at a rate

def gaussian_kernel(sigma, spacing, reach=9.0):
    """Probability of a Gaussian of sigma in each cell of a grid, within reach sigma each side."""
    half = int(np.ceil(reach * sigma / spacing))
    edges = spacing * (np.arange(-half, half + 2) - 0.5)
    return np.diff(ndtr(edges / sigma))


def tail_level(values, masses, sigma, rate, spacing, lower):
    """The level that samples fall below (lower) or rise above with chance rate, for discrete values with their
    masses plus Gaussian noise of sigma."""
    values = np.asarray(values, dtype=float)
    masses = np.asarray(masses, dtype=float)
    kernel = gaussian_kernel(sigma, spacing)
    half = (len(kernel) - 1) // 2
    # deposit each value on the grid, split between its two nearest cells
    start = values.min()
    position = (values - start) / spacing
    whole = np.floor(position).astype(int)
    fraction = position - whole
    grid = np.zeros(whole.max() + 2)
    np.add.at(grid, whole, (1 - fraction) * masses)
    np.add.at(grid, whole + 1, fraction * masses)
    noisy = np.convolve(grid, kernel)
    # each cell's tail runs to its far edge: the upper edge for the lower tail, the lower edge for the upper one
    levels = start + spacing * (np.arange(len(noisy)) - half + (0.5 if lower else -0.5))
    tail = np.cumsum(noisy) if lower else np.cumsum(noisy[::-1])[::-1]
    reached = tail >= rate
    if reached.all() or not reached.any():
        raise EyeError(f"the distribution does not reach a tail of {rate:g} inside its grid")
    if lower:
        second = int(np.argmax(reached))
        first = second - 1
    else:
        first = len(reached) - 1 - int(np.argmax(reached[::-1]))
        second = first + 1
    # interpolate the log of the tail between the cells on either side of the rate
    logs = np.log(tail[[first, second]])
    share = (np.log(rate) - logs[0]) / (logs[1] - logs[0])
    return float(levels[first] + share * (levels[second] - levels[first]))


def jitter_nodes(jitter):
    """Gauss-Hermite nodes (in units of the rms) and weights for averaging over a Gaussian jitter."""
    if jitter <= 0:
        return np.zeros(1), np.ones(1)
    nodes, weights = np.polynomial.hermite_e.hermegauss(9)
    return nodes, weights / np.sum(weights)


def statistical_opening(time, pulse, level, sigma, jitter, rate, phases, cursors=256):
    """Vertical opening at a rate at each sampling phase, and the largest: the level that the ones fall below with
    chance rate less the level that the zeros rise above with chance rate, with the ISI of random bits, Gaussian
    noise of sigma and Gaussian jitter (rms) of the instant. Negative for a closed eye."""
    spacing = sigma / 16
    nodes, weights = jitter_nodes(jitter)
    openings = []
    for phase in phases:
        ones, zeros, masses = [], [], []
        for node, weight in zip(nodes, weights):
            samples = np.interp(phase + jitter * node + UI * np.arange(-8, cursors), time, pulse, left=0.0)
            grid, probability = isi_distribution(np.delete(samples, 8), spacing)
            keep = probability > 0
            ones.append(level + samples[8] + grid[keep])
            zeros.append(level + grid[keep])
            masses.append(weight * probability[keep])
        masses = np.concatenate(masses)
        openings.append(tail_level(np.concatenate(ones), masses, sigma, rate, spacing, lower=True)
                        - tail_level(np.concatenate(zeros), masses, sigma, rate, spacing, lower=False))
    return float(max(openings)), np.array(openings)


def best_opening(time, pulse, level, sigma, jitter, rate, cursors=256):
    """Largest opening at a rate over the phases of one UI about the pulse's peak. The phase is found without jitter
    on steps of UI/16, then the opening with jitter is taken there and a step either side, as 1 ps of jitter
    moves the best phase far less than a step."""
    peak = float(time[np.argmax(pulse)])
    phases = peak + np.linspace(-UI / 2, UI / 2, 17)
    _, coarse = statistical_opening(time, pulse, level, sigma, 0.0, rate, phases, cursors)
    best = phases[int(np.argmax(coarse))]
    if jitter <= 0:
        return float(coarse.max())
    opening, _ = statistical_opening(time, pulse, level, sigma, jitter, rate, best + UI / 32 * np.arange(-1, 2),
                                     cursors)
    return opening


def code_openings(parameters, codes, swing_uapp=200.0, rate=1e-12, jitter=1e-12, mean_ua=150.0, cursors=256):
    """Vertical opening (mV) of the statistical eye at the LA's input at a rate, at each of the 16 CTLE codes, each
    at its own best phase, the other codes kept, with the whole chain's noise and the jitter (rms)."""
    openings = []
    for code in range(len(parameters.ctle)):
        at_code = {**codes, "ctle": code}
        time, pulse, baseline = la_input_pulse(parameters, at_code, swing_uapp, mean_ua, cursors)
        sigma = la_input_sigma(parameters, code)
        openings.append(1e3 * best_opening(time, pulse, float(baseline[-1]), sigma, jitter, rate, cursors))
    return np.array(openings)
