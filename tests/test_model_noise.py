"""Chain noise: the noise plot's reader and grouping, the rms over a band, the interpolation between codes, the
statistical opening and the CTLE code that opens most."""
import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import replace

import numpy as np
import pytest
from scipy.stats import norm

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)

from model.eye import (ber_estimate, chain_noise_rms, code_openings, flatness, flatness_pp,  # noqa: E402
                       la_input_sigma, noise_shares, sensitivity_uapp, statistical_opening)
from model.lane import LaneModel, NOISE_BANDWIDTH  # noqa: E402
from model.measure import MeasurementError, NOISE_STAGES, group_noise, read_raw  # noqa: E402
from model.noise import NoiseError, band_integral, filtered_input_gain, stage_power  # noqa: E402
from model.stimulus import UI  # noqa: E402
from test_model_lane import pole, simple_parameters  # noqa: E402

# The noise case is written at test time, not kept in the repository
sys.path.insert(0, os.path.join(HERE, "cases"))
import chain_noise_raw  # noqa: E402
CASE = chain_noise_raw.main(tempfile.mkdtemp(prefix="kauri_chain_noise_"))


# Reader and grouping

def test_the_case_groups_into_its_stages():
    print("noise: grouping the hand-made noise plot")
    names, values = read_raw(CASE)
    frequency, power, channel, transimpedance = group_noise(names, values, CASE)
    assert frequency.tolist() == [1e6, 1e9, 1e10]
    expected = {"tia_a": [9e-16, 9e-16, 2.25e-16], "tia_b": [16e-16] * 3, "meandac": [1e-16] * 3,
                "bias": [1e-18] * 3, "ctle1": [4e-16] * 3, "ctle2": [4e-16] * 3, "ctle3": [4e-16] * 3,
                "autozero": [1e-20] * 3, "offset_dac": [1e-16] * 3, "la": [1.01e-18] * 3,
                "slicers": [2e-22] * 3, "other": [4e-18] * 3}
    assert list(power) == [*NOISE_STAGES, "other"]
    for stage, value in expected.items():
        assert power[stage] == pytest.approx(value, rel=1e-8), stage
    assert channel == pytest.approx([25e-18] * 3, rel=1e-8)
    assert transimpedance == pytest.approx([1000.0, 1000.0, 10.0], rel=1e-8)


def binary_copy(path, target):
    """The same plot as a binary raw file."""
    names, values = read_raw(path)
    with open(path) as handle:
        head = handle.read().split("Values:")[0]
    with open(target, "wb") as handle:
        handle.write(head.encode() + b"Binary:\n" + values.astype("<f8").tobytes())


def test_a_binary_file_reads_as_its_ascii_twin(tmp_path):
    target = tmp_path / "binary.raw"
    binary_copy(CASE, target)
    names, values = read_raw(str(target))
    assert names == read_raw(CASE)[0]
    assert np.array_equal(values, read_raw(CASE)[1])


def edited(tmp_path, old, new, count=1):
    with open(CASE) as handle:
        text = handle.read()
    assert text.count(old) >= count
    path = tmp_path / "edited.raw"
    path.write_text(text.replace(old, new, count))
    return str(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(str(tmp_path / "nothing.raw"))


@pytest.mark.parametrize("old, new", [
    ("\t1.0000000000e+10\n", "\tFailed\n"),
    ("No. Points: 3", "No. Points: 4"),
    ("Values:", "Numbers:"),
    ("Flags: real", "Flags: complex"),
])
def test_a_garbled_file_fails(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        read_raw(edited(tmp_path, old, new))


def test_a_short_binary_file_fails(tmp_path):
    target = tmp_path / "binary.raw"
    binary_copy(CASE, target)
    target.write_bytes(target.read_bytes()[:-8])
    with pytest.raises(MeasurementError):
        read_raw(str(target))


def test_devices_that_do_not_add_up_to_the_total_fail(tmp_path):
    path = edited(tmp_path, "onoise_n.xtiab.npin\t", "onoise_n.xtiab.npin_x\t")
    with pytest.raises(MeasurementError, match="add up"):
        group_noise(*read_raw(path), path)


def test_a_stage_with_no_device_fails(tmp_path):
    # the offset DAC's devices land in other, so the sum still holds and only the missing stage can fail
    path = edited(tmp_path, "xla.xoffset.", "xla.xoffsetdac.", count=2)
    with pytest.raises(MeasurementError, match="offset_dac"):
        group_noise(*read_raw(path), path)


def test_a_plot_without_generators_fails():
    names, values = read_raw(CASE)
    keep = [index for index, name in enumerate(names) if not name.startswith("onoise_") or name == "onoise_spectrum"]
    with pytest.raises(MeasurementError):
        group_noise([names[index] for index in keep], values[:, keep], "totals only")


def test_the_deck_runs_noise_at_each_code_on_sparse_and_writes_every_generator(tmp_path):
    from test_model_measure import cell_netlist
    from model import measure
    text = measure.chain_noise_deck("/corner/header.spice", cell_netlist(tmp_path), 140)
    circuit, control = text.split(".control")
    assert re.search(r"^Xla .* la\s*$", circuit, re.MULTILINE)
    assert len(re.findall(r"^Xslicer[eo] .* slicer\s*$", circuit, re.MULTILINE)) == 2
    lines = control.split("\n")
    noises = [index for index, line in enumerate(lines) if line.startswith("noise ")]
    assert len(noises) == len(measure.CHAIN_NOISE_CODES)
    for index, code in zip(noises, measure.CHAIN_NOISE_CODES):
        assert lines[index] == f"noise v(ctlep, ctlen) itest {measure.CHAIN_NOISE_SWEEP} 1"
        assert lines[index + 2] == f"write chainnoise_code{code}.raw all"
        # the code's bits are set ahead of its noise: c3 to c0
        bits = [line for line in lines[:index] if line.startswith("alter vc")][-4:]
        assert bits == [f"alter vc{bit} = {'$supply' if (code >> bit) & 1 else '0'}" for bit in (3, 2, 1, 0)]
    # KLU has no noise analysis
    assert control.rindex("option sparse", 0, control.index("\nnoise ")) > control.rindex("option klu", 0,
                                                                                          control.index("\nnoise "))
    assert control.index("alter @iphoto[dc]") < control.index("\nnoise ")


# rms over a band

def test_white_noise_integrates_to_its_bandwidth():
    frequency = np.logspace(6, 10, 41)
    assert band_integral(frequency, np.full(41, 1e-16)) == pytest.approx(1e-16 * (1e10 - 1e6), rel=1e-9)


def test_one_over_f_and_rising_noise_integrate_as_power_laws():
    frequency = np.logspace(6, 10, 9)
    assert band_integral(frequency, 1e-7 / frequency) == pytest.approx(1e-7 * math.log(1e4), rel=1e-9)
    assert band_integral(frequency, 1e-36 * frequency ** 2) == pytest.approx(1e-36 * (1e30 - 1e18) / 3, rel=1e-9)


def test_band_integral_refuses_falling_frequencies_and_negative_power():
    with pytest.raises(NoiseError):
        band_integral(np.array([1e9, 1e6]), np.ones(2))
    with pytest.raises(NoiseError):
        band_integral(np.array([1e6, 1e9]), np.array([1.0, -1.0]))


def one_stage_parameters(density, codes=(0, 15), stage="ctle2"):
    """Parameters whose chain noise is one stage of the given density (V/rtHz) on 1 MHz to 60 GHz at each code."""
    parameters = simple_parameters()
    frequency = np.logspace(6, np.log10(60e9), 60)
    rows = [[np.full(60, value) if name == stage else np.zeros(60) for name in ("tia_a", stage)]
            for value in density]
    return replace(parameters, noise_code=np.array(codes), noise_frequency=frequency,
                   noise_stages=["tia_a", stage], noise_stage_density=np.array(rows))


def test_chain_rms_is_the_density_over_the_whole_band():
    parameters = one_stage_parameters([2e-8, 2e-8])
    expected = 2e-8 * math.sqrt(60e9 - 1e6)
    assert chain_noise_rms(parameters, 0) == pytest.approx(expected, rel=1e-6)
    assert noise_shares(parameters, 15)["ctle2"] == pytest.approx(expected, rel=1e-6)
    assert noise_shares(parameters, 15)["tia_a"] == 0.0


# Interpolation between codes

def gain_ctle(gains):
    return [pole(100e9, gain) for gain in gains]


def test_noise_ahead_of_the_ctle_follows_the_codes_response():
    # TIA noise of 1e-8 V/rtHz at the CTLE's input, through gains of 1 at code 0 and 3 at code 10; code 5 has a
    # gain of 1.5, which no straight line between the measured powers gives
    gains = [1.0] * 16
    gains[10], gains[5] = 3.0, 1.5
    parameters = simple_parameters()
    ctle = gain_ctle(gains)
    frequency = np.logspace(6, 9, 4)
    rows = [[1e-8 * np.abs(ctle[code].response(frequency)), np.full(4, 1e-8 * (1 + code / 10))]
            for code in (0, 10)]
    parameters = replace(parameters, ctle=ctle, noise_code=np.array([0, 10]), noise_frequency=frequency,
                         noise_stages=["tia_a", "ctle2"], noise_stage_density=np.array(rows))
    _, power = stage_power(parameters, 5)
    shaped = 1e-16 * np.abs(ctle[5].response(frequency)) ** 2
    assert power["tia_a"] == pytest.approx(shaped, rel=1e-9)
    assert power["tia_a"][0] == pytest.approx(2.25e-16, rel=1e-3)
    # a stage of the CTLE is interpolated in power at the LA's input: halfway between 1 and 4 times 1e-16
    assert power["ctle2"] == pytest.approx(np.full(4, 2.5e-16), rel=1e-9)
    _, measured = stage_power(parameters, 10)
    assert measured["ctle2"] == pytest.approx(np.full(4, 4e-16), rel=1e-9)


def test_a_code_outside_the_measured_ones_fails():
    parameters = one_stage_parameters([1e-8, 2e-8], codes=(2, 15))
    with pytest.raises(NoiseError):
        stage_power(parameters, 1)


# The model lane's noise at the LA's input

def test_the_lane_draws_the_chains_rms_at_the_la_input():
    print("noise: the lane model's noise at the LA's input")
    parameters = one_stage_parameters([3e-9, 3e-9])
    expected = chain_noise_rms(parameters, 0)
    model = LaneModel(parameters, seed=3)
    model.set_codes(meandac=150, ctle=0)
    model.set_input(swing_uapp=0.0)
    model.start()
    model.advance(200000, noisy=True, tap=True)
    samples = model.history[2000:model.sample]
    assert np.std(samples) == pytest.approx(expected, rel=0.05)
    quiet = LaneModel(parameters, seed=3)
    quiet.set_noise(input_ua=1.5)
    gain = filtered_input_gain(parameters, 0, 0.0, 6, NOISE_BANDWIDTH)
    assert quiet.input_noise_ua() == 1.5
    assert model.input_noise_ua() == pytest.approx(expected / gain * 1e6, rel=1e-9)


# Statistical opening and the CTLE code

def single_pulse(main):
    time = np.linspace(-4 * UI, 300 * UI, 304 * 64 + 1)
    pulse = np.where(np.abs(time) <= UI / 2, main, 0.0)
    return time, pulse


def test_opening_of_one_pulse_in_noise_is_the_q_function():
    time, pulse = single_pulse(0.1)
    sigma = 2e-3
    best, _ = statistical_opening(time, pulse, 0.0, sigma, 0.0, 1e-12, np.array([0.0]))
    assert best == pytest.approx(0.1 - 2 * sigma * norm.isf(1e-12), abs=0.02 * sigma)
    best, _ = statistical_opening(time, pulse, 0.0, sigma, 0.0, 1e-6, np.array([0.0]))
    assert best == pytest.approx(0.1 - 2 * sigma * norm.isf(1e-6), abs=0.02 * sigma)


def test_a_cursor_of_isi_closes_the_opening_by_its_size():
    time, pulse = single_pulse(0.1)
    pulse = pulse + np.where(np.abs(time - UI) <= UI / 2, 0.01, 0.0)
    best, _ = statistical_opening(time, pulse, 0.0, 2e-3, 0.0, 1e-12, np.array([0.0]))
    # the ones with a zero ahead and the zeros with a one ahead, each half of their bits, set the opening
    assert best == pytest.approx(0.1 - 0.01 - 4e-3 * norm.isf(2e-12), abs=1e-4)


def test_the_best_phase_is_taken():
    time = np.linspace(-4 * UI, 300 * UI, 304 * 64 + 1)
    pulse = 0.1 * np.clip(1 - np.abs(time - 0.25 * UI) / UI, 0.0, None)
    best, openings = statistical_opening(time, pulse, 0.0, 1e-3, 0.0, 1e-12, np.linspace(-0.5, 0.5, 9) * UI)
    assert int(np.argmax(openings)) == 6
    assert best == pytest.approx(0.1 - 2e-3 * norm.isf(1e-12), abs=1e-4)


@pytest.mark.parametrize("best_code", [3, 12])
def test_code_openings_pick_the_code_with_the_most_gain(best_code):
    print(f"noise: openings by CTLE code, best code {best_code}")
    gains = [1.0 + 0.5 * math.exp(-((code - best_code) / 1.5) ** 2) for code in range(16)]
    parameters = one_stage_parameters([1e-8, 1e-8])
    parameters = replace(parameters, ctle=gain_ctle(gains))
    openings = code_openings(parameters, {"ctle": 7, "meandac": 150}, swing_uapp=200.0)
    assert len(openings) == 16
    assert int(np.argmax(openings)) == best_code
    assert openings[best_code] - openings[7] > 5.0


def test_the_ber_estimate_takes_the_chains_noise_by_default():
    quiet = one_stage_parameters([1e-10, 1e-10])
    noisy = one_stage_parameters([2e-9, 2e-9])
    codes = {"ctle": 0, "meandac": 150}
    assert la_input_sigma(noisy, 0) > 5 * la_input_sigma(quiet, 0)
    assert ber_estimate(noisy, codes, 40.0, best=True) > ber_estimate(quiet, codes, 40.0, best=True) + 1


def test_sensitivity_is_the_swing_where_the_estimate_reaches_the_rate():
    print("noise: sensitivity by bisection")
    parameters = one_stage_parameters([1e-8, 1e-8])
    codes = {"ctle": 0, "meandac": 150, "delay": 5}
    swing = sensitivity_uapp(parameters, codes, 1e-12, 0.0, steps=14)
    assert ber_estimate(parameters, codes, swing, jitter=0.0) == pytest.approx(-12.0, abs=0.1)
    assert ber_estimate(parameters, codes, 0.8 * swing, jitter=0.0) > -11
    # a chain ten times noisier cannot reach the rate within the swing that the 150 uA mean allows
    assert sensitivity_uapp(one_stage_parameters([1e-7, 1e-7]), codes, 1e-12, 0.0, steps=2) == math.inf


def test_flatness_pp_is_the_whole_peak_to_peak():
    parameters = simple_parameters()
    ripple, frequency, magnitude = flatness(parameters, 0)
    assert flatness_pp(parameters, 0) == pytest.approx(magnitude.max() - magnitude.min(), rel=1e-12)
    assert flatness_pp(parameters, 0) == pytest.approx(2 * ripple, rel=1e-12)


def test_the_case_writer_gives_an_ascii_raw_file_of_three_points():
    # the written case is an ngspice raw file whose devices add up to its total
    with open(CASE) as handle:
        text = handle.read()
    assert text.startswith("Title: Kauri chain noise") and "Plotname: Noise Spectral Density Curves" in text
    names, values = read_raw(CASE)
    assert "onoise_spectrum" in names and values.shape == (3, len(names))