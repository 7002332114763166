"""Checks of a trained model lane: its errors over 1e5 bits a slicer and its CTLE code against the best."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

import trained_lane  # noqa: E402
import training  # noqa: E402
from model.parameters import Parameters  # noqa: E402

# The frozen tt lane and the codes that the model bench trained on it
LANE = os.path.join(ROOT, "tests", "cases", "model_tt_parameters.json")
CODES = {"meandac": 172, "offset": 6, "autozero": 0, "trim_even": 0, "trim_odd": 0, "ctle": 12, "delay": 11}
# Input noise that puts this lane at an error ratio of about 1e-4 (1.7e-4 over 102400 bits a slicer)
NOISY_UA = 4.6


@pytest.fixture(scope="module")
def parameters():
    return Parameters.from_json(LANE)


def test_the_trained_lane_is_error_free_over_1e5_bits(parameters):
    print("trained lane: counting the frozen lane's errors at its trained codes", file=sys.stderr)
    errors, bits = trained_lane.lane_errors(parameters, CODES, training.merged_conditions({}))
    assert bits == 102400 and bits >= 1e5
    assert errors == [0, 0]
    assert trained_lane.error_failure(errors, bits) is None


def test_a_lane_at_1e_4_fails(parameters):
    print(f"trained lane: the same lane with {NOISY_UA} uA rms of input noise", file=sys.stderr)
    errors, bits = trained_lane.lane_errors(parameters, CODES, training.merged_conditions({}),
                                            noise={"input_ua": NOISY_UA})
    ratio = sum(errors) / (2 * bits)
    assert 3e-5 < ratio < 3e-4, f"the noisy lane reads {ratio:.2e}, not about 1e-4"
    failure = trained_lane.error_failure(errors, bits)
    assert failure is not None and f"{bits} bits" in failure


@pytest.mark.parametrize("errors", [[1, 0], [0, 1]])
def test_one_error_of_either_slicer_fails(errors):
    assert trained_lane.error_failure(errors, 102400) is not None


def test_a_kept_code_one_from_the_best_passes_in_either_order():
    openings = np.arange(16.0)
    openings[4] = 20.0
    assert trained_lane.code_failure(5, openings) is None
    assert trained_lane.code_failure(3, openings) is None
    assert trained_lane.code_failure(4, openings) is None


def test_a_kept_code_two_from_the_best_fails_in_either_order():
    openings = -np.abs(np.arange(16.0) - 6)
    assert "kept CTLE code 8 lies 2 codes from code 6" in trained_lane.code_failure(8, openings)
    assert "kept CTLE code 4 lies 2 codes from code 6" in trained_lane.code_failure(4, openings)


@pytest.mark.parametrize("openings", [np.zeros(15), np.full(16, np.nan)])
def test_garbled_openings_fail(openings):
    with pytest.raises(ValueError):
        trained_lane.code_failure(8, openings)
