"""Training runner and logic bench: register fields, results, judgements and case inputs of known answer."""
import json
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

import logic  # noqa: E402
import training  # noqa: E402
from training import DONE, LOCK_LOST, MEAN_RAIL, TrainingError  # noqa: E402
from test_model_lane import simple_parameters  # noqa: E402
from model.stimulus import prbs7  # noqa: E402


def raw_result(status=0x072, cycles=20483, codes_a=None, codes_b=None, ports=None):
    """The registers and ports of a training that ended done in step 7 with known codes."""
    # mean DAC 152, offset -3, autozero 0; trims +22 and -18, CTLE 7, delay 8
    codes_a = (0xFD << 16) | 152 if codes_a is None else codes_a
    codes_b = (8 << 24) | (7 << 16) | (0xEE << 8) | 22 if codes_b is None else codes_b
    ports = ports or {"meandac": 152, "offset": 0xFD, "autozero": 0, "trim_even": 22, "trim_odd": 0xEE, "ctle": 7,
                      "delay_lines": (1 << 8) - 1}
    return {"registers": {"status": status, "train_time": cycles, "codes_a": codes_a, "codes_b": codes_b},
            "ports": ports, "trace": {"codes": [], "windows": []}, "words": 41000}


def write(tmp_path, content, name="result.json"):
    path = tmp_path / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# Register fields

def test_training_time_counts_two_nanoseconds_a_cycle():
    assert training.training_time_us(DONE, 20483) == pytest.approx(40.966)
    assert training.training_time_us(DONE, 50000) == pytest.approx(100.0)


def test_a_failing_status_has_no_training_time():
    assert training.training_time_us(LOCK_LOST, 20483) is None
    assert training.training_time_us(MEAN_RAIL, 1200) is None


def test_a_training_time_that_cannot_be_fails():
    with pytest.raises(TrainingError):
        training.training_time_us(DONE, 0)
    with pytest.raises(TrainingError):
        training.training_time_us(DONE, 1 << 16)


def test_delay_code_counts_the_high_lines():
    assert training.delay_code(0) == 0
    assert training.delay_code(1) == 1
    assert training.delay_code(0b111) == 3
    assert training.delay_code((1 << 40) - 1) == 40
    assert training.delay_code((1 << 63) - 1) == 63


@pytest.mark.parametrize("lines", [0b101, 0b110, 1 << 62, 1 << 63, -1])
def test_delay_lines_that_are_no_thermometer_fail(lines):
    with pytest.raises(TrainingError):
        training.delay_code(lines)


def test_status_fields_split_status_step_and_busy():
    assert training.status_fields(0x072) == (DONE, 7, False)
    assert training.status_fields(0x183) == (3, 8, True)
    assert training.status_fields(0x10000 | 0x054) == (4, 5, False)


@pytest.mark.parametrize("word", [0x00B, 0x090, 0x0F2])
def test_an_unknown_status_or_step_fails(word):
    with pytest.raises(TrainingError):
        training.status_fields(word)


def test_code_registers_read_signed_fields_of_both_signs():
    codes = training.codes_from_registers((1 << 24) | (0x80 << 16) | 511, (63 << 24) | (15 << 16) | (0x7F << 8) | 0xFF)
    assert codes == {"meandac": 511, "offset": -128, "autozero": 1, "trim_even": -1, "trim_odd": 127, "ctle": 15,
                     "delay": 63}


# Results

def test_a_result_decodes_to_its_status_time_and_codes(tmp_path):
    result = training.read_result(write(tmp_path, raw_result()))
    assert (result["status"], result["step"]) == (DONE, 7)
    assert result["train_time_us"] == pytest.approx(40.966)
    assert result["codes"] == {"meandac": 152, "offset": -3, "autozero": 0, "trim_even": 22, "trim_odd": -18,
                               "ctle": 7, "delay": 8}


def test_a_failing_result_has_no_training_time(tmp_path):
    result = training.read_result(write(tmp_path, raw_result(status=0x038)))
    assert result["status_name"] == "lock lost" and result["step"] == 3
    assert result["train_time_us"] is None


def test_a_missing_result_fails(tmp_path):
    with pytest.raises(TrainingError):
        training.read_result(tmp_path / "none.json")


@pytest.mark.parametrize("content", ["", "{\"registers\": ", "[1, 2]", "{}"])
def test_a_garbled_result_fails(tmp_path, content):
    with pytest.raises(TrainingError):
        training.read_result(write(tmp_path, content))


def test_a_result_lacking_a_register_fails(tmp_path):
    raw = raw_result()
    del raw["registers"]["train_time"]
    with pytest.raises(TrainingError):
        training.read_result(write(tmp_path, raw))


def test_a_result_with_an_unreadable_field_fails(tmp_path):
    raw = raw_result()
    raw["ports"]["ctle"] = "x"
    with pytest.raises(TrainingError):
        training.read_result(write(tmp_path, raw))


def test_ports_that_differ_from_the_code_registers_fail(tmp_path):
    raw = raw_result()
    raw["ports"]["delay_lines"] = (1 << 9) - 1
    with pytest.raises(TrainingError):
        training.read_result(write(tmp_path, raw))


def test_a_result_read_while_busy_fails(tmp_path):
    with pytest.raises(TrainingError):
        training.read_result(write(tmp_path, raw_result(status=0x131)))


def test_an_unknown_condition_is_refused():
    assert training.merged_conditions({"data_phase_ui": 0.25})["data_phase_ui"] == 0.25
    with pytest.raises(TrainingError):
        training.merged_conditions({"phase": 0.25})
    with pytest.raises(TrainingError):
        training.merged_conditions({"offsets": {"la_mv": 1.0}})


# Judgements

def test_sampling_beyond_a_tenth_of_a_ui_fails_on_either_side():
    assert training.sampling_failures({"even": 0.05, "odd": -0.09}) == []
    assert len(training.sampling_failures({"even": 0.05, "odd": -0.12})) == 1
    assert "even" in training.sampling_failures({"even": 0.11, "odd": 0.0})[0]
    assert len(training.sampling_failures({"even": float("nan"), "odd": 0.0})) == 1


def test_vertical_share_is_the_distance_from_the_centre_over_the_height():
    assert training.vertical_share(1.0, 10.0, -10.0) == pytest.approx(0.05)
    assert training.vertical_share(-4.0, 12.0, -8.0) == pytest.approx(0.30)
    assert training.vertical_share(0.0, -1.0, 1.0) == math.inf


def test_ctle_choice_fails_a_code_short_of_the_best_in_either_order():
    assert training.ctle_choice_failure(3, [1.0, 5.0, 9.0, 8.0], 2.0) is None
    assert training.ctle_choice_failure(0, [1.0, 5.0, 9.0, 8.0], 2.0) is not None
    assert training.ctle_choice_failure(3, [9.0, 5.0, 1.0, 4.0], 2.0) is not None
    assert training.ctle_choice_failure(0, [9.0, 5.0, 1.0, 4.0], 2.0) is None


def test_slicer_errors_count_each_slicer_against_the_aligned_pattern():
    bits = np.resize(np.roll(prbs7(127), -40), 1280)
    flipped = bits.copy()
    for index in (600, 700, 702, 901):
        flipped[index] ^= 1
    assert training.slicer_errors(bits, "prbs7") == (0, 0)
    assert training.slicer_errors(flipped, "prbs7") == (3, 1)
    with pytest.raises(TrainingError):
        training.slicer_errors(bits[:300], "prbs7")


def test_words_unpack_oldest_bit_first():
    assert training.words_to_bits([0x0001, 0x8000]).tolist() == [1] + [0] * 15 + [0] * 15 + [1]


# The model's own eye, on a lane of simple blocks

@pytest.fixture(scope="module")
def parameters():
    return simple_parameters()


def test_a_later_data_phase_moves_the_eye_centre_later(parameters):
    codes = {"meandac": 150, "offset": 0, "autozero": 0, "trim_even": 0, "trim_odd": 0, "ctle": 0, "delay": 20}
    early = training.reference_eye(parameters, codes, training.merged_conditions({"data_phase_ui": 0.0}))
    late = training.reference_eye(parameters, codes, training.merged_conditions({"data_phase_ui": 0.25}))
    moved = (late["sampling_offset_even_ui"] - early["sampling_offset_even_ui"] + 0.5) % 1.0 - 0.5
    assert moved == pytest.approx(-0.25, abs=0.02)
    assert early["height_mv"] > 100


def test_a_higher_trim_lowers_the_threshold(parameters):
    conditions = training.merged_conditions({"offsets": {"slicer_odd_mv": 6.0}})
    codes = {"trim_even": 10, "trim_odd": -5}
    assert training.slicer_threshold_mv(parameters, codes, conditions, "even") == pytest.approx(-20.0)
    assert training.slicer_threshold_mv(parameters, codes, conditions, "odd") == pytest.approx(16.0)


# Logic bench inputs

def test_slicer_fins_come_from_its_input_device(tmp_path):
    netlist = write(tmp_path, ".subckt tia in out\nNinputp a b c d nmos_lvt nfin=40\n.ends\n"
                              ".subckt slicer inp inn clk q qb\nNtail t clk 0 0 nmos_lvt nfin=48\n"
                              "Ninputp xp inp tail 0 nmos_lvt nfin=12 asej=1e-15\n.ends\n", "cells.spice")
    assert logic.slicer_fins(netlist) == 12


def test_a_netlist_without_the_slicer_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.slicer_fins(write(tmp_path, ".subckt tia in out\n.ends\n", "cells.spice"))


def test_the_chain_sigma_case_is_read_and_checked(tmp_path):
    assert logic.chain_sigma(write(tmp_path, {"la_input_sigma_mv": 21.0})) == 21.0
    for content in ({"sigma": 21.0}, {"la_input_sigma_mv": -1.0}, "not json"):
        with pytest.raises(logic.LogicError):
            logic.chain_sigma(write(tmp_path, content))


def test_the_repository_holds_the_chain_sigma_case():
    assert 5.0 < logic.chain_sigma() < 100.0


def test_reset_unknowns_are_read_once_from_the_log(tmp_path):
    log = "  20.00ns INFO  cocotb.rx_logic  reset: reset_unknown_outputs = 3\n"
    assert logic.reset_unknowns(write(tmp_path, log, "reset.log")) == 3
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(write(tmp_path, "no count here\n", "reset.log"))
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(tmp_path / "missing.log")


def test_tally_counts_recorded_cases_and_failed_tests_without_one():
    records = [{"case": "a", "test": "one", "passed": True}, {"case": "b", "test": "one", "passed": False},
               {"case": "c", "test": "two", "passed": True}]
    cocotb_cases = [("one", False, "b failed"), ("two", True, None), ("three", False, "crashed"),
                    ("four", True, None)]
    assert logic.tally(records, cocotb_cases) == (5, 2)


def test_garbled_case_records_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.case_records(write(tmp_path, "{\"case\": \"a\"}\n", "cases.jsonl"))
    with pytest.raises(ValueError):
        logic.case_records(write(tmp_path, "not json\n", "cases.jsonl"))


def test_a_plot_of_a_result_without_a_trace_fails(tmp_path):
    with pytest.raises(TrainingError):
        training.plot_training(write(tmp_path, raw_result()), tmp_path / "training.png")


def test_model_bench_gives_no_training_time_when_training_fails(monkeypatch, capsys, tmp_path):
    failed = {"train_time_us": None, "status": MEAN_RAIL, "status_name": "mean DAC at a rail", "step": 1,
              "step_name": "coarse mean", "codes": None}
    monkeypatch.setattr(training, "corner_inputs", lambda: (str(tmp_path), "header.spice", "cells.spice"))
    monkeypatch.setattr(training, "fitted_model", lambda *arguments: (None, simple_parameters()))
    monkeypatch.setattr(training, "train", lambda *arguments: failed)
    training.model_bench()
    printed = capsys.readouterr()
    assert f"training_status = {MEAN_RAIL}" in printed.out
    assert "training_step = 1" in printed.out
    assert "train_time_us" not in printed.out
    assert "mean DAC at a rail" in printed.err
