"""Eye at the LA's input, lane against model, and the model's start from the mean."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
for path in (ROOT, os.path.join(ROOT, "benches")):
    if path not in sys.path:
        sys.path.insert(0, path)

import lane  # noqa: E402
import training  # noqa: E402
from model.eye import la_input_pulse, lane_eye  # noqa: E402
from model.lane import LaneModel, ModelError  # noqa: E402
from model.rational import Rational  # noqa: E402
from model.stimulus import DATA_START, UI, prbs7  # noqa: E402
from test_lane_measure import nrz  # noqa: E402
from test_model_lane import simple_parameters  # noqa: E402

CASES = os.path.join(HERE, "cases")


# Eye at the LA's input

def payload_waveform(amplitude, offset=0.0, sign=1.0):
    """NRZ at the LA's input over the lane's stimulus, with 20 ps edges and a 187 ps delay."""
    bits = lane.prbs7(lane.STIMULUS_BITS)
    time, values = nrz(bits, amplitude, offset, 20e-12, 187e-12)
    return bits, time, sign * values


@pytest.mark.parametrize("end", [159, 190])
def test_la_input_eye_of_a_known_waveform(end):
    print("test: eye height of a 20 mVppd NRZ at the LA's input")
    bits, time, values = payload_waveform(0.01, offset=0.004)
    assert lane.la_input_eye(time, values, bits, end) == pytest.approx(20.0, rel=0.01)


def test_la_input_eye_follows_a_factor_of_two():
    print("test: eye height doubles with the swing")
    bits, time, values = payload_waveform(0.02)
    assert lane.la_input_eye(time, values, bits, 174) == pytest.approx(40.0, rel=0.01)


def test_la_input_eye_of_a_swapped_sign_is_closed():
    print("test: swapped differential reads as a closed eye, and the comparison refuses it")
    bits, time, values = payload_waveform(0.01, sign=-1.0)
    height = lane.la_input_eye(time, values, bits, 174)
    assert height == pytest.approx(-20.0, rel=0.01)
    with pytest.raises(lane.LaneError):
        lane.signed_error_pct(20.0, height)


def test_la_input_eye_fails_on_a_short_waveform():
    print("test: a waveform that ends inside the payload fails")
    bits, time, values = payload_waveform(0.01)
    short = time < DATA_START + 150 * UI
    with pytest.raises(lane.LaneError):
        lane.la_input_eye(time[short], values[short], bits, 174)


def test_signed_error_keeps_its_sign_in_either_order():
    print("test: the error is the model's figure less the lane's, over the lane's")
    assert lane.signed_error_pct(24.0, 20.0) == pytest.approx(20.0)
    assert lane.signed_error_pct(20.0, 24.0) == pytest.approx(-100.0 / 6.0)
    assert lane.signed_error_pct(10.0, 20.0) == pytest.approx(-50.0)
    for closed in (0.0, -3.0, float("nan")):
        with pytest.raises(lane.LaneError):
            lane.signed_error_pct(20.0, closed)


def write_la_input(path, time, values):
    """A waveform file as ngspice's wrdata writes one vector: time, value."""
    np.savetxt(path, np.column_stack([time, values]), fmt="%.10e")


def test_la_input_file_reads_back(tmp_path):
    print("test: the LA input's waveform file reads back")
    _, time, values = payload_waveform(0.01)
    write_la_input(tmp_path / lane.LA_INPUT_FILE, time, values)
    read_time, read_values = lane.read_la_input(str(tmp_path), DATA_START + lane.EARLIEST_END * UI)
    assert np.allclose(read_time, time, rtol=1e-9, atol=0.0)
    assert np.allclose(read_values, values, rtol=1e-9, atol=1e-15)


def test_la_input_file_fails_when_missing_garbled_or_short(tmp_path):
    stop = DATA_START + lane.EARLIEST_END * UI
    print("test: a missing LA input file fails")
    with pytest.raises(lane.LaneError):
        lane.read_la_input(str(tmp_path), stop)
    print("test: a garbled LA input file fails")
    with open(os.path.join(CASES, "garbled_waves.txt")) as handle:
        (tmp_path / lane.LA_INPUT_FILE).write_text(handle.read())
    with pytest.raises(lane.LaneError):
        lane.read_la_input(str(tmp_path), stop)
    _, time, values = payload_waveform(0.01)
    print("test: an LA input file with the slicer file's columns fails")
    np.savetxt(tmp_path / lane.LA_INPUT_FILE, np.column_stack([time, values, time, values]))
    with pytest.raises(lane.LaneError):
        lane.read_la_input(str(tmp_path), stop)
    print("test: an LA input file with a non-finite value fails")
    broken = values.copy()
    broken[len(broken) // 2] = np.nan
    write_la_input(tmp_path / lane.LA_INPUT_FILE, time, broken)
    with pytest.raises(lane.LaneError):
        lane.read_la_input(str(tmp_path), stop)
    print("test: an LA input file that stops before the payload's end fails")
    early = time < stop / 2
    write_la_input(tmp_path / lane.LA_INPUT_FILE, time[early], values[early])
    with pytest.raises(lane.LaneError):
        lane.read_la_input(str(tmp_path), stop)


def test_deck_writes_the_la_input_as_one_difference(tmp_path):
    print("test: the lane deck saves CTLE3's outputs and writes their difference to its own file")
    codes = {"ctle": 6, "meandac": 158, "offset": 4, "autozero": 0, "trim_even": 0, "trim_odd": 0, "delay": 42}
    path, _, _ = lane.write_deck(str(tmp_path), "header.spice", "cells.spice", codes, 0.7)
    with open(path) as handle:
        lines = handle.read().splitlines()
    save = [line for line in lines if line.startswith(".save ")]
    assert len(save) == 1
    assert "v(xlane.ctlep)" in save[0].split() and "v(xlane.ctlen)" in save[0].split()
    assert "wrdata lane_la_input.txt v(xlane.ctlep)-v(xlane.ctlen)" in lines


def test_lane_and_model_send_the_same_bits():
    print("test: the lane's PRBS7 is the model's")
    assert np.array_equal(np.array(lane.prbs7(400), dtype=np.uint8), prbs7(400))


# The model's start

def la_input(parameters, before_data, bits, stop):
    model = LaneModel(parameters)
    model.set_codes(meandac=150, ctle=0)
    model.set_input(mean_ua=150.0, swing_uapp=200.0, before_data=before_data)
    return model.waveform(bits, stop, tap=True)


def level_at(time, values, moment):
    return float(np.interp(moment, time, values))


def test_model_holds_the_mean_before_the_data():
    # a 300 ohm TIA and a 150 uA mean DAC: the mean of 150 uA gives 0 mV, the zero level of 50 uA -30 mV and the
    # one level of 250 uA +30 mV at the LA's input; PRBS7 from its seed starts with seven ones, then a zero
    parameters = simple_parameters()
    bits = prbs7(64)
    assert list(bits[:8]) == [1, 1, 1, 1, 1, 1, 1, 0]
    stop = DATA_START + 40 * UI
    print("test: the model's first bits from the mean")
    time, values = la_input(parameters, "mean", bits, stop)
    assert level_at(time, values, DATA_START - 2 * UI) == pytest.approx(0.0, abs=1e-6)
    assert level_at(time, values, DATA_START + 6.9 * UI) == pytest.approx(30e-3, abs=0.3e-3)
    assert level_at(time, values, DATA_START + 7.9 * UI) == pytest.approx(-30e-3, abs=1.5e-3)
    print("test: the model's first bits from the zero level")
    time, values = la_input(parameters, "zero", bits, stop)
    assert level_at(time, values, DATA_START - 2 * UI) == pytest.approx(-30e-3, abs=1e-6)
    assert level_at(time, values, DATA_START + 6.9 * UI) == pytest.approx(30e-3, abs=0.3e-3)


def test_model_start_is_a_setting():
    print("test: the model's level before the data")
    model = LaneModel(simple_parameters())
    model.set_input(mean_ua=150.0, swing_uapp=200.0)
    assert model.idle_level() == pytest.approx(50e-6)
    model.set_input(before_data="mean")
    assert model.idle_level() == pytest.approx(150e-6)
    model.set_input(swing_uapp=100.0)
    assert model.idle_level() == pytest.approx(150e-6)
    model.set_input(before_data="zero")
    assert model.idle_level() == pytest.approx(100e-6)
    model.set_input(light=False)
    assert model.idle_level() == 0.0
    with pytest.raises(ModelError):
        model.set_input(before_data="one")


def slow_detector_parameters():
    """The simple lane behind a detector with a fifth of its response in a 50 MHz tail."""
    fast = 2 * np.pi * 200e9
    slow = 2 * np.pi * 50e6
    detector = Rational(np.array([complex(-fast, 0), complex(-slow, 0)]),
                        np.array([complex(0.8 * fast, 0), complex(0.2 * slow, 0)]), 0.0, 0.0, "detector")
    parameters = simple_parameters()
    parameters.detector = detector
    return parameters


def test_model_from_the_mean_leaves_the_detector_tail_out_of_the_eye():
    # The two starts differ by 100 uA held before the data, which leaves 0.2 x 100 uA x 300 ohm = 6 mV decaying
    # with the 50 MHz tail, 3.2 mV at bit 32 of the data
    print("test: the start's tail at the LA's input behind a slow detector")
    parameters = slow_detector_parameters()
    bits = prbs7(200)
    stop = DATA_START + 180 * UI
    waves = {before: la_input(parameters, before, bits, stop) for before in ("mean", "zero")}
    for bit in (32, 96):
        moment = DATA_START + bit * UI
        tail = 6e-3 * np.exp(-2 * np.pi * 50e6 * (moment - DATA_START))
        difference = level_at(*waves["mean"], moment) - level_at(*waves["zero"], moment)
        assert difference == pytest.approx(tail, rel=0.02)
    print("test: the eye's centre from the mean stays at the mean")
    centres = {}
    for before, (time, values) in waves.items():
        phases, ones, zeros = lane.eye_profile(time, values, bits, DATA_START, 32, 159)
        centres[before] = lane.eye_figures(phases, ones, zeros)[2]
    assert abs(centres["mean"]) < 0.5e-3
    assert centres["zero"] < centres["mean"] - 1e-3


def test_eyes_compared_with_the_lane_start_from_the_mean():
    # behind the slow tail, an eye from the zero level sits more than 1 mV below the mean (the test above)
    print("test: the model's eyes that the lane bench compares start from the mean")
    parameters = slow_detector_parameters()
    codes = {"ctle": 0, "meandac": 150, "offset": 0, "autozero": 0, "trim_even": 0, "trim_odd": 0, "delay": 0}
    for tap in (True, False):
        eye = training.reference_eye(parameters, codes, training.merged_conditions({}), tap=tap, first=32)
        assert abs(eye["centre_mv"]) < 0.5
    figures, _, _ = lane_eye(parameters, codes, first=32, last=159)
    assert abs(figures["eye_centre_mv"]) < 0.5


def test_pulse_baseline_is_settled_behind_a_slow_detector():
    print("test: the statistical eye's baseline of zeros starts settled")
    parameters = slow_detector_parameters()
    codes = {"ctle": 0, "meandac": 150, "delay": 0}
    _, _, baseline = la_input_pulse(parameters, codes, 200.0, cursors=64)
    assert baseline[0] == pytest.approx(-30e-3, abs=1e-6)
    assert baseline[-1] == pytest.approx(baseline[0], abs=1e-6)
