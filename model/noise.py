"""Noise of the whole chain at the LA's input."""
import numpy as np
from scipy import signal

# Stages whose noise enters ahead of the CTLE, so that the CTLE's response at each code shapes it
AHEAD_OF_CTLE = ("tia_a", "tia_b", "meandac")


class NoiseError(Exception):
    """Noise that the measurements cannot give."""


def band_integral(frequency, power):
    """Integral of a power density over its frequencies, each segment taken as a power law between its ends (as
    ngspice integrates its noise), or as a straight line where an end is zero."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.ndim != 1 or power.shape[-1] != len(frequency) or len(frequency) < 2:
        raise NoiseError("a density needs one value a frequency, and two frequencies or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequencies must be positive and rise")
    if np.any(power < 0):
        raise NoiseError("a power density cannot be negative")
    low, high = power[..., :-1], power[..., 1:]
    ratio = frequency[1:] / frequency[:-1]
    width = np.diff(frequency)
    linear = 0.5 * (low + high) * width
    positive = (low > 0) & (high > 0)
    slope = np.log(np.where(positive, high, 1.0) / np.where(positive, low, 1.0)) / np.log(ratio)
    exponent = slope + 1.0
    # a segment that falls as 1/f integrates to a logarithm
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    law = np.where(flat, low * frequency[:-1] * np.log(ratio),
                   low * frequency[:-1] * (ratio ** safe - 1.0) / safe)
    return np.sum(np.where(positive, law, linear), axis=-1)


def measured_codes(parameters):
    return [int(code) for code in parameters.noise_code]


def stage_power(parameters, code):
    """Power density (V^2/Hz) of each stage at the LA's input at a CTLE code, over the measured frequencies.

    At a measured code this is the measurement. Between two measured codes, the noise of a stage ahead of the CTLE
    is referred to the CTLE's input through each measured code's CTLE response, interpolated linearly in code there,
    and brought back through the asked code's response, which is exact for noise that the CTLE only filters. The
    CTLE's own stages and the stages after it are interpolated linearly in code at the LA's input."""
    codes = measured_codes(parameters)
    frequency = np.asarray(parameters.noise_frequency)
    density = np.asarray(parameters.noise_stage_density)
    stages = list(parameters.noise_stages)
    if code in codes:
        row = density[codes.index(code)]
        return frequency, {stage: row[index] ** 2 for index, stage in enumerate(stages)}
    below = [measured for measured in codes if measured < code]
    above = [measured for measured in codes if measured > code]
    if not below or not above:
        raise NoiseError(f"CTLE code {code} lies outside the measured codes {codes}")
    low, high = max(below), min(above)
    weight = (code - low) / (high - low)
    responses = {measured: np.abs(parameters.ctle[measured].response(frequency)) ** 2 for measured in (low, high, code)}
    power = {}
    for index, stage in enumerate(stages):
        lower = density[codes.index(low), index] ** 2
        upper = density[codes.index(high), index] ** 2
        if stage in AHEAD_OF_CTLE:
            referred = (1 - weight) * lower / responses[low] + weight * upper / responses[high]
            power[stage] = referred * responses[code]
        else:
            power[stage] = (1 - weight) * lower + weight * upper
    return frequency, power


def noise_shares(parameters, code):
    """rms (V) of each stage's noise at the LA's input at a CTLE code, over the whole measured band."""
    frequency, power = stage_power(parameters, code)
    return {stage: float(np.sqrt(band_integral(frequency, value))) for stage, value in power.items()}


def chain_noise_rms(parameters, code):
    """rms (V) of the whole chain's noise at the LA's input at a CTLE code, over the whole measured band."""
    frequency, power = stage_power(parameters, code)
    return float(np.sqrt(band_integral(frequency, sum(power.values()))))


def butterworth_power(order, corner, frequency):
    """|B(f)|^2 of an analog Butterworth low-pass of unit DC gain."""
    numerator, denominator = signal.butter(order, 2 * np.pi * corner, analog=True)
    _, response = signal.freqs(numerator, denominator, 2 * np.pi * np.asarray(frequency))
    return np.abs(response) ** 2


def filtered_input_gain(parameters, code, weight, order, corner):
    """rms at the LA's input for 1 A rms of white current at the pad through a Butterworth low-pass, through the
    TIA (its two means mixed by weight) and the CTLE at a code."""
    frequency = np.logspace(6, np.log10(20 * corner), 4000)
    tia = (1 - weight) * parameters.tia[0].response(frequency) + weight * parameters.tia[1].response(frequency)
    chain = np.abs(tia * parameters.ctle[code].response(frequency)) ** 2
    shape = butterworth_power(order, corner, frequency)
    return float(np.sqrt(band_integral(frequency, chain * shape) / band_integral(frequency, shape)))
