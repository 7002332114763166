"""Rational fits, their discretisation and the fit's helpers against known answers."""
import os
import sys

import numpy as np
import pytest
from scipy import signal

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model.fit import aperture_figures, flip_point, lost_periods, trim_line, unwrap_delay  # noqa: E402
from model.lane import filter_step, section, settle  # noqa: E402
from model.rational import FitError, Rational, fit_rational  # noqa: E402

FREQUENCY = np.logspace(6, 11, 101)
ZEROS = np.array([0.11e9, 1.2e9, 5e9])
POLES = np.array([0.4e9, 3e9, 10e9, 15e9, 20e9, 30e9])
GAIN = 0.4
DELAY = 5e-12


def known_response(frequency, gain=GAIN, delay=DELAY):
    """A CTLE-like response: three zeros, six poles, a gain and a delay."""
    s = 2j * np.pi * frequency
    numerator = np.prod([1 + s / (2 * np.pi * zero) for zero in ZEROS], axis=0)
    denominator = np.prod([1 + s / (2 * np.pi * pole) for pole in POLES], axis=0)
    return gain * numerator / denominator * np.exp(-s * delay)


def assert_recovers(model, gain=GAIN, delay=DELAY):
    """The fit is the known function: its gain, its delay and its response over the band."""
    assert model.dc_gain() == pytest.approx(gain, rel=1e-3)
    assert model.delay == pytest.approx(delay, abs=0.05e-12)
    assert np.allclose(model.response(FREQUENCY), known_response(FREQUENCY, gain, delay), rtol=1e-3, atol=0)


def test_fit_recovers_a_known_rational_and_delay():
    model = fit_rational(FREQUENCY, known_response(FREQUENCY), 6, "known", delay_limit=20e-12)
    assert_recovers(model)
    assert model.rms_error < 1e-6
    assert np.allclose(np.sort(-model.poles.real), np.sort(2 * np.pi * POLES), rtol=1e-4)


def test_fit_solves_each_delay_it_tries_once(monkeypatch):
    from model import rational
    solved = []

    class Counted(rational.Rational):
        def __init__(self, *values):
            super().__init__(*values)
            solved.append(self.delay)

    monkeypatch.setattr(rational, "Rational", Counted)
    model = fit_rational(FREQUENCY, known_response(FREQUENCY), 6, "counted", delay_limit=20e-12)
    assert_recovers(model)
    # the 11 grid points and the bounded search, with no delay solved twice
    assert 11 < len(solved) < 45
    assert len(set(solved)) == len(solved)


def test_a_doubled_gain_fails_the_known_answer():
    model = fit_rational(FREQUENCY, 2 * known_response(FREQUENCY), 6, "doubled", delay_limit=20e-12)
    assert model.dc_gain() == pytest.approx(2 * GAIN, rel=1e-3)
    with pytest.raises(AssertionError):
        assert_recovers(model)


def test_a_swapped_delay_cannot_be_fitted():
    advanced = known_response(FREQUENCY, delay=-DELAY)
    with pytest.raises(FitError):
        fit_rational(FREQUENCY, advanced, 6, "advanced", delay_limit=20e-12, largest=0.01)


def test_missing_or_garbled_data_fail():
    response = known_response(FREQUENCY)
    garbled = response.copy()
    garbled[10] = np.nan
    with pytest.raises(FitError):
        fit_rational(FREQUENCY, garbled, 6, "garbled")
    with pytest.raises(FitError):
        fit_rational(FREQUENCY[:8], response[:8], 6, "short")
    with pytest.raises(FitError):
        fit_rational(FREQUENCY[::-1], response[::-1], 6, "reversed")
    with pytest.raises(FitError):
        fit_rational(FREQUENCY, response[:-1], 6, "unequal")


def test_filter_step_gives_the_complex_recursion_bit_for_bit():
    # two real poles, one of them with a complex residue, and a complex pair
    poles = np.array([complex(-2e10, 0.0), complex(-6e10, 0.0), complex(-3e10, 5e10)])
    residues = np.array([complex(1e10, 0.0), complex(2e10, 3e9), complex(4e10, -1e10)])
    part = section(Rational(poles, residues, 0.02, 0.0), 6.25e-11 / 32)
    a, b0, b1, c, direct = (np.array(value, copy=True) for value in part[:5])
    drive = np.random.default_rng(3).standard_normal(500)
    state = np.zeros(len(a), dtype=complex)
    last = 0.0
    expected = []
    for value in drive:
        output = direct * value
        for k in range(len(a)):
            state[k] = a[k] * state[k] + b0[k] * last + b1[k] * value
            output += (c[k] * state[k]).real
        last = value
        expected.append(output)
    assert np.array_equal([filter_step(part, value) for value in drive], expected)


def test_discretised_step_matches_the_continuous_one():
    frequency = 10e9
    omega = 2 * np.pi * frequency
    damping = 0.4
    # one complex pair: omega^2 / (s^2 + 2 zeta omega s + omega^2)
    system = signal.lti([omega ** 2], [1, 2 * damping * omega, omega ** 2])
    residues, poles, _ = signal.residue([omega ** 2], [1, 2 * damping * omega, omega ** 2])
    keep = poles.imag > 0
    model = Rational(poles[keep], residues[keep], 0.0, 0.0)
    step = 6.25e-11 / 32
    # a ramp over the first step, then a hold
    drive = np.r_[0.0, np.ones(400)]
    part = section(model, step)
    settle(part, 0.0)
    output = np.array([filter_step(part, value) for value in drive])
    # lsim takes the input as linear between samples, as the discretisation does
    _, expected, _ = signal.lsim(system, drive, np.arange(len(drive)) * step)
    assert np.max(np.abs(output - expected)) < 1e-6


def test_settled_section_holds_its_dc_output():
    model = fit_rational(FREQUENCY, known_response(FREQUENCY, delay=0.0), 6, "settle")
    part = section(model, 1e-12)
    level = settle(part, 0.3)
    assert level == pytest.approx(0.3 * GAIN, rel=1e-6)
    assert filter_step(part, 0.3) == pytest.approx(level, rel=1e-9)


# Helpers of the fit

def test_flip_point_and_its_failures():
    steps = np.array([0.0, 1.0, 2.0, 3.0])
    assert flip_point(steps, [1, 1, 0, 0]) == pytest.approx(1.5)
    for decisions in ([1, 1, 1, 1], [1, 0, 1, 0], [0, 0, 1, 1]):
        with pytest.raises(FitError):
            flip_point(steps, decisions)


class ApertureData:
    """Step decisions for a window centred at 3.3 ps with quartiles at 2.2 and 4.4 ps."""

    def __init__(self, first=2.2e-12, median=3.3e-12, third=4.4e-12):
        coarse = np.linspace(-16e-12, 16e-12, 9)
        fine = np.linspace(0.0, 4e-12, 9)
        quartile = np.linspace(-2e-12, 6e-12, 9)
        self.slicer_aperture_step = np.concatenate([coarse, fine, quartile, quartile])
        self.slicer_aperture_level = np.concatenate([np.zeros(18), np.full(9, 0.01), np.full(9, -0.01)])
        self.slicer_aperture_decision = np.concatenate(
            [(coarse < median), (fine < median), (quartile < third), (quartile < first)]).astype(int)


def test_aperture_median_and_width_from_step_decisions():
    median, width = aperture_figures(ApertureData())
    assert median == pytest.approx(3.25e-12, abs=0.26e-12)
    assert width == pytest.approx(2.2e-12, abs=1.0e-12)


def test_aperture_with_swapped_quartiles_fails():
    with pytest.raises(FitError):
        aperture_figures(ApertureData(first=4.4e-12, third=2.2e-12))


def test_delays_unwrap_over_the_code():
    codes, delays = unwrap_delay(np.array([63, 0, 32]), np.array([33e-12, 39e-12, 99.8e-12]), 125e-12)
    assert codes.tolist() == [0, 32, 63]
    assert np.allclose(delays, [39e-12, 99.8e-12, 158e-12])


def test_lost_periods_from_first_edges():
    delays = np.array([39e-12, 99e-12, 158e-12])
    assert lost_periods([0, 32, 63], delays + 2 * 125e-12, delays, 125e-12) == 2
    assert lost_periods([0, 32, 63], delays + 3 * 125e-12 + 2e-12, delays, 125e-12) == 3
    with pytest.raises(FitError):
        lost_periods([0, 32, 63], delays + np.array([2, 3, 3]) * 125e-12, delays, 125e-12)
    with pytest.raises(FitError):
        lost_periods([0, 32, 63], delays + 2.5 * 125e-12, delays, 125e-12)


def test_trim_line_from_end_codes_and_code_zero():
    codes = np.array([96, -96, 0])
    thresholds = np.array([-0.190, 0.194, 0.003])
    lsb, offset, worst = trim_line(codes, thresholds)
    assert lsb == pytest.approx(0.384 / 192)
    assert offset == pytest.approx(0.003)
    # code 0 sits 1 mV above the line through the ends
    assert worst == pytest.approx(0.001)


def test_trim_line_refuses_a_reversed_trim_or_codes_on_one_side():
    with pytest.raises(FitError):
        trim_line(np.array([-96, 0, 96]), np.array([-0.19, 0.0, 0.19]))
    with pytest.raises(FitError):
        trim_line(np.array([32, 96]), np.array([0.1, -0.1]))
