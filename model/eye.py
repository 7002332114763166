"""Eye of the lane model: the bit-by-bit eye, the statistical eye and the BER estimate."""
import math

import numpy as np
from scipy.special import log_ndtr

from model.lane import CLOCK_PERIOD, LaneModel, clock_phases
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
    model.set_input(mean_ua=mean_ua, swing_uapp=swing_uapp)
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


def isi_distribution(cursors, spacing):
    """Probability of each voltage on a grid for the sum of independent cursors, each there with half a chance."""
    zero = int(np.ceil(np.sum(np.abs(cursors)) / spacing)) + 1
    size = 2 * zero + 1
    grid = spacing * (np.arange(size) - zero)
    probability = np.zeros(size)
    probability[zero] = 1.0
    for cursor in cursors:
        shift = cursor / spacing
        whole = math.floor(shift)
        fraction = shift - whole
        moved = np.zeros(size)
        if whole >= 0:
            moved[whole:] += (1 - fraction) * probability[:size - whole]
            moved[whole + 1:] += fraction * probability[:size - whole - 1]
        else:
            moved[:size + whole] += (1 - fraction) * probability[-whole:]
            moved[:size + whole + 1] += fraction * probability[-whole - 1:]
        probability = 0.5 * probability + 0.5 * moved
    return grid, probability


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


def ber_estimate(parameters, codes, swing_uapp, noise_density, jitter=1e-12, mean_ua=150.0, cursors=256,
                 spacing=None, best=False):
    """log10 of the estimated BER of random data at the E slicer's sampling instant and threshold.

    The LA limits, so it keeps the sign of its input and squares up what its own bandwidth would smear: the
    decision is taken at the LA's input, an LA group delay before the slicer samples, against the slicer's
    threshold referred there. Noise is the input noise (one-sided density in A/rtHz, a function of frequency)
    through the chain to the LA's input, and the slicer's own divided by the LA's gain; jitter (rms) is averaged
    over a Gaussian of the sampling instant. With best, the phase and threshold are the best ones instead."""
    time, pulse, baseline = la_input_pulse(parameters, codes, swing_uapp, mean_ua, cursors)
    gain = la_gain(parameters)
    sigma = math.hypot(chain_noise(parameters, codes["ctle"], noise_density, at_la_input=True),
                       parameters.slicer_noise / gain)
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
