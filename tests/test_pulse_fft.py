"""Detector pulse against FFT, on a response with a known time answer."""
import os
import sys

import numpy as np
import pytest
from scipy import signal

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pulse_fft  # noqa: E402

PROMPT = 0.15
POLE = 0.3e9


def write_records(folder, shift=0.0, gain=1.0):
    """AC, DC and transient records of a prompt share plus one pole, the pulse from an exact simulation."""
    frequency = np.arange(1, 16001) * (1.0 / pulse_fft.WINDOW)
    response = gain * (PROMPT + (1 - PROMPT) / (1 + 1j * frequency / POLE))
    np.savetxt(folder / "detector_ac.txt", np.column_stack([frequency, response.real, frequency, response.imag]))
    np.savetxt(folder / "detector_dc.txt", np.array([[1.0, gain]]))

    time = np.arange(0, pulse_fft.WINDOW, 0.25e-12)
    times, values = zip(*pulse_fft.PULSE)
    stimulus = np.interp(time - shift, times, values)
    tau = 1 / (2 * np.pi * POLE)
    _, diffused, _ = signal.lsim(([1 - PROMPT], [tau, 1]), stimulus, time, interp=True)
    np.savetxt(folder / "detector_pulse.txt", np.column_stack([time, PROMPT * stimulus + diffused]))


def figure(folder, capsys):
    pulse_fft.main(str(folder))
    line = capsys.readouterr().out.strip().splitlines()[-1]
    name, value = line.split(" = ")
    assert name == "pulse_fft_error_pct"
    return float(value)


def test_matching_records_agree(tmp_path, capsys):
    write_records(tmp_path)
    assert figure(tmp_path, capsys) < 0.5


def test_a_shifted_pulse_is_caught(tmp_path, capsys):
    write_records(tmp_path, shift=2e-12)
    assert figure(tmp_path, capsys) > 5


def test_a_doubled_response_is_caught(tmp_path, capsys):
    write_records(tmp_path)
    frequency, real, _, imaginary = np.loadtxt(tmp_path / "detector_ac.txt", unpack=True)
    np.savetxt(tmp_path / "detector_ac.txt", np.column_stack([frequency, 2 * real, frequency, 2 * imaginary]))
    assert figure(tmp_path, capsys) > 50


def test_a_missing_record_fails(tmp_path):
    write_records(tmp_path)
    os.remove(tmp_path / "detector_pulse.txt")
    with pytest.raises(SystemExit):
        pulse_fft.main(str(tmp_path))


def test_a_garbled_record_fails(tmp_path):
    write_records(tmp_path)
    (tmp_path / "detector_ac.txt").write_text("1 2 3\nnan x\n")
    with pytest.raises(SystemExit):
        pulse_fft.main(str(tmp_path))


def test_a_wrong_grid_fails(tmp_path):
    write_records(tmp_path)
    frequency, real, _, imaginary = np.loadtxt(tmp_path / "detector_ac.txt", unpack=True)
    np.savetxt(tmp_path / "detector_ac.txt", np.column_stack([frequency * 1.5, real, frequency * 1.5, imaginary]))
    with pytest.raises(SystemExit):
        pulse_fft.main(str(tmp_path))
