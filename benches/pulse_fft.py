#!/usr/bin/env python3
"""Detector pulse against the FFT of its AC response."""
import os
import sys

import numpy as np

STEP = 0.5e-12
WINDOW = 16e-9
PULSE = [(0.0, 0.0), (100e-12, 0.0), (102e-12, 1e-3), (162.5e-12, 1e-3), (164.5e-12, 0.0), (WINDOW, 0.0)]


def load(path, columns, rows=2):
    """Read a wrdata file, failing on a missing, empty or short one."""
    if not os.path.isfile(path):
        raise SystemExit(f"pulse_fft: missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"pulse_fft: garbled {path}: {error}") from error
    if data.shape[0] < rows or data.shape[1] < columns or not np.all(np.isfinite(data)):
        raise SystemExit(f"pulse_fft: garbled {path}")
    return data


def predicted_pulse(frequency, response, dc_response):
    """Inverse FFT of the response times the spectrum of the sampled input pulse."""
    count = int(round(WINDOW / STEP))
    time = np.arange(count) * STEP
    times, values = zip(*PULSE)
    stimulus = np.interp(time, times, values)
    bins = np.fft.rfftfreq(count, STEP)
    expected = np.arange(1, len(bins)) * (1.0 / WINDOW)
    if len(frequency) < len(bins) - 1 or not np.allclose(frequency[: len(bins) - 1], expected, rtol=1e-6):
        raise SystemExit("pulse_fft: AC grid does not match the FFT bins")
    transfer = np.concatenate(([dc_response], response[: len(bins) - 1]))
    return time, np.fft.irfft(np.fft.rfft(stimulus) * transfer, count)


def error_percent(time, predicted, sim_time, sim_value):
    """Worst difference over the record as a share of the simulated peak."""
    simulated = np.interp(time, sim_time, sim_value)
    peak = np.max(np.abs(simulated))
    if peak <= 0:
        raise SystemExit("pulse_fft: the simulated pulse is empty")
    return 100.0 * np.max(np.abs(simulated - predicted)) / peak


def main(folder):
    print("pulse_fft: reading the AC and transient records", file=sys.stderr)
    ac = load(os.path.join(folder, "detector_ac.txt"), 4)
    dc = load(os.path.join(folder, "detector_dc.txt"), 2, rows=1)
    pulse = load(os.path.join(folder, "detector_pulse.txt"), 2)
    response = ac[:, 1] + 1j * ac[:, 3]
    time, predicted = predicted_pulse(ac[:, 0], response, dc[0, 1])
    print(f"pulse_fft_error_pct = {error_percent(time, predicted, pulse[:, 0], pulse[:, 1]):.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
