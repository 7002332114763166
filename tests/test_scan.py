"""Margin scan: register entries, contour, bathtub and widths of known answer, and the model's statistical eye."""
import dataclasses
import json
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [ROOT, os.path.join(ROOT, "benches")]

import scan  # noqa: E402
import training  # noqa: E402
from scan import ScanError  # noqa: E402
from test_model_lane import centred_delay, simple_parameters  # noqa: E402

# Trained codes of the synthetic scans: trims +3 and -4, delay code 40
CODES = {"meandac": 152, "offset": -3, "autozero": 0, "trim_even": 3, "trim_odd": -4, "ctle": 7, "delay": 40}


def byte(value):
    return value & 0xFF


def edge_word(upper_even, lower_even, upper_odd, lower_odd):
    return byte(upper_even) | byte(lower_even) << 8 | byte(upper_odd) << 16 | byte(lower_odd) << 24


def error_word(even, odd):
    return even | odd << 16


def synthetic_scan():
    """A diamond eye around delay code 40, open from code 30 to 50 for E and 32 to 50 for O, with its trim edges
    shrinking away from the centre; E's edges at the centre are +23 and -17 (trims 20 above and below its +3)."""
    edges, errors = [], []
    for delay in range(64):
        half = 20 - abs(delay - 40) * 2
        even_open = 30 <= delay <= 50
        odd_open = 32 <= delay <= 50
        upper_even, lower_even = (3 + half, 3 - half) if even_open else (3, 3)
        upper_odd, lower_odd = (-4 + half, -4 - max(half - 2, 0)) if odd_open else (-4, -4)
        edges.append(edge_word(upper_even, lower_even, upper_odd, lower_odd))
        errors.append(error_word(0 if even_open else 100 + delay, 0 if odd_open else 2048))
    return edges, errors


def codes_registers(codes):
    codes_a = byte(codes["offset"]) << 16 | codes["autozero"] << 24 | codes["meandac"]
    codes_b = (byte(codes["trim_even"]) | byte(codes["trim_odd"]) << 8 | codes["ctle"] << 16
               | codes["delay"] << 24)
    return codes_a, codes_b


def raw_scan(status_word=0x0C72, codes=CODES, **changes):
    edges, errors = synthetic_scan()
    codes_a, codes_b = codes_registers(codes)
    raw = {"scan_refused": 0, "scan_status_word": status_word, "scan_indices": list(range(64)), "wrap_index": 0,
           "wrap_edges": edges[0], "after_scan": {"registers": {"codes_a": codes_a, "codes_b": codes_b}},
           "scan_edges": edges, "scan_errors": errors, "started_ns": 50000.0, "ended_ns": 210000.0, "words": 200000}
    raw.update(changes)
    return raw


def write(tmp_path, content, name="scan_result.json"):
    path = tmp_path / name
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


# Register entries

def test_entries_decode_each_slicers_edges_and_errors():
    upper, lower, errors = scan.scan_entries(*synthetic_scan())
    assert (upper[40, 0], lower[40, 0]) == (23, -17)
    assert (upper[40, 1], lower[40, 1]) == (16, -22)
    assert (errors[40, 0], errors[40, 1]) == (0, 0)
    assert (upper[20, 0], lower[20, 0], errors[20, 0]) == (3, 3, 120)
    assert (upper[31, 1], lower[31, 1], errors[31, 1]) == (-4, -4, 2048)


def test_entries_need_64_of_each():
    edges, errors = synthetic_scan()
    with pytest.raises(ScanError):
        scan.scan_entries(edges[:63], errors[:63])
    with pytest.raises(ScanError):
        scan.scan_entries(edges, errors + [0])


@pytest.mark.parametrize("bad", [1 << 32, -1, "x", None, 1 << 12, 1 << 28, True])
def test_an_entry_that_is_no_register_word_fails(bad):
    edges, errors = synthetic_scan()
    errors[5] = bad
    with pytest.raises(ScanError):
        scan.scan_entries(edges, errors)


def test_entries_the_scan_cannot_have_written_fail():
    upper, lower, errors = scan.scan_entries(*synthetic_scan())
    trims = (3, -4)
    scan.check_entries(upper, lower, errors, trims)
    for change in ("too_many", "moved", "outside", "swapped"):
        top, bottom, counts = upper.copy(), lower.copy(), errors.copy()
        if change == "too_many":
            counts[40, 0] = 2049
        elif change == "moved":
            counts[40, 1] = 1
        elif change == "outside":
            bottom[40, 0] = 5
        else:
            top[40], bottom[40] = lower[40], upper[40]
        with pytest.raises(ScanError):
            scan.check_entries(top, bottom, counts, trims)


def test_a_done_scan_reads_back(tmp_path):
    result = scan.read_scan(write(tmp_path, raw_scan()), CODES)
    assert result["trims"] == (3, -4) and result["delay"] == 40
    assert result["scan_us"] == pytest.approx(160.0)
    assert result["upper"][40, 0] == 23 and result["lower"][40, 1] == -22


@pytest.mark.parametrize("status_word", [0x0872, 0x0A72, 0x0272, 0x0E72, 0x0D72])
def test_a_scan_that_did_not_end_done_fails(tmp_path, status_word):
    with pytest.raises(ScanError):
        scan.read_scan(write(tmp_path, raw_scan(status_word)), CODES)


def test_a_refused_scan_fails(tmp_path):
    with pytest.raises(ScanError):
        scan.read_scan(write(tmp_path, raw_scan(scan_refused=1)), CODES)


@pytest.mark.parametrize("changes", [
    {"scan_indices": list(range(1, 64)) + [0], "wrap_index": 1},
    {"scan_indices": [0] + list(range(2, 64)) + [1]},
    {"scan_indices": list(range(63))},
    {"wrap_index": 1},
    {"wrap_edges": 0x12345678},
    {"scan_indices": "0123"},
])
def test_a_store_read_out_of_order_or_without_its_wrap_fails(tmp_path, changes):
    with pytest.raises(ScanError):
        scan.read_scan(write(tmp_path, raw_scan(**changes)), CODES)


def test_a_scan_that_left_other_codes_fails(tmp_path):
    with pytest.raises(ScanError):
        scan.read_scan(write(tmp_path, raw_scan(codes={**CODES, "delay": 39})), CODES)


def test_a_missing_or_garbled_scan_result_fails(tmp_path):
    with pytest.raises(ScanError):
        scan.read_scan(tmp_path / "none.json", CODES)
    with pytest.raises(ScanError):
        scan.read_scan(write(tmp_path, "{\"scan_status_word\": "), CODES)
    with pytest.raises(ScanError):
        scan.read_scan(write(tmp_path, [1, 2]), CODES)
    raw = raw_scan()
    del raw["scan_errors"]
    with pytest.raises(ScanError):
        scan.read_scan(write(tmp_path, raw), CODES)


# Contour, bathtub, width and height

def decoded():
    upper, lower, errors = scan.scan_entries(*synthetic_scan())
    return {"upper": upper, "lower": lower, "errors": errors, "trims": (3, -4), "delay": 40}


def test_a_higher_trim_code_is_a_lower_threshold():
    assert scan.threshold_offsets_mv([13, -7, 3], 3, 2.0) == pytest.approx([-20.0, 20.0, 0.0])


def test_contour_takes_the_lower_trim_edge_as_its_top():
    top, bottom = scan.contour_mv(decoded(), 2.0)
    # E at the centre: lower edge -17 is 20 codes under the trim, so 40 mV over the trained threshold
    assert (top[40, 0], bottom[40, 0]) == pytest.approx((40.0, -40.0))
    # O at the centre: edges 20 above and 18 below its trim
    assert (top[40, 1], bottom[40, 1]) == pytest.approx((36.0, -40.0))
    assert math.isnan(top[20, 0]) and math.isnan(bottom[31, 1])
    assert not math.isnan(top[31, 0])


def test_bathtub_is_errors_over_the_windows_bits():
    ratios = scan.bathtub(decoded()["errors"])
    assert ratios[20, 0] == pytest.approx(120 / 2048)
    assert ratios[31, 1] == pytest.approx(1.0)
    assert ratios[40, 0] == 0.0
    with pytest.raises(ScanError):
        scan.bathtub([[2049, 0]])
    with pytest.raises(ScanError):
        scan.bathtub([[-1, 0]])


def test_eye_width_ends_halfway_to_the_first_closed_code():
    times = np.arange(64) * 2.0
    closed = decoded()["errors"] > 0
    # E open from 30 to 50: 29.5 to 50.5 codes, 21 codes of 2 ps
    assert scan.eye_width_ps(times, closed[:, 0], 40) == pytest.approx((42.0, False))
    # O open from 32 to 50
    assert scan.eye_width_ps(times, closed[:, 1], 40) == pytest.approx((38.0, False))


def test_eye_width_follows_unequal_steps():
    times = np.concatenate([np.arange(10) * 1.0, 9.0 + np.arange(1, 11) * 3.0])
    closed = np.ones(20, dtype=bool)
    closed[8:13] = False
    # from halfway between codes 7 and 8 (7.5 ps) to halfway between codes 12 and 13 (18 and 21 ps)
    assert scan.eye_width_ps(times, closed, 10)[0] == pytest.approx(19.5 - 7.5)


def test_an_eye_open_to_the_end_of_the_delay_range_is_a_lower_bound():
    times = np.arange(64) * 2.0
    closed = np.zeros(64, dtype=bool)
    closed[:50] = True
    assert scan.eye_width_ps(times, closed, 60) == pytest.approx((27.0, True))


def test_a_closed_trained_point_has_no_width():
    closed = decoded()["errors"] > 0
    assert scan.eye_width_ps(np.arange(64) * 2.0, closed[:, 0], 20) == (0.0, False)


def test_eye_width_needs_rising_times():
    closed = np.zeros(64, dtype=bool)
    times = np.arange(64) * 2.0
    times[10] = times[9]
    with pytest.raises(ScanError):
        scan.eye_width_ps(times, closed, 30)
    with pytest.raises(ScanError):
        scan.eye_width_ps(np.arange(63) * 2.0, closed, 30)


def test_eye_height_is_the_span_of_error_free_trims():
    heights, bounded = scan.eye_height_mv(decoded(), 2.0)
    assert heights == pytest.approx([80.0, 76.0])
    assert bounded == [False, False]
    result = decoded()
    result["upper"][40, 1], result["lower"][40, 0] = 126, -127
    assert scan.eye_height_mv(result, 2.0)[1] == [True, True]
    result = decoded()
    result["delay"] = 20
    assert scan.eye_height_mv(result, 2.0)[0] == [0.0, 0.0]


def test_sampling_times_follow_the_fitted_clock_path():
    parameters = simple_parameters()
    times = scan.sampling_times_ps(parameters, 42)
    # 120 ps over 63 codes, the same for each slicer's edge
    assert times[42] == pytest.approx([0.0, 0.0])
    assert times[0] == pytest.approx([-80.0, -80.0])
    assert times[63] == pytest.approx([40.0, 40.0])


def test_the_longest_run_is_the_first_of_equals():
    assert scan.longest_run([1, 0, 0, 1, 0, 0, 0, 1]) == (4, 6)
    assert scan.longest_run([0, 0, 1, 0, 0]) == (0, 1)
    assert scan.longest_run([1, 1]) is None


def test_span_and_width_of_the_estimate_take_its_longest_run():
    log_ber = np.array([-1, -4, -4, -1, -4, -4, -4, -4, -1.0])
    assert scan.span_mv(log_ber, list(range(-4, 5)), -3, 2.0) == pytest.approx(6.0)
    assert scan.widest_ps(np.arange(9) * 2.0, log_ber, -3) == pytest.approx((8.0, False))
    assert scan.span_mv(log_ber, list(range(-4, 5)), -5, 2.0) == 0.0


# The model's statistical eye

@pytest.fixture(scope="module")
def trained():
    parameters = simple_parameters()
    codes = {"meandac": 150, "offset": 0, "autozero": 0, "trim_even": 0, "trim_odd": 0, "ctle": 0,
             "delay": centred_delay(parameters)}
    return parameters, codes


def test_the_statistical_eye_at_the_trained_codes_is_the_ber_estimate(trained):
    from model.eye import ber_estimate
    from model.run import flat_density
    parameters, codes = trained
    parameters = dataclasses.replace(parameters, tia_noise_rms=6e-6)
    conditions = training.merged_conditions({"swing_uapp": 40.0})
    eye = scan.statistical_eye(parameters, codes, conditions, trims=[-10, 0, 10], delays=[codes["delay"]])
    expected = ber_estimate(parameters, codes, 40.0, flat_density(6e-6), 1e-12, mean_ua=150.0)
    assert -12 < expected < -2
    assert eye[0, 0, 1] == pytest.approx(expected, abs=0.01)
    # moving the threshold off the centre either way raises the rate
    assert eye[0, 0, 0] > eye[0, 0, 1] and eye[0, 0, 2] > eye[0, 0, 1]


def test_a_threshold_past_the_las_reach_reads_half(trained):
    parameters, codes = trained
    eye = scan.statistical_eye(parameters, codes, training.merged_conditions({}), trims=[-128, 127],
                               delays=[codes["delay"]])
    assert eye[0, :, :] == pytest.approx(np.full((2, 2), math.log10(0.5)))


def test_the_statistical_eye_refuses_offsets(trained):
    parameters, codes = trained
    with pytest.raises(ScanError):
        scan.statistical_eye(parameters, codes, training.merged_conditions({"offsets": {"slicer_even_mv": 5.0}}),
                             trims=[0], delays=[0])


# The doc's section

def record(figures):
    return {"corner": "ss_hot", "commit": "abc1234", "uncommitted": False, "date": "2026-12-21 10:00 UTC",
            "codes": CODES, "conditions": training.merged_conditions({}), "train_time_us": 45.1, "scan_us": 160.0,
            "words": 200000, "figures": figures, "noise": {"input_ua_rms": 2.58, "bandwidth_ghz": 12.0,
                                                           "jitter_ps_rms": 1.0, "slicer_mv_rms": 1.95},
            "trim_lsb_mv": 1.924, "delay_step_ps": 1.9, "bench_cpu_minutes": 1.9, "scan_cpu_minutes": 2.0,
            "cpu_minutes": 3.9, "scan_wall_minutes": 2.0}


def slicer_figures(width, height):
    figures = {"width_ps": width, "width_at_range_end": False, "height_mv": height, "height_at_trim_end": False,
               "centre_mv": -1.0, "errors_at_trained_codes": 0, "estimate_log10_ber": -5.8,
               "estimate_best_log10_ber": -7.2, "model_rate_upper_edge": 5e-4, "model_rate_lower_edge": 4e-4,
               "estimate_log10_upper_edge": -2.4, "estimate_log10_lower_edge": -4.9}
    for level in scan.CONTOUR_LEVELS:
        figures[f"estimate_width_ps_{-level}"] = 10.0
        figures[f"estimate_height_mv_{-level}"] = 20.0
    return figures


def test_each_slicers_figure_lands_in_its_own_column():
    text = scan.results_section(record({"even": slicer_figures(37.8, 254.0), "odd": slicer_figures(31.2, 265.5)}))
    assert "| eye width at the trained trim, scan | ps | 37.8 | 31.2 |" in text
    assert "| eye height at the trained delay code, scan | mV | 254.0 | 265.5 |" in text
    assert "at commit abc1234." in text and "### ss_hot" in text


def test_a_rerun_replaces_its_corners_section_and_keeps_the_others(tmp_path):
    doc = tmp_path / "scan.md"
    doc.write_text(f"# Margin scan\n\n{scan.RESULTS_BEGIN}\n\n### tt\n\nold tt\n\n### ss_hot\n\nold ss_hot\n\n"
                   f"{scan.RESULTS_END}\n\nThe doc's tail\n")
    scan.write_doc(doc, record({"even": slicer_figures(37.8, 254.0), "odd": slicer_figures(31.2, 265.5)}))
    text = doc.read_text()
    assert "old tt" in text and "old ss_hot" not in text and "| 37.8 | 31.2 |" in text
    assert text.index("### tt") < text.index("### ss_hot") < text.index(scan.RESULTS_END) < text.index("tail")


def test_a_doc_without_its_markers_fails(tmp_path):
    doc = tmp_path / "scan.md"
    doc.write_text("# Margin scan\n")
    with pytest.raises(ScanError):
        scan.write_doc(doc, record({"even": slicer_figures(1, 2), "odd": slicer_figures(3, 4)}))
    with pytest.raises(ScanError):
        scan.write_doc(tmp_path / "none.md", record({"even": slicer_figures(1, 2), "odd": slicer_figures(3, 4)}))


# The model bench's training

def training_folder(tmp_path, status):
    folder = tmp_path / "run" / "training"
    folder.mkdir(parents=True)
    (folder / "parameters.json").write_text("{}")
    (folder / "conditions.json").write_text("{}")
    codes_a, codes_b = codes_registers(CODES)
    ports = {"meandac": 152, "offset": byte(-3), "autozero": 0, "trim_even": 3, "trim_odd": byte(-4), "ctle": 7,
             "delay_lines": (1 << 40) - 1}
    (folder / "training_result.json").write_text(json.dumps(
        {"registers": {"status": status, "train_time": 22550, "codes_a": codes_a, "codes_b": codes_b},
         "ports": ports}))
    return folder.parent


def test_a_done_bench_training_gives_its_codes(tmp_path):
    _, _, result = scan.bench_training(training_folder(tmp_path, 0x072))
    assert result["codes"] == CODES


def test_a_failed_bench_training_leaves_nothing_to_scan(tmp_path):
    with pytest.raises(ScanError, match="nothing to scan"):
        scan.bench_training(training_folder(tmp_path, 0x038))


def test_a_missing_bench_training_fails(tmp_path):
    with pytest.raises(ScanError):
        scan.bench_training(tmp_path)
    folder = training_folder(tmp_path, 0x072)
    (folder / "training" / "training_result.json").unlink()
    with pytest.raises(training.TrainingError):
        scan.bench_training(folder)


def test_the_bench_cpu_time_is_read_once(tmp_path):
    (tmp_path / "command.log").write_text("train_time_us = 45.1\ncpu_s = 115.143\n")
    assert scan.bench_cpu_seconds(tmp_path) == pytest.approx(115.143)
    (tmp_path / "command.log").write_text("train_time_us = 45.1\n")
    with pytest.raises(ScanError):
        scan.bench_cpu_seconds(tmp_path)
