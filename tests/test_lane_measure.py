"""Lane measurements against signals with known answers."""
import os
import re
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


def payload_end(lead):
    """The first word boundary at or after bit 191 when the received stream leads the sent one by lead bits."""
    end = lane.EARLIEST_END
    while (end + lead) % lane.WORD_BITS:
        end += 1
    return end


def test_compare_clean_stream():
    sent = lane.prbs7(lane.STIMULUS_BITS)
    errors, bits, offset, end = lane.compare(sent, stream_with_latency(sent))
    assert (errors, bits, offset, end) == (0, 127, -23, payload_end(23))


@pytest.mark.parametrize("lead", [0, 1, 9, 17, 31, 32, 45])
def test_payload_ends_on_a_word_boundary(lead):
    sent = lane.prbs7(lane.STIMULUS_BITS)
    errors, bits, offset, end = lane.compare(sent, stream_with_latency(sent, lead=lead))
    assert (errors, bits, offset) == (0, 127, -lead)
    assert (end - offset) % 32 == 0
    assert lane.EARLIEST_END <= end <= lane.LATEST_END
    assert end == payload_end(lead)


def test_compare_counts_one_error():
    sent = lane.prbs7(lane.STIMULUS_BITS)
    received = stream_with_latency(sent)
    end = payload_end(23)
    received[23 + end - 1] ^= 1
    assert lane.compare(sent, received)[:2] == (1, 127)


def test_compare_counts_two_adjacent_errors():
    sent = lane.prbs7(lane.STIMULUS_BITS)
    received = stream_with_latency(sent)
    end = payload_end(23)
    received[23 + end - 127] ^= 1
    received[23 + end - 126] ^= 1
    assert lane.compare(sent, received)[:2] == (2, 127)


def test_compare_ignores_errors_outside_the_payload():
    sent = lane.prbs7(lane.STIMULUS_BITS)
    received = stream_with_latency(sent)
    end = payload_end(23)
    for index in range(23, 23 + 40):
        received[index] ^= 1
    received[23 + end] ^= 1
    assert lane.compare(sent, received)[:2] == (0, 127)


def test_compare_catches_a_slipped_bit():
    sent = lane.prbs7(lane.STIMULUS_BITS)
    received = stream_with_latency(sent)
    del received[23 + 120]
    errors, bits, _, _ = lane.compare(sent, received)
    assert bits == 127
    assert errors >= 10


def test_compare_reports_no_bits_on_a_short_stream():
    sent = lane.prbs7(lane.STIMULUS_BITS)
    errors, bits, offset, end = lane.compare(sent, sent[:100])
    assert bits == 0 and offset is None and end is None


def test_received_stream_keeps_bit_zero_oldest():
    first = [1] + [0] * 31
    second = [0] * 31 + [1]
    assert lane.received_stream([first, second])[:33] == [1] + [0] * 31 + [0]
    assert lane.received_stream([first, second])[63] == 1
    with pytest.raises(lane.LaneError):
        lane.received_stream([[0] * 16])


def test_word_value_and_last_words():
    assert lane.word_value([1] + [0] * 31) == 1
    assert lane.word_value([0] * 31 + [1]) == 1 << 31
    sent = lane.prbs7(lane.STIMULUS_BITS)
    words = lane.last_words(sent)
    assert len(words) == 32
    first = lane.EARLIEST_END
    assert words[0] == lane.word_value(sent[first - 32:first])
    assert words[31] == lane.word_value(sent[first - 1:first + 31])
    with pytest.raises(lane.LaneError):
        lane.last_words(sent[:lane.LATEST_END - 1])


# Registered words and latency

def register_waves(words, first_edge, delay, step=1e-12, vdd=0.7, edge=10e-12):
    """clk500 and the 32 word lines of a register whose output follows each rising edge by the given delay."""
    stop = first_edge + 2e-9 * len(words) + 0.5e-9
    time = np.arange(0.0, stop, step)
    edges = first_edge + 2e-9 * np.arange(len(words))
    clock = np.zeros_like(time)
    # high for 1 ns from each edge, with linear edges centred on the edge times
    for moment in edges:
        rising = np.clip((time - (moment - edge / 2)) / edge, 0.0, 1.0)
        falling = np.clip((time - (moment + 1e-9 - edge / 2)) / edge, 0.0, 1.0)
        clock += vdd * (rising - falling)
    lines = []
    for bit in range(32):
        line = np.zeros_like(time)
        for index, word in enumerate(words):
            line[time >= edges[index] + delay] = vdd * word[bit]
        lines.append(line)
    return time, clock, lines, edges


def random_words(count, seed=3):
    rng = np.random.default_rng(seed)
    return [[int(b) for b in rng.integers(0, 2, 32)] for _ in range(count)]


def test_registered_words_read_bits_and_times():
    words = random_words(5)
    time, clock, lines, edges = register_waves(words, 1.0e-9, 4e-12)
    read = lane.registered_words(time, clock, lines, 0.35)
    assert [bits for _, _, bits in read] == words
    for (edge, output, _), expected in zip(read, edges):
        assert edge == pytest.approx(expected, abs=0.5e-12)
        assert output - edge == pytest.approx(4e-12, abs=1e-12)


def test_registered_words_fail_without_a_line_or_a_clock():
    words = random_words(3)
    time, clock, lines, _ = register_waves(words, 1.0e-9, 4e-12)
    with pytest.raises(lane.LaneError):
        lane.registered_words(time, clock, lines[:31], 0.35)
    with pytest.raises(lane.LaneError):
        lane.registered_words(time, np.zeros_like(time), lines, 0.35)


def lane_words(lead, count, delay, first_edge=1.0e-9):
    """Words of the received stream that leads the sent bits by lead, each at its own output time."""
    sent = lane.prbs7(lane.STIMULUS_BITS)
    stream = stream_with_latency(sent, lead=lead, tail=64)
    words = [stream[32 * index:32 * index + 32] for index in range(count)]
    edges = first_edge + 2e-9 * np.arange(count)
    return sent, [(edge, edge + delay, bits) for edge, bits in zip(edges, words)]


def test_latency_of_a_known_register():
    lead = 40
    sent, words = lane_words(lead, 8, 3e-12)
    errors, bits, offset, end = lane.compare(sent, lane.received_stream([w for _, _, w in words]))
    assert (errors, offset) == (0, -lead)
    # word k holds sent bits 32k - 40 to 32k - 9 and registers at 1 ns + 2k ns + 3 ps
    last_word = (end - offset) // 32 - 1
    expected = 1.0e-9 + 2e-9 * last_word + 3e-12 - (lane.DATA_START + (32 * last_word + 31 - lead) * lane.UI)
    assert lane.latency(words, offset, end) == pytest.approx(expected, abs=1e-15)
    assert lane.register_delay(words, offset, end) == pytest.approx(3e-12, abs=1e-15)


@pytest.mark.parametrize("late_word", [0, -1])
def test_latency_takes_the_worst_word_in_either_order(late_word):
    lead = 40
    sent, words = lane_words(lead, 8, 3e-12)
    end = lane.compare(sent, lane.received_stream([w for _, _, w in words]))[3]
    even = lane.latency(words, -lead, end)
    # every word lasts 2 ns and registers 2 ns after the one before, so all payload words share one latency
    payload_words = range((end - 127 + lead) // 32, (end + lead) // 32)
    assert len(payload_words) == 4
    index = payload_words[late_word]
    edge, output, bits = words[index]
    words[index] = (edge, output + 0.2e-9, bits)
    assert lane.latency(words, -lead, end) == pytest.approx(even + 0.2e-9, abs=1e-15)
    assert lane.register_delay(words, -lead, end) == pytest.approx(0.203e-9, abs=1e-15)


def test_latency_fails_without_an_output_time_or_a_whole_payload():
    lead = 40
    sent, words = lane_words(lead, 8, 3e-12)
    end = lane.compare(sent, lane.received_stream([w for _, _, w in words]))[3]
    last = (end + lead) // 32 - 1
    edge, _, bits = words[last]
    with pytest.raises(lane.LaneError):
        lane.latency(words[:last] + [(edge, None, bits)], -lead, end)
    with pytest.raises(lane.LaneError):
        lane.latency(words[:last], -lead, end)
    with pytest.raises(lane.LaneError):
        lane.latency(words, None, None)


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
    phases, ones, zeros = lane.eye_profile(time, differential, bits, lane.DATA_START, 64, 191)
    height, width, centre, phase = lane.eye_figures(phases, ones, zeros)
    assert height == pytest.approx(2 * amplitude, rel=0.01)
    assert centre == pytest.approx(offset, abs=0.001)
    expected_width = (UI - rise * abs(offset) / amplitude) / UI
    assert width == pytest.approx(expected_width, abs=0.002)
    # the centre lies half a UI after the delay, to within the shift that the offset gives the crossings
    assert ((phase - delay) % UI) / UI == pytest.approx(0.5, abs=0.05)


def test_eye_closed_at_zero_threshold_has_no_width():
    bits = lane.prbs7(191)
    time, differential = nrz(bits, 0.05, 0.08, 20e-12, 100e-12)
    height, width, centre, _ = lane.eye_figures(*lane.eye_profile(time, differential, bits, lane.DATA_START, 64, 191))
    assert height == pytest.approx(0.1, rel=0.02)
    assert width == 0.0
    assert centre == pytest.approx(0.08, abs=0.002)


def test_eye_fails_on_a_short_waveform():
    bits = lane.prbs7(191)
    time, differential = nrz(bits, 0.1, 0.0, 20e-12, 0.0)
    with pytest.raises(lane.EyeError):
        lane.eye_profile(time[: len(time) // 2], differential[: len(time) // 2], bits, lane.DATA_START, 64, 191)


@pytest.mark.parametrize("shift", [0.2, -0.3])
def test_sampling_offset_sign_and_size(shift):
    centre = 300e-12
    edges = lane.DATA_START + centre + np.arange(50) * 2 * UI + shift * UI
    assert lane.sampling_offset(edges, centre, lane.DATA_START) == pytest.approx(shift, abs=1e-6)


def square_clock(time, first_rise, period, high):
    """A rail-to-rail clock with straight 2 ps edges, rising first at first_rise."""
    phase = (time - first_rise) % period
    ramp = 2e-12
    value = np.clip(phase / ramp, 0, 1) - np.clip((phase - high) / ramp, 0, 1)
    return 0.7 * value


def test_slicer_o_is_timed_from_ckb_rising_not_ck_falling():
    time = np.arange(0, lane.DATA_START + 200 * UI, 0.25e-12)
    centre = 30e-12
    ck_rise = lane.DATA_START + centre + 0.05 * UI
    # CKB rises 0.2 UI before CK falls, far more than the lane's skew, so that the two readings differ
    ck = square_clock(time, ck_rise, 2 * UI, UI)
    ckb = square_clock(time, ck_rise + 0.8 * UI, 2 * UI, UI)
    aperture = 0.1 * UI
    # each clock crosses mid-supply halfway up its 2 ps edge
    half_edge = 1e-12 / UI
    even, odd, edge = lane.slicer_offsets(time, ck, ckb, 0.35, aperture, centre)
    assert even == pytest.approx(0.15 + half_edge, abs=0.002)
    assert odd == pytest.approx(-0.05 + half_edge, abs=0.002)
    assert edge == pytest.approx(-0.15 + half_edge, abs=0.002)
    swapped = lane.slicer_offsets(time, ckb, ck, 0.35, aperture, centre)
    assert swapped[0] == pytest.approx(-0.05 + half_edge, abs=0.002)
    assert swapped[1] == pytest.approx(0.15 + half_edge, abs=0.002)


def test_slicer_offsets_fail_on_a_still_ckb():
    time = np.arange(0, lane.DATA_START + 50 * UI, 1e-12)
    ck = square_clock(time, lane.DATA_START, 2 * UI, UI)
    with pytest.raises(lane.LaneError):
        lane.slicer_offsets(time, ck, np.zeros_like(time), 0.35, 0.0, 0.0)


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


def test_a_lost_operating_point_is_the_one_failure_that_the_lane_starts_again():
    with open(os.path.join(CASES, "singular_unrecovered.log")) as handle:
        unrecovered = handle.read()
    # ngspice ends such a run with exit code 1 as often as 0
    for code in (0, 1):
        with pytest.raises(lane.OperatingPointError):
            lane.check_log(unrecovered, code)
    # an abort with its operating point found is no reason to start again
    text = "Transient analysis\nError: unknown vector v(nothing)\ntran simulation(s) aborted\n"
    with pytest.raises(lane.LaneError) as caught:
        lane.check_log(text, 1)
    assert not isinstance(caught.value, lane.OperatingPointError)


def test_check_log_accepts_the_stop_on_the_last_word_only():
    with open(os.path.join(CASES, "flag_stop.log")) as handle:
        lane.check_log(handle.read(), 0)
    with open(os.path.join(CASES, "other_stop.log")) as handle:
        text = handle.read()
    with pytest.raises(lane.LaneError, match="aborted"):
        lane.check_log(text, 0)


def test_bridges_and_cosimulation_delay_by_1_ps():
    text = lane.logic_lines(0.7)
    delays = re.findall(r"(rise_delay|fall_delay|delay|t_rise|t_fall)=([0-9.e+-]+)", text)
    flag = re.search(r"\.model flag_to_analog .*", text).group(0)
    timing = [float(value) for name, value in delays if name not in ("t_rise", "t_fall")]
    edges = [float(value) for name, value in re.findall(r"(t_rise|t_fall)=([0-9.e+-]+)", text.replace(flag, ""))]
    assert len(timing) == 3 and all(value == 1e-12 for value in timing)
    assert len(edges) == 2 and all(value == 1e-12 for value in edges)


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
        # These cases test the transient and its checks, so they give codes in place of a training
        "LANE_CODES": os.path.join(CASES, "lane_codes.json"),
    })
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def test_script_fails_on_an_aborted_run(tmp_path):
    # its transient lost the operating point, so the lane starts it once more with the firmer shunt, and fails
    result = run_script(tmp_path, f"cat {os.path.join(CASES, 'aborted.log')}\nexit 0\n")
    assert result.returncode != 0
    assert result.stderr.count("running again") == 1
    assert "no operating point" in result.stderr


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


@pytest.mark.parametrize("factor", [1.0, 2.0])
def test_deck_scales_every_wire_load(tmp_path, factor):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    codes = {"ctle": 6, "meandac": 158, "offset": 4, "autozero": 0, "trim_even": -3, "trim_odd": 2, "delay": 42}
    path, _, _ = lane.write_deck(str(tmp_path), str(header), str(header), codes, 0.7, wireload=factor)
    with open(path) as handle:
        text = handle.read()
    assert re.findall(r"^\.param cw=.*$", text, re.MULTILINE) == [f".param cw={{0.15f*cfac*{factor}}}"]
    assert re.findall(r"^Cw_\S+ \S+ 0 (\S+)$", text, re.MULTILINE) == ["{cw}"] * 3


@pytest.mark.parametrize("factor", [0.0, -2.0])
def test_deck_refuses_a_wire_load_factor_that_is_not_positive(tmp_path, factor):
    codes = {"ctle": 6, "meandac": 158, "offset": 4, "autozero": 0, "trim_even": 0, "trim_odd": 0, "delay": 42}
    with pytest.raises(lane.LaneError):
        lane.write_deck(str(tmp_path), "header.spice", "cells.spice", codes, 0.7, wireload=factor)
