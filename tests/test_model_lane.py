"""Lane model: bit map, word stream and the streaming API on a lane of simple known blocks."""
import os
import re
import sys
from dataclasses import replace

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model.eye import lane_eye  # noqa: E402
from model.lane import BIT_MAP, LaneModel, ModelError  # noqa: E402
from model.parameters import Curve, Parameters  # noqa: E402
from model.rational import Rational  # noqa: E402
from model.stimulus import prbs7, prbs15  # noqa: E402


def pole(frequency, gain=1.0, name=""):
    """gain / (1 + s / (2 pi frequency)) as poles and residues."""
    omega = 2 * np.pi * frequency
    return Rational(np.array([complex(-omega, 0)]), np.array([complex(gain * omega, 0)]), 0.0, 0.0, name)


def chain_noise_fields(tia, ctle, input_rms=1.5e-6, codes=(0, 15)):
    """Chain noise as a TIA half's white input noise of input_rms to 12 GHz (a 6th-order Butterworth) through the TIA
    and the CTLE would give at the LA's input, all of it in stage tia_a."""
    from model.noise import butterworth_power
    frequency = np.logspace(6, np.log10(60e9), 120)
    shape = butterworth_power(6, 12e9, frequency)
    density = [input_rms * np.sqrt(shape / 12e9) * np.abs(tia.response(frequency) * ctle[code].response(frequency))
               for code in codes]
    stages = ["tia_a", "ctle1"]
    return {"noise_code": np.array(codes), "noise_frequency": frequency, "noise_stages": stages,
            "noise_stage_density": np.array([[row, np.zeros(len(frequency))] for row in density])}


def simple_parameters():
    """A lane of single-pole blocks: 300 ohm TIA, flat CTLE, tanh LA stages, 1 uA mean DAC, 2 mV trim."""
    noise_frequency = np.logspace(6, np.log10(12e9), 50)
    first_x = np.linspace(-0.2, 0.2, 401)
    second_x = np.linspace(-0.1, 0.1, 401)
    tia = [pole(20e9, 300.0), pole(20e9, 300.0)]
    ctle = [pole(30e9) for _ in range(16)]
    return Parameters(
        vdd=0.7, detector=pole(200e9), tia=tia,
        tia_mean=np.array([150e-6, 300e-6]), tia_noise_frequency=noise_frequency,
        tia_noise_density=np.full(50, 1.5e-6 / np.sqrt(12e9)), tia_noise_rms=1.5e-6,
        ctle=ctle, **chain_noise_fields(tia[0], ctle), la_first=pole(40e9), la_second=pole(40e9),
        la_second_limiting=pole(40e9),
        la_first_curve=Curve(first_x, 0.1 * np.tanh(first_x / 0.025)),
        la_second_curve=Curve(second_x, 0.15 * np.tanh(second_x / 0.04)),
        meandac_current=np.arange(512) * 1e-6, meandac_lsb=1e-6, meandac_zero=0.0,
        offset_code=np.array([-128, 127]), offset_voltage=np.array([-64e-3, 63.5e-3]), offset_lsb=0.5e-3,
        autozero_leak=0.15,
        trim_lsb=2e-3, slicer_offset=0.0, slicer_hysteresis=0.0, aperture=0.0, aperture_width=2e-12,
        slicer_noise=1e-3, resolve_time=25e-12, resolve_tau=2e-12,
        clock_code=np.array([0, 63]), clock_rise=np.array([20e-12, 140e-12]),
        clock_complement_rise=np.array([82.5e-12, 202.5e-12]), clock_lost=2)


def centred_delay(parameters):
    """The delay code whose E clock edge lies nearest the model eye's centre."""
    offsets = []
    for delay in range(0, 64, 4):
        figures, _, _ = lane_eye(parameters, {"ctle": 0, "meandac": 150, "delay": delay})
        offsets.append((abs(figures["clock_edge_even_ui"]), delay))
    return min(offsets)[1]


@pytest.fixture(scope="module")
def parameters():
    return simple_parameters()


@pytest.fixture(scope="module")
def delay(parameters):
    return centred_delay(parameters)


def quiet_model(parameters, delay, seed=1):
    model = LaneModel(parameters, seed=seed)
    model.set_noise(input_ua=0.0, jitter_ps=0.0, slicer_mv=0.0)
    model.set_codes(meandac=150, ctle=0, delay=delay)
    return model


def stream(words):
    """Bits of d16 words in age order, d16[0] first."""
    words = np.asarray(words, dtype=np.uint16)
    return ((words[:, None] >> np.arange(16)) & 1).ravel().astype(np.uint8)


def alignment(bits, period):
    """Where a run of received bits starts in the pattern's period, or None."""
    text = "".join(map(str, period)) * 2
    found = text.find("".join(map(str, bits[:len(period)])))
    return None if found < 0 else found


def errors_against(bits, period):
    start = alignment(bits, period)
    assert start is not None, "the received bits are not the pattern"
    expected = period[(start + np.arange(len(bits))) % len(period)]
    return int(np.sum(expected != bits))


# Bit map

def read_lines(path):
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
    return joined


def test_bit_map_follows_the_lane_netlist():
    lane = read_lines(os.path.join(ROOT, "analog/rx_lane.sp"))
    demux = read_lines(os.path.join(ROOT, "analog/demux8.sp"))
    assert any("d0 is the oldest E bit, d1 the O bit after it" in line for line in lane)
    assert any("q0 is the oldest bit of the eight" in line for line in demux)
    ports = next(line.split()[2:] for line in demux if line.lower().startswith(".subckt demux8"))
    outputs = [port for port in ports if re.fullmatch(r"q\d", port)]
    expected = {}
    for tree, slicer in (("xtreeeven", "even"), ("xtreeodd", "odd")):
        nodes = next(line.split()[1:] for line in lane if line.lower().startswith(tree + " "))
        for port, node in zip(ports, nodes):
            if port in outputs:
                expected[int(node[1:])] = (slicer, int(port[1:]))
    assert len(expected) == 16
    assert [expected[line] for line in range(16)] == BIT_MAP


def test_words_carry_the_sent_stream_in_age_order(parameters, delay):
    model = quiet_model(parameters, delay)
    bits = stream(model.next_words(40))
    assert errors_against(bits[64:], prbs7(127)) == 0


def test_swapped_pairs_would_not_carry_the_stream(parameters, delay):
    model = quiet_model(parameters, delay)
    bits = stream(model.next_words(40))[64:]
    swapped = bits.reshape(-1, 2)[:, ::-1].ravel()
    assert alignment(swapped, prbs7(127)) is None


# Streaming API

def test_codes_act_from_the_next_word(parameters, delay):
    model = quiet_model(parameters, delay)
    model.next_words(20)
    model.set_codes(meandac=511)
    words = model.next_words(10)
    assert np.all(words[2:] == 0)
    model.set_codes(meandac=0)
    words = model.next_words(10)
    assert np.all(words[2:] == 0xFFFF)


def test_offset_dac_moves_the_threshold_both_ways(parameters, delay):
    model = quiet_model(parameters, delay)
    model.set_codes(offset=-120)
    assert np.all(model.next_words(30)[4:] == 0)
    model.set_codes(offset=120)
    assert np.all(model.next_words(10)[4:] == 0xFFFF)


def test_even_trim_acts_on_even_lines_only(parameters, delay):
    model = quiet_model(parameters, delay)
    model.next_words(20)
    model.set_codes(trim_even=127)
    bits = stream(model.next_words(20)[2:]).reshape(-1, 2)
    assert np.all(bits[:, 0] == 1)
    assert 0.3 < bits[:, 1].mean() < 0.7


def settled_la_input(parameters, **offsets):
    """The LA's input at DC with the TIA 15 mV off balance (50 uA into 300 ohm) and the autozero switch on."""
    model = LaneModel(parameters)
    model.set_codes(meandac=100, ctle=0, autozero=1)
    model.set_input(mean_ua=150.0, swing_uapp=0.0)
    model.set_offsets(**offsets)
    _, values = model.waveform(np.zeros(400, dtype=np.uint8), 20e-9, tap=True)
    return values[-1]


def test_autozero_leaves_its_leak_of_ctle1_at_the_la_input(parameters):
    assert settled_la_input(parameters) == pytest.approx(0.15 * 15e-3, rel=1e-3)
    # CTLE1's offset leaks with its output; the offsets after the switch pass whole
    assert settled_la_input(parameters, ctle1_mv=2.0) == pytest.approx(0.15 * 17e-3, rel=1e-3)
    assert settled_la_input(parameters, ctle1_mv=2.0, la_input_mv=1.0) == pytest.approx(0.15 * 17e-3 + 1e-3,
                                                                                        rel=1e-3)
    tight = replace(parameters, autozero_leak=0.0)
    assert abs(settled_la_input(tight, ctle1_mv=2.0)) < 1e-9


def test_autozero_leak_moves_the_decisions(parameters, delay):
    # offset code -3 sets -1.5 mV at the LA's input, against the 2.25 mV that the switch leaks
    decided = []
    for leak in (0.15, 0.0):
        model = quiet_model(replace(parameters, autozero_leak=leak), delay)
        model.set_codes(meandac=100, autozero=1, offset=-3)
        model.set_input(swing_uapp=0.0)
        decided.append(model.next_words(20)[4:])
    assert np.all(decided[0] == 0xFFFF)
    assert np.all(decided[1] == 0)


def test_slicer_offset_of_either_sign(parameters, delay):
    model = quiet_model(parameters, delay)
    model.set_offsets(slicer_odd_mv=400.0)
    bits = stream(model.next_words(20)[2:]).reshape(-1, 2)
    assert np.all(bits[:, 1] == 0)
    model.set_offsets(slicer_odd_mv=-400.0)
    bits = stream(model.next_words(20)[2:]).reshape(-1, 2)
    assert np.all(bits[:, 1] == 1)


def test_slip_loses_or_repeats_bits(parameters, delay):
    period = prbs7(127)
    for slip in (1, 2, -1, -3):
        model = quiet_model(parameters, delay)
        before = stream(model.next_words(20))[64:]
        model.slip(slip)
        after = stream(model.next_words(20))[64:]
        shift = (alignment(after, period) - alignment(before, period) - (64 + 20 * 16 - 64)) % 127
        assert shift == slip % 127
        assert errors_against(after, period) == 0


def test_light_off_gives_zeros(parameters, delay):
    model = quiet_model(parameters, delay)
    model.set_input(light=False)
    assert np.all(model.next_words(20)[2:] == 0)


def test_prbs15_and_inverted_patterns(parameters, delay):
    model = quiet_model(parameters, delay)
    model.set_input(pattern="prbs15")
    bits = stream(model.next_words(2200))[64:]
    assert errors_against(bits, prbs15(32767)) == 0
    model = quiet_model(parameters, delay)
    model.set_input(inverted=True)
    bits = stream(model.next_words(40))[64:]
    assert errors_against(1 - bits, prbs7(127)) == 0


def test_data_phase_of_one_ui_delays_the_stream_by_a_bit(parameters, delay):
    period = prbs7(127)
    first = quiet_model(parameters, delay)
    second = quiet_model(parameters, delay)
    second.set_input(data_phase_ui=1.0)
    early = alignment(stream(first.next_words(20))[64:], period)
    late = alignment(stream(second.next_words(20))[64:], period)
    assert (early - late) % 127 == 1


def test_noise_follows_the_seed(parameters, delay):
    runs = []
    for seed in (1, 1, 2):
        model = LaneModel(parameters, seed=seed)
        model.set_codes(meandac=150, ctle=0, delay=delay, offset=-58)
        model.set_noise(input_ua=20.0)
        runs.append(model.next_words(50))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_bad_requests_raise(parameters):
    model = LaneModel(parameters)
    for codes in ({"ctle": 16}, {"meandac": -1}, {"offset": 128}, {"trim_odd": -129}, {"delay": 64},
                  {"speed": 1}):
        with pytest.raises(ModelError):
            model.set_codes(**codes)
    with pytest.raises(ModelError):
        model.next_words(0)
    with pytest.raises(ModelError):
        model.set_noise(jitter_ps=-1)
    with pytest.raises(ModelError):
        model.set_input(mean_ua=50.0, swing_uapp=200.0)


def test_parameters_survive_json(parameters, tmp_path):
    path = tmp_path / "parameters.json"
    parameters.to_json(path)
    again = Parameters.from_json(path)
    assert again.trim_lsb == parameters.trim_lsb
    assert np.allclose(again.tia[0].response([1e9]), parameters.tia[0].response([1e9]))
    assert np.allclose(again.la_first_curve(0.01), parameters.la_first_curve(0.01))


def test_parameter_file_missing_a_field_fails(parameters, tmp_path):
    import json

    path = tmp_path / "parameters.json"
    parameters.to_json(path)
    data = json.loads(path.read_text())
    del data["trim_lsb"]
    path.write_text(json.dumps(data))
    with pytest.raises(KeyError):
        Parameters.from_json(path)
