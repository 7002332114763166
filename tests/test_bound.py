"""Tests of the noise bound"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import bound  # noqa: E402
from model.measure import AC_VECTORS  # noqa: E402
from model.stimulus import UI  # noqa: E402

WHITE = 160e-12
INTEGRATOR = ("integrator", 1 / UI, 1.0)
FEW = [INTEGRATOR, ("raised cosine", 8e9, 0.5), ("Butterworth", 8e9, 4), ("Bessel", 10e9, 4)]


def flat_front(density=WHITE, detector=1.0):
    """A flat detector and white input noise to 100 GHz."""
    frequency = np.logspace(4, 11, 71)
    noise_frequency = np.logspace(6, 11, 101)
    return bound.FrontEnd(frequency, np.full(len(frequency), detector, dtype=complex),
                          np.full(len(frequency), 300.0, dtype=complex), noise_frequency,
                          np.full(len(noise_frequency), density), 150e-6, "flat")


def hand_q(density=WHITE, detector=1.0):
    """The matched filter of one UI: half the swing over the noise through a unit-gain one-UI average."""
    return detector * bound.SWING / 2 / (density / math.sqrt(2 * UI))


def close(value, expected, tolerance=0.02):
    return abs(value / expected - 1) < tolerance


def test_flat_white_integrator_gives_the_hand_q():
    print("test: flat channel, white noise, one-UI integrator")
    result = bound.evaluate(flat_front(), INTEGRATOR, jitter=0.0)
    assert close(result["q"], hand_q())
    assert close(result["main"], bound.SWING)
    assert close(result["sigma"], WHITE / math.sqrt(2 * UI))


def test_flat_white_search_finds_the_matched_filter():
    print("test: the search picks the matched filter and no family beats it")
    ranked = bound.search(flat_front(), FEW, jitter=0.0)
    assert ranked[0]["candidate"] == INTEGRATOR
    assert close(ranked[0]["q"], hand_q())
    assert all(result["q"] <= ranked[0]["q"] for result in ranked)


def test_search_picks_the_best_in_either_order():
    print("test: the best target does not depend on the order of the candidates")
    front = flat_front()
    forward = bound.search(front, FEW, jitter=0.0)[0]
    backward = bound.search(front, FEW[::-1], jitter=0.0)[0]
    assert forward["candidate"] == backward["candidate"] == INTEGRATOR


def test_a_factor_of_two_fails():
    print("test: twice the noise or half the detector gives half the Q, which the check rejects")
    doubled = bound.evaluate(flat_front(density=2 * WHITE), INTEGRATOR, jitter=0.0)["q"]
    assert close(doubled, hand_q() / 2)
    assert not close(doubled, hand_q())
    halved = bound.evaluate(flat_front(detector=0.5), INTEGRATOR, jitter=0.0)["q"]
    assert close(halved, hand_q(detector=0.5))
    assert not close(halved, hand_q())


def test_mmse_matches_the_matched_filter():
    print("test: the linear MMSE equaliser of a flat channel in white noise is the matched filter")
    assert close(bound.mmse_q(flat_front()), hand_q())
    assert not close(bound.mmse_q(flat_front(density=2 * WHITE)), hand_q())


def test_jitter_lowers_the_q():
    print("test: 1 ps of jitter costs the integrator's sharp peak some Q")
    still = bound.evaluate(flat_front(), INTEGRATOR, jitter=0.0)["q"]
    shaken = bound.evaluate(flat_front(), INTEGRATOR, jitter=2e-12)["q"]
    assert shaken < still


def test_noise_factor_reaches_the_goal():
    print("test: the noise factor scales the hand Q onto Q 7.03")
    front = flat_front()
    ranked = bound.search(front, [INTEGRATOR], jitter=0.0)
    factor = bound.noise_factor(front, ranked, jitter=0.0)
    assert close(factor, hand_q() / bound.TARGET_Q)
    assert bound.TARGET_Q == pytest.approx(7.034, abs=1e-3)


def write_block_data(folder, noise=True):
    model = folder / "model"
    model.mkdir()
    frequency = np.logspace(4, 11, 71)
    values = {"v(tiaa)-v(tiab)": 300.0 + 0j, "-i(vshort)": 0.5 + 0.1j}
    vectors = [values.get(name, 2.0 + index) for index, name in enumerate(AC_VECTORS)]
    columns = []
    for value in vectors:
        columns += [frequency, np.full(len(frequency), value.real), frequency, np.full(len(frequency), value.imag)]
    np.savetxt(model / "ac_code8.txt", np.column_stack(columns))
    if noise:
        noise_frequency = np.logspace(6, np.log10(12e9), 50)
        np.savetxt(model / "tia_noise.txt", np.column_stack([noise_frequency, np.full(50, 20e-12)]))
    (model / "frontend.log").write_text("dac_current = 0.000150092\n")


def test_reads_the_block_data_files(tmp_path):
    print("test: the front end from the model bench's data files, each vector in its own place")
    write_block_data(tmp_path)
    front = bound.read_front_end(str(tmp_path))
    assert front.tia[0] == pytest.approx(300.0)
    assert front.detector[0] == pytest.approx(0.5 + 0.1j)
    assert front.mean == pytest.approx(150.092e-6)
    assert front.noise_density[0] == pytest.approx(20e-12)


def test_missing_noise_fails(tmp_path):
    print("test: a run folder without the noise data fails")
    write_block_data(tmp_path, noise=False)
    with pytest.raises(bound.BoundError, match="tia_noise"):
        bound.read_front_end(str(tmp_path))


def test_empty_folder_fails(tmp_path):
    print("test: an empty run folder fails")
    with pytest.raises(bound.BoundError):
        bound.read_front_end(str(tmp_path))


def test_garbled_noise_fails(tmp_path):
    print("test: a garbled noise file fails")
    write_block_data(tmp_path)
    (tmp_path / "model" / "tia_noise.txt").write_text("1e6 nan\n2e6 oops\n")
    with pytest.raises(bound.BoundError):
        bound.read_front_end(str(tmp_path))


def test_garbled_measurements_fail(tmp_path):
    print("test: a measurements file without its fields fails")
    (tmp_path / "model").mkdir()
    np.savez(tmp_path / "model" / "measurements.npz", frequency=np.ones(3))
    with pytest.raises(bound.BoundError):
        bound.read_front_end(str(tmp_path))


def test_negative_noise_fails():
    print("test: a noise density that is not positive fails")
    with pytest.raises(bound.BoundError):
        flat_front(density=-WHITE)


def write_netlist(folder, temperature="25", rlift="1.5k*rfac"):
    (folder / "header.spice").write_text(f"* corner\n.temp {temperature}\n.param rfac=1.2\n")
    (folder / "cells.spice").write_text("\n".join([
        ".subckt tia_half in out vb1 vb2 vdd vss creplica=0",
        "Rf out in {310*rfac} $ feedback",
        f"Rlift in vss {{{rlift}}}",
        "Rgate gate vb1 {400k*rfac}",
        ".ends tia_half",
        ".subckt other in out",
        "Rother in out 1",
        ".ends other",
    ]) + "\n")


def test_resistor_noise_of_both_halves(tmp_path):
    print("test: the input resistors' thermal noise, both halves, at the corner's temperature and rfac")
    write_netlist(tmp_path)
    conductance = 1 / (310 * 1.2) + 1 / (1500 * 1.2)
    expected = math.sqrt(2 * 4 * 1.380649e-23 * 298.15 * conductance)
    assert bound.resistor_noise(str(tmp_path)) == pytest.approx(expected, rel=1e-6)
    write_netlist(tmp_path, temperature="85")
    assert bound.resistor_noise(str(tmp_path)) == pytest.approx(expected * math.sqrt(358.15 / 298.15), rel=1e-6)


def test_resistor_noise_fails_on_a_garbled_value(tmp_path):
    print("test: a resistor value that cannot be read fails")
    write_netlist(tmp_path, rlift="lots*rfac")
    with pytest.raises(bound.BoundError):
        bound.resistor_noise(str(tmp_path))


def test_resistor_noise_fails_without_a_header(tmp_path):
    print("test: a run folder without its corner header fails")
    write_netlist(tmp_path)
    (tmp_path / "header.spice").unlink()
    with pytest.raises(bound.BoundError):
        bound.resistor_noise(str(tmp_path))


def test_white_and_rising_parts():
    print("test: the noise power splits into its white part and the part rising as f squared")
    front = flat_front()
    white, rising = 12e-12 ** 2, (3e-12 / 1e9) ** 2
    front.noise_density = np.sqrt(white + rising * front.noise_frequency ** 2)
    fitted_white, fitted_rising = bound.white_and_rising(front)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_rising == pytest.approx(rising, rel=1e-6)


def test_falling_noise_does_not_fit():
    print("test: a noise power that falls with frequency fails the fit")
    front = flat_front()
    front.noise_density = 1e-10 / np.sqrt(front.noise_frequency / 1e6)
    with pytest.raises(bound.BoundError):
        bound.white_and_rising(front)
