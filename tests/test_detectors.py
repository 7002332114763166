"""Detector variants: their short-circuit responses, losses and slopes, and garbled entries."""
import json
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

import detectors  # noqa: E402
from test_model_lane import simple_parameters  # noqa: E402

# The specification's detector, benches/detector.sp: its prompt share and branches, 1 kohm and C each
NOMINAL = {"prompt": 0.147, "branches": [[0.331, 1 / (2 * np.pi * 1e3 * 1.5915e-12)],
                                         [0.235, 1 / (2 * np.pi * 1e3 * 0.73872e-12)],
                                         [0.168, 1 / (2 * np.pi * 1e3 * 0.34286e-12)],
                                         [0.119, 1 / (2 * np.pi * 1e3 * 0.15915e-12)]]}


def test_the_nominal_ladder_loses_16_3_db_at_7_5_db_a_decade():
    loss, slope = detectors.loss_and_slope(detectors.short_circuit_response(NOMINAL))
    assert loss == pytest.approx(16.27, abs=0.01)
    assert slope == pytest.approx(7.52, abs=0.01)


def test_the_response_is_prompt_plus_each_branchs_pole():
    response = detectors.short_circuit_response(NOMINAL)
    frequency = 0.3e9
    expected = NOMINAL["prompt"] + sum(share / (1 + 1j * frequency / pole) for share, pole in NOMINAL["branches"])
    assert response.response(np.array([frequency]))[0] == pytest.approx(expected, rel=1e-9)
    assert response.dc_gain() == pytest.approx(1.0, abs=1e-9)


def test_the_case_files_detectors_span_the_range():
    found = {name: detectors.loss_and_slope(detectors.short_circuit_response(entry))
             for name, entry in detectors.load_detectors().items()}
    print(f"detectors: loss and slope {found}", file=sys.stderr)
    assert found["slope_5db"] == pytest.approx((16.27, 5.0), abs=0.05)
    assert found["slope_10db"] == pytest.approx((16.27, 10.0), abs=0.05)
    assert found["lighter"][0] == pytest.approx(8.0, abs=0.05)


def test_with_detector_replaces_only_the_detector():
    parameters = simple_parameters()
    changed = detectors.with_detector(parameters, "slope_5db")
    assert changed.detector.name == "slope_5db" and parameters.detector.name != "slope_5db"
    assert changed.tia is parameters.tia and changed.ctle is parameters.ctle
    with pytest.raises(detectors.DetectorError):
        detectors.with_detector(parameters, "nodetector")


@pytest.mark.parametrize("entry", [
    {"prompt": 0.2, "branches": NOMINAL["branches"]},
    {"prompt": 0.147, "branches": NOMINAL["branches"][:3]},
    {"prompt": 0.147, "branches": [[0.331, -1e8]] + NOMINAL["branches"][1:]},
    {"prompt": 0.147},
    {"prompt": "none", "branches": NOMINAL["branches"]},
])
def test_a_garbled_entry_fails(entry):
    with pytest.raises(detectors.DetectorError):
        detectors.check_entry("garbled", entry)


def test_a_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(detectors.DetectorError):
        detectors.load_detectors(tmp_path / "none.json")
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"detectors": {}}))
    with pytest.raises(detectors.DetectorError):
        detectors.load_detectors(empty)


def test_the_written_subcircuit_has_the_variants_short_circuit_response(tmp_path):
    print("detectors: AC of the lighter variant's subcircuit in ngspice", file=sys.stderr)
    (tmp_path / "variant.sp").write_text(detectors.detector_subckt("lighter"))
    (tmp_path / "run.sp").write_text("\n".join([
        "Detector variant AC", ".param cfac=1", ".include variant.sp", "Iphoto 0 photo dc 0 ac 1",
        "Xdetector photo pad detector", "Vshort pad 0 0", ".control", "ac lin 3 1e6 8e9",
        "wrdata short.txt real(i(vshort)) imag(i(vshort))", ".endc", ".end", ""]))
    import subprocess
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "short.txt", ndmin=2)
    frequency = data[:, 0]
    measured = -(data[:, 1] + 1j * data[:, 3])
    expected = detectors.short_circuit_response(detectors.load_detectors()["lighter"]).response(frequency)
    assert np.allclose(measured, expected, rtol=1e-3), (measured, expected)
    # a factor of 2 on the prompt share would not pass
    assert abs(measured[-1]) < 0.6 and abs(measured[0]) == pytest.approx(1.0, abs=1e-3)


def test_the_subcircuit_of_an_unknown_variant_fails():
    with pytest.raises(detectors.DetectorError, match="no detector"):
        detectors.detector_subckt("nokit")
