"""Detector variants for training cases.

Each variant keeps the form of benches/detector.sp, a prompt share and four RC diffusion branches, and the model
takes it as its short-circuit current response. The junction and pad capacitances stay those of the bench, so the
TIA's fitted input response holds for every variant.
"""
import dataclasses
import json
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DETECTORS = ROOT / "tests" / "cases" / "detectors.json"
BRANCHES = 4
# Frequencies of the specification's loss and slope
LOSS_FREQUENCY = 8e9
SLOPE_FREQUENCY = 0.8e9


class DetectorError(Exception):
    """A detector variant that cannot be used."""


def load_detectors(path=DETECTORS):
    """The detector variants of a case file, by name; raise on a garbled entry."""
    try:
        with open(path) as handle:
            detectors = json.load(handle)["detectors"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DetectorError(f"cannot read the detectors of {path}: {error}") from error
    if not isinstance(detectors, dict) or not detectors:
        raise DetectorError(f"{path} names no detector")
    for name, entry in detectors.items():
        check_entry(name, entry)
    return detectors


def check_entry(name, entry):
    """Raise unless an entry is a prompt share and four branches of positive share and pole, adding to 1."""
    try:
        prompt = float(entry["prompt"])
        branches = [(float(share), float(pole)) for share, pole in entry["branches"]]
    except (KeyError, TypeError, ValueError) as error:
        raise DetectorError(f"detector {name} is garbled: {error}") from error
    if len(branches) != BRANCHES:
        raise DetectorError(f"detector {name} has {len(branches)} branches, not {BRANCHES}")
    values = [prompt] + [value for branch in branches for value in branch]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise DetectorError(f"detector {name} holds a share or pole that is not positive")
    total = prompt + sum(share for share, _ in branches)
    if abs(total - 1.0) > 1e-3:
        raise DetectorError(f"detector {name}'s shares add to {total:.4f}, not 1")


def short_circuit_response(entry, name="detector"):
    """The short-circuit current response prompt + sum share / (1 + s / (2 pi pole)) as a Rational."""
    from model.rational import Rational
    check_entry(name, entry)
    omega = np.array([2 * np.pi * float(pole) for _, pole in entry["branches"]])
    shares = np.array([float(share) for share, _ in entry["branches"]])
    return Rational(-omega.astype(complex), (shares * omega).astype(complex), float(entry["prompt"]), 0.0, name)


def loss_and_slope(response):
    """Loss at 8 GHz against DC and the slope from 800 MHz to 8 GHz, in dB and dB per decade."""
    magnitude = np.abs(response.response(np.array([0.0, SLOPE_FREQUENCY, LOSS_FREQUENCY])))
    decibels = 20 * np.log10(magnitude / magnitude[0])
    return float(-decibels[2]), float(decibels[1] - decibels[2])


def detector_subckt(name, path=DETECTORS):
    """A detector subcircuit of the form of benches/detector.sp for a named variant: a prompt share and four
    branches, each a current copy into 1 kohm and the capacitance of its pole, copied on to the pad by 1 mS."""
    detectors = load_detectors(path)
    if name not in detectors:
        raise DetectorError(f"no detector {name} in {path}; it holds {sorted(detectors)}")
    entry = detectors[name]
    lines = [f"* Detector variant {name}, written from {path.name}", ".subckt detector photo pad", "Vsense photo 0 0",
             f"Fprompt pad 0 Vsense {float(entry['prompt']):.6g}"]
    for index, (share, pole) in enumerate(entry["branches"], start=1):
        lines += [f"Fdiff{index} 0 diff{index} Vsense {float(share):.6g}", f"Rdiff{index} diff{index} 0 1k",
                  f"Cdiff{index} diff{index} 0 {1 / (2 * math.pi * 1e3 * float(pole)):.6g}",
                  f"Gdiff{index} pad 0 diff{index} 0 1m"]
    lines += ["Cjunction pad 0 {480f*cfac}", "Cpad pad 0 {150f*cfac}", ".ends detector"]
    return "\n".join(lines) + "\n"


def with_detector(parameters, name, path=DETECTORS):
    """The parameters with the named variant's short-circuit response in place of the fitted detector."""
    detectors = load_detectors(path)
    if name not in detectors:
        raise DetectorError(f"no detector {name} in {path}; it holds {sorted(detectors)}")
    return dataclasses.replace(parameters, detector=short_circuit_response(detectors[name], name))
