"""The lane step comparison against figures with known answers."""
import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane_step  # noqa: E402

SCALES = {
    "eye_height_mv": [("eye_height", 50.0)],
    "sampling_offset_ui": [("lane_sampling_offset", 0.1)],
    "errors": [("prbs7_errors", 0.0)],
}


def verdicts(chosen, reference):
    rows, within = lane_step.compare(chosen, reference, SCALES)
    return {row[0]: (row[6], row[7]) for row in rows}, within


def test_share_is_of_the_row_limit():
    shares, within = verdicts({"eye_height_mv": 247.2, "errors": 0}, {"eye_height_mv": 248.1, "errors": 0})
    assert shares["eye_height_mv"][0] == pytest.approx(1.8)
    assert shares["eye_height_mv"][1] == "within"
    assert within


@pytest.mark.parametrize("chosen, reference", [(0.0235, 0.0210), (0.0210, 0.0235)])
def test_two_sided_row_takes_the_limit_magnitude_in_either_order(chosen, reference):
    shares, within = verdicts({"sampling_offset_ui": chosen}, {"sampling_offset_ui": reference})
    assert shares["sampling_offset_ui"][0] == pytest.approx(2.5)
    assert shares["sampling_offset_ui"][1] == "beyond"
    assert not within


def test_a_zero_limit_needs_equal_figures():
    assert verdicts({"errors": 0}, {"errors": 0}) == ({"errors": (None, "equal")}, True)
    assert verdicts({"errors": 1}, {"errors": 0}) == ({"errors": (None, "differs")}, False)


def test_a_figure_without_a_row_is_shown_and_not_judged():
    shares, within = verdicts({"eye_centre_mv": 2.5}, {"eye_centre_mv": 9.0})
    assert shares["eye_centre_mv"] == (None, "no row")
    assert within


def test_a_figure_of_one_run_only_fails():
    with pytest.raises(lane_step.StepError):
        lane_step.compare({"errors": 0, "bits": 127}, {"errors": 0}, SCALES)


def test_figures_are_read_from_the_output():
    text = "lane: running\nerrors = 0\nlane.eye_height_mv = 247.222\nnoise line = x\n"
    assert lane_step.figures_of(text) == {"errors": 0.0, "eye_height_mv": 247.222}
    with pytest.raises(lane_step.StepError):
        lane_step.figures_of("errors = 0\nerrors = 1\n")
    with pytest.raises(lane_step.StepError):
        lane_step.figures_of("lane: ngspice aborted\n")


def test_row_scales_read_both_sides_and_skip_stretch_rows(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "offset"\nfigure = "lane.sampling_offset_ui"\nmin = -0.1\nmax = 0.1\n'
                      '[[spec]]\nname = "ber"\nfigure = "lane.ber"\nmin = 12\nstretch = true\n'
                      '[[spec]]\nname = "other"\nfigure = "model.eye_height_mv"\nmin = 50\n')
    assert lane_step.row_scales([str(limits)]) == {"sampling_offset_ui": [("offset", 0.1)]}


def test_the_project_rows_give_every_lane_figure_its_scale():
    scales = lane_step.row_scales(["signoff/kauri.limits.toml", "signoff/kauri.toml"])
    assert scales["eye_height_mv"] == [("eye_height", 50)]
    assert scales["sampling_offset_ui"] == [("lane_sampling_offset", 0.1)]
    assert scales["latency_ns"] == [("latency", 6)]


def test_bench_output_is_read_from_the_run_folder(tmp_path):
    folder = tmp_path / "spec" / "lane" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("lane: corner tt\nerrors = 0\n")
    assert lane_step.figures_of(lane_step.bench_output(str(tmp_path))) == {"errors": 0.0}
    with pytest.raises(lane_step.StepError):
        lane_step.bench_output(str(tmp_path / "spec" / "none"))


def test_document_gives_each_corner_a_table_and_a_verdict():
    results = {"tt": {"chosen": {"eye_height_mv": 247.2, "errors": 0}, "reference": {"eye_height_mv": 248.2,
                                                                                    "errors": 0},
                      "chosen_minutes": 7.4, "reference_minutes": 9.1, "codes": "{}"}}
    text = lane_step.document(results, SCALES, 1.25e-12, 1e-12, lane_step.ROOT)
    assert "## tt" in text and "| eye_height_mv | 247.2 | 248.2 | -1 | eye_height | 50 | 2.00 % | within |" in text
    assert "A share is beyond" not in text
    assert "Not run this time: ss_cold, ss_hot, ff_cold, ff_hot." in text


def test_reference_takes_the_model_eye_of_the_chosen_run():
    chosen = {"eye_height_mv": 250.0, "model_eye_height_mv": 275.0, "model_eye_error_pct": 10.0,
              "train_time_us": 45.1}
    completed = lane_step.complete_reference(chosen, {"eye_height_mv": 200.0})
    assert completed["model_eye_height_mv"] == 275.0
    assert completed["model_eye_error_pct"] == pytest.approx(37.5)
    assert completed["train_time_us"] == 45.1
    lower = lane_step.complete_reference(dict(chosen, model_eye_height_mv=150.0), {"eye_height_mv": 200.0})
    assert lower["model_eye_error_pct"] == pytest.approx(25.0)


def test_reference_without_an_eye_cannot_be_completed():
    chosen = {"eye_height_mv": 250.0, "model_eye_height_mv": 275.0, "model_eye_error_pct": 10.0}
    with pytest.raises(lane_step.StepError):
        lane_step.complete_reference(chosen, {"bits": 127.0})
    with pytest.raises(lane_step.StepError):
        lane_step.complete_reference(chosen, {"eye_height_mv": 0.0})


def test_a_saved_result_is_read_back(tmp_path):
    result = {"step": 1.25e-12, "reference_step": 1e-12, "chosen": {"bits": 127.0}, "reference": {"bits": 127.0},
              "chosen_minutes": 9.0, "reference_minutes": 10.0, "codes": "{}"}
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / lane_step.RESULT_FILE).write_text(json.dumps(result))
    assert lane_step.saved_result(str(tmp_path), "tt") == result


def test_a_missing_or_garbled_saved_result_fails(tmp_path):
    with pytest.raises(lane_step.StepError):
        lane_step.saved_result(str(tmp_path), "tt")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / lane_step.RESULT_FILE).write_text("{not json")
    with pytest.raises(lane_step.StepError):
        lane_step.saved_result(str(tmp_path), "tt")
    (tmp_path / "tt" / lane_step.RESULT_FILE).write_text(json.dumps({"step": 1.25e-12}))
    with pytest.raises(lane_step.StepError):
        lane_step.saved_result(str(tmp_path), "tt")


def test_document_names_the_corners_where_the_candidate_fails():
    results = {corner: {"chosen": {"eye_height_mv": 250.0}, "reference": {"eye_height_mv": 250.0 + shift},
                        "chosen_minutes": 7.4, "reference_minutes": 9.1, "codes": "{}"}
               for corner, shift in (("tt", 0.5), ("ff_hot", 1.5))}
    text = " ".join(lane_step.document(results, SCALES, 1.25e-12, 1e-12, lane_step.ROOT).split())
    assert "A share passes the bound at ff_hot, so the lane keeps the reference step." in text
    results["ff_hot"]["reference"]["eye_height_mv"] = 250.5
    text = " ".join(lane_step.document(results, SCALES, 1.25e-12, 1e-12, lane_step.ROOT).split())
    assert "so the lane may take 1.25 ps" in text
