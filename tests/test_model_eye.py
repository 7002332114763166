"""Eye measurement, statistical eye and flatness against closed forms."""
import math
import os
import sys

import numpy as np
import pytest
from scipy.stats import norm

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

from model.eye import (EyeError, ber_estimate, eye_figures, eye_profile, flatness, isi_distribution,  # noqa: E402
                       log_error_rate, log_statistical_ber)
from model.stimulus import UI, prbs7  # noqa: E402
from test_model_lane import simple_parameters  # noqa: E402


def raised_cosine_stream(bits, amplitude, offset, start, step=0.1e-12):
    """Full-response NRZ: each bit moves from the last level to its own over one UI along a half cosine."""
    time = np.arange(0.0, start + (len(bits) + 2) * UI, step)
    levels = amplitude * (2 * np.asarray(bits, dtype=float) - 1)
    index = np.clip(np.floor((time - start) / UI).astype(int), 0, len(bits) - 1)
    phase = np.clip((time - start) / UI - index, 0.0, 1.0)
    before = np.where(index > 0, levels[index - 1], -amplitude)
    values = before + (levels[index] - before) * (1 - np.cos(np.pi * phase)) / 2
    values[time < start] = -amplitude
    return time, values + offset


def test_eye_of_a_full_response_stream():
    bits = prbs7(200)
    time, values = raised_cosine_stream(bits, 0.1, 0.0, 0.4e-9)
    phases, lowest, highest = eye_profile(time, values, bits, 0.4e-9, 20, 147, span=2)
    height, width, centre, centre_phase = eye_figures(phases, lowest, highest)
    assert height == pytest.approx(0.2, rel=1e-3)
    assert width == pytest.approx(1.0, abs=0.01)
    assert centre == pytest.approx(0.0, abs=1e-4)
    assert centre_phase == pytest.approx(UI, abs=0.3e-12)


def test_eye_with_an_offset_narrows_as_the_closed_form_says():
    bits = prbs7(200)
    amplitude, offset = 0.1, 0.03
    time, values = raised_cosine_stream(bits, amplitude, offset, 0.4e-9)
    phases, lowest, highest = eye_profile(time, values, bits, 0.4e-9, 20, 147, span=2)
    height, width, centre, centre_phase = eye_figures(phases, lowest, highest)
    assert height == pytest.approx(2 * amplitude, rel=1e-3)
    assert centre == pytest.approx(offset, abs=1e-4)
    assert width == pytest.approx(1 - 2 / np.pi * np.arcsin(offset / amplitude), abs=0.01)
    assert centre_phase == pytest.approx(UI, abs=0.3e-12)


def test_eye_needs_both_levels_and_the_whole_payload():
    bits = np.ones(200, dtype=np.uint8)
    time, values = raised_cosine_stream(bits, 0.1, 0.0, 0.4e-9)
    with pytest.raises(EyeError):
        eye_profile(time, values, bits, 0.4e-9, 20, 147)
    bits = prbs7(200)
    time, values = raised_cosine_stream(bits, 0.1, 0.0, 0.4e-9)
    with pytest.raises(EyeError):
        eye_profile(time[:len(time) // 2], values[:len(time) // 2], bits, 0.4e-9, 20, 147)


# Statistical eye

def test_one_pulse_in_gaussian_noise_gives_the_q_function():
    main, sigma = 0.02, 0.002
    value = log_statistical_ber(main, np.zeros(4), 0.0, main / 2, sigma, 1e-5)
    assert value / np.log(10) == pytest.approx(np.log10(norm.sf(main / 2 / sigma)), abs=1e-3)


def test_one_cursor_of_isi_averages_two_q_functions():
    main, cursor, sigma, threshold = 0.02, 0.004, 0.002, 0.011
    expected = 0.25 * (norm.cdf((threshold - main) / sigma) + norm.cdf((threshold - main - cursor) / sigma)
                       + norm.sf(threshold / sigma) + norm.sf((threshold - cursor) / sigma))
    value = log_statistical_ber(main, [cursor, 0.0], 0.0, threshold, sigma, 1e-5)
    assert math.exp(value) == pytest.approx(expected, rel=2e-3)


def test_a_negative_cursor_is_not_a_positive_one():
    main, sigma, threshold = 0.02, 0.002, 0.013
    higher = log_statistical_ber(main, [0.004], 0.0, threshold, sigma, 1e-5)
    lower = log_statistical_ber(main, [-0.004], 0.0, threshold, sigma, 1e-5)
    assert lower > higher + 1.0


def test_isi_distribution_of_two_cursors():
    grid, probability = isi_distribution(np.array([0.01, 0.003]), 1e-4)
    expected = {0.0: 0.25, 0.01: 0.25, 0.003: 0.25, 0.013: 0.25}
    for level, chance in expected.items():
        assert probability[np.argmin(np.abs(grid - level))] == pytest.approx(chance, abs=1e-9)
    assert probability.sum() == pytest.approx(1.0)


@pytest.mark.parametrize("cursors", [[0.0137, -0.0021, 0.00043], [-0.0137, 0.0021, -0.00043]])
def test_isi_distribution_keeps_the_mean_for_either_sign(cursors):
    grid, probability = isi_distribution(np.array(cursors), 1e-4)
    assert np.sum(grid * probability) == pytest.approx(np.sum(cursors) / 2, abs=1e-9)
    assert np.sum((grid - np.sum(cursors) / 2) ** 2 * probability) == pytest.approx(
        np.sum(np.square(cursors)) / 4, rel=2e-3)


def test_error_rate_of_one_level_is_log_q():
    grid = np.array([0.0, 0.01])
    probability = np.array([0.0, 1.0])
    assert log_error_rate(grid, probability, 0.004, 0.002, True) == pytest.approx(norm.logsf(3.0), abs=1e-9)
    assert log_error_rate(grid, probability, 0.004, 0.002, False) == pytest.approx(norm.logcdf(3.0), abs=1e-9)


def test_ber_estimate_improves_with_swing_and_worsens_with_noise():
    parameters = simple_parameters()
    codes = {"ctle": 0, "meandac": 150, "delay": 28}
    density = (lambda level: (lambda frequency: np.full(np.shape(frequency), level / np.sqrt(12e9))))
    small = ber_estimate(parameters, codes, 40.0, density(4e-6), best=True)
    large = ber_estimate(parameters, codes, 80.0, density(4e-6), best=True)
    noisy = ber_estimate(parameters, codes, 40.0, density(8e-6), best=True)
    assert large < small < noisy < 0


# Flatness

def test_flatness_of_single_pole_blocks_matches_the_closed_form():
    parameters = simple_parameters()
    ripple, _, _ = flatness(parameters, 0)

    def loss(frequency):
        total = 0.0
        for corner in (200e9, 20e9, 30e9, 40e9, 40e9):
            total += 10 * np.log10(1 + (frequency / corner) ** 2)
        return total

    assert ripple == pytest.approx((loss(8e9) - loss(0.1e9)) / 2, abs=0.01)
