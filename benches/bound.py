"""Noise bound of the front end"""
import argparse
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import brentq
from scipy.signal import bessel, butter, freqs
from scipy.special import log_ndtr, ndtri

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.eye import isi_distribution, log_error_rate  # noqa: E402
from model.measure import (LA_CODE, AC_VECTORS, Measurements, MeasurementError, log_figures,  # noqa: E402
                           read_columns, read_complex)
from model.stimulus import UI  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUNS = os.path.join(ROOT, "build/signoff/kauri/spec/model")
SWING = 200e-6
JITTER = 1e-12
TARGET_BER = 1e-12
TARGET_Q = float(-ndtri(TARGET_BER))
MODEL_NOISE_BAND = 12e9
TIME_STEP = UI / 32
PULSE_SPAN = 512
CURSORS_BEFORE = 16
CURSORS_AFTER = 48
PHASES = 17
THRESHOLDS = 9
NOISE_GRID = np.logspace(6, 11, 6000)
WHITE_FIT_BAND = (0.5e9, 12e9)

# Candidate targets: (family, band in Hz, shape)
RAISED_COSINE = [("raised cosine", nyquist * 1e9, rolloff)
                 for nyquist in np.arange(5.0, 9.01, 0.25) for rolloff in np.arange(0.0, 1.001, 0.1)
                 if nyquist * (1 + rolloff) < 15.5]
BUTTERWORTH = [("Butterworth", corner * 1e9, order)
               for order in range(2, 7) for corner in np.arange(4.0, 14.01, 0.5)]
BESSEL = [("Bessel", corner * 1e9, order) for order in range(2, 7) for corner in np.arange(4.0, 14.01, 0.5)]
INTEGRATOR = [("integrator", 1.0 / (window * UI), window) for window in np.arange(0.5, 1.001, 0.05)]
CANDIDATES = RAISED_COSINE + BUTTERWORTH + BESSEL + INTEGRATOR


class BoundError(Exception):
    """A bound that cannot be computed from its inputs."""


# Inputs

class FrontEnd:
    """The detector's response, the TIA pair's response at its first mean and its input noise density.

    density(f) gives the one-sided input current noise density at the pad in A/rtHz; past its last measured
    frequency it holds its last value up to the AC grid's end, and is zero past that."""

    def __init__(self, frequency, detector, tia, noise_frequency, noise_density, mean, source):
        self.frequency = np.asarray(frequency, dtype=float)
        self.detector = np.asarray(detector, dtype=complex)
        self.tia = np.asarray(tia, dtype=complex)
        self.noise_frequency = np.asarray(noise_frequency, dtype=float)
        self.noise_density = np.asarray(noise_density, dtype=float)
        self.mean = float(mean)
        self.source = source
        self.check()

    def check(self):
        count = len(self.frequency)
        if count < 10 or self.detector.shape != (count,) or self.tia.shape != (count,):
            raise BoundError(f"{self.source}: the responses do not match the frequency grid")
        if len(self.noise_frequency) < 10 or self.noise_density.shape != self.noise_frequency.shape:
            raise BoundError(f"{self.source}: the noise density does not match its frequencies")
        for name in ("frequency", "detector", "tia", "noise_frequency", "noise_density"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise BoundError(f"{self.source}: {name} holds non-finite values")
        if np.any(np.diff(self.frequency) <= 0) or np.any(np.diff(self.noise_frequency) <= 0):
            raise BoundError(f"{self.source}: a frequency grid does not rise")
        if np.any(self.noise_density <= 0) or np.any(np.abs(self.detector) <= 0):
            raise BoundError(f"{self.source}: a noise density or a detector response is not positive")
        if self.noise_frequency[-1] > self.frequency[-1]:
            raise BoundError(f"{self.source}: the noise runs past the AC grid")

    def detector_magnitude(self, frequency):
        """|detector| interpolated on log scales, its first value below the grid."""
        return np.exp(np.interp(np.log(np.maximum(frequency, self.frequency[0])), np.log(self.frequency),
                                np.log(np.abs(self.detector))))

    def tia_magnitude(self, frequency):
        return np.exp(np.interp(np.log(np.maximum(frequency, self.frequency[0])), np.log(self.frequency),
                                np.log(np.abs(self.tia))))

    def density(self, frequency, band=None):
        """Input noise density in A/rtHz; band limits it, else the AC grid's end."""
        top = self.frequency[-1] if band is None else band
        value = np.interp(frequency, self.noise_frequency, self.noise_density)
        return np.where((frequency >= self.noise_frequency[0]) & (frequency <= top), value, 0.0)


def front_end_from_measurements(measurements, source):
    return FrontEnd(measurements.frequency, measurements.detector_response, measurements.tia_response[0],
                    measurements.tia_noise_frequency, measurements.tia_noise_density, measurements.tia_mean[0],
                    source)


def read_front_end(folder):
    """The front end from a run folder's model measurements, or from the block data files that the model bench
    leaves in its model folder when it saves no measurements.npz."""
    model = os.path.join(folder, "model")
    saved = os.path.join(model, "measurements.npz")
    if os.path.isfile(saved):
        try:
            return front_end_from_measurements(Measurements.from_npz(saved), saved)
        except (MeasurementError, KeyError, TypeError, ValueError, OSError) as error:
            raise BoundError(f"{saved}: {error}") from error
    response = os.path.join(model, f"ac_code{LA_CODE}.txt")
    noise = os.path.join(model, "tia_noise.txt")
    log = os.path.join(model, "frontend.log")
    for path in (response, noise, log):
        if not os.path.isfile(path):
            raise BoundError(f"{folder} holds neither model/measurements.npz nor {os.path.relpath(path, folder)}")
    try:
        frequency, values = read_complex(response, len(AC_VECTORS))
        noise_frequency, density = read_columns(noise, 1)
        with open(log) as handle:
            mean = log_figures(handle.read(), ["dac_current"])["dac_current"]
    except MeasurementError as error:
        raise BoundError(str(error)) from error
    detector = values[:, AC_VECTORS.index("-i(vshort)")]
    tia = values[:, AC_VECTORS.index("v(tiaa)-v(tiab)")]
    return FrontEnd(frequency, detector, tia, noise_frequency, density[:, 0], mean, model)


# Targets

def input_pulse(frequency):
    """Spectrum of one bit of the swing at the photocurrent, a rectangle of one UI starting at zero."""
    return SWING * UI * np.sinc(frequency * UI) * np.exp(-1j * np.pi * frequency * UI)


def raised_cosine(frequency, nyquist, rolloff):
    """Raised-cosine spectrum of unit height at DC."""
    magnitude = np.abs(frequency)
    low = (1 - rolloff) * nyquist
    high = (1 + rolloff) * nyquist
    value = np.where(magnitude <= low, 1.0, 0.0)
    if rolloff > 0:
        slope = (magnitude > low) & (magnitude < high)
        value = np.where(slope, 0.5 * (1 + np.cos(np.pi * (magnitude - low) / (2 * rolloff * nyquist))), value)
    return value


def target_response(candidate, frequency):
    """Whole response from the photocurrent to the LA's input, unit gain at DC."""
    family, band, shape = candidate
    if family == "raised cosine":
        # the pulse at the LA's input is the raised cosine itself
        spectrum = raised_cosine(frequency, band, shape) * SWING * UI
        pulse = input_pulse(frequency)
        safe = np.abs(pulse) > 1e-9 * SWING * UI
        return np.where(safe, spectrum / np.where(safe, pulse, 1.0), 0.0) * (spectrum != 0)
    if family in ("Butterworth", "Bessel"):
        design = butter(int(shape), 2 * np.pi * band, analog=True) if family == "Butterworth" else \
            bessel(int(shape), 2 * np.pi * band, analog=True, norm="mag")
        return freqs(*design, worN=2 * np.pi * np.asarray(frequency))[1]
    if family == "integrator":
        # average over a window of shape UI, the matched filter of a flat channel in white noise
        window = shape * UI
        return np.sinc(frequency * window) * np.exp(-1j * np.pi * frequency * window)
    raise BoundError(f"unknown target family {family}")


def pulse_at_la_input(candidate, top):
    """One bit of the swing at the LA's input through the target, on a grid of TIME_STEP, cut at top Hz."""
    count = PULSE_SPAN * int(round(UI / TIME_STEP))
    frequency = np.fft.rfftfreq(count, TIME_STEP)
    lead = PULSE_SPAN // 4 * UI
    spectrum = input_pulse(frequency) * target_response(candidate, frequency) * (frequency <= top)
    pulse = np.fft.irfft(spectrum * np.exp(2j * np.pi * frequency * lead), count) / TIME_STEP
    return np.arange(count) * TIME_STEP - lead, pulse


def noise_at_la_input(front, candidate, scale=1.0, band=None):
    """rms noise at the LA's input: the input density times the target over the detector."""
    frequency = NOISE_GRID
    gain = np.abs(target_response(candidate, frequency)) / front.detector_magnitude(frequency)
    density = scale * front.density(frequency, band) * gain
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))


# Statistical eye

def q_from_log_ber(log_ber):
    """The Gaussian Q whose tail holds the error rate exp(log_ber)."""
    if log_ber >= np.log(0.5):
        return 0.0
    return float(brentq(lambda q: log_ndtr(-q) - log_ber, 0.0, math.sqrt(-2 * log_ber) + 1.0))


def best_log_ber(time, pulse, sigma, jitter):
    """Natural log of the BER at the best phase and threshold, and that phase's main cursor.

    A one is the main cursor over the ISI of random bits on the other cursors, a zero the ISI alone; each has
    Gaussian noise of sigma, and the sampling instant a Gaussian jitter averaged on Hermite nodes."""
    peak = int(np.argmax(pulse))
    main_peak = float(pulse[peak])
    nodes, weights = np.polynomial.hermite_e.hermegauss(9) if jitter > 0 else (np.zeros(1), np.ones(1))
    weights = weights / weights.sum()
    offsets = UI * np.arange(-CURSORS_BEFORE, CURSORS_AFTER + 1)
    best = (np.inf, None, None)
    for phase in time[peak] + np.linspace(-UI / 2, UI / 2, PHASES):
        distributions = []
        for node in nodes:
            samples = np.interp(phase + jitter * node + offsets, time, pulse, left=0.0, right=0.0)
            main = samples[CURSORS_BEFORE]
            grid, probability = isi_distribution(np.delete(samples, CURSORS_BEFORE), sigma / 50)
            distributions.append((main, grid, probability))
        centre = float(np.mean([main / 2 + np.sum(grid * probability) for main, grid, probability in distributions]))
        for threshold in centre + main_peak * np.linspace(-0.1, 0.1, THRESHOLDS):
            terms = []
            for weight, (main, grid, probability) in zip(weights, distributions):
                one = log_error_rate(grid + main, probability, threshold, sigma, True)
                zero = log_error_rate(grid, probability, threshold, sigma, False)
                terms.append(np.log(weight) + np.logaddexp(one, zero) - np.log(2))
            value = float(np.logaddexp.reduce(terms))
            if value < best[0]:
                best = (value, phase, float(np.interp(phase, time, pulse)))
    return best


def evaluate(front, candidate, scale=1.0, jitter=JITTER, band=None):
    """Q, log10 BER, noise and main cursor of one target."""
    time, pulse = pulse_at_la_input(candidate, front.frequency[-1])
    sigma = noise_at_la_input(front, candidate, scale, band)
    if not sigma > 0:
        raise BoundError(f"no noise through the target {describe(candidate)}")
    log_ber, phase, main = best_log_ber(time, pulse, sigma, jitter)
    return {"candidate": candidate, "q": q_from_log_ber(log_ber), "log10_ber": log_ber / np.log(10),
            "sigma": sigma, "main": main, "phase": phase}


def describe(candidate):
    family, band, shape = candidate
    if family == "raised cosine":
        return f"raised cosine, Nyquist {band / 1e9:.2f} GHz, roll-off {shape:.1f}"
    if family == "integrator":
        return f"integrator over {shape:.2f} UI"
    return f"{family} order {shape}, {band / 1e9:.1f} GHz"


# Linear MMSE check

def mmse_q(front, scale=1.0, points=400):
    """Q of the infinite linear MMSE equaliser behind a matched filter, unbiased, with the ISI taken as Gaussian
    and no jitter. Signal and noise fold at the symbol rate up to the AC grid's end."""
    symbol = SWING / 2
    frequency = (np.arange(points) + 0.5) / (2 * UI * points)
    folded = np.zeros(points)
    for shift in range(int(front.frequency[-1] * UI) + 2):
        for sign in (1, -1):
            moved = np.abs(frequency + sign * shift / UI)
            if shift == 0 and sign == -1:
                continue
            inside = (moved >= front.noise_frequency[0]) & (moved <= front.frequency[-1])
            signal = (UI * np.sinc(moved * UI) * front.detector_magnitude(moved)) ** 2
            noise = (scale * front.density(moved)) ** 2 / 2
            folded += np.where(inside, signal / np.where(inside, noise, 1.0), 0.0) / UI
    error = 2 * UI * np.mean(1.0 / (1.0 + symbol ** 2 * folded)) / (2 * UI)
    return math.sqrt(max(1.0 / error - 1.0, 0.0))


# Search

def search(front, candidates=CANDIDATES, scale=1.0, jitter=JITTER, band=None, progress=None):
    results = []
    for index, candidate in enumerate(candidates):
        results.append(evaluate(front, candidate, scale, jitter, band))
        if progress and (index + 1) % 50 == 0:
            print(f"{progress}: {index + 1} of {len(candidates)} targets", file=sys.stderr)
    return sorted(results, key=lambda result: -result["q"])


def noise_factor(front, ranked, jitter=JITTER, keep=8):
    """The factor on the TIA's input noise at which the best of the leading targets reaches TARGET_Q: below one
    the noise must fall by it, above one it may grow by it."""
    factors = []
    for result in ranked[:keep]:
        candidate = result["candidate"]

        def shortfall(scale):
            return evaluate(front, candidate, scale, jitter)["q"] - TARGET_Q

        # Q falls about as the noise grows, so the bracket starts about that guess; a far smaller scale would
        # spread the ISI over a grid too fine to count
        guess = max(result["q"], 0.1) / TARGET_Q
        low, high = guess / 2, guess * 2
        while shortfall(low) <= 0 and low > guess / 64:
            low /= 2
        while shortfall(high) > 0 and high < guess * 64:
            high *= 2
        if shortfall(low) <= 0 or shortfall(high) > 0:
            continue
        factors.append(float(brentq(shortfall, low, high, rtol=1e-3)))
    if not factors:
        raise BoundError("no target reaches the Q goal at any noise")
    return max(factors)


def white_and_rising(front):
    """Fit the input noise power density as a white part plus a part rising as f squared, over WHITE_FIT_BAND."""
    keep = (front.noise_frequency >= WHITE_FIT_BAND[0]) & (front.noise_frequency <= WHITE_FIT_BAND[1])
    # fit in GHz and pA, where both columns are of a size
    frequency = front.noise_frequency[keep] / 1e9
    power = (front.noise_density[keep] / 1e-12) ** 2
    matrix = np.vstack([np.ones_like(frequency), frequency ** 2]).T
    (white, rising), *_ = np.linalg.lstsq(matrix, power, rcond=None)
    if white < 0 or rising < 0:
        raise BoundError(f"{front.source}: the noise power does not fit a white part plus a rising one")
    return float(white) * 1e-24, float(rising) * 1e-24 / 1e18


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
BOLTZMANN = 1.380649e-23


def spice_value(text, parameters):
    """A resistor's value such as 310, 1.5k or {310*rfac}, with the named parameters."""
    factors = text.strip("{}").lower().split("*")
    value = 1.0
    for factor in factors:
        if factor in parameters:
            value *= parameters[factor]
            continue
        match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", factor)
        if not match:
            raise BoundError(f"cannot read the value {text}")
        value *= float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)
    return value


def resistor_noise(folder):
    """The thermal noise density at the pad of the resistors on one TIA half's input, for both halves, from the
    run folder's netlist and corner; half B's is referred through equal transimpedance."""
    header = os.path.join(folder, "header.spice")
    cells = os.path.join(folder, "cells.spice")
    for path in (header, cells):
        if not os.path.isfile(path):
            raise BoundError(f"missing {path}")
    with open(header) as handle:
        text = handle.read()
    temperature = re.search(r"^\.temp\s+([-0-9.eE+]+)", text, re.MULTILINE | re.IGNORECASE)
    rfac = re.search(r"^\.param\s+rfac\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not temperature or not rfac:
        raise BoundError(f"{header} gives no .temp or rfac")
    conductance = 0.0
    inside = False
    with open(cells) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1].lower() == "tia_half"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0].lower().startswith("r") and "in" in [word.lower() for word in words[1:3]]:
                conductance += 1.0 / spice_value(words[3], {"rfac": float(rfac.group(1))})
    if conductance == 0:
        raise BoundError(f"{cells} has no resistor on tia_half's input")
    return math.sqrt(2 * 4 * BOLTZMANN * (float(temperature.group(1)) + 273.15) * conductance)


def variant(front, density, name):
    return FrontEnd(front.frequency, front.detector, front.tia, front.noise_frequency, density, front.mean,
                    f"{front.source} ({name})")


def analyse(folder, corner, quick=False):
    """The bound at one corner, with the check and the what-ifs."""
    print(f"bound: {corner}: reading {folder}", file=sys.stderr)
    front = read_front_end(folder)
    print(f"bound: {corner}: searching {len(CANDIDATES)} targets", file=sys.stderr)
    ranked = search(front, progress=f"bound: {corner}")
    best = ranked[0]
    candidate = best["candidate"]
    families = {}
    for result in ranked:
        families.setdefault(result["candidate"][0], result)
    print(f"bound: {corner}: best {describe(candidate)}, Q {best['q']:.2f}", file=sys.stderr)
    report = {"corner": corner, "source": front.source, "mean": front.mean, "best": best, "families": families}
    report["model_band"] = evaluate(front, candidate, band=MODEL_NOISE_BAND)
    report["no_jitter"] = search(front, [result["candidate"] for result in ranked[:8]], jitter=0.0)[0]
    report["mmse_q"] = mmse_q(front)
    print(f"bound: {corner}: noise factor to Q {TARGET_Q:.2f}", file=sys.stderr)
    report["noise_factor"] = noise_factor(front, ranked)
    # equaliser over the TIA and detector at the optimum, against its DC gain
    frequency = np.logspace(7, np.log10(16e9), 400)
    equaliser = np.abs(target_response(candidate, frequency)) / (front.detector_magnitude(frequency)
                                                               * front.tia_magnitude(frequency))
    report["equaliser_peak_db"] = float(20 * np.log10(equaliser.max() / equaliser[0]))
    report["equaliser_peak_hz"] = float(frequency[np.argmax(equaliser)])
    report["tia_dc_ohm"] = float(front.tia_magnitude(np.array([1e8]))[0])
    report["detector_8g"] = float(front.detector_magnitude(np.array([8e9]))[0] / np.abs(front.detector[0]))
    # share of the noise power by band at the optimum
    edges = [0.0, 2e9, 8e9, 12e9, np.inf]
    gain = np.abs(target_response(candidate, NOISE_GRID)) / front.detector_magnitude(NOISE_GRID)
    power = (front.density(NOISE_GRID) * gain) ** 2
    total = np.trapezoid(power, NOISE_GRID)
    report["noise_share"] = [float(np.trapezoid(power * ((NOISE_GRID >= low) & (NOISE_GRID < high)), NOISE_GRID)
                                   / total) for low, high in zip(edges[:-1], edges[1:])]
    if quick:
        return report
    # what-ifs, each re-searched over the leading targets' families
    print(f"bound: {corner}: what-ifs", file=sys.stderr)
    white, rising = white_and_rising(front)
    report["white_density"] = math.sqrt(white)
    report["resistor_density"] = resistor_noise(folder)
    report["rising_at_8g"] = math.sqrt(rising) * 8e9
    flat_detector = FrontEnd(front.frequency, np.ones_like(front.detector), front.tia, front.noise_frequency,
                             front.noise_density, front.mean, f"{front.source} (flat detector)")
    frequency = front.noise_frequency
    power = front.noise_density ** 2
    low_white = power - white / 2 * (frequency >= WHITE_FIT_BAND[0])
    low_rising = power - rising / 2 * frequency ** 2 * (frequency >= WHITE_FIT_BAND[0])
    whatifs = {
        "half A alone (density / sqrt 2)": variant(front, front.noise_density / math.sqrt(2), "half A"),
        "white power halved": variant(front, np.sqrt(np.maximum(low_white, power * 0.05)), "white"),
        "rising power halved": variant(front, np.sqrt(np.maximum(low_rising, power * 0.05)),
                                                         "rising"),
        "no rise (density at its 1 GHz value)": variant(
            front, np.full_like(power, float(np.interp(1e9, frequency, front.noise_density))), "no rise"),
        "flat detector": flat_detector,
    }
    short = [result["candidate"] for result in ranked[:4]]
    short += [result["candidate"] for result in families.values()]
    report["whatifs"] = {name: search(changed)[0] if name == "flat detector" else search(changed, short)[0]
                         for name, changed in whatifs.items()}
    return report


# Document

def table_rows(reports):
    lines = ["| corner | best Q | -log10 BER | target at the optimum | noise | main cursor | noise factor to Q 7.03 |"
             " MMSE Q, no jitter |",
             "|---|---|---|---|---|---|---|---|"]
    for report in reports:
        best = report["best"]
        lines.append(f"| {report['corner']} | {best['q']:.2f} | {-best['log10_ber']:.1f} | "
                     f"{describe(best['candidate'])} | {best['sigma'] * 1e6:.2f} uA | {best['main'] * 1e6:.1f} uA | "
                     f"{report['noise_factor']:.2f} | {report['mmse_q']:.2f} |")
    return lines


def write_document(reports, path, run):
    names = list(reports[0]["whatifs"]) if "whatifs" in reports[0] else []
    lines = [
        "<!-- generated by benches/bound.py (make bound); edit the generator, not this file -->",
        "# Noise bound of the front end",
        "",
        "This page gives the best Q at the LA's input that the detector and the TIA pair allow, at 200 uApp of "
        "photocurrent with 1 ps rms of clock jitter, behind an ideal CTLE and LA: noiseless, linear, with any "
        "response, and no DFE. The bound is the best of several families of such equalisers, and the linear MMSE "
        "equaliser checks it from above. No gain after the TIA lowers the TIA's own noise, so if the bound falls "
        f"short of Q {TARGET_Q:.2f} (BER 1e-12), only a quieter TIA can close the gap.",
        "",
        "## How the bound is computed",
        "",
        "You run `make bound`, which runs `benches/bound.py` on the model bench's block data at each corner of a "
        "signoff run, by default the last `signoff run`, and rewrites this page; `BOUND_RUNS` names another run's "
        "model folders and `BOUND_RUN` its name. The script takes the detector's measured response, the TIA pair's "
        "measured response at its first mean and the pair's measured input noise density at the pad, both halves "
        "across the differential output. It reads `model/measurements.npz` where the run saved one, and otherwise "
        "the model bench's own AC and noise data files.",
        "",
        "Each candidate equaliser is named by its target, the whole response from the photocurrent to the LA's "
        "input. The signal then depends on the target alone, and the noise at the LA's input is the input noise "
        "density times the target over the detector's response, so the TIA's own response drops out. The "
        "families are a raised-cosine pulse swept over its Nyquist frequency and roll-off, Butterworth and Bessel "
        "responses of order 2 to 6 swept over their 3 dB frequency, and an integrator over half to one UI. "
        "For each target the statistical eye of the lane model counts the ISI of 16 cursors before and 48 after "
        "the main one, with Gaussian noise and jitter, at the best of 17 phases and 9 thresholds. Q is the "
        "Gaussian Q of that BER. The noise factor is the factor on the TIA's input noise density at which the "
        "best of the eight leading targets reaches Q 7.03, so a factor below one is how much the noise must fall.",
        "",
        "The measured noise stops at 12 GHz. Past it the density is held at its 12 GHz value up to 100 GHz, the "
        "end of the AC data. The density still rises there, so this is optimistic, and counting no noise past "
        "12 GHz is more optimistic still: the column \"to 12 GHz\" gives the best target's Q counted that way. "
        "The lane model takes the whole chain's noise over its whole band. The linear MMSE equaliser behind a "
        "matched filter, with the ISI taken "
        "as Gaussian and no jitter, is the check from above: no linear equaliser does better than its Q without "
        "jitter.",
        "",
        "## Results",
        "",
        f"The figures come from the model bench's block data of {run}, from the schematic. The noise and "
        "the main cursor are referred to the photocurrent (the target has unit gain at DC); multiply them by the "
        "TIA's transimpedance for volts at its output with an equaliser of unit DC gain.",
        "",
        *table_rows(reports),
        "",
        "| corner | mean | Q to 12 GHz | Q without jitter | TIA at 100 MHz | equaliser's peak over its DC gain |"
        " noise power below 2, 2 to 8, 8 to 12, above 12 GHz |",
        "|---|---|---|---|---|---|---|",
    ]
    for report in reports:
        shares = ", ".join(f"{100 * share:.0f}" for share in report["noise_share"])
        lines.append(f"| {report['corner']} | {report['mean'] * 1e6:.1f} uA | {report['model_band']['q']:.2f} | "
                     f"{report['no_jitter']['q']:.2f} | {report['tia_dc_ohm']:.0f} ohm | "
                     f"{report['equaliser_peak_db']:.1f} dB at {report['equaliser_peak_hz'] / 1e9:.1f} GHz | "
                     f"{shares} % |")
    lines += ["", "The best of each family at each corner:", "",
              "| corner | " + " | ".join(["raised cosine", "Butterworth", "Bessel", "integrator"]) + " |",
              "|---|---|---|---|---|"]
    for report in reports:
        cells = []
        for family in ("raised cosine", "Butterworth", "Bessel", "integrator"):
            result = report["families"][family]
            cells.append(f"Q {result['q']:.2f}, {describe(result['candidate'])}")
        lines.append(f"| {report['corner']} | " + " | ".join(cells) + " |")
    if names:
        lines += ["", "## What limits the bound", "",
                  "Each column below changes one thing in the TIA's input noise or the detector and searches the "
                  "leading targets again (the flat detector searches them all). The white part and the part rising "
                  "as f squared come from a fit of the noise power density from 0.5 to 12 GHz; halving one "
                  "removes half of its power there.", "",
                  "| corner | today | white density | of it, the input resistors' | rising part at 8 GHz | "
                  + " | ".join(names) + " |",
                  "|---|---|---|---|---|" + "---|" * len(names)]
        for report in reports:
            cells = [f"{report['whatifs'][name]['q']:.2f}" for name in names]
            lines.append(f"| {report['corner']} | {report['best']['q']:.2f} | "
                         f"{report['white_density'] * 1e12:.1f} pA/rtHz | "
                         f"{report['resistor_density'] * 1e12:.1f} pA/rtHz | {report['rising_at_8g'] * 1e12:.1f} pA/rtHz"
                         f" | " + " | ".join(cells) + " |")
    lines += ["", "## What it means for the TIA", "", *meaning(reports)]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def span(values, form="{:.2f}"):
    low, high = min(values), max(values)
    return form.format(low) if form.format(low) == form.format(high) else f"{form.format(low)} to {form.format(high)}"


def meaning(reports):
    """Sentences drawn from the figures."""
    worst = min(reports, key=lambda report: report["best"]["q"])
    factor = min(report["noise_factor"] for report in reports)
    lines = []
    if worst["best"]["q"] >= TARGET_Q:
        lines.append(f"The bound clears Q {TARGET_Q:.2f} at every corner. The worst is {worst['corner']} at Q "
                     f"{worst['best']['q']:.2f}, where the TIA's input noise could grow by a factor of "
                     f"{factor:.2f} before the best equaliser falls to BER 1e-12. The TIA as it stands therefore "
                     "allows the goal, and the gap between the lane and the goal lies in the equaliser and the "
                     "noise that the stages after the TIA add, which this bound leaves out.")
    else:
        short = [report["corner"] for report in reports if report["best"]["q"] < TARGET_Q]
        lines.append(f"The bound falls short of Q {TARGET_Q:.2f} at {', '.join(short)}. The worst is "
                     f"{worst['corner']} at Q {worst['best']['q']:.2f}, where the TIA's input noise density must "
                     f"fall by a factor of {1 / factor:.2f} for the best equaliser to reach BER 1e-12, and even the "
                     f"linear MMSE equaliser without jitter reaches only Q {worst['mmse_q']:.2f} there. That factor "
                     "leaves nothing for the noise of the CTLE, the LA and the slicer, which the bound takes as "
                     "noiseless, nor for a real CTLE's distance from the ideal target, so the TIA needs to fall "
                     "further than it.")
    mmse = [report["mmse_q"] / report["no_jitter"]["q"] for report in reports]
    lines += ["", f"The linear MMSE equaliser reaches {span(mmse)} times the best target's Q without jitter, so the "
              "families leave that much on the table at most, on the MMSE's Gaussian view of the ISI."]
    if "whatifs" not in reports[0]:
        return lines
    whatifs = reports[0]["whatifs"]
    flat = [report["whatifs"]["flat detector"]["q"] for report in reports]
    share = [100 * sum(report["noise_share"][1:]) for report in reports]
    lines += ["", f"The detector limits most. Its response falls to {span([r['detector_8g'] for r in reports])} "
              "of its DC value by 8 GHz, so the equaliser lifts the TIA's input noise at high frequency by the "
              f"inverse, and {span(share, '{:.0f}')} % of the noise power at the optimum lies above 2 GHz. With a "
              f"flat detector the same TIA would give Q {span(flat)}."]
    changes = [name for name in whatifs if name != "flat detector"]
    worst_q = {name: min(report["whatifs"][name]["q"] for report in reports) for name in changes}
    ranked = sorted(changes, key=lambda name: -worst_q[name])
    lines += ["", "Of the changes to the TIA's noise, each with its lowest Q over the corners, the one that helps "
              "most comes first: " + ", ".join(f"{name} gives Q {worst_q[name]:.2f}" for name in ranked)
              + ". Half A alone divides the pair's density by the square root of two, as for two halves of equal "
              "noise; it is what a half B filtered to DC would leave, since half B then only sets the reference "
              "level. No rise is no design, but it shows what the rising part costs."]
    white = [report["white_density"] for report in reports]
    resistors = [report["resistor_density"] for report in reports]
    rising = [report["rising_at_8g"] for report in reports]
    lines += ["", f"The white part of the input noise, {span([1e12 * w for w in white], '{:.1f}')} pA/rtHz, is "
              f"mostly the thermal noise of Rf and Rlift on both halves' inputs, "
              f"{span([1e12 * r for r in resistors], '{:.1f}')} pA/rtHz or "
              f"{span([100 * (r / w) ** 2 for r, w in zip(resistors, white)], '{:.0f}')} % of its power. A larger Rf lowers it as one over the "
              "square root of Rf, at the cost of the TIA's band, and filtering half B to DC removes half B's share "
              "of it and of the rest. The part that rises with frequency, "
              f"{span([1e12 * r for r in rising], '{:.1f}')} pA/rtHz at 8 GHz, is the input device's voltage noise "
              "across the input capacitance; a larger gm at the same capacitance lowers it. Either change spends "
              "power or band within the analog lane's energy cap of 0.5 pJ/bit at tt."]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Bound the Q at the LA's input that the TIA allows.")
    parser.add_argument("--folder", default=RUNS,
                        help="a folder holding the model bench's run folder at each corner (default: the last "
                             "signoff run's)")
    parser.add_argument("--run", help="the run's name for the guide (default: the folder)")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--doc", help="write the guide here")
    parser.add_argument("--quick", action="store_true", help="skip the what-ifs")
    arguments = parser.parse_args()
    reports = []
    try:
        for corner in arguments.corners:
            reports.append(analyse(os.path.join(arguments.folder, corner), corner, arguments.quick))
    except BoundError as error:
        sys.exit(f"bound: {error}")
    for line in table_rows(reports):
        print(line)
    for report in reports:
        print(f"bound_q_{report['corner']} = {report['best']['q']:.4g}")
        print(f"bound_noise_factor_{report['corner']} = {report['noise_factor']:.4g}")
    if arguments.doc:
        write_document(reports, arguments.doc, arguments.run or arguments.folder)
        print(f"bound: wrote {arguments.doc}", file=sys.stderr)


if __name__ == "__main__":
    main()
