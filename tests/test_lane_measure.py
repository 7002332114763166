"""Lane measurements against signals with known answers."""
import os
import stat
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402

CASES = os.path.join(HERE, "cases")
UI = lane.UI


# PRBS7

def test_prbs7_follows_its_polynomial():
    bits = lane.prbs7(400)
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]


def test_prbs7_has_period_127_and_balance():
    bits = lane.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    for shift in range(1, 127):
        assert bits[:127] != bits[shift:shift + 127]


def test_prbs7_rejects_a_zero_seed():
    with pytest.raises(lane.LaneError):
        lane.prbs7(10, seed=0)


# Comparison

def stream_with_latency(sent, lead=23, tail=9):
    rng = np.random.default_rng(1)
    return [int(b) for b in rng.integers(0, 2, lead)] + list(sent) + [int(b) for b in rng.integers(0, 2, tail)]


def test_compare_clean_stream():
    sent = lane.prbs7(191)
    errors, bits, _ = lane.compare(sent, stream_with_latency(sent))
    assert (errors, bits) == (0, 127)


def test_compare_counts_one_error():
    sent = lane.prbs7(191)
    received = stream_with_latency(sent)
    received[23 + 100] ^= 1
    assert lane.compare(sent, received)[:2] == (1, 127)


def test_compare_counts_two_adjacent_errors():
    sent = lane.prbs7(191)
    received = stream_with_latency(sent)
    received[23 + 150] ^= 1
    received[23 + 151] ^= 1
    assert lane.compare(sent, received)[:2] == (2, 127)


def test_compare_ignores_preamble_errors():
    sent = lane.prbs7(191)
    received = stream_with_latency(sent)
    for index in range(23, 23 + 40):
        received[index] ^= 1
    assert lane.compare(sent, received)[:2] == (0, 127)


def test_compare_catches_a_slipped_bit():
    sent = lane.prbs7(191)
    received = stream_with_latency(sent)
    del received[23 + 120]
    errors, bits, _ = lane.compare(sent, received)
    assert bits == 127
    assert errors >= 10


def test_compare_reports_no_bits_on_a_short_stream():
    sent = lane.prbs7(191)
    errors, bits, offset = lane.compare(sent, sent[:100])
    assert bits == 0 and offset is None


def test_received_stream_follows_the_age_map():
    word = list(range(16))
    order = [1, 0] + list(range(2, 16))
    assert lane.received_stream([word], order)[:3] == [1, 0, 2]
    with pytest.raises(lane.LaneError):
        lane.received_stream([word], [0] * 16)


def test_capture_words_samples_at_the_chosen_edge():
    sample = np.arange(4000)
    time = sample * 1e-12
    clock = np.where(sample % 1000 < 500, 0.7, 0.0)
    # the line changes with each rising edge, so it is stable at the falling edge
    line = np.where(sample % 2000 < 1000, 0.7, 0.0)
    falling = lane.capture_words(time, clock, [line], 0.35, "fall")
    rising = lane.capture_words(time, clock, [line], 0.35, "rise")
    assert [w[0] for w in falling] == [1, 0, 1, 0]
    assert len(rising) == 3


# Eye

def nrz(bits, amplitude, offset, rise, delay, step=0.1e-12):
    """Differential NRZ with linear transitions of the given duration centred on the bit boundaries."""
    stop = lane.DATA_START + (len(bits) + 14) * UI
    time = np.arange(0.0, stop, step)
    levels = np.array([amplitude if b else -amplitude for b in bits])
    position = (time - lane.DATA_START - delay) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    value = levels[index]
    # blend towards the previous bit inside the transition
    fraction = position - np.floor(position)
    previous = levels[np.clip(index - 1, 0, len(bits) - 1)]
    half = rise / UI / 2
    blend = (fraction < half) & (index > 0)
    weight = 0.5 + fraction[blend] / (2 * half)
    value = value.astype(float)
    value[blend] = previous[blend] * (1 - weight) + levels[index][blend] * weight
    late = (fraction > 1 - half) & (index < len(bits) - 1)
    following = levels[np.clip(index + 1, 0, len(bits) - 1)]
    weight = (fraction[late] - (1 - half)) / (2 * half)
    value[late] = levels[index][late] * (1 - weight) + following[late] * weight
    return time, value + offset


@pytest.mark.parametrize("offset", [0.025, -0.025])
def test_eye_height_width_and_centre(offset):
    bits = lane.prbs7(191)
    amplitude, rise, delay = 0.1, 20e-12, 187e-12
    time, differential = nrz(bits, amplitude, offset, rise, delay)
    phases, ones, zeros = lane.eye_profile(time, differential, bits, lane.DATA_START)
    height, width, centre, phase = lane.eye_figures(phases, ones, zeros)
    assert height == pytest.approx(2 * amplitude, rel=0.01)
    assert centre == pytest.approx(offset, abs=0.001)
    expected_width = (UI - rise * abs(offset) / amplitude) / UI
    assert width == pytest.approx(expected_width, abs=0.01)
    # the centre lies half a UI after the delay, to within the shift that the offset gives the crossings
    assert ((phase - delay) % UI) / UI == pytest.approx(0.5, abs=0.05)


def test_eye_closed_at_zero_threshold_has_no_width():
    bits = lane.prbs7(191)
    time, differential = nrz(bits, 0.05, 0.08, 20e-12, 100e-12)
    height, width, centre, _ = lane.eye_figures(*lane.eye_profile(time, differential, bits, lane.DATA_START))
    assert height == pytest.approx(0.1, rel=0.02)
    assert width == 0.0
    assert centre == pytest.approx(0.08, abs=0.002)


def test_eye_fails_on_a_short_waveform():
    bits = lane.prbs7(191)
    time, differential = nrz(bits, 0.1, 0.0, 20e-12, 0.0)
    with pytest.raises(lane.LaneError):
        lane.eye_profile(time[: len(time) // 2], differential[: len(time) // 2], bits, lane.DATA_START)


@pytest.mark.parametrize("shift", [0.2, -0.3])
def test_sampling_offset_sign_and_size(shift):
    centre = 300e-12
    edges = lane.DATA_START + centre + np.arange(50) * 2 * UI + shift * UI
    assert lane.sampling_offset(edges, centre, lane.DATA_START) == pytest.approx(shift, abs=1e-6)


def test_worst_keeps_sign_in_either_order():
    assert lane.worst([0.05, -0.08]) == -0.08
    assert lane.worst([-0.08, 0.05]) == -0.08
    assert lane.worst([0.09, -0.02]) == 0.09


# Energy

def test_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert lane.energy_per_bit(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.0875, rel=1e-6)


def test_energy_fails_when_the_supply_takes_power():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(lane.LaneError):
        lane.energy_per_bit(time, np.full_like(time, 1e-3), 0.7, 2e-9, 8e-9)


# Runs that fail

def test_check_log_fails_on_an_abort_with_exit_code_zero():
    with open(os.path.join(CASES, "aborted.log")) as handle:
        text = handle.read()
    with pytest.raises(lane.LaneError):
        lane.check_log(text, 0)


def test_check_log_accepts_a_clean_log_and_fails_on_an_exit_code():
    with open(os.path.join(CASES, "clean.log")) as handle:
        text = handle.read()
    lane.check_log(text, 0)
    with pytest.raises(lane.LaneError):
        lane.check_log(text, 1)


def test_check_log_fails_on_a_singular_matrix_only_without_an_operating_point():
    for name in ("singular_recovered.log", "singular_transient_op.log"):
        with open(os.path.join(CASES, name)) as handle:
            lane.check_log(handle.read(), 0)
    with open(os.path.join(CASES, "singular_unrecovered.log")) as handle:
        text = handle.read()
    with pytest.raises(lane.LaneError, match="no operating point"):
        lane.check_log(text, 0)


def test_read_waves_fails_on_garbled_and_missing_files(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.read_waves(os.path.join(CASES, "garbled_waves.txt"), ["v(a)", "v(b)"], 1e-9)
    with pytest.raises(lane.LaneError):
        lane.read_waves(str(tmp_path / "absent.txt"), ["v(a)"], 1e-9)


def fake_ngspice(folder, script):
    """A stand-in ngspice on PATH that writes what the case needs and exits 0."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def run_script(tmp_path, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    (run_folder / "header.spice").write_text("* tt\n")
    (run_folder / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ)
    environment.update({
        "PATH": fake_ngspice(bin_folder, script) + os.pathsep + environment["PATH"],
        "SIGNOFF_DIR": str(run_folder),
        "SIGNOFF_HEADER": str(run_folder / "header.spice"),
        "SIGNOFF_NETLIST": str(run_folder / "cells.spice"),
        "SIGNOFF_VDD": "0.7",
        "SIGNOFF_CORNER": "tt",
    })
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_script_fails_on_an_aborted_run(tmp_path):
    result = run_script(tmp_path, f"cat {os.path.join(CASES, 'aborted.log')}\nexit 0\n")
    assert result.returncode != 0
    assert "aborted" in result.stderr


def test_script_fails_on_a_garbled_waveform(tmp_path):
    script = (f"cat {os.path.join(CASES, 'clean.log')}\n"
              f"cp {os.path.join(CASES, 'garbled_waves.txt')} lane_waves.txt\nexit 0\n")
    result = run_script(tmp_path, script)
    assert result.returncode != 0
    assert "garbled" in result.stderr or "values" in result.stderr


def test_script_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py")], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
